* pfd phase transfer, output alignment and acquisition, into the pump
.param fb_delay=4.98n
.param fb_period=20.02n
.param edge=100p

* SUPPLY AND CODES
* The PFD has its own supply source so that its power excludes the bias and pump.
Vdd vdd 0 {vdd}
Vpfd vdd_pfd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vfast fast 0 0
Vhold hold 0 0
Vt3 trim3 0 {vdd}
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0

* CLOCKS
Vref ref_source 0 PULSE(0 {vdd} 5n {edge} {edge} {10n-edge} 20n)
Rref ref_source ref 200
* fb runs 20 ps a cycle slower than ref, so its edges come 20 ps early, on time and 20 ps late at 5, 25
* and 45 ns, and one transient gives both offsets of the transfer.
Vfb fb_source 0 PULSE(0 {vdd} {fb_delay} {edge} {edge} {fb_period/2-edge} {fb_period})
Rfb fb_source fb 200
Cw_fb fb vss 10f

* DEVICE UNDER TEST
Xpfd vdd_pfd vss ref fb up upb dn dnb pfd

* PUMP, FILTER, LOCK DETECTOR AND WIRE AS LOAD
* The steering switches load up and upb with lvt PMOS gates and dn and dnb with smaller NMOS gates,
* and their gate charge depends on where nup and ndn sit, so the real pump is the load.
Cw_up up vss 5f
Cw_upb upb vss 5f
Cw_dn dn vss 5f
Cw_dnb dnb vss 5f
Xbias vdd vss en fast ilsb_p ibase_n vcasp vcasn vmid bias
Xcpump vdd vss up upb dn dnb trim3 trim2 trim1 trim0 hold vmid ilsb_p vcasp vcasn vctrl cpump
Xlpf vctrl vss hold lpf
Xlockdet vdd vss up dn near lockdet
Cw_near near vss 10f
.ic v(vctrl)={0.85*vdd/1.8} v(xlpf.nz)={0.85*vdd/1.8} v(xpfd.ref_q)=0 v(xpfd.fb_q)=0

.option method=trap reltol=2e-5 vntol=1e-9 abstol=1e-14

.control
* The pump's PMOS and NMOS steering pairs switch at different points of their gate swings, so the
* widths at half swing differ by design when ref and fb are equal. The transfer is taken from there.
* A dead zone or swapped outputs move the width difference at fb 20 ps late, so that offset and none
* are measured. The widths need a picosecond, which the tight tolerances give with a 1 ns maximum
* step where nothing switches.
tran 2p 48n 0 1n
let half = v(vdd)[0]/2
set offsets = ( 0 20 )
set tags = ( 0 p20 )
set starts = ( 23n 43n )
set stops = ( 28n 48n )
let width_diff_at_zero = -1e6
set k = 1
foreach tag $tags
  set from = $starts[$k]
  set to = $stops[$k]

* reference cycles with ref edges at 25 and 45 ns
  let up_rise = -1
  let up_fall = -1
  let upb_rise = -1
  let upb_fall = -1
  let dn_rise = -1
  let dn_fall = -1
  let dnb_rise = -1
  let dnb_fall = -1
  meas tran up_rise when v(up)=$&half rise=1 from=$from to=$to
  meas tran up_fall when v(up)=$&half fall=1 from=$from to=$to
  meas tran upb_fall when v(upb)=$&half fall=1 from=$from to=$to
  meas tran upb_rise when v(upb)=$&half rise=1 from=$from to=$to
  meas tran dn_rise when v(dn)=$&half rise=1 from=$from to=$to
  meas tran dn_fall when v(dn)=$&half fall=1 from=$from to=$to
  meas tran dnb_fall when v(dnb)=$&half fall=1 from=$from to=$to
  meas tran dnb_rise when v(dnb)=$&half rise=1 from=$from to=$to
  let valid = up_rise gt 0 & up_fall gt up_rise & upb_fall gt 0 & upb_rise gt upb_fall
  let valid = valid & dn_rise gt 0 & dn_fall gt dn_rise & dnb_fall gt 0 & dnb_rise gt dnb_fall
  if valid
    let up_ps = (up_fall - up_rise)*1e12
    let dn_ps = (dn_fall - dn_rise)*1e12
    let width_diff_ps = up_ps - dn_ps
    if $offsets[$k] = 0
      let width_diff_at_zero = width_diff_ps
    end
    let diff_ps = width_diff_ps - width_diff_at_zero
    if width_diff_at_zero = -1e6
      let diff_ps = -1e6
    end
    let up_skew_ps = max(abs(upb_fall - up_rise), abs(upb_rise - up_fall))*1e12
    let dn_skew_ps = max(abs(dnb_fall - dn_rise), abs(dnb_rise - dn_fall))*1e12
  else
    echo "pfd_transfer: offset $offsets[$k] ps, an output crossing is missing in its cycle"
    let up_ps = -1e6
    let dn_ps = -1e6
    let width_diff_ps = -1e6
    let diff_ps = -1e6
    let up_skew_ps = 1e6
    let dn_skew_ps = 1e6
  end
  echo "up_ps_$tag = $&up_ps"
  echo "dn_ps_$tag = $&dn_ps"
  echo "width_diff_ps_$tag = $&width_diff_ps"
  echo "diff_ps_$tag = $&diff_ps"
  echo "up_skew_ps_$tag = $&up_skew_ps"
  echo "dn_skew_ps_$tag = $&dn_skew_ps"

* supply power over the reference cycle on time
  if $offsets[$k] = 0
    meas tran supply_current avg i(vpfd) from=22n to=42n
    let power_uw = -supply_current*v(vdd)[0]*1e6
    echo "power_uw = $&power_uw"
  end

  let next = $k + 1
  set k = "$&next"
end

* acquisition, fb at 75 MHz, dn must dominate over the 40 ns after which the edges repeat
* The fb source is altered rather than the netlist reparsed, and the mean levels need no such accuracy,
* so the default tolerances are restored for this run.
let vsupply = v(vdd)[0]
alter @vfb[pulse] = [ 0 $&vsupply 5n 100p 100p 6.5667n 13.3333n ]
option reltol=1e-3 vntol=1e-6 abstol=1e-12
tran 2p 45n 0 500p
meas tran up_mean avg v(up) from=5n to=45n
meas tran dn_mean avg v(dn) from=5n to=45n
let acq_dn_minus_up_pct = 100*(dn_mean - up_mean)/v(vdd)[0]
echo "acq_dn_minus_up_pct = $&acq_dn_minus_up_pct"
.endc
.end
