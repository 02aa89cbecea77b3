* comparator trip level and delay against overdrive, input through the integrator's output resistance

.param base=0.075 step=0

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

* 5 mV under base for the first decision, then base plus step while clk is high
vlevel level_source vcm pwl(0 {base-5m} 60n {base-5m} 61n {base+step})
rlevel level_source level 1k
xcomparator vdd 0 level vcm clock decision nbias pbias iref comparator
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

* decision against overdrive, second falling edge at 75 ns
set wr_singlescale
set wr_vecnames
alterparam base = $trip_value
foreach overdrive 3e-6 1e-5 3e-5 1e-4 3e-4 1e-3 3e-3
  alterparam step = $overdrive
  reset
  tran 0.05n 100n
  wrdata delay_{$overdrive}.dat v(decision) v(clock)
end
.endc
