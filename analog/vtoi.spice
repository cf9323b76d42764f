.subckt vtoi vdd vss vctrl ibase_n vbp vbn

* BASE CURRENT
* 22 fingers of the bias's ibase_n unit, about 380 uA into vbp at typical. Long lvt fingers keep the
* flicker noise of this current small, since it reaches every starving device. Parallel copies are one
* multi-finger device each, which the simulator evaluates once.
xbase vbp ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=44 l=4 nf=22 as=12.76 ad=12.76 ps=100.76 pd=100.76 ; lvt fingers of w=2 l=4, the bias's reference unit

* V-TO-I
* The source follower's threshold falls with temperature, which adds current when hot and makes up
* for the ring's own slowing at a fixed current.
xvi drain vctrl deg vss sky130_fd_pr__nfet_01v8_lvt w=128 l=1 nf=2 as=37.12 ad=37.12 ps=257.2 pd=257.2 ; two fingers, so that R_vi is about 1.5 kOhm
xrvi0 deg vss vss sky130_fd_pr__res_xhigh_po w=2.85 l=4.1 ; R_vi, flat over temperature
xrvi1 deg vss vss sky130_fd_pr__res_xhigh_po w=2.85 l=4.1

* CLAMP
* The cascode gate is one base unit's current in xhigh_po resistors, so about 1.35 V at every corner
* and temperature. Above that vctrl pushes xvi into triode and the current stops rising.
xcas vbp vcas drain vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.5 nf=2 as=37.12 ad=37.12 ps=257.2 pd=257.2
xref pref ibase_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; one base unit
xrefp pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16
xrefq vcas pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16
xrcas0 vcas vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=20.5 ; two in parallel, since the unit carries 18 uA
xrcas1 vcas vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=20.5

* OUTPUT MIRRORS
* The PMOS diode is 0.4 of the ring's PMOS starving device and the NMOS diode 0.8 of each NMOS
* starving device, kept small because a mirror's ratio multiplies its diode's noise. The ring's
* devices grew by a quarter to win back its drawn wiring, and these stayed. The NMOS diode's noise
* reaches all three stages at once.
xdiodep vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=2 as=18.56 ad=18.56 ps=129.16 pd=129.16 ; 0.4 of xps in the ring
xcopyp vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.5 nf=4 as=37.12 ad=37.12 ps=258.32 pd=258.32 ; 0.8 of xps in the ring
xdioden vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.3 as=13.92 ad=13.92 ps=96.58 pd=96.58 ; lvt, 0.8 of xns in the ring

.ends vtoi
