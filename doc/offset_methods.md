# Offset bench methods

The offset row takes the sigma of offset_k over 30 mismatch samples at tt. bench/offset.sp finds the OTA's
reset level from an operating point and the comparator's threshold by a bisection of 12 transient runs.
This record compares ways of reading that threshold. All runs were made on 2026-12-23 with
`signoff sim signoff/column.toml offset --corner tt`, at `-j 2` and timed with `/usr/bin/time -f "%U %S"`,
unless they are named as scratch runs. build/sim-offset-old, the old deck on all 30 seeds, was not timed.
Scratch runs are plain ngspice on the deck and header that `signoff sim` wrote for the seed. Core-seconds were taken on a loaded eight-core machine and vary by
about 20 % from run to run.

## Where the old bench spent its time

Each of the 12 runs of the old bisection was `tran 0.2n 180n 170n`, read on the mean decision over the last
10 ns. A saved window of 10 ns sets the largest step to 0.2 ns over the whole 180 ns, so every run took
about 1,030 time points. In a scratch run of seed 1 (build/scratch-offset-a/timed.sp, with `rusage` after
each analysis) the sample took 36.5 core-seconds. The operating point took 0.44 s, the 12 transients 31.6 s
(2.3 s to 3.1 s each) and loading and the resets the rest.

## Methods

| Method | Reading of the threshold | Cost per sample |
|---|---|---|
| old bisection | third decision after each operating point, 180 ns runs | 37.0 core-s (build/sim-offset-old6, 6 samples, 222.2 core-s) |
| slow ramp | input at the falling edge whose decision first trips under a ramp of 0.05 mV a clock | 78.9 core-s (build/sim-offset-ramp6, 6 samples, 473.2 core-s) |
| first decision | bisection on the first decision after each operating point, 50 ns runs (`tran 0.2n 50n 40n`) | 16.4 core-s (build/sim-offset-first, 30 samples, 491.5 core-s) |
| second decision | bisection on the second decision after each operating point, 100 ns runs | 21.4 core-s (build/sim-offset-second, 30 samples, 643.3 core-s) |

The ramp deck and its reader, sigil_ramp/offset.py with tests/test_offset.py, are in commit bbc40e6, which
the bisection on the second decision replaced. The deck finds the preamplifier's balance from two operating points 2 mV apart and ramps the
input from 3.5 mV below it to 3.5 mV above it over 140 clocks. Over the 30 seeds of build/sim-offset-old
the old threshold sat between 1.60 mV below and 1.45 mV above that balance, with a sigma of 0.70 mV
(scratch operating points, build/scratch-offset-a/bal_*.log), so a narrower ramp would miss some samples.

The ramp needs 0.2 ns steps as the bisection does. In scratch ramps of seed 1 from 73 mV to 76 mV over 60
clocks, the first trip read 74.784 mV with 0.1 ns steps and 74.775 mV with 0.2 ns. With 0.5 ns, 1 ns and
5 ns steps the decisions alternated over 0.3 to 0.5 mV and the first trip read 74.475, 74.487 and 74.539 mV.
With 0.2 ns steps a clock costs about 280 time points, so 140 clocks cost twice the whole bisection. The ramp is not the
cheaper method on this comparator.

## Agreement on seeds 1 to 6

| Seed | vos_mv | threshold_mv, old | threshold_mv, ramp | threshold_mv, first | threshold_mv, second | offset_k, old | offset_k, ramp | offset_k, first | offset_k, second |
|---|---|---|---|---|---|---|---|---|---|
| 1 | -0.957 | 74.683 | 74.807 | 74.683 | 74.683 | 0.1918 | 0.1936 | 0.1918 | 0.1918 |
| 2 | 0.468 | 74.331 | 74.435 | 74.360 | 74.331 | -0.1061 | -0.1046 | -0.1057 | -0.1061 |
| 3 | -1.050 | 76.704 | 76.750 | 76.646 | 76.704 | 0.2410 | 0.2417 | 0.2401 | 0.2410 |
| 4 | -2.554 | 75.884 | 75.721 | 75.942 | 75.972 | 0.5376 | 0.5352 | 0.5385 | 0.5389 |
| 5 | 0.353 | 75.649 | 75.657 | 75.591 | 75.649 | -0.0629 | -0.0628 | -0.0638 | -0.0629 |
| 6 | -0.314 | 77.847 | 77.936 | 77.934 | 77.847 | 0.1069 | 0.1083 | 0.1082 | 0.1069 |

The reset level is the same operating point in every method. The ramp's thresholds lie within 0.17 mV of
the old ones and its offset_k within 0.0024 K. Part of the difference is the ramp's reading at the
tripping edge, which sits on average half a step (0.025 mV) above the threshold, and the lag of the
preamplifier's filter under the ramp, about 0.04 mV if its time constant is the 41 ns estimated from the
150 kOhm loads and the filter capacitor. The rest is the scatter of decisions near balance. Under the ramp,
seeds 4, 5 and 6 gave alternating decisions over 0.55, 0.15 and 0.25 mV above the first trip. A scratch
ramp of seed 4 from 75.2 mV to 76.6 mV over 28 clocks gave alternating decisions from 75.73 to 76.28 mV with
0.2 ns steps and one clean trip at 76.03 mV with 0.1 ns steps (build/scratch-offset-a/band_*). That
scatter is numerical, and the old bisection lands inside it as well.

## First and second decision on all 30 seeds

The first decision after an operating point is not the same reading. Over the 30 seeds it moved the
threshold by -0.18 to +0.88 mV from the old bisection, and offset_k by up to 0.013 K. Seed 10 read 73.628 mV
against 72.749 mV, and a scratch ramp of seed 10 tripped cleanly at 72.823 mV, close to the old reading. Seed
11 read 73.921 mV against 73.364 mV, and its ramp first tripped at 73.448 mV. The sigma of the 30 samples
still read 0.1804 K.

The second decision after an operating point agrees with the old bisection. Over the 30 seeds it gave the
same threshold in 20 samples and moved it by -0.059 to +0.088 mV in the others, at most three steps of the
bisection's 0.029 mV, and moved offset_k by at most 0.0013 K. The sigma read 0.1805 K against 0.1804 K.
bench/offset.sp now bisects on the second decision, with 100 ns runs read over 90 ns to 100 ns and the same
0.2 ns step, range and 12 runs. At 21.4 core-seconds a sample it costs about 640 core-seconds for the row
against about 1,110 for the old bench (37.0 a sample).

## Figures

| Run | Method | Samples | offset_k sigma |
|---|---|---|---|
| build/sim-offset-old | old bisection | 30 | 0.1804 K |
| build/sim-offset-first | first decision | 30 | 0.1804 K |
| build/sim-offset-second | second decision | 30 | 0.1805 K |
| build/sim-offset-old6 | old bisection | 6 | 0.2337 K |
| build/sim-offset-ramp6 | slow ramp | 6 | 0.2326 K |
