.subckt sabrel_tune iref vbp vcn vcns vcp vcm vtp vtn tc5 tc4 tc3 tc2 tc1 tc0 master_en beta_sel osc vdd vss
* bias, tune dac and the loop's master on the filter's own lines
xbias iref vbp vcn vcns vcp vcm vdd vss bias
xdac tc5 tc4 tc3 tc2 tc1 tc0 iref vtp vtn vdd vss tune_dac
xmaster osc master_en beta_sel vcm vbp vcn vcns vcp vtp vtn vdd vss tune_master
.ends

.subckt sabrel_open vinp vinn voutp voutn ap an sap san sbp sbn vcm range tc5 tc4 tc3 tc2 tc1 tc0 master_en beta_sel osc iref vdd vss
xtune iref vbp vcn vcns vcp vcm vtp vtn tc5 tc4 tc3 tc2 tc1 tc0 master_en beta_sel osc vdd vss sabrel_tune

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

* the analog part; tc5 to tc0, master_en and beta_sel are driven by the loop logic
.subckt sabrel_analog vinp vinn voutp voutn vcm range tc5 tc4 tc3 tc2 tc1 tc0 master_en beta_sel osc iref vdd vss
x1 vinp vinn voutp voutn ap an ap an voutp voutn vcm range tc5 tc4 tc3 tc2 tc1 tc0 master_en beta_sel osc iref vdd vss sabrel_open
.ends

* the loop logic in ngspice: tune_logic.sv run by d_cosim, whose model tune_logic_cosim the testbench
* defines with the path of the compiled logic; the bridges stand for the logic's input and output cells
.subckt sabrel_logic clk auto rst_n range osc code5 code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 tc5 tc4 tc3 tc2 tc1 tc0 master_en beta_sel locked vdd vss
ain [clk rst_n auto range osc code5 code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0]
+ [dclk drst dauto drange dosc dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dtrim3 dtrim2 dtrim1 dtrim0] logic_in
alogic [dclk drst dauto drange dosc dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dtrim3 dtrim2 dtrim1 dtrim0]
+ [dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 den dbeta dlocked] tune_logic_cosim
aout [dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 den dbeta dlocked] [tc5 tc4 tc3 tc2 tc1 tc0 master_en beta_sel locked] logic_out
* one threshold at half the supply: between two thresholds the bridge gives x, and the logic would
* take 0 to x and x to 1 as two rising clock edges
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model logic_out dac_bridge(out_low=0 out_high={vdd})

* input pin loads of the logic
cclk clk vss 5f
crst rst_n vss 5f
cauto auto vss 5f
crange range vss 5f
cosc osc vss 5f
.ends

* the ip: in manual mode (auto low) the logic passes code5 to code0 to the tune dac and holds the master off
.subckt sabrel vinp vinn voutp voutn vcm range code5 code4 code3 code2 code1 code0 clk auto rst_n trim3 trim2 trim1 trim0 locked iref vdd vss
x1 vinp vinn voutp voutn vcm range tc5 tc4 tc3 tc2 tc1 tc0 master_en beta_sel osc iref vdd vss sabrel_analog
xlogic clk auto rst_n range osc code5 code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 tc5 tc4 tc3 tc2 tc1 tc0 master_en beta_sel locked vdd vss sabrel_logic
.ends
