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
xlpf filter 0 lpf
.ic v(vctrl)=0.85 v(xlpf.nz)=0.85

.option method=trap
.tran 1p 162n 0 5p

.control
run
* charge into the filter over the last two cycles, where the pump has settled
meas tran q_a integ i(vsense) from=121n to=141n
meas tran q_b integ i(vsense) from=141n to=161n
meas tran v_hi max v(vctrl) from=141n to=161n
meas tran v_lo min v(vctrl) from=141n to=161n
meas tran d_hi max v(xdut.dummy) from=141n to=161n
meas tran d_lo min v(xdut.dummy) from=141n to=161n
meas tran ng_hi max v(xdut.ngate) from=141n to=161n
meas tran ng_lo min v(xdut.ngate) from=141n to=161n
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
