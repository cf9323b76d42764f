.subckt ring vdd vss vbp vbn band2 band1 band0 out

* STAGE 1
* The inverter pair is lvt, which keeps the ring's frequency at a fixed current nearly flat over
* temperature, and alike at every process. A standard PMOS, with its threshold near 1 V, made it rise
* by 5 to 21% from -40 to 125 C, depending on the corner.
xps1 sp1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 as=46.4 ad=46.4 ps=320.58 pd=320.58 ; 2.5 times the vtoi mirror diode, to win back the drawn ring's wiring
xpi1 n1 n3 sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 as=9.28 ad=9.28 ps=64.58 pd=64.58 ; shortest lvt PMOS
xni1 n1 n3 sn1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; L=0.3 cost a quarter of band 0's speed
xns1 sn1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 as=17.4 ad=17.4 ps=120.58 pd=120.58 ; 1.25 times the vtoi mirror diode, lvt for its lower flicker noise
* The drawn wiring, about 50 fF a node, dilutes the gate capacitance's drift in place of a fixed load.
* bank of 1, 2 and 4 units (about 24 fF each), each bit grounded through its own switch
* Each bit's bottom plate has a keeper to the stage node. Without it an off bit's plate floats on the
* switch's junction and leakage and settles over microseconds, which made the ring's frequency creep
* by 0.04% from 0.5 to 2 us.
xc100 n1 b10 sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xs10 b10 band0 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 as=1.392 ad=1.392 ps=10.18 pd=10.18
xk10 b10 n1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=50 ; about 370 kOhm, well above the bit's impedance at 1 GHz
xc110 n1 b11 sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xc111 n1 b11 sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xs11 b11 band1 vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 as=2.784 ad=2.784 ps=19.78 pd=19.78
xk11 b11 n1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=50
xc120 n1 b12 sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xc121 n1 b12 sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xc122 n1 b12 sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xc123 n1 b12 sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xs12 b12 band2 vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=0.15 as=5.568 ad=5.568 ps=38.98 pd=38.98
xk12 b12 n1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=50

* STAGE 2
xps2 sp2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 as=46.4 ad=46.4 ps=320.58 pd=320.58
xpi2 n2 n1 sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 as=9.28 ad=9.28 ps=64.58 pd=64.58
xni2 n2 n1 sn2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
xns2 sn2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 as=17.4 ad=17.4 ps=120.58 pd=120.58
xc200 n2 b20 sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xs20 b20 band0 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 as=1.392 ad=1.392 ps=10.18 pd=10.18
xk20 b20 n2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=50
xc210 n2 b21 sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xc211 n2 b21 sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xs21 b21 band1 vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 as=2.784 ad=2.784 ps=19.78 pd=19.78
xk21 b21 n2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=50
xc220 n2 b22 sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xc221 n2 b22 sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xc222 n2 b22 sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xc223 n2 b22 sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xs22 b22 band2 vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=0.15 as=5.568 ad=5.568 ps=38.98 pd=38.98
xk22 b22 n2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=50

* STAGE 3
xps3 sp3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 as=46.4 ad=46.4 ps=320.58 pd=320.58
xpi3 n3 n2 sp3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 as=9.28 ad=9.28 ps=64.58 pd=64.58
xni3 n3 n2 sn3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
xns3 sn3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 as=17.4 ad=17.4 ps=120.58 pd=120.58
xc300 n3 b30 sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xs30 b30 band0 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 as=1.392 ad=1.392 ps=10.18 pd=10.18
xk30 b30 n3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=50
xc310 n3 b31 sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xc311 n3 b31 sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xs31 b31 band1 vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 as=2.784 ad=2.784 ps=19.78 pd=19.78
xk31 b31 n3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=50
xc320 n3 b32 sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xc321 n3 b32 sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xc322 n3 b32 sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xc323 n3 b32 sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xs32 b32 band2 vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=0.15 as=5.568 ad=5.568 ps=38.98 pd=38.98
xk32 b32 n3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=50

* TAP
* Unstarved, so that out has full-rail edges for the prescaler's TSPC clock.
xtp out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtn out n3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends ring
