# sigil-ramp

sigil-ramp is one column of a microbolometer readout for a SKY130 thermal camera. It takes the skimmed
current of a bolometer pair and returns an 8-bit code by dual-slope conversion. The current is integrated
on a 5 pF MIM capacitor for 32 clocks and then removed by a 125 nA current, mirrored 8:1 from the 1 uA
reference, until a comparator trips. The clocks counted while de-integrating are the code, so the capacitor
and the clock period cancel and the column gain rests on the mirror ratio:

    code = 32 * dI / (Iref / 8) + 5 = 256 * dI / 1 uA + 5

One LSB is 6.25 fC, or 1.25 mV at the integrator output. The constant 5 is a 4 LSB pedestal, set by a
comparator threshold 5 mV above vcm, plus the one-clock late count.

```
 detector 50k(1-0.03 dT) from 1.25 V --+
                                       +-- in --[steer]-- sum --+--||--+-- out --> comparator --> control --> code[7:0]
 reference 50k to 0.55 V --------------+   |                    | 5 pF |          (vcm + 5 mV)    (counter)   valid, overflow
                                    [dump to vcm]               +-[reset]
                                    [sense] --> OTA -           +-- mirror, Iref / 8 = 125 nA
                                                OTA + = vcm,  OTA output = out
```

## Results

Every figure below is from the schematic netlists of the five blocks (no layout is drawn yet), simulated by
`signoff run signoff/column.toml` in the run named in the last column. A row marked open stands in
signoff/pending with its reason.

Run: `signoff run signoff/column.toml` of 2026-12-22 on the design as committed with this table (run full3),
schematic netlists of all five blocks, verdict SIGNOFF OPEN.

| Row | Limit | Figure | Bench, corners | Status |
|---|---|---|---|---|
| staircase_2k_typical | 85.1 to 89.1 LSB | 86 | column, tt | met |
| staircase_3k5_typical | 180.9 to 184.9 LSB | 182 | column, tt | met |
| staircase_3k5 | 178.9 to 186.9 LSB | 182, 181, 182 | column, tt, ss_cold, ff_hot | met |
| power | at most 180 uW | 86.5 uW (analog only) | column, tt | met; the logic's share is open |
| gain_mismatch | sigma/mean at most 0.8 % | 0.336 %, 0.385 %, 0.288 % | mirror, 30 samples, tt, ss_cold, ff_hot | met |
| headroom | at most 0.5 % | 0.451 % at -40 C, 1.08 % at 125 C | headroom, ss_cold | open, missed at 125 C |
| noise | at most 8 mK | 7.74 mK (estimate from .noise) | noise, tt | met |
| offset (stretch) | sigma at most 0.2 K | 0.162 K | offset, 30 samples, tt | met |
| ota_stability | at least 60 deg | 60.9 to 66.4 deg | ota_loop, three states, tt, ss_cold, ff_hot | met, least in reset at ff_hot |
| bias_startup | at most 10 us | 0.061, 0.17, 0 us | startup, tt, ss_cold, ff_hot | met |
| ota_gain (project) | at least 72 dB | 117.9, 118.3, 109.4 dB | headroom, tt, ss_cold, ff_hot | met |
| span_unclipped (project) | no clipped end | 0, 0, 0 | column, tt, ss_cold, ff_hot | met |
| inl, model_agreement | 1 LSB, 2 LSB | | model | not built |
| logic_bench, logic_reset, setup_slack, hold_slack, route_violations | | | logic, flow | not built |
| column_power_uw (goal) | at most 180 uW | | column and flow | not built |

The same run gives these codes, with power over whole conversions.

| Corner | 0.5 K | 2 K | 3.5 K | 0 K | 4 K | Power |
|---|---|---|---|---|---|---|
| tt | 35 | 121 | 217 | 8 | 251 | 86.5 uW |
| ss_cold | 35 | 121 | 216 | 8 | 250 | 55.0 uW |
| ff_hot | 35 | 121 | 217 | 8 | 250 | 143.8 uW |

The pedestal reads 8 LSB against the planned 5, from the comparator's lag behind the ramp, switch charge and the
residual OTA offset, which were not separated further. It leaves 5 LSB of room above the 4 K code. With the
offset sigma of 0.162 K (8.7 LSB) a share of columns would
clip one end of the span, which stays open in signoff/pending. The noise estimate at tt is made of the
bolometer pair (2.16 mK), the OTA and switches during integration (4.75 mK), the output sampled at the
decision (5.45 mK), the comparator with its latch (1.29 mK, the latch alone 0.84 mK), the mirror over the 4 K
de-integration (1.10 mK) and the reset kT/C (0.43 mK).

## Blocks

The five leaf blocks are hand-written SPICE subcircuits in design/, one a file, on 1.8 V devices of the kit.
design/column.spice wires them with estimated wire loads and is included by the testbenches.

| Block | Contents | Ports |
|---|---|---|
| ota | NMOS-input folded cascode, common-source output stage, series RC from the output stage's gate to ground | vdd vss inp inn out nbias ncas pbias pcas |
| integrator | 5 pF cap_mim_m3_1, reset gate, steering, dump and sense gates (lvt, PMOS n-well on vcm), local inverters | vdd vss out sum in vcm sense reset integrate |
| mirror | 8 input units and 1 output unit, each a stack of three W = 1 um, L = 20 um devices, lvt cascodes, output steered to sum or vcm | vdd vss iref sum vcm deintegrate ncas |
| comparator | NMOS preamplifier with res_high_po loads and a 5 mV threshold current, StrongARM latch, set-reset latch | vdd vss inp vcm clk out nbias pbias |
| bias | beta multiplier with res_high_po and a start-up branch that turns itself off | vdd vss nbias ncas pbias pcas |

The control logic is synthesisable SystemVerilog in logic/. control.sv holds the sequencer, the 8-bit
counter and the output register, and control_cosim.sv wraps it with one input vector {comp, start, rst_n,
clk} and one output vector {reset, integrate, deintegrate, valid, overflow, code[7:0]} for ngspice's
d_cosim. A conversion is 8 clocks of reset, 32 of integration, then de-integration until the comparator
trips or the count reaches 255, and one done clock. valid drops for the done clock and rises with the new
code, and code and overflow are held until the next conversion ends.

## Testbenches

| Bench | What it does | Figures |
|---|---|---|
| column | whole column with the logic in d_cosim, kit buf_2 cells between the logic and the switches, conversions at 0.5, 2, 3.5, 0 and 4 K | step_2k, step_3k5, code_0k, code_4k, clipped, power_uw |
| mirror | mirror and bias, output held at vcm through its steering gate | ratio |
| headroom | bias, OTA and integrator, 1.2 uA for 32 clocks, then 8 clocks of reset; OTA gain against output level | charge_error_pct, reset_residue_lsb, ota_gain_db_min |
| ota_loop | loop broken between the OTA output and the integrator, in reset, integrate and de-integrate | phase_margin_deg, unity_gain_mhz |
| startup | bias block from zero current, supply ramps of 1 us and 100 us | startup_us |
| noise | .noise from 1 Hz in each phase, weighted by the integration and de-integration windows, plus the comparator with its latch | noise_mk and each contribution |
| offset | OTA reset level and comparator threshold under mismatch, referred to the input | offset_k |

The noise figure is an estimate from .noise at the operating point of each phase. ngspice has no periodic
noise analysis, and its devices are silent in transient simulation. Python in sigil_ramp/ turns the
simulator's records into the column, headroom, start-up and noise figures, and tests/ checks it against
records with known answers.

## Use

`make column` builds the control library and runs the staircase at typical, printing the five codes.
`make test` is the full check: pytest on the measurement routines, then `signoff run` on every
configuration in signoff/. CI runs `.ci/run`, which calls `make test`.

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45 (d_cosim and
vlnggen), Verilator and the SKY130 kit under $PDK_ROOT. The last line of a `signoff run` is its verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending,
which CI prints before it runs.

Design failures met on the way, each with its cause and fix, are in doc/failures/. The design review table
is doc/design_review.rst.
