whole column, a calibration conversion at 0 K, one near the first decision, conversions at 0.5, 2 and 3.5 K then 0 and 4 K, logic in d_cosim

.include $ROOT/design/column.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* KLU: the sparse solver that suits this deck's 1,800 equations; same codes, less time (README, CI time)
.option klu

.param tclk=50n
* slot starts, each slot long enough for the longest conversion expected in it
.param t0=1u tfirst=8u t1=11u t2=19.5u t3=32.5u t4=50u t5=57u tstop=76.5u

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
vtemperature temperature 0 pwl(0 0 {t1-200n} 0 {t1-190n} 0.5 {t2-200n} 0.5 {t2-190n} 2 {t3-200n} 2 {t3-190n} 3.5
+ {t4-200n} 3.5 {t4-190n} 0 {t5-200n} 0 {t5-190n} 4)

* near the first decision
* While the calibration's raw count P is on the code outputs, a current of (P - 2.5) / 256 uA is drawn from the
* junction, so the next conversion integrates to just short of the threshold and ends at a count of 2 or 3.
vfirst first_window 0 pwl(0 0 {tfirst-200n} 0 {tfirst-190n} 1 {t1-200n} 1 {t1-190n} 0)
bfirst in 0 i = v(first_window) * 1u / 256 * ((128 * v(code7) + 64 * v(code6) + 32 * v(code5) + 16 * v(code4)
+ + 8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / {vdd} - 2.5)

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
vcal cal 0 pwl(0 0 {t0+10n} 0 {t0+11n} {vdd} {t0+70n} {vdd} {t0+71n} 0)
vstart start 0 pwl(0 0
+ {t0+10n} 0 {t0+11n} {vdd} {t0+70n} {vdd} {t0+71n} 0
+ {tfirst+10n} 0 {tfirst+11n} {vdd} {tfirst+70n} {vdd} {tfirst+71n} 0
+ {t1+10n} 0 {t1+11n} {vdd} {t1+70n} {vdd} {t1+71n} 0
+ {t2+10n} 0 {t2+11n} {vdd} {t2+70n} {vdd} {t2+71n} 0
+ {t3+10n} 0 {t3+11n} {vdd} {t3+70n} {vdd} {t3+71n} 0
+ {t4+10n} 0 {t4+11n} {vdd} {t4+70n} {vdd} {t4+71n} 0
+ {t5+10n} 0 {t5+11n} {vdd} {t5+70n} {vdd} {t5+71n} 0)

* logic
* the 32-clock mode
vmode1 mode1 0 0
vmode0 mode0 0 0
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

.save v(vdd) v(start) v(valid) v(overflow) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vdd_source) v(integrate) v(deintegrate) v(xcolumn.out)

.control
set num_threads=1
* trap in place of the header's gear: the same codes and counts at every corner for about three quarters
* of the time (README, CI time)
option method=trap
tran 5n 76.5u
set wr_singlescale
set wr_vecnames
wrdata column.dat v(vdd) v(start) v(valid) v(overflow) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vdd_source) v(integrate) v(deintegrate) v(xcolumn.out)

* codes held just before the next start, for the reader only
* Control lines take no parameters, so these times repeat tfirst, t1 to t5 and tstop.
let half = v(vdd)[0] / 2
let word = 128*(v(code7) gt half) + 64*(v(code6) gt half) + 32*(v(code5) gt half) + 16*(v(code4) gt half) + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)
meas tran code_at_calibration find word at=8u
meas tran code_at_first find word at=11u
meas tran code_at_0p5k find word at=19.5u
meas tran code_at_2k find word at=32.5u
meas tran code_at_3k5 find word at=50u
meas tran code_at_0k find word at=57u
meas tran code_at_4k find word at=76.49u
.endc
.end
