# Sabrel

Sabrel is a second-order gm-C channel-select low-pass filter for the baseband of a narrowband receiver on SKY130. It has a 2 MHz and a 10 MHz range, and a 6-bit tune code sets the cutoff within each range across the spread of the chip's resistors and capacitors; in manual mode a code holds the cutoff only near the temperature where it was chosen. Four identical tunable transconductors form a fully differential Tow-Thomas biquad with a Q of 0.707. Each transconductor is a resistively degenerated PMOS pair feeding two unbalanced NMOS current mirrors, whose gain is set by a tune current through a resistor in the mirror's gate loop (structure "b" of Bonteanu, "On the Use of Controlled Gain Current Mirrors in the Implementation of Tuneable Transconductors", Bulletin of the Polytechnic Institute of Iași, 2017, sections 2 and 3). Every block is transistors and the kit's resistors and capacitors, with no ideal element inside the IP.

This is the second cut of the transconductor, drawn, with its Verilog-A model and a master-slave tuning loop. One transconductor with its common-mode feedback (gm_core) is laid out by a short script, clean in DRC, matched in LVS, and every bench of the filter simulates it as extracted from its layout, the other blocks as schematics. Every row of the specification that a transistor bench judges is met at the three sign-off corners in manual mode, noise and offset included, and the model, fitted to the extracted core at each corner and code, agrees with the transistors' cutoff within 0.96%. In automatic mode a master built from the same drawn core, timed against a 16 MHz reference by synthesizable logic, sets the code that the filter shares, so the cutoff holds in use over temperature: the low range's cutoff lands within 2.3% of 2 MHz at the three corners, and the high range's within 0.8% at tt and fast but 5.7% off at slow, where the cores' excess phase binds. The whole filter runs in automatic mode with its master beside it, warm-started from the code the loop keeps at the corner, and still rejects the main bench's stop tone by 28.8 dB or more at the three corners, with the master's largest line at the output 72 dB below the pass tone there, and by 28.4 dB or more at the five crossings of the specification's ranges. The datasheet is [doc/datasheet.md](doc/datasheet.md). What is still open stands in `signoff/pending`: the high range's loop cutoff at slow, at two crossings and over temperature (the loop's record over temperature, run in full, holds the low range within 2.30% at all nine conditions and misses the high range at five), the loop's mismatch record (its 30-sample run had not ended: in the five samples that had, the low range holds within 3% with the trim at all three temperatures and the high range misses in each, by up to +8.16%; by part the master against the filter is 2.50 and 3.17% at one sigma, past the plan's 1.5% and the trim's ±4% at 3σ), main_auto at the fast, cold crossing on its final warm-start search, the logic's sign-off, the HD3 stretch goal at the fast, cold crossing (−43.3 dBc against −46), the dynamic range stretch goal (57.1 dB against 60, bound by the power row) and one common-mode figure at a crossing of the specification's ranges. The project needs the `signoff` sign-off tool, and only a sign-off run whose last line is `SIGNOFF PASS` is signed off. The gm_core configuration ends `SIGNOFF PASS`; the filter's ends `SIGNOFF OPEN`, because loop_cutoff_high misses at slow and is on the pending list, so the filter is not signed off.

## Block diagram

```
  vinp,vinn --> G1 --> node A (band-pass) --> G4 --> node B (low-pass) --> voutp,voutn
                         ^    |     ^                    |
                         |    +---> G3 (damping, inverted)|
                         +--------- G2 (inverted) <------+
          node A: cap_bank x1            node B: cap_bank x2, trim (2.07 pF, +1.45 pF high range), output load
  iref --> bias --> tail, cascode and CMFB gates, vcm
  iref --> tune_dac --> vtp, vtn --> tune sources and sinks in every transconductor, and the master's
  tune_master (one gm_core, 4.7 pF, chopper, two comparators, latch) --> osc --> tune_logic
  clk, auto, rst_n, trim, code pins --> tune_logic --> tune code to tune_dac, master_en, beta_sel, locked
```

## Results

Each figure was made by `.ci/run` in a fresh clone of commit ebb8c79 with an empty HOME (27 minutes 51 seconds of wall time on 8 cores, 188 CPU-minutes, with the mismatch record's runs stopped for its length), whose circuit and layout are those of befcee5, whose `signoff run signoff/sabrel.toml` simulates gm_core extracted from its layout (Magic, capacitance only) and the bias, tune DAC, master, banks and trim as schematics, in ngspice with the kit's models at the three sign-off corners: tt (1.80 V, 27 C), slow (ss, 1.71 V, −40 C, resistors and capacitors high) and fast (ff, 1.89 V, 85 C, low). signoff's own table marks these rows "schematic", because part of each netlist is. The offset row is 30 fixed-seed mismatch samples at tt, as the sign-off runs it; adding the master to the netlist changed which draw each device takes, so its figure differs from the −16.8 / +18.1 mV of the netlist before the loop. tune_ratio of the drawn core alone comes from `signoff run signoff/gm_core.toml` in the same run, which signoff marks "layout" and which ends SIGNOFF PASS. The model rows come from the model bench in the same run: the transistor side is the filter with the extracted core, the model side the same filter with the Verilog-A model in place of the four cores. The filter's configuration ends SIGNOFF OPEN: every row is met but loop_cutoff_high, which misses at slow and is on the pending list, and all five planted faults were caught (the R_T fault by tune_ratio and model_tune_ratio at fast, 2.29, and by model_agreement; the CMFB fault by power_up; the master's chopper fault by master_oscillates). A figure marked with an asterisk is not met and is listed in `signoff/pending`.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Rejection of 5 f_c against f_c/10, both ranges (function, function_typical) | ≥ 25 dB | 28.90 | 28.30 | 29.10 |
| Low range −3 dB error from 2.0 MHz (cutoff_low) | ≤ 3 % | 0.86 (code 16) | 0.86 (code 15) | 1.07 (code 14) |
| High range −3 dB error from 10 MHz (cutoff_high) | ≤ 3 % | 0.38 (code 32) | 0.73 (code 28) | 0.80 (code 32) |
| HD3 at 300 mVpp, 200 kHz, low range (hd3, hd3_stretch) | ≤ −40 dBc, stretch ≤ −46 | −48.9 | −49.3 | −50.2 |
| Output noise, 1 kHz to 2 MHz, low range (noise) | ≤ 250 µVrms | 148.5 | 143.8 | 147.9 |
| Output offset, mean ± 3σ, 30 samples at tt (offset) | within ±30 mV | −22.3 / +21.3 | — (run at tt) | — (run at tt) |
| CMFB phase margin, least of both nodes, both ranges, codes 0, 32, 63 (cmfb_pm) | ≥ 55° | 63.9 | 65.6 | 61.8 |
| Gm at code 63 over code 0 (tune_ratio), filter's bench and the drawn core's own | ≥ 2.5 | 3.10 | 3.80 | 2.61 |
| Supply power, high range, code 63 (power) | ≤ 4 mW | 3.30 | — (set at tt only) | — (set at tt only) |
| Output common-mode error after supply ramp (power_up) | ≤ 50 mV | 4.9 | 8.0 | 1.4 |
| Static common-mode error, largest over every low-range code and codes 0 and 63 of the high range (no row; printed by the startup bench on 2887567, now by the cm_static bench outside CI, which repeats 7.4 at tt on 14162ef) | | 7.4 | 10.9 | 2.3 |
| f_c rises with every code, both ranges (tune_rises) | 1 | 1 | 1 | 1 |
| Passband peaking, low / high range (peaking_low, peaking_high) | ≤ 0.5 dB | 0.002 / 0 | 0 / 0 | 0.007 / 0 |
| Q of a second-order fit to the gain up to 3 f_c, low / high range (q_low, q_high); the high range's response is not second order, so its figure depends on the fit's span | 0.66 to 0.76 | 0.719 / 0.712 | 0.709 / 0.670 | 0.726 / 0.757 |
| Model against transistors, −3 dB frequency at the found code, low / high range (model_agreement; model) | ≤ 4 % | +0.06 / +0.91 | +0.12 / +0.90 | −0.24 / +0.99 |
| Dynamic range, 300 mVpp full scale over the noise, low range (dynamic_range, stretch; model with the core's transistor noise) | ≥ 60 dB | 57.1 * | 57.4 * | 57.2 * |
| The model's Gm at code 63 over code 0, from the relation fitted to the extracted core (model_tune_ratio; model) | ≥ 2.5 | 3.10 | 3.80 | 2.61 |

The tuning loop's rows are the project's own, judged in automatic mode by the loop, main_auto, master and power_auto benches: the loop bench runs the transistor master, tune DAC and bias around the extracted core, with tune_logic.sv in Icarus through d_cosim, and main_auto the whole filter with its master and logic in one transient from a warm start at codes 16 and 32. Same run, commit ebb8c79; main_auto warm-starts from a stored code, the code nearest where the master alone at the corner meets its target (16 / 32 at tt, 14 / 26 at slow, 14 / 32 at fast).

| Row (project's) | Limit | tt | slow | fast |
|---|---|---|---|---|
| Low range −3 dB error from 2.0 MHz at the code the loop holds (loop_cutoff_low) | ≤ 3 % | 0.86 (code 16) | 2.30 (code 14) | 1.07 (code 14) |
| High range −3 dB error from 10 MHz at the code the loop holds (loop_cutoff_high) | ≤ 3 % | 0.38 (code 32) | 5.72 (code 26) * | 0.80 (code 32) |
| The loop locks in both ranges (loop_locks), lock time low / high | 1 | 1 (641 / 659 µs) | 1 (639 / 501 µs) | 1 (469 / 487 µs) |
| Rejection of 5 f_c against f_c/10 in automatic mode, stored codes, master running (function_auto) | ≥ 25 dB | 28.89 | 28.83 | 29.10 |
| The master's largest line at the output, against the pass tone (main_auto; no row) | | −72.6 dBc | −73.8 dBc | −77.4 dBc |
| The master oscillates at both thresholds, code 16 (master_oscillates) | 1 | 1 | 1 | 1 |
| Supply power, automatic mode, high range, master running (power_auto) | ≤ 4 mW | 2.70 (code 32) | — (set at tt only) | — (set at tt only) |

The tune codes are the ones the cutoff search found. Since ebb8c79 the hd3 and model benches bound the tone's time step by the record's own spacing, 4.88 ns, where it was 2 ns: HD3 moved by 0.0003 dB (−48.8748 against −48.8745 dBc at tt) and the hd3 bench took 125 to 148 s a corner in CI of ebb8c79 against 331 to 425 s in CI of a1b3534; the crossings' HD3 in doc/crossings.md ran with the 2 ns bound. q_high spans 0.087 of its 0.10 window over the corners and the crossings, mostly with temperature; the design notes give how the drawn core moved it and how the capacitors were recentred. Noise and offset broken down by part, which ran on the schematic, and the attempts that led here are in doc/design_notes.md; the runs outside CI (the crossings of the specification's ranges, the loop's long records, the master's mismatch by part, headroom, and the 300-sample and slow-corner offset runs of the schematic) are in doc/runs.md, doc/crossings.md and doc/loop_records.md.

## Layout

![gm_core as drawn](doc/gm_core_layout.png)

gm_core covers 18,707 µm² (signoff's area figure; the routed area with its port margin is 144.6 × 139.3 µm) and carries 1,069 fF of extracted wiring capacitance (`signoff run signoff/gm_core.toml`, commit 2887567, SIGNOFF PASS: DRC clean in the kit's KLayout deck and in Magic's full rules, LVS matched). The input pair is in common centroid, a b b a over b a a b, each of its eight units in its own n-well tied to its source; the mirrors' masters and slaves share one 8 µm finger. The picture is drawn by `make plots` from the GDS that `make layout` writes.

## Model

model/gm.va is one transconductor in Verilog-A: Gm(I_T) from the unbalanced-mirror relation with the EKV transconductance shape, the cubic term a3/a1, the parasitic zero and two poles, the input and output admittances and the input-referred noise. The model bench fits every parameter to simulations of the extracted gm_core at the corner and at the code each range's search finds, then runs the filter with the model in place of the four cores. The long two-tone record runs on the model only (`make twotone`: IM3 −45.6 dBc for two 143 mVpp tones at 0.9 and 1.1 MHz, tt, commit 3ce68da). The equations, the fitted parameters and the model's limits are in the datasheet.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | input | differential input, common mode at vcm, 300 mVpp differential full scale |
| voutp, voutn | output | low-pass output, common mode at vcm, 0.2 pF load per side |
| vcm | output | common-mode reference for the driving stage, 0.65 V at 1.8 V, high impedance |
| range | input | static; low selects 2 MHz, high selects 10 MHz |
| code5 to code0 | input | static binary tune code; 0 is the lowest Gm. In manual mode it sets the code; in automatic mode a nonzero value at the release of rst_n is the loop's warm start, and 0 a cold search from code 32 |
| clk | input | reference clock for the tuning loop, 16 MHz ±100 ppm |
| auto | input | static; low: manual mode; high: automatic mode |
| rst_n | input | the tuning loop's reset, active low; on its release in automatic mode the loop searches, then tracks |
| trim3 to trim0 | input | static; moves the loop's target by about 0.5% of f_c a step, set once at test; 8 is no move |
| locked | output | high once the loop's search has ended and while the measured period stays within the hold band; low in manual mode |
| iref | input | 10 µA reference current, sunk into the bias block |
| vdd, vss | supply | 1.71 V to 1.89 V |

## Modes

| Mode | auto | Code | Master | locked |
|---|---|---|---|---|
| manual | low | code5 to code0 | off: tails and comparators starved, outputs held at vcm | low |
| automatic | high | set by the tuning loop: after rst_n's release a search from 32 (code pins 0) or a walk from the code pins, then tracking | running, timed against clk | high while the measured period is within the hold band |

The specification's rows are judged in manual mode, at the code each bench's search finds. The loop's own rows (loop_cutoff_low, loop_cutoff_high, loop_locks, master_oscillates, power_auto) are the project's.

## Use

The project needs a machine with ngspice 45 (with d_cosim), OpenVAF, Magic, Icarus Verilog 13, Yosys with read_slang, the SKY130 kit under `PDK_ROOT` (sky130A), Python 3 with venv, make, and the `signoff` sign-off tool on the path; the set-up installs the Python packages, KLayout's module among them, into build/venv. Two commands do all the set-up on a fresh machine:

```
make          # sets up, draws gm_core, compiles the model, then runs the filter at typical, three benches side by side: the tune-code search, the two-tone rejection and the model's agreement
make test     # sets up, draws gm_core, compiles the model and the logic, then runs `signoff run` on every configuration in signoff/ with pytest (the tune logic's Icarus bench among them) beside it; the other configurations' output and pytest's are printed after the filter's
```

`.ci/run` installs what it needs and calls `make test`, then prints `signoff/pending`. `make layout` draws gm_core into build/gds/gm_core.gds, `make model` compiles the Verilog-A model into build/osdi/sabrel_gm.osdi, and `make rtl` compiles tune_logic.sv for Icarus into build/rtl/tune_logic.vvp. Other targets, run outside CI: `make headroom` prints every device's V_DS less its V_DSsat at the slow corner; `make offset300` runs the offset bench over 300 mismatch samples and `make offset_slow` over 30 at the slow corner; `make offset_shares` prints each matched device's share of the output offset; `make loop_targets` prints the tuning loop's targets and trim steps from the tt design; `make loop_temps` and `make loop_mismatch` apply the logic's decision rule to static sweeps of the filter and the master over temperature and over 30 mismatch samples and write doc/loop_records.md (`make loop_mismatch` takes about 24 CPU-hours); `make crossings` runs every transistor bench but the offset bench's mismatch samples (main, main_auto, cutoff, hd3, noise, cmfb, tune, startup, cm_static, headroom, power, power_auto, master and loop) at the crossings of the specification's ranges and writes doc/crossings.md; `make devices` compares the candidate mirror devices and writes doc/mirror_devices.md; `make gmid` sweeps the gm/ID tables and `make plots` draws them and the layout picture; `make twotone` runs the long two-tone record on the model, and `make datasheet` runs the model bench at the three corners and draws the datasheet's curves.

## Layout of the tree

| Path | Content |
|---|---|
| layout/ | the script that draws gm_core (gm_core.py: floorplan, fingers and ports) and its drawing library (drawing.py: device generation, placement, terminal landing and routing) |
| model/ | the Verilog-A transconductor (gm.va) |
| cells/ | one subcircuit a file: gm, cmfb, gm_core, tune_dac, bias, cap_bank, trim, the tuning loop's master tune_master and the top level sabrel (with the logic's bridges and its Icarus instance); tune_dac.sp and bias.sp are written by the scripts beside them |
| rtl/ | the tuning loop's logic in SystemVerilog (tune_logic.sv), its d_cosim wrapper and its Icarus benches in rtl/tb/ |
| benches/ | the testbenches, plain ngspice decks and Python command benches |
| sabrel/ | the measurement code (coherent FFT, cutoff, Q fit, noise integration, offset, the loop's periods), the model's fits, the loop's decision rule and the bench plumbing |
| signoff/ | the sign-off configurations (sabrel, the whole filter; gm_core, the drawn core alone), the locked limits and the pending list |
| sweeps/, doc/gmid/ | the gm/ID sweep, the mirror-device comparison, the crossings runner, the loop's long records, the HD3 benches outside CI (sweeps/hd3.toml), the manual code over the supply (sweeps/supply.toml), the main_auto control and the datasheet's plots, with the tables and pictures they write |
| doc/ | the datasheet with its curves, design notes, the review table, the runs outside CI, the crossings, the device comparison and the layout picture |
| tests/ | pytest cases, their inputs in tests/cases/, planted faults in tests/faults/ |
