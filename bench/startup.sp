bias start-up from zero current on the column's bias loads, supply ramps of 1 us and 100 us

.include $ROOT/design/bias.spice
.include $ROOT/design/ota.spice
.include $ROOT/design/integrator.spice
.include $ROOT/design/mirror.spice

* every block on nbias, ncas, pbias and pcas, held in reset
* Each block draws its supply through its own zero-volt source, so the record holds the currents that
* the bias lines set: the bias block's branches, the OTA's pbias units (its supply), its fold and
* output stage returning through its ground, the comparator's tail on nbias, and the mirror on ncas.
.subckt loaded_bias supply vcm_source detector_source reference_source
vbias_supply supply bias_supply 0
xbias bias_supply 0 nbias ncas pbias pcas bias

vota_supply supply ota_supply 0
vota_ground ota_ground 0 0
xota ota_supply ota_ground vcm sense out nbias ncas pbias pcas ota
xintegrator supply 0 out sum in vcm sense reset integrate integrator
vmirror_ground mirror_ground 0 0
xmirror supply mirror_ground iref sum vcm deintegrate ncas mirror

* comparator's loads on the bias lines as kit devices
* The comparator is not drawn, and the core's configuration admits drawn cells only, so its input
* stage stands here as in the headroom bench and one deck serves the column and the drawn core. Its
* pbias port drives no gate. Its threshold copy hangs on iref, cascoded from ncas.
xloadinput load_minus out load_tail 0 sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xloadreference load_plus vcm load_tail 0 sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xloadtail1 load_tail nbias load_ground 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadtail2 load_tail nbias load_ground 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadtail3 load_tail nbias load_ground 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadtail4 load_tail nbias load_ground 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcomparator_ground load_ground 0 0
xloadminus supply load_minus 0 sky130_fd_pr__res_high_po w=0.69 l=318
xloadplus supply load_plus 0 sky130_fd_pr__res_high_po w=0.69 l=318
xcopya copy_low iref load_ground 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopyb copy_mid iref copy_low 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopyc copy_stack iref copy_mid 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascodecopya copy_drain ncas copy_stack 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascodecopyb copy_drain ncas copy_stack 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsourcediode copy_drain copy_drain supply supply sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads as in the column (design/column.spice)
cwout out 0 49f
cwsum sum 0 40f
cwsense sense 0 27f
cwnbias nbias 0 40f
cwncas ncas 0 40f
cwpbias pbias 0 40f
cwpcas pcas 0 40f

* controls as in reset, from gate outputs on the same supply
* The logic holds reset while rst_n is low, so reset follows the supply.
rreset supply reset 500
rintegrate integrate 0 500
rdeintegrate deintegrate 0 500

* vcm and the bolometer pair at 0 K
rvcm vcm_source vcm 10
cvcm vcm 0 1n
rbolometer detector_source in 50k
rskim in reference_source 50k
cline in 0 2p

* reference current, limited to the supply
* An ideal source would drive iref far above the supply while the ncas cascodes are still off.
breference supply iref i = 1u * (1 - exp(-max(v(supply, iref), 0) / 50m))
creference iref 0 2p
.ends

* supplies through 1 ohm, ramped from zero; vcm and the bolometer biases ramp with them
vfast fast_source 0 pwl(0 0 1u {vdd})
rfast fast_source vfast 1
cfast vfast 0 100p
vfast_vcm fast_vcm 0 pwl(0 0 1u 0.9)
vfast_detector fast_detector 0 pwl(0 0 1u 1.25)
vfast_reference fast_reference 0 pwl(0 0 1u 0.55)
vslow slow_source 0 pwl(0 0 100u {vdd})
rslow slow_source vslow 1
cslow vslow 0 100p
vslow_vcm slow_vcm 0 pwl(0 0 100u 0.9)
vslow_detector slow_detector 0 pwl(0 0 100u 1.25)
vslow_reference slow_reference 0 pwl(0 0 100u 0.55)

xfast vfast fast_vcm fast_detector fast_reference loaded_bias
xslow vslow slow_vcm slow_detector slow_reference loaded_bias

.control
set num_threads=1
save v(vfast) v(vslow)
+ i(v.xfast.vbias_supply) i(v.xfast.vota_supply) i(v.xfast.vota_ground) i(v.xfast.vmirror_ground) i(v.xfast.vcomparator_ground)
+ i(v.xslow.vbias_supply) i(v.xslow.vota_supply) i(v.xslow.vota_ground) i(v.xslow.vmirror_ground) i(v.xslow.vcomparator_ground)
tran 10n 160u 0 50n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vfast) i(v.xfast.vbias_supply) i(v.xfast.vota_supply) i(v.xfast.vota_ground) i(v.xfast.vmirror_ground) i(v.xfast.vcomparator_ground)
+ v(vslow) i(v.xslow.vbias_supply) i(v.xslow.vota_supply) i(v.xslow.vota_ground) i(v.xslow.vmirror_ground) i(v.xslow.vcomparator_ground)
.endc
.end
