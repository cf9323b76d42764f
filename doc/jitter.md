# Random jitter

Random jitter is an estimate from simulated sensitivities and device noise. ngspice has no periodic noise
analysis and its devices are silent in transient, so we never read random jitter off a transient run.
strake/jitter.py builds the estimate at the lock point that bench model hands it, at tt only, and writes the
spectra to phase_noise.json in the bench's run folder. doc/phase_noise_tt.png is drawn from that file by
tools/plot_phase_noise.py (`make phase-noise`).

## How the estimate is built

The ring, its V-to-I and bias are simulated at the band and vctrl of the lock point. Every source is turned
into an excess delay density of the output, S_x(f) in s²/Hz, shaped by its own transfer through the loop
and integrated from 10 kHz to 25 MHz. This is repeated with the linear loop of each divide, and the worst
divide is reported.

- **Ring sensitivity.** One transient holds four copies of V-to-I, ring, prescaler and output buffer on one
  bias. Each of three copies gets seven charge kicks of 3 fC (10 ps wide) on one stage node of its own, at
  phases 1/7 of a cycle apart and 3 1/7 cycles apart, and the fourth copy is not kicked. All copies take
  the same time steps (100 a cycle), so the solver's own error cancels when a kicked copy's edges are
  compared with the quiet copy's. The delay a kick leaves is read on the edge two to three cycles after it,
  because the edge one cycle after a kick can still be 10% off. Whatever a kick sends back into the shared
  bias reaches every copy alike and cancels, and it would first have to pass the 2 pF on the base-current
  line. The 21 kicks are placed on one curve, the delay per charge against the phase after the stage's own
  rising edge.
- **Ring noise.** The three stage nodes are held by sources at 8 points of one cycle, and .noise gives
  each device's current into each held node. Because 8 and the three stages share no factor, the stages'
  own phases interleave to 24 points of the curve. White noise adds over the cycle as the mean of
  (sensitivity² × density). Flicker is slow, so it adds through the cycle mean of (sensitivity × noise
  amplitude), which is how it is upconverted.
- **V-to-I and bias.** A current of 10 µA drawn from vbp and then pushed into vbn gives the frequency's
  sensitivity to each starving gate line. A sensor source of the form a·v(vbp) + b·v(vbn) then reads the
  .noise of both lines directly as frequency noise, with their correlation kept.
- **Pump.** .noise of the pump with up and down both on at the lock vctrl, as current into vctrl. The
  current flows only for the lock pulse, so the white part is weighted by the duty (lock pulse over the
  reference period) and the flicker part by the duty squared. The lock pulse is the reset delay that
  bench model measures for the loop model, with coincident ref and fb edges and the pump as load.
- **Filter.** .noise of the loop filter, read as an equivalent current into vctrl. Pump and filter reach
  the output through |Z(f)|·Kvco/(f0·2πf) and the loop's high-pass 1/(1 + G).
- **Reference and divider.** Each static inverter that times an edge at the phase detector (its two input
  inverters on each side, and the counter's output driver) is held at its switching point. Its
  input-referred noise over the input slew of the transistor edge gives a white variance per edge, spread
  over 0 to 25 MHz, and a flicker density. Both are low-passed by G/(1 + G). The slews come from a
  transient of the phase detector, prescaler and counter alone, since the pump loads only up and dn.

The ring, V-to-I and bias go through 1/(1 + G). The loop G is strake.model.LinearLoop of each divide, with
the sampling delay.

## Result

On the regulated oscillator, bench model at tt on commit 2098df4 (`signoff sim signoff/strake.toml model
--corner tt`, schematic blocks with the ring extracted) hands over N = 20, band 2 at vctrl = 0.9378 V
(1.0017 GHz). The estimate gives 5.45 ps at N = 20, 4.80 ps at N = 16 and 4.58 ps at N = 18, with the shares
in the first column of the table below. The V-to-I leads, and at 1 MHz the sensor's five largest devices are
all in it: the vbn diode, the collector diode and its copy, the base fingers and the PMOS line's copy. The
estimate's decks took 53 CPU-s of the bench's 197.

### At ss_hot and ff_cold

CI runs the estimate at tt alone. `make jitter-corners` runs it at ss_hot and ff_cold outside CI, through a
bench jitter_corner on a copy of the configuration. Its command (`benches/loop.py jitter`) fits the model as
bench model does, takes the lock point of least bandwidth after trim and runs the same estimate there. The two
corners below are from that target on commit 2098df4, model figures on schematic blocks with the ring
extracted.

| figure | tt (bench model) | ss_hot | ff_cold |
|---|---|---|---|
| lock point (N, band, vctrl) | 20, 2, 0.938 V | 20, 0, 0.929 V | 20, 5, 0.884 V |
| ring frequency (GHz) | 1.0017 | 0.9846 | 1.0022 |
| ring (ps rms) | 2.430 | 2.596 | 1.829 |
| V-to-I (ps rms) | 4.006 | 3.429 | 3.275 |
| regulator (ps rms) | 1.593 | 2.354 | 0.761 |
| bias (ps rms) | 0.195 | 0.198 | 0.110 |
| pump (ps rms) | 1.212 | 1.204 | 0.919 |
| filter resistor (ps rms) | 1.926 | 1.667 | 1.685 |
| reference path (ps rms) | 0.015 | 0.017 | 0.016 |
| divider path (ps rms) | 0.034 | 0.033 | 0.020 |
| **total at N = 20 (ps rms)** | **5.45** | **5.32** | **4.28** |
| total at N = 16, N = 18 (ps rms) | 4.80, 4.58 | 4.46, 4.34 | 3.90, 4.19 |
| CPU-s of the estimate, of the bench | 53, 197 | 50, 142 | 105, 198 |

N = 20 is the worst divide at each corner. Both corners lie below tt and meet the specification's limit and
stretch. At ss_hot the regulator's share rises to 2.35 ps, and its fast amplifier's NMOS mirror (xb_n and xa_n)
joins the V-to-I's diodes among the sensor's five largest devices at 1 MHz. At ff_cold the regulator, the ring
and the pump fall. The two corners ran side by side in 3.3 minutes of wall time on the developers' 8-core AMD
EPYC, shared with other work.

### Earlier runs

Since the ring was drawn, every estimate runs on its extracted layout. In bench model at tt of the whole
sign-off in .ci/run on a clean clone of commit 274a834 (23 December 2026) the lock point handed over is N = 20,
band 2, and the estimate gives 5.90 ps at N = 20, 5.75 ps at N = 16 and 5.78 ps at N = 18. The TSPC
synchronous counter and the larger output buffer came in between that run and the one of commit e427592, which
gave 5.95 ps. These are model
figures, built on the ring extracted and the other blocks schematic. The whole sign-off of commit 6cf8035 gave
6.24 ps at the same lock point, with the estimate as it was before the changes under Run time.

| source | share at N = 20 (ps rms), commit 274a834 | commit e427592 | commit 6cf8035 |
|---|---|---|---|
| ring | 2.85 | 2.85 | 2.86 |
| V-to-I | 4.63 | 4.69 | 5.05 |
| bias | 1.26 | 1.27 | 1.30 |
| pump | 1.01 | 1.02 | 1.01 |
| filter resistor | 1.61 | 1.62 | 1.61 |
| reference path | 0.015 | 0.015 | 0.015 |
| divider path | 0.021 | 0.017 | 0.017 |
| **total** | **5.90** | **5.95** | **6.24** |

Nearly all of the change is in the gate-line sensitivities, now taken from 10 µA steps in place of 2 µA
(df/dvbp −1.04 against −0.66 GHz/V, df/dvbn 5.13 against 5.91 GHz/V). The Kvco that they predict now agrees
with the direct vctrl step within 0.1%, against 4.4% before. With the 2 µA steps the cheaper decks give
6.23 ps, so the other changes moved the total by 0.2%. In the run above, on the bias and V-to-I with their
parallel copies merged into multi-finger devices, they are −1.02 and 5.14 GHz/V, and the Kvco they predict
is within 0.15% of the direct step.

The ring's rms sensitivity fell from 0.733 to 0.58 ps/fC when the ring was drawn, because each stage node
now carries about 60 fF of wiring. The V-to-I's share rose a little at that step, because the ring's
starving devices are 2.5 and 1.25 times the V-to-I's mirror diodes. The plot at the end of this section is
drawn from the run above.

The figures below are from the schematic before the ring was drawn, from bench model at tt (`signoff sim
signoff/strake.toml model --corner tt`), on the low-noise oscillator described below. They are model figures, built on the schematic with estimated wire loads
and on the model's linear loops after trim. Bench model hands over the lock point of the loop with the least
bandwidth (N = 20, band 3, vctrl = 0.838 V), and the worst divide is N = 20. The trim table in that run was
still the one fitted to the previous oscillator, and it gave bandwidths of 1.99 to 2.05 MHz at tt. Its
gate-line sensitivities came from 2 µA steps.

| source | share at N = 20 (ps rms) |
|---|---|
| ring | 3.30 |
| V-to-I | 4.94 |
| bias | 1.31 |
| pump | 1.05 |
| filter resistor | 1.68 |
| reference path | 0.016 |
| divider path | 0.017 |
| **total** | **6.40** |

The total is 6.39 ps at N = 16 and 6.31 ps at N = 18. The specification's limit is 12 ps and its stretch 9 ps,
so both are met by this estimate. With the trim table refilled from bench model at the five corners on this
oscillator, the same bench at tt hands over N = 18, band 4 (0.899 GHz), and gives 6.48 ps at N = 18 (ring 3.35,
V-to-I 4.96, bias 1.38, pump 1.10, filter resistor 1.76 ps), 6.32 ps at N = 16 and 6.33 ps at N = 20. The
previous oscillator gave 25.9 ps and the first one 39.1 ps in the same bench.

| figure at the lock point, schematic ring | value |
|---|---|
| ring frequency | 0.997 GHz |
| Kvco, from a 10 mV step of vctrl | 0.681 GHz/V |
| df/dvbp, df/dvbn | −1.173, 5.457 GHz/V |
| Kvco from the gate-line sensitivities, over the direct step | 1.040 |
| sensitivity rms, mean | 0.733, 0.080 ps/fC |
| lock pulse (both pump currents on) | 233 ps |
| ring's white noise alone, through the loop | 3.1 ps |
| CPU time of the estimate | 195 s |

![Estimated phase noise at tt](phase_noise_tt.png)

## Second method

`make jitter-check` runs tools/jitter_check.py at tt outside CI, on the kit's library in plain ngspice. It
repeats the sensitivity and the frozen-cycle .noise at band 3 and vctrl = 0.872 V (1.021 GHz on this
oscillator, near the lock point of N = 20 at 0.838 V), then puts seeded trrandom currents on the three stage
nodes of a free-running ring for 500 cycles. Each current is white at the cycle mean of the ring's own white
current density into that node, as .noise gives it (1.22e-22 A²/Hz), and each value is held for 1/17 of a
cycle (the prediction weights each harmonic of the sensitivity by the hold's sinc²). A quiet copy in the same
run gives the reference edges. The predicted period jitter is 302 fs, far above the solver's own edge noise
of about 10 fs, and each held value carries about 0.06 fC, far below the 3 fC kicks.

Two figures are compared with the prediction. The period jitter tests the whole chain from noise density
to jitter. The edge-by-edge figure records the injected currents and integrates them through the
sensitivity, so it tests the sensitivity itself without the statistics of a finite run.

| figure (make jitter-check, tt, schematic) | seed 11 | seed 12 |
|---|---|---|
| predicted period jitter | 302 fs | 302 fs |
| simulated, delay change over one cycle | 295 fs | 294 fs |
| simulated, growth of the delay variance over 1 to 8 cycles | 303 fs | 287 fs |
| rms of the delay change per cycle, simulated over predicted from the injected currents | 0.952 | 0.982 |
| correlation of the two | 0.931 | 0.927 |

The edge-by-edge rms agrees within 2 to 5%. The period jitter of one run of 500 cycles is known to about 4%
(over one cycle) and 8% (over 1 to 8 cycles), and the simulated figures lie within 5% of the prediction.
On the first oscillator the same check at 0.076 of the noise power gave ratios within 0.3% of those at full
power, so the response is linear. The estimate itself weights the white noise by where in the cycle it
occurs, which gives 329 fs here. The check took 1427 s of CPU. It does not cover flicker, the gate lines, the
pump, the filter or the loop's shaping.

The check takes its kicks and frozen-cycle .noise from strake/jitter.py. The table above was recorded with
42 kicks on two copies and 24 frozen points, on the oscillator before the regulator. The check's cells now
hold the regulator, and the run below is of commit 5f58807 (`make jitter-check`, tt, schematic, the ring on
vdd_osc), at the same band and vctrl, where this oscillator runs at 1.170 GHz.

| figure (make jitter-check, commit 5f58807, tt, schematic) | seed 11 | seed 12 |
|---|---|---|
| predicted period jitter | 217 fs | 217 fs |
| simulated, delay change over one cycle | 218 fs | 205 fs |
| simulated, growth of the delay variance over 1 to 8 cycles | 238 fs | 217 fs |
| rms of the delay change per cycle, simulated over predicted from the injected currents | 0.980 | 1.019 |
| correlation of the two | 0.952 | 0.939 |

The edge-by-edge rms agrees within 2%. The growth figure of seed 11 lies 9.5% above the prediction, a little
beyond the 8% that one run of 500 cycles is known to, and the one-cycle figures lie within 6%. The run took
1043 CPU-s on the 8-core AMD EPYC of the developers, shared with other work.

## Flicker check

Most of the V-to-I's share is flicker noise, which the estimate reads through the frequency sensor on the
ring held at one point of its cycle, with the sensor's coefficients from the gate-line steps. `make
flicker-check` checks that path against the running ring, outside CI. tools/flicker_check.py fits the model
at tt as bench model does and takes the same lock point (N = 20, band 2, vctrl = 0.9378 V, 1.0017 GHz). It
runs the estimate's own sensitivity, kick and held-ring decks there, ranks the devices of the bias, regulator
and V-to-I by the flicker power that the sensor's .noise gives each of them from 10 to 100 kHz, and takes the
five largest.

Each of the five gets a current of 2% of its drain current across its channel, drain to source for an NMOS
and source to drain for a PMOS, so that it adds to the drain current as the device's own flicker does. One
transient holds four copies of bias, regulator, V-to-I, ring, prescaler and output buffer on one time grid.
One copy is quiet, one has the current added and one has it taken away, both from the operating point on,
and the fourth has it stepped in at 90 ns. The frequency change per ampere is read from the rising edges of
the second and third copies, over 30 to 90 ns and again over 130 to 200 ns. A current that is in place from
the operating point on has passed every filter on its way, which a step could not do in a short run behind
the bias's base-current filter (61 kHz) or the regulator's filters (about 10 kHz) and slow loop. The stepped
copy shows how much of the change has arrived 40 ns after a step.

The device's own flicker density S_id comes from a .noise of the device alone, with its terminals held at the
voltages of the estimate's operating point (stages held at the first snapshot, hold released), read as the
current in the source that holds its drain. The check's frequency noise is (df/dI)² · S_id. It is set against
the device's flicker component at the sensor at 1 kHz, the sensor's lowest frequency, where these filters
pass, and it must lie within 3 dB. The difference over 10 to 100 kHz is listed as well. It also holds the
filters' roll-off, which the check's currents in place do not see.

| device | current added | I_D (µA) | df/dI, transient (kHz/µA) | share 40 ns after a step | df/dI of the estimate at 1 kHz (kHz/µA) | S_id at 1 kHz (A²/Hz) | difference at 1 kHz (dB) | difference over 10 to 100 kHz (dB) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| xvtoi.xdioden | drain to source | 1187 | 460.6 | 0.998 | 458.9 | 7.78e-19 | +0.03 | +0.03 | pass |
| xvreg.xr_n | drain to source | 17.30 | 25,210 | −0.021 | 24,810 | 9.49e-22 | +0.14 | +8.95 | pass |
| xbias.xmn_ibase | drain to source | 17.33 | 24,570 | 0.000 | 24,180 | 9.52e-22 | +0.14 | +9.67 | pass |
| xvtoi.xcopyn | drain to source | 577.4 | 316.1 | 0.995 | 311.0 | 3.73e-19 | +0.14 | +0.14 | pass |
| xvreg.xq_n | drain to source | 17.43 | 310.2 | 0.016 | 372.6 | 8.75e-20 | −1.59 | +0.34 | pass |

These are from `make flicker-check` on commit 5f58807 (schematic blocks with the ring extracted), which took
1091 CPU-s and 18 minutes on the same machine, shared with other work. Every device passes at 1 kHz. The two
V-to-I devices reach the ring within 40 ns, and their check agrees with the estimate over the whole band to
0.14 dB. The estimate's sensor, with its three coefficients and the held ring, therefore carries their flicker
as the running ring does.

The bias's base-current reference (xmn_ibase) and the regulator's reference unit (xr_n) agree within 0.14 dB
at 1 kHz, and none of their effect has arrived 40 ns after a step. Over 10 to 100 kHz their check lies 9 to
10 dB above the estimate, which is the filters' roll-off and not an error of the estimate. The slow loop's
replica (xq_n) is the weakest figure. Its two windows give −345 and −276 GHz/A, since the slow loop still moves
after the ring starts, and its transfer still changes with frequency at 1 kHz, so its −1.6 dB is known to
about 2 dB.

Each row's sign, the up and down currents' agreement (within 6% in both runs) and the quiet and stepped
copies' agreement before the step (below 10⁻⁸ of the sensitivity) are in flicker_check.json in the run folder.

The loop's high-pass suppresses this band strongly, and the bias's whole share of the jitter is 0.19 ps.
Near the loop's bandwidth the V-to-I's devices lead, so the check was run a second time with the devices
ranked over 300 kHz to 3 MHz (`make flicker-check FLICKER_RANK="3e5 3e6" FLICKER_RUNS=build/flicker_check_1mhz`
on commit 2098df4, 1309 CPU-s). All five are in the V-to-I, three of them PMOS devices on vdd_osc.

| device | current added | I_D (µA) | df/dI, transient (kHz/µA) | share 40 ns after a step | df/dI of the estimate at 1 kHz (kHz/µA) | S_id at 1 kHz (A²/Hz) | difference at 1 kHz (dB) | difference over 0.3 to 3 MHz (dB) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| xvtoi.xdioden | drain to source | 1187 | 460.6 | 0.998 | 458.9 | 7.78e-19 | +0.03 | +0.04 | pass |
| xvtoi.xdiodep | source to drain | 593.5 | 904.5 | 0.995 | 901.2 | 5.75e-21 | +0.03 | +0.07 | pass |
| xvtoi.xcopyn | drain to source | 577.4 | 316.1 | 0.995 | 311.0 | 3.73e-19 | +0.14 | +0.18 | pass |
| xvtoi.xdiodeo | source to drain | 577.4 | 314.8 | 0.997 | 311.1 | 3.09e-20 | +0.10 | +0.13 | pass |
| xvtoi.xcopyp | source to drain | 1187 | 460.7 | 0.995 | 458.8 | 1.15e-20 | +0.04 | +0.07 | pass |

Every V-to-I device agrees within 0.2 dB at 1 kHz and over the band. The check covers the path from a
device's current to the frequency, and the device's flicker density only through the same model in both.
It does not cover the ring's own devices or the loop's shaping.

## What set the noise and what was changed

On the previous oscillator flicker noise of NMOS devices at l=0.3 dominated. The V-to-I's vbn mirror diode
(w=12 l=0.3) gave 82 Hz/√Hz of frequency noise at 1 MHz, five times any other device, because its noise reached
all three NMOS starving devices at once through a 1:4 mirror. Next came the ring's own NMOS starving devices
(3.8 ps each) and the bias's base-current reference unit behind its 92 kHz filter.

The kit's lvt NMOS has far less flicker noise than the standard device at the same size and current, so the
oscillator now uses it wherever a device's noise reaches the starving gates. We changed, in the order tried:

- the NMOS starving devices, the vbn mirror diode, the V-to-I's base units and the bias's reference unit to lvt,
- the base unit from w=4 l=1 to w=2 l=4,
- the vbn mirror from 1:4 to 1:1 (diode w=48, equal to each starving device) and the vbp mirror from 1:4 to
  1:2, with the V-to-I's current doubled so that the ring's current stays the same,
- the base current from 21 units of 9 µA to 22 units of 18 µA, and the base-current filter corner from 92 to
  47 kHz at tt,
- a keeper resistor on every bank bit's bottom plate (for the ring's frequency drift, not for noise).

The table gives the estimate after each step. The first three rows ran the estimate on netlist copies at the
N = 16 lock point that a band search at vmid gives, with a loop set to 1.95 MHz at each divide from the Kvco
measured there. The last row is the bench model run above.

| change, each row adding to the one above | ring | V-to-I | bias | total (ps rms) |
|---|---|---|---|---|
| previous oscillator (same method) | 7.2 | 25.8 | 9.2 | 28.3 |
| lvt NMOS starving devices, vbn diode, base and reference units | 3.0 | 8.8 | 3.8 | 10.2 |
| mirrors 1:1 and 1:2, V-to-I current doubled, 18 µA base units of w=2 l=4, 47 kHz filter | 3.1 | 4.7 | 1.3 | 6.1 |
| bank keepers, bench model at N = 20 | 3.3 | 4.9 | 1.3 | 6.4 |

What is left is spread out. The V-to-I's share comes from its vbn diode (11.8 Hz/√Hz at 1 MHz) and the two
halves of its vbp diode (11.0 each), then the PMOS copies (4.5 each). The ring's share comes from its NMOS
starving devices (1.66 ps each) and PMOS starving devices (0.72 ps each), and the ring's white noise alone
gives 3.1 ps. The filter resistor and the pump follow at 1.7 and 1.1 ps.

The cost is current. The V-to-I's two mirror branches now carry the vbp current and a full stage current, so
the V-to-I draws 1.73 mA at tt against 0.57 mA before. In a scratch deck of bias, V-to-I, ring, prescaler and
output buffer (band 3, vctrl = 0.84 V, tt, schematic, not a bench of the project) their supply current rose
from 2.42 to 3.65 mA, about 2.2 mW more than the 4.76 mW that bench loop measured for the whole PLL on the
previous oscillator. That is near 7 mW against the 14 mW of the specification. The ring's own current is
kept, and the bands at tt moved up by 1 to 3% (bench ring).

## Run time

The estimate runs once a CI run, in bench model at tt, and again in the fault run of
ibase_filter_switch_on_en. Its decks took 733.6 CPU-s in bench model at tt on the CI machine of 8 cores,
with other benches running beside it, and now take 99.8 CPU-s there (commands as in Result). The bench as
a whole fell from 1203 to 543 CPU-s. The figures before are from the decks' file times in that run, whose
process ran at full load. CPU time on this machine depends on what runs beside it, and the same decks took
94 to 151 CPU-s in three runs.

| deck | CPU-s before | CPU-s now |
|---|---|---|
| gate-line steps | 43 | 16.3 |
| charge kicks | 563 | 61.8 |
| frozen-cycle .noise | 29 | 7.8 |
| phase detector and divider edges | 102 | 11.6 |
| pump and filter .noise | 3 | 2.3 |
| **estimate** | **733.6** | **99.8** |

The changes, each checked against the run before:

- The kicks run on four copies on one bias (three kicked, one quiet), seven kicks a copy, 3 1/7 cycles
  apart, 100 time steps a cycle, starting 6 ns after the ring is released. They ran on two copies with a
  bias each, 42 kicks 4 1/14 cycles apart, 200 steps a cycle and 15 ns. The edge two cycles after a kick
  is within a few percent of where the delay settles, so the third cycle of the old gap bought little.
- The frozen-cycle .noise runs at 8 points of the cycle instead of 24, which gives the same 24 phases of
  the curve over the three stages.
- The gate-line steps are 10 µA and 10 ns long (3 ns to settle) instead of 2 µA and 25 ns (6 ns).
- The transient that gives the slews of the timed edges holds no pump and runs 18 ns instead of 48 ns,
  which still holds a ref edge each way and one steady fb edge after the counter's first ones. The pump
  and its bias took about four fifths of the old run. The five slews agree with the old run's within 0.7%.
  The lock pulse (232.8 ps) is now the reset delay that bench model measures. The pulse measured in the
  old transient was 233.4 ps.
- Each switching point is found by a 30 mV sweep and then a 2 mV sweep around it, in place of one 2 mV
  sweep over the middle half of the supply. On the counter's stage the point moved by less than 1 µV.

Ring share at N = 20 with the frozen-cycle .noise of the run before (24 points), from kick runs by hand on
that run's netlist. These ran three at a time beside other work, so their CPU times are rough.

| kicks | copies and bias | gap (cycles) | steps a cycle | start (ns) | sensitivity rms, mean (ps/fC) | ring (ps) | CPU-s |
|---|---|---|---|---|---|---|---|
| 42 | two, a bias each | 4 1/14 | 200 | 15 | 0.584, 0.067 | 2.863 | 563 in the bench |
| 42 | two, a bias each | 4 1/14 | 100 | 15 | 0.590, 0.070 | 2.898 | 325 |
| 42 | two, a bias each | 4 1/14 | 50 | 15 | 0.598, 0.131 | 3.009 | 227 |
| 24 | four, one bias | 3 1/8 | 200 | 15 | 0.584, 0.070 | 2.874 | 215 |
| 24 | four, one bias | 3 1/8 | 100 | 8 | 0.585, 0.071 | 2.883 | 76 |
| 21 | four, one bias | 3 1/7 | 100 | 6 | 0.581, 0.068 | 2.847 | 65 |
| 21 | four, one bias | 3 1/7 | 80 | 6 | 0.579, 0.068 | 2.829 | 56 |

At 50 steps a cycle the mean of the sensitivity doubles, which would inflate the flicker that it
upconverts, so we keep 100. Taken from the same run, every third of the 24 frozen points gives a ring
share of 2.858 to 2.873 ps, every second 2.841 to 2.886 ps and every fourth 2.779 to 2.833 ps.

Gate-line sensitivities at the same lock point (sensitivity deck by hand, start 8 ns unless noted):

| step | segment, settling (ns) | df/dvbp (GHz/V) | df/dvbn (GHz/V) | Kvco (GHz/V) | Kvco predicted over direct |
|---|---|---|---|---|---|
| 2 µA, start 15 ns (before) | 25, 6 | −0.664 | 5.906 | 0.642 | 1.044 |
| 2 µA | 12, 4 | −1.008 | 5.371 | 0.650 | 1.037 |
| 5 µA | 12, 4 | −1.099 | 5.076 | 0.651 | 1.012 |
| 10 µA, start 15 ns | 25, 6 | −1.066 | 5.091 | 0.654 | 0.995 |
| 10 µA | 12, 4 | −1.029 | 5.126 | 0.649 | 1.000 |
| 10 µA, start 6 ns (now, in the bench) | 10, 3 | −1.041 | 5.131 | 0.650 | 1.001 |
| 20 µA | 12, 4 | −1.094 | 4.998 | 0.643 | 0.992 |

A 2 µA step into vbn moves it by only 0.2 mV, while the means of vbp and vbn over two cycles scatter by
0.01 to 0.05 mV, and solving for both lines at once amplifies that. The 2 µA figures therefore move with
the window. From 5 to 20 µA they agree within about ±4%, and the steps stay small (at 10 µA vbn moves by
1.0 mV, and vbp by 3.4 mV).

## Limits of the estimate

- The ring's noise is taken at one lock point (the one bench model hands over) and shaped by the loop of
  every divide. The ring runs at a different band and vctrl at the other divides.
- The pump's noise is simulated at trim 8.
- The gate-line sensitivities from steps of 5 to 20 µA scatter by about ±4%, and the V-to-I's share with
  them.
- Bias noise reaches both the ring and the pump. The two paths are added as if uncorrelated.
- Holding the stage nodes freezes the starving devices' source nodes at their DC value. Noise that a
  starving device stores on that node while its inverter is off is not counted.
- Flicker of a device is taken to reach its node with one sign over the whole cycle.
- The flip-flops of the phase detector and the counter and the prescaler's stages are not in the edge noise.
- The reference's own phase noise is not included, only its 200 Ω source resistance.
- CI runs the estimate at tt alone. `make jitter-corners` runs it at ss_hot and ff_cold outside CI.
