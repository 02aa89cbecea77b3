# Model records

`make model-records` runs the model bench at each corner through `signoff sim` (block runs and transistor
conversions as in CI), then evaluates the model on those parameters with linearity at 0.1 mK steps (40,001
points over 0 to 4 K) and the fixed pattern over 100,000 columns. Each run is listed below with its date,
including runs that failed.

## 2026-12-23, first run

| Corner | INL | Gain error | Gain sigma | Offset sigma before calibration | Residual after calibration | Clipped columns |
|---|---|---|---|---|---|---|
| tt | 0.0037 LSB | 0.099 % | 0.433 % | 7.73 LSB, 0.144 K | 0.310 LSB sigma, 1 LSB at most | 0 |

The run stopped at ss_cold, where the bench's transistor conversion at 0.5 K had not ended when the 2 K
conversion was requested (the slow corner's pedestal of 86 LSB makes it 155 clocks), so the reader found no
valid edge for it. The second start now comes at 10 us. ff_hot was not reached.

## 2026-12-23, second run

| Corner | INL | Gain error | Gain sigma | Offset sigma before calibration | Residual after calibration | Clipped columns |
|---|---|---|---|---|---|---|
| tt | 0.0037 LSB | 0.099 % | 0.433 % | 7.73 LSB, 0.144 K | 0.310 LSB sigma, 1 LSB at most | 0 |
| ss_cold | 0.0063 LSB | -0.094 % | 0.485 % | 8.39 LSB, 0.156 K | 0.324 LSB sigma, 1 LSB at most | 0 |
| ff_hot | 0.0055 LSB | 0.114 % | 0.382 % | 7.24 LSB, 0.135 K | 0.311 LSB sigma, 1 LSB at most | 0 |

In these two runs the comparator's trip level was found with a coarser time step than its delay runs, and
at tt decisions under 0.3 mV of overdrive read as lost, which moved the model's trip level by less than
1 mV. The bench now takes the trip level and the delays from the column's own ramp
(doc/failures/model-comparator-timestep.md). No long record has been made with that bench yet. Its
1,000-column figures in run column7 differ from the second run's 100,000-column figures by at most
0.02 LSB and 0.004 %.
