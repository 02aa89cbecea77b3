# Noise carried by the sense load

The noise estimate read 7.76 mK at tt with the pedestal's threshold included (signoff sim, schematic), of which
5.39 mK was the OTA's output noise at the decision and 4.75 mK the OTA and switches while integrating. Both come
mostly from the 9.8 pF sense load on the junction: it sets the OTA's noise gain near 3 on the summing node and
turns the OTA's input noise into charge through the junction. A copy of the integrator without the sense load
raised the loop's crossover to 24 to 95 MHz, with no phase margin left, since the sense load sets the loop's
dominant pole together with the compensation.

The output noise was integrated to 1 GHz, although the latch decides on the preamplifier's output, whose pole near
4 MHz (tt) filters it. The noise bench now takes the preamplifier's transfer from out in the same deck and weights
the output noise by it, which gives 2.85 mK for the sampled term and 6.27 mK in all. The sense load stays; a
smaller one needs a larger compensation capacitor for the same crossover.
