* bias start-up from its zero-current operating point
.param fast_ns=640
.param tstop_ns=2000

* SUPPLY AND CONTROLS
vsupply vdd 0 {vdd}
vsense vdd vdd_bias 0
ven en 0 {vdd}
vfast_in fast_in 0 PWL(0 0 {fast_ns*1n} 0 {fast_ns*1n+100p} {vdd})
xfast_p fast fast_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfast_n fast fast_in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* BIAS
xbias vdd_bias 0 en fast ilsb_p ibase_n vcasp vcasn vmid bias

* CONSUMER COPIES
vload load 0 {vdd/2}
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

* ZERO-CURRENT STATE
* The operating point is solved with the core held off, and the start-up's own node left free so that
* it takes the level it has in that state. The transient then releases the core.
.ic v(xbias.core_p)={vdd} v(xbias.core_b)=0 v(xbias.core_a)=0

.csparam tstop_ns={tstop_ns}
.option method=trap
.tran 1n {tstop_ns*1n}

.control
run
let tstop = tstop_ns*1e-9
let tavg = tstop-100e-9
meas tran ibase_zero find i(vbase) at=0
meas tran kick_zero find v(xbias.kick) at=0
meas tran ilsb_end avg i(vlsb) from=$&tavg to=$&tstop
meas tran ibase_end avg i(vbase) from=$&tavg to=$&tstop
let ibase_zero_ua = ibase_zero*1e6
let kick_zero_v = kick_zero
let ilsb_ua = ilsb_end*1e6
let ibase_ua = ibase_end*1e6
let late = time gt 0.9*tstop
let drift_pct = 100*vecmax(abs(i(vbase)-ibase_end)*late)/ibase_end
let above = i(vbase) gt 0.5*ibase_end
let start_ns = 1e9*vecmin(time + 1*(1-above))
let started = 0
if ilsb_ua > 0.75
  if ibase_ua > 5
    if drift_pct < 1
      let started = 1
    end
  end
end
echo "ibase_zero_ua = $&ibase_zero_ua"
echo "kick_zero_v = $&kick_zero_v"
echo "ilsb_ua = $&ilsb_ua"
echo "ibase_ua = $&ibase_ua"
echo "drift_pct = $&drift_pct"
echo "start_ns = $&start_ns"
echo "started = $&started"
.endc
.end
