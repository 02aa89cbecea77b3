Design review
=============

Before design work the plan was read in three independent passes, each hunting one kind of fault: ordinary
operation at typical, limits and mode changes, and the budgets. Each pass worked concrete cases through the
plan and kept only faults it could show (DR rows). A second reading of the plan and the specification added
three cases (R2-1 to R2-3); nothing was simulated for that reading. Once the first cut converted at every
corner, its netlists, benches and waveforms were read at tt, ss_cold and ff_hot (RV rows), and the revised
plan (pedestal, 9-bit count, calibration conversion, headroom term) was read once more (R3 rows). Once the
column was signed off, its netlists, benches, configurations and documents were read again, the column, ota_loop
and start-up benches were run again, the column was simulated from a supply ramp, and changes were planted in a
copy of the measurement code (RV2 rows). Once CI on two cores had run past its time limit, the plan's CI time,
the comparator's strobe and the later work's budgets were read against measured costs (RV3 rows; RV3-3 and
RV3-4 belong to the trim DAC and stay open there). The plan's later work (the integration-time modes, the
trim DAC and the array) was read for its cases in the same way (R4 rows); R4-2 and R4-3 are listed here with the
modes, and the others belong to the trim and the array. Each finding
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
     - done; inl 0.050, 0.047 and 0.058 LSB at tt, ss_cold and ff_hot (run column8)
   * - DR-4
     - The kit's nfet bins end at L = 20.2 um. A single 125 nA unit mismatches by 1.2 % at 27 C and 1.5 % at
       -40 C, so the ratio misses the 0.8 % row.
     - Blocks gain_mismatch.
     - Each unit is a series stack of three W = 1 um, L = 20 um devices, one cell of a 3x3 array.
     - mirror with 30 samples at tt, ss_cold and ff_hot, on the extracted mirror (core.toml).
     - done, 0.43 % at ss_cold extracted (run core4)
   * - DR-5
     - The model bench compared absolute 2 K codes, which spends up to 1.9 LSB of the 2 LSB allowance on
       charge injection, the threshold, the late count and quantization.
     - Eats a margin.
     - The model's 2 K step is compared with the transistors' step from conversions at 0.5 and 2 K.
     - The model bench at tt, ss_cold and ff_hot, with the transistor conversions in the same run.
       tests/test_model.py: 5 LSB added to both codes changes nothing, swapped codes fail.
     - done; 0 LSB at each corner (run column8)
   * - DR-6
     - The logic in d_cosim draws no supply current, so power_uw reads about 106 uW while the column with
       logic draws about 136 uW.
     - Misreports a row.
     - A stretch row prints the flow's logic power, and the locked goal holds the sum to 180 uW.
     - The flow bench prints power_uw from a gate-level simulation of back-to-back conversions, and the goal
       column_power_uw adds it to the column's analog power.
     - done; 87.9 plus 28.3 uW, 116.2 uW at tt (run column8)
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
       at once and closes late, and the junction dummy is gone (doc/failures/integrator-\*.md).
     - headroom at ss_cold, -40 C and 125 C, printing step_term_pct and other_terms_pct.
     - fixed: 0.141 % and 0.287 % extracted with the wire estimates (run core4), step 0.171 and 0.210 %, other
       0.030 and 0.077 %
   * - RV-2
     - With an offset sigma of 8.7 LSB and 5 to 7 LSB of room at each end, about half of the columns clip the
       0 K or 4 K code.
     - Loses codes.
     - A threshold about 75 mV above vcm from a copy of Iref in a res_high_po, decoupled by 5 pF of MIM, gives
       a pedestal of about 64 LSB. The count has 9 bits, a calibration conversion stores its raw count as S, and
       normal conversions output clamp(N - S + 4, 0, 255).
     - column prints count_0k, row pedestal (at least 44), row span_unclipped, goal span_margin_sigma.
     - fixed: pedestal 69, 85 and 56 at tt, ss_cold and ff_hot, span_margin_sigma 5.67 (run column8)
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
     - noise as RV2-10, least margin 61.5 deg at a crossing and 64.7 deg at the corners (run core4)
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
     - met at ss_cold (run core4), though the step term reads 0.210 % at 125 C against its 0.2 % budget;
       other_terms_pct is in doc/crossings.md for the crossings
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
       116.2 uW at tt (run column8)
   * - RV2-1
     - The four drawn cells are not joined and the comparator is not drawn, so sum, sense, in, ncas, pcas and the
       three switch controls carried no wiring between cells, and design/column.spice said they carried extracted
       wiring.
     - Hides a load.
     - Estimated wiring on every net between the cells and on the comparator's inner nets, sized from a stack
       of the cells 155 um wide at 0.15 fF/um (17 to 68 fF between cells, 1 to 9 fF inside the comparator),
       with the reasoning in design/column.spice and design/comparator.spice. The headroom, ota_loop and
       startup benches carry the same loads on the nets they hold. The column tile replaces them later.
     - column, model, overload and power-up at tt, ss_cold and ff_hot, and every other column bench, with the
       loads (run column8).
     - fixed; every row met (run column8)
   * - RV2-2
     - After a 1 us supply ramp at tt the threshold sat 519 mV above vcm and reached 0.5 LSB of its level only
       after 10.6 us, so an early calibration stored S up to about 20 LSB high.
     - Loses codes after power-up.
     - The threshold copy is cascoded from ncas, so it conducts only with the mirror. Most of the overshoot came
       from the bench's ideal reference source, which drove iref to tens of volts at zero supply; the
       datasheet requires a reference that stays within the supply and states a 20 us wait from supply and
       Iref valid to the first calibration (doc/failures/threshold-powerup-overshoot.md).
     - powerup at tt, ss_cold and ff_hot, 1 us and 100 us ramps, row powerup_calibration (at most 0.5 LSB).
     - fixed; 0 LSB at every corner and both ramps, threshold settled in 9.4 to 12.0 us after a
       1 us ramp (run column8)
   * - RV2-3
     - bench/startup.sp loaded each bias line with one unit device, and the README called the start-up branch
       one that turns itself off, while its pull-up conducts for good.
     - Misreports a row.
     - The start-up bench holds ota, integrator, mirror and bias, and the comparator's tail, input stage and
       threshold copy as kit devices (the core configuration admits drawn cells only), with the column's wire
       loads, and counts the mirror's current too. The standing current of the start-up branch is stated in
       design/bias.spice and the README.
     - startup at every corner of both configurations.
     - fixed; 3.81 to 4.02 us at five corners (run core4); the pull-up keeps drawing 0.23 to 0.64 uA
   * - RV2-4
     - flow/constraint.sdc gave comp 10 ns after the rising edge, while the comparator decides while clk is low.
     - Misreports a figure.
     - comp is constrained from the falling edge: 2 ns against the 0.80 ns that the latch and set-reset stage
       take at ss_cold under the column's ramp (run of the model bench's comparator deck, 2026-12-23).
     - flow at slow and fast corners.
     - fixed; setup slack 9.18 ns at the slow corner with comp counted from the falling edge (run column8)
   * - RV2-5
     - Six planted changes passed every test: the OTA offset's sign in the model bench's front end,
       headroom_term adding the finite-gain loss, balance_level doubled, the mismatch switch left off, kT/C
       doubled and settle_time reading the first current only. A short noise spectrum, a missing comparator
       trip, a negative noise term, an unset SIGNOFF_TEMP and a NaN OTA gain each passed with a default.
     - A check that cannot fail.
     - Known-answer tests for each routine, worst picks tested in both orders, and every default turned into
       an error: the noise sweep must reach 1 GHz, the comparator trip must be found, a part larger than its
       total stops the noise bench, SIGNOFF_TEMP must be set, and the least OTA gain is read from the printed
       curve by sigil_ramp/headroom.py, which fails on a missing level or a non-finite value.
     - Each change was applied alone to a copy and pytest run there. Failing tests: front_end's sign,
       test_front_end_reads_offset_loss_and_gain and test_front_end_offset_below_vcm; headroom_term,
       test_headroom_term_is_the_loss_finite_gain_leaves; balance_level, test_balance_level_of_a_sweep (both
       directions); mismatch_header, test_mismatch_header_turns_mismatch_on; ktc_mk,
       test_reset_ktc_at_300_k; settle_time, test_slowest_current_sets_the_time_in_either_order and
       test_one_current_never_started_in_either_order.
     - fixed
   * - RV2-6
     - This table claimed the offset bench at every corner and a comparator held to 0.25 mV, gave 0.162 K with
       no run and mixed run labels, three failure notes ended with no fix, the reset gate's margin was given
       three ways, and scripts fell back to fixed install paths.
     - Misstates what was done.
     - DR-7 and DR-8 say what runs, figures name their run, the headroom notes end with the fix that was made,
       the reset gate's 11.7 time constants are stated once (doc/crossings.md), the model bench takes its
       reader from sigil_ramp/waveform.py, and the flow, the layout, the layout picture and .ci/run stop with
       a message when PDK_ROOT, FLOW_HOME or PYTHON_EXE is unset.
     - This document, doc/failures/, tests/test_flow.py.
     - fixed
   * - RV2-7
     - The kit's res_high_po model makes thermal noise only, so the threshold resistor's and the preamplifier
       loads' flicker noise is missing from the estimate.
     - Eats a margin.
     - The noise bench prints a note saying so, the datasheet says so, and the goal noise_with_flicker_room_mk
       holds the estimate at most 7.2 mK.
     - noise at tt.
     - met; see RV2-10
   * - RV2-8
     - The column spends about 33.8 pF of MIM and its cells are 116 to 155 um wide, so 64 columns cannot sit at
       an array's pitch.
     - Blocks the array.
     - The column drawn as one tile at most 50 um wide, with each capacitor sized again against its row.
     - The tile's width and height rows, with the column tile.
     - open; the column tile is later work
   * - RV2-9
     - In de-integration the OTA loop's phase comes within 14 to 18 deg of -180 deg near 0.1 MHz, where its gain
       is still 52 to 55 dB, so a saturating conversion could ring or latch.
     - Eats a margin.
     - The overload bench converts 2 K, then 8 K until the count reaches 511, then 2 K again; the row
       overload_recovery holds the two 2 K codes within 1 LSB. ota_loop prints the least distance from
       -180 deg below crossover in each state.
     - overload at tt, ss_cold and ff_hot; ota_loop at every corner.
     - fixed; 0 LSB at tt, ss_cold and ff_hot (run column8), clearance in de-integration 14.1 to 18.3 deg
       at five corners (run core4)
   * - RV2-10
     - The noise bench left out the OTA's noise held on the sense load when reset ends.
     - Eats a margin.
     - The OTA's noise is followed through reset, integration and decision, with phase.
     - noise; tests/test_noise.py.
     - fixed; 6.87 mK (run noise1)
   * - RV3-1
     - A machine, and so CI, may have two cores, and a CI run over 120 minutes does not land. Pinned to two
       cores, `.ci/run` of 284ebf2 took 2 h 20 min (274 core-minutes) and failed: the column deck at ss_cold
       ran past signoff's 30-minute time-out while sharing the two cores with up to seven other runs. The
       StrongARM latch, clocked on every cycle, set most of the time points also where no decision is used.
     - Blocks landing.
     - The comparator strobed only while de-integrating; KLU and trap in the whole-column decks, with the same
       codes as gear at every corner; the offset bench's bisection on the second decision in 100 ns runs; a
       pedestal bench for the threshold fault; a narrower mismatch sweep; side-by-side runs that follow the
       cores signoff grants; configurations one after the other below four cores; `.ci/run` printing its
       core-minutes.
     - `taskset -c 0,1 bash .ci/run` on a clean clone, recorded in the README's CI table.
     - fixed; 64.7 minutes and 123.0 core-minutes on two cores, both configurations SIGNOFF PASS (runs column9 and
       core5); 62.5 minutes and 118.8 core-minutes, same figures (runs column10 and core6)
   * - RV3-2
     - The strobe saves only where the latch is now idle (de-integration is 1,010 of the column deck's 1,470
       clocks at tt), so the named levers alone bring 270 core-minutes to about 195, and the modes and the
       trim search add 60 to 70 more; a core-second measured beside other runs drifts with the load.
     - Breaks the budget.
     - The budget is set on a two-core run of `.ci/run`, not on core-seconds alone; every bench's
       core-seconds at tt are recorded with the run that gave them, so that a new bench is costed against
       them. The overload case keeps its own bench at every corner.
     - The two-core run and the cost runs in the README's CI table.
     - fixed; 123.0 core-minutes in 64.7 minutes on two cores (run column9), bench costs from the cost runs of
       2026-12-24
   * - RV3-5
     - The kit's clock gate holds its output low, so the held latch sits in evaluation and comp keeps the last
       trip's 1 through reset and integration. With the gate enabled from the registered deintegrate the
       first precharge comes one clock into de-integration and every conversion reads N = 1; a behavioural
       comparator that drives comp to 0 outside de-integration passes this.
     - Minor.
     - The gate is enabled from the next phase, so the first strobe pulse rises on the edge into
       de-integration. The logic bench's comparator decides only on strobe's falling edges and holds between
       them, and the planted fault strobe_enable_late (the gate enabled one clock late) fails logic_bench. The
       column bench converts once with an input set to end at a count of 2 or 3; the project row
       first_decision holds it to 1 to 3 at every corner.
     - logic bench and the strobe_enable_late fault; column at tt, ss_cold and ff_hot.
     - fixed; first_count 2, 2 and 2 at tt, ss_cold and ff_hot, strobe_enable_late caught by logic_bench (run column9)
   * - R4-2
     - At 64 clocks the offset sigma doubles to about 19 LSB while the pedestal does not (56 at the low corner),
       so a column 3 sigma low sticks at N = 1. A search that lands S near its design value must also absorb
       the column offset and the pedestal's corner error, about 375 nA in all against the +-246 nA of six bits.
     - Blocks the trim row at a corner; loses codes at 64 clocks.
     - S is stored with the mode of its calibration and a conversion in another mode raises mode_stale, so the
       64-clock mode always converts against a 64-clock S; the datasheet specifies the 64-clock mode with the
       trim in use and a calibration after every mode change. The trim's range, step and current-only search
       (seven bits and sign) belong to the trim DAC.
     - The logic bench over every mode and the mode_read_live fault; modes_fine at every corner in `make
       corners`; in CI, modes_top's 64-clock calibration and 2.1 K conversion at tt; the trim at every corner,
       later.
     - open in part; 64-clock 2 K steps 173, 174 and 173 at tt, ss_cold and ff_hot, no clamp, no stale flag, no
       mismatch (run corners2); 2.1 K code 244 at tt in CI (run column13); 0 of 652,070 logic checks failed and
       mode_read_live caught (run column13); the trim is not built
   * - R4-3
     - In the 16-clock mode the terms fixed in time double (window 0.2 %, junction step 0.25 %), so the plan's
       gain budget reaches 4.3 LSB on the 224.5 LSB step against 4, and the 7 K code needs 1.86 uA while
       headroom is shown at 1.2 uA.
     - Blocks a mode row.
     - Tolerances in the same fraction of the step as the specification's rows (2.5 and 5 LSB on 224.5); the
       edges and dump gate checked against the 0.8 us budget; a headroom case at 1.9 uA over 16 clocks.
     - modes_wide at every corner in `make corners`; in CI, modes_top's 16-clock calibration and 7.1 K
       conversion at tt; the headroom bench at 1.9 uA for 16 clocks at ss_cold, -40 C and 125 C (project row
       headroom_wide, goals on its step and other terms).
     - open in part; 7 K steps 224, 224 and 223 at tt, ss_cold and ff_hot (run corners2); 7.1 K code 246 at tt
       in CI (run column13); headroom_wide 0.209 % and 0.347 %; other terms 0.079 % against 0.2 %; the junction
       step 0.268 % at 125 C against 0.25 %, pending (run column13, doc/failures/wide-mode-junction-step.md)
