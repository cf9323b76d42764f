# Strake

Strake is a 1.0 GHz integer-N charge-pump PLL for SKY130 that clocks a serializer. It multiplies a 50 MHz
reference by 16, 18 or 20 and runs from 1.8 V ±5% over −40 to 125 °C. Its charge pump is a cascoded
current-mirror pump with matched up and down branches, current steering into a dummy node held at vctrl by a
buffer, and a replica branch whose amplifier matches up to down at the present vctrl. A 4-bit trim of the pump
current holds bandwidth and damping as the oscillator's gain moves with band, N and corner.

```
 ref ──►┌─────┐ up/dn ┌────────┐ vctrl ┌─────┐  ┌──────┐ vbp,vbn ┌────────────────┐  ┌────────┐
        │ pfd ├──────►│ cpump  ├───┬──►│ lpf │  │ vtoi ├────────►│ ring, 3 stages ├─►│ outbuf ├─► clk_out
 fb ───►└─────┘       │replica │   └───┴─────┴─►│      │         │ 3-bit MIM bank │  └────────┘   150 fF
  ▲                   │ dummy  │◄─ trim[3:0]    └──▲───┘         └───────┬────────┘
  │                   └──▲─────┘◄─ hold          ibase_n                 │ band[2:0]
  │  ┌─────────┐  ┌──────┴──┐                          ┌─────────────┐  │
  └──┤ counter │◄─┤  bias   │                          │ prescaler/2 │◄─┘
     │ 8/9/10  │◄─┼─────────┼──────────────────────────┤    TSPC     │
     └─────────┘  └─────────┘                          └─────────────┘
```

## Results

Every figure below comes from a schematic simulation in ngspice, with wire loads estimated in analog/pll.spice.
None comes from the model or from an extracted layout yet, because neither exists. The loop rows are from
bench loop and the band rows from bench ring. Both were run through `signoff sim` at the three corners, and
again by the whole `signoff run` of .ci/run on a fresh clone, which gave the same figures. The corners are
tt (1.8 V, 25 °C), ss_hot (ss, 1.71 V, 125 °C, high R and C) and ff_cold (ff, 1.89 V, −40 °C, low R and C).

| row | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| transistor loop locks from a 2 ns phase error | locked = 1 | 1 | 1 | 1 | bench loop, schematic |
| static phase error, trim 8 | ≤ 100 ps at ss_hot | 6.3 | 28.8 | 5.5 | bench loop, schematic |
| power, buffer into 150 fF | ≤ 14 mW at tt | 3.37 | 3.31 | 3.81 | bench loop, schematic |
| lowest frequency of band 7 | ≤ 0.75 GHz | 0.574 | 0.565 | 0.634 | bench ring, schematic |
| highest frequency of band 0 | ≥ 1.05 GHz | 1.502 | 1.410 | 1.744 | bench ring, schematic |
| least adjacent band overlap | ≥ 10 % | 62.9 | 40.0 | 73.5 | bench ring, schematic |
| loop bandwidth, phase margin, lock time, jitter, spur, model agreement | see the specification | open | open | open | model and benches not built |

Bench loop also prints the step response of the same run. After the 2 ns step the phase error settles within
100 ps in 1.32 µs at tt (1.33 µs at ss_hot, 1.12 µs at ff_cold) and overshoots by 38% (31%, 30%). The chosen
band is 2 at tt and ss_hot and 4 at ff_cold, and vctrl in lock is 0.795, 0.857 and 0.869 V. The rows that are
not met yet, and the parts not built yet, are listed in signoff/pending with their reasons.

![Lock transient at tt](doc/lock_typical.png)

## Blocks

Each leaf block is one hand-written SPICE subcircuit in analog/, on the PDK's devices, with junction areas and
the reason for each size beside the device. analog/pll.spice is the top netlist with estimated wire loads.

| cell | ports | contents |
|---|---|---|
| bias | vdd vss en fast ilsb_p ibase_n vcasp vcasn vmid | beta multiplier with start-up, I_LSB = 1.5 µA and I_BASE = 10 µA references, cascode gates, vmid divider, output filters below 150 kHz with a bypass while fast is asserted |
| pfd | vdd vss ref fb up upb dn dnb | tristate PFD of static resettable flip-flops, reset loop of about 270 ps, matched complementary outputs |
| cpump | vdd vss up upb dn dnb trim3 trim2 trim1 trim0 hold vmid ilsb_p vcasp vcasn vctrl | cascoded steering pump, Icp = I_LSB·(8 + trim), dummy-node buffer, replica amplifier, vmid buffer for hold |
| lpf | vctrl vss | 11 kΩ high-resistance poly in series with 60 pF of MIM, 2.4 pF across |
| vtoi | vdd vss vctrl ibase_n vbp vbn | 14 base units plus a degenerated V-to-I, cascode clamp near 1.2 V, starving-gate mirrors |
| ring | vdd vss vbp vbn band2 band1 band0 out | three current-starved stages with a 1-2-4 MIM bank each, tap inverter |
| prescaler | vdd vss clk out | TSPC divide-by-2 |
| counter | vdd vss clk mode1 mode0 out | TSPC Johnson counter of 8, 9 or 10 (mode 00, 01, 10), self-correcting from every state |
| outbuf | vdd vss in out | four-stage tapered buffer into 150 fF, non-inverting |

Bus bits are listed MSB first. The control range is vctrl = 0.5 to 1.2 V, band 0 is the fastest and trim 8 is
the reset code.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the repository's root:

```
make sim      # transistor loop at typical, and doc/lock_typical.png from its run
make check    # unit tests, then signoff run signoff/strake.toml
```

Both install the Python packages of requirements.txt first. The flow needs ngspice (45), the SKY130 PDK under
`$PDK_ROOT` and the machine's sign-off command `signoff`, which judges every row of the specification. Only a
run whose last line is `SIGNOFF PASS` is signed off. Until every row is met the verdict is `SIGNOFF OPEN`, and
signoff/pending lists each open row and each part not built yet, with its reason. CI runs `.ci/run`, which
installs what it uses, runs `make check` and prints that list and the time of each bench.

doc/lock_typical.png is generated by tools/plot_lock.py from the loop bench's run folder (`make sim`).

## Benches

| bench | what it runs | figures |
|---|---|---|
| loop | band search at vmid as the controller does it, preset vctrl, then the whole transistor PLL at N = 20 from a 2 ns reference phase error | locked, spe_ps, power_mw, settling_ns, overshoot_pct |
| ring | bias, V-to-I and ring with the prescaler and output buffer as load, every band at 0.5 and 1.2 V | low_ghz, high_ghz, overlap_pct |
| divider_speed | prescaler and counter at the corner's speed bound, each mode | ratio, divides_ok |
| counter_states | counter started from every unused state of every mode | all_recover_ok |
| bias_startup_fast, bias_startup_slow | bias on a 10 ns and a 20 µs supply ramp | started, ibase_settle_ns |
| cpump_hold | vctrl parked at vmid from 0 V while hold is asserted | vctrl_settle_ns, vctrl_err_mv |
| bias_dc, bias_filter | bias over supply, with en low, and its filter corners | vmid_err_mv, idd_off_na, fc_max_khz |
| cpump_dc, cpump_pulse | pump currents over the control range, and net charge of equal up and down pulses | up_var_pct, dn_var_pct, pulse_offset_abs_ps |
| pfd_transfer | up and down widths against the input offset | diff_ps_p20, up_skew_ps_0, dn_skew_ps_0 |
| outbuf | output buffer into 150 fF at 1.0 and 1.05 GHz | rise_ps_1g05, fall_ps_1g05, duty_pct_1g05 |

Besides the specification's rows, signoff/strake.toml holds the project's own rows on these benches: the
design review's cases (divider at speed, counter recovery, bias start-up and settling, vctrl parked by the hold
buffer) and the architecture's block requirements (filter corner, pump flatness within 5%, systematic pump
offset within the 15 ps budget, PFD dead zone and output skew, output edges and duty cycle). The block benches
of the pump feed it from ideal currents into copies of the bias's reference devices, so they judge the pump
alone.

The lock criterion of bench loop is strict and stated in strake/measure.py: over the last 10 reference cycles
every fb − ref offset is within ±200 ps, the offsets spread by at most 50 ps, and the mean fb period is within
0.1% of the reference period.

## Known limitations

- The band is chosen once, at the temperature of the search. The ring's base current follows the beta
  multiplier, which rises with temperature, so a part searched at −40 °C cannot reach 1.0 GHz at 125 °C and
  the reverse (R-11 of the design review). The oscillator simulation behind this and one attempt at a fix are
  in doc/failures.md.
- The controller, the loop model, the drawn ring and the four planted faults are not built yet. Until the
  controller exists, bench loop sets the band as the controller's search would, from the simulated ring, and
  starts from trim 8 with vctrl preset near lock.

## Documents

- doc/design_review.rst: the review of the plan, with the test or run that covers each case.
- doc/controller.md: the rules that the controller must keep.
- doc/failures.md: each design failure met, with its cause and fix.
