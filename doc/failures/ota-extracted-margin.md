# Phase margin lost to the drawn OTA

Extracted, the OTA loop lost about 6 degrees against the schematic: 56.5 deg in de-integration at ff_hot, 57.3
deg in reset at ss_cold (first signoff run of core.toml, compensation 5.4 pF and Rz l = 42 um). The crossover
barely moved, so the loss is phase from the parasitics on the folding nodes (60 fF), the mirror node and the
output stage's gate. Scratch runs on the extraction at ff_hot:

| Cc units | Rz l (um) | Least margin, ff_hot | Crossover (MHz) |
|---|---|---|---|
| 4 x 26 um | 42 | 56.5 deg | 9.5 |
| 6 x 26 um | 42 | 59.8 deg | 8.3 to 9.5 |
| 6 x 26 um | 30 | 60.9 deg | 6.2 to 7.1 |
| 6 x 26 um | 24 | 58.4 deg | 5.2 to 5.9 |
| 4 x 26 um | 60 | 50.8 deg | 11.3 to 12.8 |
| 6 x 29 um | 36 | 62.7 deg | 7.3 to 8.3 |

A longer Rz raises the crossover with this compensation to ground, so the zero resistor went to 36 um with six
29 um units. The crossings run then found 54.9 deg in reset on the slow corner with low passives at -40 C, where
the bias current is highest. The reset dump gate (2 um) put a pole on the junction in reset that the integrate
state does not have; at the steering gate's 12 um it gave 59.4 deg, and eight capacitor units 61.8 deg. That
also took the headroom figure at the fast, low-supply, hot crossing from 0.60 % to 0.25 %, because the reset
loop now settles the junction as fast as the integrate loop does.
