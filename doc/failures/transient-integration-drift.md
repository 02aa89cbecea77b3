# Slow drift of bias currents under trapezoidal integration

With ngspice's default trapezoidal integration and a 50 ns step limit, the start-up bench at ss_cold showed a
bias copy settled 5 % below its operating point for about 100 us. The current jumped to the right value at the
next breakpoint, where the step was cut. A lone copy of the same circuit settled correctly, and so did the
bench with either reltol = 1e-4 or Gear integration.

Every simulation now runs with method = gear, set once in the configuration's [spice] options. Gear
integration also damps the ringing that trapezoidal integration shows at switch edges.
