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
  One copy gets 48 charge kicks of 3 fC (10 ps wide), 16 phases on each stage node and three cycles apart.
  The later edges of the kicked copy are compared with the quiet copy, so the solver's own error cancels.
  The kicks of all three stages are placed on one curve, the delay per charge against the phase after the
  stage's own rising edge.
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

Bench model at tt, schematic with estimated wire loads, estimate from the model's linear loops.

| source | share at the worst N (ps rms) |
|---|---|
| ring | RING |
| V-to-I | VTOI |
| bias | BIAS |
| pump | PUMP |
| filter resistor | FILTER |
| reference path | REFERENCE |
| divider path | DIVIDER |
| **total** | **TOTAL** |

The limit is 12 ps (9 ps stretch), so the row is missed. FIGURES

## Second method

`make jitter-check` runs tools/jitter_check.py at tt outside CI, on the kit's library in plain ngspice. It
repeats the sensitivity and the frozen-cycle .noise at the lock point of N = 20 (band 2, vctrl = 0.795 V),
then puts seeded trrandom currents on the three stage nodes of a free-running ring. Each current is white,
sized from the cycle mean of the ring's own white current density into that node. A quiet copy in the same
run gives the reference edges, and the period jitter is the growth per cycle of the variance of the noisy
copy's delay. The injected level is scaled up until the period jitter is about 100 fs, far above the
solver's own edge noise, and the run is repeated at a quarter of that level.

CHECK

## What dominates and what would fix it

WHATIF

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
