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

The figures below are from bench model at tt (`signoff sim signoff/strake.toml model --corner tt`). They are
model figures, built on the schematic with estimated wire loads and on the model's linear loops after trim.
Bench model hands over the lock point of N = 20 (band 2, vctrl = 0.797 V), and the worst divide is N = 18.

| source | share at N = 18 (ps rms) |
|---|---|
| ring | 9.47 |
| V-to-I | 33.86 |
| bias | 17.02 |
| pump | 0.98 |
| filter resistor | 1.45 |
| reference path | 0.015 |
| divider path | 0.016 |
| **total** | **39.1** |

The total is 38.4 ps at N = 16 and 37.9 ps at N = 20. The specification's limit is 12 ps (9 ps stretch), so
the row is missed by more than three times.

| figure at the lock point | value |
|---|---|
| ring frequency | 1.0016 GHz |
| Kvco, from a 10 mV step of vctrl | 0.545 GHz/V |
| df/dvbp, df/dvbn | −0.944, 4.32 GHz/V |
| Kvco from the gate-line sensitivities, over the direct step | 1.015 |
| sensitivity rms, mean | 1.136, 0.218 ps/fC |
| lock pulse (both pump currents on) | 261 ps |
| ring's white noise alone, through the loop | 3.7 ps |
| CPU time of the estimate | 119 s |

![Estimated phase noise at tt](phase_noise_tt.png)

## Second method

`make jitter-check` runs tools/jitter_check.py at tt outside CI, on the kit's library in plain ngspice. It
repeats the sensitivity and the frozen-cycle .noise at the lock point of N = 20 (band 2, vctrl = 0.795 V),
then puts seeded trrandom currents on the three stage nodes of a free-running ring for 500 cycles. Each
current is white at the cycle mean of the ring's own white current density into that node, as .noise gives
it, and each value is held for 1/17 of a cycle (the prediction weights each harmonic of the sensitivity by
the hold's sinc²). A quiet copy in the same run gives the reference edges. The predicted period jitter is
362 fs, far above the solver's own edge noise of about 10 fs, and each held value carries well under 0.1 fC.

Two figures are compared with the prediction. The period jitter tests the whole chain from noise density
to jitter. The edge-by-edge figure records the injected currents and integrates them through the
sensitivity, so it tests the sensitivity itself without the statistics of a finite run.

| figure (make jitter-check, tt, schematic) | seed 11 | seed 12 |
|---|---|---|
| predicted period jitter | 362 fs | 362 fs |
| simulated, delay change over one cycle | 346 fs | 342 fs |
| simulated, growth of the delay variance over 1 to 8 cycles | 322 fs | 356 fs |
| rms of the delay change per cycle, simulated over predicted from the injected currents | 0.972 | 0.980 |
| correlation of the two | 0.924 | 0.921 |

The simulated period jitter is 4 to 6% below the prediction, and the edge-by-edge rms 2 to 3% below. With
500 cycles the period jitter of one run is known to about 4% (8% in variance). An earlier run of the same
seeds at 0.076 of this noise power gave the same ratios to within 0.3%, so the response is linear. The
estimate itself weights the white noise by where in the cycle it occurs, which gives 383 fs. The check took
571 s of CPU. It does not cover flicker, the gate lines, the pump, the filter or the loop's shaping.

## What dominates and what would fix it

Flicker noise of the NMOS devices at l=0.3 dominates. The V-to-I's vbn mirror diode (xdioden, w=6 l=0.3)
gives 132 Hz/√Hz of frequency noise at 1 MHz, five times any other device, because its noise reaches all
three NMOS starving devices at once and the ring is 4.6 times more sensitive to vbn than to vbp. The ring's
own share comes from its NMOS starving devices (xns1 to xns3, w=24 l=0.3, 5.2 ps each). Their flicker is
upconverted because the sensitivity has a mean of 0.22 ps/fC, and the falling edge they set is the more
sensitive one. The minimum-length inverters are minor (xni 1.4 ps each, xpi about 0.4 ps). The bias's
share comes from its core (xmp2, xmn1) and the base-current reference unit (xmn_ibase), whose noise passes
the 92 kHz filter and the 14 base units of the V-to-I.

We estimated a few changes on copies of the netlist under build/, without touching analog/. Each run searched
the band again at vmid, set vctrl for 1.0 GHz, and used a loop at trim 8 with the Kvco measured there, at
N = 20 only. Figures are in ps rms.

| change, each row adding to the one above | band | ring | V-to-I | bias | total |
|---|---|---|---|---|---|
| as drawn | 2 | 9.4 | 33.0 | 16.4 | 38.0 |
| vbn diode w=20 l=1, NMOS starving devices w=80 l=1 (same W/L) | 6 | 6.1 | 16.8 | 15.9 | 24.0 |
| base-current filter resistor four times longer (corner near 23 kHz) | 6 | 6.1 | 16.8 | 4.9 | 18.6 |
| base units, their reference unit and the cascode copy w=12 l=3, PMOS gate-line mirrors w=48 l=1.5 | 7 | 5.8 | 14.4 | 2.0 | 15.7 |

- Longer NMOS devices make the ring faster at the same current, so the band for 1.0 GHz moved from 2 to 6
  and then 7. They also made the sensitivity symmetric (mean −0.01 ps/fC), which cuts the upconversion of
  the ring's own flicker.
- A further step to a vbn diode of w=40 l=2 and starving devices of w=160 l=2 left band 7 at 1.33 GHz at
  0.25 V, so 1.0 GHz was out of reach, and that run was dropped.
- In the last row the vbn diode still gives 48 Hz/√Hz at 1 MHz, the PMOS diode 15, the PMOS copy 11 and each
  of the 14 base units 9.
- A filter corner near 23 kHz settles in about 7 µs once fast is released, which the bias wait and lock time
  budget must allow for.

So the estimate says that 12 ps needs every mirror device that feeds the starving gates at several times its
present area at the same W/L (the vbn diode first), a lower base-current filter corner, and a band plan
reworked so that 1.0 GHz stays inside a band with the faster ring. The stretch of 9 ps needs more, for
example a smaller share of the ring's current from the noisy mirrors.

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
