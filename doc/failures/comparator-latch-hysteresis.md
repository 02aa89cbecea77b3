# Comparator hysteresis from the set-reset latch load

In the first comparator the StrongARM outputs drove the set-reset NAND gates directly. At tt, with the input
ramped at 1 mV/us, the output rose at 7.64 mV above vcm and fell at 4.36 mV on the way down, while the
preamplifier alone balanced at 6.02 mV (scratch transient and DC runs, tt, stand-in bias of 2 uA). The latch
therefore carried about 12 mV of offset at its own input, and its sign followed the stored decision.

The cause is the NAND gate's input capacitance, which depends on its state. The gate whose lower stack device
is on presents the full channel capacitance of its upper device, and the other gate does not, so the latch
output that last stayed high is the heavier one and the next decision leans the same way.

Each latch output now drives one minimum inverter, and a second inverter drives the NAND input, so both sides
see the same load whatever the stored state. The same runs then read 6.09 mV rising and 5.90 mV falling
around a preamplifier balance of 6.02 mV.
