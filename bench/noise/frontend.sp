* front end held in one phase by static controls, bolometers at 0 K
* state_reset, state_integrate and state_deintegrate set the phase; with none set the front end holds
* the de-integration's switches with the mirror steered off, as at a decision

vsupply vdd 0 {vdd}
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 50
cvcm vcm 0 100p
vdet det 0 1.25
vref ref 0 0.55
rdet det in 50k
rref in ref 50k
cline in 0 2p
iref vdd iref 1u
rirefsource iref 0 1g
cirefsource iref 0 1p

* a zero-volt source in series with the OTA's non-inverting input: every .ac transfer is taken from it,
* and every .noise run refers its devices' noise to it
vota ota_plus vcm 0 ac 1

xbias vdd 0 nbias ncas pbias pcas bias
xota vdd 0 ota_plus sense out nbias ncas pbias pcas ota
xintegrator vdd 0 out sum integrator_in vcm sense reset integrate integrator
xmirror vdd 0 iref mirror_sum vcm deintegrate ncas mirror
vclk clk 0 {vdd}
xcomparator vdd 0 out vcm clk comp nbias pbias iref ncas comparator

* zero-volt senses give the currents into the integrator and into the mirror as voltages, 1 V per A
vinput in integrator_in 0
hinput input_current 0 vinput 1
vmirror sum mirror_sum 0
hmirror mirror_current 0 vmirror 1

vreset reset 0 {state_reset*vdd}
vintegrate integrate 0 {state_integrate*vdd}
vdeintegrate deintegrate 0 {state_deintegrate*vdd}

* a noiseless dc path across the capacitor sets the operating point; it resonates below 0.1 Hz
lhold out sum 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=binary
let resetting = @vreset[dc]
let integrating = @vintegrate[dc]
let deintegrating = @vdeintegrate[dc]

if deintegrating > 0
  * the mirror's current into the summing node, for the de-integration window
  noise v(mirror_current) vota dec 20 1 1e9
  setplot noise1
  let mirror = onoise_spectrum
  wrdata mirror.dat mirror
else
  * levels per volt at the source: the junction (sense), the summing node, the output, and the
  * preamplifier's differential output, which the latch decides on
  ac dec 20 1 1e9
  let preamp = v(xcomparator.preamp_minus) - v(xcomparator.preamp_plus)
  let sense_re = real(v(sense))
  let sense_im = imag(v(sense))
  let sum_re = real(v(sum))
  let sum_im = imag(v(sum))
  let out_re = real(v(out))
  let out_im = imag(v(out))
  let preamp_re = real(preamp)
  let preamp_im = imag(preamp)
  wrdata transfer.dat sense_re sense_im sum_re sum_im out_re out_im preamp_re preamp_im
  * every device's noise at the phase's output, kept device by device (the last argument), so that the
  * OTA's and the bias block's part can be told from the rest: the current into the integrator while
  * integrating, the junction's level in reset, the output at a decision
  if integrating > 0
    noise v(input_current) vota dec 20 1 1e9 1
  else
    if resetting > 0
      noise v(sense,vcm) vota dec 20 1 1e9 1
    else
      noise v(out,vcm) vota dec 20 1 1e9 1
    end
  end
  setplot noise1
  write devices.raw
end
.endc
