* cpump dc currents, matching and compliance

.param vc=0.85 uon=1 don=0 t3=1 t2=0 t1=0 t0=0

vsup vdd 0 {vdd}

* BIAS
ven en 0 {vdd}
vfast fast 0 0
xbias vdd 0 en fast ilsb_p ibase_n vcasp vcasn vmid bias

* CONTROLS
vup up 0 {vdd*uon}
vupb upb 0 {vdd*(1-uon)}
vdn dn 0 {vdd*don}
vdnb dnb 0 {vdd*(1-don)}
vt3 trim3 0 {vdd*t3}
vt2 trim2 0 {vdd*t2}
vt1 trim1 0 {vdd*t1}
vt0 trim0 0 {vdd*t0}
vhold hold 0 0

* PUMP, vctrl forced
vctrl vctrl 0 {vc}
xdut vdd 0 up upb dn dnb trim3 trim2 trim1 trim0 hold vmid ilsb_p vcasp vcasn vctrl cpump

.csparam supply={vdd}

.control
* Each point alters the sources and runs op, since a reset would reparse the netlist for every point.
* results live in the const plot, which every later analysis keeps
let up_t0 = 0
let dn_t0 = 0
let up_t15 = 0
let dn_t15 = 0
let pwr = 0
let idle_net = 0
let doff = 0
let rep_off = 0
set on = "$&supply"

* trim 8 across the control range
let vlist = vector(3)
let vlist[0] = 0.5
let vlist[1] = 0.85
let vlist[2] = 1.2
let iup = vector(3)
let idn = vector(3)
let k = 0
while k < 3
  let vnow = vlist[k]
  alter vctrl dc = $&vnow
  alter vup dc = $on
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $on
  op
  let iup[k] = i(vctrl) * 1e6
  alter vup dc = 0
  alter vupb dc = $on
  alter vdn dc = $on
  alter vdnb dc = 0
  op
  let idn[k] = i(vctrl) * -1e6
  let k = k + 1
end
let up_0p5 = iup[0]
let up_0p85 = iup[1]
let up_1p2 = iup[2]
let dn_0p5 = idn[0]
let dn_0p85 = idn[1]
let dn_1p2 = idn[2]
let mm_0p5 = 200 * (up_0p5 - dn_0p5) / (up_0p5 + dn_0p5)
let mm_0p85 = 200 * (up_0p85 - dn_0p85) / (up_0p85 + dn_0p85)
let mm_1p2 = 200 * (up_1p2 - dn_1p2) / (up_1p2 + dn_1p2)
let up_var = 100 * (vecmax(iup) - vecmin(iup)) / up_0p85
let dn_var = 100 * (vecmax(idn) - vecmin(idn)) / dn_0p85
echo "icp_up_ua_0p5 = $&up_0p5"
echo "icp_up_ua_0p85 = $&up_0p85"
echo "icp_up_ua_1p2 = $&up_1p2"
echo "icp_dn_ua_0p5 = $&dn_0p5"
echo "icp_dn_ua_0p85 = $&dn_0p85"
echo "icp_dn_ua_1p2 = $&dn_1p2"
echo "mismatch_pct_0p5 = $&mm_0p5"
echo "mismatch_pct_0p85 = $&mm_0p85"
echo "mismatch_pct_1p2 = $&mm_1p2"
echo "up_var_pct = $&up_var"
echo "dn_var_pct = $&dn_var"

* idle supply current, both branches in the dummy
alter vctrl dc = 0.85
alter vdn dc = 0
alter vdnb dc = $on
op
let pwr = i(vsup) * -1e6 * v(vdd)
let idle_net = i(vctrl) * 1e9
let doff = (v(xdut.dummy) - v(vctrl)) * 1000
let rep_off = (v(xdut.vrep) - v(vctrl)) * 1000
echo "power_uw = $&pwr"
echo "idle_net_na = $&idle_net"
echo "dummy_offset_mv = $&doff"
echo "replica_offset_mv = $&rep_off"

* trim 0 and trim 15 at 0.85 V
alter vt3 dc = 0
alter vup dc = $on
alter vupb dc = 0
op
let up_t0 = i(vctrl) * 1e6
alter vup dc = 0
alter vupb dc = $on
alter vdn dc = $on
alter vdnb dc = 0
op
let dn_t0 = i(vctrl) * -1e6
alter vt3 dc = $on
alter vt2 dc = $on
alter vt1 dc = $on
alter vt0 dc = $on
op
let dn_t15 = i(vctrl) * -1e6
alter vup dc = $on
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $on
op
let up_t15 = i(vctrl) * 1e6
let mm_t15 = 200 * (up_t15 - dn_t15) / (up_t15 + dn_t15)
echo "icp_up_ua_trim0 = $&up_t0"
echo "icp_dn_ua_trim0 = $&dn_t0"
echo "icp_up_ua_trim15 = $&up_t15"
echo "icp_dn_ua_trim15 = $&dn_t15"
echo "mismatch_pct_trim15 = $&mm_t15"
.endc

.end
