mirror ratio with the bias block, output held at vcm through its steering gate
.include $ROOT/design/bias.spice
.include $ROOT/design/mirror.spice

vdd vdd 0 {vdd}
xbias vdd 0 nbias ncas pbias pcas bias

* reference current with its source impedance and pad
iref vdd reference 1u
rreference reference 0 1g
creference reference 0 2p
vreference reference iref 0

* deintegrate asserted from a gate output
rdeintegrate vdd deintegrate 500
xdut vdd 0 iref sum vcm deintegrate ncas mirror

* sum and vcm held at 0.9 v through the output impedance of their drivers
vsum sumsource 0 0.9
rsum sumsource sumdrive 1k
vout sumdrive sum 0
vvcm vcmsource 0 0.9
rvcm vcmsource vcm 1k

.control
set num_threads=1
save i(vout) i(vreference)
op
let ratio = i(vout) / i(vreference)
echo "ratio = $&ratio"
.endc
.end
