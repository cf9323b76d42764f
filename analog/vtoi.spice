.subckt vtoi vdd vss vctrl ibase_n vbp vbn

* BASE CURRENT
* 22 copies of the bias's ibase_n unit, about 380 uA into vbp at typical. Long lvt units keep the
* flicker noise of this current small, since it reaches every starving device.
xbase0 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; lvt w=2 l=4, the bias's reference unit
xbase1 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbase2 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbase3 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbase4 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbase5 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbase6 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbase7 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbase8 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbase9 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbase10 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbase11 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbase12 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbase13 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbase14 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbase15 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbase16 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbase17 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbase18 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbase19 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbase20 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbase21 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* V-TO-I
* The source follower's threshold falls with temperature, which adds current when hot and makes up
* for the ring's own slowing at a fixed current.
xvi0 drain vctrl deg vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 as=18.56 ad=18.56 ps=128.6 pd=128.6 ; two of each, so that R_vi is about 1.5 kOhm
xvi1 drain vctrl deg vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 as=18.56 ad=18.56 ps=128.6 pd=128.6
xrvi0 deg vss vss sky130_fd_pr__res_xhigh_po w=2.85 l=4.1 ; R_vi, flat over temperature
xrvi1 deg vss vss sky130_fd_pr__res_xhigh_po w=2.85 l=4.1

* CLAMP
* The cascode gate is one base unit's current in xhigh_po resistors, so about 1.35 V at every corner
* and temperature. Above that vctrl pushes xvi0 and xvi1 into triode and the current stops rising.
xcas0 vbp vcas drain vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 as=18.56 ad=18.56 ps=128.6 pd=128.6
xcas1 vbp vcas drain vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 as=18.56 ad=18.56 ps=128.6 pd=128.6
xref pref ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; one base unit
xrefp0 pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrefp1 pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrefq0 vcas pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrefq1 vcas pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrcas0 vcas vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=20.5 ; two in parallel, since the unit carries 18 uA
xrcas1 vcas vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=20.5

* OUTPUT MIRRORS
* The PMOS diode is 0.4 of the ring's PMOS starving device and the NMOS diode 0.8 of each NMOS
* starving device, kept small because a mirror's ratio multiplies its diode's noise. The ring's
* devices grew by a quarter to win back its drawn wiring, and these stayed. The NMOS diode's noise
* reaches all three stages at once.
xdiodep0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 as=9.28 ad=9.28 ps=64.58 pd=64.58 ; 2 x 32, 0.4 of xps in the ring
xdiodep1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 as=9.28 ad=9.28 ps=64.58 pd=64.58
xcopyp0 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 as=9.28 ad=9.28 ps=64.58 pd=64.58 ; 4 x 32, 0.8 of xps in the ring
xcopyp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 as=9.28 ad=9.28 ps=64.58 pd=64.58
xcopyp2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 as=9.28 ad=9.28 ps=64.58 pd=64.58
xcopyp3 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 as=9.28 ad=9.28 ps=64.58 pd=64.58
xdioden vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.3 as=13.92 ad=13.92 ps=96.58 pd=96.58 ; lvt, 0.8 of xns in the ring

.ends vtoi
