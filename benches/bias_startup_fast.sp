* bias start-up on a 10 ns supply ramp
.param ramp_ns=10
.param fast_ns=640
.param fast_end_ns={ramp_ns+fast_ns}
.param tstop_ns={ramp_ns+6000}

* SUPPLY AND CONTROLS
* en follows the supply, and fast comes from an inverter on the ramping supply
vsupply vdd 0 PWL(0 0 {ramp_ns*1n} {vdd})
vsense vdd vdd_bias 0
ren vdd en 1k
* fast is released 640 ns after the supply is up, as the sequencer does once out of reset
vfast_in fast_in 0 PWL(0 0 {fast_end_ns*1n} 0 {fast_end_ns*1n+100p} {vdd})
xfast_p fast fast_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfast_n fast fast_in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* BIAS
xbias vdd_bias 0 en fast ilsb_p ibase_n vcasp vcasn vmid bias

* CONSUMER COPIES
vload load 0 PWL(0 0 {ramp_ns*1n} {vdd/2})
xlsb src_lsb ilsb_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlsb_cas drain_lsb vcasp src_lsb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
vlsb drain_lsb load 0
xbase drain_base ibase_n 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
vbase load drain_base 0

* NEXT STAGE
* The regulator's reference and tail units load ibase_n, so the line settles against its real gate area.
* hold is asserted through the bias wait, as the controller does
xvreg vdd 0 en fast en ibase_n ibase_f vdd_osc vreg
cw_ibase_f ibase_f 0 30f
cw_ibase ibase_n 0 30f

.csparam ramp_ns={ramp_ns}
.csparam tstop_ns={tstop_ns}
.option method=trap
.tran 5n {tstop_ns*1n}

.control
run
let tstop = tstop_ns*1e-9
let tramp = ramp_ns*1e-9
let tavg = tstop-100e-9
meas tran ilsb_end avg i(vlsb) from=$&tavg to=$&tstop
meas tran ibase_end avg i(vbase) from=$&tavg to=$&tstop
meas tran idd_end avg i(vsense) from=$&tavg to=$&tstop
let ilsb_ua = ilsb_end*1e6
let ibase_ua = ibase_end*1e6
let idd_ua = idd_end*1e6
let outside = abs(i(vbase)-ibase_end) gt 0.016*ibase_end
let t_settle = vecmax(time*outside)
let ibase_settle_ns = (t_settle-tramp)*1e9
if ibase_settle_ns < 0
  let ibase_settle_ns = 0
end
let started = 0
if ilsb_ua > 0.75
  if ibase_ua > 5
    let started = 1
  end
end
echo "ilsb_ua = $&ilsb_ua"
echo "ibase_ua = $&ibase_ua"
echo "idd_ua = $&idd_ua"
echo "ibase_settle_ns = $&ibase_settle_ns"
echo "started = $&started"
.endc
.end
