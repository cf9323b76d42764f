# Transistor loop runs

CI runs the whole transistor loop at tt alone, at N = 20 with the trim at its reset code (bench loop). The
runs below were made outside CI on the same bench, through `signoff sim`, each in a run folder of its own. Every
figure is from the transistor loop with the ring extracted and the rest schematic, and every model figure is
from the loop model fitted by the same run.

## N = 16 at ff_cold

The widest loop is N = 16 at ff_cold (design review, R-16). We ran it with the band that the bench's search
gives at that corner and the trim that the trim table holds for N = 16 and that band, first at commit d95547a
and then once more at commit f07d159, whose bench also prints power by block. Both runs used the same
command and differ only in the supply meters.

- Command: `make loop-n16-ff-cold`, which writes build/loop_n16/strake.toml, a copy of signoff/strake.toml
  with a bench loop_n16 of its own (`benches/loop.py loop --divide 16 --trim table --whole`), and runs
  `signoff sim build/loop_n16/strake.toml loop_n16 --corner ff_cold --out build/loop_n16/sim`.
- 23 December 2026, on this machine with other simulations running beside it.
- Corner ff_cold (ff, 1.89 V, −40 °C), N = 16 (mode 0), target 0.8 GHz.
- Band 7. The search at vmid (0.8925 V) read 0.9231 GHz on band 7, a count of 73 against the target, so
  every bit stayed set.
- Trim 5, from the table at address {mode 0, band 7}.
- Source: transistor loop, ring extracted, the rest schematic.

The counter in these two runs is the Johnson counter that analog/counter.spice held then. The runs on the
TSPC synchronous counter that replaced it follow in the next section.

| figure | d95547a | f07d159 |
|---|---|---|
| vctrl preset | 0.7093 V | 0.7093 V |
| oscillator gain at the preset | 0.6245 GHz/V | 0.6245 GHz/V |
| pump current at trim 5, up and down | 22.675 and 22.775 µA | the same |
| locked (ahead of the step and over the last 10 cycles) | yes | yes |
| last 10 cycles: largest offset, spread, fb period error | 60.69 ps, 31.23 ps, −0.016% | 55.18 ps, 27.31 ps, −0.006% |
| spread of the 10 cycles ahead of the step | 41.97 ps | 33.99 ps |
| static phase error (ahead of the step, fb late) | 11.53 ps | 21.97 ps |
| vctrl in lock | 0.7098 V | 0.7098 V |
| PFD reset delay in lock | 164.7 ps | 162.7 ps |
| settling into 5% after the 2 ns step, transistors and model | 828.6 and 836.4 ns | 834.6 and 837.2 ns |
| overshoot, transistors and model | 15.46 and 13.17% | 15.41 and 13.21% |
| settling_error_pct, overshoot_error_pct | 0.94 and 14.84% | 0.31 and 14.25% |
| supply power over the last 10 cycles | 8.258 mW | 8.257 mW |
| CPU time, transient and whole bench | 886.7 and 914.9 s | 796.1 and 827.7 s |

The loop locked and settled in both runs. In the first, its offsets ahead of the step rose from −14 to +28 ps
over those 10 cycles, so the loop was still pulling in slightly when the step came, and the 41.97 ps spread
is 8 ps inside the lock criterion's 50 ps. The static phase error moved from 11.53 to 21.97 ps between two
runs of one circuit. Only the solver's path differs between them, so we read the change as numerical scatter
of the run's edge timing, whose steps are up to 40 ps. Both agreement figures are inside the 20% of agreement_settling and agreement_overshoot, which do
not judge these runs. A run took 14 to 15 CPU-minutes, about half of what a whole loop at ff_cold was
expected to cost.

The second run's supply power by block, over the same window as power_mw:

| block | power (mW) |
|---|---|
| bias | 0.126 |
| pfd | 0.028 |
| cpump | 0.191 |
| vtoi | 3.447 |
| ring | 3.601 |
| outbuf | 0.727 |
| prescaler | 0.101 |
| counter | 0.036 |
| sum of the blocks | 8.257 |

### On the TSPC synchronous counter

We ran the same target twice more once the TSPC synchronous counter, the larger output buffer and the macro's
fb pin were in. Band 7 and trim 5 were chosen as before.

- At commit 2cf12f1, with the bench's 12 reference cycles ahead of the step, the loop was locked over its last
  10 cycles (largest offset 63.26 ps, spread 36.32 ps, fb period −0.012% off), but the 10 cycles ahead of the
  step spread 50.79 ps against the lock criterion's 50 ps. The loop was still pulling in when the step came, as
  in the first run above, so the bench gave lock = 0 and no step figures.
- At commit a6792a7 the whole loop waited 24 reference cycles before the step (`--pre-step-cycles 24`, an
  option since replaced by the step at lock). The command was otherwise the same.

| figure | a6792a7, 24 cycles ahead of the step |
|---|---|
| first fb edge after the ring's kick | 19.08 ns |
| locked (ahead of the step and over the last 10 cycles) | yes |
| spread of the 10 cycles ahead of the step | 21.90 ps |
| static phase error (ahead of the step, fb late) | 28.25 ps |
| last 10 cycles: largest offset, spread, fb period error | 61.21 ps, 35.44 ps, −0.009% |
| settling into 5% after the 2 ns step, transistors and model | 826.3 and 836.9 ns |
| overshoot, transistors and model | 13.97 and 13.32% |
| settling_error_pct, overshoot_error_pct | 1.27 and 4.63% |
| supply power over the last 10 cycles | 8.303 mW |
| CPU time, transient and whole bench | 1047.6 and 1076.8 s |

Its supply power by block was 0.126 mW for the bias, 0.028 for the PFD, 0.191 for the pump, 3.447 for the V-to-I,
3.600 for the ring, 0.772 for the output buffer, 0.087 for the prescaler and 0.051 for the counter.

The whole loop now takes the step at the first reference cycle after its own lock criterion holds, at most 40
cycles after its start (section "Step at lock" below), so `make loop-n16-ff-cold` no longer sets a count. This
target has not been run again since.

## Step at lock

The whole transistor loop applies its step once the lock criterion of strake/measure.py holds over its last 10
reference cycles. ngspice stops halfway through each reference cycle, measures the last ref and fb edges with
meas, and keeps the offsets and fb edges in vectors. Once every offset of the last 10 cycles is within
±200 ps, they spread by at most 50 ps, and the fb edges 10 cycles apart are within 0.1% of 10 reference
periods, the PWL of ref is altered so that every later edge is 2 ns late. After 40 cycles it steps anyway,
and judge() then reports the loop as not locked ahead of the step. The bench prints the cycle of the step as
pre_step_cycles and finds the stepped edge in the run's waveform as the one ref interval 2 ns longer than a
period.

- Command: `signoff sim signoff/strake.toml loop --corner tt --out build/sim_loop_tt`, on commit 21cb07b.
- Corner tt, N = 20, band 2, trim 8, vctrl preset 0.8137 V. Source: transistor loop, ring extracted, the rest
  schematic.

| figure | value |
|---|---|
| pre_step_cycles (step at the earliest cycle the rule allows) | 11 |
| spread of the 10 cycles ahead of the step | 36.67 ps |
| static phase error (ahead of the step, fb early) | 34.54 ps |
| last 10 cycles: largest offset, spread, fb period error | 70.36 ps, 23.15 ps, −0.011% |
| settling into 5% after the 2 ns step, transistors and model | 702.8 and 781.2 ns |
| overshoot, transistors and model | 9.10 and 9.23% |
| settling_error_pct, overshoot_error_pct | 11.16 and 1.43% |
| supply power over the last 10 cycles | 7.246 mW |
| CPU time, transient and whole bench | 942.6 and 975.1 s |

Every row of the run was met. The offsets ahead of the step went from −6 to −40 ps over the first five cycles
and stayed within −40 to −47 ps after that, so the loop had settled to within the run's own edge scatter when the
step came, but the 10 cycles that the static phase error and the lock rule read still hold part of the pull-in. settling_error_pct rose from 7.58% in CI's run of commit 274a834, which stepped after 12 cycles, and
the transistor run's settling time moved by 25 ns. We read this as the edge scatter described in Design
failures, section "Agreement of the model with the transistor loop", and did not isolate it further.

The run took 975.1 CPU-s against CI's 12.3 CPU-minutes, on 45,737 time points against about 45,200 before,
with four to six other simulations on the machine. To separate the checks' own cost from the load, the run's
loop.sp and a copy whose control lines step at the same cycle 11 with a single alter, as the fixed count did,
were both cut to end 100 ns after the step (340 ns of simulated time) and run side by side with `ngspice -b` and
the run's .spiceinit. The checked deck took 191.8 CPU-s and the fixed one 188.1 CPU-s (2% more) on 10,133 and
10,112 time points, and their fb edges differed by up to 12 ps. The checks of a run that steps at cycle 11
therefore cost about 4 CPU-s. The rest of the difference from CI's figure is the load of the machine, which we
could not remove here.

## Supply power by block at tt

The datasheet takes supply power by block from bench loop's whole transistor run at tt in the sign-off run that
it names, over the same locked window as power_mw (the last 10 reference cycles). The figures below are from
the first runs of the meters, on the Johnson counter and the smaller output buffer. Each block's vdd pin is fed through a 0 V source in the
run's own copy of the top netlist, so the blocks' currents add up to the supply's.

- Command: `signoff sim signoff/strake.toml loop --corner tt --out build/sim_loop`, and once more with
  `--out build/sim_loop_again` beside the same bench at the commit before the meters. Both runs printed the
  same figures.
- Commit 2a73b29, 23 December 2026. Corner tt (1.8 V, 25 °C), N = 20, band 2, trim 8.
- Source: transistor loop, ring extracted, the rest schematic. The output buffer drives 150 fF.

| block | power (mW) | share |
|---|---|---|
| bias | 0.100 | 1.4% |
| pfd | 0.026 | 0.4% |
| cpump | 0.161 | 2.2% |
| vtoi | 3.045 | 42.3% |
| ring | 2.876 | 40.0% |
| outbuf | 0.833 | 11.6% |
| prescaler | 0.115 | 1.6% |
| counter | 0.040 | 0.6% |
| sum of the blocks | 7.196 | |
| supply (power_mw) | 7.196 | |

The filter has no supply pin. A block's figure is what it draws at its own vdd pin, so current that the bias
mirrors into another block is counted in the block whose pin supplies it.

The meters change no device, but they add eight unknowns and move the solver's path. Beside the same bench at
commit 6a375d4, both runs on the machine together, bench loop took 774.5 CPU-s against 743.1 (4.2% more), of
which the transient 748.1 against 714.1 s (4.8% more), on 45,214 against 45,233 time points. The two
transient decks of those runs, run again side by side in plain ngspice with the run's own .spiceinit, took
802.1 and 794.9 CPU-s (0.9% more), so most of the bench's difference was the machine's load. The step figures
moved within the transistor run's own scatter (settling 792.0 against 760.4 ns, overshoot 11.10 against
10.07%, spread ahead of the step 19.27 against 23.92 ps), and overshoot_error_pct went from 8.98 to 19.42%
(Design failures, section "Agreement of the model with the transistor loop").

## Release from hold

Bench release starts the loop from reset as the sequencer does: en and fast at a reference edge, fast dropped
after 32 cycles, and hold released once the 64-cycle bias wait and the three 88-cycle search steps are over
(328 cycles from reset), with both filter capacitors at 0 V at the start. The ring runs the searched band
throughout, since the pump is off while the search tries the others. The run goes on 200 reference cycles
after release at N = 20, with the band that the search gives at the corner and the trim that the trim table
holds for it. The model then runs from the run's state at the release edge (C1, vctrl, the ring cycles to the
next fb edge and the PFD's outputs), with the band's curve measured in the same bench. Each prints the time
from release after which fb − ref stays within 20 ps of its final value (the mean of the last 10 cycles).

- Commands: `signoff sim signoff/strake.toml release --corner ss_hot --out build/sim_release_fix`, the corner
  that CI runs, on commit 75e86f4, and `make release-corners` for the other four on commit 0aa48cd (the same
  circuit and bench). That target writes build/release/strake.toml, a copy of signoff/strake.toml with a bench
  release_corner of its own (the same command, a 45-minute time-out), and runs `signoff sim
  build/release/strake.toml release_corner --corner CORNER --out build/release/CORNER`, two corners at a time.
- Run on 23 December 2026, on this machine with other work beside it.
- Source: settling run, with the bias, PFD, pump and filter as schematic transistors and the ring and dividers
  an XSPICE oscillator at fb's rate that follows the band's curve, measured on the extracted ring at the corner.
  The model is the loop model with that curve, the pump's currents at the run's trim, the filter fitted at the
  corner and the PFD's reset delay from the run's last 10 cycles. The lock detector was not yet in the
  netlist in these runs.

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| band, trim | 2, 7 | 0, 9 | 6, 7 | 0, 9 | 6, 7 |
| vctrl on target | 0.8137 V | 0.7778 V | 0.9312 V | 0.7796 V | 0.9237 V |
| C1 from vmid at release | 1.58 mV | 1.36 mV | 1.38 mV | 2.31 mV | 0.53 mV |
| final offset, transistors and model | 5.36, −1.63 ps | −3.25, −5.26 ps | 7.61, 0.88 ps | −1.22, −1.14 ps | −3.22, 0.72 ps |
| settling within 20 ps, transistors and model | 2460, 2640 ns | 2580, 2700 ns | 1740, 1940 ns | 1260, 1260 ns | 1940, 2100 ns |
| settling_error_pct (row: at most 20) | 7.32 | 4.65 | 11.49 | 0.00 | 8.25 |
| CPU time, release run and whole bench | 446, 478 s | 404, 434 s | 500, 532 s | 535, 565 s | 495, 521 s |

The release row is met at all five corners. The first runs, on the override path where hold fell at the end of
the bias wait, missed at tt, ss_hot and ss_cold (43.41%, 65.73% and not settled in 300 cycles), and the run on
the search path before the bias fix missed at ss_hot with 47.83%. Both came from the bias's LSB line, which was
still far from its final value at release, so the pump gave about half its current for microseconds. The bias
now drives that line harder while fast is high (Design failures, section "Release from hold").

At release vctrl rose about 24 mV above C1 at ss_hot and fell back over some 25 ns, a charge of about 58 fC
on C2 that leaves about 1 mV once shared with C1. It comes as the hold buffer and the filter's switch turn
off, and it was not traced to one device.
