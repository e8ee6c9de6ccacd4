Design review
=============

The plan was reviewed before design by reading it against the specification and working concrete cases through it. The findings below are the project's record of each fault, its fix, and the test or run that covers it. R1 to R8 come from the first review of the plan; S1 to S3 from a second review. Status says whether the covering run exists now or waits for the corner, layout or model work.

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
     - Masters near g_m/I_D 17 at L = 0.5 µm, slaves with their own cascode bias set for code 63, sizes taken from the committed gm/ID sweeps (sweeps/gmid.py)
     - tune bench at three corners (3.23 tt, 3.80 slow, 2.81 fast in ``signoff run signoff/sabrel.toml``); cutoff bench at the crossings
     - Covered at the three corners; the crossings wait for corner closing
   * - R2
     - The noise budget left out the split tails and R_T, and gave the tune source too little noise; one core came to about 150 nV/√Hz.
     - noise fails by about 4 dB
     - I_B·R_S of 0.15 V, R_S 15 kΩ, larger capacitors. The first cut uses R_T = 10 kΩ to save power, which raises R_T noise (see S2)
     - noise bench at three corners, printing the five largest contributions and the poly-resistor noise
     - Covered; the row's result is in signoff/pending when missed
   * - R3
     - Mirror mismatch is referred to the input several times over, the 1:4 cross mirror multiplied it, and the tune source against its sink had no share.
     - offset fails
     - 1:1 cross mirror, I_B·R_S lowered, tune devices as large matched pairs on vtp and vtn
     - offset row with 30 samples; ``make offset300`` for 300 samples
     - Covered by the 30-sample row at tt, which misses (−138 and +133 mV, listed in signoff/pending); ``make offset300`` has not been run on this circuit, and the slow-corner run at its own code waits for the mismatch work
   * - R4
     - Three cores sense and drive node A, so its common-mode loop gain is the sum of three and a probe in one core never reaches 0 dB.
     - cmfb_pm unmeasurable and short
     - Each CMFB sized for the triple loop; node A measured with all three sense inputs broken by one common-mode probe (separate sense ports on gm_core)
     - cmfb bench, both nodes and both ranges, three corners; the planted fault with the sense and reference inputs exchanged fails power_up
     - Covered on the schematic; the extracted core waits for layout
   * - R5
     - Sense resistors of 500 kΩ load the nodes, lower Q and move f_c 4 to 9% from a lossless model.
     - model_agreement fails, function loses margin
     - Sense resistors of 2 MΩ (res_high_po_0p35, l = 2010 µm) with parallel capacitors; the model will take each node's conductance
     - cutoff bench's fitted Q and peaking rows; model bench
     - Q and peaking covered; model waits for the model
   * - R6
     - A 1:4 cross mirror's pole falls to about 60 MHz at code 0 at fast and lifts f_3dB 4.7% in the high range.
     - cutoff_high fails at a crossing
     - 1:1 cross mirror with L = 0.5 µm. C_C was tried for the excess phase and removed (its zero cost rejection at slow); the node-B trim now takes the excess phase, and the high range's Q is 0.705 to 0.715 at the three corners
     - cutoff bench in the high range at fast; the ff, 1.89 V, −40 C crossing
     - Three corners covered; the crossing waits for corner closing
   * - R7
     - A binary code search assumes that f_c rises with the code, which failed at the slow, hot crossing.
     - a search can settle on a wrong code
     - Every search sweeps all 64 codes in one ngspice session and takes the nearest; the row tune_rises holds f_c rising with every code
     - cutoff bench (row tune_rises, largest step printed); pytest cases of a falling f_c
     - Covered; tune_rises is met at all three corners
   * - R8
     - An input common mode of ±50 mV left the tail 0.185 V at slow, and the output stack needs 0.60 V at code 63.
     - headroom breaks at slow
     - vcm 0.65 V from a supply divider, ±25 mV for the driving stage
     - ``make headroom``: V_DS less V_DSsat of every device at slow, at the found code and at code 63
     - Covered by the run; it shows the cross-side slave cascodes 57 mV into triode at code 63 at slow (38 mV of margin at the code in use), which stays open in signoff/pending
   * - S1
     - With banks in a 1:2 ratio, node A's larger fixed capacitance raises Q in the high range. Held in the first cut: Q 0.867 and 0.50 dB of peaking at tt, and excess phase added to it.
     - the Q of 0.707 missed with every row passing
     - A fixed 0.61 pF capacitor across node B, outside the banks, which takes 2 P_A − P_B and the share that offsets the cores' excess phase. A C_C across R_S for the excess phase was tried first and removed: its lead followed R_S·C_C across the corners and cost rejection at slow. Q is 0.693 to 0.696 low and 0.705 to 0.715 high, peaking at most 0.0012 dB, at the three corners
     - cutoff bench, rows q_low, q_high, peaking_low and peaking_high
     - Covered
   * - S2
     - R_T, master and tune-device noise exceed their shares, and the tune devices' g_m at the code in use is far above the 20 µS that the shares assume.
     - noise over 250 µVrms
     - Not yet: segmenting the tune sources by the upper code bits changes the DAC and the core, and waits for the noise work
     - noise bench with its largest contributions
     - Open: the row misses at 953 µVrms tt, 1029 slow and 857 fast, with the mirror masters' flicker noise (217 to 277 µVrms each, fast to slow) and the poly resistors (170 to 187 µVrms) the largest parts; listed in signoff/pending
   * - S3
     - The CMFB deck named no tune code, while the cross-mirror pole falls with the code.
     - a stable reading at code 63 can hide 49° at code 0
     - The cmfb bench runs codes 0, 32 and 63 in both ranges on both nodes and reports the least margin
     - cmfb bench
     - Covered: least margin 58.96° at fast, 63.2° tt, 66.7° slow in ``signoff run signoff/sabrel.toml`` (schematic)
