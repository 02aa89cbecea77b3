.subckt column vdd vss in vcm iref clk reset integrate deintegrate comp

xota vdd vss vcm sense out nbias ncas pbias pcas ota
xintegrator vdd vss out sum in vcm sense reset integrate integrator
xmirror vdd vss iref sum vcm deintegrate ncas mirror
xcomparator vdd vss out vcm clk comp nbias pbias iref comparator
xbias vdd vss nbias ncas pbias pcas bias

* estimated wire loads
* plain capacitors stand for routing, so they are not kit devices
cwout out vss 8f
cwsum sum vss 4f
cwsense sense vss 3f
cwin in vss 3f
cwvcm vcm vss 10f
cwiref iref vss 3f
cwnbias nbias vss 6f
cwncas ncas vss 6f
cwpbias pbias vss 6f
cwpcas pcas vss 4f
cwclk clk vss 4f
cwcomp comp vss 3f
cwreset reset vss 3f
cwintegrate integrate vss 3f
cwdeintegrate deintegrate vss 3f

.ends
