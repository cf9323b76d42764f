* counter recovery from every unused state

.param fclk_ghz = 0.525
.param tclk = {1e-9/fclk_ghz}
.param tdel = 0.5n
.param trel = 0.2n
.csparam supply = {vdd}
.csparam tclk = {tclk}
.csparam tdel = {tdel}

* SUPPLY AND MODE BITS
Vdd vdd 0 {vdd}
Vm1 mode1 0 0
Vm0 mode0 0 0

* CLOCK, low until the first rising edge at tdel, through a buffer like the prescaler's
Vsrc src 0 PULSE({vdd} 0 {tdel} 50p 50p {tclk/2-50p} {tclk})
XMPd clk src vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNd clk src 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COUNTER with the PFD input buffer and wire as its load
Xcnt vdd 0 clk mode1 mode0 fb counter
Cwire_fb fb 0 10f
XMPl fbl fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNl fbl fb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* STATE PRESET
* Every latch node is tied to its preset level until trel, ahead of the first clock edge, and the control
* block sets the levels of each start. The circuit is loaded once, because a reset reloads every
* transistor and took over half of each start's CPU time. While the clock is low every flip-flop's first
* stage holds the complement of its next state, its precharged node sits at vdd and qn holds the
* complement of its bit. The output follows tcn.
.model preset sw vt=0.5 vh=0.1 ron=10 roff=1e12
Vrel rel 0 PWL(0 1 {trel} 1 {trel+10p} 0)
Vp_q0 p_q0 0 0
Vp_qn0 p_qn0 0 0
Vp_a0 p_a0 0 0
Vp_q1 p_q1 0 0
Vp_qn1 p_qn1 0 0
Vp_a1 p_a1 0 0
Vp_q2 p_q2 0 0
Vp_qn2 p_qn2 0 0
Vp_a2 p_a2 0 0
Vp_q3 p_q3 0 0
Vp_qn3 p_qn3 0 0
Vp_a3 p_a3 0 0
Vp_tcn p_tcn 0 0
Vp_a4 p_a4 0 0
Vp_fb p_fb 0 0
Sq0 xcnt.q0 p_q0 rel 0 preset
Sqn0 xcnt.qn0 p_qn0 rel 0 preset
Sa0 xcnt.a0 p_a0 rel 0 preset
Sb0 xcnt.b0 vdd rel 0 preset
Sq1 xcnt.q1 p_q1 rel 0 preset
Sqn1 xcnt.qn1 p_qn1 rel 0 preset
Sa1 xcnt.a1 p_a1 rel 0 preset
Sb1 xcnt.b1 vdd rel 0 preset
Sq2 xcnt.q2 p_q2 rel 0 preset
Sqn2 xcnt.qn2 p_qn2 rel 0 preset
Sa2 xcnt.a2 p_a2 rel 0 preset
Sb2 xcnt.b2 vdd rel 0 preset
Sq3 xcnt.q3 p_q3 rel 0 preset
Sqn3 xcnt.qn3 p_qn3 rel 0 preset
Sa3 xcnt.a3 p_a3 rel 0 preset
Sb3 xcnt.b3 vdd rel 0 preset
Stcn xcnt.tcn p_tcn rel 0 preset
Sa4 xcnt.a4 p_a4 rel 0 preset
Sb4 xcnt.b4 vdd rel 0 preset
Sfb fb p_fb rel 0 preset

.save v(fb)
.save v(xcnt.q0) v(xcnt.q1) v(xcnt.q2) v(xcnt.q3) v(xcnt.tcn)
.option method=trap

.control
* Each start runs for two clocks and its state is read at the end of each, so every run shows the
* transition out of its preset state and out of the state that the first clock reached. A run of three
* whole periods shows each mode's count sequence. Each unused state is then walked through
* these transitions for 48 clocks and judged as a run of 48 clocks from it would be. That run, one a
* start, cost about ten times the CPU time and gave the same figures at all five corners.
setplot const
let next_state = vector(128)*0 - 1
let sequence_ok = vector(4)*0
let mismatches = 0
let bad_levels = 0
let edge_errors = 0

* TRANSISTOR RUNS
* Each code is 32*mode + state. The long run of a mode starts from the state ahead of its terminal
* state (6, 7, 8 and 8), and the unused states of the mode have a run each.
foreach start 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 24 25 26 27 28 29 30 31 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 57 58 59 60 61 62 63 72 73 74 75 76 77 78 79 80 81 82 83 84 85 86 87 88 90 91 92 93 94 95 104 105 106 107 108 109 110 111 112 113 114 115 116 117 118 119 120 122 123 124 125 126 127
  let code = $start
  let m = floor(code/32)
  let s = code - 32*m
  let period = 8 + m
  if m > 2
    let period = 10
  end
  let ncycles = 2
  if s = period - 2
    let ncycles = 3*period + 1
  end

* Preset levels: state = q0 + 2 q1 + 4 q2 + 8 q3 + 16 tc, and d holds each flip-flop's next state
  let b = vector(5)*0
  let bit = 0
  while bit < 5
    let b[bit] = floor(s/2^bit) - 2*floor(s/2^(bit + 1))
    let bit = bit + 1
  end
  let m1 = floor(m/2)
  let m0 = m - 2*m1
  let d = vector(5)*0
  let d[0] = (1 - b[4])*(1 - b[0])
  let d[1] = (1 - b[4])*(b[1] + b[0] - 2*b[1]*b[0])
  let d[2] = (1 - b[4])*(b[2] + b[1]*b[0] - 2*b[2]*b[1]*b[0])
  let d[3] = (1 - b[4])*(b[3] + b[2]*b[1]*b[0] - b[3]*b[2]*b[1]*b[0])
  let early = b[2]*b[1]*((1 - m1)*(1 - m0)*(1 - b[0]) + (1 - m1)*m0*b[0])
  let late = m1*b[3]*(1 - b[0])
  let d[4] = (1 - b[4])*(early + late - early*late)
  let level_q0 = supply*b[0]
  let level_q1 = supply*b[1]
  let level_q2 = supply*b[2]
  let level_q3 = supply*b[3]
  let level_fb = supply*b[4]
  let level_qn0 = supply*(1 - b[0])
  let level_qn1 = supply*(1 - b[1])
  let level_qn2 = supply*(1 - b[2])
  let level_qn3 = supply*(1 - b[3])
  let level_tcn = supply*(1 - b[4])
  let level_a0 = supply*(1 - d[0])
  let level_a1 = supply*(1 - d[1])
  let level_a2 = supply*(1 - d[2])
  let level_a3 = supply*(1 - d[3])
  let level_a4 = supply*(1 - d[4])
  let mode_high = supply*m1
  let mode_low = supply*m0
  alter vm1 dc = $&mode_high
  alter vm0 dc = $&mode_low
  alter vp_q0 dc = $&level_q0
  alter vp_qn0 dc = $&level_qn0
  alter vp_a0 dc = $&level_a0
  alter vp_q1 dc = $&level_q1
  alter vp_qn1 dc = $&level_qn1
  alter vp_a1 dc = $&level_a1
  alter vp_q2 dc = $&level_q2
  alter vp_qn2 dc = $&level_qn2
  alter vp_a2 dc = $&level_a2
  alter vp_q3 dc = $&level_q3
  alter vp_qn3 dc = $&level_qn3
  alter vp_a3 dc = $&level_a3
  alter vp_tcn dc = $&level_tcn
  alter vp_a4 dc = $&level_a4
  alter vp_fb dc = $&level_fb
  let tstep = tclk/20
  let tstop = tdel + ncycles*tclk
  tran $&tstep $&tstop

  let half = supply/2
  let low = 0.25*supply
  let high = 0.75*supply

* State at the end of each clock, and the clocks whose edge raised tc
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
    let levels[4] = supply - v(xcnt.tcn)[index]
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
    if floor(after/16) > floor(before/16)
      let rises[nrises] = k
      let nrises = nrises + 1
    end
    let before = after
    let k = k + 1
  end

* The output must rise in exactly the clocks where tc rose.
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
  if s = period - 2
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
* The walk runs 48 clocks from the preset state and takes the clock of each rise of tc, up to twelve.
let all_recover_ok = 1
if length(next_state) <> 128
  echo "counter_states: the transition table does not hold the 128 codes"
  let all_recover_ok = 0
end
let worst_cycles = 0
let runs = 0
let ncycles = 48
foreach start 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 24 25 26 27 28 29 30 31 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 57 58 59 60 61 62 63 73 74 75 76 77 78 79 80 81 82 83 84 85 86 87 88 90 91 92 93 94 95 105 106 107 108 109 110 111 112 113 114 115 116 117 118 119 120 122 123 124 125 126 127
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
    if floor(after/16) > floor(now/16)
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
