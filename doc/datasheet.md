# sigil-ramp column readout

sigil-ramp is one column of a microbolometer readout for SKY130. It converts the skimmed current of a
bolometer pair into an 8-bit code by dual-slope conversion: the current is integrated on a 5 pF MIM capacitor
for 32 clocks and removed by 125 nA, mirrored 8:1 from a 1 uA reference, until a comparator trips. The
capacitor and the clock period cancel, so the gain rests on the mirror ratio alone, and columns match to
the mirror's mismatch.

    N    = 256 * dI / 1 uA + P          raw count, 9 bits
    code = clamp(N - S + 4, 0, 255)     S is the raw count of the column's calibration conversion

The pedestal P (about 56 to 86 LSB over the corners) comes from a comparator threshold about 75 mV above vcm,
made from a copy of the reference current in a poly resistor, plus the one-clock late count. One LSB is
6.25 fC of charge, or 3.9 nA of bolometer current, which is 18.6 mK at 0 K and 16.4 mK at 2 K.

The IP is the analog column (OTA integrator, mirror, comparator, bias; design/) and its control logic
(logic/control.sv). The OTA, the integrator with its capacitor and switches, the mirror and the bias block
are drawn (layout/core.tcl); the comparator and the logic are not drawn as part of the core.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in | analog in | bolometer junction, with 2 pF of column line |
| vcm | analog in | 0.9 V virtual ground and dump node |
| iref | analog in | 1 uA reference current, sunk by the mirror and the threshold copy |
| clk | in | 20 MHz clock |
| rst_n | in | asynchronous reset, active low |
| start | in | conversion request, sampled on a rising clock edge while idle |
| cal | in | calibration conversion, sampled with start |
| mode[1:0] | in | integration time, sampled with start: 00 or 11 32 clocks, 01 64 clocks, 10 16 clocks |
| code[7:0] | out | result, held until the next conversion ends |
| valid | out | low for the done clock of a conversion, high with each new code |
| overflow | out | the code was clamped at 0 or 255, or the count reached 511 |
| mode_stale | out | the conversion ran in another integration time than the stored calibration, set with each new code |
| strobe | internal | comparator clock from the logic, clk passed on de-integration clocks only |

## Timing

Every output changes on the rising edge of clk. A conversion takes 8 clocks of reset, 32 of integration (16 or
64 in the other modes), N clocks of de-integration and one done clock after the edge that samples start. The comparator is clocked only
while de-integrating. A clock gate passes clk to strobe on de-integration clocks, so the first strobe pulse
rises on the edge into de-integration. The comparator precharges while strobe is high and decides while it is
low, and the logic samples comp on the next rising edge and counts the clock on which it trips. Between
conversions strobe stays low and comp holds the last decision, which is 1 after a trip, through the done
clock, reset and integration.

```
clk          _|‾|_|‾|_|‾|_  ...  _|‾|_|‾|_  ...  _|‾|_|‾|_  ...  _|‾|_|‾|_|‾|_
start        _|‾‾‾|_______________________________________________________
reset        ‾‾‾‾‾‾‾‾‾‾  8 clocks  ‾‾‾|________________________________|‾‾‾‾‾
integrate    _____________________|‾‾‾ 32 clocks ‾‾‾|_____________________
deintegrate  _______________________________________|‾‾‾ N clocks ‾|______
strobe       _______________________________________|‾|_|‾ N |_|‾|________
valid        ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|___|‾‾‾
code         ====== previous code =============================X== new ==
```

| Quantity | Value |
|---|---|
| clock | 20 MHz |
| conversion, after the edge that samples start | 41 + N clocks (25 + N at 16, 73 + N at 64 clocks) |
| at 0 K, typical pedestal (N = 69) | 110 clocks, 5.5 us |
| at 4 K, typical pedestal (N = 313) | 354 clocks, 17.7 us |
| longest (N = 511) | 552 clocks, 27.6 us |

Start is ignored while a conversion runs. The switch controls (reset, integrate, deintegrate) and strobe
are internal to the column. Reset stays asserted while idle, so the capacitor is held cleared between conversions.

## Conversion modes

A normal conversion (cal low with start) outputs clamp(N - S + 4, 0, 255). A calibration conversion (cal
high with start) is made with the shutter closed, so that dT = 0; it outputs its raw count, limited to 255,
and stores it as S. After a calibration, 0 K reads 4 and 4 K reads 248, and the column's own offset and
pedestal cancel. After reset S holds the design value 65, so an uncalibrated column reads the ideal transfer
plus 4, its own offset and its corner's pedestal error, and may clip. The calibration conversion belongs to
the power-up sequence and should be repeated when the die temperature has moved. The pedestal drifts by
0.031 LSB/K at typical (doc/crossings.md).

## Integration-time modes

The mode input sets how long the pair's current is integrated. The de-integration is the same in every mode,
so the charge at a given code, the integrator's swing and the pedestal do not change, and the gain still rests
on the mirror ratio. The span and the resolution trade against each other.

| mode[1:0] | Integration | Ideal code | Span to code 248 | Slope at 0 K | Conversion at 0 K | At the top of the span | Noise |
|---|---|---|---|---|---|---|---|
| 00, 11 | 32 clocks, 1.6 us | 4 + 256 dI / 1 uA | 0 to 4.0 K | 53.8 LSB/K | 110 clocks, 5.5 us | 354 clocks, 17.7 us (4 K) | 6.87 mK |
| 01 | 64 clocks, 3.2 us | 4 + 512 dI / 1 uA | 0 to 2.1 K | 107.5 LSB/K | 142 clocks, 7.1 us | 382 clocks, 19.1 us (2.1 K) | 4.79 mK |
| 10 | 16 clocks, 0.8 us | 4 + 128 dI / 1 uA | 0 to 7.1 K | 26.9 LSB/K | 94 clocks, 4.7 us | 336 clocks, 16.8 us (7.1 K) | 11.31 mK |

Conversion times are counted from the edge that samples start with the typical pedestal (N = 69) and the
typical codes of run column13. The noise is the estimate of the noise bench at tt (run noise1), in which the
terms fixed in LSB are divided by each mode's slope, the bolometer and other devices' current is integrated over
each mode's window, and the OTA's noise is followed through each mode's end of reset, window and decision.

S belongs to one integration time. A calibration stores the mode with S, and every other conversion raises
mode_stale when its mode differs, because the column's offset current is integrated for a different time
and the stored pedestal no longer cancels it. Modes 00 and 11 are the same integration time and share one
calibration. After reset S is 65 for the 32-clock mode. A calibration must follow every mode change.

The 64-clock mode doubles the offset in LSB while the pedestal stays the same, so at 64 clocks a column whose
offset is about three sigma low ends its calibration at the first decision and loses codes near 0 K. That
mode is therefore specified for columns whose offset is trimmed. In the 16-clock mode the charge that the
switch edges and the junction's settling leave is a fixed charge, so it is a larger share of the 0.8 us
charge. The staircase of each mode at every corner is listed under Electrical characteristics.

## Power-up

The bias block starts by itself as the supply rises. The threshold copy is cascoded from the bias block's
ncas, as the mirror's input is, so it conducts only once the mirror does. The reference current then charges
the gates of the mirror and the threshold copy (about 7 pF on iref), and the threshold settles through its
270 kOhm and 5 pF. A calibration conversion started before the threshold has settled stores a wrong S, so the
first calibration must wait 20 us after the supply and the reference current are valid.

| Step | Action |
|---|---|
| 1 | Ramp vdd from zero with rst_n low. |
| 2 | Supply and Iref valid: vdd within 1.62 to 1.98 V and 1 uA flowing into iref. Release rst_n. |
| 3 | Wait 20 us. |
| 4 | Close the shutter and start a calibration conversion (cal high with start). |

The reference current must come from a source that cannot pull iref above vdd. A source that drives iref
far above its level before the bias block starts leaves the threshold hundreds of millivolts high when the
mirror turns on (doc/failures/threshold-powerup-overshoot.md).

The power-up testbench ramps the supply, vcm, the bolometer bias and the reference current from zero, holds
rst_n low until the ramp ends, starts a calibration conversion after the 20 us wait and a late one 40 us
after the ramp, and compares their raw counts. To save simulation time the clock runs only from 0.5 us before
each calibration until after its conversion ends. The threshold settling is the time from the end of the ramp
until the threshold stays within 0.5 LSB (0.625 mV) of its settled level, read with the clock stopped. The
comparator is a schematic and the other blocks are extracted.

| Corner | Ramp | Threshold settling | First less late calibration | Raw count | Run |
|---|---|---|---|---|---|
| tt | 1 us | 10.49 us | 0 LSB | 69 | column13 |
| tt | 100 us | 1.78 us | 0 LSB | 69 | column13 |
| ss_cold | 1 us | 11.97 us | 0 LSB | 85 | column13 |
| ss_cold | 100 us | 2.25 us | 0 LSB | 85 | column13 |
| ff_hot | 1 us | 9.43 us | 0 LSB | 56 | column13 |
| ff_hot | 100 us | 1.42 us | 0 LSB | 56 | column13 |

The corner-worst settling, 11.97 us after a 1 us ramp at ss_cold, leaves 8 us of the wait in hand. In a
scratch copy with the wait cut to 2 us, the first calibration after a 1 us ramp at tt read 65 against 69
(2026-12-23), so the bench does catch an early calibration.

## Electrical characteristics

Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff,
1.98 V, 125 C, low). Minimum and maximum are taken over those three corners unless a condition is given. The
source says whether a figure comes from the extracted layout of the drawn core, from the schematic, from the
model or from the routed logic. Runs column13 and core9 are `signoff run` on signoff/column.toml and
signoff/core.toml inside one `.ci/run` of 2026-12-24, pinned to two cores. In column13 the OTA, integrator, mirror and bias are
extracted, the comparator is a schematic, and the wires between the cells are estimates.
Run corners2 is `make corners` on the same design (bench/corners/corners.toml, the mode staircases at every
corner, outside CI, 2026-12-24); the 64- and 16-clock rows come from it.

| Parameter | Condition | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| resolution | | | 8 | | bits | | |
| raw count | | 1 | | 511 | | | |
| 2 K step (code at 2 K less code at 0.5 K) | ideal 87.1 | 86 | 87 | 87 | LSB | column, transistors, core extracted | column13 |
| 3.5 K step | ideal 182.9 | 182 | 182 | 183 | LSB | column, transistors, core extracted | column13 |
| calibrated code at 0 K / 4 K | after calibration | 4 / 247 | 4 / 247 | 4 / 248 | | column, transistors, core extracted | column13 |
| pedestal, raw count at 0 K | | 56 | 69 | 85 | LSB | column, transistors, core extracted | column13 |
| raw count of the conversion near the first decision | set to end at 2 or 3 | 2 | 2 | 2 | | column, transistors, core extracted | column13 |
| departure of out from a smooth ramp while integrating | comparator held | 37.4 | 40.5 | 46.7 | uV | column, transistors, core extracted | column13 |
| 64-clock 1 K step (code at 1 K less code at 0.5 K) | ideal 56.3 | 56 | 56 | 56 | LSB | modes_fine, transistors, core extracted | corners2 |
| 64-clock 2 K step | ideal 174.2 | 173 | 173 | 174 | LSB | modes_fine, transistors, core extracted | corners2 |
| 64-clock calibrated code at 0 K / 2.1 K | after a 64-clock calibration | 4 / 244 | 4 / 244 | 4 / 244 | | modes_fine, transistors, core extracted | corners2 |
| 16-clock 3.5 K step | ideal 91.5 | 91 | 91 | 92 | LSB | modes_wide, transistors, core extracted | corners2 |
| 16-clock 7 K step | ideal 224.5 | 223 | 224 | 224 | LSB | modes_wide, transistors, core extracted | corners2 |
| 16-clock calibrated code at 0 K / 7.1 K | after a 16-clock calibration | 4 / 245 | 4 / 246 | 4 / 246 | | modes_wide, transistors, core extracted | corners2 |
| INL over 0 to 4 K | 1 mK steps | 0.047 | 0.050 | 0.058 | LSB | model | column13 |
| model against transistors, 2 K step | | 0 | 0 | 1 | LSB | model and transistors | column13 |
| gain mismatch, sigma of the mirror ratio | 30 samples | 0.322 | 0.375 | 0.429 | % | mirror, extracted | core9 |
| column gain sigma | 1,000 model columns | 0.385 | 0.436 | 0.489 | % | model | column13 |
| offset before calibration, sigma | 30 samples, tt | | 0.180 | | K | offset, schematic comparator, core extracted | column13 |
| offset before calibration, sigma | 1,000 model columns | 0.136 | 0.144 | 0.157 | K | model | column13 |
| residual offset after calibration, sigma | 1,000 model columns | 0.31 | 0.32 | 0.32 | LSB | model | column13 |
| input-referred noise, quantization excluded | tt, estimate from .noise, res_high_po flicker noise not modelled | | 6.87 | | mK rms | noise | noise1 |
| headroom charge error, 1.2 uA for 32 clocks | ss_cold, -40 C and 125 C | 0.141 | | 0.287 | % | headroom, extracted | core9 |
| headroom charge error, 1.9 uA for 16 clocks | ss_cold, -40 C and 125 C | 0.209 | | 0.347 | % | headroom, extracted | column13 |
| OTA phase margin | three states, five corners | 61.5 | | 71.8 | deg | ota_loop, extracted | core9 |
| OTA gain, output 0.45 to 1.0 V | | 109.5 | 117.9 | 118.3 | dB | headroom deck in the model bench | column13 |
| overload recovery, 2 K after an 8 K conversion | | 0 | 0 | 0 | LSB | overload, transistors | column13 |
| bias start-up, supply at 90 % to 5 % of final | five corners, every block on the bias lines | 3.81 | 3.90 | 4.02 | us | startup, extracted | core9 |
| threshold settling after a 1 us supply ramp | within 0.5 LSB | 9.4 | 10.5 | 12.0 | us | powerup, transistors | column13 |
| first calibration less a late one | 20 us wait, 1 us and 100 us ramps | 0 | 0 | 0 | LSB | powerup, transistors | column13 |
| analog power, whole conversions | bolometer current excluded | 56.0 | 86.8 | 143.5 | uW | column | column13 |
| logic power | 20 MHz, back-to-back conversions, tt | | 26.7 | | uW | routed logic, simulated activity | column13 |
| column power, analog and logic | tt | | 113.5 | | uW | column and flow | column13 |
| logic setup slack | 20 MHz, slow and fast, 5 % derate, comp from strobe's falling edge | 9.82 | | | ns | routed logic | column13 |
| logic hold slack | slow and fast, 5 % derate | 0.147 | | | ns | routed logic | column13 |
| drawn core area | ota, integrator, mirror, bias | | 36,694 | | um2 | layout | core9 |

The specification holds the 2 K step within 2 LSB of 87.1 at typical and the 3.5 K step within 4 LSB of 182.9
at every corner, the gain mismatch to 0.8 %, the headroom charge error to 0.5 %, the noise to 8 mK, the INL to
1 LSB, the model's agreement to 2 LSB and the column power to 180 uW at typical.

## Curves

![code against detector temperature](datasheet_transfer.png)

The model's calibrated code over 0 to 4 K at each corner, with the ideal transfer and the transistor
conversions of the column bench.

![code against detector temperature in each mode](datasheet_modes.png)

The ideal transfer of each integration time with the transistor conversions of the column bench (32 clocks)
and of the modes_fine and modes_wide benches (64 and 16 clocks), each calibrated at 0 K in its own mode, at tt,
ss_cold and ff_hot (run column13 for 32 clocks, corners2 for the others).

![INL](datasheet_inl.png)

INL of the model at 0.1 mK steps, against the end-point line.

![noise contributions](datasheet_noise.png)

Input-referred noise contributions at tt, estimates from .noise in each phase of the conversion (run noise1).
The OTA's noise is one source that the conversion sees when reset ends, over the integration window and at the
decision; its bar adds the three with their phases, and the gray bars show each instant alone. The kit's
res_high_po model makes thermal noise only in ngspice, so the flicker noise of the threshold resistor and of
the preamplifier's load resistors is missing from the estimate. The estimate is held to 7.2 mK, 0.8 mK under
the 8 mK limit, to leave room for it.

![fixed pattern](datasheet_fixed_pattern.png)

Gain and 0 K offset over 1,000 model columns at tt, before and after calibration.

![drawn core](core_layout.png)

The drawn core: OTA, integrator, mirror and bias, each cell drawn and checked on its own.

The plots are generated from the runs' records by sigil_ramp/datasheet.py (`make datasheet`; the noise plot
alone from a noise bench run with `python3 -m sigil_ramp.datasheet --run RUN --label NAME --only noise`) and the
layout picture by layout/render.py (`make layout-picture`).
