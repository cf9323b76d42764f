{{generated}}
# Strake datasheet

Strake is a 1.0 GHz integer-N charge-pump PLL for SKY130. It multiplies a 50 MHz reference by 16, 18 or 20
(0.8, 0.9 or 1.0 GHz) and runs from 1.8 V ±5% over −40 to 125 °C. The IP is an analog macro of transistor
circuits (the `pll` subcircuit of analog/pll.spice, with the ring oscillator drawn), a controller in
synthesisable SystemVerilog (strake_ctrl) clocked by the reference, and a Python loop model (strake/model.py)
whose parameters are fitted to the circuits at each corner.

The charge pump is a cascoded current-mirror pump with current steering into a dummy node held at vctrl, and a
replica branch that matches up to down at the present vctrl. The oscillator is a three-stage current-starved
ring with a 3-bit MIM bank on each stage, so it has eight overlapping bands. The ring, its V-to-I and the
prescaler run from vdd_osc, about 1.43 V from a shunt regulator of their own. After reset the controller starts
the bias, searches the band with the loop held, loads a 4-bit pump trim for the band and N from a table, and
then watches lock.

```
 ref ──►┌─────┐ up/dn ┌────────┐ vctrl ┌─────┐  ┌──────┐ vbp,vbn ┌────────────────┐  ┌────────┐
        │ pfd ├──────►│ cpump  ├───┬──►│ lpf │  │ vtoi ├────────►│ ring, 3 stages ├─►│ outbuf ├─► clk_out
 fb ───►└─────┘       │replica │   └───┴─────┴─►│      │         │ 3-bit MIM bank │  └────────┘   150 fF
  ▲                   │ dummy  │◄─ trim[3:0]    └──▲───┘         └───────┬────────┘
  │                   └──▲─────┘◄─ hold          ibase_f                 │ band[2:0]
  │  ┌─────────┐  ┌──────┴──┐                          ┌─────────────┐  │
  └──┤ counter │◄─┤  bias   │◄─ en, fast               │ prescaler/2 │◄─┘
     │ 8/9/10  │◄─┼─────────┼──────────────────────────┤    TSPC     │
     └─────────┘  └─────────┘                          └─────────────┘
        mode[1:0]

 vdd ──► vreg ──► vdd_osc (vtoi, ring, prescaler)    ibase_n ──► vreg ──► ibase_f ──► vtoi
 ref, fb ──► strake_ctrl (RTL) ──► en, fast, hold, band[2:0], trim[3:0], mode[1:0], registers
```

## Operating conditions

| parameter | value |
|---|---|
| reference | 50 MHz |
| divide N | 16, 18 or 20 (mode 0, 1 or 2) |
| output | 0.8, 0.9 or 1.0 GHz into up to 150 fF |
| supply | 1.71 to 1.89 V |
| temperature | −40 to 125 °C |
| control range | vctrl = 0.5 to 1.2 V |

The sign-off corners are tt (1.8 V, 25 °C), ss_hot (ss, 1.71 V, 125 °C), ff_cold (ff, 1.89 V, −40 °C),
ss_cold (ss, 1.71 V, −40 °C) and ff_hot (ff, 1.89 V, 125 °C), with resistors and capacitors high at ss and low
at ff. A row that the specification sets at fewer corners is judged only there.

## Pins

The analog macro is the `pll` subcircuit. Its control inputs are static codes driven by flops of strake_ctrl
in the ref_clk domain.

{{pins}}

The macro's fb pin is the counter's output and must be wired to the controller's fb input, which counts it in
the band search and the lock windows. It carries a 10 fF wire estimate inside the macro, and bench loop loads
it with 5 fF more for the controller's clock pin and its wire.

The near pin is the lock detector's output. It changes about 1 to 2 ns after the later of the reference and
fb edges at the PFD and then holds for the rest of the reference cycle, so it must reach the controller
through a two-flop synchroniser clocked by ref_clk. It is high when that cycle's phase error was within the
window of bench lockdet's window_lead_ps and window_lag_ps, and low after a larger error or a cycle without
fb. It carries a 10 fF wire estimate inside the macro.

The controller's ports:

{{ports}}

Every output of strake_ctrl to the macro comes straight from a flop. The parameter TRIM_FILE gives the path of
the trim table (rtl/trim_table.mem), which is read at elaboration.

## Registers

{{registers}}

Writing MODE with 0, 1 or 2, or writing 1 to restart, starts the sequence again from the bias wait with hold
asserted, band 0, trim 8 and the status cleared. A write made during the bias wait is held until the wait
ends, and the last mode written is the one applied. MODE reads back the mode in use, so a mode written during
the bias wait reads back only once the wait ends. A write in the two ref cycles after rst_n rises is lost,
because the register block is still held by the reset synchroniser.

With override set, band and trim follow MANUAL, and a sequence in the bias wait or in the search goes straight
to tracking with hold released. Clearing the override brings back the automatic codes, which are band 0 and
trim 8 when the search was skipped, so a restart should follow.

## Start-up and calibration

The sequence runs by itself after rst_n rises. Its timing follows from the constants of strake_ctrl, in
reference cycles of 20 ns:

{{sequence}}

- Reset asserts hold with en and fast low, band 0, trim 8 and mode 0. en and fast rise together and fast falls
  after 32 cycles, while the bias filters settle.
- The search sets band[2], band[1] and band[0] in turn. Each step sets its bit, waits with the fb counter
  cleared, counts fb over a 64-cycle window and keeps the bit when the count is 61 or more.
- trim is then loaded from the table at address {mode, band} and hold is released.
- Tracking windows follow every 74 cycles. Lock is asserted once the lock detector has seen the phase error at
  the PFD within its window of 0.39 to 0.44 ns for 64 successive cycles and the last window counted 63 to 65.
  It falls within two reference cycles of a larger error or a cycle slip, and with any window outside 63 to 65.
  Every fall of lock sets the sticky loss-of-lock bit.
- cal_fail is set when 16 tracking windows pass without lock, counted from the release of hold or from the
  last loss of lock. The band is kept and tracking goes on.

A mode written right after reset delays lock by 64 cycles, because the write starts the bias wait again once
the first one ends. Bench model runs the RTL in Icarus against the loop model fitted at each corner, from reset
with the mode written after it for N = 18 and 20. Its lock times (lock_us_nN, µs from rst_n rising) in the
sign-off run are:

{{lock_times}}

## Results

Every figure below comes from one sign-off run. The source column says whether a figure comes from the model,
the schematic or the extracted layout, and the bench column names the bench that printed it.
"schematic" is an ngspice simulation of the SPICE netlists with estimated wire loads, and "ring extracted, the
rest schematic" is the same with the ring's extracted layout in its place. "model fitted to ..." is the
edge-by-edge loop model of strake/model.py, fitted at that corner to those netlists. Random jitter is an
estimate from simulated sensitivities and device noise, never read off a transient. A row that no bench
measured is written "no figure", and a missed row is written in bold with "missed".

{{results}}

## Power and area

Power by block is read from bench loop's log at tt in the same run (power_BLOCK_mw, beside the whole macro's
power_mw), with the transistor loop in lock and the output buffer driving 150 fF.

{{power}}

{{area}}

## Tuning curves

![Tuning curves of the eight bands](tuning_curves.png)

The curves are drawn by tools/plot_tuning.py (`make tuning`, outside CI). It runs bench ring through `signoff
sim` on signoff/ring.toml at each corner, then sweeps every band at eight control voltages from 0.5 to 1.2 V
with the same stepped oscillator decks, in signoff's corner files and on the extracted ring with the bias,
V-to-I, prescaler and output buffer as schematics. The sweep's ends must match bench ring's band ends of that
run. The two outer corners are the slowest and the fastest ring by band_high (band 0 at 1.2 V) in the sign-off
run, because the top of band 0 is what a slow ring must still reach. Run: {{tuning_run}}.

## Lock transient

![Lock transient at tt, transistor loop and model](lock_typical.png)

Drawn by tools/plot_lock.py from bench loop's run folder at tt in the sign-off run, {{run}}. It shows the
transistor loop (ring extracted, the rest schematic, N = 20) and the fitted model on the same 2 ns phase step.

## Phase noise

![Phase noise by source at tt](phase_noise_tt.png)

Drawn by tools/plot_phase_noise.py from bench model's phase_noise.json at tt of the sign-off run above. It is
the model's estimate from the ring's impulse sensitivity and device .noise shaped by the linear loop.

## Ring layout

![Layout of the ring](ring_layout.png)

Drawn by tools/plot_layout.py from build/layout/ring.gds, the layout that the sign-off run above extracted.

## Using the model

strake/model.py is the loop model that ships with the IP. `Params` holds one corner's fitted blocks (a tuning
curve for each band, up and down current for each trim code, PFD reset delay, filter values and the pump's
rails), and tests/cases/model_params_CORNER.json holds them for each corner. `LinearLoop` gives the open-loop
gain with the half-period sampling delay, its phase margin and the closed-loop −3 dB bandwidth. `Loop` runs
the loop edge by edge between PFD, divider and control events, and returns the fb edges. rtl/trim_table.mem is
the trim table of the RTL, and `read_trim_table` reads it for the model.

```python
{{model_example}}
```

Run from the repository's root with `PYTHONPATH=.`, it prints the lines below. They come from the committed
parameter file, which tools/export_model_params.py wrote from a run of bench model at tt, and not from the
sign-off run above.

```
{{model_output}}
```

## Known limitations

- Only the ring is drawn. The other blocks are schematics with estimated wire loads, and so is the wiring
  between blocks.
- CI runs the whole transistor loop at tt and N = 20 only. At the other corners bench loop runs a settling run
  with a behavioural ring and dividers beside ten cycles of the transistor loop, and the model covers N = 16,
  18 and 20. N = 16 at ff_cold was run once on transistors outside CI (doc/loop_runs.md).
- The controller's layout is timed at the kit's slow and fast Liberty corners only (1.60 V at 100 °C and
  1.95 V at −40 °C).
- At some crossings beyond the five corners the PFD's complementary outputs cross up to 7.8 ps apart, past
  the project's own 5 ps rows (doc/crossings.md).

This datasheet is generated by tools/datasheet.py (`make datasheet`) from doc/datasheet.template.md, the
sources named above and the sign-off run of commit {{commit}}.
