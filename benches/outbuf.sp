* output buffer edges, duty and power into 150 fF
.param freq=1.05G
.param vosc=1.44

* SUPPLIES
* The buffer has its own meters so that its power excludes the driving inverter. The ring's supply is the
* one source vosc, so that the regulator can take its place.
Vdd vdd 0 {vdd}
Vbuf vdd_buf 0 {vdd}
vosc vdd_osc 0 {vosc}
Vbuf_osc vdd_buf_osc vdd_osc 0
Vss vss 0 0

* TAP STAND-IN
* An inverter of the tap's size on vdd_osc, driven with edges of 40% and 28% of a period like those of the
* ring's last stage. At tt, 1.44 V and 1.05 GHz its output rises in 312 ps and falls in 242 ps with a duty
* of 47%, where the drawn ring's tap gives 333 ps, 289 ps and 48%. Cin_load is the top netlist's wire,
* the tap's wiring inside the drawn ring and the prescaler's receiver.
Vclk clk_source 0 PULSE(0 {vosc} 0.2n {0.40/freq} {0.28/freq} {0.16/freq} {1/freq})
Xtapp in clk_source vdd_osc vdd_osc sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtapn in clk_source vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cin_load in vss 20f

* DEVICE UNDER TEST
* The duty loop's integrator starts near the middle of its range. From there it settled within 350 ns at
* every corner and crossing of the sign-off (fs, 1.71 V and 125 C is the slowest, where vc climbs to 1.28 V),
* and from a rail it takes up to 600 ns. The edges are read in the period after 410 ns, and a vc that still
* moved by 5 mV over the 50 ns before it fails the run as unsettled: at 160 ns, fs, 1.71 V and 125 C read a
* duty of 56.2% where the settled loop gives about 52%.
Xbuf vdd_buf vdd_buf_osc vss in out outbuf
Cload out vss 150f
.ic v(xbuf.vc)=0.75

.option method=trap

.control
* the rows are read at 1.05 GHz, 5% above the 1.0 GHz output, as one run
set freqs = ( 1.05G )
set tags = ( _1g05 )
set k = 1
foreach tag $tags
  alterparam freq = $freqs[$k]
  reset
  tran 1p 420n 0 5p
  let vsupply = v(vdd)[0]
  let period = 1/$freqs[$k]
  let lo = 0.1*vsupply
  let hi = 0.9*vsupply
  let half = 0.5*vsupply

* one full period after the duty loop has settled, edges found from the midpoint crossings
  let start = 410n
  meas tran vc_before find v(xbuf.vc) at=360n
  meas tran vc_after find v(xbuf.vc) at=410n
  let vc_drift_mv = abs(vc_after - vc_before)*1e3
  echo "vc_drift_mv$tag = $&vc_drift_mv"
  let c1 = -1
  let c2 = -1
  let c3 = -1
  let r1 = -1
  let r2 = -1
  let f1 = -1
  let f2 = -1
  let osc_level = -1
  meas tran c1 when v(out)=$&half rise=1 from=$&start
  meas tran c2 when v(out)=$&half fall=1 from=$&c1
  meas tran c3 when v(out)=$&half rise=1 from=$&c2
  let rise_from = c1 - period/4
  let fall_from = c2 - period/4
  meas tran r1 when v(out)=$&lo rise=1 from=$&rise_from
  meas tran r2 when v(out)=$&hi rise=1 from=$&rise_from
  meas tran f1 when v(out)=$&hi fall=1 from=$&fall_from
  meas tran f2 when v(out)=$&lo fall=1 from=$&fall_from
  let valid = c1 gt 0 & c2 gt c1 & c3 gt c2 & r1 gt 0 & r2 gt r1 & f1 gt 0 & f2 gt f1
  if valid
    let high_at = (c1 + c2)/2
    let low_at = (c2 + c3)/2
    meas tran out_high find v(out) at=$&high_at
    meas tran out_low find v(out) at=$&low_at
    meas tran supply_current avg i(vbuf) from=$&c1 to=$&c3
    meas tran osc_current avg i(vbuf_osc) from=$&c1 to=$&c3
    meas tran osc_level avg v(vdd_osc) from=$&c1 to=$&c3
  end
  if valid & osc_level gt 0 & vc_drift_mv lt 5
    let power_osc_mw = -osc_current*osc_level*1e3
    let power_mw = -supply_current*vsupply*1e3 + power_osc_mw
    let swing_pct = 100*(out_high - out_low)/vsupply
    let rise_ps = (r2 - r1)*1e12
    let fall_ps = (f2 - f1)*1e12
    let duty_pct = 100*(c2 - c1)/(c3 - c1)
  else
    echo "outbuf: an output crossing or the supply's level is missing, or the duty loop had not settled, at $freqs[$k]Hz"
    let rise_ps = 1e6
    let fall_ps = 1e6
    let duty_pct = -1
    let power_mw = 1e6
    let power_osc_mw = 1e6
    let swing_pct = -1
  end
  echo "rise_ps$tag = $&rise_ps"
  echo "fall_ps$tag = $&fall_ps"
  echo "duty_pct$tag = $&duty_pct"
  echo "swing_pct$tag = $&swing_pct"
  echo "power_mw$tag = $&power_mw"
  echo "power_osc_mw$tag = $&power_osc_mw"
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
