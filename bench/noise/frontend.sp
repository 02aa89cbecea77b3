* front end held in one phase by static controls, bolometers at 0 K

vsupply vdd 0 {vdd}
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 50
cvcm vcm 0 100p
vdet det 0 1.25 ac 1
vref ref 0 0.55
rdet det in 50k
rref in ref 50k
cline in 0 2p
iref vdd iref 1u
rirefsource iref 0 1g
cirefsource iref 0 1p

xbias vdd 0 nbias ncas pbias pcas bias
xota vdd 0 vcm sense out nbias ncas pbias pcas ota
xintegrator vdd 0 out sum integrator_in vcm sense reset integrate integrator
xmirror vdd 0 iref mirror_sum vcm deintegrate ncas mirror
vclk clk 0 {vdd}
xcomparator vdd 0 out vcm clk comp nbias pbias iref ncas comparator

* noiseless probe current into out, for the preamplifier's transfer from out
iprobe 0 out dc 0 ac 1

* zero-volt senses give the currents into the integrator and into the mirror as voltages, 1 V per A
vinput in integrator_in 0
hinput input_current 0 vinput 1
vmirror sum mirror_sum 0
hmirror mirror_current 0 vmirror 1

vreset reset 0 0
vintegrate integrate 0 {state_integrate*vdd}
vdeintegrate deintegrate 0 {state_deintegrate*vdd}

* a noiseless dc path across the capacitor sets the operating point; it resonates below 0.1 Hz
lhold out sum 1e12

.control
set num_threads=1
noise v(input_current) vdet dec 20 1 1e9 1
noise v(mirror_current) vdet dec 20 1 1e9
noise v(out,vcm) vdet dec 20 1 1e9
ac dec 20 1 1e9
let preamp_gain = (v(xcomparator.preamp_minus) - v(xcomparator.preamp_plus)) / v(out)
let preamp_shape = abs(preamp_gain) / abs(preamp_gain[0])
set transfer_plot = $curplot
setplot noise1
let input = onoise_spectrum
let bolometers = sqrt(onoise_rdet^2 + onoise_rref^2)
let mirror = noise3.onoise_spectrum
let output = noise5.onoise_spectrum
let preamp = {$transfer_plot}.preamp_shape
set wr_singlescale
set wr_vecnames
wrdata frontend.dat input bolometers mirror output preamp
.endc
