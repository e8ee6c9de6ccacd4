# Sabrel

Sabrel is a second-order gm-C channel-select low-pass filter for the baseband of a narrowband receiver on SKY130. It has a 2 MHz and a 10 MHz range, and a 6-bit tune code sets the cutoff within each range across the spread of the chip's resistors and capacitors. Four identical tunable transconductors form a fully differential Tow-Thomas biquad with a Q of 0.707. Each transconductor is a resistively degenerated PMOS pair feeding two unbalanced NMOS current mirrors, whose gain is set by a tune current through a resistor in the mirror's gate loop (structure "b" of Bonteanu, "On the Use of Controlled Gain Current Mirrors in the Implementation of Tuneable Transconductors", Bulletin of the Polytechnic Institute of Iași, 2017, sections 2 and 3). Every block is transistors and the kit's resistors and capacitors, with no ideal element inside the IP.

This is the second cut of the transconductor. Every row of the specification that a transistor bench judges is met on the schematic at the three sign-off corners, noise and offset included. What is still open stands in `signoff/pending`: the Verilog-A model and its rows, the drawn and extracted core, the datasheet, and one common-mode figure at a crossing of the specification's ranges. The project needs the `signoff` sign-off tool, and only a sign-off run whose last line is `SIGNOFF PASS` is signed off; while items are pending, the run ends `SIGNOFF OPEN`.

## Block diagram

```
  vinp,vinn --> G1 --> node A (band-pass) --> G4 --> node B (low-pass) --> voutp,voutn
                         ^    |     ^                    |
                         |    +---> G3 (damping, inverted)|
                         +--------- G2 (inverted) <------+
          node A: cap_bank x1            node B: cap_bank x2, trim (2.07 pF, +1.29 pF high range), output load
  iref --> bias --> tail, cascode and CMFB gates, vcm
  iref --> tune_dac --> vtp, vtn --> tune sources and sinks in every transconductor
```

## Results

All figures come from the schematic netlists (no layout is drawn yet, and no model is built), simulated in ngspice with the kit's models at the three sign-off corners: tt (1.80 V, 27 C), slow (ss, 1.71 V, −40 C, resistors and capacitors high) and fast (ff, 1.89 V, 85 C, low). Each was made by `signoff sim signoff/sabrel.toml BENCH --corner C` on commit 69a2b10, one run a bench and corner, the same benches that `signoff run signoff/sabrel.toml` runs in CI. The offset row is 30 fixed-seed mismatch samples at tt, as the sign-off runs it; the slow corner's figure and the 300-sample figure (−21.3 / +21.1 mV at tt) are runs outside CI on the same commit (doc/runs.md). A figure marked with an asterisk is not met or not built and is listed in `signoff/pending`.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Rejection of 5 f_c against f_c/10, both ranges (function, function_typical) | ≥ 25 dB | 28.60 | 28.29 | 28.62 |
| Low range −3 dB error from 2.0 MHz (cutoff_low) | ≤ 3 % | 0.42 (code 18) | 0.22 (code 16) | 0.30 (code 17) |
| High range −3 dB error from 10 MHz (cutoff_high) | ≤ 3 % | 0.07 (code 35) | 0.85 (code 30) | 0.31 (code 36) |
| HD3 at 300 mVpp, 200 kHz, low range (hd3, hd3_stretch) | ≤ −40 dBc, stretch ≤ −46 | −49.0 | −49.3 | −49.7 |
| Output noise, 1 kHz to 2 MHz, low range (noise) | ≤ 250 µVrms | 146.9 | 141.1 | 147.4 |
| Output offset, mean ± 3σ, 30 samples at tt (offset) | within ±30 mV | −21.3 / +18.7 | −24.8 / +21.6 (30 samples, outside CI) | — (run at tt) |
| CMFB phase margin, least of both nodes, both ranges, codes 0, 32, 63 (cmfb_pm) | ≥ 55° | 63.6 | 65.8 | 60.9 |
| Gm at code 63 over code 0 (tune_ratio) | ≥ 2.5 | 3.24 | 4.04 | 2.69 |
| Supply power, high range, code 63 (power) | ≤ 4 mW | 3.23 | — (set at tt only) | — (set at tt only) |
| Output common-mode error after supply ramp (power_up) | ≤ 50 mV | 4.7 | 8.0 | 1.6 |
| Static common-mode error, largest over every low-range code and codes 0 and 63 of the high range (printed by the startup bench beside power_up; no row) | | 7.2 | 10.8 | 2.6 |
| f_c rises with every code, both ranges (tune_rises) | 1 | 1 | 1 | 1 |
| Passband peaking, low / high range (peaking_low, peaking_high) | ≤ 0.5 dB | 0.00001 / 0 | 0 / 0 | 0.0013 / 0 |
| Fitted pole Q, low / high range (q_low, q_high) | 0.66 to 0.76 | 0.711 / 0.714 | 0.703 / 0.684 | 0.717 / 0.745 |
| Model against transistors (model_agreement) | ≤ 4 % | not built * | not built * | not built * |
| Dynamic range, stretch (dynamic_range) | ≥ 60 dB | not built * | not built * | not built * |

None of these figures is extracted and none is from the model. The rows cmfb_pm and tune_ratio are judged by the specification on the extracted core, so their figures here are schematic figures only. The tune codes are the ones the cutoff search found. Noise and offset broken down by part, the attempts that led here and what bound each are in doc/design_notes.md; the runs outside CI (300 offset samples, the offset at slow, the crossings of the specification's ranges, headroom) are in doc/runs.md and doc/crossings.md.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | input | differential input, common mode at vcm, 300 mVpp differential full scale |
| voutp, voutn | output | low-pass output, common mode at vcm, 0.2 pF load per side |
| vcm | output | common-mode reference for the driving stage, 0.65 V at 1.8 V, high impedance |
| range | input | static; low selects 2 MHz, high selects 10 MHz |
| code5 to code0 | input | static binary tune code; 0 is the lowest Gm |
| iref | input | 10 µA reference current, sunk into the bias block |
| vdd, vss | supply | 1.71 V to 1.89 V |

## Use

The project needs a machine with ngspice 45, the SKY130 kit under `PDK_ROOT` (sky130A), Python 3 with venv, make, and the `signoff` sign-off tool on the path. Two commands do all the set-up on a fresh machine:

```
make          # sets up, then runs the filter at typical: the tune-code search and the two-tone rejection
make test     # sets up, then runs pytest and `signoff run` on every configuration in signoff/
```

`.ci/run` installs what it needs and calls `make test`, then prints `signoff/pending`. Other targets, run outside CI: `make headroom` prints every device's V_DS less its V_DSsat at the slow corner; `make offset300` runs the offset bench over 300 mismatch samples and `make offset_slow` over 30 at the slow corner; `make offset_shares` prints each matched device's share of the output offset; `make crossings` runs each block's shortest bench at the crossings of the specification's ranges and writes doc/crossings.md; `make devices` compares the candidate mirror devices and writes doc/mirror_devices.md; `make gmid` sweeps the gm/ID tables and `make plots` draws them.

## Layout of the tree

| Path | Content |
|---|---|
| cells/ | one subcircuit a file: gm, cmfb, gm_core, tune_dac, bias, cap_bank, trim and the top level sabrel; tune_dac.sp and bias.sp are written by the scripts beside them |
| benches/ | the testbenches, plain ngspice decks and Python command benches |
| sabrel/ | the measurement code (coherent FFT, cutoff, Q fit, noise integration, offset) and the bench plumbing |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| sweeps/, doc/gmid/ | the gm/ID sweep, the mirror-device comparison and the crossings runner, with the tables they write |
| doc/ | design notes, the review table, the runs outside CI, the crossings and the device comparison |
| tests/ | pytest cases, their inputs in tests/cases/, planted faults in tests/faults/ |
