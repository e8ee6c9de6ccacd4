.subckt cmfb sensep sensen vcm xp xn vbp vdd vss
* sense network
xrsp sensep sc vss sky130_fd_pr__res_high_po_0p35 l=2010 $ 2 mohm, loads the node with 0.25 us
xrsn sensen sc vss sky130_fd_pr__res_high_po_0p35 l=2010
xcsp sensep sc sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 ff, swamps the pair gate above 1 mhz
xcsn sensen sc sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* error pair
xmt t vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms ds sc t t sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr dr vcm t t sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmls ds ds vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small mirrors keep their poles above node a's 35 mhz crossing
xmlr dr dr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense side sinks from each cross-mirror input
xmkp xp ds vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkn xn ds vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference side sources into each cross-mirror input, so the output is push-pull and zero at balance
xmq q dr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqd q q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbp xp q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn xn q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
