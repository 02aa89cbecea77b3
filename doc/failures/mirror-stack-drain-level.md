# Mirror stacks at the edge of saturation

The first mirror used nfet_01v8 cascodes of W = 1 um, L = 1 um on ncas. At tt with ncas = 0.85 V both main
drains sat at 0.243 V, where the three-device stack (L = 60 um in all, 125 nA) is not yet saturated: its
output conductance there is 0.66 /V of its current, so the 0.6 mV that the two cascodes' drain voltages
put between the main drains gave +0.038 % of ratio error at tt. At ss_cold with ncas at 0.70 V the drains
fell to 0.056 V and the ratio read 0.1233 (-1.3 %), and at 0.65 V it read 0.1108 (scratch op and DC sweeps
of ncas with the mirror alone, ncas from a voltage source).

The cascodes are now nfet_01v8_lvt, W = 2 um, L = 1 um. The drains sit at 0.37 V at tt, 0.30 V at ss_cold and
0.45 V at ff_hot with ncas = 0.85 V, and over ncas from 0.75 V to 0.95 V the ratio stays within
+0.02 % (tt), +0.03 % (ss_cold) and +0.01 % (ff_hot) of its value at 0.85 V.
