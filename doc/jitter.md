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

- **Ring sensitivity.** One transient holds two copies of bias, V-to-I, ring, prescaler and output buffer.
  One copy gets 42 charge kicks of 3 fC (10 ps wide), 14 phases on each stage node and four cycles apart.
  The edges of the kicked copy from 2.8 cycles after each kick on are compared with the quiet copy, so the
  solver's own error cancels. The first edges after a kick sit up to 7% further out than where the delay
  settles. The kicks of all three stages are placed on one curve, the delay per charge against the phase
  after the stage's own rising edge.
- **Ring noise.** The three stage nodes are held by sources at 24 points of one cycle, and .noise gives
  each device's current into each held node. White noise adds over the cycle as the mean of (sensitivity²
  × density). Flicker is slow, so it adds through the cycle mean of (sensitivity × noise amplitude), which
  is how it is upconverted.
- **V-to-I and bias.** A small current drawn from vbp and then pushed into vbn gives the frequency's
  sensitivity to each starving gate line. A sensor source of the form a·v(vbp) + b·v(vbn) then reads the
  .noise of both lines directly as frequency noise, with their correlation kept.
- **Pump.** .noise of the pump with up and down both on at the lock vctrl, as current into vctrl. The
  current flows only for the lock pulse, so the white part is weighted by the duty (lock pulse over the
  reference period) and the flicker part by the duty squared.
- **Filter.** .noise of the loop filter, read as an equivalent current into vctrl. Pump and filter reach
  the output through |Z(f)|·Kvco/(f0·2πf) and the loop's high-pass 1/(1 + G).
- **Reference and divider.** Each static inverter that times an edge at the phase detector (its two input
  inverters on each side, and the counter's output driver) is held at its switching point. Its
  input-referred noise over the input slew of the transistor edge gives a white variance per edge, spread
  over 0 to 25 MHz, and a flicker density. Both are low-passed by G/(1 + G).

The ring, V-to-I and bias go through 1/(1 + G). The loop G is strake.model.LinearLoop of each divide, with
the sampling delay.

## Result

Since the ring was drawn, every estimate runs on its extracted layout. In the whole sign-off of commit 6cf8035
(`make check` in .ci/run on a clean clone), bench model at tt hands over N = 20, band 2 (vctrl = 0.805 V) and
gives 6.24 ps at N = 20, 6.09 ps at N = 16 and 6.13 ps at N = 18. These are model figures, built on the ring
extracted and the other blocks schematic.

| source | share at N = 20 (ps rms), ring extracted |
|---|---|
| ring | 2.86 |
| V-to-I | 5.05 |
| bias | 1.30 |
| pump | 1.01 |
| filter resistor | 1.61 |
| reference path | 0.015 |
| divider path | 0.017 |
| **total** | **6.24** |

The ring's rms sensitivity fell from 0.733 to 0.584 ps/fC, because each stage node now carries about 60 fF
of wiring. The V-to-I's share rose a little, because the ring's starving devices are now 2.5 and 1.25 times
the V-to-I's mirror diodes. The plot below is drawn from that run.

The figures below are from the schematic before the ring was drawn, from bench model at tt (`signoff sim
signoff/strake.toml model --corner tt`), on the low-noise oscillator described below. They are model figures, built on the schematic with estimated wire loads
and on the model's linear loops after trim. Bench model hands over the lock point of the loop with the least
bandwidth (N = 20, band 3, vctrl = 0.838 V), and the worst divide is N = 20. The trim table in that run was
still the one fitted to the previous oscillator, and it gave bandwidths of 1.99 to 2.05 MHz at tt.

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

## Limits of the estimate

- The ring's noise is taken at one lock point (the one bench model hands over) and shaped by the loop of
  every divide. The ring runs at a different band and vctrl at the other divides.
- The pump's noise is simulated at trim 8.
- Bias noise reaches both the ring and the pump. The two paths are added as if uncorrelated.
- Holding the stage nodes freezes the starving devices' source nodes at their DC value. Noise that a
  starving device stores on that node while its inverter is off is not counted.
- Flicker of a device is taken to reach its node with one sign over the whole cycle.
- The flip-flops of the phase detector and the counter and the prescaler's stages are not in the edge noise.
- The reference's own phase noise is not included, only its 200 Ω source resistance.
