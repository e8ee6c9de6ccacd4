.subckt cmfb sensep sensen vcm xp xn vbp vdd vss
* sense network
xrsp sensep sc vss sky130_fd_pr__res_high_po_0p35 l=2010 $ 2 mohm, loads the node with 0.25 us
xrsn sensen sc vss sky130_fd_pr__res_high_po_0p35 l=2010
xcsp sensep sc sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 ff, a lead above 1 mhz
xcsn sensen sc sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsc sc vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ with the pair gate, halves the sense above 1 mhz for node a's margin

* error pair
xmt t vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xms ds sc t t sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion for loop gain; its gate against the sense caps lowers the crossing
xmr dr vcm t t sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmls ds ds vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small mirrors keep their poles above node a's crossing
xmlr dr dr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense side sink, split into both cross-mirror inputs
xmk k ds vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one device, so its noise moves both sides alike
xrkp k xp vss sky130_fd_pr__res_high_po_0p69 l=41 $ 20 kohm, 0.1 v at balance
xrkn k xn vss sky130_fd_pr__res_high_po_0p69 l=41

* reference side source, split the same way, so the output is push-pull and zero at balance
xmq q dr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqd q q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb b q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbp b xp vss sky130_fd_pr__res_high_po_0p69 l=41
xrbn b xn vss sky130_fd_pr__res_high_po_0p69 l=41
.ends
