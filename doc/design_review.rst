Design review
=============

Before design work the plan was read in three independent passes, each hunting one kind of fault: ordinary
operation at typical, limits and mode changes, and the budgets. Each pass worked concrete cases through the
plan and kept only faults it could show (DR rows). A second reading of the plan and the specification added
three cases (R2-1 to R2-3); nothing was simulated for that reading. Once the first cut converted at every
corner, its netlists, benches and waveforms were read at tt, ss_cold and ff_hot (RV rows), and the revised
plan (pedestal, 9-bit count, calibration conversion, headroom term) was read once more (R3 rows). Each finding
is listed with its failing case, its severity, the fix and the run that covers it. A row marked open names
what will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 20 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - A transmission gate passing 0.9 V at ss, 1.62 V, -40 C has 0.72 V of NMOS drive against a threshold
       near 0.9 V. A 15 um steering gate in the current path is about 330 ohm, a 1.4 % loss through the
       pair's 43 uS, against 0.5 % for headroom. A 100 um gate leaks about 1 nA at 125 C.
     - Blocks headroom and the 3.5 K staircase at ss_cold.
     - The OTA senses the junction through current-free sense gates, so the steering gate is inside the loop.
       Gates passing 0.9 V are lvt, the PMOS n-well on vcm. The reset gate must give at least six time constants
       in 8 clocks at ss, 1.62 V, -40 C; doc/crossings.md gives the figure.
     - bench/crossing/switch_ron.sp at ss, 1.62 V, -40 C and 125 C, recorded in doc/crossings.md (reset 6.8 kOhm, steering 0.99 kOhm, sense 1.5 kOhm at -40 C). headroom at ss_cold, -40 C and 125 C, with reset_residue_lsb. ota_loop in all three states.
     - done; headroom met, see RV-1
   * - DR-2
     - The headroom figure 1 - C dV / Q reads 200 % because dV is negative. Mended, it is still signed, and
       0.1 mV of OTA offset moves the pair current by 0.36 %, so a good integrator can read negative.
     - Blocks headroom.
     - The magnitude is printed, and the reference charge is taken from the pair current at the level that
       V(sum) held at the end of reset. The window term is in the headroom budget.
     - tests/test_headroom.py: records 0.3 % short and over, either offset sign and either ramp direction, all
       read 0.3 %. headroom at ss_cold, -40 C and 125 C.
     - done
   * - DR-3
     - With no pedestal, 0 K gives code 1. An offset of -0.5 LSB clips the bottom of the span, and INL over
       0 to 4 K reads about 2 LSB.
     - Blocks inl.
     - A pedestal from a comparator threshold above vcm, now about 64 LSB with a calibration conversion (RV-2).
       The model clips at 0 and 255.
     - column prints count_0k, code_0k and code_4k at every corner, and the row span_unclipped fails a clamped
       end. tests/test_model.py feeds the INL routine a transfer clipped by 2 LSB and reads 2.0 LSB.
     - done; inl 0.057, 0.050 and 0.036 LSB at tt, ss_cold and ff_hot (run column7)
   * - DR-4
     - The kit's nfet bins end at L = 20.2 um. A single 125 nA unit mismatches by 1.2 % at 27 C and 1.5 % at
       -40 C, so the ratio misses the 0.8 % row.
     - Blocks gain_mismatch.
     - Each unit is a series stack of three W = 1 um, L = 20 um devices, one cell of a 3x3 array.
     - mirror with 30 samples at tt, ss_cold and ff_hot, on the extracted mirror (core.toml).
     - done, 0.43 % at ss_cold extracted (run core3)
   * - DR-5
     - The model bench compared absolute 2 K codes, which spends up to 1.9 LSB of the 2 LSB allowance on
       charge injection, the threshold, the late count and quantization.
     - Eats a margin.
     - The model's 2 K step is compared with the transistors' step from conversions at 0.5 and 2 K.
     - The model bench at tt, ss_cold and ff_hot, with the transistor conversions in the same run.
       tests/test_model.py: 5 LSB added to both codes changes nothing, swapped codes fail.
     - done; 0 LSB at each corner (run column7)
   * - DR-6
     - The logic in d_cosim draws no supply current, so power_uw reads about 106 uW while the column with
       logic draws about 136 uW.
     - Misreports a row.
     - A stretch row prints the flow's logic power, and the locked goal holds the sum to 180 uW.
     - The flow bench prints power_uw from a gate-level simulation of back-to-back conversions, and the goal
       column_power_uw adds it to the column's analog power.
     - done; 87.0 plus 28.3 uW, 115.3 uW at tt (run column7)
   * - DR-7
     - The noise table used the 2 K slope. At the 0 K slope the sum is 6.1 mK, and the OTA's low-frequency
       noise depended on an unstated lower limit.
     - Eats a margin.
     - Every term is referred at 0 K (the mirror also at its 4 K de-integration time), and .noise starts at 1 Hz.
       The comparator with its latch is budgeted at 1.3 mK, which the noise row holds within the sum; no
       row holds it alone.
     - tests/test_noise.py (0.455 nA rms reads 2.17 mK). The noise bench prints each contribution.
     - done
   * - DR-8
     - The offset budget counted only the input pair. At 1.62 V the folding sources and sinks add 1.0 to
       1.4 mV, or 0.30 to 0.37 K against the 0.2 K stretch row.
     - Eats a margin.
     - Every OTA device is budgeted by (gm_i/gm_1)^2 sigma_i^2 under 0.95 mV, with long-L sources and sinks.
     - offset with 30 samples at tt, where the stretch row applies; the other corners are not run.
     - done
   * - DR-9
     - The ss corner with the low capacitor swings the output to 0.466 V at 1.2 uA, below the plan's 0.50 V
       floor, and the bias currents spread from 0.5 to 2 times typical. Ideal bias sources would hide that.
     - Eats a margin.
     - An OTA floor of 0.45 V with 72 dB at every corner, with the bias block in every deck.
     - headroom prints the OTA gain from 0.40 V to 1.0 V, and the row ota_gain holds 72 dB at every corner.
       The low-capacitor crossing is in the crossings record (doc/crossings.md).
     - done
   * - R2-1
     - A single-stage OTA must carry the integrated current in its input pair, so the junction moves by I/gm.
       With 40 uS on the junction and gm near 0.45 mS the gain is 8 % low and the 3.5 K step reads about 168.
     - Blocks headroom and both staircase rows.
     - A common-source output stage after the folded cascode, compensated by a series RC from its gate to
       ground rather than a Miller capacitor, so the input error decays early in integration.
     - headroom (charge error) and the column staircase.
     - fixed; headroom still open for other terms
   * - R2-2
     - Columns with an offset near the 0.2 K stretch limit (10.8 LSB sigma) clip one end of the span, since
       the pedestal leaves about 5 LSB at each end. Downstream subtraction cannot restore a clipped code.
     - Loses codes at the span ends on a share of columns.
     - The column bench fails a clipped 0 K or 4 K conversion (row span_unclipped). The OTA's systematic offset,
       which had raised the pedestal to 13 LSB at ff_hot, is removed. A wider count with a larger pedestal and a
       stored per-column offset is an architecture change, held open.
     - column at every corner, offset with 30 samples, the goal span_margin_sigma.
     - fixed by RV-2
   * - R2-3
     - The noise bench ran .noise only on the front end and the preamplifier, while the limit includes the
       comparator. 1 mV of latch noise behind a gain of 4 adds 3.7 mK unseen.
     - Misreports a row.
     - The comparator's noise deck estimates the latch's input noise at its decision bias and refers it through
       the simulated preamplifier gain. noise_mk includes it and latch_mk is printed.
     - noise at tt.
     - fixed
   * - RV-1
     - The headroom row read 1.08 % at ss, 125 C (0.45 % at -40 C). When the integrated current steps to
       1.2 uA, the first stage moves the output stage's gate through Cc while the junction is off vcm, and the
       loss grows about as T squared.
     - Blocks headroom.
     - The bolometer current flows into the OTA's output through a dump gate during reset, so the output stage
       already sinks it when integration starts. The OTA senses the junction in reset too, the reset gate opens
       at once and closes late, and the junction dummy is gone (doc/failures/integrator-*.md).
     - headroom at ss_cold, -40 C and 125 C, printing step_term_pct and other_terms_pct.
     - fixed: 0.098 % and 0.222 % extracted (run core3), step 0.157 and 0.195 %, other 0.059 and 0.026 %
   * - RV-2
     - With an offset sigma of 8.7 LSB and 5 to 7 LSB of room at each end, about half of the columns clip the
       0 K or 4 K code.
     - Loses codes.
     - A threshold about 75 mV above vcm from a copy of Iref in a res_high_po, decoupled by 5 pF of MIM, gives
       a pedestal of about 64 LSB. The count has 9 bits, a calibration conversion stores its raw count as S, and
       normal conversions output clamp(N - S + 4, 0, 255).
     - column prints count_0k, row pedestal (at least 44), row span_unclipped, goal span_margin_sigma.
     - fixed: pedestal 69, 86 and 56 at tt, ss_cold and ff_hot, span_margin_sigma 5.81 (run column3)
   * - RV-3
     - The logic counts the clock on which the comparator trips, so a bottom clip reads code 1, while the
       clip count looked only for 0 and 255.
     - Hides a failure.
     - A calibration that reads 1 or less, or any conversion with overflow or a code of 0 or 255, counts as
       clipped.
     - tests/test_readout.py, with a calibration of code 1, a clamp at 255 and either clamped end.
     - fixed
   * - RV-4
     - The crossings (fast and hot at low supply, passives against transistors, slow and hot) had not been run.
     - Leaves the corners unclosed.
     - make crossings runs the blocks' short benches at five crossings and the pedestal from -40 C to 125 C.
       The slow corner with low passives cost 5 deg of margin and the fast hot corner at low supply 0.1 % of
       headroom; both were mended and stand as corners of core.toml.
     - make crossings, doc/crossings.md, rows ota_stability and headroom_crossing in core.toml.
     - done
   * - RV-5
     - Margins of a few percent: noise 7.74 of 8 mK, phase margin 60.85 of 60 deg, 2 K step 1.1 LSB low.
     - Eats margins.
     - The noise at the decision is weighted by the preamplifier's own pole, which the latch sees. The
       compensation grew to 13.5 pF once drawn.
     - noise, ota_stability, staircase at every corner.
     - noise 6.30 mK (run column3), least margin 61.8 deg at a crossing and 64.5 deg at the corners (run core3)
   * - RV-6
     - The review table said the plan was reviewed by reviewers with no part in it, which reads as people.
     - Misstates what was done.
     - The text says the plan was read in three independent passes, each hunting one kind of fault.
     - This document.
     - fixed
   * - R3-1
     - A threshold from the beta multiplier's PTAT current moves the pedestal by about 0.2 LSB/K and by 55 to
       80 LSB over the corners.
     - Loses codes.
     - The threshold comes from a copy of Iref in a res_high_po, so the pedestal follows R C over the clock
       period. The calibration conversion belongs to the power-up sequence.
     - count_0k at every corner; the pedestal at tt from -40 C to 125 C in the crossings record.
     - built; the drift is in doc/crossings.md
   * - R3-2
     - The step term was held to 0.3 %, but with the other terms the budget added to 0.66 % against 0.5 %.
     - Blocks headroom.
     - Step term at most 0.2 %, the rest at most 0.2 %, both printed by the headroom bench.
     - headroom at ss_cold, -40 C and 125 C.
     - met at ss_cold (run core3); other_terms_pct is in doc/crossings.md for the crossings
   * - R3-3
     - With 60 deg held, current alone cannot buy the step term.
     - Blocks headroom.
     - The step is removed by the reset dump into the OTA's output (RV-1), not bought with current.
     - headroom and ota_loop at every corner and at the crossings.
     - fixed
   * - R3-4
     - 36 registers draw about 44 uW at 20 MHz, and with 50 uW more analog the column reaches 184 uW.
     - Breaks the power goal.
     - Analog held to 130 uW; logic budget 40 uW, with a gated clock for the registers that load once per
       conversion if the flow's power exceeds it.
     - power at tt; the flow's power from simulated activity; the goal column_power_uw.
     - done; the output register, S and the phase register take gated clocks, logic 28.3 uW, column
       115.3 uW at tt (run column7)
