# Larger sense load against the current step

With the output cascode in place, the charge lost when the output current steps to 1.2 uA is about
G Cc dI / (gm1 gm2). With the phase margin held, this is G / (wz wc Cx T), where wz is the compensation zero, wc the
loop crossover, Cx the capacitance on the junction and sense node, and T the integration time. Cx was the only term
not held by the 60 degree margin, so two larger sense loads were tried (scratch configuration, schematic).

| Change | ss_cold -40 C | ss_cold 125 C | Least margin |
|---|---|---|---|
| sense load 20 pF, 10 output load units, driver w = 20 um, Rz l = 40, Cc 5.4 pF | 0.154 % | 0.724 % | 60.2 deg |
| sense load 30 pF, as above with Rz l = 54, Cc 4.6 pF | 0.059 % | 0.648 % | 61.0 deg |

The 30 pF figures are from the scratch headroom deck without the gain sweep. Each step of sense load costs phase
margin, so the zero must move down and the crossover with it, and most of the gain is lost. The 20 pF version also
stopped the ff_hot transient ("timestep too small" on nbias at 1.15 us), so neither version was kept. The row stays
missed at 125 C. Closing it needs less parasitic phase at the crossover (the mirror pole, Rz against the
capacitance on first, and the resistance of the sense and steering gates), so that wz and wc can both rise.

## Fix

The step term was removed rather than bought: in reset the bolometer current now flows into the OTA's output
through a dump gate, so the output stage already sinks it when integration starts and its gate does not move
(doc/failures/integrator-dump-select.md and integrator-reset-window.md). The headroom row is met on the
extracted core, 0.098 % at -40 C and 0.222 % at 125 C at ss_cold (run core3).
The sense load stays at 9.8 pF.
