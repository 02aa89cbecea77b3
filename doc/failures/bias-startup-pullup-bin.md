# Bias start-up pull-up in a broken model bin

The first bias block used two pfet_01v8 devices of W = 0.42 um, L = 20 um as the weak pull-up of the start-up node.
At ss and -40 C the kit rejects that size during parameter checking (BSIM4 reports Pclm = -0.001, "not positive",
for the bin that holds it), and the start-up bench read 99 us at ss_cold against the 10 us limit while the currents
crept towards their final values.

The pull-up is now two W = 0.5 um, L = 15 um devices, which load cleanly at every corner. The start-up bench then
reads 0.17 us at ss_cold, 0.06 us at tt and 0 us at ff_hot (signoff sim, bench startup, schematic). A scratch run of
every new device size at ss and -40 C, with the log searched for "Fatal", is now part of sizing a block.
