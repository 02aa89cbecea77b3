vdd vdd 0 {vdd}
xbias vdd 0 nbias ncas pbias pcas bias

* preamplifier at its threshold, latch held in reset
vvcm vcm 0 0.9
vinp inp 0 0.9 ac 1
vclk clk 0 {vdd}
iref vdd iref 1u
rirefsource iref 0 1g
xmirror vdd 0 iref mirror_out vcm deintegrate ncas mirror
vdeintegrate deintegrate 0 0
vmirror_out mirror_out 0 0.9
xcomparator vdd 0 inp vcm clk out nbias pbias iref ncas comparator
cout out 0 5f

* latch input pair at the start of evaluation, tail on and every node precharged
* the noiseless loads only read the pair's current, so they hold the outputs near vdd without adding noise
vevaluate evaluate 0 {vdd}
vlatchplus latch_input_plus 0 1.3 ac 1
vlatchminus latch_input_minus 0 1.3
xlatch vdd 0 evaluate latch_input_plus latch_input_minus latch_plus latch_minus comparator_latch
rlatchplus vdd latch_plus 100 noisy=0
rlatchminus vdd latch_minus 100 noisy=0

.control
set num_threads=1

* threshold and gain: the input level where the preamplifier outputs balance, and the slope there
* A 1 mV sweep finds the balance and a 0.1 mV sweep around it, on the same grid from 0.90 V, reads the
* level and the slope; one 0.1 mV sweep over the whole range costs 2,000 operating points.
dc vinp 0.90 1.10 0.001
let coarse = v(xcomparator.preamp_plus) - v(xcomparator.preamp_minus)
let coarse_below = coarse lt 0
let coarse_index = floor(mean(coarse_below) * length(coarse_below))
let fine_start = 0.90 + 0.001 * coarse_index - 0.0015
let fine_stop = fine_start + 0.002
set fine_start = "$&fine_start"
set fine_stop = "$&fine_stop"
dc vinp $fine_start $fine_stop 0.0001
let balance = v(xcomparator.preamp_plus) - v(xcomparator.preamp_minus)
let slope = deriv(balance)
let below = balance lt 0
let index = floor(mean(below) * length(below))
let threshold = $fine_start + 0.0001 * index
let gain = slope[index]
set threshold = "$&threshold"
set gain = "$&gain"
alter vinp dc = $threshold
op
let common = (v(xcomparator.preamp_plus) + v(xcomparator.preamp_minus)) / 2
alter vlatchplus dc = common
alter vlatchminus dc = common

* preamplifier: its whole output noise from 1 Hz, which its own output pole limits, over the gain
* the latch samples this output, so every part of that noise reaches the decision
noise v(xcomparator.preamp_plus, xcomparator.preamp_minus) vinp dec 20 1 10g
let preamp_uv = onoise_total / $gain * 1e6
set preamp_uv = "$&preamp_uv"

* threshold source alone, as seen by the preamplifier's reference input
noise v(xcomparator.threshold, vcm) vinp dec 20 1 10g
let threshold_source_uv = onoise_total * 1e6
set threshold_source_uv = "$&threshold_source_uv"

* latch: its input pair integrates noise for about 125 ps before regeneration (tt), so its
* noise bandwidth is 1/(2 * 125 ps), and the figure is referred through the preamplifier gain
noise v(latch_plus, latch_minus) vlatchplus dec 20 1 4g
let latch_input_uv = inoise_total * 1e6
let latch_uv = latch_input_uv / $gain
let comparator_uv = sqrt($preamp_uv^2 + latch_uv^2)
let threshold_mv = ($threshold - 0.9) * 1000

echo "preamp_threshold_mv = $&threshold_mv"
echo "preamp_gain = $gain"
echo "preamp_noise_uv = $preamp_uv"
echo "latch_input_noise_uv = $&latch_input_uv"
echo "latch_noise_uv = $&latch_uv"
echo "comparator_noise_uv = $&comparator_uv"
echo "threshold_noise_uv = $threshold_source_uv"
.endc
.end
