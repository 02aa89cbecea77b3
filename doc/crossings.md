# Runs outside CI

## Switch on-resistance

bench/crossing/switch_ron.sp sweeps the on-resistance of an lvt transmission gate (L = 0.35 um, equal NMOS
and PMOS widths, PMOS n-well on vcm) against the level it passes. It was run on 2026-12-22 with plain ngspice,
after the kit's ss models at 1.62 V (the header that `signoff sim` writes for ss_cold, with .temp set to
-40 and to 125).

| Width | Used for | 0.80 V, -40 C | 0.90 V, -40 C | 1.00 V, -40 C | 0.90 V, 125 C |
|---|---|---|---|---|---|
| 2 um | reset gate | 4.35 kOhm | 6.83 kOhm | 5.62 kOhm | 4.76 kOhm |
| 8 um | sense gates | 0.92 kOhm | 1.50 kOhm | 1.27 kOhm | 1.05 kOhm |
| 12 um | steering and dump gates | 0.61 kOhm | 0.99 kOhm | 0.84 kOhm | 0.70 kOhm |

The reset gate's worst 6.83 kOhm with 5 pF is a 34 ns time constant, so 8 clocks (400 ns) give about 11.7
time constants. The other crossings of the plan (ss hot, ff cold and ff hot at 1.62 V, passives against
transistors, the low-capacitor headroom crossing) have not been run yet.
