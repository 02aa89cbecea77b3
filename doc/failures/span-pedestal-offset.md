# Pedestal raised by the OTA's systematic offset

The 0 K conversion reads 10 at tt and 13 at ff_hot against the planned 5, and the 4 K conversion reaches 255
with overflow at ff_hot (column bench, schematic). The offset bench without mismatch puts the OTA's reset level
0.26 mV below vcm at tt and 0.52 mV below at ff_hot, which is 2.9 and 5.7 LSB through the 11 LSB per mV of the
reset level and the bolometer current. The cause is the first stage's load mirror: its diode side sits at
0.92 V (tt) and its output side at the output stage's gate, 0.65 V, so the two halves run at different drain
voltages.

Sizing the mirror so that its diode level meets the output stage's gate removes the systematic offset, but each
size broke a row that the design met (scratch copies of the project, signoff sim, schematic):

| Load mirror | Systematic offset, tt / ff_hot / ss_cold | Noise, tt | Least phase margin | Other |
|---|---|---|---|---|
| w = 0.8 um, l = 4 um (first cut) | -0.26 / -0.52 / -0.20 mV | 7.79 mK | 60.0 deg | 4 K at ff_hot: 255 |
| w = 4 um, l = 2 um | -0.01 / -0.03 / +0.00 mV | 8.42 mK | 61.9 deg | 4 K at ff_hot: 250; headroom 0.41 % and 1.00 %; offset 0.173 K |
| w = 8 um, l = 4 um | +0.02 / +0.00 / +0.03 mV | 8.28 mK | 52.9 deg | |
| w = 2 um, l = 4 um | -0.12 / -0.20 / -0.09 mV | 7.93 mK | 58.4 deg | |

A matched mirror has about three times the transconductance of the narrow one (square law), and its noise
referred to the input takes the estimate over the 8 mK limit.

The fix keeps the narrow mirror and lowers the drain of its diode side instead. A res_high_po of about
100 kOhm (w = 0.35 um, l = 99 um) between the mirror's gate node and the diode device's drain drops it by the
branch current times R, 0.20 V at ss_cold, 0.27 V at tt and 0.38 V at ff_hot, which follows the output stage's
gate level because both grow with the bias current. The two drains then sit within 17 mV of each other, and the
systematic offset falls to -0.06 mV (tt), -0.09 mV (ff_hot) and -0.06 mV (ss_cold). The resistor costs about
a degree of phase margin in reset at ff_hot, so the compensation capacitor grew from 4.2 pF to 4.8 pF.

| Figure | Before | After |
|---|---|---|
| codes at 0 K and 4 K, ff_hot | 13, 255 with overflow | 8, 250 |
| 0 K code, tt / ss_cold / ff_hot | 10 / 9 / 13 | 8 / 8 / 8 |
| least phase margin | 60.0 deg | 60.9 deg |
| noise, tt | 7.79 mK | 7.74 mK |
| offset sigma, tt | 0.145 K | 0.162 K |
| headroom, ss_cold -40 C / 125 C | 0.351 % / 0.949 % | 0.451 % / 1.08 % |

The larger compensation capacitor moves the headroom figure, which was already missed at 125 C, by about
0.1 %. The figures after the change are from a scratch copy of the project with the same benches
(signoff sim, schematic); the results table in the README is from the full run on the design as committed.
