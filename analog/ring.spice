.subckt ring vdd vss vbp vbn band2 band1 band0 out

* STAGE 1
* Starving devices are 4x the vtoi mirror diodes. The PMOS is lvt because the
* standard pfet needs about 1 V of gate drive, which leaves no headroom at 1.71 V.
* The inverter pair stays at minimum length, since L=0.3 halved band 0's frequency.
xps1 sp1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=1 as=18.56 ad=18.56 ps=128.6 pd=128.6
xpi1 n1 n3 sp1 vdd sky130_fd_pr__pfet_01v8 w=38 l=0.15 nf=1 as=11.02 ad=11.02 ps=76.58 pd=76.58
xni1 n1 n3 sn1 vss sky130_fd_pr__nfet_01v8 w=19 l=0.15 nf=1 as=5.51 ad=5.51 ps=38.58 pd=38.58
xns1 sn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=1 as=6.96 ad=6.96 ps=48.58 pd=48.58
* Bank of 1, 2 and 4 unit MIM capacitors (about 13 fF each), top plate on the stage
* node, each bit grounded through its own NMOS switch scaled with the bit.
xc100 n1 b10 sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47
xs10 b10 band0 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 nf=1 as=1.102 ad=1.102 ps=8.18 pd=8.18
xc110 n1 b11 sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47
xc111 n1 b11 sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47
xs11 b11 band1 vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=0.15 nf=1 as=2.204 ad=2.204 ps=15.78 pd=15.78
xc120 n1 b12 sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47
xc121 n1 b12 sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47
xc122 n1 b12 sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47
xc123 n1 b12 sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47
xs12 b12 band2 vss vss sky130_fd_pr__nfet_01v8 w=15.2 l=0.15 nf=1 as=4.408 ad=4.408 ps=30.98 pd=30.98

* STAGE 2
xps2 sp2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=1 as=18.56 ad=18.56 ps=128.6 pd=128.6
xpi2 n2 n1 sp2 vdd sky130_fd_pr__pfet_01v8 w=38 l=0.15 nf=1 as=11.02 ad=11.02 ps=76.58 pd=76.58
xni2 n2 n1 sn2 vss sky130_fd_pr__nfet_01v8 w=19 l=0.15 nf=1 as=5.51 ad=5.51 ps=38.58 pd=38.58
xns2 sn2 vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=1 as=6.96 ad=6.96 ps=48.58 pd=48.58
* bank
xc200 n2 b20 sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47
xs20 b20 band0 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 nf=1 as=1.102 ad=1.102 ps=8.18 pd=8.18
xc210 n2 b21 sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47
xc211 n2 b21 sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47
xs21 b21 band1 vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=0.15 nf=1 as=2.204 ad=2.204 ps=15.78 pd=15.78
xc220 n2 b22 sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47
xc221 n2 b22 sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47
xc222 n2 b22 sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47
xc223 n2 b22 sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47
xs22 b22 band2 vss vss sky130_fd_pr__nfet_01v8 w=15.2 l=0.15 nf=1 as=4.408 ad=4.408 ps=30.98 pd=30.98

* STAGE 3
xps3 sp3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=1 as=18.56 ad=18.56 ps=128.6 pd=128.6
xpi3 n3 n2 sp3 vdd sky130_fd_pr__pfet_01v8 w=38 l=0.15 nf=1 as=11.02 ad=11.02 ps=76.58 pd=76.58
xni3 n3 n2 sn3 vss sky130_fd_pr__nfet_01v8 w=19 l=0.15 nf=1 as=5.51 ad=5.51 ps=38.58 pd=38.58
xns3 sn3 vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=1 as=6.96 ad=6.96 ps=48.58 pd=48.58
* bank
xc300 n3 b30 sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47
xs30 b30 band0 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 nf=1 as=1.102 ad=1.102 ps=8.18 pd=8.18
xc310 n3 b31 sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47
xc311 n3 b31 sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47
xs31 b31 band1 vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=0.15 nf=1 as=2.204 ad=2.204 ps=15.78 pd=15.78
xc320 n3 b32 sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47
xc321 n3 b32 sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47
xc322 n3 b32 sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47
xc323 n3 b32 sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47
xs32 b32 band2 vss vss sky130_fd_pr__nfet_01v8 w=15.2 l=0.15 nf=1 as=4.408 ad=4.408 ps=30.98 pd=30.98

* TAP
* Unstarved, so that out has full-rail edges for the prescaler's TSPC clock.
xtp out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtn out n3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends ring
