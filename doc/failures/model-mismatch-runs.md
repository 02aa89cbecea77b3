# Mismatch runs of the model bench

The first mismatch deck of the model bench held 32 instance sets of bias, mirror, OTA, integrator and
comparator in one run. Under the kit's mismatch switch every device carries its own model copy, and ngspice
grew to 6.9 GB and had not finished its operating point after 3 minutes, so the run was stopped. One set a
run, with its own seed, takes about 4 s.

In that set, a dc sweep of the comparator's input needed gmin stepping at every point, about 0.4 s each,
because the OTA and integrator in reset did not converge from the previous point under the run's
HSPICE-compatible settings. The comparator's sweep now has a run of its own beside the OTA's operating
point, at 2 mV steps with the balance point interpolated, and a seed takes about 8 s.

A second attempt put the 30 mismatch columns' front ends (bias, mirror, OTA and integrator at their operating
point) in one deck, and the 30 comparators in one dc sweep. At tt the one front-end deck took 82.1
core-seconds against 28.2 for the 30 separate runs, and the comparators' sweep had run for more than 8 CPU
minutes, at 3.4 GB, with gmin stepping at every point, against 262.5 core-seconds for the 30 separate sweeps,
when it was stopped (scratch bench build/mm-tt of 2026-12-24, `signoff sim` at tt, timed by the bench's
own child-process usage). The solver's cost grows faster than the number of devices, so the mismatch runs
stay one column a seed.
