Design review
=============

The plan was reviewed before design by reading it against the specification and working concrete cases through it. The findings below are the project's record of each fault, its fix, and the test or run that covers it. R1 to R8 come from the first review of the plan; S1 to S3 from a second review; D1 to D5 from the review of the noise and offset rules after the first cut was measured; L1 to L4 from working the drawn core's extraction through the rows; M1 to M3 from working the model's fit and the R_T fault through the model bench; E1 to E5 from working the tuning loop's plan through the drawn filter's measured drift and the error budget at the codes in use. U1 from reading the datasheet as the IP's user. Status says whether the covering run exists now. From commit 96926a0 the filter's benches simulate gm_core extracted from its layout.

.. list-table::
   :header-rows: 1
   :widths: 5 28 12 25 20 10

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - R1
     - A square-law mirror gain overstated a_i(63). Swept curves gave 2.0 at fast and 1.25 with a starved slave, so no code reached the cutoff at the slow, hot crossing.
     - tune_ratio fails everywhere, cutoff fails at a crossing
     - Masters in moderate inversion (first cut g_m/I_D 17 at L = 0.5 µm; second cut nfet_01v8_lvt 48/2.45 at g_m/I_D 14.8), slaves with their own cascode bias set for code 63, sizes taken from the committed gm/ID sweeps (sweeps/gmid.py) and the mirror-device comparison (``make devices``)
     - tune bench at three corners (3.10 tt, 3.80 slow, 2.61 fast, commit 2887567, extracted core; 3.24, 4.04, 2.69 on the schematic, 69a2b10); tune and cutoff benches at the five crossings (``make crossings``, doc/crossings.md)
     - Covered at the three corners and the crossings; the rows there are in doc/crossings.md
   * - R2
     - The noise budget left out the split tails and R_T, and gave the tune source too little noise; one core came to about 150 nV/√Hz.
     - noise fails by about 4 dB
     - Shares for every part, flicker included, measured by the noise bench. The second cut: I_B 30 µA, R_S 2.46 kΩ (I_B·R_eff 0.142 V), nfet_01v8_lvt mirrors, R_T 5.1 kΩ, long tune devices (design notes, attempts 1 to 4)
     - noise bench at three corners, printing its flicker and white totals, each device group's share and the five largest contributions
     - Covered; the second cut meets the row: 148.5 µVrms tt, 143.8 slow, 147.9 fast on the extracted core (commit 2887567; 146.9, 141.1, 147.4 on the schematic, 69a2b10)
   * - R3
     - Mirror mismatch is referred to the input several times over, the 1:4 cross mirror multiplied it, and the tune source against its sink had no share.
     - offset fails
     - 1:1 cross mirror, I_B·R_S lowered, tune devices as large matched pairs on vtp and vtn
     - offset row with 30 samples in CI; ``make offset300`` for 300 samples; ``make offset_slow`` at slow at its own code; the offset_shares bench for each device's share
     - Covered: −16.8 and +18.1 mV at tt over 30 samples on the extracted core (commit 2887567); the 300-sample and slow-corner runs, on the schematic (69a2b10), are in doc/runs.md
   * - R4
     - Three cores sense and drive node A, so its common-mode loop gain is the sum of three and a probe in one core never reaches 0 dB.
     - cmfb_pm unmeasurable and short
     - Each CMFB sized for the triple loop; node A measured with all three sense inputs broken by one common-mode probe (separate sense ports on gm_core)
     - cmfb bench, both nodes and both ranges, three corners; the planted fault with the sense and reference inputs exchanged fails power_up
     - Covered on the extracted core: least margin 62.4° (fast), 64.5° tt, 66.3° slow, at least 61.9° at the crossings (commit 2887567)
   * - R5
     - Sense resistors of 500 kΩ load the nodes, lower Q and move f_c 4 to 9% from a lossless model.
     - model_agreement fails, function loses margin
     - Sense resistors of 2 MΩ (res_high_po_0p35, l = 2010 µm) with parallel capacitors; the model takes each core's output conductance and admittances at the corner and code in use
     - cutoff bench's fitted Q and peaking rows; model bench at three corners (model_agreement)
     - Covered: Q and peaking (commit 2887567); the model within 0.96% of the transistors at the three corners (model bench, commit 3ce68da)
   * - R6
     - A 1:4 cross mirror's pole falls to about 60 MHz at code 0 at fast and lifts f_3dB 4.7% in the high range.
     - cutoff_high fails at a crossing
     - 1:1 cross mirror (second cut pfet_01v8 75/0.8). C_C was tried for the excess phase and removed (its zero cost rejection at slow); the node-B trim takes the excess phase, with a part switched in for the high range alone, and the high range's Q is 0.670 to 0.757 at the three corners and 0.671 to 0.756 at the crossings on the extracted core (commit 2887567)
     - cutoff bench in the high range at fast; the ff, 1.89 V, −40 C crossing
     - Covered at the three corners and the crossings (doc/crossings.md); the trim is now split by range (design notes, F21)
   * - R7
     - A binary code search assumes that f_c rises with the code, which failed at the slow, hot crossing.
     - a search can settle on a wrong code
     - The cutoff bench sweeps all 64 codes in one ngspice session and takes the nearest, and its row tune_rises holds f_c rising with every code at every corner and crossing. The other benches bisect, for CI's time (design notes F38), and fail where the codes they ask do not rise, or, where the circuit is broken, take the nearest of every eighth code; a bisection can miss a fall between the codes it asks, so a run whose other benches bisect a falling f_c is one whose tune_rises fails at that corner
     - cutoff bench (row tune_rises, largest step printed); pytest cases of a falling f_c, and of the bisection against the full sweep
     - Covered; tune_rises is met at all three corners (``.ci/run`` of ebb8c79) and at all five crossings (``make crossings`` on ab532a5)
   * - R8
     - An input common mode of ±50 mV left the tail 0.185 V at slow, and the output stack needs 0.60 V at code 63.
     - headroom breaks at slow
     - vcm 0.65 V from a supply divider, ±25 mV for the driving stage
     - ``make headroom``: V_DS less V_DSsat of every device at slow, at the found code and at code 63
     - Covered by the run: at slow every device is at least 133.4 mV out of triode at the code in use (15) and 50.5 mV at code 63 (commit 2887567, extracted core); at code 63 the straight slaves keep 34.6 mV at the fast, 1.71 V crossing and every device at least 40.9 mV at the others (doc/crossings.md, design notes F31)
   * - S1
     - With banks in a 1:2 ratio, node A's larger fixed capacitance raises Q in the high range. Held in the first cut: Q 0.867 and 0.50 dB of peaking at tt, and excess phase added to it.
     - the Q of 0.707 missed with every row passing
     - A trim across node B, outside the banks (cell trim), which takes 2 P_A − P_B and the share that offsets the cores' excess phase: 2.07 pF in both ranges and 1.45 pF more in the high range, where the excess phase is larger (1.29 pF before the drawn core). A C_C across R_S for the excess phase was tried first and removed: its lead followed R_S·C_C across the corners and cost rejection at slow. One fixed trim (0.61 pF in the first cut, 3.36 pF in the second) could not keep both ranges' Q centred once the mirrors grew
     - cutoff bench, rows q_low, q_high, peaking_low and peaking_high
     - Covered on the extracted core: q_low 0.709 to 0.726 and q_high 0.670 to 0.757 at the three corners, 0.671 to 0.756 at the crossings (commit 2887567); see L1
   * - S2
     - R_T, master and tune-device noise exceed their shares, and the tune devices' g_m at the code in use is far above the 20 µS that the shares assume.
     - noise over 250 µVrms
     - Not yet: segmenting the tune sources by the upper code bits changes the DAC and the core, and waits for the noise work
     - noise bench with its largest contributions
     - Closed by the second cut without segmenting: long tune devices and R_T of 5.1 kΩ; the row is met (146.9 µVrms tt), with R_T 73.3, the tune sources 47.6 and the sinks 31.2 µVrms of it (noise bench, tt, commit 69a2b10)
   * - S3
     - The CMFB deck named no tune code, while the cross-mirror pole falls with the code.
     - a stable reading at code 63 can hide 49° at code 0
     - The cmfb bench runs codes 0, 32 and 63 in both ranges on both nodes and reports the least margin
     - cmfb bench
     - Covered: least margin 62.4° at fast, 64.5° tt, 66.3° slow (cmfb bench, commit 2887567, extracted core); 61.9° to 66.8° at the crossings
   * - D1
     - A mirror at g_m/I_D 9 gives a slave-to-master gain ratio of about 1.5 at fast, and its V_DSsat at code 63 breaks the slow corner's headroom.
     - tune_ratio fails at fast; headroom breaks at slow
     - Masters nfet_01v8_lvt 48/2.45 at g_m/I_D 14.8 (30 µA), slaves 16/2.45 at a third of the master; area raised to the limit that the high range's Q spread allows (design notes, attempt 4)
     - tune bench at three corners and the crossings; ``make headroom``
     - Covered on the extracted core: tune_ratio 3.10 tt, 3.80 slow, 2.61 fast, at least 2.58 at the crossings; at slow every device at least 50.5 mV out of triode at code 63 (commit 2887567)
   * - D2
     - The PMOS cross mirror's error is referred by g_mp·R_eff/a_i and is bounded by its pole; the tune source's error counts (1 + g_mm·R_T) times at the master node.
     - offset about 35 mV at 3σ against 30
     - Attenuating mirror (r = 1/3, I_B 30 µA), I_B·R_eff 0.142 V, cross mirror 75/0.8 (60 µm², bound by node A's CMFB margin at fast and the diode node's headroom at slow), long tune source 12/8
     - offset row (30 samples in CI), ``make offset300``, ``make offset_slow`` and the offset_shares bench
     - Covered: the breakdown gives 7.03 mV of output σ (cross mirror 4.30, tune sources 1.54); the row is −21.3 / +18.7 mV at tt; the 300-sample and slow runs are in doc/runs.md
   * - D3
     - Large injecting CMFB devices put their poles near node A's crossing and cut its margin at fast to about 35 to 40°.
     - cmfb_pm fails at fast
     - One small sink (2/0.5) and one small source (4/0.5), each split into xp and xn by matched 19.8 kΩ res_high_po_0p69; 0.46 pF from each side of node A to vss and 100 fF on the CMFB's internal node (design notes, F12 to F14)
     - cmfb bench at codes 0, 32, 63, both ranges and nodes, three corners and the crossings
     - Covered on the extracted core: least margin 62.4° (fast, commit 2887567)
   * - D4
     - The slaves carry about a_i(63)² I_B at code 63, so the power row bounds I_B.
     - power over its budget, and no room to raise I_B
     - r = 1/3 lets I_B rise to 30 µA with the slaves' current unchanged; 17 DAC units of 0.588 µA set I_T(63) = 37 µA for a tune ratio of 2.69 at fast
     - power bench at tt; tune bench at fast
     - Covered: 3.30 mW at tt; tune_ratio 2.61 at fast on the extracted core, in the filter's bench and in the drawn core's own configuration (commit 2887567)
   * - D5
     - The kit's white drain noise is about 2.1·4kT·g_m for nfet_01v8, so the tune devices' noise was under-budgeted, and long unsegmented sinks leave saturation at fast, code 63.
     - noise short by about 100 µVrms; tune_ratio loses about 5% at fast
     - Not segmented: a long source (pfet_01v8_lvt 12/8) and sink (nfet_01v8_lvt 8/4) keep g_m low, and the noise row is met with them (departure recorded in the design notes)
     - noise bench's breakdown at three corners; the headroom bench at code 63 at fast and slow
     - Covered: sources 47.6 and sinks 31.2 µVrms of 146.9 at tt; the sink keeps 123.9 mV above V_DSsat at fast, code 63, and the DAC's sink copy at least 40 mV at every crossing once the sinks are nfet_01v8_lvt (commit 69a2b10)
   * - L1
     - Node A takes the outputs and sense inputs of three cores and the inputs of two, so the drawn core's wiring loads it far more than node B, and the internal nodes add excess phase: on the first extracted core q_high was 0.833 at fast.
     - q_high fails at fast and at the hot crossings
     - A compact floorplan (R_T and R_S beside the pair, the tune sources beside the masters, the sense resistors and capacitors in one strip), the banks' fixed part cut to 0.30 pF and the trim's high-range part raised to 1.45 pF, sized on the extracted core (design notes F27, F28)
     - cutoff bench at three corners in CI and at the crossings, on the extracted core
     - Covered: q_high 0.670 to 0.757 at the corners, 0.671 to 0.756 at the crossings (commit 2887567); the margin is thin and set by temperature
   * - L2
     - Masters of 12 µm fingers against slaves of 8 µm fingers copy a ratio that the narrow-width effect moves, unlike the schematic's single devices.
     - a systematic mirror-ratio error in every core
     - Masters drawn as six 8 µm fingers and slaves as two, so the drawn ratio is the finger count
     - LVS of gm_core (sizes agree after parallel fingers merge); tune bench on the extracted core
     - Covered (commit 2887567)
   * - L3
     - A finger of the input pair wired to the other side's drain leaves every schematic row untouched.
     - a drawn core that does not match what was signed off
     - Every filter bench simulates the extracted core, and gm_core's own configuration runs DRC and LVS
     - planted fault input_finger_wrong_drain: LVS of gm_core must fail
     - Covered: the fault fails LVS (``signoff run signoff/gm_core.toml``, commit 2887567)
   * - L4
     - Once the filter simulates the layout, a fault planted in a schematic cell no longer reaches the simulated netlist.
     - a planted circuit fault passes unseen
     - The CMFB fault's entry rebuilds the layout from the patched schematic (design notes F29)
     - planted fault cmfb_inputs_exchanged: power_up must fail
     - Covered: caught (``signoff run signoff/sabrel.toml``, commit 2887567)
   * - M1
     - The paper's equation (8) makes a_i linear in I_T. The extracted core's tune curve bends both ways, and a line misses it by up to 4.4%, against the 4% that model_agreement allows.
     - model_agreement fails at codes far from the fit
     - The model takes g_m from the EKV shape with a first-order fall of the slave's gain (design notes, the model); the relation fits within 0.52%
     - model bench and model_gm bench at three corners (the relation's misfit is printed)
     - Covered (commit 3ce68da)
   * - M2
     - A model fitted to the R_T drop of one mirror cannot follow a core whose mirrors differ; under the R_T fault the fit left its range and the bench gave no figure.
     - the planted R_T fault crashes the bench instead of failing a row
     - The drop is the mean of the two mirrors' (design notes F33)
     - planted faults rt_half_tune, rt_half_model and rt_half_model_gm
     - Covered: under the fault tune_ratio and model_tune_ratio fail at fast (2.29) and model_agreement at tt (68%), in scratch copies with the patch of the work tree before commit 3ce68da; all three caught by ``.ci/run`` on commit b5d54b1
   * - M3
     - One core with its outputs held at vcm hides a DC imbalance of the two mirrors that drives the filter's outputs to the rails.
     - a circuit fault passes the core benches
     - The model bench compares the whole filter with the model, which has no offset, at the code the filter's own search finds
     - planted fault rt_half_model: model_agreement must fail
     - Covered: 205 mV of output offset at code 16 and the rails at code 53 under the fault (operating point, scratch copy, tt); model_agreement 68%
   * - E1
     - The budget took code steps of 1.5 to 2.0%, but at the codes in use they are 2.4% (tt), 3.0% (slow) and 3.6% (the ff, 1.89 V, −40 C crossing). Half a step is ±1.2 to ±1.8%, two counts in 500 are 0.4%, and the worst case reaches 3.3 to 3.4% before the systematic term.
     - loop_cutoff_low fails at slow and at a crossing
     - V_R 50 mV; K = 160 and 224 periods for about 1000 counts (0.19% resolution); the search ends by walking to the nearer code about the target; every term printed by the loop bench at the code in use
     - loop bench at three corners; the loop at the crossings
     - Covered at the three corners and the crossings: loop_cutoff_low 0.86, 2.30 and 1.07% in ``.ci/run`` of ebb8c79 (design notes, "The tuning loop"); 1.57, 0.31, 1.33, 0.88 and 1.66% at the five crossings (``make crossings`` on ab532a5, the fast, cold one under the limit by count of time points); ``make loop_temps`` on ab532a5 holds the low range within 2.30% at all nine conditions (doc/loop_records.md)
   * - E2
     - A fixed hold band of one tt step is narrower than half a step where steps are larger, so the code would toggle between two codes that straddle the target.
     - loop_locks fails, the filter's cutoff dithers
     - Tracking visits a neighbour only after the count has moved towards it by more than HYST = 3 counts, and moves only if that neighbour is nearer by more than HYST; the hold band is ±3% of the target, above the largest half step
     - the logic's Icarus bench (target at the midpoint of two codes: no code move and no lock fall over the tracking measurements); loop bench's locks figure
     - Covered: the Icarus bench passes under pytest, and loop_locks is met at the three corners
   * - E3
     - The mismatch row needs about 90 loop transients, a quantized error's 3σ overstates its spread, and no run put the filter, the master and the logic in one transient.
     - CI time; the whole circuit not shown doing its job with its logic
     - Long records from static sweeps with the logic's decision rule applied, outside CI; main_auto runs the whole filter, master and logic in one transient
     - ``make loop_mismatch``, ``make loop_temps``; main_auto with function_auto at every corner
     - main_auto covered: function_auto 28.89, 28.83 and 29.10 dB at tt, slow and fast from the stored code (F42), the low range's records across the logic's threshold switch, the master's largest line at the output −72.6 to −77.4 dBc (main_auto bench; CI of ebb8c79), and 28.45 to 28.97 dB at the crossings (``make crossings`` on ab532a5 with main_auto on c0509e1 at four crossings and an earlier version of its search at the fast, cold one; signoff/pending, loop_crossings). ``make loop_temps`` ran in full on ab532a5 (doc/loop_records.md), and the logic picked the rule's code in all four of its loop transients. ``make loop_mismatch`` is open (signoff/pending): its 30-sample run on a1b3534 had not ended; in the five samples that had, the low range held within 3% with the trim and the high range missed in all five, by up to +8.16% (doc/runs.md), and one sample failed (F45); by part the master against the filter is 2.50 and 3.17% at one sigma (master_shares, af448f3), past the plan's 1.2 to 1.5%. CI time: ``.ci/run`` of ebb8c79 took 27 min 51 s on 8 cores, after 31 min 13 s on 39019a0 (F43)
   * - E4
     - The high range's drift comes mostly from the code dependence of f_c/(Gm/C_M), not from the fixed-code f0 shift, so a Gm/C master misses the high range at cold corners.
     - loop_cutoff_high fails
     - A breakdown into f0/(Gm/C_M) and f_c/f0 at the loop's code under each condition, then a lag that tracks
     - loop bench in the high range at the corners and crossings
     - Open: loop_cutoff_high is 5.72% at slow, where the master term is −5.00% (loop bench in ``.ci/run`` of ebb8c79; −5.28% with the unrounded targets); met at tt (0.38%) and fast (0.80%); 6.19% at the slow, hot crossing and 8.28% at the fast, cold one (``make crossings`` on ab532a5), and outside ±3% at five of the nine conditions of ``make loop_temps`` on ab532a5. Pending with its bound; the high range's excess-phase work takes it on
   * - E5
     - An excess-phase aim of 8° by mirror area does not fit the offset row: halving the mirrors' length doubles their share of the output σ.
     - offset fails, or the aim fails
     - Aim at a lag that tracks (a compensation following the mirrors' g_m/C, a mostly MIM node A in the high range, or a Q loop on the master), not a small one
     - offset bench and q_high at the corners and crossings, with the loop bench's high range
     - Not started: it belongs to the high range's excess-phase work, after this loop
   * - U1
     - The datasheet named a one-span fit the high range's pole Q, and never said a manual code holds only where found.
     - a user misreads passband and drift
     - Rows named for the fit; sentences on both
     - None: documents only
     - Done
