* cpump hold, vctrl parked at vmid from 0 V

vsup vdd 0 {vdd}

* BIAS
* Off until 10 ns, then enabled with fast for the first 32 reference cycles, as the sequencer starts
* the bias wait.
ven en 0 pwl(0 0 10n 0 10.1n {vdd})
vfast fast 0 pwl(0 0 10n 0 10.1n {vdd} 650n {vdd} 650.1n 0)
xbias vdd 0 en fast ilsb_p ibase_n vcasp vcasn vmid bias

* CONTROLS
* hold from t = 0, with up asserted as an unlocked PFD would leave it
vup upd 0 {vdd}
rup upd up 300
vupb upbd 0 0
rupb upbd upb 300
vdn dnd 0 0
rdn dnd dn 300
vdnb dnbd 0 {vdd}
rdnb dnbd dnb 300
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vhold hold 0 {vdd}

* PUMP AND LOOP FILTER
xdut vdd 0 up upb dn dnb trim3 trim2 trim1 trim0 hold vmid ilsb_p vcasp vcasn vctrl cpump
xlpf vctrl 0 hold lpf
.ic v(vctrl)=0 v(xlpf.nz)=0

berr err 0 v=abs(v(vctrl)-v(vmid))

.option method=trap
.tran 1n 1.6u

.control
run
meas tran t_settle when v(err)=0.01 fall=last
meas tran v_end find v(vctrl) at=1.29u
meas tran v_mid find v(vmid) at=1.29u
meas tran v_c1 find v(xlpf.nz) at=1.29u
meas tran v_peak max v(vctrl)
let vctrl_settle_ns = t_settle * 1e9
let vctrl_err_mv = abs(v_end - v_mid) * 1000
let vctrl_overshoot_mv = (v_peak - v_mid) * 1000
let vc1_err_mv = abs(v_c1 - v_mid) * 1000
echo "vctrl_settle_ns = $&vctrl_settle_ns"
echo "vctrl_err_mv = $&vctrl_err_mv"
echo "vctrl_overshoot_mv = $&vctrl_overshoot_mv"
echo "vc1_v = $&v_c1"
echo "vc1_err_mv = $&vc1_err_mv"
.endc

.end
