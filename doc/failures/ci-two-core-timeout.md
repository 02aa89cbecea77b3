# CI past its time-out on two cores

`taskset -c 0,1 bash .ci/run` on a clean clone of 284ebf2 took 2 h 20 min and 274 core-minutes and failed:
the column deck at ss_cold ran past signoff's 30-minute time-out for one run, so the staircase, pedestal and
span rows gave no value at ss_cold. The Makefile ran the two configurations side by side, each at `-j 2`, and
the model bench ran four ngspice runs at a time whatever it was granted, so up to eight runs shared two cores.
In the column deck the StrongARM latch precharged and regenerated on every clock, also in reset and
integration, where no decision is used, and set most of the time step there.

Fix: the configurations run one after the other below four cores; the model and power-up benches run side
by side only as far as signoff grants (one core each under `signoff run`); the comparator is clocked only
while de-integrating; KLU and trap in the whole-column decks; cheaper offset, threshold-fault and mismatch
runs. The README's CI table gives the two-core run that followed (run column9) and each bench's cost.
