# Runs outside CI

The long runs that CI does not make, each with its command, the commit it ran on and its result, failures and superseded runs too. From commit 3ce68da the model bench and the two-tone record run the Verilog-A model, and say so. From commit 96926a0 every filter bench simulates gm_core extracted from its layout, with the other blocks as schematics; the runs on earlier commits are schematic runs. The offset runs below have not been repeated on the drawn core: CI's offset row (30 samples at tt, −16.8 / +18.1 mV on 2887567) is its only offset figure so far.

## Offset over 300 samples at tt

`make offset300 JOBS=3` (`signoff sim signoff/sabrel.toml offset --corner tt --samples 300 -j 3`), fixed seeds, low range, each sample at its own found code.

| Commit | Result (mean ± 3σ) | σ | Samples' range | Found codes | Status |
|---|---|---|---|---|---|
| 69a2b10 | −21.30 / +21.13 mV (mean −0.08 mV) | 7.07 mV | −22.04 to +20.09 mV | 16 to 20 | met; the first 30 samples are the CI row's (−21.30 / +18.70 mV) |
| bb027de | −22.77 / +21.58 mV | 7.39 mV | −27.26 to +18.22 mV | 21 to 26 | met; superseded by the trim split and the LVT sinks |

## Offset at the slow corner at its own code

`make offset_slow JOBS=2` (`signoff sim signoff/sabrel.toml offset --corner slow --samples 30 -j 2`): 30 fixed-seed samples at ss, 1.71 V, −40 C with the passives high, each at the code its own search finds at slow.

| Commit | Result (mean ± 3σ) | σ | Samples' range | Found codes | Status |
|---|---|---|---|---|---|
| 69a2b10 | −24.77 / +21.55 mV (mean −1.61 mV) | 7.72 mV | −20.18 to +13.31 mV | 15 to 18 | met |
| 5d97aa8 | −28.88 / +26.44 mV | 9.22 mV | −31.31 to +15.77 mV | 15 to 18 | met by 1.1 mV; superseded |
| bb027de | −29.99 / +27.28 mV | 9.54 mV | −32.04 to +16.91 mV | 19 to 22 | met by 0.01 mV; superseded |

The tune sinks' change to nfet_01v8_lvt moved the mismatch draws of the whole circuit as well as the sinks' own share, so the drop from 5d97aa8 to 69a2b10 is not the sinks' share alone; the offset_shares bench gives 6.98 and 7.03 mV of output σ at tt for the two.

## Crossings of the specification's ranges

`make crossings JOBS=4` (`python3 sweeps/crossings.py -j 4`): from commit befcee5 every transistor bench but the offset bench's mismatch samples (loop, main_auto, main, hd3, noise, cutoff, headroom, cm_static, master, cmfb, tune, startup, power, power_auto; before it, each block's shortest bench: cutoff, tune, cmfb, startup, headroom) at the five crossings in sweeps/crossings.toml, without mismatch. The table of the last run is doc/crossings.md, which the script writes.

| Commit | Netlists | Rows | Other findings | Status |
|---|---|---|---|---|
| ab532a5 (the circuit of befcee5); main_auto from c0509e1 (four crossings) and b769749 (fast_cold) | gm_core extracted; every transistor bench, in full | 88 pass, 2 miss: loop_cutoff_high 6.19% at slow_hot (code 52) and 8.28% at fast_cold (code 16); HD3's stretch −43.29 dBc at fast_cold; loop_cutoff_low 1.57 / 0.31 / 1.33 / 0.88 / 1.66%; function_auto with the stored code 28.97 / 28.46 / 28.45 / 28.52 / 28.56 dB (slow_hot / fast_low_supply / fast_cold / typical_high / typical_low) | with the warm start at tt's codes, on ab532a5, function_auto missed at fast_cold (23.28 dB at code 16, where the loop keeps 6); its folders are kept as main_auto_tt_codes beside the table's, and the 32-period search's as main_auto_32_periods; at fast_cold the loop took 1525 / 1925 s of CPU a range and main_auto 2691 s, under the limit by count of time points | kept: doc/crossings.md, written from the run folders by the script's own writer |
| 63687e3 and ebb8c79 | main_auto at fast_cold on the final stored-code search (`python3 sweeps/crossings.py --crossing fast_cold --bench main_auto`), beside the mismatch record; on 63687e3 also main_auto and power_auto at the other four crossings | no figure: each run was stopped to leave the cores to the mismatch record, the last on ebb8c79 in its second search round (at ff, 1.89 V, −40 C a session of two codes took 24 minutes beside the record's 31 runs, against 3.7 and 4.3 minutes at tt in CI of 39019a0) | | stopped; main_auto at fast_cold stays on its 32-period search of b769749 in doc/crossings.md (signoff/pending, loop_crossings) |
| befcee5 | gm_core extracted; every transistor bench | 66 pass, 1 miss, 5 not measured: loop_cutoff_high 6.19% at slow_hot (code 52); the loop and main_auto past the 1500 s run limit at fast_cold and main_auto's records misplaced at slow_hot (no figure); HD3's stretch −43.3 dBc at fast_cold; loop_cutoff_low 1.57 / 0.31 / 0.88% at slow_hot / fast_low_supply / typical_high; function_auto 28.46 / 31.08 dB at fast_low_supply / typical_high | stopped at the end of the stop: fast_cold's power_auto and the whole typical_low crossing did not finish | partial, superseded by the run on ab532a5 |
| b3289cc (circuit and layout of 2887567) | gm_core extracted | 50 pass, 0 miss; q_high 0.671 to 0.756 | the straight slaves 34.6 mV from triode at code 63 at the fast, 1.71 V crossing (F31); tune_ratio 2.58 there; static common-mode error 15.9 mV at the slow, hot crossing (F23) | kept: doc/crossings.md |
| 96926a0 | gm_core extracted | 50 pass, 0 miss; q_high 0.672 to 0.757 | the straight slaves 34.8 mV from triode at code 63 at the fast, 1.71 V crossing; static common-mode error 15.9 mV at the slow, hot crossing | superseded by the masters' 8 µm fingers |
| 69a2b10 | schematic | 50 pass, 0 miss | every device at least 40.0 mV out of triode at code 63 (least at fast, 1.71 V, 85 C) and 65.5 mV at the code in use; the static common-mode error is 15.7 mV at the slow, hot crossing (code 0), against the 15 mV aimed for (F23, in signoff/pending) | superseded by the drawn core |
| 5d97aa8 | schematic | 50 pass, 0 miss | the DAC's sink copy 23.4 mV (slow, hot) and 34.9 mV (fast, 1.71 V) into triode at code 63 (F22) | superseded |
| bb027de | schematic | 49 pass, 1 miss: q_high 0.7631 at slow, hot against 0.76 (F21) | the same DAC triode at code 63 (F22) | superseded |

## Headroom

The headroom bench (`make headroom` runs it at slow; `signoff sim signoff/sabrel.toml headroom --corner C` at the others) prints every device's |V_DS| less its V_DSsat at the code in use and at code 63, except the switches that are in triode by design.

| Commit | Corner | Least margin at the code in use | Least margin at code 63 | Devices under 40 mV |
|---|---|---|---|---|
| 2887567 | slow, gm_core extracted | 133.4 mV (code 15) | 50.5 mV | 0 |
| 69a2b10 | slow | 132.8 mV (code 16) | 57.3 mV (the slaves into the cross mirror) | 0 |
| 69a2b10 | tt | 104.8 mV (code 18) | 51.6 mV (the straight slaves) | 0 |
| 69a2b10 | fast | 66.8 mV (code 17) | 41.3 mV (the straight slaves) | 0 |

## Offset breakdown and noise breakdown

`make offset_shares` (offset_shares bench, tt) and the noise bench at the three corners, commit 69a2b10, schematic netlists: their tables are set against the plan's budgets in the design notes ("Noise by part" and "Offset by part"). On the drawn core the noise bench groups every extracted device of a core under one name (gm_core.x), since the extraction renames them, and the offset_shares bench has not been run there; the breakdowns by part stay schematic runs.

## Mirror-device comparison

`make devices` (sweeps/mirror_devices.py) ran on commit a2d83dd; it depends on the kit alone, not on the circuit. Its tables and conclusion are in doc/mirror_devices.md.

## Model bench and datasheet curves

`make datasheet JOBS=2` (sweeps/datasheet.py) runs `signoff sim signoff/sabrel.toml model --corner C` at tt, slow and fast into build/datasheet/ and draws doc/response.png and doc/tune.png from its run folders, and doc/twotone.png from the record of `make twotone`. The transistor side of each comparison is the filter with gm_core extracted; the model side is the same filter with the four cores replaced by the Verilog-A model, parameters fitted at that corner and code.

| Commit | Corner | Codes, low / high | Model against transistors, low / high | Model noise | Model HD3 | Dynamic range | Status |
|---|---|---|---|---|---|---|---|
| 3ce68da | tt | 16 / 32 | +0.06 / +0.91 % | 147.2 µVrms | −50.1 dBc | 57.1 dB | model_agreement met, dynamic_range (stretch) missed |
| 3ce68da | slow | 15 / 28 | +0.12 / +0.90 % | 142.8 µVrms | −50.9 dBc | 57.4 dB | as tt |
| 3ce68da | fast | 14 / 32 | −0.28 / +0.96 % | 146.4 µVrms | −51.8 dBc | 57.2 dB | as tt |

The model_gm bench (`signoff sim signoff/sabrel.toml model_gm --corner C`, commit 3ce68da) prints the same fit: model_tune_ratio 3.104 tt, 3.802 slow and 2.609 fast, with the relation's largest misfit 0.42, 0.52 and 0.45%.

Commit a10f542, which moves the model bench's and two-tone bench's transient into one function, repeats the tt figures exactly (`signoff sim signoff/sabrel.toml model --corner tt` and `twotone --corner tt`).

## Two tones on the model

`make twotone` (`signoff sim signoff/sabrel.toml twotone --corner tt`), commit 3ce68da: low range, code 16, two tones of 143 mVpp at 0.9 and 1.1 MHz, a coherent record of 40 periods of the 100 kHz grid (32768 samples). IM3 −45.6 dBc (the product at 1.3 MHz), the spectrum's median bin −140.8 dBc. Spectrum: doc/twotone.png.

## The R_T fault by hand

Before its three entries went into the configuration, the patch tests/faults/rt_half.patch was applied to a scratch copy of the work tree before commit 3ce68da and the layout rebuilt from it. model bench at tt: model_agreement 68.1% (codes 53 and 63; the high range reaches only 7.72 MHz), model_gm bench at fast: gm_ratio 2.29, tune deck at fast: 2.29. An operating point of the faulted filter at tt, low range: 205 mV between the outputs at code 16 and 1.71 V at code 53, against 0 mV unfaulted. A first run at tt, with the relation reading one mirror's R_T drop, failed in its fit instead of giving a figure (design notes F33).

## Tuning loop, single benches

`signoff sim signoff/sabrel.toml BENCH --corner C`, schematic blocks around the extracted gm_core, on the work tree of the commit that adds the loop; CI's own run of the same benches is in the README.

| Bench, corner | Master | Targets low / high | Result | Status |
|---|---|---|---|---|
| master, fast | first master (F37) | | oscillates 0: latched at β1, ran at β2 | failed; fixed by F37 |
| master, slow | first master | | 211.96 / 596.48 ns, difference 384.51 ns | met; superseded |
| master, tt / slow / fast | F37 fixed | | differences 406.48 / 377.01 / 387.01 ns | met |
| loop, tt | first master | 1022 / 1054 | low 0.86% (code 16), high 0.38% (code 32); lock 397 / 565 µs; CPU 308 / 473 s; filter_counts 1020.1 / 1050.9 | met; superseded by F37 |
| loop, tt | F37 fixed | 1032 / 1066 | low 0.86% (code 16), high 0.38% (code 32); lock 462 / 510 µs; CPU 395 / 467 s; filter_counts 1030.6 / 1065.7 | met |
| loop, slow | F37 fixed | 1032 / 1066 | low 2.30% (code 14), high 5.72% (code 26); lock 472 / 501 µs | high range missed (signoff/pending) |
| loop, fast | F37 fixed | 1032 / 1066 | low 1.26% (code 15), high 0.80% (code 32); lock 469 / 487 µs | met |
| loop_targets, tt | F37 fixed | | N 1032.8 / 1063.5, trim steps 4.6 / 3.5 counts | targets set to 1033 / 1064, trim steps 5 / 3 |
| power_auto, tt | first master | | 2.706 mW at code 32 | met; superseded |
| power_auto, tt | F37 fixed | | 2.702 mW at code 32 | met |
| power_auto, tt, its window at 22 to 32 µs after the logic's settling wait, in a 32 µs transient (63687e3) | F37 fixed | | 2.70178 mW at code 32, against 2.70177 at 30 to 50 µs in CI of 39019a0; 4.4 minutes of wall time beside the first mismatch run | met |
| loop, tt (after the bench plumbing moved to sabrel/bench.py) | F37 fixed | 1033 / 1064 | low 0.861% (code 16), high 0.380% (code 32), unchanged; lock 641 / 659 µs (the search ends on 15 and walks 15, 16, 17 on full counts); CPU 470 / 540 s | met |

## The whole filter in automatic mode

`signoff sim signoff/sabrel.toml main_auto --corner C` (the main_auto bench; gm_core extracted, the other blocks schematic), on the commit that adds the bench (the circuit of fd45ef7). The control `signoff sim sweeps/main_auto_control.toml main_auto_master_off --corner tt` runs the same deck in manual mode with the master off.

| Corner | Rejection, low (before / across / after the threshold switch) | Rejection, high (early record) | Master's largest line at the output | CPU, low / high | Status |
|---|---|---|---|---|---|
| tt | 28.892 / 28.893 / 28.894 dB | 36.789 dB | −72.6 dBc at 2.794 MHz (f_stop − 2f0), low, first threshold | 368 / 188 s | met |
| slow | 27.778 / 27.778 / 27.779 dB | 33.733 dB | −72.5 dBc (f_stop − 2f0) | 357 / 176 s | met |
| fast | 28.341 / 28.341 / 28.342 dB | 37.849 dB | −77.0 dBc (f_stop − 2f0) | 461 / 200 s | met |
| tt, master off | 28.8952 dB | 36.7908 dB | −136.5 dBc at f_stop − 2f0 | | equals the main bench |
| tt, the switch placed from the master simulated alone at the corner (work tree of 5e2866d) | 28.892 dB | 36.789 dB | −72.6 dBc | 340 s low | met, unchanged; switch 0.18 µs after the prediction |
| slow_hot crossing, the same (`signoff sim sweeps/crossings.toml main_auto --corner slow_hot`) | 32.96 dB (the lowest record) | 42.49 dB | −85.1 dBc | 317 s low | met; it had failed in make crossings on befcee5 (F41) |
| `.ci/run` of c0509e1 at tt / slow / fast, the stored code (16 / 32, 14 / 26, 14 / 32; F42) | function_auto, the lowest record: 28.892 / 28.827 / 29.098 dB | | −72.6 / −73.8 / −77.4 dBc | 1014 / 1193 / 1038 s in all, the stored code's search 316 / 532 / 379 s of it | met |
| slow_hot crossing, stored code 27 / 52 (`python3 sweeps/crossings.py --bench main_auto --crossing slow_hot`, c0509e1) | 28.97 dB | | −82.5 dBc | | met |
| the other four crossings, stored code from the 32-period search (b769749; typical_low on fbec9c8) | 28.45 (fast_cold, 6 / 16), 28.83 (fast_low_supply, 15 / 33), 28.92 (typical_high, 21 / 38), 29.01 dB (typical_low, 10 / 25) | | | fast_cold 4692 s in all | met; the search since replaced (F42); fast_cold's stands in doc/crossings.md |
| fast_low_supply, typical_high, typical_low, stored code on c0509e1 (`python3 sweeps/crossings.py --bench main_auto --crossing C`) | 28.46 (16 / 33), 28.52 (22 / 38), 28.56 dB (11 / 25) | | −85.8, −75.5, −69.6 dBc | 616, 786, 780 s in all | met; in doc/crossings.md |
| tt, the stored code's two codes each in an ngspice of its own side by side and the master alone taken from that search (`signoff sim signoff/sabrel.toml main_auto --corner tt`, 63687e3, beside the first mismatch run) | 28.892 dB, stored codes 16 / 32 from the same D (1040.9 / 972.8 and 1062.8 / 1012.8) | 36.789 dB | −72.6 dBc | 1080 s in all, the search 125 / 133 s; about 12.5 minutes of wall time against 15.9 in CI of 39019a0 | met, the figures of c0509e1 to every printed digit |
| `.ci/run` of 5d8fc32, the 32-period search | failed at fast: D 989.2 at code 16 and 990.8 at 17 (F42) | | | | failed; mended in c0509e1 |

## A manual-mode code over the supply

`signoff sim sweeps/supply.toml cutoff --corner tt_1v71,tt,tt_1v89 -j 3` on d65be44, gm_core extracted, the other blocks schematic, without mismatch: the cutoff bench at tt and 27 C at 1.71, 1.8 and 1.89 V. The bench prints the code its search finds and that code's cutoff; the cutoffs of the neighbouring codes are read from its fine sweep (fine_low.txt, fine_high.txt in the run folder, 200 points a decade), which sweeps the found code and the codes on either side.

| Supply (V) | Low range: found code, f_c (MHz) | Code 16, f_c (MHz) | High range: found code, f_c (MHz) | Code 32, f_c (MHz) |
|---|---|---|---|---|
| 1.71 | 17, 2.0220 | 1.9707 | 32, 9.9971 | 9.9971 |
| 1.8 | 16, 1.9828 | 1.9828 | 32, 10.038 | 10.038 |
| 1.89 | 16, 1.9925 | 1.9925 | 32, 10.073 | 10.073 |

The codes found at 1.8 V hold within 1.47% of 2 MHz and 0.73% of 10 MHz over the supply at tt and 27 C. Over temperature the code moves far more (the loop's record over temperature below), so a manual code holds only near the temperature where it was found. The supply's ends at the other corners and temperatures were not run in manual mode.

## HD3 at low tune codes

On the circuit of fd45ef7 (the circuit since), gm_core extracted, outside CI. The hd3 bench at a fixed code: `signoff sim sweeps/crossings.toml hd3 --corner C --at code=N`; hd3_core and hd3_nodes: `signoff sim sweeps/hd3.toml BENCH --corner C [--at code=N]`.

| Run | Result |
|---|---|
| hd3, fast_cold, codes 6 / 16 / 28 / 40 | −43.29 / −47.66 / −52.85 / −57.75 dBc |
| hd3, tt, codes 6 / 16 / 28 | −44.54 / −48.87 / −54.06 dBc |
| hd3 at the code each search finds: slow_hot, typical_high, fast_low_supply, typical_low, fast_cold | −55.89 (28), −52.85 (21), −50.41 (15), −46.55 (11), −43.29 dBc (6) |
| hd3_core, fast_cold and tt, codes 0 to 63; at the code in use at each crossing | the pair's third harmonic −1.49% (fast_cold) and −1.02% (tt) at every code; the mirrors' share +0.11 to +1.32 pp rising with the code (design notes, "HD3 at low tune codes") |
| hd3_nodes, fast_cold codes 6 and 28 (28 also at 344 kHz), tt code 16 | the output keeps −6.7 to −6.9 dB of a core's third harmonic at 200 kHz; code 28 at 344 kHz −48.17 dBc |

## The bench plumbing's speed

Single benches alone at tt on commit 14162ef, against the CI of fd45ef7 (design notes F38): main, cutoff, model, startup and cm_static repeat the CI's figures exactly, and the offset bench's first three samples (`--samples 3`) repeat 4.264, −6.3767 and 3.9008 mV. Wall time alone: main 4.6 minutes, cutoff 3.5, model 1.2, offset 28 s a sample; `make` (the three typical benches side by side) 5.5 minutes. The model bench's relation held to n ≥ 1 (`signoff sim signoff/sabrel.toml model --corner C`, same commit): at fast n = 1, x_m 0.609, theta 5.06 /V, misfit 1.16% against the free fit's 0.45%; at tt and slow the free fit's n is above 1 and unchanged. The planted R_T fault's model bench with the search's fallback (scratch copy with the patch, commit 3b683e3's bench): model_agreement 68.6% tt, 45.9% slow, 158.7% fast, about 1.5 minutes a corner.

## The master against the filter under mismatch, by part

`make master_shares` (`signoff sim signoff/sabrel.toml master_shares --corner tt`), nominal circuit, gm_core extracted, other blocks schematic: one core's Gm with each kit MOSFET and each poly resistor's head and body moved by one σ of its kit draw, the filter's weights on each core's Gm, the master's string and C_M from its equation and the kit's coefficients. Its table is in the design notes ("The master against the filter under mismatch, by part").

| Commit | Low range, code 16 | High range, code 32 | Largest parts | CPU | Status |
|---|---|---|---|---|---|
| af448f3 | 2.50% σ (cores 2.05, string 1.43) | 3.17% σ (cores 2.82, string 1.43) | R_S heads and bodies, the master's string, the cross mirrors | not timed | first-order estimate; kept |

## The tuning loop's long records

`make loop_temps` and `make loop_mismatch` (sweeps/loop_records.py with sweeps/loop_records.toml; gm_core extracted, other blocks schematic) write doc/loop_records.md; a partial run writes its table under build/loop_records/.

| Commit | Run | Result | CPU | Status |
|---|---|---|---|---|
| work tree before d24798e | loop_temps, tt only, 16 periods a threshold | D 1038.7 / 1070.6, count noise 3.7 / 5.1 counts | 435 s | superseded: 64 periods |
| work tree before d24798e | loop_temps, tt only | low code 16, −0.87%; high code 32, +0.38%; D 1040.9 / 1062.8 | 521 s | proof run; agrees with the loop bench |
| work tree before d24798e | loop_mismatch, the reference without mismatch and 2 samples | reference high −6.74% at −40 C, +3.54% at 85 C; trims 0 and 15; worst with the trim low −2.22%, high −9.28% (sample 2, −40 C) | 2461 / 2662 / 3046 s | proof run of 2 of 30 samples; not the record |
| befcee5 | `make loop_temps JOBS=2`, in a clean checkout | tt at −40 / 0 / 27 / 55 / 85 C: low codes 10 / 14 / 16 / 19 / 21 at −0.89 / +0.22 / −0.87 / +0.69 / −0.20%, high codes 21 / 28 / 32 / 36 / 41 at −6.74 / −0.87 / +0.38 / +1.29 / +3.54%; slow 14 / 26 at −2.30 / −5.73%; ss, 1.71 V, 85 C 27 / 52 at −1.57 / +6.18%; fast 15 / 32 at +1.25 / +0.79% (from each condition's bench log) | about 10 CPU-minutes a condition; the fast, cold condition's master sessions ran past 15 CPU-minutes and were stopped at the end of the stop | partial, superseded by the run on ab532a5 |
| ab532a5 (the circuit of befcee5) | `make loop_temps JOBS=3`, in a clean checkout, the mismatch record and the crossings beside it | all nine conditions (doc/loop_records.md): low range within 2.30% everywhere (ff, 1.89 V, −40 C: code 6, +1.32%); high range outside ±3% at tt, −40 C (−6.74%), tt, 85 C (+3.54%), slow (−5.73%), ss, 1.71 V, 85 C (+6.18%) and ff, 1.89 V, −40 C (−8.29%, code 16); the loop bench's transients at tt at −40 and 85 C pick the rule's codes in both ranges (10 / 21 and 21 / 41) | 131 CPU-minutes of ngspice for the static sweeps, 66 minutes of wall time; the fast, cold condition's master 2059 s | the record; the high range's misses stay with loop_cutoff_high (signoff/pending) |
| 39019a0 | `make loop_mismatch JOBS=8`, in a clean clone | stopped: the eight samples of the first wave each ended with a KeyError after their master sessions at 27 C (F44), and no figure was kept | about 35 minutes of wall time a sample, beside single benches and two crossings runs | failed; mended in a1b3534 |
| a1b3534 | `make loop_mismatch JOBS=30`, in a clean clone, the 30 samples and the reference at once from 01:09 UTC; every run stopped (SIGSTOP) for the 29 minutes of the CI of ebb8c79, then samples 16 to 30 from 03:05 and 9 to 15 from 03:21, so that the reference and samples 1 to 8 could end within this work | partial, not the record: the reference and five samples ended (1, 4, 5, 7, 8), sample 3 failed (F45: D rose from code 39 to 40 at 85 C), samples 2 and 6 had not ended; written by the record's own writer to build/loop_records/loop_records.md from those folders. With the trim found at 27 C (0, 5, 5, 4 and 6; 8 without mismatch) the low range stays within ±3% in all five at all three temperatures (worst −2.84%, sample 4 at −40 C; +4.11% at trim 8), and the high range misses in all five (worst +8.16%, sample 4 at 85 C: the master term without mismatch +4.11, the mismatch's share +6.02, the trim's move −1.65, quantization −0.31; +10.12% at trim 8). At 27 C the trim takes the master term's σ over the samples from 1.09 to 0.59% (low) and from 1.58 to 0.44% (high) | 3249 to 3641 s of ngspice CPU a sample | partial; the run was left going at the end of this work, samples 9 to 30 resumed (signoff/pending, loop_mismatch) |
