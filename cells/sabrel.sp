.subckt sabrel_open vinp vinn voutp voutn ap an sap san sbp sbn vcm range code5 code4 code3 code2 code1 code0 iref vdd vss
* bias and tune
xbias iref vbp vcn vcns vcp vcm vdd vss bias
xdac code5 code4 code3 code2 code1 code0 iref vtp vtn vdd vss tune_dac

* g1 input, g2 feedback, g3 damping, node a
xg1 vinp vinn ap an sap san vcm vbp vcn vcns vcp vtp vtn vdd vss gm_core
xg2 voutn voutp ap an sap san vcm vbp vcn vcns vcp vtp vtn vdd vss gm_core
xg3 an ap ap an sap san vcm vbp vcn vcns vcp vtp vtn vdd vss gm_core

* g4 integrator, node b
xg4 ap an voutp voutn sbp sbn vcm vbp vcn vcns vcp vtp vtn vdd vss gm_core

* integrating capacitors, node b twice node a
xca ap an range vdd vss cap_bank
xcb1 voutp voutn range vdd vss cap_bank
xcb2 voutp voutn range vdd vss cap_bank
xtq voutp voutn range vdd vss trim $ node-b trim: 2.07 pf in both ranges, 1.45 pf more switched in for the high range

* common-mode load on node a, where three cmfb loops add up
xcma ap vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pf lowers the crossing for phase margin
xcmn an vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* estimated wire loads of the top level, between the blocks; the cores' own wiring comes with their extraction
cwap ap vss 30f
cwan an vss 30f
cwbp voutp vss 20f
cwbn voutn vss 20f
cwip vinp vss 10f
cwin vinn vss 10f
.ends

.subckt sabrel vinp vinn voutp voutn vcm range code5 code4 code3 code2 code1 code0 iref vdd vss
x1 vinp vinn voutp voutn ap an ap an voutp voutn vcm range code5 code4 code3 code2 code1 code0 iref vdd vss sabrel_open
.ends
