.subckt vtoi vdd vss vctrl ibase_n vbp vbn

* BASE CURRENT
* 14 copies of the bias's ibase_n unit, 140 uA of the 150 to 250 uA in vbp at typical
xbase0 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase1 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase2 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase3 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase4 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase5 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase6 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase7 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase8 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase9 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase10 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase11 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase12 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbase13 vbp ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* V-TO-I
* lvt so that the branch conducts from vctrl = 0.45 V, L=1 for flicker. vctrl sees a gate only.
xvi drain vctrl deg vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 as=9.28 ad=9.28 ps=64.58 pd=64.58
* R_vi, the same resistor kind as the loop filter's, about 5 kOhm
xrvi deg vss vss sky130_fd_pr__res_high_po w=1.41 l=21

* CLAMP
* The cascode holds the drain of xvi near 0.6 V. Above about 1.3 V on vctrl xvi enters triode
* and its source stops following, so the current tops out near 0.57 V / R_vi (110 uA) and tracks R_vi.
xcas vbp vcas drain vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
* cascode gate from two diodes on a 10 uA copy of ibase
xref pref ibase_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrefp pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrefq vcas pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xstack1 vcas vcas stack vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xstack2 stack stack vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=1 as=4.06 ad=4.06 ps=28.58 pd=28.58

* OUTPUT MIRRORS
* Diodes are a quarter of the ring's starving devices, same L.
xdiodep vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xcopyp vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xdioden vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58

.ends vtoi
