.subckt gm inp inn outp outn xp xn vbp vcn vcns vcp vtp vtn vdd vss
* split tails
xmt1 s1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/id near 10 for a quiet tail with 0.25 v at slow
xmt2 s2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* degenerated input pair
xmp1 a1 inp s1 s1 sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm1*rs near 2.4, area for 2.4 mv sigma
xmp2 a2 inn s2 s2 sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrs1 s1 sm vss sky130_fd_pr__res_high_po_0p69 l=30.7 $ 15 kohm
xrs2 sm s2 vss sky130_fd_pr__res_high_po_0p69 l=30.7

* mirror 1, master
xmc1 a1 vcn m1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm1 m1 a1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/id near 15 at 10 ua
xmk1 a1 vtn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tune sink, vdsat 0.35 v at code 63
xrt1 a1 g1 vss sky130_fd_pr__res_high_po_0p69 l=20.3 $ 10 kohm, 0.3 v at 30 ua
xmu1 g1 vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tune source, lvt leaves vtp 0.5 v at slow and code 63

* mirror 1, slaves
xms1a d1a g1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsc1a outp vcns d1a vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ wide so its vgs moves little from code 0 to 63
xms1b d1b g1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsc1b xn vcns d1b vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* mirror 2, master
xmc2 a2 vcn m2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm2 m2 a2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmk2 a2 vtn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrt2 a2 g2 vss sky130_fd_pr__res_high_po_0p69 l=20.3
xmu2 g2 vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror 2, slaves
xms2a d2a g2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsc2a outn vcns d2a vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xms2b d2b g2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsc2b xp vcns d2b vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* cross mirror into outn, 1:1
xmpd1 e1 xn vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ standard vt leaves its lvt cascode room at fast, lvt would not
xmpc1 xn vcp e1 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ l=1 so the 0.5 v drain difference moves the mirror little
xmpo1 f1 xn vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpoc1 outn vcp f1 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* cross mirror into outp, 1:1
xmpd2 e2 xp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpc2 xp vcp e2 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpo2 f2 xp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpoc2 outp vcp f2 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
.ends
