offset of the column referred to the input, reset level and comparator threshold

.param xin=0

vsupply vdd 0 {vdd}
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 50
cvcm vcm 0 100p
vdet det 0 1.25
vref ref 0 0.55
rdet det in 50k
rref in ref 50k
cline in 0 2p

xbias vdd 0 nbias ncas pbias pcas bias
xota vdd 0 vcm sense out nbias ncas pbias pcas ota
xintegrator vdd 0 out sum in vcm sense reset integrate integrator
vreset reset 0 {vdd}
vintegrate integrate 0 0

* comparator alone, its input held at vcm + xin through the integrator's output resistance
vlevel level_source vcm {xin}
rlevel level_source level 1k
xcomparator vdd 0 level vcm clock decision nbias pbias iref ncas comparator
iref vdd iref 1u
rirefsource iref 0 1g
xmirror vdd 0 iref mirror_out vcm deintegrate ncas mirror
vdeintegrate deintegrate 0 0
vmirror_out mirror_out 0 0.9
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclock clock_source clock 100
cdecision decision 0 5f

.control
set num_threads=1
op
let vos = v(in) - v(vcm)
set vos_value = $&vos

* bisection of the threshold on the second decision after each operating point, read off 90 ns to 100 ns
* and never from a measure
* The first decision after an operating point read up to 0.9 mV off the later ones, while the second
* agreed with the third within 0.1 mV. Steps stay at 0.2 ns: with 0.5 ns steps the decisions within
* 0.3 mV of the threshold scatter, and at 0.2 ns some samples still scatter over 0.5 mV.
set low = 0.02
set high = 0.14
repeat 12
  let middle = ($low + $high) / 2
  set middle_value = $&middle
  alterparam xin = $middle_value
  reset
  tran 0.2n 100n 90n
  let tripped = mean(v(decision)) gt mean(v(vdd)) / 2
  if tripped
    set high = $middle_value
  else
    set low = $middle_value
  end
end
let threshold = ($low + $high) / 2

* 40 uS over 1.6 us plus 5 pF move the code by 11.04 LSB per mV of OTA offset;
* the threshold moves it by one LSB per 1.25 mV about its 75 mV design value
let offset_lsb = -1 * ($vos_value) * (40e-6 * 1.6e-6 + 5e-12) / 6.25e-15 + (threshold - 0.075) / 1.25e-3
let offset_kelvin = offset_lsb / 53.76
let vos_mv = ($vos_value) * 1000
let threshold_mv = threshold * 1000
echo "vos_mv = $&vos_mv"
echo "threshold_mv = $&threshold_mv"
echo "offset_k = $&offset_kelvin"
.endc
.end
