offset of the column referred to the input, reset level and comparator threshold

.param start=0.075 stop=0.075 duration=7u

vsupply vdd 0 {vdd}
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 50
cvcm vcm 0 100p
vdet det 0 1.25
vref ref 0 0.55
rdet det in 50k
rref in ref 50k
cline in 0 2p

xbias vdd 0 nbias ncas pbias pcas bias
xota vdd 0 vcm sense out nbias ncas pbias pcas ota
xintegrator vdd 0 out sum in vcm sense reset integrate integrator
vreset reset 0 {vdd}
vintegrate integrate 0 0

* comparator alone, its input ramped from vcm + start to vcm + stop through the integrator's output resistance
vlevel level_source vcm pwl(0 {start} {duration} {stop})
rlevel level_source level 1k
xcomparator vdd 0 level vcm clock decision nbias pbias iref ncas comparator
iref vdd iref 1u
rirefsource iref 0 1g
xmirror vdd 0 iref mirror_out vcm deintegrate ncas mirror
vdeintegrate deintegrate 0 0
vmirror_out mirror_out 0 0.9
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclock clock_source clock 100
cdecision decision 0 5f

.control
set num_threads=1

* reset level, and the preamplifier's balance from two operating points 2 mV apart
op
let vos_mv = (v(in) - v(vcm)) * 1000
echo "vos_mv = $&vos_mv"
let lower = v(xcomparator.preamp_plus) - v(xcomparator.preamp_minus)
set lower_value = $&lower
alterparam start = 0.077
alterparam stop = 0.077
reset
op
let upper = v(xcomparator.preamp_plus) - v(xcomparator.preamp_minus)
let balance = 0.075 - 0.002 * $lower_value / (upper - $lower_value)

* ramp of 0.05 mV a clock over 3.5 mV either side of the balance
* The latch adds about 0.7 mV sigma to the preamplifier's balance, so the span covers five sigmas; a threshold
* outside it fails in sigil_ramp.offset. Steps stay at 0.2 ns, since with 0.5 ns the decisions within
* 0.3 mV of the threshold scatter.
let low = balance - 3.5e-3
let high = balance + 3.5e-3
set low_value = $&low
set high_value = $&high
alterparam start = $low_value
alterparam stop = $high_value
reset
save v(decision) v(clock) v(level_source) v(vcm)
tran 0.2n 7u 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(decision) v(clock) v(level_source) v(vcm)
.endc
.end
