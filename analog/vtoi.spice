.subckt vtoi vdd vss vctrl ibase_n vbp vbn

* BASE CURRENT
* 21 copies of the bias's ibase_n unit, about 190 uA into vbp at typical. Separate devices, because
* the PDK's models pick their bin by total width.
xbase0 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase1 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase2 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase3 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase4 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase5 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase6 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase7 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase8 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase9 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase10 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase11 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase12 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase13 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase14 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase15 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase16 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase17 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase18 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase19 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase20 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* V-TO-I
* The source follower's threshold falls with temperature, which adds current when hot and makes up
* for the ring's own slowing at a fixed current.
xvi drain vctrl deg vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 as=18.56 ad=18.56 ps=128.6 pd=128.6
xrvi deg vss vss sky130_fd_pr__res_xhigh_po w=2.85 l=4.1 ; R_vi, about 3 kOhm, flat over temperature

* CLAMP
* The cascode gate is one base unit's current in an xhigh_po resistor, so about 1.35 V at every
* corner and temperature. Above that vctrl pushes xvi into triode and the current stops rising.
xcas vbp vcas drain vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 as=18.56 ad=18.56 ps=128.6 pd=128.6
xref pref ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrefp pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrefq vcas pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrcas vcas vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=20.5

* OUTPUT MIRRORS
xdiodep vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 as=9.28 ad=9.28 ps=64.58 pd=64.58 ; a quarter of the ring's starving devices
xcopyp vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 as=9.28 ad=9.28 ps=64.58 pd=64.58
xdioden vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 as=3.48 ad=3.48 ps=24.58 pd=24.58

.ends vtoi
