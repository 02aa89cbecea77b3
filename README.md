# sigil-ramp

sigil-ramp is one column of a microbolometer readout for a SKY130 thermal camera. It takes the skimmed
current of a bolometer pair and returns an 8-bit code by dual-slope conversion. The current is integrated
on a 5 pF MIM capacitor for 32 clocks and then removed by a 125 nA current, mirrored 8:1 from the 1 uA
reference, until a comparator trips. The clocks counted while de-integrating are the raw count N, so the
capacitor and the clock period cancel and the column gain rests on the mirror ratio:

    N    = 32 * dI / (Iref / 8) + P = 256 * dI / 1 uA + P      (9 bits, 0 to 511)
    code = clamp(N - S + 4, 0, 255)                             (S is the column's stored 0 K count)

One LSB is 6.25 fC, or 1.25 mV at the integrator output. The pedestal P of about 64 LSB is set by a
comparator threshold about 75 mV above vcm, made from a copy of Iref in a poly resistor, plus the one-clock
late count. A calibration conversion (cal high with start, shutter closed) outputs its raw count and stores it
as S, so the column's own offset and pedestal cancel and 0 to 4 K reads 4 to 248. After reset S holds 65.
The calibration conversion belongs to the power-up sequence, since an uncalibrated column reads its own
offset and its corner's pedestal error as well. A mode input sampled with start sets the integration to 32,
64 or 16 clocks (spans of 0 to 4, 2.1 and 7.1 K); S belongs to the mode it was taken in, and a conversion in
another mode raises mode_stale.

```
 detector 50k(1-0.03 dT) from 1.25 V --+
                                       +-- in --[steer]-- sum --+--||--+-- out --> comparator --> control --> code[7:0]
 reference 50k to 0.55 V --------------+   |                    | 5 pF |          (vcm + 75 mV,   (9-bit count, valid, overflow
                                           |                    +-[reset]          from Iref)      stored S)
                            [dump to vcm, or to out in reset]   +-- mirror, Iref / 8 = 125 nA
                            [sense] --> OTA -    OTA + = vcm,  OTA output = out
```

## Results

The column's rows come from `signoff run signoff/column.toml` of 2026-12-24 (run column13, the one inside
`.ci/run` pinned to two cores on a clean clone of aca059d), with ota, integrator, mirror and bias extracted from their layout
(capacitance only) and the comparator and the logic's output buffers as schematic netlists; signoff labels such
runs "on the schematic" because one block of the bench is not drawn. The drawn core's rows come from
`signoff run signoff/core.toml` in the same `.ci/run` (run core9), every block of those benches drawn and
extracted. core.toml ends SIGNOFF PASS. column.toml ends SIGNOFF OPEN: every row passes and one goal,
headroom_wide_step_pct, is missed and stands in signoff/pending (below). Every figure that column9 and core5
gave before the integration-time modes is unchanged in column13 and core9, apart from the logic's (the flow's
slack and power, the logic bench's checks), and column13 and core9 give every figure of column11 and core7
(report.json compared) apart from the mode rows, whose staircases moved to `make corners`.

| Row | Limit | Figure | Bench, corners, run | Status |
|---|---|---|---|---|
| staircase_2k_typical | 85.1 to 89.1 LSB | 87 | column, tt, column13 | met |
| staircase_3k5_typical | 180.9 to 184.9 LSB | 182 | column, tt, column13 | met |
| staircase_3k5 | 178.9 to 186.9 LSB | 182, 183, 182 | column, tt, ss_cold, ff_hot, column13 | met |
| power | at most 180 uW | 86.8 uW (analog only) | column, tt, column13 | met |
| gain_mismatch | sigma/mean at most 0.8 % | 0.375 %, 0.429 %, 0.322 % | mirror extracted, 30 samples, tt, ss_cold, ff_hot, core9 | met |
| headroom | at most 0.5 % | 0.141 % at -40 C, 0.287 % at 125 C | headroom extracted, ss_cold, core9 | met |
| headroom_crossing (project) | at most 0.5 % | 0.313 % | headroom extracted, ff 1.62 V 125 C low passives, core9 | met |
| noise | at most 8 mK | 6.87 mK (estimate from .noise) | noise, tt, noise1 | met |
| noise_with_flicker_room_mk (goal) | at most 7.2 mK | 6.87 mK | noise, tt, noise1 | met |
| offset (stretch) | sigma at most 0.2 K | 0.180 K | offset, 30 samples, tt, column13 | met |
| ota_stability | at least 60 deg | 61.5 to 71.8 deg | ota_loop extracted, three states, five corners, core9 | met, least in reset at ss 1.62 V -40 C low passives |
| bias_startup | at most 10 us | 3.81 to 4.02 us | startup extracted, with every block on the bias lines, five corners, core9 | met |
| pedestal (project) | at least 44 LSB | 69, 85, 56 | column, tt, ss_cold, ff_hot, column13 | met |
| span_unclipped (project) | no clamped end | 0, 0, 0 | column, tt, ss_cold, ff_hot, column13 | met |
| first_decision (project) | raw count 1 to 3 | 2, 2, 2 | column, a conversion set to end at 2 or 3, tt, ss_cold, ff_hot, column13 | met |
| integration_kickback (project) | at most 125 uV | 40.5, 46.7, 37.4 uV | column, tt, ss_cold, ff_hot, column13 | met |
| ota_gain (project) | at least 72 dB | 117.9, 118.3, 109.5 dB | headroom deck inside the model bench, tt, ss_cold, ff_hot, column13 | met |
| overload_recovery (project) | within 1 LSB | 0, 0, 0 | overload, tt, ss_cold, ff_hot, column13 | met |
| powerup_calibration (project) | within 0.5 LSB | 0, 0, 0 (both ramps) | powerup, tt, ss_cold, ff_hot, column13 | met |
| span_margin_sigma (goal) | at least 4 | 5.67 | (least pedestal - 1) / offset sigma in LSB, column13 | met |
| inl | at most 1 LSB | 0.050, 0.047, 0.058 LSB | model, tt, ss_cold, ff_hot, column13 | met |
| model_agreement | at most 2 LSB | 0, 0, 1 LSB | model and transistors, tt, ss_cold, ff_hot, column13 | met |
| model_pedestal (project) | at least 44 LSB | 66 | pedestal, tt, column13 | met |
| fine_top (project) | 242.3 to 247.7 LSB | 244 | modes_top, 64 clocks, 2.1 K after a 0 K calibration, tt, column13 | met |
| wide_top (project) | 243.8 to 249.2 LSB | 246 | modes_top, 16 clocks, 7.1 K after a 0 K calibration, tt, column13 | met |
| modes_top_clipped (project) | no clamped end | 0 | modes_top, tt, column13 | met |
| modes_top_stale (project) | no mode_stale | 0 | modes_top, tt, column13 | met |
| headroom_wide (project) | at most 0.5 % | 0.209 % at -40 C, 0.347 % at 125 C | headroom extracted, 1.9 uA for 16 clocks, ss_cold, column13 | met |
| headroom_wide_step_pct (goal) | at most 0.25 % | 0.235 % at -40 C, 0.268 % at 125 C | as headroom_wide, column13 | missed, pending |
| headroom_wide_other_pct (goal) | at most 0.2 % | 0.026 % at -40 C, 0.079 % at 125 C | as headroom_wide, column13 | met |
| noise_64_clock_ratio (goal) | at most 0.75 | 0.696 (4.79 mK at 64 clocks) | noise, tt, noise1 | met |
| logic_bench | no failure | 0 of 652,070 checks | logic, Verilator, every mode, column13 | met |
| logic_reset | no unknown output | 0 | logic, Icarus, column13 | met |
| setup_slack | at least 0 ns | 9.82 ns (slow corner) | flow, slow and fast, 5 % derate, column13 | met |
| hold_slack | at least 0 ns | 0.147 ns (fast corner) | flow, slow and fast, 5 % derate, column13 | met |
| route_violations | none | 0 | flow, column13 | met |
| logic_power (stretch) | none | 26.7 uW | flow, tt, simulated activity, column13 | printed |
| column_power_uw (goal) | at most 180 uW | 113.5 uW | column and flow, tt, column13 | met |

The same run gives these codes, with power over whole conversions. The calibration conversion and the one
near the first decision give raw counts; the others are calibrated. Before the comparator was strobed, run
column8 read the same codes within 1 LSB (0.5 K at ss_cold 32, 2 K at ff_hot 118, 4 K at tt 248) and an
analog power of 87.9, 56.8 and 145.3 uW; the latch now idles outside de-integration. The pedestal did not
move (69, 85 and 56 in both runs), so the calibration has nothing new to remove. Run column13 gave every
code and power of column9.

| Corner | Calibration | Near first decision | 0.5 K | 2 K | 3.5 K | 0 K | 4 K | Power |
|---|---|---|---|---|---|---|---|---|
| tt | 69 | 2 | 31 | 118 | 213 | 4 | 247 | 86.8 uW |
| ss_cold | 85 | 2 | 31 | 118 | 214 | 4 | 248 | 56.0 uW |
| ff_hot | 56 | 2 | 31 | 117 | 213 | 4 | 247 | 143.5 uW |

The mode staircases run at every corner through `make corners` (bench/corners/corners.toml, run corners2 on
the design of aca059d, SIGNOFF PASS), outside CI, since the two benches cost 1,249 core-seconds at tt and took
a two-core CI run 2.4 minutes over its budget (run column12, CI time below). CI keeps the logic bench's
modes and, on transistors, one calibration and the conversion at the top of the span in each mode
(modes_top, rows above). The staircases' rows, each from corners2:

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| fine_step_1k (project) | 54.3 to 58.3 LSB | 56 | tt | met |
| fine_step_2k_typical (project) | 172.2 to 176.2 LSB | 173 | tt | met |
| fine_step_2k (project) | 170.2 to 178.2 LSB | 173, 174, 173 | tt, ss_cold, ff_hot | met |
| fine_clipped (project) | no clamped end | 0, 0, 0 | tt, ss_cold, ff_hot | met |
| wide_step_3k5 (project) | 89 to 94 LSB | 91 | tt | met |
| wide_step_7k_typical (project) | 222 to 227 LSB | 224 | tt | met |
| wide_step_7k (project) | 219.5 to 229.5 LSB | 224, 224, 223 | tt, ss_cold, ff_hot | met |
| wide_clipped (project) | no clamped end | 0, 0, 0 | tt, ss_cold, ff_hot | met |

The mode benches calibrate at 0 K in their own mode and convert at 0 K, across the staircase and at the top
of the span (run corners2; runs column11 at tt and corners1 at ss_cold and ff_hot, when the staircases still
ran in CI, gave the same codes):

| Mode | Corner | Calibration | 0 K | 0.5 K | 1 or 3.5 K | 2 or 7 K | 2.1 or 7.1 K | Steps from 0.5 K |
|---|---|---|---|---|---|---|---|---|
| 64 clocks | tt | 69 | 4 | 59 | 115 | 232 | 244 | 56, 173 |
| 64 clocks | ss_cold | 86 | 4 | 58 | 114 | 232 | 244 | 56, 174 |
| 64 clocks | ff_hot | 56 | 4 | 59 | 115 | 232 | 244 | 56, 173 |
| 16 clocks | tt | 68 | 4 | 18 | 109 | 242 | 246 | 91, 224 |
| 16 clocks | ss_cold | 85 | 4 | 17 | 109 | 241 | 245 | 92, 224 |
| 16 clocks | ff_hot | 55 | 4 | 18 | 109 | 241 | 245 | 91, 223 |

The ideal steps are 56.3 and 174.2 LSB at 64 clocks and 91.5 and 224.5 LSB at 16 clocks. No conversion of
either bench raised mode_stale, and each integrated for its mode's clocks. The pedestal is the same in every
mode within 1 LSB, as the de-integration is. These benches hold no mismatch. At 64 clocks the offset in LSB
doubles while the pedestal does not, so a column about three sigma low would end its 64-clock calibration at
the first decision; that mode is meant for trimmed columns (doc/datasheet.md).

The pedestal follows the resistor and the capacitors over the corners (res and cap high at ss_cold, low at
ff_hot), which the calibration removes. The noise estimate at tt (run noise1, `signoff sim signoff/column.toml
noise --corner tt`) is made of the bolometer pair (2.14 mK), the OTA with its bias block (6.21 mK), the other
devices of the front end over the integration window and at the decision (0.42 mK: the integrator's switches,
the comparator's input, the bench's vcm source), the comparator with its latch (1.27 mK, the latch alone 0.87
mK), the threshold source (0.78 mK), the mirror over the 4 K de-integration (1.24 mK) and the reset kT/C (0.43
mK). The OTA holds the junction at its own noise in reset, while integrating and at the decision, so its noise
is one source seen at three instants: the level it leaves on the junction (sense load, line and switches,
2.459 times the integration capacitor in the bench's .ac run) when reset ends, the junction's level and
current over the window, and the summing node with the sense load (2.019 times the capacitor) at the decision,
through the preamplifier's pole. The bench follows one source in series with the OTA's input through the three
and adds them with their phases: below about 200 kHz, the inverse of the 4.8 us from the end of reset to the
decision, they cancel, and above it they add in power. Seen alone they read 3.32, 4.73 and 2.83 mK. The kit's
res_high_po makes thermal noise only in ngspice, so the flicker noise of the threshold resistor and the
preamplifier's loads is missing from the estimate; the goal above keeps 0.8 mK of the limit for it. Weighted
for the other modes, the same runs give 11.31 mK at 16 clocks and 4.79 mK at 64 clocks, 0.696 of the 32-clock
figure against the goal's 0.75: the OTA term falls only from 6.21 to 4.42 mK at 64 clocks, since its flicker
noise grows with the window.

The headroom bench splits the charge error into the step term (the junction off its reset level) and the other
terms (switch edges, leakage, the junction's own step, the window), each budgeted at 0.2 %. At ss_cold they
read 0.171 % and 0.030 % at -40 C and 0.210 % and 0.077 % at 125 C (run core9), so the step term at 125 C
stands 0.01 % over its budget while the row holds. In the 16-clock mode the same charges are a larger share of
the 0.8 us charge. At 1.9 uA for 16 clocks (the 16-clock mode's 7 K current) the terms read 0.235 % and 0.026 %
at -40 C and 0.268 % and 0.079 % at 125 C (run column13), against about 0.25 % for the junction step and 0.2 %
for the switch-edge window in 0.8 us, and the charge error 0.209 % and 0.347 % against 0.5 %. The step goal is
missed and pending; doc/failures/wide-mode-junction-step.md gives its cause and the wider gates that made it
worse. The headroom bench no longer runs at tt and ff_hot, where
the row does not apply.

In de-integration the OTA loop's phase comes within 14.1 to 18.3 deg of -180 deg below its crossover (at tt near
0.09 MHz, where a scratch rerun of ota_loop of 2026-12-23, not kept, read a loop gain of 54 dB), against 62.6 to 72.6 deg in reset and
while integrating (ota_loop, phase_clearance_*_deg, five corners, core9). The overload bench shows that an over-range conversion
that runs to the 511 count does not disturb the next: its 2 K code equals the one before it at every corner
(122, 138 and 108 at tt, ss_cold and ff_hot with S = 65, run column13).

After a supply ramp of 1 us the threshold settles within 0.5 LSB in 10.5, 12.0 and 9.4 us at tt, ss_cold and
ff_hot (1.4 to 2.2 us after a 100 us ramp), so the datasheet's 20 us wait before the first calibration leaves
8 us in hand (powerup, run column13). The start-up branch's weak pull-up keeps drawing 0.42 uA at tt, 0.23 uA
at ss_cold and 0.64 uA at ff_hot once the bias runs (read from the startup bench's extracted bias block at
20 us, scratch runs of 2026-12-23 in build/sim-startup-core-*, not kept).

The drawn core covers 36,694 um2: ota 15,850, integrator 11,887, mirror 6,615 and bias 2,342 um2 (lvs,
run core9). The four cells are drawn apart and not yet joined into one layout, so the wires between them are
not drawn. design/column.spice holds an estimate of every wire between the cells, and design/comparator.spice
one of every net inside the comparator, sized from a stack of the cells 155 um wide at 0.15 fF/um; the
headroom, ota_loop and startup benches carry the same loads on the nets they hold.

### CI time

A machine of this project, and so its CI, may have only two cores, and a CI run longer than 120 minutes does
not land; with the integration-time modes the budget is 95 minutes. `.ci/run` prints its wall time and its
core-minutes (the user and system time of every process it waited for, from bash's `times`) as its last line.
The run that gave column15 and core11, `taskset -c 0,1 bash .ci/run` on a clean clone of ea5d308 with an empty
HOME and ../shared beside it (2026-12-25), took 74.3 minutes (4,461 s) and printed 142.2 core-minutes;
core.toml ended SIGNOFF PASS and column.toml SIGNOFF OPEN on its one pending goal. Every row of its two
tables, read against the results table above, gives column13's and core9's figure but the noise bench's (the
same as run noise1), whose own cost grew from 34 to 37 core-seconds. The same command on 35a1acf (column14 and
core10, the same figures, before the noise bench's readers were tidied) took 74.7 minutes (4,480 s, 143.4
core-minutes). The column configuration took 4,139 s and 4,154 s in these two runs against 3,722 s in
column13, with no other simulation running on the machine, and that difference was not traced bench by bench.
On aca059d (column13 and core9, 2026-12-24) the same command took 67.0 minutes (4,022 s) and printed 128.7
core-minutes. The same command took 92.5
minutes (5,547 s, 178.3 core-minutes) on a clean clone of cfd2a6e (runs column11 and core7) and 97.4 minutes
(5,842 s, 189.3 core-minutes) on d342583 (runs column12 and core8, three small refactors of the readers since
cfd2a6e, the same figures), while the modes_fine and modes_wide staircases ran in CI at tt; the second was 2.4
minutes over the modes' 95-minute budget. The staircases now run at every corner through `make corners`, and
CI keeps the logic bench's modes and modes_top, one calibration and the top of the span in each mode (368
core-seconds at tt against 665 and 584). The column configuration took 3,722 s in column13 against 5,149 s
in column11, 1,427 s less, where the removed benches account for about 440 s of two-core time; the rest was
not traced, as the earlier runs were not timed bench by bench (below). During column13, three other
simulations ran on cores 4 to 6 of the eight-core machine, outside the run's two cores. The runs by their parts:

| Part | column9, core5 | column10, core6 | column11, core7 | column12, core8 | column13, core9 | column14, core10 | column15, core11 |
|---|---|---|---|---|---|---|---|
| build (venv, d_cosim library, layout) and pytest | 50 s | 45 s | 74 s | 68 s | 51 s | 61 s | 59 s |
| column.toml, spec group | 3,312 s | 3,237 s | 4,826 s | 5,203 s | 3,452 s | 3,853 s | 3,832 s |
| column.toml, faults group | 262 s | 236 s | 321 s | 287 s | 269 s | 299 s | 306 s |
| column.toml in all | 3,575 s | 3,475 s | 5,149 s | 5,491 s | 3,722 s | 4,154 s | 4,139 s |
| core.toml in all, after column.toml | 259 s | 228 s | 324 s | 283 s | 249 s | 265 s | 263 s |
| `.ci/run` in all | 3,884 s (64.7 min), 123.0 core-minutes | 3,748 s (62.5 min), 118.8 core-minutes | 5,547 s (92.5 min), 178.3 core-minutes | 5,842 s (97.4 min), 189.3 core-minutes | 4,022 s (67.0 min), 128.7 core-minutes | 4,480 s (74.7 min), 143.4 core-minutes | 4,461 s (74.3 min), 142.2 core-minutes |

By their cost runs the mode benches, the 16-clock headroom case and the longer logic bench with its third
fault account for about 1,500 of the 3,570 core-seconds that column11 added to column10. The rest was not
traced: the two-core runs before the modes were not timed bench by bench. In column11 the column deck at tt
took 668 s of wall time against 614 core-seconds in its cost run, and overload at tt 589 s against 542 in a
check run of the same day (run folders' times). In column12 the column deck at tt took 724 s and modes_fine
799 s against 668 s and 781 s in column11, so a bench varies by about 2 to 8 % between two-core runs.

Each bench alone at tt, `signoff sim signoff/column.toml BENCH --corner tt -j 1 --out build/cost-BENCH`
under `/usr/bin/time` (user plus system), with up to eight simulations at once on an eight-core machine
(cost runs of 2026-12-24; the mode benches, the column deck again and the logic bench in a second set of cost
runs of the same day, three or four simulations at once). The figures before are those of the same benches on 284ebf2, taken with `-j 4`
beside two other simulations, so the two columns compare only roughly.

| Bench | core-seconds at tt | before | runs in CI |
|---|---|---|---|
| column | 587 (ss_cold 581, ff_hot 509); 614 with the modes' logic | 1,146 | tt, ss_cold, ff_hot |
| modes_top | 368 (cost run build/cost-modes_top, alone beside two other simulations) | | tt |
| modes_fine | 665 | | none; tt, ss_cold and ff_hot in `make corners` |
| modes_wide | 584 | | none; tt, ss_cold and ff_hot in `make corners` |
| model | 538 | 1,117 | tt, ss_cold, ff_hot |
| overload | 470 | 813 | tt, ss_cold, ff_hot |
| powerup (two ramps) | 257 | 685 | tt, ss_cold, ff_hot |
| offset (30 samples) | 666 | 1,506 | tt |
| pedestal | 243 | (in model) | tt, and once more in the threshold fault |
| flow | 174 | 266 | once |
| headroom | 151; the 16-clock case 135 for its two points at ss_cold | | the corners of its rows |
| noise | 37 (run noise1, alone) | 48 | tt |
| startup | 30 | | the corners of its rows, and in the start-up fault |
| mirror | 21 | | the corners of its rows |
| logic | 15; 16 with the modes (652,070 checks) | 15 | once, and in the three logic faults |
| ota_loop | 11 | | the corners of its rows |

Where the time went, and what changed:

- The comparator is clocked only while de-integrating (the strobe, under Blocks). In a 19.5 us scratch
  stretch of the column deck at tt (the calibration, the near-first-decision conversion and 0.5 K, gear;
  scratch runs of 2026-12-23, not kept) the
  latch clocked on every cycle took 233.9 core-seconds against 181.6 strobed, with the same counts (69, 2 and
  96), and the largest departure of out from a smooth ramp while integrating fell from 2,671 uV to 10.5 uV.
- KLU (`.option klu`) in the four whole-column transient decks (column, overload, powerup, the model's
  conversions); the .noise decks keep the default solver.
- Trap integration in the same four decks. Gear and trap gave the same codes and counts at
  tt, ss_cold and ff_hot in the column, overload, power-up and conversions decks, the power to 0.03 % and the
  threshold settling to 6 ns (scratch pairs of 2026-12-23, not kept, and of 2026-12-24 in build/trap-conv-*,
  build/trap-powerup-ff_hot and their gear twins); trap took about three quarters of the core time (the column
  deck 592, 606 and 570 core-seconds against 773, 872 and 797 with gear, scratch runs of 2026-12-23 at tt,
  ss_cold and ff_hot, not kept).
- The offset bench bisects the comparator's threshold on the second decision after each operating point in
  100 ns runs instead of the third in 180 ns runs. One slow ramp a sample, read like the model bench's trip
  level, needed the same 0.2 ns steps and cost twice the old bisection; doc/offset_methods.md records the
  methods, their agreement on the same seeds and their cost.
- The threshold fault reruns the pedestal bench (three block runs) instead of the whole model bench.
- The model bench's mismatch comparators sweep 30 to 130 mV above vcm instead of 0.7 to 1.1 V, on the same
  grid, reading the same balance (to the microvolt on ten seeds at tt, scratch bench build/cr-tt of 2026-12-24, not kept) for a third of the cost.
  One deck holding all 30 mismatch columns cost more than 30 runs (doc/failures/model-mismatch-runs.md).
- The power-up bench's clock runs only around each calibration, and its late calibration is 40 us after
  the ramp instead of 60 us; the column deck's slots hold their conversions at the slowest corner.
- The model and power-up benches run their ngspice runs side by side only as far as the cores that signoff
  grants them (OMP_NUM_THREADS, one under `signoff run`), and outside signoff on the process's CPU
  affinity. The Makefile runs the two configurations side by side only with four cores or more; with fewer
  they run one after the other on every core. No configuration sets `patience`.
- The overload case keeps its own bench at every corner.

![drawn core](doc/core_layout.png)

doc/core_layout.png is generated from the GDS by layout/render.py (`make layout-picture`).

## Blocks

The five leaf blocks are hand-written SPICE subcircuits in design/, one a file, on 1.8 V devices of the kit.
design/column.spice wires them and is included by the testbenches.

| Block | Contents | Ports |
|---|---|---|
| ota | NMOS-input folded cascode, cascoded common-source output stage, series RC (13.5 pF in eight MIM units) from the output stage's gate to ground | vdd vss inp inn out nbias ncas pbias pcas |
| integrator | 5 pF cap_mim_m3_1 in four units, 9.8 pF sense load, reset gate, steering gate, dump gates to vcm and to out, sense gates (lvt, PMOS n-well on vcm), local logic | vdd vss out sum in vcm sense reset integrate |
| mirror | 8 input units and 1 output unit, each a stack of three W = 1 um, L = 20 um devices, lvt cascodes, output steered to sum or vcm | vdd vss iref sum vcm deintegrate ncas |
| comparator | NMOS preamplifier with res_high_po loads, threshold from a copy of Iref (cascoded from ncas, so it conducts only with the mirror) in a res_high_po decoupled by 5 pF, StrongARM latch, set-reset latch | vdd vss inp vcm clk out nbias pbias iref ncas |
| bias | beta multiplier with res_high_po; a start-up kick that turns off once running, fed by a weak pull-up that keeps drawing current (figures under Results) | vdd vss nbias ncas pbias pcas |

In reset the bolometer current flows into the OTA's output through a dump gate, so the output stage already
sinks it when integration starts and the compensation capacitor takes no charge at that edge. The OTA senses
the junction in reset and while integrating, and the summing node while de-integrating. The reset gate opens
with the steering gate's closing and closes only after the steering gate has opened.

The control logic is synthesisable SystemVerilog in logic/. control.sv holds the sequencer, the 9-bit counter,
the stored 0 K count S with the integration time it was taken at, and the output register with its clamp, and
control_cosim.sv wraps it with one input vector {mode[1:0], cal, comp, start, rst_n, clk} and one output vector
{mode_stale, reset, integrate, deintegrate, strobe, valid, overflow, code[7:0]} for ngspice's d_cosim. A
conversion is 8 clocks of reset, 32 of integration (64 with mode 01, 16 with mode 10, sampled with start), then
de-integration until the comparator trips or the count reaches 511, and one done clock. strobe, the comparator's clock, is
clk passed by the kit's clock gate on de-integration clocks only. The gate is enabled from the next phase, so
the first strobe pulse rises on the edge into de-integration; in reset and integration the latch is held and
comp keeps its last decision, which the logic ignores there.

| Output | Meaning |
|---|---|
| code[7:0] | calibrated code clamp(N - S + 4, 0, 255), or after a calibration its raw count, limited to 255 |
| overflow | the code was clamped at 0 or 255, or the count reached 511 |
| valid | drops for the done clock and rises with the new code; code and overflow are held until the next conversion ends |
| mode_stale | the conversion ran in another integration time than the stored calibration; modes 00 and 11 count as one |

## Layout

layout/core.tcl draws ota, integrator, mirror and bias with Magic's device generators for the kit and its own
wires, and writes build/gds/{cell}.gds (`make layout`). The OTA's input pair is an ABBA row with dummies at both
ends, its folding sources of the two sides are interdigitated in a common-centroid array with dummy stacks, and
its load mirror sits between dummies. The mirror's nine units form a 3x3 array with the output unit in the
centre inside a ring of dummy units, all in one orientation and wired alike. signoff/core.toml holds the four
cells to zero DRC errors in KLayout and Magic, an LVS match and their rows on the extraction, at the three
corners and at two crossings where a block once missed a row.

## Testbenches

| Bench | What it does | Figures |
|---|---|---|
| column | whole column with the logic in d_cosim, kit buf_2 cells between the logic and the switches and on strobe, a calibration conversion at 0 K, a conversion whose input brings the integrated level just over the threshold (raw count 1 to 3), then conversions at 0.5, 2, 3.5, 0 and 4 K; kickback_uv is the largest departure of out from a parabola fitted to each integration window, two clocks in from each end | count_0k, first_count, step_2k, step_3k5, code_0k, code_4k, clipped, power_uw, kickback_uv |
| modes_top | whole column as in the column bench: a 64-clock calibration at 0 K and a 64-clock conversion at 2.1 K, then a 16-clock calibration at 0 K and a 16-clock conversion at 7.1 K (the top of each span) | fine_top, wide_top, clipped, stale |
| modes_fine | in `make corners` only: whole column as in the column bench in the 64-clock mode, a calibration at 0 K, then 0, 0.5, 1, 2 and 2.1 K (the top of the span) | count_0k, step_1k, step_2k, code_0k, code_top, clipped, stale |
| modes_wide | in `make corners` only: the same in the 16-clock mode, a calibration at 0 K, then 0, 0.5, 3.5, 7 and 7.1 K | count_0k, step_3k5, step_7k, code_0k, code_top, clipped, stale |
| mirror | mirror and bias, output held at vcm through its steering gate | ratio |
| headroom | bias, OTA and integrator, the comparator's input stage as kit devices, 1.2 uA for 32 clocks (or, with its parameters, 1.9 uA for 16 clocks), then 8 clocks of reset; OTA gain against output level (the least gain is read from the printed curve) | charge_error_pct, step_term_pct, other_terms_pct, reset_residue_lsb, ota_gain_db_min |
| ota_loop | loop broken between the OTA output and the integrator, in reset, integrate and de-integrate | phase_margin_deg, unity_gain_mhz, phase_clearance_*_deg (least distance from -180 deg below crossover) |
| startup | bias block from zero current with every block on its lines (ota, integrator and mirror, the comparator's tail and input stage as kit devices), supply, vcm and the bolometer biases ramped in 1 us and 100 us, controls as in reset | startup_us |
| noise | .ac and .noise from 1 Hz in reset, integration, de-integration and at a decision, each device's noise kept; the OTA's and bias block's noise referred to a source in series with the OTA's input and followed through the level left when reset ends, the integration window and the decision (through the preamplifier's transfer), summed with phase; the other devices over the integration window and at the decision, the mirror over the de-integration window; the comparator with its latch and threshold source; the same runs weighted for the 16- and 64-clock modes | noise_mk and each contribution, ota_reset_level_mk, ota_integration_mk, ota_decision_mk, noise_16_mk, noise_64_mk, noise_64_over_32 |
| offset | OTA reset level from an operating point and comparator threshold by bisection on the second decision after each operating point (12 runs of 100 ns a sample, doc/offset_methods.md), under mismatch, referred to the input | offset_k |
| pedestal | the model bench's headroom, comparator trip and mirror runs at the corner, and the model's raw count at 0 K without comparator noise; the threshold fault's target | count_0k and the block figures |
| model | block runs at the corner (OTA gain and offset, capacitance, headroom term, mirror ratio, comparator trip level, delay and noise, 30 mismatch seeds), the numpy model, and transistor conversions at 0.5 and 2 K, as many ngspice runs side by side as the cores signoff grants | inl_lsb, agreement_lsb, count_0k, ota_gain_db_min, gain_error_pct, fpn_* |
| overload | whole column with the logic: a 2 K conversion, an 8 K conversion that runs to 511 and sets overflow, then 2 K again | overload_recovery_lsb |
| powerup | whole column with the logic, supply, vcm, bolometer biases and Iref ramped from zero in 1 us and in 100 us (two runs, side by side where signoff grants two cores), rst_n released at the end of the ramp, a calibration after the 20 us wait and one 40 us after the ramp; the clock runs only around each calibration | calibration_error_lsb, threshold_settle_us |
| logic | Verilator testbench of control.sv around a behavioural column that trips where the model says, its comparator deciding on strobe's falling edges and holding between them, then the Icarus reset test | failures, reset_unknowns |
| flow | the kit's stock OpenROAD flow on control.sv (sky130hd), timed at the slow and fast Liberty with a 5 % derate, power from a gate-level simulation of back-to-back conversions | setup_slack_ns, hold_slack_ns, violations, power_uw |

The headroom bench reads the integration capacitance from a second integrator block with every switch open,
so the capacitor is measured as drawn, with its wiring. The noise figure is an estimate from .noise at the
operating point of each phase. ngspice has no periodic noise analysis, and its devices are silent in transient
simulation. Python in sigil_ramp/ turns the simulator's records into the column, headroom, start-up, noise and
crossings figures, and tests/ checks it against records with known answers.

The model (sigil_ramp/model.py, doc/model.md) follows a conversion from detector temperature to code with
the OTA's finite gain against output level, its offset, the headroom term, the mirror ratio, the comparator's
trip level, delay and noise, the late count and the output register. Its bench takes every parameter from
block runs at the same corner and compares its 2 K step with the transistors'. At tt, ss_cold and ff_hot
(run column13), 1,000 model columns give a gain sigma of 0.436, 0.489 and 0.385 %, an offset sigma before
calibration of 0.144, 0.157 and 0.136 K, and a residual offset after calibration of 0.32, 0.32 and 0.31 LSB
sigma. The model's pedestal is 66, 84 and 53 LSB against 69, 85 and 56 from the column bench, which also
holds the charge that the switches inject.
`make model-records` runs the longer records (linearity at 0.1 mK steps, 100,000 columns), which are
recorded with their dates in doc/model_records.md.

The logic testbench drives control.sv through normal and calibration conversions, raw counts near 0, 255
and 511, clamps at both ends, start while busy, reset in every phase and cal changed mid-conversion, and
compares code, valid, overflow, mode_stale and the switch controls with the model's output register at every
clock. Each mode is calibrated and swept over its span, every mode is converted after a calibration in each
other one, the mode input moves between conversions and while busy (in every busy phase, where it must wait
for the next start), and reset comes in every phase of each mode after a calibration chosen so that a stored
mode surviving the reset would show on mode_stale. The reset test fails on
any output bit that is x or z after reset, and tests/test_logic.py shows it failing on a copy with overflow
left out of the reset.

`make flow` runs the flow alone. The logic's power comes from a gate-level simulation of the routed netlist
over 24 back-to-back conversions at 2 K, read into OpenSTA as switching activity. The output register and
the stored count take their clock from the kit's clock-gate cell (sky130_fd_sc_hd__dlclkp_1) only on the
clocks where they load, and the phase register with the switch controls likewise only where the phase
changes. logic/cells/ holds a behavioural model of that cell for simulation.

Six planted faults are [[fault]] entries of the configurations, each a patch in tests/faults/ that signoff
applies to a copy of the project, and each must turn a passing row into a failing one.

| Fault | Slip | Caught by |
|---|---|---|
| startup_never_fires | the start-up kick's gate on vss, in the bias netlist and its layout | bias_startup (column) |
| mirror_output_via | the via from the mirror's output unit to its output cascode left out of the layout | lvs (core) |
| threshold_turnaround | the threshold copy's cascodes drain straight into the threshold node, missing its PMOS turnaround | model_pedestal (pedestal, tt) |
| clamp_high_off_by_one | the high clamp compares with >= instead of > | logic_bench |
| strobe_enable_late | the strobe's clock gate enabled from the registered deintegrate rather than the next phase, so the first strobe pulse comes one clock late and the held decision is counted | logic_bench |
| mode_read_live | the end of integration compares the count with the mode input itself rather than the mode sampled with start | logic_bench |

`make corners` runs the mode staircases at tt, ss_cold and ff_hot through bench/corners/corners.toml, outside
CI, with rows on the 2 K step of the 64-clock mode (within 2 LSB of 174.2 at tt and 4 LSB at every corner), its
1 K step, the 3.5 K and 7 K steps of the 16-clock mode (within 2.5 and 5 LSB of 224.5) and no clamp at either
end; the Results record its run. In CI the modes are held by the logic bench and by modes_top at tt. `make crossings` runs the blocks' short benches at five crossings of the specification's ranges and the
pedestal at tt from -40 C to 125 C, outside CI; doc/crossings.md records each run.

## Use

`make` builds the control library and the layout. `make column` runs the staircase at typical. `make datasheet
RUN_LABEL=...` draws the datasheet's plots from the last runs of column.toml and of `make corners`. `make test` is the full check: pytest on the measurement routines, then `signoff run` on every configuration in signoff/.
CI runs `.ci/run`, which calls `make test`.

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45 (d_cosim and
vlnggen), Verilator, Icarus Verilog, Magic, netgen, KLayout, OpenROAD with Yosys and OpenROAD-flow-scripts
under $FLOW_HOME, and the SKY130 kit under $PDK_ROOT. `make layout-picture` also needs $PYTHON_EXE, a Python
with KLayout's module. Every script stops with a message when one of these variables is unset. Python
packages are pinned in requirements.txt. The last line of a
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands in signoff/pending, which CI prints before it runs.

The datasheet is doc/datasheet.md. Design failures met on the way, each with its cause and fix, are in
doc/failures/. The design review table is doc/design_review.rst.
