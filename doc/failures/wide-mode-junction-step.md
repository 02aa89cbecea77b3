# Junction step in the 16-clock mode

The headroom bench integrates the 16-clock mode's 7 K current (1.9 uA, a detector at 7.12 K) for 16 clocks at
ss_cold. Its step term, the charge that the pair gives or withholds while the junction is off its reset level,
read 0.235 % at -40 C and 0.268 % at 125 C against the 0.25 % that the plan gives the junction step in 0.8 us
(signoff sim, build/h2-headroom16, and run column11). The charge error itself read 0.209 % and 0.347 %, within
the 0.5 % of the headroom_wide row.

The step is a fixed charge, not a fraction of the current's time. When reset ends the pair's current moves
from the reset dump gate to the steering gate, and the loop that holds the junction at vcm settles with the
2 pF of column line behind a 12 um gate of about 1 kOhm. That leaves 4.06 fC at 32 clocks and 4.08 fC at 16
clocks, which is 0.21 % of the 1.92 pC of the 32-clock case and 0.27 % of the 1.52 pC of the 16-clock case.

The step halves with the resistance of the steering and reset dump gates. Both are drawn at 12 um in the
integrator, so the fix is a wider pair of gates when the integrator is drawn again, checked against their
edge charge in the other-terms figure (0.079 % at 125 C). Until then the goal stays on the pending list, and
the 7 K step rows (224.5 LSB within 2.5 LSB at typical and 5 LSB at the slow and fast corners) hold the gain
that this term feeds.
