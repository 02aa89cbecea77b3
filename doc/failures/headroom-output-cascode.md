# Headroom error from the output ramp

While the output ramps, the output stage's own output conductance makes its gate (first) follow the output by
about 2.6 mV over the integration at ss_cold, 125 C. The compensation capacitor (4.2 pF) must follow it, and the
first stage can only supply that current with a standing input error. The junction therefore sat about 0.1 mV
above its reset level for the whole ramp, which cost 0.36 % of charge at 125 C and 0.28 % at -40 C (scratch copy of
the headroom deck with in, sense and first saved, ss_cold).

The output stage now has an NMOS cascode (nfet_01v8, w = 20 um, l = 0.5 um) on ncas between the driver and out.
The junction error during the ramp falls to 15 uV at 125 C. The headroom bench (signoff sim, schematic) then reads:

| Corner | Charge error |
|---|---|
| ss_cold, -40 C | 0.351 % |
| ss_cold, 125 C | 0.949 % |
| tt, 27 C | 0.413 % |
| ff_hot | 0.626 % |

The least OTA gain from 0.45 V to 1.0 V is 109 dB (ff_hot), and the phase margin of ota_loop is 60.0 to 64.9 degrees,
least in reset at ff_hot. The row is still missed at 125 C. What remains is the charge that the first stage must
put on the compensation capacitor when the output current steps to 1.2 uA (0.72 % at 125 C), and about 0.17 % from
switch leakage and the switch edges at the end of integration.

## Fix

The step term was removed rather than bought: in reset the bolometer current now flows into the OTA's output
through a dump gate, so the output stage already sinks it when integration starts and its gate does not move
(doc/failures/integrator-dump-select.md and integrator-reset-window.md). The headroom row is met on the
extracted core, 0.098 % at -40 C and 0.222 % at 125 C at ss_cold (run core3).
The output cascode stays, since it holds the junction during the output ramp.
