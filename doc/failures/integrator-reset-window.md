# Integration window lost to the late reset

With the bolometer current routed into the OTA's output during reset, the step term left the headroom figure,
but the charge error stayed at 0.576 % at ss_cold, 125 C (0.063 % at -40 C, signoff sim, schematic). The reset
gate and the new dump gate to the output were driven from the late reset, two long-channel inverters after the
control, so they opened several nanoseconds after the steering gate had closed. Any charge that reaches the
summing node while the reset gate still shorts the capacitor is lost, and the delay is longest when hot on the
slow corner.

The delay is only needed when reset closes at the end of integration. The reset gate control is now the NAND of
reset and its delayed copy, so it closes late and opens at once. This moved the error to 0.075 % at 125 C but
0.365 % at -40 C. The rest came from the junction, which the OTA sensed on the summing node in reset and through
the dump gate's drop, so the junction stepped when integration started. Sensing the junction in reset as well
(the sense gates follow the dump select, not integrate) and a 2 um dump gate to the output, whose drop is then
outside the loop, left 0.309 % at -40 C and 0.259 % at 125 C. The remaining edge charge is in the note on the
junction dummy.
