# Switch charge at the start of integration

Transmission gates sized w = 10 um (nfet) and 30 um (pfet) for the steering, dump and sense gates left about 17 fC on
the summing island when integration started, 0.9 % of the 1.92 pC that the headroom bench integrates (scratch deck with
the pair balanced at 0 K, tt). The unequal devices do not cancel each other's channel charge.

The gates now use equal nfet and pfet widths, the two sense gates switch together so their charges cancel, and a
dummy gate of half the steering width on the junction takes back what the steering and dump gates leave. The residue
is below 1 fC at tt.
