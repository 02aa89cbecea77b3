# Reference source impedance in the column testbench

## Failure

With the 1 uA reference modelled as an ideal source in parallel with 100 MOhm from vdd, the column testbench read a 3.5 K step of 180 LSB at tt, below the 180.9 LSB floor of the typical staircase row. The de-integration ramp was 1.2540 mV a clock against 1.2437 mV with 1 GOhm, and the codes at 0.5, 2, 3.5, 0 and 4 K were 37, 123, 217, 10 and 251 against 37, 124, 219, 10 and 253.

## Cause

The mirror input holds iref at 0.82 V at tt, so 100 MOhm from vdd adds 9.8 nA to the reference. The de-integration current rises by the same 1 %, and every code above the pedestal falls by that share. The error belongs to the testbench, not to the mirror, because the gain is defined against the current that the reference delivers.

## Fix

The parallel resistance is 1 GOhm, which keeps the delivered current within 0.1 % of 1 uA over the corners (about 1 nA at tt). The testbench keeps 2 pF on iref as the source capacitance.

Runs: column testbench with extra probes at tt on the schematic netlists of ota, integrator, mirror, comparator and bias, once with each resistance, same netlists.
