* counter recovery from every unused state

.param fclk_ghz = 0.525
.param tclk = {1e-9/fclk_ghz}
.param tdel = 1n
.param mode = 0
.param state = 0
.param ncycles = 48
.param tstop = {tdel + ncycles*tclk}

* STATE PRESET
* state = q0 + 2 q1 + 4 q2 + 8 q3 + 16 q4, and each qn node holds the complement
.param b0 = {state - 2*floor(state/2)}
.param b1 = {floor(state/2) - 2*floor(state/4)}
.param b2 = {floor(state/4) - 2*floor(state/8)}
.param b3 = {floor(state/8) - 2*floor(state/16)}
.param b4 = {floor(state/16)}
.ic v(xcnt.q0)={vdd*b0} v(xcnt.qn0)={vdd*(1-b0)}
.ic v(xcnt.q1)={vdd*b1} v(xcnt.qn1)={vdd*(1-b1)}
.ic v(xcnt.q2)={vdd*b2} v(xcnt.qn2)={vdd*(1-b2)}
.ic v(xcnt.q3)={vdd*b3} v(xcnt.qn3)={vdd*(1-b3)}
.ic v(xcnt.q4)={vdd*b4} v(xcnt.qn4)={vdd*(1-b4)}

* SUPPLY AND MODE BITS
Vdd vdd 0 {vdd}
Vfclk par_fclk 0 {fclk_ghz}
Vtdel par_tdel 0 {tdel*1e9}
Vncycles par_ncycles 0 {ncycles}
Vm1 mode1 0 {vdd*floor(mode/2)}
Vm0 mode0 0 {vdd*(mode - 2*floor(mode/2))}

* CLOCK, low until the first rising edge at tdel, through a buffer like the prescaler's
Vsrc src 0 PULSE({vdd} 0 {tdel} 50p 50p {tclk/2-50p} {tclk})
XMPd clk src vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNd clk src 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COUNTER with the PFD input buffer and wire as its load
Xcnt vdd 0 clk mode1 mode0 fb counter
Cwire_fb fb 0 10f
XMPl fbl fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNl fbl fb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.save v(fb) v(vdd) v(par_fclk) v(par_tdel) v(par_ncycles)
.option method=trap
.tran {tclk/60} {tstop}

.control
setplot const
let worst_cycles = 0
let all_recover_ok = 1
let runs = 0

* Each start is 32*mode + state, the unused states of modes 0, 1, 2 and 3 in turn.
foreach start 0 2 4 5 6 8 9 10 11 12 13 14 17 18 19 20 21 22 23 25 26 27 29 31 34 36 37 38 40 41 42 43 44 45 46 49 50 51 52 53 54 55 57 58 59 61 63 66 68 69 70 72 73 74 75 76 77 78 81 82 83 84 85 86 87 89 90 91 93 98 100 101 102 104 105 106 107 108 109 110 113 114 115 116 117 118 119 121 122 123 125
  let code = $start
  let m = floor(code/32)
  let s = code - 32*m
  set mtext = "$&m"
  set stext = "$&s"
  alterparam mode = $&m
  alterparam state = $&s
  reset
  run

  let period = 8 + m
  if m > 2
    let period = 10
  end
  let tclk = 1e-9/v(par_fclk)[0]
  let tdel = 1e-9*v(par_tdel)[0]
  let ncycles = v(par_ncycles)[0]
  let half = v(vdd)[0]/2

* Clock cycle of each fb rising edge, up to twelve. tedge starts at -1, so a missed edge is never counted.
  let cycle = vector(12)
  let k = 0
  let nedges = 0
  while k < 12
    let tedge = -1
    let r = k + 1
    meas tran tedge when v(fb)=$&half rise=$&r
    if tedge > 0
      let cycle[k] = floor((tedge - tdel)/tclk) + 1
      let nedges = k + 1
    end
    let k = k + 1
  end

* Walk back from the last edge while the periods are right.
  let first = nedges - 1
  let going = 1
  while going > 0
    let going = 0
    if first > 0
      if cycle[first] - cycle[first-1] = period
        let first = first - 1
        let going = 1
      end
    end
  end
  let cycles_to_sequence = -1
  let recovers_ok = 0
  if nedges > 0
    let cycles_to_sequence = cycle[first]
    if nedges - 1 - first >= 3
      if ncycles - cycle[nedges-1] <= period
        let recovers_ok = 1
      end
    end
  end

  echo cycles_to_sequence_m{$mtext}_s{$stext} = $&cycles_to_sequence
  echo recovers_ok_m{$mtext}_s{$stext} = $&recovers_ok
  if recovers_ok = 0
    let const.all_recover_ok = 0
  end
  if cycles_to_sequence > const.worst_cycles
    let const.worst_cycles = cycles_to_sequence
  end
  let const.runs = const.runs + 1
  destroy
end

echo "unused_states_run = $&runs"
echo "worst_cycles_to_sequence = $&worst_cycles"
echo "all_recover_ok = $&all_recover_ok"
.endc

.end
