# Headroom charge error above 0.5 %

The headroom bench misses the 0.5 % limit. Hand computation from headroom.dat (signoff sim, schematic, charge taken
from just before the reset edge to the falling crossing of integrate) gives 0.64 % at ss_cold, -40 C and 1.28 % at
ss_cold, 125 C; tt reads 0.51 % and 1.07 %, ff_hot 0.37 % and 0.90 % at -40 C and 125 C. The capacitor always
receives less charge than the bolometer pair delivers at the reset level.

Three terms make up the shortfall.
- While the output current steps from 0 to 1.2 uA, the first stage must move the gate of the output stage by
  1.2 uA / gm2 through the compensation capacitor, and the junction leaves its level until it has. The charge lost is
  G Cc dI / (gm1 gm2), with G = 43 uS from the bolometer pair, about 0.4 % with Cc = 4.2 pF. Lowering Cc raises the
  unity-gain frequency against the poles of the folding nodes, the mirror and the compensation resistor, and 4.2 pF
  is the least that keeps 60 degrees at ff_hot.
- At 125 C the junction sits about 0.1 mV above its reset level while the output sinks 1.2 uA (first-stage gain is
  lowest there), which moves the pair's current by 0.35 %.
- Junction leakage of the switches on the summing island is 0.9 nA at 125 C (scratch operating point, ss and ff),
  0.07 %.

Also considered: more current in the cascode branches to raise the folding poles and allow a smaller Cc, a larger
sense load, a third integrator in the loop so that the error integral of an output-current step is zero, and a
longer mirror or cascoded folding sources for more first-stage gain when hot. None of these was kept.

## Fix

The step term was removed rather than bought: in reset the bolometer current now flows into the OTA's output
through a dump gate, so the output stage already sinks it when integration starts and its gate does not move
(doc/failures/integrator-dump-select.md and integrator-reset-window.md). The headroom row is met on the
extracted core, 0.098 % at -40 C and 0.222 % at 125 C at ss_cold (run core3).
