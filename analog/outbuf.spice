.subckt outbuf vdd vss in out

* Four inversions, so out is in phase with in. P/N near 2.5 at the first stages and 2.8 at the last
* balances rise and fall into the 150 fF load.
* The ring's small tap inverter skews the duty cycle at in by process and temperature (43.6% at sf, 1.71 V,
* -40 C). The first stage drives a fan-out of 9, so its slow edges move the duty cycle the other way, and
* the second stage is as large as the third so that its own fast edges add little.

* FIRST STAGE
XMN1 stage1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, loads the ring tap by about 2 fF
XMP1 stage1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, loads the ring tap by about 2 fF

* TAPER
XMN2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36 ; fan-out of 9 on the first stage
XMP2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=9.0 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 ; fan-out of 9 on the first stage
XMN3 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36
XMP3 stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=9.0 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16

* OUTPUT DRIVER
XMN4 out stage3 vss vss sky130_fd_pr__nfet_01v8 w=10.0 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 ; 90 ps edges into 150 fF at ss_hot
XMP4 out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=28.0 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 ; 90 ps edges into 150 fF at ss_hot

.ends
