* regulator start-up on a 10 ns supply ramp
.param ramp_ns=10
.param fast_ns=640
.param fast_end_ns={ramp_ns+fast_ns}
* hold is released 1.5 us after the supply is up, after the 1.28 us bias wait; the sequencer releases it
* later, once a band is chosen. The filters it bypassed and the divider it precharged take over then, and the run goes on
* for 2.5 us more, so a jump or drift at the release counts against the settling time.
.param hold_end_ns={ramp_ns+1500}
.param tstop_ns={ramp_ns+4000}

* SUPPLY AND CONTROLS
* en follows the supply, and fast comes from an inverter on the ramping supply
vsupply vdd 0 PWL(0 0 {ramp_ns*1n} {vdd})
ren vdd en 1k
* fast is released 640 ns after the supply is up, as the sequencer does once out of reset
vfast_in fast_in 0 PWL(0 0 {fast_end_ns*1n} 0 {fast_end_ns*1n+100p} {vdd})
xfast_p fast fast_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfast_n fast fast_in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* hold is high from reset and falls when the loop closes
vhold_in hold_in 0 PWL(0 0 {hold_end_ns*1n} 0 {hold_end_ns*1n+100p} {vdd})
xhold_p hold hold_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhold_n hold hold_in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* BIAS, REGULATOR AND V-TO-I
xbias vdd 0 en fast ilsb_p ibase_n vcasp vcasn vmid bias
xvreg vdd 0 en fast hold ibase_n ibase_f vdd_osc vreg
xvtoi 0 vdd_osc vmid ibase_f vbp vbn vtoi
cw_ibase ibase_n 0 30f
cw_ibase_f ibase_f 0 30f
cw_vdd_osc vdd_osc 0 50f

* RING LOAD
* 1.3 kOhm draws 1.1 mA at 1.43 V, the current of the extracted ring and prescaler at vmid in band 2 at tt
* (0.93 GHz). The V-to-I's own mirror on vdd_osc is in the deck.
rring vdd_osc 0 1.3k

.csparam ramp_ns={ramp_ns}
.csparam tstop_ns={tstop_ns}
.option method=trap
.tran 1n {tstop_ns*1n}

.control
run
let tstop = tstop_ns*1e-9
let tramp = ramp_ns*1e-9
let tavg = tstop-0.5e-6
let tearly = tavg-1.5e-6
let tearly_end = tearly+0.5e-6
meas tran vfinal avg v(vdd_osc) from=$&tavg to=$&tstop
meas tran vearly avg v(vdd_osc) from=$&tearly to=$&tearly_end
meas tran vpeak max v(vdd_osc)
let vdd_osc_final_v = vfinal
let vdd_osc_peak_v = vpeak
* change over the last 2 us, which shows how far the final value is from settled
let vdd_osc_drift_mv = (vfinal-vearly)*1e3
let outside = abs(v(vdd_osc)-vfinal) gt 0.005*vfinal
let t_settle = vecmax(time*outside)
let vdd_osc_settle_ns = (t_settle-tramp)*1e9
if vdd_osc_settle_ns < 0
  let vdd_osc_settle_ns = 0
end
let started = 0
if vdd_osc_final_v > 1.3
  let started = 1
end
echo "vdd_osc_final_v = $&vdd_osc_final_v"
echo "vdd_osc_peak_v = $&vdd_osc_peak_v"
echo "vdd_osc_drift_mv = $&vdd_osc_drift_mv"
echo "vdd_osc_settle_ns = $&vdd_osc_settle_ns"
echo "started = $&started"
.endc
.end
