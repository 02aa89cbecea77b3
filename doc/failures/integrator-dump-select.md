# Dump gate on while integrating

The first netlist of the reset dump path (junction to the OTA's output while in reset) named the NOR of
integrate and reset as the dump gate's complement, so the dump gate to vcm conducted in reset and during
integration. About 0.4 uA of the 1.2 uA went to vcm at the start of integration, and the headroom bench read
5.56 % at ss_cold, -40 C and 1.92 % at 125 C (signoff sim, schematic). Saving the drain currents of the six
switches on the junction showed the dump pair carrying current in every phase.

The NOR output is now the dump gate's enable and its inverter the complement. The headroom bench then read
0.063 % at -40 C and 0.576 % at 125 C, before the changes to the reset timing below.
