# Comparator threshold after power-up

## Failure

After a 1 us supply ramp at tt, with the reference current driven as in the column testbench, the comparator
threshold rose to 567 mV above vcm and came within half an LSB of its 75.6 mV only 11.2 us after the ramp. A calibration conversion started in that time stores S up
to about 20 LSB high, and the 0 K code then clamps at 0 until the next calibration.

## Cause

The mirror's input conducts only once the bias block's ncas is up, because its cascodes take their gate from
ncas. Until then nothing sinks the reference current, so iref rises, and the uncascoded threshold copy, whose
gates sit on iref, takes all of that current and more. The 5 pF on the threshold then discharges through
270 kOhm with 1.35 us.

Most of the overshoot came from the column testbench's reference source, an ideal 1 uA from vdd. Its
operating point at zero supply puts iref at 92 V at tt (804 V at ss_cold, 14 V at ff_hot), which no source on
the column's supply can do. With a source that follows the supply and cannot pull iref above vdd, the
threshold does not overshoot at tt, ss_cold or ff_hot, and settles in 9.8, 11.4 and 8.8 us after a 1 us ramp.
That time is set by the reference current charging the mirror's and the copy's gates (about 7 pF) and then
by the threshold's own time constant.

## Fix

The threshold copy is cascoded from ncas like the mirror's input, so it conducts only once the mirror does
and cannot take more than its share while the bias starts. The power-up sequence in the datasheet states a
wait of 20 us from supply and Iref valid to the first calibration, and requires the reference source to stay
within the supply. The power-up testbench holds the first calibration against a late one at every corner.
In a copy with the wait cut to 2 us, its first calibration after a 1 us ramp at tt read 65 against 69 and the
row failed at -4 LSB (sim-powerup-wait2-tt, 2026-12-23).

The cascode does not remove the overshoot when iref is driven far above its level before ncas rises. With
the ideal source the copy still takes its share of the discharge when the mirror turns on, and the threshold
peaked at 461, 309 and 540 mV at tt, ss_cold and ff_hot (567, 541 and 594 mV uncascoded). That case stands,
and is excluded by the datasheet's condition on the reference source.

Runs: whole column on the schematic netlists with the controls held in reset and no clock, 1 us supply ramp,
each reference source, with and without the cascode, at tt, ss_cold and ff_hot (decks not kept, 2026-12-23).
