.subckt column vdd vss in vcm iref strobe reset integrate deintegrate comp

xota vdd vss vcm sense out nbias ncas pbias pcas ota
xintegrator vdd vss out sum in vcm sense reset integrate integrator
xmirror vdd vss iref sum vcm deintegrate ncas mirror
xcomparator vdd vss out vcm strobe comp nbias pbias iref ncas comparator
xbias vdd vss nbias ncas pbias pcas bias

* estimated wiring between the cells
* The cells are drawn apart, so no extraction holds these wires. They stand for a stack 155 um wide of
* integrator, ota, mirror, comparator and bias from the top (77, 136, 45, about 60 and 40 um high), in
* entering at the top and the controls at the bottom. Each length is the distance between the centres of
* the cells a net joins plus half the width, at 0.15 fF/um (met1 or met2 at 0.14 um has about 0.08 fF/um
* of area and fringe to the substrate, doubled for its neighbours). Plain capacitors stand for routing.
cwin in vss 17f ; top edge to integrator, 115 um
cwsum sum vss 40f ; integrator to mirror, 270 um
cwsense sense vss 27f ; ota to integrator, 180 um
cwout out vss 49f ; ota and integrator to comparator, 325 um
cwvcm vcm vss 68f ; every cell, 450 um
cwiref iref vss 20f ; mirror to comparator, 130 um
cwnbias nbias vss 40f ; bias to ota and comparator, 270 um
cwncas ncas vss 40f ; bias to ota and mirror, 270 um
cwpbias pbias vss 40f ; bias to ota and comparator, 270 um
cwpcas pcas vss 40f ; bias to ota, 270 um
cwreset reset vss 60f ; bottom edge to integrator, 395 um
cwintegrate integrate vss 60f ; bottom edge to integrator, 395 um
cwdeintegrate deintegrate vss 32f ; bottom edge to mirror, 215 um
cwstrobe strobe vss 22f ; bottom edge to comparator, 145 um
cwcomp comp vss 22f ; comparator to bottom edge, 145 um

.ends
