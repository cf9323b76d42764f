* cpump hold, vctrl parked at vmid from 0 V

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
xr vctrl vc1 0 sky130_fd_pr__res_high_po w=1.41 l=46.6
xc1 vc1 0 sky130_fd_pr__cap_mim_m3_1 w=173.2 l=173.2
xc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=34.64 l=34.64
.ic v(vctrl)=0 v(vc1)=0

berr err 0 v=abs(v(vctrl)-v(vmids))

.option method=trap
.tran 0.5n 1.6u

.control
run
meas tran t_settle when v(err)=0.01 fall=last
meas tran v_end find v(vctrl) at=1.28u
meas tran v_mid find v(vmids) at=1.28u
meas tran v_c1 find v(vc1) at=1.28u
meas tran v_peak max v(vctrl)
let vctrl_settle_ns = t_settle * 1e9
let vctrl_err_mv = abs(v_end - v_mid) * 1000
let vctrl_overshoot_mv = (v_peak - v_mid) * 1000
echo "vctrl_settle_ns = $&vctrl_settle_ns"
echo "vctrl_err_mv = $&vctrl_err_mv"
echo "vctrl_overshoot_mv = $&vctrl_overshoot_mv"
echo "vc1_v = $&v_c1"
.endc

.end
