.subckt prescaler vdd vdd_osc vss clk out

* The divider runs from vdd_osc with the ring, so that the tap's edges need no shifting at the full ring
* frequency. Its output crosses to vdd through a cross-coupled shifter, which draws no static current
* where a vdd gate on a vdd_osc level would leave its PMOS partly on.

* CLOCK RECEIVER
XMP0 ck clk vdd_osc vdd_osc sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; 4 fF on the tap in place of the 9.5 fF of the clocked gates
XMN0 ck clk vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            ; lvt and wide, to switch on the tap's high level, down to 0.85 V at ss and -40 C

* INPUT STAGE, transparent while ck is low
XMP1 p1 fbk vdd_osc vdd_osc sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; stacked PMOS twice the NMOS width, to pass data in half a period at ss_hot
XMP2 lat ck p1 vdd_osc sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 lat fbk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRECHARGED STAGE, evaluates while ck is high
XMP3 pre ck vdd_osc vdd_osc sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN2 pre lat n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; series pair wide for a fast evaluate, enough at 1.38 V too
XMN3 n2 ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT STAGE, fed back to the input
XMP4 fbk pre vdd_osc vdd_osc sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; drives the input stage and the shifter's inverters
XMN4 fbk pre n3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN5 n3 ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRUE AND COMPLEMENT FOR THE SHIFTER
XMP5 half fbk vdd_osc vdd_osc sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; small, to load the dynamic node lightly
XMN6 half fbk vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMP6 half_n half vdd_osc vdd_osc sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN7 half_n half vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* LEVEL SHIFTER
XMN8 shift_n half vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; twice the PMOS, so 1.38 V on the gate flips a 1.89 V latch
XMN9 shift half_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP8 shift_n shift vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP9 shift shift_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BUFFER to the counter's clock
* The buffer takes shift, whose slow rising edge follows fbk's fast falling one, so that the shifter's
* skew partly cancels the core's in the counter's clock.
XMP10 drive shift vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58    ; keeps the latch node lightly loaded
XMN10 drive shift vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMP11 out drive vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; about 40 fF of counter clock gates and wire
XMN11 out drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
