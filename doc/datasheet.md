# Sabrel datasheet

Sabrel is a fully differential second-order gm-C low-pass filter for the channel selection of a narrowband receiver's baseband, on SKY130. A range pin selects a 2 MHz or a 10 MHz cutoff, and a static 6-bit tune code sets the cutoff within the range across the spread of the chip's resistors and capacitors. Four identical tunable transconductors form a Tow-Thomas biquad with a Q of 0.707; each is a degenerated PMOS pair into two unbalanced NMOS current mirrors whose gain is set by the tune current I_T through a resistor R_T in the mirror's gate loop. In automatic mode a master-slave tuning loop sets the code from a 16 MHz reference and holds the cutoff over temperature. A Verilog-A model of the transconductor, with its parameters fitted to the drawn core at each corner, comes with the IP for system simulation and long records.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | input | differential input, common mode at vcm ± 25 mV, 300 mVpp differential full scale |
| voutp, voutn | output | low-pass output, common mode at vcm, for 0.2 pF per side |
| vcm | output | common-mode reference for the driving stage, 0.65 V at 1.8 V, high impedance |
| range | input | static; low selects 2 MHz, high selects 10 MHz |
| code5 to code0 | input | static binary tune code; 0 is the lowest Gm. In manual mode a code holds the cutoff within 3% only near the temperature where it was chosen (Automatic mode below gives the code's move with temperature and with the supply), so a code set once needs automatic mode or a new search at the operating temperature. In automatic mode a nonzero code at rst_n's release is the loop's warm start |
| clk | input | the loop's reference clock, 16 MHz ±100 ppm |
| auto | input | static; low: manual mode, the code pins set the code and the master is off; high: automatic mode |
| rst_n | input | the loop's reset, active low; on its release in automatic mode the loop searches, then tracks |
| trim3 to trim0 | input | static; moves the loop's target by 0.5% of f_c a step; 8 is no move |
| locked | output | high once the loop's search has ended and while its count stays within ±3% of the target |
| iref | input | 10 µA reference current, sunk into the bias block |
| vdd, vss | supply | 1.71 V to 1.89 V |

## Conditions

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| slow | ss | 1.71 V | −40 C | high |
| fast | ff | 1.89 V | 85 C | low |

Every figure below is simulated in ngspice with the kit's models. The benches drive the inputs through 1 kΩ a side from a source centred on the filter's own vcm, load each output with 0.2 pF, and set range and code through 1 kΩ. The netlist column says what was simulated: "extracted core" is gm_core extracted from its layout (Magic, capacitance only) with the bias, tune DAC, banks and trim as schematics; "model" is the filter with its four transconductors replaced by the Verilog-A model and every other block as in the extracted-core netlist.

## Results

The transistor and model figures come from `signoff run signoff/sabrel.toml` in `.ci/run` of commit ebb8c79, whose circuit and layout are those of this release (the circuit of befcee5) (the model bench runs in it); the IM3 figure from the model's two-tone record on commit 3ce68da. The tune code is the one each bench's own search finds. Adding the master to the netlist changed which mismatch draw each device takes, so the offset figure differs from the release before the loop (−16.8 / +18.1 mV).

| Quantity | Netlist | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| Low-range cutoff error from 2.0 MHz (code) | extracted core | 0.86 % (16) | 0.86 % (15) | 1.07 % (14) | ≤ 3 % |
| High-range cutoff error from 10 MHz (code) | extracted core | 0.38 % (32) | 0.73 % (28) | 0.80 % (32) | ≤ 3 % |
| Q of a second-order fit to the gain up to 3 f_c, low / high range | extracted core | 0.719 / 0.712 | 0.709 / 0.670 | 0.726 / 0.757 | 0.66 to 0.76 |
| Rejection of 5 f_c against f_c/10, both ranges | extracted core | 28.90 dB | 28.30 dB | 29.10 dB | ≥ 25 dB |
| HD3, 300 mVpp at 200 kHz, low range | extracted core | −48.9 dBc | −49.3 dBc | −50.2 dBc | ≤ −40 dBc |
| Output noise, 1 kHz to 2 MHz, low range | extracted core | 148.5 µVrms | 143.8 µVrms | 147.9 µVrms | ≤ 250 µVrms |
| Output offset, mean ± 3σ, 30 samples | extracted core | −22.3 / +21.3 mV | | | within ±30 mV |
| CMFB phase margin, least of nodes, ranges and codes | extracted core | 63.9° | 65.6° | 61.8° | ≥ 55° |
| Gm at code 63 over code 0 | extracted core | 3.10 | 3.80 | 2.61 | ≥ 2.5 |
| Supply power, high range, code 63 | extracted core | 3.30 mW | | | ≤ 4 mW |
| Output common-mode error after a supply ramp | extracted core | 4.9 mV | 8.0 mV | 1.4 mV | ≤ 50 mV |
| −3 dB frequency, model against transistors, low / high range | model | +0.06 / +0.91 % | +0.12 / +0.90 % | −0.24 / +0.99 % | within 4 % |
| Output noise, 1 kHz to 2 MHz, low range | model | 147.2 µVrms | 142.8 µVrms | 146.4 µVrms | |
| HD3, 300 mVpp at 200 kHz, low range | model | −50.1 dBc | −50.9 dBc | −51.8 dBc | |
| Dynamic range, 300 mVpp full scale over the noise, low range | model | 57.1 dB | 57.4 dB | 57.2 dB | stretch ≥ 60 dB, not met |
| IM3, two tones of 143 mVpp at 0.9 and 1.1 MHz, low range | model | −45.6 dBc | | | |

The Q row is a least-squares fit of a second-order low-pass to the gain in dB at the found code, from a hundredth of the target cutoff up to three times the measured cutoff. The high range's response is not second order. The cores' parasitic poles droop its passband and steepen its fall beyond f_c, so its fitted Q depends on the span of the fit and is not the Q of the filter's poles. The offset and power rows are set at tt alone, as the specification sets them. The dynamic range stretch goal is not met; the design notes give the bound. HD3 grows as the tune code falls, since the mirrors' expansion that offsets the input pair's compression grows with the tune current: at the fast, cold crossing (ff, 1.89 V, −40 C, passives low), where the search finds code 6, it is −43.3 dBc, within the −40 dBc row but not the −46 dBc stretch goal (hd3 bench outside CI, design notes "HD3 at low tune codes").

## Automatic mode

The loop's master is one gm_core as drawn, integrating ±25 mV about vcm onto 4.7 pF, with two comparators at one and three times that swing and a latch that turns the chopper at each threshold. The logic counts clk over 160 periods (low range) or 224 (high range) at each threshold, and the difference of the two counts, free of the comparators' delay, is compared with a target fixed at tt: 1033 counts in the low range and 1064 in the high range. From rst_n's release the loop searches for about 0.5 ms, ends on the nearer of the two codes about the target, then tracks without dithering between codes. In manual mode the master draws 3.7 nA (tt, code 63).

| Quantity | Netlist | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| Low-range cutoff error at the loop's code (code) | master and bias as schematics around the extracted core, logic in Icarus | 0.86 % (16) | 2.30 % (14) | 1.07 % (14) | ≤ 3 % |
| High-range cutoff error at the loop's code (code) | as above | 0.38 % (32) | 5.72 % (26), not met | 0.80 % (32) | ≤ 3 % |
| Lock time from rst_n's release, low / high range | as above | 641 / 659 µs | 639 / 501 µs | 469 / 487 µs | |
| Rejection of 5 f_c against f_c/10, warm start at the stored code (16 / 32 tt, 14 / 26 slow, 14 / 32 fast), master running | the whole filter with its master, extracted cores, logic in Icarus | 28.89 dB | 28.83 dB | 29.10 dB | ≥ 25 dB |
| The master's largest line at the output, against the pass tone (f_stop − 2f0, low range) | as above | −72.6 dBc | −73.8 dBc | −77.4 dBc | |
| Supply power, automatic mode, high range | master and filter, as above | 2.70 mW (32) | | | ≤ 4 mW |

The figures come from the loop, main_auto and power_auto benches in `.ci/run` of commit ebb8c79. The stored code is the one the loop keeps at its lock at the corner: main_auto finds it from the master alone, as the nearest code to where the master meets its target. The high range misses at slow because the cores' excess phase at 10 MHz makes the filter's cutoff move against the master's Gm/C with code and temperature; the design notes give the breakdown. In automatic mode the master runs beside the filter on the shared bias and tune lines: its strongest line at the output is the stop tone mixed with the master's second harmonic, which falls in the passband, 72 dB or more below a pass tone of 37.5 mV a side. Over temperature without mismatch (`make loop_temps` on ab532a5, doc/loop_records.md) the low range holds within 2.30% of 2 MHz at tt from −40 to 85 C and at the corners' process and supply at both temperature ends; the high range misses at five of those nine conditions, by up to −8.29% (ff, 1.89 V, −40 C). In the same record the code the loop picks at tt and 1.8 V moves from 10 at −40 C to 21 at 85 C in the low range, and from 21 to 41 in the high range, which is why a code held in manual mode does not hold the cutoff over temperature. The supply alone moves it little: at tt and 27 C the codes found at 1.8 V, 16 and 32, give 1.971 to 1.993 MHz and 9.997 to 10.073 MHz from 1.71 to 1.89 V, within 1.47% of 2 MHz and 0.73% of 10 MHz (cutoff bench, `signoff sim sweeps/supply.toml cutoff --corner tt_1v71,tt,tt_1v89` on d65be44, gm_core extracted; at 1.71 V the search picks 17 in the low range, and code 16's figure there is read from the bench's fine sweep of the neighbouring codes). Under mismatch the master and the filter stand 2.50% (low) and 3.17% (high) of f_c apart at one sigma before the trim (master_shares bench, first-order, design notes), so the trim's ±4% does not take out a 3σ sample; in the five samples of the 30-sample record that had ended (a1b3534, doc/runs.md), the trim found at 27 C held the low range within 3% at −40, 27 and 85 C, and the high range missed in every one, by up to +8.16% at 85 C; the full record is still to end.

## Curves

![frequency response](response.png)

The response of both ranges at the found code, extracted core (solid) and model (dashed) at the three corners; the two lie within 1% of each other in cutoff, so the dashed curves sit under the solid ones.

![tune curve](tune.png)

Gm of one transconductor against the tune code, half the differential output current per differential volt at 1 kHz with the outputs held at vcm: the extracted core (points) and the unbalanced-mirror relation fitted to it (lines). The relation misses the core by at most 0.52% at the 22 codes it is fitted to, at every corner.

![two-tone spectrum](twotone.png)

The output spectrum of the model with two tones at 0.9 and 1.1 MHz, each half the full scale, low range at tt, code 16: a coherent record of 40 periods of the 100 kHz grid (`make twotone`).

## Model

model/gm.va is one transconductor in Verilog-A, compiled for ngspice by OpenVAF (`make model` writes build/osdi/sabrel_gm.osdi, loaded with `pre_osdi`). Its ports are inp, inn, outp, outn, vcm and vss, and it drives i_outp = Gm·v_id into outp and the opposite into outn. Gm follows the unbalanced-mirror relation: the slave's gate sits V_T = R_T·I_T = vt_step·code above the master's, and

    Gm = gm0 · F(x_m + V_T / (2 n U_T)) / F(x_m) / (1 + theta·V_T),   F(x) = ln(1 + e^x) / (1 + e^−x),

the EKV transconductance shape, which in strong inversion gives the reference paper's a_i = 1 + R_T·sqrt(K/I_B)·I_T (Bonteanu, "On the Use of Controlled Gain Current Mirrors in the Implementation of Tuneable Transconductors", section 2, equation 8). The input drives a cubic, v_id + (a3/a1)·v_id³, then the parasitic response (1 + c1·s)/(1 + b1·s + b2·s²). The model adds the differential input and output admittances, an input-referred noise of s_white + k_flicker/f, and holds the output common mode at vcm through g_cm, as the CMFB does.

The model bench fits every parameter to simulations of one extracted gm_core at the corner: the relation to Gm and the mean R_T drop of the two mirrors at 22 codes, and the rest at the code each range's search finds (the short-circuit Gm from 1 kHz to 30 MHz, the DC transfer over ±150 mV, the admittances at the range's cutoff, and the input-referred noise from 1 kHz to 2 MHz). It then simulates the filter with the model in place of the four cores, at the same code. Parameters at the low range's code, model bench on commit 3ce68da:

| Parameter | tt (code 16) | slow (code 15) | fast (code 14) |
|---|---|---|---|
| gm0, Gm at code 0 | 59.43 µS | 63.04 µS | 59.12 µS |
| x_m, n, theta | 0.424, 1.228, 4.77 /V | 0.635, 1.436, 2.74 /V | 0.244, 0.913, 9.59 /V |
| vt_step, R_T drop a code | 2.979 mV | 3.219 mV | 2.676 mV |
| Gm at code 63 over code 0 | 3.104 | 3.802 | 2.609 |
| Largest misfit of the relation, 22 codes | 0.42 % | 0.52 % | 0.45 % |
| a3/a1 | −1.141 /V² | −1.069 /V² | −0.938 /V² |
| Poles, zero of the parasitic response | 84.6 and 43.6 MHz, −150.9 MHz | 104.0 and 41.8 MHz, −181.9 MHz | 70.7 and 46.7 MHz, −134.8 MHz |
| Output conductance, capacitance (differential) | 0.278 µS, 109 fF | 0.267 µS, 121 fF | 0.298 µS, 98 fF |
| Input capacitance (differential) | 156 fF | 128 fF | 183 fF |
| White input noise, flicker corner | 53.2 nV/√Hz, 17.4 kHz | 51.3 nV/√Hz, 19.8 kHz | 53.1 nV/√Hz, 14.5 kHz |

A negative zero is in the right half-plane. n in the fit is not the slave device's own slope factor, which is at least 1. It is the scale that turns the tune drop into the shape's argument, V_T/(2·n·U_T), so it also takes in what the relation leaves out (the slave's body effect and source degeneration, and the share of the drop that moves the slave's own current), and over the 0 to 128 mV of drop that the codes span n, x_m and theta trade against one another, theta taking more of the curve's bend at fast. Held to n ≥ 1, the fit at fast ends on the bound, n = 1 with x_m = 0.609 and theta = 5.06 /V, and its largest misfit over the 22 codes rises from 0.45% to 1.16%; at tt and slow the free fit is above 1 already and holding it changes nothing (model bench, `signoff sim signoff/sabrel.toml model --corner C` on commit 14162ef, whose free fit repeats the table's figures; figures mirror_n1_*). The model keeps the free fit, the smaller misfit. The model holds only what it was fitted to: the code and corner of its parameters, a differential input within the full scale, and the output common mode at vcm. It has no offset and no mismatch, so a circuit fault that unbalances the two mirrors (the planted R_T fault, which drives the filter's outputs to the rails at the codes its search then finds) puts the transistors 58 to 68% from the model at tt.
