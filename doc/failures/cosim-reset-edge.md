# Logic reset not applied in d_cosim

The first overload bench held rst_n low from time zero, as the column bench does. Its two 2 K conversions
read 187 at tt where N - 65 + 4 gives 122 for the 183 clocks that valid's timing shows, so the stored count
S was 0, not the 65 that reset loads (signoff sim, bench overload, build/sim-overload-tt-noedge, 2026-12-23).

d_cosim hands the logic no falling edge of rst_n at time zero, so the asynchronous reset of control.sv never
fires and every register starts at zero. A short logic-only deck confirmed it: with rst_n low from time zero,
reset reads 0 at 100 ns and a conversion that trips at the first decision reads code 5 without overflow;
with rst_n falling at 20 ns, reset reads 1 and the same conversion clamps to 0 with overflow set. Silicon
resets on the level, so the logic itself is not at fault.

Every bench that runs the logic in d_cosim (column, overload, the model's conversions and power-up) now
drives rst_n high until 20 ns and low until 200 ns, so the logic starts from its reset state. The column
bench's staircase was not affected before, because the calibration conversion loads S before any calibrated
code.
