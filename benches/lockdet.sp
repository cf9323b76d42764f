* lockdet window, lock and stopped fb, driven by the PFD into the pump

* SUPPLY AND CODES
* The detector has its own supply source so that its current excludes the PFD, bias and pump.
Vdd vdd 0 {vdd}
Vlock vdd_lock 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vfast fast 0 0
Vhold hold 0 0
Vt3 trim3 0 {vdd}
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0

* CLOCKS
* ref rises at 5 ns and every 20 ns after. fb is a PWL that the control block writes, one edge a cycle at
* the cycle's offset, with the same 100 ps ramp as ref.
Vref ref_source 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
Rref ref_source ref 200
Vfb fb_source 0 PWL(0 0 1 0)
Rfb fb_source fb 200
Cw_fb fb vss 10f

* PFD, PUMP AND FILTER
Xpfd vdd vss ref fb up upb dn dnb pfd
Cw_up up vss 5f
Cw_upb upb vss 5f
Cw_dn dn vss 5f
Cw_dnb dnb vss 5f
Xbias vdd vss en fast ilsb_p ibase_n vcasp vcasn vmid bias
Xcpump vdd vss up upb dn dnb trim3 trim2 trim1 trim0 hold vmid ilsb_p vcasp vcasn vctrl cpump
Xlpf vctrl vss hold lpf
.ic v(vctrl)={0.85*vdd/1.8} v(xlpf.nz)={0.85*vdd/1.8} v(xpfd.ref_q)=0 v(xpfd.fb_q)=0

* DEVICE UNDER TEST
Xlockdet vdd_lock vss up dn near lockdet
Cw_near near vss 10f

* With the default reltol the window edges come out some 60 ps short. 2e-4 keeps them within 10 ps of a
* run at 5e-5 in under half its time, and a 2 ns maximum step costs little between the edges. KLU takes
* about a sixth less CPU time than the default solver on the same time points.
.option method=trap reltol=2e-4 klu

.control
* CYCLE PLAN
* Cycle k has its ref edge at 5 ns + k 20 ns, and near is read 0.5 ns ahead of the next, long after it has
* settled. The run stops 5 ps after each reading, which puts a time point there. A positive offset
* puts fb late (lagging), a negative one early (leading), and 1 marks a cycle with no fb edge.
* 0, 1 and 6 aligned, 2 to 5 leading and lagging by 0.3 and 0.7 ns, 7 to 12 and 13 to 18 the searches for
* the leading and lagging window edges, 19 and 20 without fb.
let cycles = 21
let offset = vector(cycles)*0
let offset[2] = -0.3e-9
let offset[3] = 0.3e-9
let offset[4] = -0.7e-9
let offset[5] = 0.7e-9
let offset[19] = 1
let offset[20] = 1
let lead_first = 7
let lag_first = 13
let probes = 6
let reads = vector(cycles)*0 - 1
let vsupply = @vdd[dc]
let half = vsupply/2

* WINDOW SEARCH
* Each search halves a bracket on the 10 ps grid between 300 ps, read in window in cycle 2 or 3, and 700 ps,
* read out in cycle 4 or 5, one probe a cycle, so six cycles find the edge that a 10 ps sweep would.
let lead_low = 300
let lead_high = 700
let lag_low = 300
let lag_high = 700

let k = 0
while k lt cycles
  let edges = mean(offset lt 0.5)*length(offset)
  let fbpwl = vector(8*edges + 2)*0
  let n = 2
  let j = 0
  while j lt cycles
    if offset[j] lt 0.5
      let rise = 5e-9 + j*20e-9 + offset[j]
      let fbpwl[n] = rise
      let fbpwl[n + 2] = rise + 100e-12
      let fbpwl[n + 3] = vsupply
      let fbpwl[n + 4] = rise + 10e-9
      let fbpwl[n + 5] = vsupply
      let fbpwl[n + 6] = rise + 10e-9 + 100e-12
      let n = n + 8
    end
    let j = j + 1
  end
  alter @vfb[pwl] = fbpwl

  let at = 5e-9 + (k + 1)*20e-9 - 0.5e-9
  let stop_at = at + 5e-12
  if k eq 0
    stop when time > $&stop_at
    tran 5p 425n 0 2n
  else
    delete all
    stop when time > $&stop_at
    resume
  end

  let reading = -1e3
  meas tran reading find v(near) at=$&at
  if reading lt -1
    echo "lockdet: near not read in cycle $&k"
  else
    let reads[k] = reading gt half
  end

  let next = k + 1
  if k ge lead_first
    if k lt lead_first + probes
      if reads[k] eq 1
        let lead_low = -offset[k]*1e12
      else
        let lead_high = -offset[k]*1e12
      end
    end
  end
  if k ge lead_first - 1
    if k lt lead_first + probes - 1
      let step = floor((lead_high - lead_low)/20 + 0.01)*10
      let offset[next] = -(lead_low + step)*1e-12
    end
  end
  if k ge lag_first
    if k lt lag_first + probes
      if reads[k] eq 1
        let lag_low = offset[k]*1e12
      else
        let lag_high = offset[k]*1e12
      end
    end
  end
  if k ge lag_first - 1
    if k lt lag_first + probes - 1
      let step = floor((lag_high - lag_low)/20 + 0.01)*10
      let offset[next] = (lag_low + step)*1e-12
    end
  end
  let k = next
end
* ROWS
let in_window_ok = reads[2] eq 1 & reads[3] eq 1
let out_of_window_ok = reads[4] eq 0 & reads[5] eq 0 & reads[19] eq 0 & reads[20] eq 0
let true_lock_ok = reads[1] eq 1 & reads[6] eq 1
echo "in_window_ok = $&in_window_ok"
echo "out_of_window_ok = $&out_of_window_ok"
echo "true_lock_ok = $&true_lock_ok"

* WINDOW EDGES
* The smallest offset that reads out of window, 300 when 0.30 ns already does and 1e6 when 0.70 ns does
* not. A search with a reading missing prints -1.
let window_lead_ps = lead_high
let window_lag_ps = lag_high
if reads[2] eq 0
  let window_lead_ps = 300
end
if reads[4] eq 1
  let window_lead_ps = 1e6
end
if reads[3] eq 0
  let window_lag_ps = 300
end
if reads[5] eq 1
  let window_lag_ps = 1e6
end
let k = 0
while k lt probes
  if reads[lead_first + k] lt 0
    let window_lead_ps = -1
  end
  if reads[lag_first + k] lt 0
    let window_lag_ps = -1
  end
  let k = k + 1
end
echo "window_lead_ps = $&window_lead_ps"
echo "window_lag_ps = $&window_lag_ps"

* SUPPLY CURRENT
* over cycle 1, aligned, and cycles 2 and 3, 0.3 ns apart
let supply_lock = 1
let supply_error = 1
meas tran supply_lock avg i(vlock) from=25n to=45n
meas tran supply_error avg i(vlock) from=45n to=85n
let current_lock_ua = -supply_lock*1e6
let current_error_ua = -supply_error*1e6
echo "current_lock_ua = $&current_lock_ua"
echo "current_error_ua = $&current_error_ua"
.endc
.end
