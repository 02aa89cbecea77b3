bias start-up from zero current, supply ramps of 1 us and 100 us

.include $ROOT/design/bias.spice

.subckt loaded_bias vdd
xbias vdd 0 nbias ncas pbias pcas bias
* one unit copy of each bias, the cascoded pair through ncas and pcas
vsn vdd dn 0
xcn dn nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsp dp 0 0
xcp dp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
vsnc vdd dnc 0
xcnc dnc ncas snc 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcns snc nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vspc dpc 0 0
xcpc dpc pcas spc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcps spc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends

* supplies through 1 ohm, ramped from zero
vfast sfast 0 pwl(0 0 1u {vdd})
rfast sfast vfast 1
cfast vfast 0 100p
vslow sslow 0 pwl(0 0 100u {vdd})
rslow sslow vslow 1
cslow vslow 0 100p

xfast vfast loaded_bias
xslow vslow loaded_bias

.control
set num_threads=1
tran 10n 160u 0 50n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vfast) i(v.xfast.vsn) i(v.xfast.vsp) i(v.xfast.vsnc) i(v.xfast.vspc) v(vslow) i(v.xslow.vsn) i(v.xslow.vsp) i(v.xslow.vsnc) i(v.xslow.vspc)
.endc
.end
