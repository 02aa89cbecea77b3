.subckt integrator vdd vss out sum in vcm sense reset integrate

* integration capacitor, 5 pF, four equal units of the 50 x 50 plate
xcint1 out sum sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 5 pf in all, plate edges add about 1 %
xcint2 out sum sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcint3 out sum sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcint4 out sum sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* sense load; it sits at the virtual ground in every state, so it holds no signal charge
* nine equal units of the 70 x 70 plate, area within 0.03 %
xcload1 sense vcm sky130_fd_pr__cap_mim_m3_1 w=23.33 l=23.33 ; 9.8 pf in all, loop gain alike in reset and integrate
xcload2 sense vcm sky130_fd_pr__cap_mim_m3_1 w=23.33 l=23.33
xcload3 sense vcm sky130_fd_pr__cap_mim_m3_1 w=23.33 l=23.33
xcload4 sense vcm sky130_fd_pr__cap_mim_m3_1 w=23.33 l=23.33
xcload5 sense vcm sky130_fd_pr__cap_mim_m3_1 w=23.33 l=23.33
xcload6 sense vcm sky130_fd_pr__cap_mim_m3_1 w=23.33 l=23.33
xcload7 sense vcm sky130_fd_pr__cap_mim_m3_1 w=23.33 l=23.33
xcload8 sense vcm sky130_fd_pr__cap_mim_m3_1 w=23.33 l=23.33
xcload9 sense vcm sky130_fd_pr__cap_mim_m3_1 w=23.33 l=23.33

* control complements
xrstbn resetb reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the delay
xrstbp resetb reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xintbn integrateb integrate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xintbp integrateb integrate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset gate control, closing late and opening at once
* it must close after the steering gate has opened at the end of integration, but open with the
* steering gate's closing at the start, or the charge of the delay is lost from the integration window
xrstdn resetlate resetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long l for delay
xrstdp resetlate resetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstna resetdb reset rststack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; nand, series pair
xrstnb rststack resetlate vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrstpa resetdb reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrstpb resetdb resetlate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrstbufn resetd resetdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives two gate pairs
xrstbufp resetd resetdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset gate, out to sum
xrstn out resetd sum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 6.8 k at ss, 1.62 v, -40 c, settles 5 pf well within 8 clocks
xrstp out resetdb sum vcm sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; n-well at vcm against back bias

* steering gate, in to sum while integrating
xstsn in integrate sum vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 1 k at ss, 1.62 v, -40 c, inside the loop
xstsp in integrateb sum vcm sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; n-well at vcm against back bias

* dump select, high when neither integrating nor in reset
xdmpna dump integrate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nor, minimum
xdmpnb dump reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdmppa dmpstack integrate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair
xdmppb dump reset dmpstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdmpbn dumpb dump vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives three gate pairs
xdmpbp dumpb dump vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset dump gate, in to out while in reset
* the output stage then already sinks the bolometer current when integration starts, so its gate
* does not step and the first stage puts no charge on the compensation capacitor
xsrsn in resetd out vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as the steering gate, so the reset loop has the integrate loop's pole
xsrsp in resetdb out vcm sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; n-well at vcm against back bias

* dump gate, in to vcm in de-integration and done
xstdn in dump vcm vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 1 k
xstdp in dumpb vcm vcm sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; n-well at vcm against back bias

* sense gates, no current flows; the pair switches together, so their edge charges cancel
* the junction is sensed in reset too, so it holds one level when integration starts
xsnin sense dumpb in vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1.5 k, in series with the sense load
xsnip sense dump in vcm sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; n-well at vcm against back bias
xsnsn sense dump sum vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsnsp sense dumpb sum vcm sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; n-well at vcm against back bias
.ends
