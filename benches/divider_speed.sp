* divider speed, prescaler and counter from a pulse through an inverter
* benches/divider_speed.py sets fin_ghz to 1.1 times the ring's clamped maximum at the same corner, and mode.
.param fin_ghz = 2.2
.param mode = 0
.param tin = {1e-9/fin_ghz}
* seven output periods, of which the script reads four after skipping two
.param tstop = {(2*(8+mode)*7 + 10)*tin}

* SUPPLIES, one per block for power
Vdd vdd 0 {vdd}
Vpre vdd_pre 0 {vdd}
Vcnt vdd_cnt 0 {vdd}

* MODE BITS
Vm1 mode1 0 {vdd*floor(mode/2)}
Vm0 mode0 0 {vdd*(mode - 2*floor(mode/2))}

* CLOCK through a minimum-length inverter, sized for the 50 ps edges of the ring tap
Vsrc src 0 PULSE(0 {vdd} {tin/4} 50p 50p {tin/2-50p} {tin})
XMPd clk src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNd clk src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DIVIDER
Xpre vdd_pre 0 clk clk2 prescaler
Xcnt vdd_cnt 0 clk2 mode1 mode0 fb counter
Cwire_pre clk2 0 5f
Cwire_fb fb 0 10f

* PFD INPUT BUFFER as the load
XMPl fbl fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNl fbl fb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.option method=trap
.tran {tin/50} {tstop}

.control
run
wrdata divider.txt v(fb) i(Vpre) i(Vcnt)
.endc
.end
