.subckt column vdd vss in vcm iref clk reset integrate deintegrate comp

xota vdd vss vcm sense out nbias ncas pbias pcas ota
xintegrator vdd vss out sum in vcm sense reset integrate integrator
xmirror vdd vss iref sum vcm deintegrate ncas mirror
xcomparator vdd vss out vcm clk comp nbias pbias iref ncas comparator
xbias vdd vss nbias ncas pbias pcas bias

* estimated wire loads
* plain capacitors stand for routing, so they are not kit devices. Nets that join only the drawn
* blocks (sum, sense, in, the integrator's and mirror's controls, ncas, pcas) carry the blocks'
* extracted wiring instead; the nets that reach the comparator keep an estimate.
cwout out vss 8f
cwvcm vcm vss 10f
cwiref iref vss 3f
cwnbias nbias vss 6f
cwpbias pbias vss 6f
cwclk clk vss 4f
cwcomp comp vss 3f

.ends
