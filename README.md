# Sabrel

Sabrel is a second-order gm-C channel-select low-pass filter for the baseband of a narrowband receiver on SKY130. It has a 2 MHz and a 10 MHz range, and a 6-bit tune code sets the cutoff within each range across the spread of the chip's resistors and capacitors. Four identical tunable transconductors form a fully differential Tow-Thomas biquad with a Q of 0.707. Each transconductor is a resistively degenerated PMOS pair feeding two unbalanced NMOS current mirrors, whose gain is set by a tune current through a resistor in the mirror's gate loop (structure "b" of Bonteanu, "On the Use of Controlled Gain Current Mirrors in the Implementation of Tuneable Transconductors", Bulletin of the Polytechnic Institute of Iași, 2017, sections 2 and 3). Every block is transistors and the kit's resistors and capacitors, with no ideal element inside the IP.

This is a first cut. The whole filter works at the typical corner, and every row of the specification has a bench that prints its figure at all three corners, but several rows are not met yet. What is open stands in `signoff/pending`, and only a sign-off run whose last line is `SIGNOFF PASS` is signed off.

## Block diagram

```
  vinp,vinn --> G1 --> node A (band-pass) --> G4 --> node B (low-pass) --> voutp,voutn
                         ^    |     ^                    |
                         |    +---> G3 (damping, inverted)|
                         +--------- G2 (inverted) <------+
          node A: cap_bank x1            node B: cap_bank x2, 0.61 pF trim, output load
  iref --> bias --> tail, cascode and CMFB gates, vcm
  iref --> tune_dac --> vtp, vtn --> tune sources and sinks in every transconductor
```

## Results

All figures come from the schematic netlists (no layout is drawn yet), simulated by `signoff run signoff/sabrel.toml` in ngspice with the kit's models at the three sign-off corners: tt (1.80 V, 27 C), slow (ss, 1.71 V, −40 C, resistors and capacitors high) and fast (ff, 1.89 V, 85 C, low). The offset row is 30 fixed-seed mismatch samples at tt; the sign-off runs mismatch samples at tt only, so no offset figure exists yet at slow or fast. A figure marked with an asterisk misses its limit and is listed in `signoff/pending`.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Rejection of 5 f_c against f_c/10, both ranges (function, function_typical) | ≥ 25 dB | 27.67 | 27.46 | 27.79 |
| Low range −3 dB error from 2.0 MHz (cutoff_low) | ≤ 3 % | 0.15 (code 14) | 0.87 (code 15) | 0.42 (code 10) |
| High range −3 dB error from 10 MHz (cutoff_high) | ≤ 3 % | 0.24 (code 20) | 1.02 (code 20) | 0.30 (code 16) |
| HD3 at 300 mVpp, 200 kHz, low range (hd3, hd3_stretch) | ≤ −40 dBc, stretch ≤ −46 | −71.5 | −81.8 | −66.2 |
| Output noise, 1 kHz to 2 MHz, low range (noise) | ≤ 250 µVrms | 953 * | 1029 * | 857 * |
| Output offset, mean ± 3σ, 30 samples (offset) | within ±30 mV | −138 / +133 * | not run | not run |
| CMFB phase margin, least of both nodes, both ranges, codes 0, 32, 63 (cmfb_pm) | ≥ 55° | 63.2 | 66.7 | 59.0 |
| Gm at code 63 over code 0 (tune_ratio) | ≥ 2.5 | 3.23 | 3.80 | 2.81 |
| Supply power, high range, code 63 (power) | ≤ 4 mW | 3.88 | — (set at tt only) | — (set at tt only) |
| Output common-mode error after supply ramp (power_up) | ≤ 50 mV | 26.5 | 24.8 | 33.7 |
| f_c rises with every code, both ranges (tune_rises) | 1 | 1 | 1 | 1 |
| Passband peaking, low / high range (peaking_low, peaking_high) | ≤ 0.5 dB | 0 / 0.00002 | 0 / 0 | 0 / 0.0012 |
| Fitted pole Q, low / high range (q_low, q_high) | 0.66 to 0.76 | 0.695 / 0.710 | 0.693 / 0.705 | 0.696 / 0.715 |
| Model against transistors (model_agreement) | ≤ 4 % | not built * | not built * | not built * |
| Dynamic range, stretch (dynamic_range) | ≥ 60 dB | not built * | not built * | not built * |

Every figure in the table is from the schematic, made by `signoff run signoff/sabrel.toml` on 2026-12-24 at the commit that replaces C_C with the 0.61 pF node-B trim; none is extracted (no layout is drawn) and none is from the model (not built). The rows cmfb_pm and tune_ratio are judged by the specification on the extracted core, so their figures here are schematic figures only. The tune codes are the ones the cutoff search found. The rows marked * are missed or not built and stand in `signoff/pending` with their reasons; the run ends SIGNOFF OPEN.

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

`.ci/run` installs what it needs and calls `make test`, then prints `signoff/pending`. Other targets: `make headroom` prints every device's V_DS less its V_DSsat at the slow corner, `make offset300` runs the offset bench over 300 mismatch samples, `make gmid` sweeps the gm/ID tables and `make plots` draws them.

## Layout of the tree

| Path | Content |
|---|---|
| cells/ | one subcircuit a file: gm, cmfb, gm_core, tune_dac, bias, cap_bank and the top level sabrel; tune_dac.sp and bias.sp are written by the scripts beside them |
| benches/ | the testbenches, plain ngspice decks and Python command benches |
| sabrel/ | the measurement code (coherent FFT, cutoff, Q fit, noise integration, offset) and the bench plumbing |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| sweeps/, doc/gmid/ | the gm/ID sweep deck, its script and the tables it writes |
| doc/ | design notes, the review table |
| tests/ | pytest cases, their inputs in tests/cases/, planted faults in tests/faults/ |
