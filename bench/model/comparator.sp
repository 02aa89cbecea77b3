* comparator trip level and delay under the column's ramp, input through the integrator's output resistance

.param base=0.075 step=0 ramp=0 start=0

vsupply vdd 0 {vdd}
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 50
cvcm vcm 0 100p
xbias vdd 0 nbias ncas pbias pcas bias
iref vdd iref 1u
rirefsource iref 0 1g
xmirror vdd 0 iref mirror_out vcm deintegrate ncas mirror
vdeintegrate deintegrate 0 0
vmirror_out mirror_out 0 0.9

* static: 5 mV under base for the first decision, then base plus step while clk is high
* ramp: from 20 mV under base plus start, rising 1.25 mV a clock as the integrator's output does
vlevel level_source vcm pwl(0 {base-5m-ramp*15m+ramp*start} 60n {base-5m-ramp*15m+ramp*start}
+ 61n {base+step-ramp*20m+ramp*start} 1.3u {base+step-ramp*20m+ramp*start+ramp*1.25m*1239n/50n})
rlevel level_source level 1k
xcomparator vdd 0 level vcm clock decision nbias pbias iref ncas comparator
cdecision decision 0 5f
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclock clock_source clock 100

.control
set num_threads=1
save v(decision) v(clock)

* trip level by bisection, decided at the second falling edge and read at the third rising edge
* the time step is the delay runs' own, because a latch this close to balance follows the numerics
* the range reaches well under vcm, so a threshold on the wrong side is found too
set low = -0.4
set high = 0.4
repeat 18
  let middle = ($low + $high) / 2
  set middle_value = $&middle
  alterparam base = $middle_value
  reset
  tran 0.05n 100n 90n
  let tripped = v(decision)[length(v(decision)) - 1] gt v(vdd)[0] / 2
  if tripped
    set high = $middle_value
  else
    set low = $middle_value
  end
end
let trip = ($low + $high) / 2
let trip_mv = trip * 1000
echo "trip_mv = $&trip_mv"
set trip_value = $&trip

* decisions under the ramp, from eight starting levels an eighth of a clock's ramp apart
alterparam base = $trip_value
alterparam ramp = 1
set wr_singlescale
set wr_vecnames
save v(decision) v(clock) v(level) v(vcm)
foreach start 0 0.15625m 0.3125m 0.46875m 0.625m 0.78125m 0.9375m 1.09375m
  alterparam start = $start
  reset
  tran 0.05n 1.3u
  wrdata ramp_{$start}.dat v(decision) v(clock) v(level) v(vcm)
end
.endc
.end
