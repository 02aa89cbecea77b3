.subckt integrator vdd vss out sum in vcm sense reset integrate

* integration capacitor, 5 pF
xcint out sum sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5.03 pf at tt

* sense load; it sits at the virtual ground in every state, so it holds no signal charge
xcload sense vcm sky130_fd_pr__cap_mim_m3_1 w=70 l=70 ; 9.8 pf, loop gain alike in reset and integrate

* control complements
xrstbn resetb reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives two gate pairs
xrstbp resetb reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xintbn integrateb integrate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xintbp integrateb integrate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* late reset, so the reset gate closes after the steering gate has opened
xrstdn resetd resetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long l for delay
xrstdp resetd resetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstdbn resetdb resetd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstdbp resetdb resetd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset gate, out to sum
xrstn out resetd sum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 6.8 k at ss, 1.62 v, -40 c, ten time constants in 8 clocks
xrstp out resetdb sum vcm sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; n-well at vcm against back bias

* steering gate, in to sum while integrating
xstsn in integrate sum vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 1 k at ss, 1.62 v, -40 c, inside the loop
xstsp in integrateb sum vcm sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; n-well at vcm against back bias

* dump gate, in to vcm otherwise
xstdn in integrateb vcm vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 1 k, junction step 0.12 % of full scale
xstdp in integrate vcm vcm sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; n-well at vcm against back bias

* dummy on in, cancels the charge that the gate edges leave on the junction
xdumn in integrate in vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; half the steering gate
xdump in integrateb in vcm sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; n-well at vcm against back bias

* sense gates, no current flows; the pair switches together, so their edge charges cancel
xsnin sense integrate in vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1.5 k, in series with the sense load
xsnip sense integrateb in vcm sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; n-well at vcm against back bias
xsnsn sense integrateb sum vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsnsp sense integrate sum vcm sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; n-well at vcm against back bias
.ends
