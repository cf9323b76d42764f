.subckt outbuf vdd vdd_osc vss in out

* The ring's tap runs from vdd_osc, and its duty cycle moves from under 35% at sf and -40 C to 59% at fs
* and 125 C, because its standard PMOS is nearly off at 1.4 V when cold. A loop therefore holds the output
* at 50%: the receiver's threshold follows vc, and vc integrates the difference between the averages of
* out and of its complement. The loop only moves a threshold and never makes an edge, so a stopped ring
* leaves vc at a rail and the output still.

* INPUT
* A fixed minimum inverter takes the tap, so the ring's load does not move with vc. With the receiver on the tap
* itself, its gates' load moved with vc by enough to shift the ring by 0.1% while the loop settled.
XMP0 rx0 in vdd_osc vdd_osc sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN0 rx0 in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt and wide, to switch on a cold tap's high level, as the prescaler's receiver does

* RECEIVER
XMP1 rx rx0 vdd_osc vdd_osc sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58          ; weak fixed pull-up, so that a cold tap's 0.8 V swing still switches the receiver
XMN1 rx rx0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 rx rx0 raise vdd_osc sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58            ; raises the threshold while vc is low
XMP3 raise vc vdd_osc vdd_osc sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; lvt and wide, so that hot corners settle with vc near 0.6 V, inside the integrator's range
XMN2 rx rx0 lower vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58        ; lowers it while vc is high, down to the 0.8 V swing of a cold tap
XMN3 lower vc vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58        ; twice the input device, so that the stack barely weakens it
XMP4 rx_n rx vdd_osc vdd_osc sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4 rx_n rx vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LEVEL SHIFTER
XMN5 shift_n rx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; twice the PMOS, so 1.38 V on the gate flips a 1.89 V latch
XMN6 shift rx_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP5 shift_n shift vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP6 shift shift_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TAPER
XMN7 stage1 shift vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP7 stage1 shift vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN8 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMP8 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN9 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36
XMP9 stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=9.0 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16

* OUTPUT DRIVER
XMN10 out stage3 vss vss sky130_fd_pr__nfet_01v8 w=10.0 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 ; 90 ps edges into 150 fF at ss_hot
XMP10 out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=28.0 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 ; 90 ps edges into 150 fF at ss_hot

* DUTY SENSE
xrsense out sense vss sky130_fd_pr__res_xhigh_po w=0.35 l=14 ; about 100 kOhm and 50 fF, 5 ns
xrsense_n stage3 sense_n vss sky130_fd_pr__res_xhigh_po w=0.35 l=14
xcsense sense vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsense_n sense_n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* INTEGRATOR
XMN11 tail vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; a few uA, which with the 1.8 pF below keeps the loop from ringing at ss_cold and 1.38 V
XMN12 mirror sense tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; lvt, for input near 0.85 V at ss and -40 C
XMN13 vc sense_n tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP11 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP12 vc mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcint vc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; about 1.8 pF

.ends
