.subckt bias vdd vss nbias ncas pbias pcas

* beta multiplier, unit current 2 uA at tt
xmp1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; pbias unit, long L against vds mismatch
xmp2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; pbias unit diode
xmn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nbias unit diode
xmn2a pbias nbias src vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; k = 4, four units
xmn2b pbias nbias src vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2c pbias nbias src vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2d pbias nbias src vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 src mid vss sky130_fd_pr__res_high_po w=0.69 l=34.17 ; 2 x 50 squares of w = 1 set 2 uA, drawn at the kit width 0.69
xr2 mid vss vss sky130_fd_pr__res_high_po w=0.69 l=34.17

* cascode gates
xmp3 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; unit copy
xmn3 ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; about vgs + 0.18 V of the unit
xmn4 pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit copy
xmp4 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about vdd - 0.85 V, for lvt cascodes

* start-up
* the pull-up stays on while running, xmn5 holding st a few mV above vss
xmp5a vdd vss st1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; weak pull-up, 0.23 to 0.64 uA for good
xmp5b st1 vss st vdd sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmn5 st nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds st low once running
xmn6 pbias st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; kick, off once running

.ends
