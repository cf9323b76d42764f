* divider speed, prescaler and counter from a pulse through an inverter
* benches/divider_speed.py sets fin_ghz to 1.1 times the ring's clamped maximum at the same corner, and mode.
.param fin_ghz = 2.2
.param mode = 0
.param vosc = 1.44
.param tin = {1e-9/fin_ghz}
* seven output periods, of which the script reads four after skipping two
.param tstop = {(2*(8+mode)*7 + 10)*tin}

* SUPPLIES, one meter per block for power
* The ring's supply is the one source vosc, so that the regulator can take its place.
vosc vdd_osc 0 {vosc}
Vdd vdd 0 {vdd}
Vpre vdd_pre 0 {vdd}
Vpre_osc vdd_pre_osc vdd_osc 0
Vcnt vdd_cnt 0 {vdd}

* MODE BITS
Vm1 mode1 0 {vdd*floor(mode/2)}
Vm0 mode0 0 {vdd*(mode - 2*floor(mode/2))}

* CLOCK through an inverter of the tap's size on the ring's supply
* Cload_osc is the top netlist's wire (12 fF) and the output buffer's receiver (9 fF).
Vsrc src 0 PULSE(0 {vosc} {tin/4} 50p 50p {tin/2-50p} {tin})
XMPd clk src vdd_osc vdd_osc sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNd clk src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cload_osc clk 0 21f

* DIVIDER
Xpre vdd_pre vdd_pre_osc 0 clk clk2 prescaler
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
wrdata divider.txt v(fb) i(Vpre) i(Vcnt) i(Vpre_osc) v(vdd_pre_osc)
.endc
.end
