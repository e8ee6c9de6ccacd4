.subckt trim p n range vdd vss
* range inverter
xmi1 rangeb range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi2 rangeb range vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* fixed part, both ranges
xc1 p n sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2.07 pf: 2 pa - pb plus the low range's share of the cores' excess phase, q near 0.71 in the low range

* p side switch, on in the high range
xmtn1 p range ptop vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ the banks' transmission gate at the same sizes, so both switch alike over the corners
xmtp1 p rangeb ptop vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ l=0.35 is the lvt minimum

* switched part, high range only
xc2 ptop nbot sky130_fd_pr__cap_mim_m3_1 w=26.75 l=26.75 $ 1.45 pf for the larger excess phase at 10 mhz, which the low range must not see; centres q_high of the extracted core over corners and crossings

* n side switch
xmtn2 n range nbot vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmtp2 n rangeb nbot vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=3.19 as=3.19 pd=22.58 ps=22.58
.ends
