ota loop gain in the reset, integrate and de-integrate states, injection between ota out and integrator out
.include $ROOT/design/bias.spice
.include $ROOT/design/ota.spice
.include $ROOT/design/integrator.spice
.include $ROOT/design/mirror.spice

.param reset_level=1 integrate_level=0 deintegrate_level=0 shift=0
.param inject_voltage=1 inject_current=0

vdd vdd 0 {vdd}
xbias vdd 0 nbias ncas pbias pcas bias

* vcm and the bolometer biases through 50 ohm with decoupling
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 50
cvcm vcm 0 1n
vdetector detector_source 0 1.25
rdetector detector_source detector_bias 50
cdetector detector_bias 0 1n
vreference reference_source 0 0.55
rreference reference_source reference_bias 50
creference reference_bias 0 1n

* bolometer pair at 4.88 K and the column line
rbolometer detector_bias in {50k * (1 - 0.03 * 4.88)}
rskim in reference_bias 50k
cline in 0 2p

* reference current for the mirror
iref vdd iref 1u
rref iref 0 1g

* controls held by gate outputs
vreset reset_source 0 {reset_level * vdd}
rreset reset_source reset 500
vintegrate integrate_source 0 {integrate_level * vdd}
rintegrate integrate_source integrate 500
vdeintegrate deintegrate_source 0 {deintegrate_level * vdd}
rdeintegrate deintegrate_source deintegrate 500

xota vdd 0 vcm sense ota_out nbias ncas pbias pcas ota
xintegrator vdd 0 out sum in vcm sense reset integrate integrator
xmirror vdd 0 iref sum vcm deintegrate ncas mirror

* comparator input stage as kit devices, the next stage's load on out
xloadinput load_minus out load_tail 0 sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xloadreference load_plus vcm load_tail 0 sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xloadtail1 load_tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadtail2 load_tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadtail3 load_tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadtail4 load_tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadminus vdd load_minus 0 sky130_fd_pr__res_high_po w=0.69 l=318
xloadplus vdd load_plus 0 sky130_fd_pr__res_high_po w=0.69 l=318

* wire loads as in the column (design/column.spice)
cwout out 0 49f
cwsum sum 0 40f
cwsense sense 0 27f

* holds out at sum - shift at dc, open at every frequency of interest
vshift sum shift_node {shift}
lhold shift_node out 1e6

* injection for the two tian runs
vinject ota_out out dc 0 ac {inject_voltage}
iinject 0 ota_out dc 0 ac {inject_current}

.control
set num_threads=1
save ota_out out sum i(vinject)

* least distance of the loop's phase from -180 deg below the crossing, printed in each state
* reset
alterparam reset_level=1
alterparam integrate_level=0
alterparam deintegrate_level=0
alterparam shift=0
alterparam inject_voltage=1
alterparam inject_current=0
reset
ac dec 40 1e3 1e9
let vx_reset_v = v(ota_out)
let ix_reset_v = i(vinject)
set voltage_run = $curplot
alterparam inject_voltage=0
alterparam inject_current=1
reset
ac dec 40 1e3 1e9
let loop_reset = -1/(1-1/(2*({$voltage_run}.ix_reset_v*v(ota_out) - {$voltage_run}.vx_reset_v*i(vinject)) + {$voltage_run}.vx_reset_v + i(vinject)))
let loop_reset_db = db(loop_reset)
let loop_reset_deg = 180/pi*cph(loop_reset)
meas ac crossing_reset when loop_reset_db=0 fall=1
meas ac phase_reset find loop_reset_deg when loop_reset_db=0 fall=1
let margin_reset = 180 + phase_reset
let unity_reset = crossing_reset / 1e6
echo "phase_margin_deg = $&margin_reset"
echo "unity_gain_mhz = $&unity_reset"
let distance_reset = abs(loop_reset_deg + 180) + 1e6 * (real(frequency) ge crossing_reset)
let clearance_reset = vecmin(distance_reset)
echo "phase_clearance_reset_deg = $&clearance_reset"

* integrate, out held 0.25 V below sum
alterparam reset_level=0
alterparam integrate_level=1
alterparam deintegrate_level=0
alterparam shift=0.25
alterparam inject_voltage=1
alterparam inject_current=0
reset
ac dec 40 1e3 1e9
let vx_integrate_v = v(ota_out)
let ix_integrate_v = i(vinject)
set voltage_run = $curplot
alterparam inject_voltage=0
alterparam inject_current=1
reset
ac dec 40 1e3 1e9
let loop_integrate = -1/(1-1/(2*({$voltage_run}.ix_integrate_v*v(ota_out) - {$voltage_run}.vx_integrate_v*i(vinject)) + {$voltage_run}.vx_integrate_v + i(vinject)))
let loop_integrate_db = db(loop_integrate)
let loop_integrate_deg = 180/pi*cph(loop_integrate)
meas ac crossing_integrate when loop_integrate_db=0 fall=1
meas ac phase_integrate find loop_integrate_deg when loop_integrate_db=0 fall=1
let margin_integrate = 180 + phase_integrate
let unity_integrate = crossing_integrate / 1e6
echo "phase_margin_deg = $&margin_integrate"
echo "unity_gain_mhz = $&unity_integrate"
let distance_integrate = abs(loop_integrate_deg + 180) + 1e6 * (real(frequency) ge crossing_integrate)
let clearance_integrate = vecmin(distance_integrate)
echo "phase_clearance_integrate_deg = $&clearance_integrate"

* de-integrate, mirror on sum, out held 0.25 V below sum
alterparam reset_level=0
alterparam integrate_level=0
alterparam deintegrate_level=1
alterparam shift=0.25
alterparam inject_voltage=1
alterparam inject_current=0
reset
ac dec 40 1e3 1e9
let vx_deintegrate_v = v(ota_out)
let ix_deintegrate_v = i(vinject)
set voltage_run = $curplot
alterparam inject_voltage=0
alterparam inject_current=1
reset
ac dec 40 1e3 1e9
let loop_deintegrate = -1/(1-1/(2*({$voltage_run}.ix_deintegrate_v*v(ota_out) - {$voltage_run}.vx_deintegrate_v*i(vinject)) + {$voltage_run}.vx_deintegrate_v + i(vinject)))
let loop_deintegrate_db = db(loop_deintegrate)
let loop_deintegrate_deg = 180/pi*cph(loop_deintegrate)
meas ac crossing_deintegrate when loop_deintegrate_db=0 fall=1
meas ac phase_deintegrate find loop_deintegrate_deg when loop_deintegrate_db=0 fall=1
let margin_deintegrate = 180 + phase_deintegrate
let unity_deintegrate = crossing_deintegrate / 1e6
echo "phase_margin_deg = $&margin_deintegrate"
echo "unity_gain_mhz = $&unity_deintegrate"
let distance_deintegrate = abs(loop_deintegrate_deg + 180) + 1e6 * (real(frequency) ge crossing_deintegrate)
let clearance_deintegrate = vecmin(distance_deintegrate)
echo "phase_clearance_deintegrate_deg = $&clearance_deintegrate"
.endc
.end
