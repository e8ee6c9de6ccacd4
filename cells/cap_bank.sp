.subckt cap_bank p n range vdd vss
* range inverter
xmi1 rangeb range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi2 rangeb range vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* fixed capacitor
xc1 p n sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.30 pf: the drawn core's wiring adds to node a three times, so the high range keeps its q with less here

* p side switch
xmtn1 p rangeb ptop vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ about 250 ohm at ss, 0.65 v
xmtp1 p range ptop vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ l=0.35 is the lvt minimum

* switched capacitor
xc2 ptop nbot sky130_fd_pr__cap_mim_m3_1 w=23.15 l=23.15 $ 4 units, 4.36 pf at tt, scaled with gm
xc3 ptop nbot sky130_fd_pr__cap_mim_m3_1 w=23.15 l=23.15
xc4 ptop nbot sky130_fd_pr__cap_mim_m3_1 w=23.15 l=23.15
xc5 ptop nbot sky130_fd_pr__cap_mim_m3_1 w=23.15 l=23.15

* n side switch
xmtn2 n rangeb nbot vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmtp2 n range nbot vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=3.19 as=3.19 pd=22.58 ps=22.58
.ends
