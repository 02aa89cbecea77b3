# Comparator trip level and delay from different time steps

The model bench found the comparator's trip level by bisection with transient runs at a 0.1 ns step and
measured the delay against overdrive at 0.05 ns. Near balance the StrongARM latch follows the numerics, so
the two disagreed: at tt no decision came for 3 uV to 0.3 mV above the bisected level, while at ss_cold and
ff_hot every overdrive decided in under 0.8 ns (signoff run column5). At ff_hot under the planted threshold
fault the delay table read no decision at 1 and 3 mV, the model's conversions never tripped, the INL routine
divided by a zero span and the bench stopped with "gain_error_pct is not finite", so the fault was not
caught at that corner.

Both runs now use the 0.05 ns step and read the decision at the third rising edge. At tt the trip level moved
from 78.88 to 79.08 mV and every overdrive from 3 uV decides in about 0.5 ns. The INL routine reads a record
whose transitions all fall on one sample as its whole span.

A later run (column6) showed that near balance the decision also depends on the latch's history: at ff_hot a
static input 0.3 mV above the bisected level tripped and one 1 mV above did not, so the delay table again read
no decision at 1 and 3 mV and the model's INL read 244 LSB. The trip level is now the lowest input that trips
under the column's own ramp of 1.25 mV a clock, from eight starting levels an eighth of a step apart, and the
delays are those of these trips. At ff_hot those trips spread over 2.0 mV (67.7 to 69.7 mV), at tt and
ss_cold over one step.
