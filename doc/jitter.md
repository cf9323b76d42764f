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

The figures below are from bench model at tt (`signoff sim signoff/strake.toml model --corner tt`), on the
oscillator flattened over temperature. They are model figures, built on the schematic with estimated wire
loads and on the model's linear loops after trim. Bench model hands over the lock point of the loop with the
least bandwidth (N = 16, band 6, vctrl = 0.922 V), and the worst divide is N = 16.

| source | share at N = 16 (ps rms) |
|---|---|
| ring | 6.71 |
| V-to-I | 23.58 |
| bias | 8.16 |
| pump | 1.03 |
| filter resistor | 1.65 |
| reference path | 0.015 |
| divider path | 0.017 |
| **total** | **25.9** |

The total is 25.7 ps at N = 18 and 25.9 ps at N = 20. The specification's limit is 12 ps (9 ps stretch), so
the row is missed by more than twice. The first oscillator gave 39.1 ps in the same bench.

| figure at the lock point | value |
|---|---|
| ring frequency | 0.798 GHz |
| Kvco, from a 10 mV step of vctrl | 0.529 GHz/V |
| df/dvbp, df/dvbn | −1.086, 3.79 GHz/V |
| Kvco from the gate-line sensitivities, over the direct step | 1.005 |
| sensitivity rms, mean | 0.668, 0.071 ps/fC |
| lock pulse (both pump currents on) | 231 ps |
| ring's white noise alone, through the loop | 3.0 ps |
| CPU time of the estimate | 140 s |

![Estimated phase noise at tt](phase_noise_tt.png)

## Second method

`make jitter-check` runs tools/jitter_check.py at tt outside CI, on the kit's library in plain ngspice. It
repeats the sensitivity and the frozen-cycle .noise at the lock point of N = 20 (band 3, vctrl = 0.872 V),
then puts seeded trrandom currents on the three stage nodes of a free-running ring for 500 cycles. Each
current is white at the cycle mean of the ring's own white current density into that node, as .noise gives
it (1.26e-22 A²/Hz), and each value is held for 1/17 of a cycle (the prediction weights each harmonic of the
sensitivity by the hold's sinc²). A quiet copy in the same run gives the reference edges. The predicted
period jitter is 321 fs, far above the solver's own edge noise of about 10 fs, and each held value carries
about 0.06 fC, far below the 3 fC kicks.

Two figures are compared with the prediction. The period jitter tests the whole chain from noise density
to jitter. The edge-by-edge figure records the injected currents and integrates them through the
sensitivity, so it tests the sensitivity itself without the statistics of a finite run.

| figure (make jitter-check, tt, schematic) | seed 11 | seed 12 |
|---|---|---|
| predicted period jitter | 321 fs | 321 fs |
| simulated, delay change over one cycle | 330 fs | 307 fs |
| simulated, growth of the delay variance over 1 to 8 cycles | 356 fs | 346 fs |
| rms of the delay change per cycle, simulated over predicted from the injected currents | 0.990 | 0.965 |
| correlation of the two | 0.931 | 0.936 |

The edge-by-edge rms agrees within 1 to 4%. The period jitter of one run of 500 cycles is known to about 4%
(over one cycle) and 8% (over 1 to 8 cycles), and the simulated figures lie within 11% of the prediction.
On the first oscillator the same check at 0.076 of the noise power gave ratios within 0.3% of those at full
power, so the response is linear. The estimate itself weights the white noise by where in the cycle it
occurs, which gives 353 fs here. The check took 793 s of CPU. It does not cover flicker, the gate lines, the
pump, the filter or the loop's shaping.

## What dominates and what would fix it

Flicker noise of NMOS devices at l=0.3 dominates. The V-to-I's vbn mirror diode (xdioden, w=12 l=0.3) gives
82 Hz/√Hz of frequency noise at 1 MHz, five times any other device, because its noise reaches all three
NMOS starving devices at once and the ring is 3.5 times more sensitive to vbn than to vbp. Next come the
PMOS mirror diode and copy of the V-to-I (xdiodep 17, xcopyp 13 Hz/√Hz), the bias's base-current
reference unit (xmn_ibase, 12.5 Hz/√Hz) and each of the V-to-I's 14 base units (8 Hz/√Hz). The ring's own
share comes from its NMOS starving devices (xns1 to xns3, w=48 l=0.3, 3.8 ps each). The inverters, now
lvt, are minor, and the PMOS starving devices give 0.7 ps each.

We estimated a few changes on copies of the netlist under build/, without touching analog/. Each run searched
the band again at vmid, set vctrl for 1.0 GHz, and used a loop at trim 8 with the Kvco measured there, at
N = 20 only. Figures are in ps rms.

| change, each row adding to the one above | band | ring | V-to-I | bias | total |
|---|---|---|---|---|---|
| as drawn | 3 | 6.8 | 23.6 | 7.8 | 25.9 |
| vbn diode w=40 l=1, NMOS starving devices w=160 l=1 (same W/L) | 7 | 7.5 | 11.0 | 9.0 | 16.1 |
| base-current filter resistor four times longer (corner near 23 kHz) | 7 | 7.6 | 10.8 | 2.8 | 13.6 |

- Longer NMOS devices make the ring faster at the same current, so the band for 1.0 GHz moved from 3 to 7,
  the slowest band, at vctrl = 0.73 V. A further step (the base units, their reference unit and the cascode
  copy at w=12 l=3, and the PMOS gate-line mirrors at w=96 l=1.5) left no band that reaches 1.0 GHz, and
  that run was dropped.
- In the last row the PMOS diode gives 17.5 Hz/√Hz at 1 MHz, the vbn diode 10.7 and each base unit 9.3
  (35 for the 14 together). At three times their width and length these would bring the V-to-I's share near
  5 ps and the total near 10 ps. That figure is scaled from the last run, not simulated.
- A filter corner near 23 kHz settles in about 7 µs once fast is released, which the bias wait and the lock
  time budget must allow for.

So the estimate says that 12 ps needs every mirror device that feeds the starving gates at several times its
present area at the same W/L (the vbn diode first), a lower base-current filter corner, and a band plan that
keeps 1.0 GHz inside a band with the faster ring. The stretch of 9 ps needs more, for example a smaller share
of the ring's current from the noisy mirrors.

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
