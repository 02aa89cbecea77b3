# Integration capacitor larger once drawn

The first signoff run of the drawn core read the headroom row at 4.28 % at ss_cold, 125 C and 3.93 % at -40 C,
against 0.26 % and 0.06 % on the schematic. The extracted integrator holds 232 fF between out and sum beside its
four MIM units, and a lone 25 x 25 um unit from the kit's generator extracts with 55 fF across its plates
(Magic, `ext2spice cthresh 0`), which scales with the generator's top-plate contact coverage (30 fF at 50 %,
6 fF at 5 %). The bench took C from a bench copy of the kit capacitor alone, so the capacitor's own wiring
read as missing charge.

The bench copy is now a second integrator block with every switch open, and C is read from the current into
its held summing node, so the copy carries the same drawn capacitor and wiring as the integrator under test. On
the schematic the two readings agree (5.685 pF at ss_cold, 125 C); extracted, the copy reads 5.917 pF and the
headroom row reads 0.375 % at 125 C and 0.002 % at -40 C with the first compensation (signoff sim, core.toml).
