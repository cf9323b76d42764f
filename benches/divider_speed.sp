* divider speed, prescaler and counter from a pulse through an inverter

* Speed bound of the corner, picked by its supply: 1.7 GHz at ss_hot, 2.2 at tt, 3.0 at ff_cold
.param fin_ghz = {vdd < 1.75 ? 1.7 : vdd > 1.85 ? 3.0 : 2.2}
.param mode = 0
.param tin = {1e-9/fin_ghz}
.param tstop = {(2*(8+mode)*9 + 40)*tin}

* SUPPLIES, one per block for power
Vdd vdd 0 {vdd}
Vpre vdd_pre 0 {vdd}
Vcnt vdd_cnt 0 {vdd}

* BENCH FIGURES, read back in the control block
Vfin par_fin 0 {fin_ghz}
Vmode par_mode 0 {mode}

* MODE BITS
Vm1 mode1 0 {vdd*floor(mode/2)}
Vm0 mode0 0 {vdd*(mode - 2*floor(mode/2))}

* CLOCK through a minimum-length inverter, sized for the 50 ps edges of the ring tap
Vsrc src 0 PULSE(0 {vdd} {tin/4} 50p 50p {tin/2-50p} {tin})
XMPd clk src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNd clk src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DIVIDER
Xpre vdd_pre 0 clk clk2 prescaler
Xcnt vdd_cnt 0 clk2 mode1 mode0 fb counter
Cwire_pre clk2 0 5f
Cwire_fb fb 0 10f

* PFD INPUT BUFFER as the load
XMPl fbl fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNl fbl fb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.option method=trap
.tran {tin/200} {tstop}

.control
run
let tin = 1e-9/v(par_fin)[0]
let nexp = 2*(8 + v(par_mode)[0])
let half = v(vdd)[0]/2

* Edges 3 to 7 of fb span the last four output periods. Every edge starts at -1, so a missed
* edge shows as a wrong period instead of an old value.
let t3 = -1
let t4 = -1
let t5 = -1
let t6 = -1
let t7 = -1
meas tran t3 when v(fb)=$&half rise=3
meas tran t4 when v(fb)=$&half rise=4
meas tran t5 when v(fb)=$&half rise=5
meas tran t6 when v(fb)=$&half rise=6
meas tran t7 when v(fb)=$&half rise=7

let edges = vector(5)
let edges[0] = t3
let edges[1] = t4
let edges[2] = t5
let edges[3] = t6
let edges[4] = t7
let ok = 1
let k = 0
while k < 4
  let cycles = floor((edges[k+1] - edges[k])/tin + 0.5)
  if edges[k] < 0
    let ok = 0
  end
  if cycles <> nexp
    let ok = 0
  end
  let k = k + 1
end
if t7 < 0
  let ok = 0
end
let ratio = (t7 - t3)/(4*tin)
let divides_ok = ok

* POWER over the same four periods
let p_pre = 0
let p_cnt = 0
meas tran i_pre avg i(Vpre) from=$&t3 to=$&t7
meas tran i_cnt avg i(Vcnt) from=$&t3 to=$&t7
let prescaler_mw = -1e3*i_pre*v(vdd)[0]
let counter_mw = -1e3*i_cnt*v(vdd)[0]

let fin_ghz = v(par_fin)[0]
echo "fin_ghz = $&fin_ghz"
echo "expected_ratio = $&nexp"
echo "ratio = $&ratio"
echo "divides_ok = $&divides_ok"
echo "prescaler_mw = $&prescaler_mw"
echo "counter_mw = $&counter_mw"
.endc

.end
