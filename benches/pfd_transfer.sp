* pfd phase transfer, output alignment and acquisition
.param offset_ps=0
.param fb_period=20n
.param edge=50p

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCKS
Vref ref_source 0 PULSE(0 {vdd} 5n {edge} {edge} {10n-edge} 20n)
Rref ref_source ref 300
Vfb fb_source 0 PULSE(0 {vdd} {5n+offset_ps*1p} {edge} {edge} {fb_period/2-edge} {fb_period})
Rfb fb_source fb 300

* DEVICE UNDER TEST
Xpfd vdd vss ref fb up upb dn dnb pfd

* PUMP SWITCH GATES AND WIRE
Cup up vss 15f
Cupb upb vss 15f
Cdn dn vss 15f
Cdnb dnb vss 15f

.option method=trap

.control
set offsets = ( -500 -100 -20 0 20 100 500 )
set tags = ( n500 n100 n20 0 p20 p100 p500 )
set k = 1
foreach tag $tags
  alterparam offset_ps = $offsets[$k]
  reset
  tran 1p 66n 0 2p
  let half = v(vdd)[0]/2

* third reference cycle, ref edge at 45 ns
  let up_rise = -1
  let up_fall = -1
  let upb_rise = -1
  let upb_fall = -1
  let dn_rise = -1
  let dn_fall = -1
  let dnb_rise = -1
  let dnb_fall = -1
  meas tran up_rise when v(up)=$&half rise=1 from=43n to=48n
  meas tran up_fall when v(up)=$&half fall=1 from=43n to=48n
  meas tran upb_fall when v(upb)=$&half fall=1 from=43n to=48n
  meas tran upb_rise when v(upb)=$&half rise=1 from=43n to=48n
  meas tran dn_rise when v(dn)=$&half rise=1 from=43n to=48n
  meas tran dn_fall when v(dn)=$&half fall=1 from=43n to=48n
  meas tran dnb_fall when v(dnb)=$&half fall=1 from=43n to=48n
  meas tran dnb_rise when v(dnb)=$&half rise=1 from=43n to=48n
  let valid = up_rise gt 0 & up_fall gt up_rise & upb_fall gt 0 & upb_rise gt upb_fall
  let valid = valid & dn_rise gt 0 & dn_fall gt dn_rise & dnb_fall gt 0 & dnb_rise gt dnb_fall
  if valid
    let up_ps = (up_fall - up_rise)*1e12
    let dn_ps = (dn_fall - dn_rise)*1e12
    let diff_ps = up_ps - dn_ps
    let up_skew_ps = max(abs(upb_fall - up_rise), abs(upb_rise - up_fall))*1e12
    let dn_skew_ps = max(abs(dnb_fall - dn_rise), abs(dnb_rise - dn_fall))*1e12
  else
    echo "pfd_transfer: offset $offsets[$k] ps, an output crossing is missing in the third cycle"
    let up_ps = -1e6
    let dn_ps = -1e6
    let diff_ps = -1e6
    let up_skew_ps = 1e6
    let dn_skew_ps = 1e6
  end
  echo "up_ps_$tag = $&up_ps"
  echo "dn_ps_$tag = $&dn_ps"
  echo "diff_ps_$tag = $&diff_ps"
  echo "up_skew_ps_$tag = $&up_skew_ps"
  echo "dn_skew_ps_$tag = $&dn_skew_ps"

* supply power over one reference cycle
  if $offsets[$k] = 0
    meas tran supply_current avg i(vdd) from=42n to=62n
    let power_uw = -supply_current*v(vdd)[0]*1e6
    echo "power_uw = $&power_uw"
  end

  let next = $k + 1
  set k = "$&next"
end

* acquisition, fb at 80 MHz, dn must dominate
alterparam offset_ps = 0
alterparam fb_period = 12.5n
reset
tran 1p 405n 0 5p
meas tran up_mean avg v(up) from=5n to=405n
meas tran dn_mean avg v(dn) from=5n to=405n
let acq_dn_minus_up_pct = 100*(dn_mean - up_mean)/v(vdd)[0]
echo "acq_dn_minus_up_pct = $&acq_dn_minus_up_pct"
.endc
.end
