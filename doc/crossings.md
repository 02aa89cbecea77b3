# Runs outside CI

## Switch on-resistance

bench/crossing/switch_ron.sp sweeps the on-resistance of an lvt transmission gate (L = 0.35 um, equal NMOS
and PMOS widths, PMOS n-well on vcm) against the level it passes. It was run on 2026-12-22 with plain ngspice,
after the kit's ss models at 1.62 V (the header that `signoff sim` writes for ss_cold, with .temp set to
-40 and to 125).

| Width | Used for | 0.80 V, -40 C | 0.90 V, -40 C | 1.00 V, -40 C | 0.90 V, 125 C |
|---|---|---|---|---|---|
| 2 um | reset gate | 4.35 kOhm | 6.83 kOhm | 5.62 kOhm | 4.76 kOhm |
| 8 um | sense gates | 0.92 kOhm | 1.50 kOhm | 1.27 kOhm | 1.05 kOhm |
| 12 um | steering and dump gates | 0.61 kOhm | 0.99 kOhm | 0.84 kOhm | 0.70 kOhm |

The reset gate's worst 6.83 kOhm with 5 pF is a 34 ns time constant, so 8 clocks (400 ns) give about 11.7
time constants. The other crossings are recorded below.

## Blocks at the crossings

`make crossings` (sigil_ramp/crossings.py) runs the shortest bench of each block with bench/crossing/crossings.toml
at five crossings: ss_cold (ss, 1.62 V, -40 C, passives high), ss_hot (ss, 1.62 V, 125 C, high), ff_hot_low_supply
(ff, 1.62 V, 125 C, low), ss_cold_low_passives (ss, 1.62 V, -40 C, low) and ff_hot_high_passives (ff, 1.98 V,
125 C, high). The comparator's bench is the offset deck without mismatch. It then runs the column at tt from
-40 C to 125 C for the pedestal's drift. Its rows hold the specification's limits where there is one, the
62 deg aim for the phase margin and the 0.2 % budgets of the headroom terms.

### First run, 2026-12-23

The drawn blocks had 10.1 pF of compensation in six units, Rz of 36 um and a 2 um reset dump gate. The block
benches read (build/crossings/blocks.log of that run; the script stopped before writing its table, because it
then took signoff's non-zero exit for a missed row as a failed run):

| Crossing | Least phase margin | Headroom | Step term | Other terms |
|---|---|---|---|---|
| ss_cold | 65.3 deg | 0.058 % | 0.119 % | 0.062 % |
| ss_hot | 66.7 deg | 0.436 % | 0.150 % | 0.286 % |
| ff_hot_low_supply | 61.6 deg | 0.603 % | 0.115 % | 0.488 % |
| ss_cold_low_passives | 54.9 deg (reset) | 0.022 % | 0.081 % | 0.059 % |
| ff_hot_high_passives | 68.1 deg | 0.145 % | 0.141 % | 0.005 % |

Two rows of the specification were missed: ota_stability at ss_cold_low_passives and headroom at
ff_hot_low_supply. Both were mended (doc/failures/ota-extracted-margin.md) with a 12 um reset dump gate and
eight compensation units, and both crossings stand as corners of signoff/core.toml, where ota_stability holds at
every corner and the project row headroom_crossing holds the headroom limit at ff_hot_low_supply.

### Second run, 2026-12-23

On the design as committed with this record. Figures from the extracted ota, integrator, mirror and bias with
the comparator as schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| de-integration current over the reference, 1 % about 1/8 (no mismatch) | at least 0.1235, at most 0.1265 | 0.12503 |  | ff_hot_high_passives | 0.12501 | 0.12503 | met |
| charge error after integrating 1.2 uA for 32 clocks | at most 0.5 | 0.2484 | % | ff_hot_low_supply | 0.067564 | 0.2484 | met on the schematic |
| step term of the charge error | at most 0.2 | 0.19547 | % | ss_hot | 0.10647 | 0.19547 | met on the schematic |
| edge charge, leakage, junction step and window | at most 0.2 | 0.2655 | % | ff_hot_high_passives | 0.014725 | 0.2655 | missed on the schematic |
| OTA DC gain, least over output levels 0.45 V to 1.0 V | at least 72 | 106.07 | dB | ff_hot_low_supply | 106.07 | 118.53 | met on the schematic |
| phase margin in reset, integration and de-integration, against the 62 deg aim | at least 62 | 61.768 | deg | ss_cold_low_passives | 61.768 | 75.578 | missed |
| bias start-up from zero current | at most 10 | 0.2613 | us | ss_cold | 0.11978 | 0.2613 | met |
| comparator threshold above vcm, the pedestal's source, without mismatch | at least 55, at most 100 | 90.855 | mV | ff_hot_high_passives | 66.479 | 90.855 | met on the schematic |

| Row | Where | Value | Unit |
|---|---|---|---|
| mirror_ratio | ss_cold | 0.125007 |  |
| mirror_ratio | ss_hot | 0.125027 |  |
| mirror_ratio | ff_hot_low_supply | 0.125029 |  |
| mirror_ratio | ss_cold_low_passives | 0.125005 |  |
| mirror_ratio | ff_hot_high_passives | 0.125032 |  |
| headroom | ss_cold | 0.10028 | % |
| headroom | ss_hot | 0.210196 | % |
| headroom | ff_hot_low_supply | 0.248395 | % |
| headroom | ss_cold_low_passives | 0.0675639 | % |
| headroom | ff_hot_high_passives | 0.0841463 | % |
| headroom_step | ss_cold | 0.157209 | % |
| headroom_step | ss_hot | 0.19547 | % |
| headroom_step | ff_hot_low_supply | 0.149304 | % |
| headroom_step | ss_cold_low_passives | 0.106467 | % |
| headroom_step | ff_hot_high_passives | 0.181359 | % |
| headroom_other | ss_cold | 0.0569299 | % |
| headroom_other | ss_hot | 0.0147253 | % |
| headroom_other | ff_hot_low_supply | 0.0990909 | % |
| headroom_other | ss_cold_low_passives | 0.038903 | % |
| headroom_other | ff_hot_high_passives | 0.265505 | % |
| ota_gain | ss_cold | 118.293 | dB |
| ota_gain | ss_hot | 108.455 | dB |
| ota_gain | ff_hot_low_supply | 106.072 | dB |
| ota_gain | ss_cold_low_passives | 118.532 | dB |
| ota_gain | ff_hot_high_passives | 112.369 | dB |
| ota_stability | ss_cold | 70.456 | deg |
| ota_stability | ss_cold | 71.2845 | deg |
| ota_stability | ss_cold | 69.2395 | deg |
| ota_stability | ss_hot | 71.8897 | deg |
| ota_stability | ss_hot | 72.4376 | deg |
| ota_stability | ss_hot | 68.6663 | deg |
| ota_stability | ff_hot_low_supply | 66.2305 | deg |
| ota_stability | ff_hot_low_supply | 66.6894 | deg |
| ota_stability | ff_hot_low_supply | 63.5619 | deg |
| ota_stability | ss_cold_low_passives | 61.7684 | deg |
| ota_stability | ss_cold_low_passives | 62.9821 | deg |
| ota_stability | ss_cold_low_passives | 64.1544 | deg |
| ota_stability | ff_hot_high_passives | 74.9735 | deg |
| ota_stability | ff_hot_high_passives | 75.5782 | deg |
| ota_stability | ff_hot_high_passives | 69.9271 | deg |
| bias_startup | ss_cold | 0.261299 | us |
| bias_startup | ss_hot | 0.206118 | us |
| bias_startup | ff_hot_low_supply | 0.162919 | us |
| bias_startup | ss_cold_low_passives | 0.2259 | us |
| bias_startup | ff_hot_high_passives | 0.119779 | us |
| threshold | ss_cold | 87.4853 | mV |
| threshold | ss_hot | 90.0634 | mV |
| threshold | ff_hot_low_supply | 66.4794 | mV |
| threshold | ss_cold_low_passives | 67.0654 | mV |
| threshold | ff_hot_high_passives | 90.8546 | mV |

| Temperature | Pedestal (LSB) |
|---|---|
| -40 C | 68 |
| 27 C | 69 |
| 125 C | 72 |

Pedestal drift: 0.0306 LSB/K, met against 0.05 LSB/K.

The phase margin misses the 62 deg aim by 0.2 deg in reset at ss_cold_low_passives and holds the 60 deg row.
The other terms of the headroom figure read 0.266 % at ff_hot_high_passives against their 0.2 % budget; the
charge error itself is 0.084 % there.
