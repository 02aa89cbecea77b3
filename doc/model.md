# Column model

sigil_ramp/model.py is a numpy model of one column, from detector temperature to the calibrated code. It
follows a conversion step by step, with every analog parameter taken from block simulations at one corner.
The model bench (`python3 -m sigil_ramp.model_bench`, bench `model` in signoff/column.toml) runs those
simulations through the corner's kit header and the blocks' netlists (the extraction of each drawn block),
evaluates the model, and runs two transistor conversions in the same run to compare with.

## Equations

The bolometer pair delivers the net current

    dI(T, Vj) = (1.25 V - Vj) / (50 kOhm (1 - 0.03 T)) - (Vj - 0.55 V) / 50 kOhm

into the summing node, with the junction Vj held by the OTA. During the 32 integration clocks the output
falls from its reset level and the junction rises by the output's excursion over the OTA gain at that output
level:

    dQ/dt = dI(T, vcm + Vos + (Vreset - Vout) / A(Vout)),   Vout = Vreset - Q / C

which is integrated over 1.6 us (fourth-order Runge-Kutta, 64 steps), or over 0.8 us and 3.2 us for the 16- and
64-clock modes. The headroom term h is the part of the
headroom bench's charge error at 1.2 uA that finite gain does not explain (switch edges, leakage, the
junction's own step); it scales the charge as Q (1 - h).

De-integration removes r Iref per clock (r is the mirror ratio, Iref = 1 uA). Decision k is taken at the
falling clock edge k - 1/2 clocks into de-integration, with the output at

    Vout(k) = vcm + Vos - Q / C + r Iref (k - 1/2) Tclk / C

and trips once Vout(k) exceeds vcm + Vth by more than the comparator's noise draw, provided the comparator
resolves that overdrive within half a clock. Otherwise the next decision counts. The logic counts the
tripping clock too, so the raw count N is k (at most 511), and the output register gives
clamp(N - S + 4, 0, 255) with S the calibration's raw count. Given a mode, the output register also keeps the
integration clocks stored with S and sets mode_stale on a conversion whose clocks differ, as the logic bench
expects. The model's bench and its rows use the 32-clock mode.

## Parameters and their block runs

| Parameter | Block run | Deck |
|---|---|---|
| OTA gain A against output level, 0.40 to 1.00 V | dc servo, ac at 1 mHz | bench/headroom.sp |
| integration capacitance C, as drawn | bench copy of the integrator, every switch open | bench/headroom.sp |
| OTA offset Vos at the junction, reset level | transient, end of reset | bench/headroom.sp |
| headroom term h | 1.2 uA for 32 clocks | bench/headroom.sp |
| mirror ratio r | operating point, output at vcm | bench/mirror.sp |
| trip level Vth, the lowest input that trips under the column's ramp | eight ramps of 1.25 mV a clock, an eighth of a step apart, after a static bisection | bench/model/comparator.sp |
| delay against overdrive above Vth | the same ramps | bench/model/comparator.sp |
| comparator noise with its latch | .noise | bench/noise/comparator.sp |
| spread of r, Vos and the preamplifier's balance | 30 seeds of mismatch | built in sigil_ramp/model_bench.py |

Fixed-pattern figures come from 1,000 model columns, each drawing r, Vos and Vth from normal distributions
with the spread of the 30 mismatch seeds. A column's gain is taken from its unquantised counts at 0.5 and 3.5 K.
Its offset before calibration is the spread of its raw count at 0 K, and the residual after calibration is
its calibrated 0 K code less 4, with fresh comparator noise at each conversion. An OTA offset also moves the
detector's bias and so its current slope, by 0.29 % per mV, which the gain spread includes.

## Figures

| Figure | Meaning |
|---|---|
| inl_lsb | INL of the calibrated code over 0 to 4 K at 1 mK steps against 256 dI / 1 uA + 4, end-point line through the first and last transitions |
| agreement_lsb | model's 2 K code less its 0.5 K code, against the transistors' (both after reset, S = 65) |
| gain_error_pct | gain of that end-point line against the ideal transfer |
| count_0k | model raw count at 0 K (the pedestal), held to at least 44 at tt by the project row model_pedestal |
| ota_gain_db_min | least OTA gain over output levels above 0.44 V, from the headroom run; the project row ota_gain holds it at every corner |
| fpn_gain_sigma_pct, fpn_offset_sigma_lsb, fpn_offset_sigma_k, fpn_residual_sigma_lsb, fpn_residual_max_lsb, fpn_clipped_columns | fixed pattern over 1,000 model columns |

The INL routine counts a sample held at a clamp, or at either end of the staircase, by its distance from the
line wherever the line leaves that code's bin, so a span end that is clipped or held reads as INL. A record
with fewer than two transitions reads its whole span.

The model leaves out the noise of the OTA and the bolometers, which the noise bench estimates, and the charge
that the switches inject at the phase edges, apart from what the headroom term holds. That charge adds to the
pedestal, which the calibration removes.
