* cpump charge per cycle with locked-PFD pulses at vctrl = 0.85 V

vsup vdd 0 {vdd}

* BIAS
ven en 0 {vdd}
vfast fast 0 0
xbias vdd 0 en fast ilsb_p ibase_n vcasp vcasn vmid bias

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
* vsense carries the pump's whole output into the filter, so its charge over a cycle is the net charge.
xdut vdd 0 up upb dn dnb trim3 trim2 trim1 trim0 hold vmid ilsb_p vcasp vcasn vctrl cpump
vsense vctrl filter 0
xlpf filter 0 hold lpf
.ic v(vctrl)=0.85 v(xlpf.nz)=0.85

* The net charge is about a thousandth of each pulse's charge. With the default tolerances it moved by
* up to 4 ps of offset as the maximum step went from 2 to 20 ps, so the tolerances are tightened instead,
* which holds it within about 0.1 ps from a 50 ps step down to 5 ps.
.option method=trap reltol=1e-5 vntol=1e-9 abstol=1e-14
.tran 1p 62n 0 50p

.control
run
* charge into the filter over the second and third cycles, where the pump has settled
meas tran q_a integ i(vsense) from=21n to=41n
meas tran q_b integ i(vsense) from=41n to=61n
meas tran v_hi max v(vctrl) from=41n to=61n
meas tran v_lo min v(vctrl) from=41n to=61n
meas tran d_hi max v(xdut.dummy) from=41n to=61n
meas tran d_lo min v(xdut.dummy) from=41n to=61n
meas tran ng_hi max v(xdut.ngate) from=41n to=61n
meas tran ng_lo min v(xdut.ngate) from=41n to=61n
* i(vsense) flows from vctrl into the filter, so positive charge is net up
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
