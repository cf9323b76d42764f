* counter recovery from every unused state

.param fclk_ghz = 0.525
.param tclk = {1e-9/fclk_ghz}
.param tdel = 1n
.param mode = 0
.param state = 0
.param ncycles = 2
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
.save v(xcnt.q0) v(xcnt.q1) v(xcnt.q2) v(xcnt.q3) v(xcnt.q4)
.option method=trap
.tran {tclk/20} {tstop}

.control
* Each start runs for two clocks and its state is read at the end of each, so every run shows the
* transition out of its preset state and out of the state that the first clock reached. A run of three
* whole periods from state 1 shows each mode's count sequence. Each unused state is then walked through
* these transitions for 48 clocks and judged as a run of 48 clocks from it would be. That run, one a
* start, cost about ten times the CPU time and gave the same figures at all five corners.
setplot const
let next_state = vector(128)*0 - 1
let sequence_ok = vector(4)*0
let mismatches = 0
let bad_levels = 0
let edge_errors = 0

* TRANSISTOR RUNS
* Each code is 32*mode + state. State 1 lies in every mode's count sequence and starts its long run,
* and the unused states of the mode follow.
foreach start 1 0 2 4 5 6 8 9 10 11 12 13 14 17 18 19 20 21 22 23 25 26 27 29 31 33 34 36 37 38 40 41 42 43 44 45 46 49 50 51 52 53 54 55 57 58 59 61 63 65 66 68 69 70 72 73 74 75 76 77 78 81 82 83 84 85 86 87 89 90 91 93 97 98 100 101 102 104 105 106 107 108 109 110 113 114 115 116 117 118 119 121 122 123 125
  let code = $start
  let m = floor(code/32)
  let s = code - 32*m
  let period = 8 + m
  if m > 2
    let period = 10
  end
  let ncycles = 2
  if s = 1
    let ncycles = 3*period + 2
  end
  alterparam mode = $&m
  alterparam state = $&s
  alterparam ncycles = $&ncycles
  reset
  run

  let tclk = 1e-9/v(par_fclk)[0]
  let tdel = 1e-9*v(par_tdel)[0]
  let half = v(vdd)[0]/2
  let low = 0.25*v(vdd)[0]
  let high = 0.75*v(vdd)[0]

* State at the end of each clock, and the clocks whose edge raised q1
  let rises = vector(ncycles + 1)*0
  let nrises = 0
  let before = s
  let k = 1
  while k <= ncycles
    let tsample = tdel + (k - 0.1)*tclk
    let index = floor(mean(time lt tsample)*length(time) + 0.5)
    let levels = vector(5)
    let levels[0] = v(xcnt.q0)[index]
    let levels[1] = v(xcnt.q1)[index]
    let levels[2] = v(xcnt.q2)[index]
    let levels[3] = v(xcnt.q3)[index]
    let levels[4] = v(xcnt.q4)[index]
    let after = 0
    let weight = 1
    let bit = 0
    while bit < 5
      if levels[bit] > high
        let after = after + weight
      else
        if levels[bit] > low
          let const.bad_levels = const.bad_levels + 1
          echo "counter_states: q$&bit of mode $&m from state $&s sits between the rails after clock $&k"
        end
      end
      let weight = 2*weight
      let bit = bit + 1
    end
    let slot = 32*m + before
    if const.next_state[slot] < 0
      let const.next_state[slot] = after
    else
      if const.next_state[slot] <> after
        let const.mismatches = const.mismatches + 1
        echo "counter_states: in mode $&m state $&before went to $&after here and to another state in an earlier run"
      end
    end
    let q1_before = floor(before/2) - 2*floor(before/4)
    let q1_after = floor(after/2) - 2*floor(after/4)
    if q1_after > q1_before
      let rises[nrises] = k
      let nrises = nrises + 1
    end
    let before = after
    let k = k + 1
  end

* The output must rise in exactly the clocks where q1 rose.
  let r = 1
  while r <= nrises + 1
    let tedge = -1
    meas tran tedge when v(fb)=$&half rise=$&r
    if r <= nrises
      if tedge > 0
        if floor((tedge - tdel)/tclk) + 1 <> rises[r-1]
          let const.edge_errors = const.edge_errors + 1
        end
      else
        let const.edge_errors = const.edge_errors + 1
      end
    else
      if tedge > 0
        let const.edge_errors = const.edge_errors + 1
      end
    end
    let r = r + 1
  end

* A long run must show three whole periods of the count.
  if s = 1
    let ok = 0
    if nrises >= 4
      let ok = 1
      let j = 1
      while j < nrises
        if rises[j] - rises[j-1] <> period
          let ok = 0
        end
        let j = j + 1
      end
      if ncycles - rises[nrises-1] > period
        let ok = 0
      end
    end
    let const.sequence_ok[m] = ok
    echo "sequence_ok_m$&m = $&ok"
  end
  destroy
end

* RECOVERY FROM EACH UNUSED STATE
* The walk runs 48 clocks from the preset state and takes the clock of each rise of q1, up to twelve.
let all_recover_ok = 1
if length(next_state) <> 128
  echo "counter_states: the transition table does not hold the 128 codes"
  let all_recover_ok = 0
end
let worst_cycles = 0
let runs = 0
let ncycles = 48
foreach start 0 2 4 5 6 8 9 10 11 12 13 14 17 18 19 20 21 22 23 25 26 27 29 31 34 36 37 38 40 41 42 43 44 45 46 49 50 51 52 53 54 55 57 58 59 61 63 66 68 69 70 72 73 74 75 76 77 78 81 82 83 84 85 86 87 89 90 91 93 98 100 101 102 104 105 106 107 108 109 110 113 114 115 116 117 118 119 121 122 123 125
  let code = $start
  let m = floor(code/32)
  let s = code - 32*m
  set mtext = "$&m"
  set stext = "$&s"
  let period = 8 + m
  if m > 2
    let period = 10
  end

  let cycle = vector(12)
  let nedges = 0
  let known = 1
  let now = s
  let k = 1
  while k <= ncycles
    let after = next_state[32*m + now]
    if after < 0
      let known = 0
      let after = now
    end
    let q1_before = floor(now/2) - 2*floor(now/4)
    let q1_after = floor(after/2) - 2*floor(after/4)
    if q1_after > q1_before
      if nedges < 12
        let cycle[nedges] = k
        let nedges = nedges + 1
      end
    end
    let now = after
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
  if known = 0
    echo "counter_states: the walk from state $&s of mode $&m met a state that no run showed"
    let recovers_ok = 0
  end
  if sequence_ok[m] = 0
    let recovers_ok = 0
  end

  echo cycles_to_sequence_m{$mtext}_s{$stext} = $&cycles_to_sequence
  echo recovers_ok_m{$mtext}_s{$stext} = $&recovers_ok
  if recovers_ok = 0
    let all_recover_ok = 0
  end
  if cycles_to_sequence > worst_cycles
    let worst_cycles = cycles_to_sequence
  end
  let runs = runs + 1
end

if mismatches > 0
  let all_recover_ok = 0
end
if bad_levels > 0
  let all_recover_ok = 0
end
if edge_errors > 0
  let all_recover_ok = 0
end
echo "transition_mismatches = $&mismatches"
echo "output_edge_errors = $&edge_errors"
echo "unused_states_run = $&runs"
echo "worst_cycles_to_sequence = $&worst_cycles"
echo "all_recover_ok = $&all_recover_ok"
.endc

.end
