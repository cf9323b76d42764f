* cpump charge per cycle with locked-PFD pulses at vctrl = 0.85 V

vsup vdd 0 {vdd}

* STAND-IN BIAS
* Copies of the bias's reference devices fed by ideal 1.5 uA sources, with the cascode gates set
* so that each reference mirror device has 0.25 V across it. The gate lines reach the pump through
* 1 MOhm and 5 pF, like the bias's output filters, and vmid comes from a 22 kOhm source.
iref pref 0 1.5u
xrpm rpm pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpc pref pcas rpm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vrefp vrefp 0 {vdd-0.25}
ecasp pcas 0 vrefp rpm 1000
irefn vdd rnd 1.5u
xrnc rnd ncas rnm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnm rnm rnd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vrefn vrefn 0 0.25
ecasn ncas 0 vrefn rnm 1000
rfp pref ilsb_p 1meg
cfp ilsb_p vdd 5p
rfc pcas vcasp 1meg
cfc vcasp 0 5p
rfn ncas vcasn 1meg
cfn vcasn 0 5p
vmidsrc vmids 0 {0.85*vdd/1.8}
rmid vmids vmid 22k

* PFD OUTPUTS IN LOCK
* up and dn both high for 250 ps (at half swing) every 20 ns, complements with the same edges,
* each through 300 Ohm
.param tp=20n tw=200p tr=50p
vup upd 0 pulse(0 {vdd} 2n {tr} {tr} {tw} {tp})
rup upd up 300
vupb upbd 0 pulse({vdd} 0 2n {tr} {tr} {tw} {tp})
rupb upbd upb 300
vdn dnd 0 pulse(0 {vdd} 2n {tr} {tr} {tw} {tp})
rdn dnd dn 300
vdnb dnbd 0 pulse({vdd} 0 2n {tr} {tr} {tw} {tp})
rdnb dnbd dnb 300
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vhold hold 0 0

* PUMP AND LOOP FILTER
* C1 is replaced by a 0.85 V source, which holds vctrl's mean and collects the pump's net charge.
xdut vdd 0 up upb dn dnb trim3 trim2 trim1 trim0 hold vmid ilsb_p vcasp vcasn vctrl cpump
xr vctrl vc1 0 sky130_fd_pr__res_high_po w=1.41 l=46.6
vc1 vc1 0 0.85
xc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=34.64 l=34.64

.option method=trap
.tran 1p 162n 0 5p

.control
run
* charge into vc1 over the last two cycles, where the loop is settled
meas tran q_a integ i(vc1) from=121n to=141n
meas tran q_b integ i(vc1) from=141n to=161n
meas tran v_hi max v(vctrl) from=141n to=161n
meas tran v_lo min v(vctrl) from=141n to=161n
meas tran d_hi max v(xdut.dummy) from=141n to=161n
meas tran d_lo min v(xdut.dummy) from=141n to=161n
meas tran ng_hi max v(xdut.ngate) from=141n to=161n
meas tran ng_lo min v(xdut.ngate) from=141n to=161n
* i(vc1) flows out of vctrl into the source, so positive charge is net up
let qnet_fc = q_b * 1e15
let qdrift_fc = (q_b - q_a) * 1e15
let offset_ps = q_b / 24e-6 * 1e12
let offset_abs_ps = abs(offset_ps)
let ripple_mv = (v_hi - v_lo) * 1000
let dummy_pp_mv = (d_hi - d_lo) * 1000
let ngate_pp_mv = (ng_hi - ng_lo) * 1000
echo "qnet_fc = $&qnet_fc"
echo "qdrift_fc = $&qdrift_fc"
echo "pulse_offset_ps = $&offset_ps"
echo "pulse_offset_abs_ps = $&offset_abs_ps"
echo "vctrl_ripple_mv = $&ripple_mv"
echo "dummy_pp_mv = $&dummy_pp_mv"
echo "ngate_pp_mv = $&ngate_pp_mv"
.endc

.end
