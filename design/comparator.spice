.subckt comparator vdd vss inp vcm clk out nbias pbias iref ncas

* preamplifier
xtail1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four bias units, 8 uA
xtail2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail4 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinput preamp_minus inp tail vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; wide for weak inversion, area for 1/f noise
xreference preamp_plus threshold tail vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; matches input
xloadminus vdd preamp_minus vss sky130_fd_pr__res_high_po w=0.69 l=318 ; 150 k, gain about 12
xloadplus vdd preamp_plus vss sky130_fd_pr__res_high_po w=0.69 l=318 ; matches loadminus
xfilter preamp_plus preamp_minus sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2 ; noise bandwidth, kickback

* threshold about 75 mV above vcm, the pedestal
* a copy of the reference current in a poly resistor sets it, so the pedestal follows r c over the clock
* period; a beta multiplier current would move it with temperature and corner
xcopya copy_low iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two mirror units, 250 na
xcopyb copy_mid iref copy_low vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopyc copy_stack iref copy_mid vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the copy is cascoded from ncas as the mirror's input is, so it conducts only once the mirror does.
* Uncascoded it takes all of iref while the bias starts, and the capacitor holds that overshoot for microseconds.
xcascodecopya copy_drain ncas copy_stack vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one mirror cascode a unit, same drain level
xcascodecopyb copy_drain ncas copy_stack vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsourcediode copy_drain copy_drain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long l for 1/f noise
xsource threshold copy_drain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xthreshold threshold vcm vss sky130_fd_pr__res_high_po w=0.35 l=267 ; 270 k
xdecouple1 threshold vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 5 pf, kT/C and the resistor's noise at the decision
xdecouple2 threshold vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple3 threshold vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple4 threshold vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* strongarm latch, evaluating while clk is low
xclockn clock_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives five gates
xclockp clock_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xlatch vdd vss clock_b preamp_plus preamp_minus latch_plus latch_minus comparator_latch

* buffers
* a set-reset gate loads its input more while its stack is on, which would give the latch
* hysteresis of about 1.6 mV at the input, so each latch output drives one identical inverter
xbufferminusn buffer_minus latch_minus vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum load
xbufferminusp buffer_minus latch_minus vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsetdriven set_b buffer_minus vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xsetdrivep set_b buffer_minus vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbufferplusn buffer_plus latch_plus vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum load
xbufferplusp buffer_plus latch_plus vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xresetdriven reset_b buffer_plus vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xresetdrivep reset_b buffer_plus vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* set-reset latch
xsetp state set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; nand, stack of two
xsetfeedp state state_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsetn state set_b set_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsetfeedn set_stack state_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xresetp state_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; nand, stack of two
xresetfeedp state_b state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xresetn state_b reset_b reset_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xresetfeedn reset_stack state vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output
xoutn out state_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives the logic input
xoutp out state_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* estimated wiring inside the cell
* A cell of about 150 x 60 um: the preamplifier's outputs run from the input pair past the load resistors
* to the latch, about 50 um; the other nets stay within one group of devices, 5 to 40 um. 0.15 fF/um as
* between the cells (design/column.spice). Plain capacitors stand for routing.
cwtail tail vss 6f ; 40 um
cwpreampminus preamp_minus vss 8f ; 50 um
cwpreampplus preamp_plus vss 8f ; 50 um
cwthreshold threshold vss 9f ; 60 um
cwcopylow copy_low vss 1f ; 5 um
cwcopymid copy_mid vss 1f ; 5 um
cwcopydrain copy_drain vss 5f ; 30 um
cwclockb clock_b vss 3f ; 20 um
cwbufferminus buffer_minus vss 2f ; 10 um
cwbufferplus buffer_plus vss 2f ; 10 um
cwsetb set_b vss 2f ; 10 um
cwresetb reset_b vss 2f ; 10 um
cwsetstack set_stack vss 1f ; 5 um
cwresetstack reset_stack vss 1f ; 5 um
cwstate state vss 2f ; 10 um
cwstateb state_b vss 2f ; 10 um
.ends

.subckt comparator_latch vdd vss evaluate input_plus input_minus latch_plus latch_minus
xtail tail evaluate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast integration
xinputplus side_minus input_plus tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; area for offset and noise
xinputminus side_plus input_minus tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches inputplus
xcrossnminus latch_minus latch_plus side_minus vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small, fast regeneration
xcrossnplus latch_plus latch_minus side_plus vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcrosspminus latch_minus latch_plus vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small, fast regeneration
xcrosspplus latch_plus latch_minus vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprechargeminus latch_minus evaluate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, 25 ns to precharge
xprechargeplus latch_plus evaluate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprechargesideminus side_minus evaluate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprechargesideplus side_plus evaluate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wiring, both sides alike, 10 um each at 0.15 fF/um
cwlatchtail tail vss 2f
cwlatchminus latch_minus vss 2f
cwlatchplus latch_plus vss 2f
cwsideminus side_minus vss 2f
cwsideplus side_plus vss 2f
.ends
