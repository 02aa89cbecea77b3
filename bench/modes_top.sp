whole column in the 64-clock then the 16-clock mode, each calibrated at 0 K then converting the top of its span

.include $ROOT/design/column.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* KLU: the sparse solver that suits this deck's 1,800 equations; same codes, less time (README, CI time)
.option klu

.param tclk=50n
* slot starts
* 64-clock calibration at 0 K, 2.1 K; 16-clock calibration at 0 K, 7.1 K
* Slots as in bench/modes_fine.sp and bench/modes_wide.sp, for a pedestal of up to 90 and a code up to 8 LSB
* above the ideal one: 8.4 us for the 64-clock calibration, 20.8 us at 2.1 K, 6.0 us for the 16-clock
* calibration, 18.5 us at 7.1 K.
.param t0=1u t1=10u t2=31u t3=37.5u tstop=56u

* supplies
* vdd_logic feeds the clock and control buffers, so they stay out of the column's power
vdd_source vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}

xcolumn vdd 0 in vcm iref strobe reset integrate deintegrate comp column

* bolometer pair
vdetector detector_source 0 1.25
rdetector_source detector_source detector_bias 10
vreference reference_source 0 0.55
rreference_source reference_source reference_bias 10
bdetector detector_bias in i = (v(detector_bias) - v(in)) / (50k * (1 - 0.03 * v(temperature)))
breference in reference_bias i = (v(in) - v(reference_bias)) / 50k
cline in 0 2p
* temperature rise of the detector in kelvin, stepped while the input is steered to vcm
vtemperature temperature 0 pwl(0 0 {t1-200n} 0 {t1-190n} 2.1 {t2-200n} 2.1 {t2-190n} 0 {t3-200n} 0 {t3-190n} 7.1)

* virtual ground
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 10

* reference current
* 1 gigohm in parallel keeps the delivered current within 0.1 % of 1 uA
ireference vdd iref dc 1u
rreference vdd iref 1g
creference iref 0 2p

* clock, buffered for real edges
vclock clock_source 0 pulse(0 {vdd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
xclock clock_source 0 0 vdd_logic vdd_logic clk sky130_fd_sc_hd__buf_2

* reset, start and calibrate
* start and cal are sampled by the clock edge 40 ns after they rise.
* rst_n falls at 20 ns, since d_cosim passes the logic no edge at time zero
vrst_n rst_n 0 pwl(0 {vdd} 20n {vdd} 21n 0 200n 0 201n {vdd})
vcal cal 0 pwl(0 0 {t0+10n} 0 {t0+11n} {vdd} {t0+70n} {vdd} {t0+71n} 0
+ {t2+10n} 0 {t2+11n} {vdd} {t2+70n} {vdd} {t2+71n} 0)
vstart start 0 pwl(0 0
+ {t0+10n} 0 {t0+11n} {vdd} {t0+70n} {vdd} {t0+71n} 0
+ {t1+10n} 0 {t1+11n} {vdd} {t1+70n} {vdd} {t1+71n} 0
+ {t2+10n} 0 {t2+11n} {vdd} {t2+70n} {vdd} {t2+71n} 0
+ {t3+10n} 0 {t3+11n} {vdd} {t3+70n} {vdd} {t3+71n} 0)

* the 64-clock mode, mode[1:0] = 01, for the first two slots, then the 16-clock mode, 10, moved while idle
vmode1 mode1 0 pwl(0 0 {t2-200n} 0 {t2-199n} {vdd})
vmode0 mode0 0 pwl(0 {vdd} {t2-200n} {vdd} {t2-199n} 0)

* logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model control d_cosim simulation="$ROOT/build/control_cosim.so"
ainputs [mode1 mode0 cal comp start rst_n clk] [mode1_d mode0_d cal_d comp_d start_d rst_n_d clk_d] to_logic
acontrol [mode1_d mode0_d cal_d comp_d start_d rst_n_d clk_d]
+ [mode_stale_d reset_d integrate_d deintegrate_d strobe_d valid_d overflow_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] control
aoutputs [mode_stale_d reset_d integrate_d deintegrate_d strobe_d valid_d overflow_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [mode_stale reset_logic integrate_logic deintegrate_logic strobe_logic valid overflow code7 code6 code5 code4 code3 code2 code1 code0] from_logic

* output buffers of the logic block
xreset reset_logic 0 0 vdd_logic vdd_logic reset sky130_fd_sc_hd__buf_2
xintegrate integrate_logic 0 0 vdd_logic vdd_logic integrate sky130_fd_sc_hd__buf_2
xdeintegrate deintegrate_logic 0 0 vdd_logic vdd_logic deintegrate sky130_fd_sc_hd__buf_2
xstrobe strobe_logic 0 0 vdd_logic vdd_logic strobe sky130_fd_sc_hd__buf_2

.save v(vdd) v(start) v(valid) v(overflow) v(mode_stale) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(integrate) v(deintegrate)

.control
set num_threads=1
* trap in place of the header's gear, as in the column bench (README, CI time)
option method=trap
tran 5n 56u
set wr_singlescale
set wr_vecnames
wrdata modes_top.dat v(vdd) v(start) v(valid) v(overflow) v(mode_stale) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(integrate) v(deintegrate)
.endc
.end
