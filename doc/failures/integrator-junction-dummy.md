# Junction dummy of the wrong phase

The dummy switch on the junction (half the steering width, both ends on the junction, driven with integrate)
cancelled the charge of the steering and dump gates when both switched at the start of integration. Once the dump
gate stayed open across that edge, the dummy added its own channel charge to the steering gate's: the junction
jumped by 2.5 mV when integration started and the charge it returned through the loop put about 7 fC too much on
the capacitor. The other terms of the headroom figure read 0.357 % at ss_cold, -40 C (signoff sim, schematic).

| Dummy on the junction | -40 C error, step, other | 125 C error, step, other |
|---|---|---|
| driven with integrate | 0.309, 0.048, 0.357 % | 0.259, 0.064, 0.195 % |
| driven with the complement | 0.054, 0.048, 0.005 % | 0.277, 0.063, 0.213 % |
| none | 0.133, 0.049, 0.182 % | 0.243, 0.065, 0.179 % |

The dummy was removed, which keeps both parts of the figure within their 0.2 % budgets at both temperatures.
