headroom, the pair current of a detector temperature integrated for a set number of clocks then reset, with the ota gain against output level
.include $ROOT/design/bias.spice
.include $ROOT/design/ota.spice
.include $ROOT/design/integrator.spice
.include $ROOT/design/mirror.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tclk=50n
.param gain_level_mv=700
.param integrate_clocks=32
.param detector_kelvin=4.88
.csparam detector_ohms={50k * (1 - 0.03 * detector_kelvin)}
.csparam stop_time={(integrate_clocks + 17) * tclk}

* supplies
* vdd_logic feeds the control buffers, so they stay out of the column's supply
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}
xbias vdd 0 nbias ncas pbias pcas bias

* vcm and the bolometer biases through 10 ohm with decoupling
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 10
cvcm vcm 0 1n
vdetector detector_source 0 1.25
rdetector detector_source detector_bias 10
cdetector detector_bias 0 1n
vreference reference_source 0 0.55
rreference reference_source reference_bias 10
creference reference_bias 0 1n

* bolometer pair, 1.2 uA net at 4.88 K and 1.9 uA at 7.12 K, and the column line
rbolometer detector_bias in {50k * (1 - 0.03 * detector_kelvin)}
rskim in reference_bias 50k
cline in 0 2p

* mirror idle on sum, its output steered to vcm
iref vdd iref 1u
rref iref 0 1g
vdeintegrate deintegrate 0 0

* 8 clocks reset, integrate_clocks integrate, 8 clocks reset, through the logic's output buffers
vreset_pulse reset_pulse 0 pwl(0 {vdd} {8*tclk} {vdd} {8*tclk+1n} 0 {(8+integrate_clocks)*tclk} 0 {(8+integrate_clocks)*tclk+1n} {vdd}
+ {(16+integrate_clocks)*tclk} {vdd} {(16+integrate_clocks)*tclk+1n} 0)
vintegrate_pulse integrate_pulse 0 pwl(0 0 {8*tclk} 0 {8*tclk+1n} {vdd} {(8+integrate_clocks)*tclk} {vdd}
+ {(8+integrate_clocks)*tclk+1n} 0)
xbuffer_reset reset_pulse 0 0 vdd_logic vdd_logic reset sky130_fd_sc_hd__buf_2
xbuffer_integrate integrate_pulse 0 0 vdd_logic vdd_logic integrate sky130_fd_sc_hd__buf_2

xota vdd 0 vcm sense out nbias ncas pbias pcas ota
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

* bench copy of the integrator with every switch open, for the capacitance between out and sum as
* drawn; the current into its held summing node reads the integration capacitor with its wiring
xcbench vdd 0 cbench_top cbench_bottom vcm vcm cbench_sense cbench_control cbench_control integrator
vcbench_control cbench_control 0 0
vcbench_top cbench_top 0 dc 0.7 ac 1
vcbench_bottom cbench_bottom 0 0.9

* ota copy for gain against output level: a dc servo through a large inductor sets the level
xgain vdd 0 gain_inp gain_inn gain_out nbias ncas pbias pcas ota
cgain_load gain_out 0 1p
vgain_ac vcm gain_inp dc 0 ac 1
egain_level gain_servo vcm gain_out gain_set 1
vgain_set gain_set 0 {gain_level_mv/1000}
lgain_servo gain_servo gain_inn 1e9
cgain_servo gain_inn 0 1e3

.control
set num_threads=1

* ota gain against output level, at 1 mHz where the servo is open
* sigil_ramp.headroom takes the least gain from these lines, since a minimum kept here passes a nan
foreach level_mv 400 450 500 550 600 650 700 750 800 850 900 950 1000
  alterparam gain_level_mv = $level_mv
  reset
  ac lin 1 1e-3 1e-3
  let gain = db(v(gain_out)/(v(gain_inp)-v(gain_inn)))
  echo "ota_gain_db_at_{$level_mv}mv = $&gain"
end

* bench copy of the capacitor at this corner
alterparam gain_level_mv = 700
reset
ac lin 1 1e6 1e6
let capacitance = imag(i(vcbench_bottom))/(2*pi*1e6)
set capacitor_plot = $curplot
let capacitance_pf = capacitance*1e12
echo "cbench_pf = $&capacitance_pf"

* 8 clocks reset, integrate_clocks integrate, 8 clocks reset
save out sum in integrate reset detector_bias reference_bias
tran 0.1n $&stop_time
* pair current at the junction, which the ota holds in reset and while integrating
let ipair = (v(detector_bias) - v(in))/detector_ohms - (v(in) - v(reference_bias))/50k
let cbench = 0*time + {$capacitor_plot}.capacitance
set wr_singlescale
set wr_vecnames
wrdata headroom.dat v(out) v(sum) v(integrate) v(reset) ipair cbench
.endc
.end
