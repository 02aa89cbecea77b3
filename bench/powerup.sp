power-up of the whole column from a supply ramp, a calibration conversion after the wait, then a late one

.include $ROOT/design/column.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ramp is set for each case by the bench's command
.param ramp=1u
* KLU: the sparse solver that suits this deck's 1,800 equations; same codes, less time (README, CI time)
.option klu

.param tclk=50n wait=20u late=40u
.param tfirst={ramp+wait} tlate={ramp+late}

* clock bursts
* The clock runs only from lead clocks before each calibration to the end of its longest expected
* conversion (clear, integration and 117 counts, 30 above the slowest corner's pedestal), because a clocked
* microsecond costs more than ten idle ones. Both calibrations see the same lead-in.
.param lead=10 burst={lead+160}
.csparam tstop={tlate+burst*tclk}

* supplies ramped from zero
vdd_source vdd 0 pwl(0 0 {ramp} {vdd})
vdd_logic vdd_logic 0 pwl(0 0 {ramp} {vdd})

xcolumn vdd 0 in vcm iref strobe reset integrate deintegrate comp column

* bolometer pair at 0 K, shutter closed, biased from sources that follow the supply
vdetector detector_source 0 pwl(0 0 {ramp} 1.25)
rdetector_source detector_source detector_bias 10
vreference reference_source 0 pwl(0 0 {ramp} 0.55)
rreference_source reference_source reference_bias 10
rdetector detector_bias in 50k
rreference in reference_bias 50k
cline in 0 2p

* virtual ground
vvcm vcm_source 0 pwl(0 0 {ramp} 0.9)
rvcm vcm_source vcm 10

* reference current
* It follows the supply and, as a source on that supply, cannot pull iref above it: the current
* fades within about 50 mV of vdd. An ideal source here would put iref at tens of volts in the
* operating point at zero supply.
biref vdd iref i = 1u * min(1, v(vdd) / {vdd}) * max(0, tanh((v(vdd) - v(iref)) / 50m))
riref vdd iref 1g
ciref iref 0 2p

* clock, buffered for real edges
vclock_first clock_late 0 pulse(0 {vdd} {tfirst-lead*tclk} 0.5n 0.5n {tclk/2-0.5n} {tclk} {burst})
vclock_late clock_source clock_late pulse(0 {vdd} {tlate-lead*tclk} 0.5n 0.5n {tclk/2-0.5n} {tclk} {burst})
xclock clock_source 0 0 vdd_logic vdd_logic clk sky130_fd_sc_hd__buf_2

* reset until the supply is valid, then two calibrations
* start and cal are sampled by the clock edge 40 ns after they rise.
* rst_n falls at 20 ns, since d_cosim passes the logic no edge at time zero
vrst_n rst_n 0 pwl(0 {vdd} 20n {vdd} 21n 0 {ramp} 0 {ramp+1n} {vdd})
vcal cal 0 pwl(0 0
+ {tfirst+10n} 0 {tfirst+11n} {vdd} {tfirst+70n} {vdd} {tfirst+71n} 0
+ {tlate+10n} 0 {tlate+11n} {vdd} {tlate+70n} {vdd} {tlate+71n} 0)
vstart start 0 pwl(0 0
+ {tfirst+10n} 0 {tfirst+11n} {vdd} {tfirst+70n} {vdd} {tfirst+71n} 0
+ {tlate+10n} 0 {tlate+11n} {vdd} {tlate+70n} {vdd} {tlate+71n} 0)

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

.save v(vdd) v(start) v(valid) v(overflow) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(vcm) v(xcolumn.xcomparator.threshold)

.control
set num_threads=1
* trap in place of the header's gear: the same codes and counts at every corner for about three quarters
* of the time (README, CI time)
option method=trap
tran 5n $&tstop
set wr_singlescale
set wr_vecnames
let threshold = v(xcolumn.xcomparator.threshold) - v(vcm)
wrdata powerup.dat v(vdd) v(start) v(valid) v(overflow) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) threshold
.endc
.end
