.subckt gm inp inn outp outn xp xn vbp vcn vcns vcp vtp vtn vdd vss
* split tails, three bias units each
xmt1 s1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 30 ua, 192 um2 so the tails keep their share of offset near 0.65 mv (offset_shares, tt)
xmt2 s2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58

* degenerated input pair
xmp1 a1 inp s1 s1 sky130_fd_pr__pfet_01v8_lvt w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58 $ 200 um2 for 0.8 mv sigma, weak inversion keeps 1/gm1 near 2.3 kohm
xmp2 a2 inn s2 s2 sky130_fd_pr__pfet_01v8_lvt w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58
xrs1 s1 sm vss sky130_fd_pr__res_high_po_0p69 l=4.1 $ 2.46 kohm; with 1/g_m1 of 2.28 kohm, i_b*r_eff is 0.142 v: hd3 near -50 dbc keeps the stretch goal, noise and mirror offset fall with it
xrs2 sm s2 vss sky130_fd_pr__res_high_po_0p69 l=4.1

* mirror 1, master
xmc1 a1 vcn m1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmm1 m1 a1 vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=2.45 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ gm/id near 15 at 30 ua; lvt for a third of the flicker of nfet_01v8; 118 um2, larger spreads the high-range q past 0.66 to 0.76
xmk1 a1 vtn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tune sink, l=4 keeps its g_m low; lvt, as its dac diode, so the dac copy stays saturated at 1.71 v, hot, code 63, and its flicker is lower
xrt1 a1 g1 vss sky130_fd_pr__res_high_po_1p41 l=21 $ 5.1 kohm, 0.19 v at code 63; wide for matching
xmu1 g1 vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tune source, l=8 keeps gm/id low at the code in use

* mirror 1, slaves at a third of the master
xms1a d1a g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2.45 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ a third of the master at its length, so the ratio holds; their gates and r_t make part of the core's excess phase at 10 mhz
xmsc1a outp vcns d1a vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ wide so its vgs moves little from code 0 to 63
xms1b d1b g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2.45 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmsc1b xn vcns d1b vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* mirror 2, master
xmc2 a2 vcn m2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmm2 m2 a2 vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=2.45 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmk2 a2 vtn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrt2 a2 g2 vss sky130_fd_pr__res_high_po_1p41 l=21
xmu2 g2 vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

* mirror 2, slaves
xms2a d2a g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2.45 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmsc2a outn vcns d2a vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xms2b d2b g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2.45 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmsc2b xp vcns d2b vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* cross mirror into outn, 1:1
xmpd1 e1 xn vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=0.8 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ 60 um2 for its offset share (80 um2 cut the cmfb margin at fast to 55 deg); w/l near 94 keeps v_sg low, so the slave cascodes keep 40 mv at slow, code 63; standard vt leaves its lvt cascode room at fast
xmpc1 xn vcp e1 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ l=1 so the 0.5 v drain difference moves the mirror little
xmpo1 f1 xn vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=0.8 ad=21.75 as=21.75 pd=150.58 ps=150.58
xmpoc1 outn vcp f1 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* cross mirror into outp, 1:1
xmpd2 e2 xp vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=0.8 ad=21.75 as=21.75 pd=150.58 ps=150.58
xmpc2 xp vcp e2 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpo2 f2 xp vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=0.8 ad=21.75 as=21.75 pd=150.58 ps=150.58
xmpoc2 outp vcp f2 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
.ends
