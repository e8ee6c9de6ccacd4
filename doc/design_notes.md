# Design notes

These notes keep the operating point of each cut, the attempts at the noise and offset rows with what bound each, the noise and offset shares set against the plan's budgets, the drawn core and what its extraction changed, where the plan was wrong, and each design failure met on the way with its cause and fix. Every figure names the run that made it. Up to commit 69a2b10 every run is on schematic netlists; from commit 96926a0 the filter's benches simulate gm_core extracted from its layout and the other blocks as schematics, and a figure from those runs says so. From commit 3ce68da the Verilog-A model exists, and a figure from it is marked as the model's. "Scratch copy" means a copy of the project with one change, run with the project's own benches (`signoff sim signoff/sabrel.toml BENCH --corner C --out ...`); "scratch core deck" means a deck outside the project of one transconductor with ideal tune currents, used in the first two attempts only. Unless a row says otherwise, the second cut's figures in the next two sections come from single-bench runs of `signoff sim signoff/sabrel.toml BENCH --corner C` on commit 69a2b10, one run folder a bench and corner, schematic netlists.

## Operating point of the second cut

| Quantity | Plan (Sabrel architecture, "Noise and offset") | First cut | Second cut | Source |
|---|---|---|---|---|
| Input pair | at least 80 µm² a device | pfet_01v8_lvt 20/1 | pfet_01v8_lvt 200/1, g_m 438 µS at 30 µA | offset_shares bench, tt |
| I_B per side | raised to I_B/r with r below 1 | 10.6 µA | 30 µA (tails pfet_01v8 48/4) | |
| R_S | lowered by r | 15 kΩ | 2.46 kΩ (res_high_po_0p69, l = 4.1) | |
| R_eff = R_S + 1/g_m1, I_B·R_eff | about 15 kΩ, 0.15 V | about 22 kΩ, 0.23 V | 4.74 kΩ, 0.142 V | offset_shares bench, tt |
| Masters | g_m/I_D 15 to 16, area up to the pole | nfet_01v8 4/0.5 | nfet_01v8_lvt 48/2.45, g_m/I_D 14.8 | offset_shares bench, tt |
| Slaves, r | r below 1 | nfet_01v8 4/0.5, r = 1 | nfet_01v8_lvt 16/2.45, r = 1/3 | |
| k = (g_m/I_D)·I_B·R_eff | near 2.4 | about 3.7 | 2.1 | |
| R_T, I_T(63) | R_T and I_T unchanged | 10 kΩ, 25.2 µA | 5.1 kΩ (res_high_po_1p41, l = 21), 37 µA (63 units of 0.588 µA) | |
| Tune source, sink | segmented by the upper code bits | pfet_01v8_lvt 8/2, nfet_01v8 8/4 | pfet_01v8_lvt 12/8 and nfet_01v8_lvt 8/4, not segmented (see the departures) | |
| Cross mirror | share bounded by its pole | pfet_01v8 40/0.5 | pfet_01v8 75/0.8 with pfet_01v8_lvt 30/1 cascodes | |
| CMFB injection | one small device split by matched resistors | push-pull into xp and xn | one sink (nfet_01v8 2/0.5) and one source (pfet_01v8_lvt 4/0.5), each split into xp and xn by two res_high_po_0p69 of 19.8 kΩ | |
| Gm at code 0, 20, 63, one core (half the differential output current per differential volt, as the tune bench reads it) | | 45.2 µS at code 0 | 58.0, 103.8, 188.0 µS | core bench, tt, circuit of 69a2b10; the tune bench gives the same 58.0 and 188.0 |
| Excess phase a core at 10 MHz, code 0, 20, 63 | constant over code and corner | 3.6° at code 0 | 24.1°, 22.5°, 22.0° | core bench, tt |
| Banks | | fixed 0.69 pF, switched 3.11 pF | fixed 0.51 pF, switched 4.36 pF; fixed 0.30 pF with the drawn core (F28) | |
| Node-B trim | | 0.61 pF | its own cell, trim: 2.07 pF in both ranges and 1.29 pF switched in for the high range (F19, F21); 1.45 pF with the drawn core (F28) | |
| Node-A common-mode capacitors | | none | 0.46 pF from each side of node A to vss | |
| Supply power, high range, code 63 | bounds I_B | 3.88 mW | 3.23 mW | power bench, tt |

## Choice of the mirror device

`make devices` (sweeps/mirror_devices.py, results in doc/mirror_devices.md) swept one device at the same current and g_m/I_D. Per unit of gate capacitance nfet_01v8_lvt has 2.6 to 3.4 times less gate-referred flicker noise at 1 kHz than nfet_01v8 of the same length, and nfet_01v8 has 1.3 to 1.6 times less V_th mismatch (the kit's coefficients are 3.356 and 5.456 mV·µm). At a 50 MHz pole proxy and 10 µA, nfet_01v8 2.3 µm long gives 19 µVrms of gate-referred flicker and 0.63 mV of σV_th; nfet_01v8_lvt 2.1 µm long gives 3.7 µVrms and 1.0 mV. Flicker was 83% of the first cut's noise power, and the first two attempts below were still bound by nfet_01v8 flicker, so the mirrors are nfet_01v8_lvt, and the mismatch they cost is bought back with area up to the high range's Q spread.

## The drawn core

gm_core, one transconductor with its common-mode feedback, is drawn by `make layout`: layout/gm_core.py holds the floorplan, the finger counts and the port places, and layout/drawing.py does the work. Magic's device generators draw each device as one cell a unit, with its own guard ring. The script places the units in rows and columns, lands every terminal on metal 2 through a via stack, and routes the 41 nets on a 0.8 µm grid of 0.4 µm wires over metal 2 (horizontal), metal 3 (vertical) and metal 4 (horizontal). Nets are read from cells/gm.sp, cells/cmfb.sp and cells/gm_core.sp, so the layout follows the schematic. The GDS (build/gds/gm_core.gds) is not committed; doc/gm_core_layout.png is drawn from it by `make plots`.

| Region | Units |
|---|---|
| bottom row | the slaves and slave cascodes of both mirrors, side 2 mirrored about the centre |
| second row | the tune sources, sinks, master cascodes and masters; the masters are six fingers of 8 µm and the slaves two, so the drawn ratio is exactly the finger count |
| middle | the input pair in common centroid: four units of 4 × 12.5/1 a device, a b b a over b a a b, each unit in its own n-well and guard ring tied to its source; R_T and R_S of each side beside it |
| fourth row | the cross mirrors (six fingers of 12.5/0.8) and their cascodes |
| top row | the tails |
| right column | the CMFB's mirrors, its split resistors, error pair, tail and source |
| top strip | the two 2 MΩ sense resistors as 60-segment serpentines (33.42 µm, extracted as 2008.7 µm against 2010), the three sense capacitors between them |

The ports are labelled metal-3 pads: supplies, biases and inputs on the left edge, outputs, sense inputs and vcm on the right. `signoff run signoff/gm_core.toml` on commit 2887567 ends SIGNOFF PASS: zero errors in the kit's KLayout deck and in Magic's full rules, LVS matched, 18,707 µm² (signoff's area figure; the routed area with its port margin is 144.6 × 139.3 µm), 1,069 fF of extracted wiring capacitance, and tune_ratio 3.10 tt, 3.80 slow and 2.61 fast on the extracted core with the schematic bias, tune DAC and bank as the bench's fixture. The planted fault that wires one input-pair finger to the other drain fails LVS there. Antenna and density rules are not run by that configuration.

Extracted capacitance on the nets that set the high range's Q, one core, sum of the extracted capacitors on each net (`signoff extract signoff/gm_core.toml`, commit 2887567), in fF:

| outp / outn | sensep / sensen | inp / inn | a1 / a2 (masters) | g1 / g2 (slave gates) | xp / xn (cross-mirror inputs) | s1 / s2 (pair sources, with the pair's n-wells) |
|---|---|---|---|---|---|---|
| 40.3 / 34.6 | 19.7 / 14.0 | 51.0 / 54.1 | 67.4 / 70.8 | 25.0 / 30.0 | 54.8 / 55.9 | 110.4 / 109.6 |

### The drawn core and the high range's Q

Every filter bench now simulates the extracted core, so its wiring counts twice: node A carries the outputs and sense inputs of three cores and the inputs of two, and the internal nodes add to each core's excess phase. The first extraction (cutoff bench in `signoff run signoff/sabrel.toml` on the work tree before commit 96926a0, passives in a separate block) raised q_high from the schematic's 0.684 to 0.745 to 0.747 slow, 0.789 tt and 0.833 fast (F27). Removing the extracted capacitors of one group of nets at a time (scratch copy given the extracted netlist by the netlist key, cutoff bench, fast) showed where it came from: all wiring removed 0.731; outputs −0.030, sense inputs −0.016, inputs −0.026, internal nodes −0.051, of which the master nodes a −0.019, the slave gates g −0.020, the cross-mirror inputs −0.002 and the pair sources and master cascodes −0.008. The floorplan was then compacted, with R_T and R_S beside the pair and the tune sources beside the masters (q_high 0.774 tt, 0.814 fast), and Q recentred by the capacitors (F28):

| Bank fixed part | High-range trim | q_high fast | q_high slow, hot crossing | f_c at code 63, slow, hot | Kept |
|---|---|---|---|---|---|
| 0.51 pF (15.8 µm) | 1.29 pF (25.2 µm) | 0.814 | 0.815 | 10.71 MHz | no: Q high |
| 0.51 pF | 1.64 pF (28.5 µm) | 0.771 | 0.752 | 9.51 MHz | no: f_c below 10 MHz at code 63 |
| 0.30 pF (12 µm) | 1.29 pF | 0.777 | 0.769 | 12.46 MHz | no: Q high |
| 0.30 pF | 1.64 pF | 0.732 | 0.723 | 10.78 MHz | no: 0.646 at slow |
| 0.30 pF | 1.45 pF (26.75 µm) | 0.755 | 0.741 | 11.67 MHz | yes |

The trials ran in scratch copies on the compacted floorplan (cutoff bench at fast and at the slow, hot crossing), the first four on its first version with the tune sources in the top row, the last on commit 96926a0. With the kept values and the final layout (commit 2887567) q_high is 0.670 slow, 0.712 tt and 0.757 fast, and 0.671 to 0.756 at the crossings. The spread, 0.087 over a window of 0.10, is set by the temperature (about 0.67 at −40 C, 0.71 at 27 C, 0.75 at 85 C, as g_m/I_D falls when hot), with a smaller part from the code in use; the drawn core's wiring widened it from the schematic's 0.084 at the crossings. A master-slave Q loop, the later work, is what removes it.

## The model

model/gm.va is one transconductor in Verilog-A (OpenVAF, loaded into ngspice with `pre_osdi`). Gm follows the unbalanced-mirror relation of the reference paper (Bonteanu, "On the Use of Controlled Gain Current Mirrors in the Implementation of Tuneable Transconductors", sections 2 and 3): the slave's gate sits V_T = R_T·I_T above the master's, and a_i is the ratio of the two devices' g_m. The paper takes g_m from the square law, which gives its equation (8), a_i = 1 + R_T·sqrt(K/I_B)·I_T, linear in I_T. The mirrors here sit in moderate inversion, so the model takes g_m from the EKV shape F(x) = ln(1 + e^x)/(1 + e^−x), which is that same line in strong inversion, and divides by (1 + θ·V_T) for the slave's fall of gain at high current:

    Gm(V_T) = gm0 · F(x_m + V_T/(2 n U_T)) / F(x_m) / (1 + θ·V_T),   V_T = vt_step · code

A cubic, v_id + (a3/a1)·v_id³, comes before the parasitic response (1 + c1·s)/(1 + b1·s + b2·s²), the paper's equation (15) with its zero and two poles, fitted rather than computed from C_G and C_C. The differential input and output admittances, an input-referred noise of s_white + k_flicker/f, and a common-mode hold at vcm (the CMFB's effect) complete it.

The model bench fits every parameter at the corner it runs at. The relation comes from Gm at 1 kHz and the mean R_T drop of the two mirrors at 22 codes of one extracted gm_core; the response, the cubic (DC transfer over ±150 mV, the full scale), the admittances (at the range's cutoff) and the noise (1 kHz to 2 MHz, input-referred) come from the same core at the code each range's search finds. The filter is then simulated with the model in place of the four cores, the kit's banks, trim, bias and DAC staying as they are, and its −3 dB frequency is set against the transistors' at that code. Model bench on commit 3ce68da (`make datasheet`, which runs `signoff sim signoff/sabrel.toml model` at each corner):

| Figure | tt | slow | fast |
|---|---|---|---|
| Codes found, low / high | 16 / 32 | 15 / 28 | 14 / 32 |
| f_c, extracted core, low / high (MHz) | 1.9828 / 10.038 | 2.0173 / 10.073 | 1.9796 / 10.083 |
| f_c, model, low / high (MHz) | 1.9839 / 10.129 | 2.0197 / 10.164 | 1.9740 / 10.180 |
| Model against transistors, low / high (model_agreement, at most 4%) | +0.06 / +0.91 % | +0.12 / +0.90 % | −0.28 / +0.96 % |
| Largest misfit of the relation over 22 codes | 0.42 % | 0.52 % | 0.45 % |
| Relation against the core's Gm at the high range's code | +0.29 % | +0.35 % | +0.31 % |
| Largest misfit of the parasitic response to 30 MHz, low / high code | 0.13 / 0.10 % | 0.08 / 0.06 % | 0.18 / 0.14 % |
| Model noise, 1 kHz to 2 MHz, low range (µVrms; noise bench on the transistors in brackets, 2887567) | 147.2 (148.5) | 142.8 (143.8) | 146.4 (147.9) |
| Model HD3 at 300 mVpp, 200 kHz (dBc; hd3 bench on the transistors in brackets, 2887567) | −50.1 (−48.9) | −50.9 (−49.3) | −51.8 (−50.2) |
| Dynamic range, 300 mVpp over the model's noise (dynamic_range, stretch, at least 60 dB) | 57.1 dB | 57.4 dB | 57.2 dB |

The high range's model sits 0.9% high at every corner, of which the relation's misfit at that code is about 0.3%; the rest was not traced. The model's HD3 is 1.2 to 1.6 dB lower than the transistors', since the cubic is fitted to one core's DC transfer and leaves out the higher terms and the dynamic part of the distortion. The noise fit's largest point misfit is 10 to 14%, because the core's spectrum is not exactly white plus 1/f, but the integrated noise lands within 1.5 µVrms of the transistors'.

The long two-tone record runs on the model only (`make twotone`, commit 3ce68da, tt, low range, code 16): two tones of 143 mVpp at 0.9 and 1.1 MHz, 40 periods of the 100 kHz grid, give IM3 of −45.6 dBc, the product at 1.3 MHz being the larger.

### Dynamic range

The stretch row is 57.1 dB at tt and is not met. It is the 300 mVpp full scale of the port table (106 mVrms) over the model's noise, so 60 dB needs the noise at 106 µVrms, half its power. The noise by part (noise bench, "Noise by part, against the plan") has no part that dominates: R_T is 25% of the power at tt, the masters 18%, and the rest is spread over the slaves, tune devices and cross mirrors. Halving the power of every part at the same cutoff means doubling the capacitors and every Gm with them, and so the current: about 6.6 mW against the power row's 4 mW. The row stays printed as unmet, listed in signoff/pending. A larger full scale is the other lever, and HD3 has 8.9 dB of margin to its −40 dBc limit at 300 mVpp, but the full scale is the port table's.

### The planted R_T fault

tests/faults/rt_half.patch draws the R_T of mirror 1 at half its length. It is caught by three entries, each rebuilding the drawn core from the patched schematic. The core's Gm(63)/Gm(0) falls from 3.10 to 2.67 at tt (the fitted relation, model bench) and from 2.61 to 2.29 at fast (tune deck), so tune_ratio and the model's own model_tune_ratio fail at fast (tune deck and model_gm bench in a scratch copy of the work tree before commit 3ce68da with the patch applied and the layout rebuilt, fast). `.ci/run` on commit b5d54b1 planted the three entries and caught each: tune_ratio and model_tune_ratio 2.29 at fast, model_agreement 14.6 to 68.1% over the three corners. model_agreement fails at tt by far more: the filter's search needs code 53 for 2 MHz and reaches only 7.72 MHz at code 63 in the high range, while the model at those codes gives 3.13 and 12.99 MHz (58% and 68%; model bench in the scratch copy, tt). With the two mirrors' gains unequal, the two sides' slave currents no longer balance at DC. One core with its outputs held at vcm does not show it, but in the filter the integrators' DC gain turns it into an output offset: an operating point of the faulted filter (scratch copy, tt, low range) gives 205 mV between the outputs at code 16 and 1.71 V, the outputs at the rails, at code 53, against 0 mV unfaulted. The model has no offset, so it does not follow.

## The tuning loop

In automatic mode a master made of one drawn gm_core sets the code that the filter shares. The core's inputs sit on a chopper of transmission gates between two taps of a res_high_po string, V_R = 50 mV apart about vcm, and it integrates onto 4.7 pF of MIM capacitance. Two comparators watch its differential output against ±β·V_R (β1 = 1, β2 = 3, from the same string), and an SR latch reverses the chopper at each threshold. The period is T = 4·β·V_R·C_M/Gm + 4·t_d, so the difference of the two periods holds no comparator delay to first order. tune_logic counts clk over K periods at each threshold and compares the difference with the range's target. The master takes the filter's own bias lines and tune lines, so it tracks their mismatch, and in manual mode its tail, tune source and comparators are starved and its nodes held at vcm. The sizes and their reasons stand beside the devices in cells/tune_master.sp.

### The master

| Corner | Period at β1 | Period at β2 | Difference |
|---|---|---|---|
| tt | 275.29 ns | 681.77 ns | 406.48 ns |
| slow | 266.00 ns | 643.01 ns | 377.01 ns |
| fast | 265.92 ns | 652.93 ns | 387.01 ns |

The table is the master bench at code 16 (`signoff sim signoff/sabrel.toml master --corner C`, schematic master around the extracted core, the work tree of the commit that adds the loop). An operating-point probe of the first master at tt (scratch deck, not repeated after F37, which changed no bias current) found 518 µA from the supply at code 63 with the master on (0.93 mW, where the plan put 0.8 mW), 3.7 nA with it off, the taps 49.9, 50.0 and 49.6 mV apart with the string's middle 3 mV below vcm, 10.6 µA in a comparator branch and the output common mode 5 to 7.5 mV above vcm.

The loop's transients run with a 5 ns step bound. At tt, code 16, the first master's difference read 401.5, 400.5 and 400.0 ns at bounds of 1, 2 and 5 ns, while a 10 ns bound gave wrong periods (177.9 and 593.6 ns against 201.1 and 601.1), so 5 ns is kept: within 0.4% of the 1 ns figure in a third of the time. The master alone costs about 1.3 s of CPU a microsecond of loop time.

### The logic

rtl/tune_logic.sv synchronises osc, rst_n's release, the code pins and the trim to clk. After the release it waits 20 µs, then searches from code 32, five bits on an eighth of the count and the last bit on the full count, and walks from the last code towards the target while the next code is nearer (equal errors keep the lower code). With the difference monotonic in the code this leaves the nearer of the two codes about the target (design review E1). A warm start walks from the code pins instead. Tracking measures a neighbour only once the count has moved towards it by more than HYST = 3 counts since the last decision, and moves there only if that neighbour is nearer by more than HYST, so two codes that straddle the target never alternate (design review E2). locked rises when the walk ends within the hold band of ±3% of the target and falls when a measurement leaves it, and a measurement with no osc edge for 256 µs restarts the loop. The Icarus bench rtl/tb/tune_logic_tb.sv (45 checks, run by pytest) covers the search against a table of codes, ties, the warm start, tracking after steps of Gm without dither, the trim, range changes, a stopped master and the mode mux. Yosys reads it with read_slang and infers no latch. Its sign-off is still to come (signoff/pending).

### Targets

The targets are fixed once from the tt design by the loop_targets bench (`make loop_targets`): the master alone at codes 13 to 19 and 28 to 36, 32 periods at each threshold on the loop's 5 ns bound, and the filter's cutoff at the same codes. The difference falls 2.31% a code in the low range and 1.68% in the high range, where f_c rises 2.65% and 2.63%, and it fits an exponential in the code within 0.75%. At the code where the filter meets its cutoff (16.34 low, 31.86 high) the count K·(T2 − T1)·f_clk is 1032.8 with K = 160 and 1063.5 with K = 224, so N_LOW = 1033 and N_HIGH = 1064. A trim step of 0.5% of f_c is 4.6 counts low and 3.5 high, so TRIM_STEP is 5 and 3. The loop bench's own reading at tt, the count interpolated at the filter's fractional code, was 1030.6 and 1065.7 with targets of 1032 and 1066 (`signoff sim signoff/sabrel.toml loop --corner tt`, the same circuit), within 0.2% of the bench's.

In the high range a count error of 1% moves f_c by about 1.6%, because the filter's cutoff rises faster with the code than the master's Gm/C_M does. This is the code dependence that design review E4 found with an ideal master.

### The loop bench and its error terms

The loop bench runs the bias, tune DAC and master as transistors, with the filter's own load on each shared line as a capacitor (the whole filter's admittance at 100 kHz less that of the bias, DAC and master: vbp 9.81 pF, vtp 4.72, vtn 1.55, vcp 0.81, vcns 0.51, vcn 0.14 and vcm 0.016 pF at tt), and tune_logic.sv in Icarus through d_cosim. The clock is a 16 MHz sine that the logic's input bridge squares. From rst_n's release it runs to lock, then sweeps the filter at the held code and its neighbours. The terms it prints, with targets 1032 and 1066 (`signoff sim signoff/sabrel.toml loop --corner C` at each corner, schematic blocks around the extracted core, the circuit of the commit that adds the loop):

| Term | Plan's budget | tt | slow | fast |
|---|---|---|---|---|
| low range: code held | | 16 | 14 | 15 |
| low range: master against filter | −1.2 to +1.0% (ideal master) | −0.14% | −1.95% | +0.29% |
| low range: quantization | ±1.2% tt, ±1.5% slow | −0.73% | −0.35% | +0.97% |
| low range: loop_cutoff_low | 3% | 0.86% | 2.30% | 1.26% |
| high range: code held | | 32 | 26 | 32 |
| high range: master against filter | −4.8 to +4.4% (ideal master) | −0.07% | −5.28% | +1.22% |
| high range: quantization | | +0.45% | −0.43% | −0.42% |
| high range: loop_cutoff_high | 3% | 0.38% | 5.72% | 0.80% |
| count resolution | 0.2% | 0.19% | 0.19% | 0.19% |
| lock time, low / high | about 0.5 ms | 462 / 510 µs | 472 / 501 µs | 469 / 487 µs |
| CPU time, low / high | | 395 / 467 s | 415 / 467 s | 408 / 465 s |

With the targets rounded to 1033 and 1064, `.ci/run` of befcee5 gives the same held codes but at fast in the low range, which holds 14 (1.07%: master +0.15%, quantization −1.21%) where 1032 held 15; low range −0.30 and −0.56% at tt, −2.16 and −0.14% at slow; high range +0.15 and +0.23% at tt, −5.00 and −0.71% at slow (5.72%), +1.39 and −0.58% at fast; lock 641 / 659, 639 / 501 and 469 / 487 µs, the tt search in the low range ending on 15 and walking 15, 16, 17 on full counts; CPU 557 / 607, 546 / 494 and 444 / 495 s under CI's load. The master term is the cutoff at the fractional code where the master's count meets its target, and quantization is the rest of the held code's error. The master's offset, its cubic term and the mismatch are not split by this bench: it runs without mismatch, and its master term holds the offset and compression together with the master's systematic error.

Where the plan was wrong. The slow corner's master term in the low range, −1.95%, lies outside the ideal master's −1.2 to +1.0%, so the master as built adds about −1% there, a term the plan did not budget, and the cause is not yet split (the comparators' delay on an integrator of finite DC gain is the first candidate, since the difference cancels the delay exactly only for an ideal integrator). The quantization terms are smaller than the plan's half steps because each is one draw of where the target falls between codes. The master draws 0.93 mW at code 63, not 0.8 mW. The high range misses at slow, as the plan expected from the cores' excess phase, and stands in signoff/pending with its figure (attempt 1 of 3 for loop_cutoff_high).

power_auto, the supply power in automatic mode in the high range with the master running at code 32, is 2.70 mW at tt (`signoff sim signoff/sabrel.toml power_auto --corner tt`, same circuit).

### The whole filter in automatic mode

The main_auto bench runs the top cell, the filter with its master and tune_logic.sv in Icarus, in one transient from a warm start at a stored code, the code the loop would keep at its lock at the corner: the code nearest where the master alone at the corner meets its target at trim 8, from two codes three apart at 64 periods a threshold (F42). Until c0509e1 the warm start was the codes the loop holds at tt (16 low, 32 high), which left the filter ten codes from its own at the fast, cold crossing, where the records, which end before the logic's first decision, read 23.28 dB (`make crossings` on ab532a5). The bench runs with the main bench's two tones (f_c/10 and 5 f_c, 37.5 mV peak a side) and the main bench's record (two periods of the pass tone on 4096 points, read on exact bins). The logic waits 20 µs after the reset's release, then measures the master at the warm code: K periods at the first threshold, the switch, K periods at the second, then its first decision. In the low range the transient runs past the threshold switch and three records are read, one ending at the switch, one centred on it and one starting at it; in the high range one record lies early in the measurement, at the first threshold, because records around its switch took 536 s of CPU at tt. The switch is placed from the master's frequency at the warm code, simulated first on the tune part alone at the corner (F41); since 63687e3 that frequency is taken from the stored code's search where it measured the warm code, the same deck's periods over the same windows, and the tune part is run again only for a code between the two measured (F43). Neither range reaches the logic's first decision, about 175 µs after the release, which would cost 800 to 1100 s of CPU a range (4.5 to 5.5 s a microsecond outside the records); at a warm code that decision measures a neighbour first in any case. A code move, an unexpected threshold change, a stopped master, a step above the records' bound or a record that drifts by more than 0.1 dB fails the bench rather than giving a figure.

The main bench's bound of 40 steps a period of the stop tone holds only inside the records, through a Verilog-A device whose $bound_step tightens the step there (benches/step_bound.va); outside them the loop's 5 ns bound holds, the stop tone starts 2 µs before the first record, and the bench runs on KLU, about 1.25 times faster than the default solver here. Every step inside the records is checked against the bound. With the master off (sweeps/main_auto_control.toml, manual mode) the same deck gives 28.8952 and 36.7908 dB, the main bench's figures to four decimals.

function_auto, the lowest rejection of a range's records, was 28.89, 27.78 and 28.34 dB at tt, slow and fast with the warm start at tt's codes, set by the low range, and the rejection moved by 0.002 dB across the threshold switch (`signoff sim signoff/sabrel.toml main_auto --corner C`, the circuit of fd45ef7). With the stored code it is 28.89, 28.83 and 29.10 dB (codes 16 / 32, 14 / 26 and 14 / 32; `.ci/run` of ebb8c79), the main bench's 28.90, 28.30 and 29.10 within 0.53 dB, and at the crossings 28.97, 28.46, 28.52 and 28.56 dB at the slow, hot, the fast, 1.71 V and the two typical ones (codes 27 / 52, 16 / 33, 22 / 38 and 11 / 25, on c0509e1) and 28.45 dB at the fast, cold one (codes 6 / 16, on b769749, whose 32-period search found the rule's codes of `make loop_temps` there; doc/crossings.md). The 32-period search had found 15 / 33, 21 / 38 and 10 / 25 at the three crossings where the two differ by a code, with 28.83, 28.92 and 29.01 dB. The stored code's search costs 150 to 300 s of CPU a range in CI. The master's largest line at the output is the stop tone mixed with its second harmonic, f_stop − 2f0, in the passband at −72.6, −72.5 and −77.0 dBc against the pass tone at the tt code (low range, first threshold; −72.6, −73.8 and −77.4 dBc at the stored codes in CI of ebb8c79), and −87 to −92 dBc in the high range; the master's own harmonics are at −92 to −106 dBc over a floor of −116 to −131 dBc. The line follows the master's frequency across the corners (2.5363 MHz at slow against 2.5333 predicted, 2.5064 at fast against 2.5074) and falls to −94 to −106 dBc at the same frequency in the record at the second threshold, and with the master off it reads −136.5 dBc there. Whether part of it is numerical, tied to the master's switching, would need a run with a halved step bound, which was not made.

### The long records

`make loop_temps` and `make loop_mismatch` (sweeps/loop_records.py with sweeps/loop_records.toml) apply the logic's decision rule (sabrel/loop_rule.py, checked against the RTL by pytest) to static sweeps: at each condition one ngspice session sweeps the filter's cutoff at all 64 codes in both ranges, and the master alone runs at fixed codes about the rule's pick, in sessions of a few codes, until the pick and both its neighbours are measured (the short counts of unmeasured codes are bounded by the measured ones, since D falls with the code). D = K·(T2 − T1)·16 MHz with T1 and T2 the means of 64 periods at each threshold on the loop's 5 ns bound: with 16 periods the first tt run read D to ±3.7 and ±5.1 counts, more than a trim step, so 64 are taken (1.8 and 2.6 counts, about 0.2% and 0.4% of f_c). Each session prints the threshold shift (delvto) of all 359 kit transistors of the tune part, the master's core among them, and of the filter's first core, and the filter's deck, every master session and a sample's three temperatures must read them alike: signoff's header sets the seed and the temperature, and the bench changes only the temperature, so equal delvto shows one draw. The master's core is the tune part's, the first kit instance in both decks, and the four filter cores are drawn on their own, as four devices on a chip are (the rms delvto difference of the master's core against the first filter core is 4.0 and 4.7 mV in the samples). The trim is chosen at 27 C over all 16 trims by the least error in the worse range, then in the other. A transient of the loop bench at tt at −40 and 85 C checks the rule's code against the RTL's, and the record fails where they differ.

Proof runs at tt (work tree before d24798e): the rule picked the loop bench's codes, 16 low at −0.87% (master term −0.17, quantization −0.70) and 32 high at +0.38%, with D 1040.9 and 1062.8 against targets of 1033 and 1064, decision margins of 6.6 and 5.9 counts, in 521 s of CPU. loop_mismatch's reference without mismatch and two samples:

| Run | Trim | Low range at 27 / −40 / 85 C | High range at 27 / −40 / 85 C | CPU |
|---|---|---|---|---|
| Reference, no mismatch | 8 | −0.87 / −0.89 / −0.20% | +0.38 / −6.74 / +3.54% | 2461 s |
| Sample 1 | 0 | −2.22 / +0.63 / −1.05% | −0.43 / −4.28 / +5.81% | 2662 s |
| Sample 2 | 15 | +0.43 / +0.72 / −0.88% | −3.94 / −9.28 / +0.31% | 3046 s |

Without mismatch the high range lands at code 21 at −40 C with a master term of −5.37%, and at code 41 at 85 C with +4.11%, the code dependence of f_c/(Gm/C_M) that design review E4 expected and the loop bench found at slow. At trim 8 and 27 C the two samples' master terms were +3.49 and −3.94% (low) and +5.43 and −6.07% (high), far past the plan's 1.2 to 1.5% σ for the master against the filter; in sample 2 the master's T1 fell 18% while D fell 2.9%. Both trims went to an end of the range. The trim took the low range's master term from 5.3% to 0.44% (two samples) at 27 C, where it holds at the temperature ends, but the high range's only from 8.1% to 3.6%, because ±8 steps of 0.5% do not reach. The worst error with the trim was −2.22% low and −9.28% high (sample 2, −40 C: the reference's master term −5.37, the mismatch's share −6.51, the trim's move +2.90, quantization −0.30). `make loop_temps JOBS=3` on ab532a5 (static sweeps, no mismatch, trim 8; the circuit of befcee5; its table is doc/loop_records.md, which the script writes) ran all nine conditions and the loop bench's transients at tt at −40 and 85 C. The low range holds within 2.30% at every condition: −0.89 to +0.69% at tt from −40 to 85 C, −2.30% at slow, −1.57% at ss, 1.71 V, 85 C, +1.32% at ff, 1.89 V, −40 C (code 6) and +1.25% at fast. The high range misses at five of the nine: −6.74% at tt, −40 C, +3.54% at tt, 85 C, −5.73% at slow, +6.18% at ss, 1.71 V, 85 C and −8.29% at ff, 1.89 V, −40 C (code 16), each its master term (−5.37, +4.11, −4.93, +6.19 and −6.98%) with quantization, the code dependence of f_c/(Gm/C_M) that the high-range work on the cores' excess phase takes on. The rule and the logic picked the same code in all four of the loop bench's transients (10 and 21 at −40 C, 21 and 41 at 85 C, with the loop's errors −0.88, −6.73, −0.19 and +3.56%). At fast the rule picks 15 in the low range where the loop bench in CI held 14 (1.07%), the target lying near the middle of the two codes (decision margin 0.6 counts). The fast, cold condition's master took 2059 s of CPU for 8 codes, against about 50 s a code elsewhere: at ff and −40 C the master's transient keeps 1.6 times the time points of tt's (28,000 against 17,100 a code in the first session) and costs about three times the CPU a point (the loop bench there took 1525 and 1925 s a range in `make crossings` on ab532a5, against 310 to 501 s at the other four crossings).

Two samples are not the mismatch record. A sample cost about 45 CPU-minutes in the proof runs (three temperatures, the master at about 45 s a code, the filter's sweep of all 128 codes about 4.4 minutes a temperature, most of it the operating point at each code). Since c700a22 the record sweeps the filter's cutoff at every fourth code and then at every code within twelve of where it meets the target, in one pipe-mode session a temperature, about 70 operating points instead of 128 and within 0.03% of the full sweep at tt (against the temperature record's tt run on ab532a5), which puts the 30 samples and the reference at about 13 CPU-hours by the proof runs' master time; a try at 32 periods a threshold, to halve the master's share, was stopped before a sample finished (F42). The 30-sample run on a1b3534 (all samples at once) had not ended when this work stopped; the first run, on 39019a0, stopped on a print of the bench (F44). Of its samples, the reference and five had ended and one had failed (F45), and the record's writer put them in a partial table under build/ (doc/runs.md): with the trim found at 27 C (0, 5, 5, 4 and 6) the low range held within ±3% in all five at all three temperatures (worst −2.84%, +4.11% at trim 8), and the high range missed in all five, worst +8.16% at 85 C (sample 4: the master term without mismatch +4.11, the mismatch's share +6.02, the trim's move −1.65, quantization −0.31). At 27 C the trim took the master term's σ over the five from 1.09 to 0.59% (low) and from 1.58 to 0.44% (high); at −40 and 85 C the high range's master term without mismatch, −5.37 and +4.11%, is the larger part, the excess phase that the next high-range work takes on.

### The master against the filter under mismatch, by part

The loop sets the code where D meets its target, and D = K·(T2 − T1)·f_clk with T2 − T1 = 2·C_M·(R2 + R4)/(Gm·R3): the chopper drives the core with the voltage across R3, the string's middle segment, and the thresholds add R2 and R4 at β2 (cell tune_master). So, to first order, mismatch moves the filter's cutoff at the loop's code by ln((R2 + R4)/R3) + ln C_M − ln Gm_master − Σ_k w_k ln Gm_k, with w_k = d ln f_c / d ln Gm_k of the filter's four cores. The master_shares bench (`make master_shares`, commit af448f3, nominal circuit at tt, gm_core extracted) measures one core's Gm at 1 kHz in the core bench's fixture with each of its 138 kit MOSFETs moved by +1σ of its threshold draw and each of its 10 poly resistors' head and body moved by +1σ of the kit's mismatch terms (sw_mm 0.0206/√(w·l) for the body and 0.063/√w for the head), and the filter's weights from the R_S head moved in each core in turn; the string and C_M come from the kit's coefficients and the equation above, not from a simulation of each part. It is linear and first-order: the DAC and bias, which the master shares with the filter, and the filter's own capacitors are not moved.

| Part, one σ of the loop's cutoff error | Low range, code 16 | High range, code 32 |
|---|---|---|
| Filter weights w_k of xg1 / xg2 / xg3 / xg4 | 0.00 / +1.07 / −1.07 / +1.08 | 0.00 / +1.80 / −2.03 / +1.88 |
| A core part's factor √(1 + Σ w_k²) (master's core and four filter cores) | 2.11 | 3.44 |
| R_S, heads and bodies (2 res_high_po_0p69, l = 4.1) | 1.26% | 2.07% |
| Master's string, (R2 + R4)/R3 (three res_high_po_1p41, l = 4.2, 1.17% each) | 1.43% | 1.43% |
| Cross mirrors, diodes and outputs | 0.91% | 1.30% |
| CMFB devices | 0.83% | 0.58% |
| NMOS masters and slaves | 0.96% | 1.10% |
| R_T, tune sources and sinks, tails, cascodes, pair, CMFB resistors | 0.37% | 0.70% |
| Master's C_M (two MIM halves of 34.1 µm square) | 0.01% | 0.01% |
| Total | 2.50% | 3.17% |

The cores give 2.05% (low) and 2.82% (high), one core's Gm alone 0.97% and 0.82% σ; with the weights the filter's own cutoff spreads by 1.80% and 2.70% at a fixed code, against the 24-sample Monte Carlo of the plan's section "The tuning loop", 1.56% and 2.62% (with the DAC and bias, which move the cores together). The CMFB's share is the least certain: a CMFB MOSFET moved in xg4, whose CMFB holds node B, moves the cutoff with a weight of −0.15 where the R_S head gives +1.08, so its effect is not through Gm alone.

Where the plan was wrong (master_shares on af448f3). The plan put the master against the filter at 1.2 to 1.5% σ, one core's Gm spread of 1.17% less the DAC and bias that both share. It left out two terms. The filter's own cores add to the master's: three of the four cores set f_c through f0 and Q with weights near ±1 in the low range and ±1.8 to 2.0 in the high range, where the cores' excess phase raises Q's sensitivity (the damping core xg3 enters through Q alone, with the sign opposite to xg2 and xg4), so the filter's core mismatch is 1.9 and 3.3 times one core's. And the master's reference string, whose three 1.25 kΩ segments are 1.41 µm wide and only 4.2 µm long, so the head term (6.3%/√1.41 on 221 Ω of 1247) makes each 1.17%: 1.43% on D. At 3σ the master against the filter is then 7.5% (low) and 9.5% (high), against the trim's ±4% (16 steps of 0.5%); the two samples' master terms, +3.49 and −3.94% (low) and +5.43 and −6.07% (high), are 1.4 to 1.9σ on these figures, and both trims went to an end of the range. The levers, for later work: the string's segments wider and longer (a res_high_po_5p73 segment of the same resistance cuts the head term about fourfold), R_S of a wider resistor at the same resistance (its head term falls as 1/√w), and a trim range that covers 3σ.

## HD3 at low tune codes

HD3 at 300 mVpp and 200 kHz in the low range grows as the tune code falls, and the loop makes low codes the normal case at cold, fast corners. The hd3 bench at fixed codes (`signoff sim sweeps/crossings.toml hd3 --corner C --at code=N`, extracted gm_core, schematic blocks, the circuit of fd45ef7, which is still the circuit):

| Corner | Code 6 | 16 | 28 | 40 |
|---|---|---|---|---|
| fast_cold (ff, 1.89 V, −40 C, passives low) | −43.29 | −47.66 | −52.85 | −57.75 |
| tt | −44.54 | −48.87 | −54.06 | |

At the code each bench's search finds: slow_hot −55.89 dBc (code 28), typical_high −52.85 (21), fast_low_supply −50.41 (15), typical_low −46.55 (11), fast_cold −43.29 (6), tt −48.87 (16). The −55.9 dBc at code 28 is the slow, hot crossing's; at fast_cold code 28 gives −52.85.

The hd3_core bench (sweeps/hd3.toml, outside CI) sweeps one core's differential input over ±200 mV at DC and reads the signed third harmonic at 150 mV peak at each stage of the signal path (negative is compressive), with the operating point and small moves of single devices. Shares are the change from one stage to the next, in percentage points:

| Corner | Code | V_T (mV) | Gm (µS) | Pair | NMOS mirrors | Cross path | Core | Core (dBc) |
|---|---|---|---|---|---|---|---|---|
| fast_cold | 0 | 0.0 | 69.7 | −1.491 | +0.107 | −0.360 | −1.523 | −36.35 |
| fast_cold | 6 | 15.4 | 86.2 | −1.490 | +0.264 | −0.408 | −1.393 | −37.12 |
| fast_cold | 16 | 40.8 | 114.6 | −1.490 | +0.533 | −0.371 | −1.119 | −39.02 |
| fast_cold | 28 | 70.9 | 148.6 | −1.489 | +0.813 | −0.278 | −0.805 | −41.89 |
| fast_cold | 40 | 100.8 | 181.0 | −1.489 | +1.027 | −0.198 | −0.558 | −45.06 |
| fast_cold | 63 | 157.4 | 231.5 | −1.489 | +1.322 | −0.109 | −0.227 | −52.89 |
| tt | 6 | 18.3 | 72.6 | −1.024 | +0.206 | −0.277 | −0.931 | −40.62 |
| tt | 16 | 48.5 | 95.4 | −1.023 | +0.403 | −0.257 | −0.732 | −42.71 |
| tt | 28 | 84.2 | 122.1 | −1.023 | +0.597 | −0.193 | −0.516 | −45.75 |
| tt | 63 | 186.5 | 183.7 | −1.022 | +0.908 | −0.076 | −0.160 | −55.91 |

- The degenerated PMOS input pair (xmp1, xmp2 with R_S) makes the distortion: its drain current compresses by −1.49% at fast_cold and −1.02% at tt, the same at every code. The master's current carries the same third harmonic within 0.01 pp, so the tune source and sink take no signal.
- The unbalanced NMOS mirrors add an expansive third-order term that grows with the tune drop V_T = R_T·I_T, the term of the reference paper's section 5, equation (30), which that paper derives for a linear input stage. Here it cancels part of the pair's compression: 18% of it at fast_cold code 6, 39% at tt code 16, 66% at slow_hot code 28 and 89% at tt code 63. So the core is least linear at code 0 and most linear at code 63, and the filter's HD3 grows as the code falls.
- A move pins it on the slaves' gate drive, not on I_T itself: the slaves' threshold lowered by 30 mV at fast_cold code 6, with no more tune current, gives −39.47 dBc and 119.9 µS, close to code 16 (−39.02 dBc), whose V_T is 25 mV higher.
- The PMOS cross path adds 0.1 to 0.4 pp more compression at xp/xn: the cross-mirror diode's current carries it and slave b's does not, so by current balance it is the current through the CMFB's split resistors (F12), which grows faster than linearly because the diode's V_SG is logarithmic in its current. With r_diode/R_split ≈ 0.44 this predicts −0.37 pp against −0.41 measured. Doubling the split resistors moved HD3 by only 0.1 to 0.35 dB, since the diode's own swing then grows, so no move pins this share alone.
- No device is near triode at the low codes: the least V_DS − V_DSsat is 88 mV at fast_cold and 96 mV at tt at codes 0 to 40.

Why fast_cold compresses most: R_S is 15% low at the resistor corner and 3.4% lower at −40 C (2.084 kΩ against 2.454 at tt), and the pair's g_m/I_D rises cold (17.5 against 15.0), so I_B·R_eff is 0.121 V against 0.142 and the full-scale peak signal current is 0.593 I_B against 0.512, past the 0.5 I_B that the plan allows ("Operating point and budgets", linearity). The same low R_S and capacitors raise Gm/C, so the search's code is lowest exactly where the pair compresses most: 6 at fast_cold, 11 at typical_low, against 16 at tt and 28 at slow_hot. At the crossings' own codes the core's figure runs from −49.59 dBc (slow_hot, code 28) to −37.12 (fast_cold, code 6).

In the filter, G1 and G2 put their cubic currents into node A, where they cancel at DC; at 200 kHz the output keeps about −6.7 to −6.9 dB of a core's third harmonic (the biquad fitted to the measured v_out/v_in, hd3_nodes bench at fast_cold codes 6 and 28 and tt code 16), and the filter's HD3 is the core's DC figure less 6.2 ± 0.1 dB at the five crossings and at tt. At fast_cold, code 28 with the tone moved to 344 kHz, where the output's phase equals code 6's at 200 kHz, gives −48.17 dBc, 4.9 dB better than code 6, as the core's 4.8 dB predicts.

The runs: hd3 bench at fixed and found codes (sweeps/crossings.toml, fast_cold, tt and the four other crossings), hd3_core at all codes at fast_cold and tt and at the code in use at each crossing, hd3_nodes at fast_cold codes 6 and 28 and tt code 16 (doc/runs.md). hd3_core was not run on the schematic.

The fix is later work (the high-range work on the cores' third cut takes HD3 at low codes). Candidates, none run in the filter: a tail bias that holds I_B·R_S across the resistor corner (I_B +17.5% at fast_cold code 6 takes the core from −37.12 to −40.57 dBc and raises Gm 7.6%, so the code falls about 2; about −46.4 dBc in the filter, at the stretch goal with little margin, for about 18% more core current at the resistors' low corners); R_S about 20% longer with the banks rescaled (core −39.86 dBc, Gm −9.4%, about −46.7 dBc in the filter, for about 10% more mirror offset and noise input-referred and f_c at code 63 in the high range at slow_hot falling from 11.74 to about 10.7 MHz); removing the CMFB split's resistive shunt (about 1 dB at fast_cold code 6). A tune-current pedestal is no fix: a 30 mV slave offset raises Gm(0) by about 40%, and f_c at code 0 at fast_cold (1.608 MHz) is only about 20% below 2 MHz, so the low end of the range would be lost.

## Attempts at the noise and offset rows

| No. | Sizes | Noise (µVrms) | Offset | Other rows | What bound it |
|---|---|---|---|---|---|
| 1 | r = 1/2, I_B 20 µA; nfet_01v8 masters 20/2, slaves 10/2; pair 100/1; R_S 4.4 kΩ; tails 32/4; CMFB split injection | 315.7 tt (noise bench, scratch copy) | not run | HD3 −59.0 dBc tt; tune_ratio 2.29 at fast, a miss; excess phase 18.7° a core | nfet_01v8 flicker (masters 26 and slaves 30 µVrms a core, input-referred), then R_T's and the tune source's white noise; the tune ratio at fast |
| 2 | r = 1/3, I_B 30 µA; nfet_01v8 masters 30/2; pair 200/1; R_S 2 kΩ; 22 DAC units | about 224 tt, from one core's 57.1 µVrms input-referred (scratch core deck; the filter measured about 1.96 times the core's figure in attempt 3) | not run | tune_ratio 2.97 at fast; power about 4.1 mW estimated from the core's current | power: 22 units for the tune ratio put the power row over 4 mW; noise shares slave flicker 25, R_T 26, source 22 µVrms a core |
| 3 | nfet_01v8_lvt masters 39/2, slaves 13/2; R_T 5.1 kΩ; 17 units; source pfet_01v8_lvt 12/8, sink nfet_01v8 8/4; R_S 2.97 kΩ (I_B·R_eff 0.158 V); cross mirror 60/0.75 | 163.7 to 167.9 at the three corners, met | −32.6 / +30.0 mV, 3σ of 30 samples at tt, a miss; breakdown σ 8.92 mV | HD3 −55.3 to −53.6 dBc; cmfb_pm 65.3° at fast; q_high 0.701 to 0.757 (`signoff run signoff/sabrel.toml -j 5` on commit cb976f4) | offset: slaves 5.05, cross-mirror outputs 4.31, masters 4.05, cross-mirror diodes 3.26 mV of output σ (offset_shares bench, tt). With R_S at 2.46 kΩ the noise was 153.5 tt but HD3 −50.1 dBc, so R_S was first raised to keep HD3's margin |
| 4 | R_S 2.46 kΩ (I_B·R_eff 0.142 V); masters 48/2.45, slaves 16/2.45; cross mirror 75/0.8; banks scaled by 1.11 with Gm; fixed trim 3.36 pF (commit bb027de) | 150.2 tt, 144.7 slow, 149.4 fast | −25.8 / +23.5 mV at tt, 3σ of 30 samples, met; breakdown σ 7.16 mV; 300 samples −22.8 / +21.6; slow −30.0 / +27.3 | HD3 −50.5 to −51.2 dBc; cmfb_pm 60.9° at fast; q_low 0.667 to 0.680, q_high 0.686 to 0.754; q_high 0.763 at the slow, hot crossing, a miss (F21) | mirror area by the high range's Q spread; cross-mirror area by node A's CMFB margin at fast and the diode node's headroom at slow; I_B·R_eff by HD3's margin to its stretch goal |
| 4, trim split | as 4, with the trim split into 2.07 pF fixed and 1.29 pF switched in for the high range (commit 5d97aa8) | 150.5 tt, 144.7 slow, 150.6 fast | −24.8 / +22.8 mV at tt, 3σ of 30 samples, met; breakdown σ 6.98 mV; slow −28.9 / +26.4 | HD3 −49.0 to −49.7 dBc; rejection 28.3 to 28.6 dB; q_low 0.703 to 0.717, q_high 0.684 to 0.741; every row met at the five crossings, but the DAC's sink copy 23 to 35 mV into triode at code 63 at the two 1.71 V, hot crossings (F22) | as 4; with the smaller fixed trim the low range's found code fell from 20–23 to 16–18, and HD3 rose by 1.1 to 1.9 dB at those codes |
| 4, kept | as 4 with the split trim, and the tune sinks and their DAC diode nfet_01v8_lvt 8/4 (commit 69a2b10) | 146.9 tt, 141.1 slow, 147.4 fast | −21.3 / +18.7 mV at tt, 3σ of 30 samples, met; breakdown σ 7.03 mV; 300 samples −21.3 / +21.1, slow −24.8 / +21.6 ("Runs outside CI") | HD3 −49.0 to −49.7 dBc; tune_ratio 2.69 at fast; q_low 0.703 to 0.717, q_high 0.684 to 0.745 | as 4 |

Steps inside attempt 4, each in a scratch copy of commit cb976f4 with the bias change of F15, the banks scaled by 1.11 and the trim at 2.55 pF unless a row says otherwise, measured with the offset_shares bench at tt, the cmfb and tune benches at fast and the cutoff bench at the three corners:

| Step | Breakdown σ (mV) | cmfb_pm at fast (°) | tune_ratio at fast | q_high, slow to fast | Kept? |
|---|---|---|---|---|---|
| R_S 2.46 kΩ and cross mirror 80/1 | 7.37 | 55.1 | 2.61 | 0.695 to 0.760 | no: 0.1° from the limit at fast before layout |
| R_S 2.46 kΩ alone | 8.16 | 65.1 | 2.61 | 0.683 to 0.743 | base of the next steps |
| and masters 48/2.45, slaves 16/2.45 | 7.40 | 65.0 | 2.67 | 0.783 to 0.852 at the old trim | yes |
| and masters 55.2/2.83, slaves 18.4/2.83 (twice the area) | 6.96 | 64.9 | 2.66 | 0.888 to 0.979 at the old trim, a spread of 0.091 | no: the spread leaves no room in 0.66 to 0.76 |
| 1.5 times the area and cross mirror 60/1 | 6.85 | 59.6 | 2.66 | 0.688 to 0.753 at a 3.36 pF trim | no: slave-b cascodes 21.9 mV from triode at slow, code 63 (F17) |
| 1.5 times the area and cross mirror 70/1 | 6.75 | 57.2 | 2.66 | 0.790 to 0.867 at the old trim | no: CMFB margin |
| 1.5 times the area and cross mirror 75/0.8 | 7.16 | 60.9 | 2.67 | 0.686 to 0.754 at a 3.36 pF trim | yes (headroom 56.9 mV) |

## Noise by part, against the plan

Output noise, 1 kHz to 2 MHz, low range, at the found code, summed over the four cores (noise bench, commit 69a2b10; code 18 tt, 16 slow, 17 fast). The plan's columns are the first cut's measured breakdown, which "Noise and offset" of the Sabrel architecture gives in place of the first plan's shares, and rule 7's estimate for the second cut. Each cell is µVrms; the parts add in root-sum-square.

| Part | First cut, tt | Plan's estimate, second cut | Second cut tt (flicker / white) | slow | fast |
|---|---|---|---|---|---|
| All | 957 | about 295 tt, 315 slow | 146.9 (34.9 / 142.7) | 141.1 (35.4 / 136.6) | 147.4 (32.3 / 143.8) |
| Flicker, all parts | 830 of the mirrors alone | about 175 | 34.9 | 35.4 | 32.3 |
| R_T | 172 | | 73.3 (0 / 73.3) | 77.2 | 66.9 |
| Masters | 188 white | | 63.0 (10.9 / 62.1) | 57.2 | 65.5 |
| Slaves, straight to the output | 105 white, all slaves | | 52.2 (14.1 / 50.2) | 44.8 | 58.8 |
| Slaves, into the cross mirror | | | 39.5 (10.7 / 38.1) | 36.6 | 40.4 |
| Tune sources | 195 white | | 47.6 (7.5 / 47.0) | 50.5 | 41.5 |
| Tune sinks | 150 white | | 31.2 (7.9 / 30.2) | 28.0 | 32.0 |
| Cross mirror, outputs | 78 white, all | | 43.6 (19.3 / 39.1) | 40.1 | 45.9 |
| Cross mirror, diodes | | | 33.0 (14.6 / 29.6) | 32.7 | 31.4 |
| R_S | 61 | | 24.4 | 22.4 | 25.3 |
| Input pair | | | 21.1 | 17.0 | 24.7 |
| Tails | 61 | | 17.7 | 17.7 | 16.7 |
| CMFB split resistors, each of four groups | | | 9.3 | 7.5 | 11.0 |

Flicker is 6% of the noise power at tt, against 83% in the first cut. R_T is the largest part (25% of the power at tt, 30% at slow); a smaller R_T needs more tune current for the same gain, and so more power (D4), and the row is met by about 100 µVrms. With nfet_01v8 sinks (commit 5d97aa8) the sinks gave 45.0 µVrms at tt, 28.5 of it flicker, and the total was 150.5.

## Offset by part, against the plan

The offset_shares bench (commit 69a2b10, tt, low range, code 18) moves each of the 148 MOSFETs in the four cores by +1σ of the kit's V_th draw, one at a time in one ngspice session, and prints the change of the differential output. In attempt 4 each core gave the same 3.57 to 3.60 mV, so a core's share is the output figure over 2, which is how the plan's per-core budget counts (output σ = 2 σ_core for four equal cores, as its 3σ = 6σ_core assumes).

| Part | Plan, σ a core (mV) | Second cut, σ a core (mV) | Output σ, four cores (mV) | Attempt 3, output σ (mV) |
|---|---|---|---|---|
| All | at most 5, aimed at 4.5 | 3.52 | 7.03 | 8.92 |
| Input pair | 1.2 | 0.99 | 1.97 | 1.97 |
| Tails | 1.0 | 0.32 | 0.65 | 0.78 |
| NMOS mirrors (slaves, masters, cascodes) | 2.5 | 2.38 (slaves 1.86, masters 1.49) | 4.77 (slaves 3.72, masters 2.98) | 6.47 |
| PMOS cross mirror | 3 to 4 | 2.15 (outputs 1.72, diodes 1.30) | 4.30 (outputs 3.43, diodes 2.59) | 5.40 |
| Tune source against sink | 1.5 | 0.99 (sources 0.77, sinks 0.63) | 1.99 | 1.98 |
| CMFB split | 0.2 | below 0.001 | below 0.001 | below 0.001 |

The 30-sample row at tt measured σ = 6.67 mV against the breakdown's 7.03 mV; the 300-sample run below gives the better estimate of the spread.

## Where the plan was wrong

- Noise. Rule 7 and the second review estimated about 295 µVrms at tt and 315 at slow, and expected the row might be out of reach within the power row. The second cut measures 146.9 tt, 141.1 slow and 147.4 fast at 3.23 mW (noise and power benches, commit 69a2b10). The estimate assumed nfet_01v8 mirrors; nfet_01v8_lvt cuts flicker per unit of gate capacitance by 2.6 to 3.4 (`make devices`), and r = 1/3 at I_B = 30 µA cut the input-side white shares. Attempt 1 (nfet_01v8, 315.7 µVrms) agrees with the estimate for that device.
- Offset, largest share. The plan and D2 put the PMOS cross mirror's share largest. The breakdown of attempt 3 (commit cb976f4) put the slaves first (5.05 mV), the cross mirror's outputs second (4.31); in the second cut the slaves are still first (3.72) with the cross mirror's outputs close behind (3.43).
- Offset, tails. The plan budgeted 1.0 mV a core for the tails; they give 0.32 (48/4 at 30 µA).
- Cross mirror bound. D2 bounds the cross mirror by its pole. The bound met was node A's CMFB margin at fast (80 µm² gave 55.1°) and, with the length raised, the slave-b cascodes' headroom at slow (60/1 left 21.9 mV at code 63); a wider, shorter device of the same area (75/0.8) keeps both.
- Excess phase. Rule 1 expected a 50 to 80 MHz mirror pole, a lag constant over corner, and Q within 0.68 to 0.77 after the trim. The core bench measures 22° to 24° of excess phase a core at 10 MHz (tt), and the high range's Q moves mostly with temperature: 0.684 at slow (−40 C) and 0.745 at fast (85 C), and at the crossings up to 0.763 hot with a fixed trim (F21). A fixed trim that takes it also lowered the low range's Q to 0.667 (F19); the trim is now split by range.
- Extraction. The plan sized the trim against the cores' excess phase on the schematic and expected the drawn core to change little (its a_i(63) budget of about 2.6 at fast on the extracted core holds: tune_ratio 2.61). The drawn core's wiring moved q_high up by 0.07 to 0.09 and widened its spread over corners and crossings from 0.084 to 0.087; the banks' fixed part and the trim were re-sized on the extracted core (F27, F28; `signoff run signoff/sabrel.toml` on 2887567).
- Gm(I_T). The plan's relation is the paper's equation (8), linear in I_T. The extracted core's tune curve bends both ways: it rises more slowly than the line at the lowest codes (moderate inversion) and falls below it at the top. A line through the origin of a_i − 1 against V_T misses the tune curve's 64 codes by up to 4.4%, and a quadratic by 3.1% (scratch fit of the tt tune curve of the extracted core, commit 0a738a4), against the 4% of model_agreement; the EKV shape with a first-order fall fits within 0.52% at the three corners (model bench, 3ce68da).
- The model's distance from the transistors. R5 expected a lossless model 4 to 9% from the transistors. With each node's conductance and admittances taken from the core at the same code, the model lies within 0.96% (model bench, three corners, 3ce68da).
- Tuning loop. The master as built adds about −1% to the ideal master's error at slow in the low range (−1.95% against −1.2 to +1.0%), and it draws 0.93 mW at code 63 rather than 0.8 ("The tuning loop").
- D5, unsegmented sinks. The review found long unsegmented sinks leaving saturation at fast, code 63. The 8/4 sink at I_T(63) = 37 µA keeps 123.9 mV above V_DSsat at fast, code 63, and 337.5 mV at slow (headroom bench at fast and slow, commit 69a2b10). The device that did leave saturation was the DAC's PMOS copy that feeds the sink diode, at the 1.71 V, hot crossings (F22).
- Linearity against the code. The specification and the paper's section 5 expect distortion to rise with I_T. With a degenerated pair that compresses at 0.5 to 0.6 I_B, the core is least linear at code 0 and most linear at code 63, because the mirrors' expansion, which grows with R_T·I_T, cancels the pair's compression; and the full-scale peak signal current passes the plan's 0.5 I_B wherever R_S runs low (0.55 I_B at typical_low, 0.59 at fast_cold; hd3_core bench, "HD3 at low tune codes").
- The master against the filter under mismatch. The plan put its σ at 1.2 to 1.5% of f_c after the shared bias and DAC. The master_shares bench (af448f3) puts it at 2.50% (low, code 16) and 3.17% (high, code 32) at tt: the filter's own cores add to the master's with weights near ±1 (low) and ±2 (high) on three of them, and the master's reference string adds 1.43% that the plan did not count ("The master against the filter under mismatch, by part").

## Departures from the plan

- The tune sources and sinks are not segmented (rule 3). Long devices (source pfet_01v8_lvt 12/8 at g_m/I_D near 4 at the code in use, sink nfet_01v8_lvt 8/4) keep their g_m low; together they give 56.9 µVrms of the 146.9 at tt, and the row is met without the DAC change that segmenting needs.
- R_T is 5.1 kΩ with I_T(63) = 37 µA, not the first cut's 10 kΩ and 25 µA: with r = 1/3 the master carries 30 µA, and the lower R_T cuts its noise, the largest part.
- The CMFB injects through one sink and one source, each split into xp and xn by a matched pair of 19.8 kΩ res_high_po_0p69 (rule 5). Node A carries 0.46 pF from each side to vss, and the CMFB's internal node a 100 fF capacitor, for the common-mode margin (F13).
- The cross-mirror devices are pfet_01v8 with pfet_01v8_lvt cascodes, as in the first cut (F8). Source degeneration of the cross mirror (rule 4) was not tried: the least headroom at slow, code 63 is 57.3 mV, in the slaves that feed the diode node, and a drop of I·R there would take it.
- The plan's C_C across the degeneration is not used. Q is set by the capacitor ratio with a trim across node B that takes 2 P_A − P_B and the share that offsets the cores' excess phase (F9): 2.07 pF in both ranges and, with the drawn core, 1.45 pF more switched in for the high range through the banks' transmission gates (cell trim), so that each range's Q is centred on its own (F19, F21, F28).

## Runs outside CI

The runs that CI does not make are recorded in doc/runs.md with their commands and commits, superseded runs included; the crossings' table is doc/crossings.md.

- `make crossings` on commit ab532a5 (the circuit of befcee5), every transistor bench at the five crossings, in full (doc/crossings.md): every row figure passes but loop_cutoff_high at the slow, hot crossing (6.19%, code 52) and the fast, cold one (8.28%, code 16), HD3's stretch goal at the fast, cold one (−43.29 dBc, F40), and function_auto at the fast, cold one with the warm start at tt's codes (23.28 dB), which the stored code mends (F42, 28.45 dB there). The loop and main_auto at the fast, cold crossing, past the 1500 s wall-time limit on befcee5, ran to the end under the limit by count of time points that replaced it (ab532a5): 1525 and 1925 s of CPU a range for the loop, 2691 s for main_auto. The run on befcee5, stopped before typical_low finished, is superseded.
- `make crossings` on commit b3289cc (the circuit and layout of 2887567), gm_core extracted: all 50 row figures pass at the five crossings; q_high is 0.671 to 0.756, cmfb_pm at least 61.9°, tune_ratio at least 2.58 (fast, 1.71 V, 85 C), power_up at most 12.8 mV. The straight slaves are 34.6 mV from triode at code 63 at the fast, 1.71 V crossing (F31), and the static common-mode error is 15.9 mV at the slow, hot crossing (F23).
- `make headroom` on commit 2887567, gm_core extracted: at slow every device is at least 133.4 mV out of triode at the code in use (15) and 50.5 mV at code 63.
- On commit 69a2b10, schematic, not yet repeated on the drawn core: `make offset300` gave −21.30 / +21.13 mV (mean −0.08, σ 7.07 mV) over 300 samples at tt, and `make offset_slow` (slow corner, its own codes 15 to 18) −24.77 / +21.55 mV, σ 7.72 mV, both met. On the drawn core the offset figure is CI's, 30 samples at tt: −16.8 / +18.1 mV (commit 2887567).

## Operating point of the first cut (history)

| Quantity | Plan | First cut | Source |
|---|---|---|---|
| Input pair | pfet_01v8_lvt, I_B = 10 µA per side | pfet_01v8_lvt 20/1, I_B = 10.6 µA | scratch operating point, tt |
| R_S | 15 kΩ | 15 kΩ (res_high_po_0p69, l = 30.7) | |
| g_m1 R_S | about 2.4 | 2.15 | scratch operating point, tt |
| Masters | g_m/I_D near 15, L about 0.5 µm | nfet_01v8 4/0.5, g_m/I_D about 17 | scratch operating point, tt |
| R_T | near 7 kΩ | 10 kΩ (res_high_po_0p69, l = 20.3) | |
| I_T at code 63 | 3 to 4 I_B | 25.2 µA (63 units of 0.4 µA) | |
| Gm at code 0 | about 47 µS | 45.2 µS tt, 45.0 slow, 47.4 fast | tune bench in `signoff run signoff/sabrel.toml` |
| Gm ratio, code 63 to 0 | at least 2.5 | 3.23 tt, 3.80 slow, 2.81 fast | tune bench in `signoff run signoff/sabrel.toml` |
| Cross mirror | 1:1 or 1:2 | 1:1, pfet_01v8 40/0.5 with pfet_01v8_lvt 30/1 cascodes | |
| C_C | cancels the mirror pole | none (removed, see F9) | cutoff bench, three corners |
| Banks | about 3.8 pF node A, low range | fixed 0.69 pF, switched 3.11 pF per bank | |
| Node B trim | none | 0.61 pF fixed across node B (cap_mim_m3_1 17.3 × 17.3) | cutoff bench, three corners |
| Supply power, high range, code 63 | at most 3.4 mW | 3.88 mW | power bench in `signoff run signoff/sabrel.toml`, tt |

### Departures of the first cut from the plan

- R_T is 10 kΩ and I_T(63) is 25 µA rather than 7 kΩ and 35 µA. The slaves' DC current rises faster than the small-signal mirror gain (about 10 I_B at a_i = 2.8), so the plan's tune current put the power row over 4 mW. A larger R_T reaches the same gain with less tune current, at a cost in R_T noise.
- The tune sources are pfet_01v8_lvt 8/2 and the sinks nfet_01v8 8/4. A pfet_01v8 source cannot carry the top-code current at the slow corner with vtp above the DAC's compliance, because its threshold is 1.13 V cold.
- The CMFB output is push-pull: the sense side sinks from both cross-mirror inputs and the reference side sources into them through a PMOS mirror. The plan's split of one side's current needs a standing balance current and gives a range of only half the tail.
- The cross-mirror devices are pfet_01v8 with pfet_01v8_lvt cascodes (F8). The standard threshold gives the mirror enough V_SG at fast for its own V_DSsat and its cascode's. Its larger V_SG at slow costs the slave cascodes at the mirror input their headroom at code 63 (F10).
- The plan's C_C across the degeneration is not used. Q in the high range is set by the capacitor ratio alone, with a 0.61 pF trim across node B that takes both the fixed-capacitance difference (2 P_A − P_B) and the share that offsets the cores' excess phase (F9).

## Design failures

| No. | What failed | Cause | Fix |
|---|---|---|---|
| F1 | Gm stopped rising above I_T = 20 µA, vtp fell below ground | The tune source pfet_01v8 2/4 needs 2.6 V of V_SG at 40 µA and sat in triode | pfet_01v8_lvt 8/2 source and nfet_01v8 8/4 sink, with the DAC's diodes of the same size |
| F2 | Gm fell at high codes | The cross mirror (pfet_01v8_lvt 10/0.5) had 0.43 V of V_DSsat at 100 µA and left saturation | Mirror 40/0.5 |
| F3 | Slaves left saturation at code 63 while the cascodes starved at code 0 | The slave cascode's V_GS moved by over 0.2 V across the tenfold current range | Slave cascodes 30/0.5 in weak to moderate inversion, and a bias replica of 1/15 width |
| F4 | The cross mirror's output ran 6% above its input | Cascodes of L = 0.35 µm cannot hold against the 0.5 V between the two cascode drains | Cascodes 30/1 and a replica of the same length |
| F5 | High range: f_c at code 0 was 10.4 MHz and Q 0.867, with 0.50 dB of peaking | Node A has more fixed capacitance per bank than node B, and each core lags 3.6° at 10 MHz at code 0 | Fixed part 0.69 pF, a 0.10 pF trim across node B (2 P_A − P_B), C_C of 89 fF; Q was then 0.700 low and 0.709 high at tt. Superseded by F9 |
| F6 | Every tail, master and slave ran 38% high and power was 4.35 mW | The wide copies (w = 25) of the reference made of w = 1 units carry more current, a narrow-width effect | Copies built of the same unit devices (generated by cells/make_bias.py); power 3.76 mW |
| F7 | Output common mode 96 mV low at slow and 292 mV high at fast after start-up | The CMFB's range was ±2.5 µA against a common-mode imbalance of up to 5 µA in the cross mirror | Push-pull CMFB output with a range of ±10 µA; the error was then 16 mV tt and 6 mV slow |
| F8 | At fast the output common mode was 86 mV high, and f_c fell from code 60 to 61 in the low range | At ff and 85 C the LVT cross mirror's V_SG was only about 0.35 V, too little for the V_DSsat of the mirror and of its low-voltage cascode, so the diode-side cascode left saturation and the mirror copied 7% high | Fixed on the fourth attempt. Tried and not kept, each in a scratch copy: a wider mirror with more cascode bias (the fall moved to code 62, the common-mode error rose to 132 mV); a self-biased cascode; a larger CMFB pair with added compensation, a 2:1 CMFB mirror ratio and L = 1 µm CMFB mirrors. Kept: pfet_01v8 40/0.5 cross mirror with pfet_01v8_lvt 30/1 cascodes and larger cascode bias resistors in the bias block. `signoff run signoff/sabrel.toml`: power_up 26.5 mV tt, 24.8 slow, 33.7 fast; tune_rises met at all three corners |
| F9 | Rejection at slow was 23.39 dB in the high range (code 17), against 25; high-range Q spread from 0.666 at slow to 0.760 at fast | C_C across R_S adds a zero: its phase lead raised the gain near 5 f_c (the slow response was −27.9 dB at 79 MHz against −34 dB for an ideal biquad), and its lead scales with R_S·C_C, both high at slow and low at fast, while the cores' lag does not follow it. Without C_C, in a scratch copy, the cutoff bench gave a high-range Q of 0.821 slow, 0.829 tt and 0.837 fast: the excess Q hardly moves with the corner, so a capacitor ratio can take it | C_C removed, node-B trim raised from 0.10 pF to 0.61 pF. A first try of 0.75 pF gave Q 0.685 at tt (cutoff bench, tt); 0.61 pF gives, in `signoff run signoff/sabrel.toml`, rejection 27.67 dB tt, 27.46 slow, 27.79 fast, high-range Q 0.705 to 0.715 and low-range Q 0.693 to 0.696. The trim lowers f_c at code 0 in the high range to 4.9 MHz at tt, so the found codes rose to 16 to 20; the largest relative step is now 6.3% at slow near code 0, a code used only where the passives run low, which the crossings item covers |
| F10 | At slow and code 63, the slave cascodes that feed the cross-mirror inputs (xmsc1b, xmsc2b in every core) had 64 mV of V_DS against 121 mV of V_DSsat, 57 mV into triode; at the code in use (15) their margin was 38 mV | The pfet_01v8 cross mirror of F8 needs more V_SG cold than the LVT mirror did, which lowers the mirror input node | Fixed in the second cut by F15 and F17: `make headroom` (commit bb027de, slow) shows every device at least 96.9 mV out of triode at the code in use (20) and 56.9 mV at code 63 |
| F11 | A capacitor across R_T, meant to cancel the pole of R_T with the slave gates, took 0.6° of about 17° of excess phase a core | The R_T pole gives about 5.6° of it; most of the rest is at the master node, which a capacitor across R_T does not reach | Dropped (core bench, scratch copy); the node-B trim takes the excess phase |
| F12 | With the CMFB's current split into xp and xn by resistors, Gm fell 12%, by a different amount at each code | The split joins xp and xn through the resistors' common node, a differential shunt across the two cross-mirror inputs | One sink and one source, each split by a matched pair of 19.8 kΩ res_high_po_0p69 (l = 41), large against the diode node's 2.7 kΩ |
| F13 | A wider CMFB error pair cut node A's common-mode margin at fast to 41° | Its larger g_m raised the crossing of node A's loop, where three cores' loops add | 0.45 pF from each side of node A to vss and 100 fF on the CMFB's internal node; cmfb_pm 60.9° fast, 63.6° tt, 65.8° slow (cmfb bench, commit bb027de) |
| F14 | CMFB mirrors of L = 1 µm lowered the margin further | Their poles fell towards node A's crossing | Kept at L = 0.5 µm |
| F15 | With the second cut's first sizes, the slave-b cascodes were about 40 mV into triode at slow, code 63 | The slave cascode bias (xr3, 40 kΩ) left the cascode too little V_DS under the cross-mirror diode node | xr3 27 kΩ (l = 57) lowers vcns by about 100 mV; min margin 54.8 mV at code 63 (`make headroom`, slow, work tree on cb976f4) |
| F16 | The larger node-B trim pushed the high range's codes up | More capacitance at node B needs more Gm | The banks' fixed capacitor cut from 0.78 to 0.45 pF at that step (0.51 pF after scaling with Gm) |
| F17 | Cross mirror 60/1 (for its offset share) left the slave-b cascodes 21.9 mV from triode at slow, code 63 | The longer device needs more V_SG, which lowers the diode node | Cross mirror 75/0.8, the same 60 µm² at W/L 94: 56.9 mV (headroom bench, slow, bb027de). Slave cascodes of 60/0.5 with a 1/15 replica gave 44.3 mV too, but raised q_high at fast to 0.767 (cutoff bench, scratch copy), so were not kept |
| F18 | Cross mirror 80/1 cut node A's margin at fast to 55.1° | Its gate capacitance lowers the pole at xp and xn inside the common-mode loop | 60 µm² (75/0.8): 60.9° |
| F19 | With one fixed trim of 3.36 pF, q_low was 0.667 at slow against 0.66 while q_high was 0.754 at fast against 0.76 | The fixed trim across node B takes the high range's excess phase and lowers the low range's Q with it | The trim split by range (F21). Before that, a larger fixed bank capacitor (0.72 pF) did not narrow the high range's spread (0.063) and pushed the found codes to 48 at fast (cutoff bench, scratch copy) |
| F20 | Mirrors of twice the area (55.2/2.83 and 18.4/2.83) spread q_high over 0.091 from slow to fast | The mirror capacitance adds excess phase that moves with the corner | Mirrors of 1.5 times the area (48/2.45 and 16/2.45): spread 0.069 |
| F21 | At the slow, hot crossing (ss, 1.71 V, 85 C, passives high) q_high was 0.763 against 0.76 (`make crossings`, commit bb027de) | The high range's Q rises with temperature (0.686 at slow, −40 C; 0.754 at fast, 85 C): the lag at the 1/g_m nodes grows as g_m/I_D falls when hot, and no fixed trim also keeps q_low above 0.66 | A new cell, trim: 2.07 pF across node B in both ranges, and 1.29 pF more through transmission gates in the high range alone. Four sizes were tried in scratch copies (cutoff bench at tt, slow, fast and the two crossings with the widest Q); 32 × 32 and 25.2 × 25.2 µm give q_low 0.703 to 0.717 and q_high 0.684 to 0.741 at the three corners (commit 5d97aa8) |
| F22 | At the two 1.71 V, 85 C crossings the DAC's PMOS copy of the vtp diode (xmc, pfet_01v8_lvt 12/8), which feeds the vtn diode, was 23 mV (slow, hot) and 35 mV (fast, 1.71 V) into triode at code 63; no row missed (`make crossings`, commit 5d97aa8) | At 37 µA its V_DSsat is 0.79 to 0.83 V, and the nfet_01v8 vtn diode takes about 0.95 V of the 1.71 V | The vtn diode and the tune sinks it copies to made nfet_01v8_lvt 8/4: at least 40 mV at code 63 at all five crossings and the three corners; the sinks' flicker fell from 28.5 to 7.9 µVrms (commit 69a2b10; headroom and noise benches) |
| F23 | The static common-mode error is 15.7 mV at the slow, hot crossing (code 0, high range), against the 15 mV this project aims for at every code; power_up there is 12.7 mV against 50 (schematic, 69a2b10; 15.9 and 12.8 mV with the drawn core, 2887567) | An operating-point probe shows the CMFB's error pair 17% out of balance: its ratio-2 mirrors (sink 2/0.5 from a 1/0.5 diode, source 4/0.5 from 2/0.5) copy 2.34 and 1.88 times, the narrow-width effect of F6 plus λ at L = 0.5 µm | Open. Sink and source made of unit-width copies brought the slow, hot figure at code 0 to −9.4 mV, but the largest error then moved to code 63, where the loop gain is lowest (41 dB), at 17.3 to 23.3 mV at the three corners and four of the crossings (startup bench, scratch copy), so it was not kept. More loop gain at code 63 without costing node A's margin is the fix; listed in signoff/pending |
| F24 | The first drawing failed DRC in 16 rule groups: off-grid vertices, mcon spacing on the resistor heads, metal-3 least area, MIM plate spacing to other metal 3, spacing to metal wider than 3 µm (`signoff run signoff/gm_core.toml --only drc,lvs`, work tree before 96926a0) | Units placed at arbitrary offsets and landings off the 5 nm grid; the 0p69 and 1p41 resistor heads already carry mcon and metal 1, where the script added more; a lone via stack leaves 0.16 µm² of metal 3; the router kept only 0.3 µm from the MIM plates | Offsets on a 10 nm grid and landings on 5 nm; heads landed on their own metal 1; 0.5 µm squares of metal 3 and 4 at via stacks and ports; metal 3 kept 1.4 µm clear of the MIM plates and 0.4 µm from plates wider than 3 µm. Clean in both decks, LVS matched |
| F25 | The router could not reach the bottom-plate strips of the sense capacitors | With metal 3 kept off the plates, metal 4 between the capacitors was the only way in, and nets routed earlier closed it | The capacitors 4 µm apart, and a net that fails is routed first on the next try (at most eight tries; one is needed now) |
| F26 | The 60-segment sense resistors gave 462 poly.9 and 60 P+poly.1a errors, and LVS found 1982.9 µm against 2010 | The segment length, 33.4237 µm, was off the 5 nm grid | Segment length snapped to 10 nm, 33.42 µm: clean, 2008.7 µm extracted |
| F27 | On the first extracted core q_high was 0.747 slow, 0.789 tt and 0.833 fast against 0.76 (`signoff run signoff/sabrel.toml`, work tree before 96926a0) | The wiring of the node-loading nets (node A takes three cores' outputs and sense inputs and two cores' inputs) and of the mirrors' internal nodes; node A is small in the high range | Compact floorplan, then the capacitors recentred (F28); see "The drawn core and the high range's Q" |
| F28 | Recentring by the trim alone (1.64 pF) brought q_high to 0.771 at fast but f_c at code 63 to 9.51 MHz at the slow, hot crossing, below the 10 MHz that the search must reach | More capacitance at node B lowers f_c as it lowers Q | The banks' fixed part cut from 0.51 to 0.30 pF, which lowers node A's share and raises f_c, with the trim's high-range part at 1.45 pF: q_high 0.670 to 0.757 at the corners, f_c at code 63 11.7 MHz at the slow, hot crossing |
| F29 | In the first run with the drawn core the planted CMFB fault went uncaught: power_up passed | The patch edits cells/cmfb.sp, but the filter now simulates the layout, which the fault's copy did not rebuild | The fault entry rebuilds the layout from the patched schematic (its build key); caught |
| F30 | In the gm_core configuration tune_ratio failed as "met on the schematic" | The bias, tune DAC and bank were listed as its cells with no layout | gm_core is its only cell; the tune deck includes the other three as schematics, its fixture, where a configuration does not supply them |
| F31 | At the fast, 1.71 V crossing the straight slaves are 34.6 mV from triode at code 63, against 40.0 mV on the schematic; no row misses (headroom bench in `make crossings`, commit b3289cc, the layout of 2887567) | The drawn slaves are two fingers of 8 µm and copy a little more current than the schematic's single 16 µm device; slave cascodes of two fingers instead of four gave 34.6 mV as well | Not mended: the plan's 40 mV is set at the slow corner, where the least margin at code 63 is 50.5 mV (`make headroom`), and the code in use there keeps 58.8 mV; kept as a margin to watch |
| F32 | The model bench's fit of the relation stopped at the edge of its search at fast (n = 1), and the bench failed (`signoff sim signoff/sabrel.toml model --corner fast`, work tree before 3ce68da) | The four parameters are fitted together, and at 85 C the curve wants a slope factor of 0.91 with a larger fall term | The search for n widened to 0.5 to 3, with n stated as a fitted slope rather than the device's |
| F33 | With the R_T fault planted, the model bench failed instead of giving a figure: its fit also stopped at an edge | The relation read the R_T drop of mirror 1 alone, which the fault halves while Gm is the mean of both mirrors | The R_T drop is the mean of the two mirrors' drops; under the fault the fit holds (0.21%) and the bench prints model_agreement, which fails |
| F34 | The loop's first search ran 32, 48, 56, 60 at tt, each step up, and the logic saw the clock at twice its rate (scratch trace of the loop bench's transient) | The logic's input bridge had two thresholds, so a rising clock went 0 to x to 1, and Icarus took both changes as edges | One threshold at half the supply for every input of the logic; the search then went 32, 16 in the low range |
| F35 | power_auto stopped at 48 µs with "time reversal in Icarus Shim VPI" (`signoff sim signoff/sabrel.toml power_auto --corner tt`, work tree) | With d_cosim's default 1 ns delay an output of the logic fell inside an analog step that ngspice then cut back, which the co-simulator can't undo | The logic's outputs come 10 ns after its clock edge, longer than the 5 ns step bound, in the loop and power_auto benches |
| F36 | The first loop bench ran past the 1500 s that a bench gives one ngspice run | A pulse clock with 0.5 ns edges set four breakpoints a cycle (40 µs from the reset took 94 s of CPU), and the doubled clock of F34 lengthened the search | The clock is a sine that the logic's bridge squares (55 s for the same 40 µs), xtrtol 7 and a 5 ns step bound; a range now locks in 395 to 467 s of CPU |
| F37 | The master did not oscillate at β1 at fast (master bench, oscillates 0; it ran at β2) | Each comparator's second-stage NMOS had the load mirror's W/L at half its current, so at balance it pulled its output low and read "crossed", an offset of tens of mV at ff, 85 C. With both comparators crossed at once the latch held both chopper phases on and shorted the core's input | Second-stage NMOS 1/1, half the load's W/L, so its gate sits at the load's voltage when balanced; the master runs at all three corners. The offset had hidden the comparators' delay: the β1 period at tt rose from 201.1 to 275.3 ns and the difference from 400.0 to 406.5 ns (5 ns bound), and the targets were set afterwards |
| F38 | `.ci/run` on fd45ef7 in a fresh clone took 46 minutes of wall time on 8 cores (224 CPU-minutes), against the 30 minutes CI is held to; the rows took 27 minutes and the planted faults 19 more | Each ngspice session of the filter spends about 15 s setting up the kit's devices before its first analysis, and an operating point takes about 2 s. Every bench that needed the code swept all 64 codes in one session and its neighbours in another, the offset bench made three sessions a sample, the startup bench ran 66 operating points after its transient for a figure no row judges, and signoff runs a fault's corners one after another, so the R_T fault's model bench, two full searches a corner, ran 19 minutes after the rows had finished | The code search bisects in one ngspice session held open in pipe mode (the two ends, six halvings, then a fine sweep of the nearest code and its neighbours: 11 operating points in place of 67); the cutoff bench still sweeps every code, in the same session as its fine sweep; the offset bench reads its operating point in its search's session; the model bench runs its two ranges side by side; the static common-mode sweep is a deck of its own, cm_static, which `make crossings` runs. At tt each bench repeats the CI's figures exactly (main, cutoff, model, startup and cm_static, and the offset bench's first three samples), and a search takes about 29 s in place of 120 to 150 (single benches alone on commit 14162ef: main 4.6 minutes, model 1.2, cutoff 3.5, offset 28 s a sample). The CI that closes the loop's in-use work gives the new total |
| F39 | The first bench on a pipe-mode session hung after its first batch of commands | Into a pipe, ngspice holds its output back until it reads later input, so the marker echoed at the end of a batch never arrived | ngspice's output goes to a pseudo-terminal, where it is line-buffered; a batch's end is then seen as soon as it is written |
| F40 | HD3 is −43.3 dBc at the fast, cold crossing at its code in use, 6, against the −46 dBc stretch goal; the −40 dBc row is met (`signoff sim sweeps/crossings.toml hd3 --corner fast_cold`, circuit of fd45ef7) | The input pair compresses by 1.49% at full scale (0.59 I_B peak, R_S 15% low and cold), and at code 6 the unbalanced mirrors' expansion, which grows with R_T·I_T, cancels only 0.26 pp of it; the CMFB split adds 0.41 pp | Open, listed in signoff/pending; candidates in "HD3 at low tune codes" |
| F41 | main_auto failed at the slow, hot crossing: one period of the master at the second threshold in its records (`make crossings` on befcee5) | The bench placed the logic's threshold switch from the master's frequency typed in from tt, with 12% of spread for a slower master; at code 16 at slow_hot the master runs at 2.84 MHz against 3.61 at tt, 21% slower, so the switch came after the records | The bench first runs the tune part alone at the warm code at the corner (the long records' master deck, 64 periods, about 18 s) and places the switch from that frequency: the switch then comes 0.18 µs (tt) and 0.15 µs (slow_hot) after the prediction, and function_auto is 28.89 dB at tt, unchanged, and 32.96 dB at slow_hot (`signoff sim signoff/sabrel.toml main_auto --corner tt`, `signoff sim sweeps/crossings.toml main_auto --corner slow_hot`, work tree of 5e2866d) |
| F42 | main_auto's first search for its stored code (32 periods a threshold, codes one apart) stopped `.ci/run` of 5d8fc32 at fast: D read 989.2 at code 16 and 990.8 at 17, where they fall some 25 counts apart | On the 5 ns step bound the single periods scatter by 3 to 4 ns in a pattern set by where the steps fall, and the mean of 32 did not average it down as one over √32: T1 at code 17 read 258.4 ns where the trend of its neighbours puts it near 262.7. The same code also reads D up to 12 counts (1.1%) apart in two sessions of 64 periods (1061.8 in `make loop_temps` on ab532a5, 1073.7 in the stored-code search, ff, 1.89 V, 85 C, code 32), well past the count_noise of about 2.5 counts that the records print from the single periods' spread | The stored code comes from two codes three apart at 64 periods, about 60 to 90 counts apart, rounded from the fit in log D: 16 / 32 at tt, 14 / 26 at slow and 14 / 33 at fast (scratch runs of the search on c0509e1's bench against CI's netlists), within a code of the loop bench's 16 / 32, 14 / 26 and 14 / 32. The mismatch record, started at 32 periods to halve its time, was stopped before a sample finished and returned to 64 |
| F43 | `.ci/run` of 39019a0 took 31 min 13 s of wall time on 8 cores (202.7 CPU-minutes), over the 30 minutes CI is held to; the rows took 1620 s and the planted faults 220 s. The first mending, on a1b3534, took 32 min 33 s (219.2 CPU-minutes; rows 1699 s, faults 224 s) | CI is bound by the cores, not by one chain: after the locked rows' benches (about 520 s), the loop and main_auto benches at three corners, each running its two ranges side by side, with power_auto and the master, kept 14 to 20 ngspice runs on 8 cores, and ngspice's cpu for the same work rose with that load (the loop bench's 629 / 691 s at tt in the run of a1b3534 against 560 / 616 s in that of 39019a0, the same circuit and deck). main_auto's stored-code search (c0509e1) had added about 1,100 s of ngspice cpu and lay on its longest chain, with the master alone at the warm code run again after it. On a1b3534 the search's codes ran a session each, side by side, which made more runs than cores at once and cost more cpu; that run also took the system's Python 3.13 and numpy 2.5.5 (a cleared environment), where the others took the machine's default Python 3.11, and its figures differ in the fourth digit (hd3 −48.8743 against −48.8745 dBc at tt) and the offset's 3σ by 1.6 mV. signoff ran each planted fault's corners one after another (the run folders' times), so the R_T fault's three model benches, each ending in a 35 µs tone on a 2 ns step bound, took 218 s | main_auto takes the master alone at the warm code from its search, whose sessions hold the same deck's periods over the same windows (identical figures at tt, 63687e3), and keeps one session a round; power_auto reads its window at 22 to 32 µs after the logic's settling wait, in a 32 µs transient in place of 50 µs (2.70178 against 2.70177 mW at tt); the hd3 and model benches bound their tone's step by the record's spacing, 4.88 ns (HD3 −48.8748 against −48.8745 dBc, dynamic_range 57.1254 dB unchanged, tt, ebb8c79, and the model's tone in 54% of the cpu); pytest and gm_core's sign-off run beside the filter's. `.ci/run` of ebb8c79 in a fresh clone with an empty HOME then took 27 min 51 s (187.7 CPU-minutes; rows 1484 s, faults 174 s), with HD3 −48.8748, −49.2647 and −50.2065 dBc (−48.8745 at tt in CI of 39019a0), power_auto 2.70178 mW, and every row of the README's tables as CI of 39019a0 gave it to the digits printed there (loop_cutoff_high 5.71563% at slow in both); the locked rows' benches ended at about 390 s in place of 520, mostly from the hd3 bench (125 to 148 s a corner against 331 to 425) |
| F44 | The first 30-sample run of `make loop_mismatch` (JOBS=8, in a clean clone of 39019a0) stopped: all eight samples of its first wave ended with a KeyError after about 35 minutes each, once their master sessions at 27 C were done | The bench prints each master code with its D and the filter's cutoff there; the master's codes are both ranges' (14 to 19 and 30 to 35 in sample 1), and since c700a22 the filter's cutoff is swept only at every fourth code and within twelve codes of each range's own target, so the low range had no cutoff at code 30. The proof runs swept all 64 codes, and the windowed sweep had not run a whole sample | The line prints "f_c not swept" for such a code (a1b3534); the figures never used those codes. The run was stopped and started again on a1b3534 |
| F45 | Sample 3 of the mismatch record (a1b3534) failed at 85 C: "D does not fall with the code: 766.43 at code 39, 771.20 at 40" | D should fall by about 15 counts from code 39 to code 40 (some 2% a code) and rose by 4.8: the 64-period means on the 5 ns step bound scatter by about that much (F42: one code read 12 counts apart in two sessions). The rule's table refuses a D that does not fall, so the sample gives no figure | Open: the failed sample stays in the record as failed. A tighter step bound for the master sessions, or D fitted over more codes than the two about the pick, would take it on; neither was tried |

## Open items

Every row that a transistor bench judges is met at the three corners and at the five crossings with gm_core drawn and extracted, noise and offset included. The Verilog-A model meets model_agreement within 0.96% at the three corners, and the planted R_T fault is caught by tune_ratio, model_agreement and model_tune_ratio. Open, and listed in signoff/pending: the static common-mode error at the slow, hot crossing (F23; 15.9 mV against the 15 mV aimed for, with no row missed), and the dynamic range stretch row, 57.1 dB at tt against 60, bound by the power row ("The model"). Margins to watch: q_high 0.670 at slow and 0.757 at fast against 0.66 to 0.76, the spread of 0.087 being nearly the window; tune_ratio 2.58 at the fast, 1.71 V crossing against 2.5; the straight slaves 34.6 mV from triode at code 63 at the same crossing (F31); HD3 −48.9 dBc against the −46 dBc stretch goal. The offset runs of 300 samples and at the slow corner have not been repeated on the drawn core. The tune devices are not segmented (rule 3); the noise row does not need it.

The tuning loop is closed in ngspice on the transistor master, tune DAC and bias with the logic in Icarus: loop_cutoff_low is met at the three corners (0.86%, 2.30% and 1.07%, `.ci/run` of ebb8c79), at the five crossings (0.31 to 1.66%, `make crossings` on ab532a5) and at the nine conditions of the record over temperature (within 2.30%, `make loop_temps` on ab532a5), the loop locks at each, and power_auto is 2.70 mW at tt. loop_cutoff_high misses at slow (5.72%), at the slow, hot and fast, cold crossings (6.19 and 8.28%) and at five of the nine conditions over temperature (up to −8.29%), and is pending with its bound, the cores' excess phase. The whole filter runs in automatic mode with its master and logic from the code the loop keeps at its lock, and function_auto is met at the three corners (28.83 dB or more) and the five crossings (28.45 dB or more) with the master's largest line at the output 72 dB below the pass tone. HD3 at the fast, cold crossing, −43.3 dBc at its code 6, misses the −46 dBc stretch goal (F40, "HD3 at low tune codes"), and typical_low is 0.55 dB inside it. The mismatch record's 30-sample run had not ended (five samples: the low range within 3% with the trim, the high range out by up to +8.16%; doc/runs.md): by part the master against the filter is 2.50% (low) and 3.17% (high) at one sigma (master_shares, af448f3), against the plan's 1.2 to 1.5% and beyond the trim's ±4% at 3σ; in the five samples one trim of five went to an end of its range (0) and the high range missed in all five, most of it the master term without mismatch at the temperature ends; the master's string, R_S and a trim range that covers 3σ are the levers for the mismatch's share. The logic's sign-off is open (signoff/pending).
