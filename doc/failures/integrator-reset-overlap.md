# Reset closing on the edge that ends integration

Reset rises on the clock edge on which integrate falls. The reset gate began to discharge the integration capacitor
before the integrate control crossed half the supply, so the charge read at that crossing was 5.9 % short at tt
(scratch headroom deck, 4.88 K), against 1.4 % a few nanoseconds before the edge.

The reset gate is now driven through two long-channel inverters, so it closes after the steering gate has opened.
The charge read at the crossing then agrees with the charge just before the edge to about 0.2 %.
