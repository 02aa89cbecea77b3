# Junction step in the 16-clock mode

The headroom bench integrates the 16-clock mode's 7 K current (1.9 uA, a detector at 7.12 K) for 16 clocks at
ss_cold. Its step term, the charge that the pair gives or withholds while the junction is off its reset level,
read 0.235 % at -40 C and 0.268 % at 125 C against the 0.25 % that the plan gives the junction step in 0.8 us
(run column11, the integrator extracted). The charge error itself read 0.209 % and 0.347 %, within the 0.5 %
of the headroom_wide row.

The step is a fixed charge, not a fraction of the integration time. When reset ends the pair's current moves
from the reset dump gate to the steering gate, and the loop that holds the junction at vcm settles with the
2 pF of column line and the junction's wiring behind a 12 um gate of about 1 kOhm. That leaves 4.06 fC at 32
clocks and 4.08 fC at 16 clocks, 0.21 % of the 1.92 pC of the 32-clock case and 0.27 % of the 1.52 pC of the
16-clock case.

With every block as a schematic the same case read 0.204 % and 0.237 % (signoff sim --schematic, build/gate12
of 2026-12-24), so the drawn integrator's wiring adds about 0.03 %. Doubling the steering and reset dump gates
to 24 um in a scratch copy of the schematic raised the step to 0.212 % and 0.247 % and the other terms from
0.112 % and 0.057 % to 0.486 % and 0.338 % (at -40 C and 125 C), as the larger gates' edge charge reached the capacitor
(signoff sim --schematic in a scratch worktree, 2026-12-24, not kept), so wider gates were rejected.

The goal stays on the pending list. The next attempt belongs to the integrator's next layout, with less
wiring capacitance on the junction, where the schematic's 0.237 % meets the goal. The 7 K step rows
(224.5 LSB within 2.5 LSB at typical and 5 LSB at the slow and fast corners) hold the gain that this term
feeds.
