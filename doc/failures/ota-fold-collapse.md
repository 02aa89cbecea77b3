# OTA folding nodes collapsed at ss_cold

The first OTA scaled its bias copies by width: a w = 12 um tail (six units) and w = 24 um folding sources (four units).
At ss, 1.62 V, -40 C the tail drew 14.2 uA while each source gave only 7.1 uA, so the input pair took the whole source
current, both folding nodes fell to 0.13 V and the output sat at the supply (scratch operating point with a stand-in bias).
The narrow-width dependence of the kit's models moves a scaled copy away from its unit, and the branch current of
2 uA left no room for it.

Every bias copy is now a separate unit instance. The folding sources are 10 chains of two pfet units a side against a
tail of 7 units, which leaves 2.6 to 2.9 uA in each cascode branch at every corner.
