# Design failures

Each note gives a failure as it was met, its cause and the fix. Every figure is from a schematic simulation
of the block named, at the corner named, except in the section on the drawn ring, whose figures are from the
extracted layout.

## Bias

- The first start-up, a diode from the PMOS gate line to the NMOS gate line, switched off before the PMOS
  mirror turned on, so the core took about 700 ns to start. A kick node that is high only in the zero-current
  state now pulls the PMOS gate down, and the core starts in about 50 ns.
- The first output filters (4 to 8 pF) were slew-limited by the 1.5 to 10 uA reference currents and took
  microseconds to charge from the rails. Capacitors of 0.35 to 2 pF with larger resistors keep the corners
  below 150 kHz and settle within the bias wait.
- A PMOS-only bypass switch is off at gate-line voltages of 0.5 to 0.6 V, because the PMOS threshold is near
  0.95 V. The bypasses are transmission gates.
- A start-up deck whose settling measure used `.meas ... when` aborted the run when no crossing was found.
  The settling time is computed with vector operations instead.

- Attempt 2's Vgs/R core first had a start-up pull-down of w=1 l=0.5 on the PMOS gate line. At ss and
  -40 C the DC solution held core_p down at core_a (0.39 V), with 151 uA through the start-up and kick
  still high, a second stuck state. The pull-down is now w=0.42 l=4, so it only nudges the gate line.
- A 3-finger lvt PMOS copy of a 20-finger diode carried 2.02 uA instead of 1.36 uA. With fingers of
  exactly 1 um the model bin that ngspice picks changes with the finger count (0.51, 0.73 and 1.12 uA/um
  at equal bias for 20, 3 and 4 fingers), and 6 or 7 fingers stop the run. At 2 um fingers the count
  made no difference. Ratioed mirrors are now repeated single devices of one size.
- With en low the bias drew 317 nA at ff_hot (limit 100 nA). The vmid divider's l=0.15 disable switch
  leaked 224 nA at 125 C and the lvt mirror units most of the rest. The switch is now l=0.5 and the lvt
  units sit behind a header switch, which leaves 27 nA.
- I_LSB fell by 19% from -40 to 125 C at ff, because its short off switch leaked into the 4.8 MOhm
  filter resistor and moved the gate line. The off switches are now l=1, and I_LSB is flat within 1%.
  The earlier bias had the same switches, so its 125 C figures carried the same error.
- bias_settle_fast_ramp read 4.1 us at ss_cold with the new core, past the 1.28 us wait. The core was up
  in 50 ns, but the bypass gate across the base-current filter was nearly off at 0.75 V (a standard
  NMOS with its threshold raised by body effect at -40 C, and a PMOS far below its threshold), so the
  line was still 8 mV short when fast fell. lvt NMOS bypass switches on the two mid-rail lines settle it
  in 347 ns.

## Charge pump

- The dummy buffer could source only 20 uA, because a w=30 PMOS copied a w=1 diode and the PDK's models are
  binned by finger width. Multi-finger copies at the diode's finger width fixed it.
- A w=1 l=0.15 up switch dropped 170 mV at ss_hot with vctrl at 1.2 V and pushed the cascode out of
  saturation. The switch was widened.
- The hold buffer's single off output switch leaked 12.8 nA into vctrl at 125 C. The output device's gate is
  now switched too, so two off devices are stacked, and the leakage is 0.28 nA.
- The dummy buffer's offset had a sigma of 12 mV. A larger input pair (w=16 l=2) and longer loads (l=4) fixed it.
- Minimum-length steering switches acted as followers, so their threshold mismatch moved the switched nodes at
  every switching, a random offset sigma of 12.6 to 17.9 ps. lvt up switches at l=0.35 and down switches at
  l=0.3 brought it to 4.9 ps (8 mismatch samples at ss_hot).
- The hold deck started from all nodes at 0 V because of `uic`, so nothing ran. It now uses `.ic` on the filter
  capacitors without `uic`.
- The hold buffer took its tail and output currents from ilsb_p. When the hold deck was changed to start the real
  bias at the start of the bias wait, as the sequencer does, instead of a stand-in bias already running,
  ilsb_p took about 700 ns to slew the pump's 128 um2 of mirror gates with 1.5 uA, and the 60 uA output then
  charged the filter at about 1 V/us. vctrl was still 0.28 V at the end of the wait at tt (bench cpump_hold,
  schematic), and the same with the earlier bias. The buffer now has its own resistor reference, switched by
  hold, and a 225 uA output at tt. vctrl reaches vmid within 62 to 138 ns of enable and ends within 2.4 mV of
  it at all five corners, with at most 7.6 mV of overshoot.
- The first loop-gain sweep of the pump's amplifiers (bench pump_amps) ran from 1 Hz with a 1 GH inductor and a
  1 F capacitor opening the loop. At ff_hot the dummy buffer at 1.2 V read 26 degrees of margin, while a step on
  vctrl in the closed loop settled with no ringing. ngspice orders the AC pivots at the first frequency, and the
  megahertz points from a sweep started at 1 or 10 Hz were off by up to 180 degrees. The sweep now starts at
  1 kHz with 1 MH and 1 mF, and the same case reads 74.5 degrees.
- At the crossing of ss, 1.71 V and -40 C with low-resistance passives the hold buffer had 44.4 degrees of
  margin (bench pump_amps, schematic), and 56.4 with high-resistance passives at ss_cold. Its Miller
  capacitor reaches vctrl through a w=1 transmission gate, which doubles as the zero resistor, and at ss and
  -40 C that gate is barely on at 0.81 V, so the zero fell to a few megahertz and pushed the crossover to
  55 MHz. At w=4 the hold buffer has 76 to 87 degrees at all five corners and that crossing.
- The pump benches fed the pump from ideal 1.5 uA sources into copies of the bias's reference devices, with
  the cascode gates set by ideal amplifiers, and the pulse deck held C1 with a source. They now run on the
  real bias and filter.
- Precharge of the whole filter (design review, R-26). hold parked vctrl alone, and C1 followed it through the
  11 kOhm zero resistor with R C1 near 0.66 us. At the end of the bias wait, 1.29 us from 0 V (bench cpump_hold,
  schematic, commit e836cfe, all five corners through `signoff sim`), C1 stood at 0.723 V against a vmid of
  0.850 V at tt, 0.610 against 0.807 V at ss_hot, 0.826 against 0.893 V at ff_cold, 0.629 against 0.807 V at
  ss_cold and 0.811 against 0.892 V at ff_hot, 67 to 198 mV short, while vctrl was within 0.7 to 2.4 mV. The
  filter now has a switch across the zero resistor that is on while hold is asserted, and row c1_hold_settling
  judges C1 (figure vc1_err_mv).
- The first switch was a standard transmission gate (NMOS w=4, PMOS w=8). At ss_cold both halves are nearly off
  at mid-rail (35 kOhm um for a pair of w=1 at 0.8 V, against 1.1 kOhm um at 0.3 V), so as vctrl neared vmid it
  ran up to 270 mV ahead of C1 and overshot to 1.037 V (15.6 mV of overshoot before). An lvt NMOS of w=12 has
  about 0.6 kOhm at vmid at ss_cold, and the lvt PMOS beside it added little there, so the switch is that NMOS
  alone. In bench cpump_hold vctrl does not rise above vmid during hold, and the filter needs hold but no
  supply pin.
- With C1 on vctrl the whole 62 pF loads the hold buffer. The Miller follower's margin into the filter fell to
  48.7 degrees at tt, 55.1 at ss_hot, 43.7 at ff_cold, 60.7 at ss_cold and 47.6 at ff_hot (bench pump_amps with
  the switch). A switch of w=48 left 34.2 degrees at ff_cold, since the load became a purer capacitor. Four times
  the Miller capacitance (2 pF) gave 56.9 to 69.3 degrees, but the follower then came out of slewing so slowly
  that at ss_cold vctrl and C1 were still 27.4 and 35.6 mV from vmid at the end of the wait. The hold buffer is
  now a current-mirror follower whose dominant pole is the 62 pF: an lvt PMOS pair on a tail of four times its
  resistor reference and NMOS mirrors of ten to one on both sides, the source side through a one-to-one PMOS
  mirror.
- In that follower a standard PMOS mirror let the source side run about 8% short of the sink side, and vctrl
  settled 5.8 to 6.9 mV below vmid at the five corners. The mirror's diode had its drain 0.32 V below the
  output's at tt. With lvt PMOS, which puts that node near vctrl, and l=2 throughout the mirrors, vctrl ends
  0.6 to 2.3 mV from vmid.
- The lvt output PMOS of the follower leaked 65 nA into vctrl at ff_hot with hold low, through the off switch
  above it (bench cpump_dc, idle_net_na 64.9 against -0.55 before, and pump_systematic_offset 54.6 ps). Its
  source is now pulled to vss while hold is low, and the same figures read -0.25 nA and 0.22 ps.
- After these changes (commit 777b88e, schematic, `signoff sim` at all five
  corners for cpump_hold, pump_amps, cpump_dc, cpump_pulse and pfd_transfer, and at ss_hot and ff_hot for spur
  and pump): C1 ends 0.58 to 2.32 mV from vmid and vctrl 0.58 to 2.32 mV, vctrl is within 10 mV of vmid 274
  to 543 ns after enable with no overshoot, and the hold buffer has 90.4 to 104.8 degrees of margin. pm_min_deg
  (74.38 degrees), pump_flat_up, pump_flat_down and the PFD's rows are unchanged. pump_systematic_offset reads
  0.13 to 2.34 ps (0.02 to 2.20 before), pump_lock_offset 5.58 and -3.21 ps at ss_hot and ff_hot (5.70 and
  -2.99), reference_spur -94.54 and -85.95 dBc (-94.48 and -85.94) and phase_error_pump 45.11 ps (45.68).
- With hold low the switch adds 134 pA of junction leakage at 125 C and passes 91 pA with 10 mV across it,
  against 0.9 uA through the zero resistor (operating point of the filter alone, ss_hot and ff_hot). Bench
  model at tt, whose filter and noise decks hold the switch off, read random_jitter 5.898 ps, bandwidth_low
  1.9138 MHz, phase_margin 63.11 degrees and lock_time 10.85 us, against 5.897 ps, 1.9133 MHz, 63.14 degrees
  and 10.85 us in CI's sign-off of commit 274a834. Bench loop at ff_hot, whose settling run and ten transistor
  cycles take the new top netlist, locked, with agreement_settling 0.38% and agreement_overshoot 1.55% (0.02
  and 1.89% in that sign-off). Both through `signoff sim` at commit e5c5286, ring extracted, the rest
  schematic.

## Oscillator

- A standard-threshold PMOS mirror diode (threshold near 1 V) pulled vbp down to 0.2 to 0.6 V and pushed the
  V-to-I into triode, so the ring barely tuned. The mirror diodes and starving devices are lvt.
- Inverters at L=0.3 made the ring inverter-limited, with band 0 at only 0.7 to 0.88 GHz. The inverters are at
  minimum length and only the starving devices are long.
- The first bank units were too large for the stage capacitance, so band 0 ran 2.7 times band 7. Smaller units
  and wider inverters give a ratio of 1.87.
- The first cascode clamp let band 7 at ff_cold run 1.10 times faster at vdd than at 1.2 V. A lower cascode
  gate from wider stack diodes gives 1.075.
- Without `.ic` on the first stage the ring started late and its frequency read 1.6% low. Every deck presets
  the first stage's output.

- The old ring's frequency at a fixed current rose from -40 to 125 C by 21% at ss and by 5% at ff (band
  0, 200 uA per stage mirror, ideal current source). The standard PMOS inverter, with its threshold near
  1 V, sets how far each node must swing. With lvt inverters the change is -5 to -14%, the same at every
  process, and it can be cancelled by the bias and the V-to-I.
- Starving devices at L=1 (PMOS 256/1, NMOS 96/0.6) made band 0 run at 2.4 GHz and tune by only 4% over
  the control range. The starving drains held their nodes as stiff virtual rails and the stages swung
  only 1.06 V. They stay at L=0.5 and 0.3.
- An NMOS inverter at L=0.3 (w=30) cost a quarter of band 0's frequency at equal current. With 18% more
  current and no fixed load, band 0 at ss still reached only 1.18 GHz at 1.2 V against 1.26 needed,
  while band 7 at ff was at 0.71 GHz against 0.75 allowed. It stays at L=0.15.
- The V-to-I's old cascode gate, two stacked diodes, fell with temperature and brought the clamp down to
  about 1.25 V at 125 C, which cut the gain at the top of the control range. The gate is now one base
  unit's current in an xhigh_po resistor (about 1.35 V at every corner).
- The old R_vi (high_po) rose 8.8% from -40 to 125 C, which turned the tuning curve about vmid. R_vi is
  now xhigh_po, which moves by less than 0.4%.

- The ring's frequency crept up after its start, because the bottom plates of the bank capacitors behind open
  switches floated on the switches' junctions and leakage and settled over microseconds. Free-running at tt,
  band 2 and vctrl = 0.88 V, it rose from 1.11215 GHz at 0.5 us to 1.11261 GHz at 2 us (+414 ppm, each
  read over a 20 ns window). This drift was why the loop bench waited 80 locked cycles before
  its step. Every bank bit's plate now has an xhigh_po keeper of about 370 kOhm to its stage node, and the
  same run reads 1.133128 and 1.133127 GHz (-0.3 ppm, tools/ring_drift.py at tt, schematic, 483 s of CPU). An ideal 300 kOhm resistor in its place had made the ring about
  1.2% faster, but the kit's resistor slowed band 0 at ss_hot and 1.2 V from 1.288 to 1.260 GHz, against
  the 1.26 GHz of headroom. The fixed load capacitors were cut from 3 x 3 to 2.75 x 2.75 um, which brings it
  back to 1.289 GHz. A keeper to vss gave the same 1.260 GHz. A long PMOS leaker gated by the band bit
  dropped band 0 to 1.170 GHz, because while it conducts it puts the switch's junction on the stage node.
- The nine keepers make every oscillator deck slower. The kit's xhigh_po is a subcircuit whose body resistor
  is an expression of its own voltages, and one deck of band 0 at 0.5 V at tt took 6.9 s of CPU against
  6.2 s without the keepers and 4.9 s on the previous oscillator (ngspice in the kit's compatibility mode).
  The other part of the rise comes with the V-to-I's and bias's new devices. Merging the V-to-I's wide
  repeated devices into multi-finger devices gave the same currents and saved nothing. Narrow units
  (w=2) cannot be merged, because a 12-finger or 22-finger device falls into another model bin and its
  current moves by 5 to 6%.
- The noise changes (doc/jitter.md) moved the drift over temperature of every band by about -1.5 points and
  kept the spread between bands. From -40 to 125 C at vmid (oscillator deck, schematic) band 0 now moves by
  -7.8, -2.9 and -5.8% at tt, ss and ff (was -6.6, -1.6 and -4.4), band 3 by -3.1, +2.0 and -2.0% (was -1.5,
  +3.8 and -0.3) and band 7 by +0.2, +5.5 and +0.4% (was +1.9, +7.2 and +2.1). The retention bench's least
  margin is 15.7% at tt, 5.4% at ss_hot and ss_cold and 8.0% at ff_hot and ff_cold (was 14.1, 6.8 and
  10.7%). At ss the least case is band 0 searched hot and run cold, and at ff band 7 searched cold and run
  hot, where the smaller fixed loads made band 7 about 1% faster.
- With the lvt NMOS starving devices, Newton did not converge on the oscillator deck's operating point at ff
  and -40 C for bands 6 and 7 with the first stage forced low (3 of 32 band and vctrl cases, each given 15 s).
  The previous oscillator converged in all 32. The oscillator deck in strake/bench.py now has a 1 TOhm
  rshunt, with which all 32 converge.
- With the output buffer and prescaler on vdd_osc, 200 uA into the first stage for the operating point
  (START_KICK) cured ff_cold in bench ring, but bench retention at tt stopped in its stepped deck at 125 C
  (band 3, vctrl 0.85 V): every stepping failed, the transient op that followed finished, and the 47 ns run
  after it was unfinished after 17 CPU-minutes (signoff sim, commit 1579b34). In
  copies of that deck under signoff's start-up file: the shunt at 100 GOhm in place of 1 TOhm still ended in
  a transient op; the same 200 uA drawn out of the stage converged by true gmin stepping and ran in 8.9 s;
  a switch holding the stage at 0 V through 10 Ohm, opened over 10 ps, converged by dynamic gmin stepping and
  ran in 8.4 CPU-s. That switch in every oscillator deck then ran band 0 at ff_hot at 2.17 GHz in place of
  1.49 (bench loop's band search, half swing): the band capacitors' plates follow their stage through 370
  kOhm keepers, started at 0 V and 1.47 V, and took tens of ns to settle, with the period moving from 460 to
  690 ps. Switches holding all three stages at half of vdd_osc, opened over 10 ps and followed by the old
  0.4 pC kick, converged by dynamic gmin stepping in both decks and ran band 0 at ff_hot at 671 ps from the
  second cycle. In the same batch (signoff sim, commit c476e7a) bench spur's band search at tt did not finish
  in its 5 minutes and bench vreg's load deck at tt failed after a transient op, with the tap between the
  rails at the receivers of the prescaler and output buffer; and in the whole-loop decks the same start left
  the run's point at ss_cold to a transient op, as did the first stage held at 0 V once the band's curve had
  moved (commit d64a890). With the tap held at 0 V by a switch of its own as well, those decks (spur and vreg
  at tt, retention at tt and 125 C, band search at ff_hot, and the ss_cold run deck with its first stage at
  0 V) converged by dynamic gmin stepping, in scratch copies. Every oscillator deck of strake/bench.py and
  bench vreg's load deck now hold the stages at mid-swing and the tap low, and the whole-loop decks the first
  stage and the tap low, where the plates settle over the first tens of ns, inside the loop's own start. The
  held-ring and kick decks of the jitter estimate keep the 200 uA start, which they were run with.

## Drawn ring

- The first buses were drawn centred on the guard rings' metal 1 strips and reached the gate pads inside
  the rings. LVS found vdd shorted to vbp and vss to all three band bits, which Magic's DRC could not see,
  because the shapes touched. Each bus now grows outward from its ring strip only.
- The generator's snake keeper of five 10 um segments extracted as 51.72 um, since each of the four bends
  adds about 0.43 um. The segments are now 9.56 um long and extract within 1% of the 50 um in the schematic.
- Adjacent PMOS guard rings left their n+ implants 0.11 um apart (KLayout's nsdm.1; Magic's rules passed it),
  and the switch and NMOS rows left their p+ implants 0.25 um apart (psdm.1). The PMOS devices now stand
  0.3 um apart on one bridged n-well, and a p+ implant strip joins the two NMOS rows.
- Third-metal wires within 1.34 um of another capacitor's top plate (capm.11) came from the first columns at a
  6.16 um pitch and from the band gate lines' via pads 1.15 um above bit 0's capacitor. The columns are at
  6.4 um, and the bank sits 0.6 um lower.
- The first extracted ring (`signoff sim signoff/ring.toml ring` at tt, extracted) ran band 0 at 1.2 V at
  1.105 GHz, 0.66 of the schematic's 1.686 GHz, and 1 GHz locked in band 0 at 1.02 V. Each stage node carried
  about 58 fF of wiring, 17 fF of it to vss and 11 fF to the other stage nodes through the tracks and lanes.
  The fixed load capacitors were taken out (the wiring now dilutes the gates' drift in their place), the
  tracks were spread from 0.9 to 2 um, and the starving devices were widened by a quarter (PMOS 160/0.5, NMOS
  60/0.3). Band 0 then reached 1.554 GHz at tt and 1.258 GHz at ss_cold.
- With those changes band 7 at 0.5 V ran at 0.757 GHz at ff_cold, above the 0.75 GHz row. Bank units of
  3.3 um in place of 3.1 um brought the highest band 7 figure to 0.741 GHz, at ff_hot.
- That ring was drawn with fingers of 2.4 to 16 um, 131 transistors in all against 21 in the schematic, and a
  whole `signoff run signoff/strake.toml` took 190 CPU-minutes, most of the rise in the benches that hold the
  ring. One oscillator deck ran 27% faster with the parallel fingers merged. The ring is now drawn with
  fingers of 4.8 to 32 um (65 transistors). The taller stage put 60 fF of wiring on each node and made band 7
  faster, 0.749 GHz at ff_hot, so the bank units grew again to 3.45 um. Band 7 then reaches 0.718 GHz at
  ff_hot and band 0 1.187 GHz at ss_hot (`signoff sim signoff/ring.toml ring` at five corners, extracted).

## Oscillator regulator

- vdd_osc first settled long after the bias wait: 10 to 52 us after the supply ramps (benches vreg_startup_fast
  and vreg_startup_slow, schematic, the ring as a resistor) against 1.28 us. The amplifier's input pair coupled
  charge into the megohm divider and the reference filter while its tail moved during the start. Fixed by
  bypassing both filters and pinning the divider's midpoint through a pair of low resistors while hold is
  asserted (from reset until the loop closes), a tail mirror of its own, and a slow-loop boost while fast is
  high. vdd_osc is now within 0.5% of final 330 to 770 ns after the fast ramp at the five corners, and hold's
  release 1.5 us after the ramp moves it by less than that.
- The boost switch first sat on the boost's source. As fast fell, its edge reached ibase_n through the boost's
  gate capacitance and moved the bias current by 4% for microseconds. Fixed by moving the switch to the drain
  and hanging the tail mirrors on the regulator's own base-current diode.
- Newton settled on false operating points with vdd_osc near 0 V: at ff and 125 C in the oscillator deck, and
  at tt in the held-ring noise deck, where the V-to-I then read 12.7 ps of random jitter instead of about 4 ps.
  In each, a precharge node sat at tens of volts, where a short xhigh_po resistor's fitted voltage coefficient
  turns its resistance negative. Fixed by making the precharge resistors high_po, which has no such
  coefficient, by solving every deck's operating point with hold high (filters bypassed) before releasing it,
  and by seeding vbp, vbn and vdd_osc from the running ring in the held and loaded decks and checking each
  point against it.
- A plain ngspice run and a run under signoff can give different operating points, because signoff's start-up
  file sets ngbehavior=hsa. Scratch decks must use the same start-up file.
- With the V-to-I collecting its current on vdd, the supply ripple at tt came to 13.0 ps at N = 16 (bench
  model, schematic). A ripple on vdd reached vbn through the vdd-side mirror: capacitive current from its
  diode's gate node to ground and the cascode's imperfect tracking. Cascoding the copy from a local diode,
  a shorter clamp cascode and a capacitor on the cascode gate each took off 10 to 50% at 3.5 MHz (scratch
  .ac). Fixed by moving the collector diode, its copy and the PMOS line's diode onto vdd_osc, with no cascode,
  so that vdd reaches the ring only through the regulator: 5.6 to 6.3 ps at tt.
- At ss_hot the supply ripple then came to 41 ps at N = 20 (bench model, schematic). At 1.71 V the series
  device had only 38 mV beyond its saturation voltage, so its output conductance was 8% of its
  transconductance, and above the slow loop's reach that conductance times the regulator's output
  impedance passed vdd on: 26 dB of rejection at 2.2 MHz. Attempts, each in a scratch .ac of the supply
  network at ss_hot, N = 16 (vdd_osc per volt of vdd at 2.2 MHz, 0.051 before):
  - twice the shunt current, for a lower output impedance: 0.057, worse, since the series device carries more
  - twelve or sixteen series devices of length 2: 0.041 and 0.037
  - vdd_osc 41 mV or 80 mV lower: 0.029 and 0.019, but the second leaves the ss_hot ring at 1.055 GHz
  - length 1, 0.75 or 0.5: 0.015, 0.013 and 0.011, but the loop margin fell to 33 and 19 degrees at ss_cold
  - sixteen devices of length 1 with vdd_osc 41 mV lower: 0.015 and 12.8 ps at ss_hot, with 43 degrees at
    ss_cold; sixteen of length 1.2 kept the rejection and 48 degrees, and is the design.
- In the stepped oscillator decks vdd_osc drifted by 40 mV across the levels (1.426 to 1.464 V at tt), because
  after each step in the ring's current the regulator returns to its level with its slow loop, in
  microseconds. The levels were read at the wrong supply, and at ss_hot one failed its settling check. The
  decks now run the ring from a stiff copy of the regulator's output; the regulator's own load response is
  bench vreg's.
- After the trim table was refilled, bandwidth_high read 2.56 MHz at ff_cold and bandwidth_low 1.49 MHz at
  ff_hot, both at N = 20 in band 6, which the search picks at both. On vdd_osc the hot ring's gain falls with
  vctrl (0.75 to 0.36 GHz/V from 0.5 to 1.2 V in band 6 at ff and 125 C, against 0.71 to 0.70 when cold), so
  the two corners' gains at their lock points were 1.72 times apart, past the 1.67 that the bandwidth window
  allows for any one trim. vdd_osc 4% higher raised the hot gain by 12% and the cold by 7% (scratch, band 6 at
  0.85 to 1.05 V); 2.5% higher (vref trimmed to about 0.73 V) brought both rows inside at the five corners
  after a refill, at the cost of the supply ripple at ss_hot (16.3 to 19.4 ps) with less headroom at 1.71 V.
- The supply-ripple row remains missed at ss_hot and ss_cold. Each attempt above that lowered the series
  device's output conductance without losing loop margin is in the design; what is left is the headroom of
  a series device at 1.71 V, which a higher vdd_osc for the ring's gain and a lower one for the rejection pull
  apart.

## Divider

- A plain Johnson counter with mode-selected feedback had parasitic loops (period 3 in mode 01, period 2 in
  mode 10, a wrong 8-cycle loop in mode 00). The second flip-flop's next state q1(q0 + q2) removes them, and
  every unused state now falls into the count within 12 clocks.
- A TSPC output held high across a clock edge dipped to 1.19 V at ss_hot. A wider stage-2 NMOS (1.5 um) and a
  narrower stage-3 NMOS (0.84 um) raised the low point to 1.345 V.
- The speed deck's stop time was nine times too long, and the unused-state deck captured too few output edges
  to judge mode 00 from state 5. Both decks were corrected.

### TSPC synchronous counter

The Johnson counter was replaced by a binary TSPC counter whose terminal count is decoded from the mode bits
one state early and registered (design review R-14). The first netlist counted correctly at every corner, so
attempts 1 to 3 trade its speed margin for power. Attempts 1 and 2 were run on a scratch deck that is not
kept: the counter alone from an inverter-buffered pulse at 0.75 GHz, mode 10, ss_hot, schematic. The old
Johnson counter drew 0.061 mW on the same deck.

- Attempt 1: first stages of 1 to 2 um PMOS and 0.84 to 1.26 um NMOS, stage-2 NMOS of 1.5 um. It divided
  correctly up to 1.4 GHz at ss_hot, twice the clock it needs there, and drew 0.15 mW.
- Attempt 2: first stages about two thirds as wide. 0.11 mW.
- Attempt 3 (commit cb76852): first stages of 0.5 to 1 um PMOS and 0.42 to 0.84 um NMOS, stage 2 of
  0.84 um, with the flip-flops of q0 and tc a little wider because q0, qn0 and tcn drive most of the
  next-state gates. 0.085 mW on the scratch deck. Bit 2 and tc were not cleared by tc, because the count
  never needs it. divider_at_speed and counter_recovery were met at all five corners, and bench loop met
  its rows at tt, ss_hot, ss_cold and ff_hot. At ff_cold the ten transistor cycles failed
  (transistor_count_ok = 0, transistor_sign_ok = 0, `signoff sim signoff/strake.toml loop --corner ff_cold`).
  The operating point there leaves fb near 1.15 V and the state bits between the rails. The first fb rise
  came at 3.3 ns from a terminal count met with q2 high, so the next count started at 4 and the first fb
  period held 12 ring cycles instead of 20. ref is aligned to that first rise, so the loop never started in
  lock.
- Attempt 4 (kept): tc also clears bit 2 and itself, so every period after the first output pulse is exact
  from any state, and tc never stays high for two clocks. This adds a series NMOS and a parallel PMOS to
  those two first stages. The scratch deck still counts correctly in every mode at 1.3, 1.0, 1.7, 1.05 and
  1.56 GHz at tt, ss_hot, ff_cold, ss_cold and ff_hot (each corner's models, temperature and supply set as
  signoff sets them), about 1.5 times the clock each corner needs, and the power is unchanged. In
  `signoff sim signoff/strake.toml divider_speed --corner C` (ring extracted, the rest schematic) every
  mode divides correctly at all five corners, and the counter draws:

  | corner | counter clock (GHz) | counter (mW) |
  |---|---|---|
  | tt | 0.871 | 0.101 to 0.102 |
  | ss_hot | 0.672 | 0.074 to 0.075 |
  | ff_cold | 1.128 | 0.140 to 0.142 |
  | ss_cold | 0.702 | 0.070 to 0.071 |
  | ff_hot | 1.043 | 0.149 to 0.152 |

  `signoff sim signoff/strake.toml counter_states --corner C` (schematic) gives all_recover_ok = 1 at all
  five corners, with no transition mismatch or output edge error, and every unused state reaches the count
  within 10 clocks, as the counter's equations give. `signoff sim signoff/strake.toml loop --corner C` met every
  row of bench loop at all five corners. At tt (whole transistor loop, ring extracted) lock_typical is 1,
  agreement_settling 1.05% and agreement_overshoot 13.05%, where the Johnson counter gave 0.21% and 8.98%
  in CI's run of e427592. At the other corners the ten transistor cycles count 20 ring cycles in every fb
  period, and fb's first rise comes at 3.3 to 19.6 ns, within the bench's 25 ns (19.6 ns at ss_cold).
  `signoff sim signoff/strake.toml model --corner tt` gives random_jitter 5.947 ps, with the divider's
  share 0.021 ps.

The unused-state deck took 38 s of CPU time at ss_hot on the new counter, where the old counter's took 22 s on
the same machine. Most of each start's cost is its transient, about 55 ms a clock, and the rest is the reset
that reloaded every transistor so that .ic could take the next start's levels. The deck now loads the circuit
once and ties every latch node to a preset source through a switch that opens before the first clock edge,
altering the sources for each start, and each mode's long run starts one state ahead of the terminal state, so
three periods take 3N + 1 clocks. On attempt 4 it took 24 to 31 s a corner, each run with a bench loop run
beside it. Note that `alter` does not substitute an indexed vector (`$&level[0]`), so each level is a vector
of its own.

The tests of the deck's recovery walk passed a transition table to `compose ... values` as bare numbers, and
ngspice reads "12 -1" as one value, 11. The table came out one entry short, so the test of a missing
transition failed for the length check, not for the missing transition. Each value is now in parentheses.

## Prescaler on the oscillator's supply

The ring, its tap and osc move to vdd_osc, which the regulator will hold anywhere from 1.38 to 1.50 V while vdd
stays at 1.71 to 1.89 V. Figures without a bench name come from scratch decks that are not kept: the blocks as
schematics, the drawn ring extracted where it is named, and the ring and V-to-I on vdd_osc with the bias on vdd.

- A vdd gate driven from a vdd_osc high level leaves its PMOS partly on. An inverter of 4/2 um and one of
  1/0.42 um on 1.89 V with 1.38 V on their gates drew 62.7 uA together at ff_hot (31.3 uA at 1.50 V, 1.9 uA at
  tt, 8.5 uA at ss_hot), and the present output buffer's first stage alone draws 14.2 uA at ff_hot with the tap
  stopped high. The prescaler's output therefore crosses to vdd through a cross-coupled shifter, and its
  shifter and buffer draw 0.27 to 0.53 uA at ff_hot with the clock stopped, which is leakage.
- The old prescaler core on 1.38 V still divides by 16 at ss_hot, ss_cold and tt at 1.1 times the ring's
  clamped maximum from a sharp-edged clock, so the core was not resized. A shifter buffered from the node whose
  slow rising edge follows the core's slow edge gave the counter a clock of 36.5% duty at tt. The buffer now
  takes the other node, whose skew partly cancels the core's (50 to 56%).
- The tap's standard PMOS has little overdrive at 1.4 V when cold. At the ring's clamped maximum on 1.38 V the
  tap swings only to 0.79 to 0.90 V at the cold corners, and near 1.05 GHz its duty cycle is 34 to 36% at sf,
  1.71 V and -40 C and 54 to 59% at ss_hot, ff_hot and fs, 1.71 V and 125 C.
- A prescaler clocked straight from the stand-in with the tap's edges, at 1.1 times the ring's clamped maximum
  on 1.38 V, stopped at tt, ss_cold and ff_cold: the stand-in's output reached only 0.68 to 0.94 V with the
  9.5 fF of clocked gates on it. A receiver inverter with a 1 um lvt NMOS mended tt and ff_cold. A second
  receiver stage behind a weak first PMOS then failed from sharp edges at ss_cold and ff_cold on 1.38 V,
  because its output took 250 ps to rise and the core's clock lost its low phase, so the receiver is one
  inverter. With 21 fF on osc the 1 um receiver missed counts at ss_cold on 1.38 V at 1.1 times the regulated
  ring's own maximum (1.08 GHz, the stand-in swinging to 0.87 V). A 2 um lvt NMOS (about 4 fF on osc) counts
  there and at every other corner and supply end.
- Open: with the tap's edges and 1.1 times the clamped maximum of the ring on vdd, which bench divider_speed
  takes as its target until the regulator is in, the stand-in swings only to 0.68 V at ss_cold (1.40 GHz) and
  0.73 V at ff_cold (2.26 GHz) on 1.38 V, and the prescaler stops. The drawn ring on 1.38 V reaches 0.98 and
  1.61 GHz there and is divided correctly at that speed, so the target must follow the regulated ring. Bench
  divider_speed keeps its sharp-edged clock through an inverter of the tap's size, and passes at 1.38, 1.44 and
  1.50 V.
- Bands at the slow corners: on 1.38 V, with the V-to-I on vdd_osc too, band 0 at vctrl = 1.2 V runs at
  0.966 GHz at ss_hot and 0.977 GHz at ss_cold, and its clamped maximum is 0.973 and 0.984 GHz, below
  1.05 GHz. This belongs to the regulated ring's own characterisation and was not mended here.

With the kept prescaler, bench divider_speed divides by 16, 18 and 20 at the five corners and at ff, 1.89 V
and 125 C with high passives, with the ring's supply at 1.38, 1.44 and 1.50 V (`signoff sim` on the schematic
with the ring extracted; the 1.38 and 1.50 V decks are scratch copies). The drawn ring on vdd_osc at its
clamped maximum, 0.97 to 1.77 GHz, with a 9 fF buffer input beside the prescaler on osc, is divided by 16 and
20 without a miss at the same corners on 1.38 and 1.50 V. Bench loop at tt meets its rows with this prescaler (phase error 6.7 ps, agreement 1.06% on settling
and 18.16% on overshoot, against 9.03% and 2.66% before).

## Output buffer on the oscillator's supply

Figures without a bench name come from scratch decks that are not kept, as in the section above.

- Near 1.05 GHz with the drawn ring on vdd_osc and light loads, the tap's duty cycle is 34 to 36% at sf, 1.71 V
  and -40 C on 1.38 V (42 to 43% on 1.50 V), 39 to 45% at ss_cold and 54 to 59% at ss_hot, ff_hot and fs,
  1.71 V and 125 C, and when cold it swings only to 1.03 V. The old buffer, driven as the tap drives it (the
  stand-in now in bench outbuf, on 1.44 V), gave 28.4% at tt and 38.6% at fs, 1.71 V and 125 C, and did not
  switch at sf, 1.71 V and -40 C. Its first stage on vdd also drew 14.2 uA at ff_hot with the tap stopped high.
  A buffer on vdd alone cannot follow both the tap's level and its duty, so the buffer gained a vdd_osc pin, a
  receiver there, a cross-coupled shifter and a duty loop.
- Duty loop, attempt 1: the input AC-coupled into a receiver on vdd, its DC level set by an integrator of the
  output's duty. With the tap's edges on 1.38 V it gave 47.5% at sf, 1.71 V and -40 C, but its control cycled by
  75 mV with a 50 ns period there. A slower integrator settled (49.4%). It was not kept, because with the ring
  stopped its receiver rests at its threshold with the whole taper's gain inside the loop.
- Attempt 2: a stage after the shifter starved from the integrator's output on both sides. At 1.71 V and -40 C
  no single control voltage turns on both a standard PMOS (threshold near 1 V) and NMOS (0.75 V), so at sf,
  1.71 V and -40 C and at ss_cold on 1.38 and 1.50 V the stage swallowed edges and the loop never settled
  (22 to 30% after 200 ns, and no output at sf on 1.50 V). Not kept.
- Attempt 3 (kept): the integrator sets the receiver's threshold through a pull-up and a pull-down in series with
  devices gated by it. It moves a threshold and never makes an edge, so a stopped ring leaves the output still.
  The first sizing reached at most 44.8% at fs, 1.71 V and 125 C. A second one settled the hot corners with the
  control near 0.35 V, where the integrator's output stage is in triode, and took over 200 ns, so the pull-up's
  gated device became a wide lvt PMOS. With the prescaler's wider receiver also on osc, the stand-in then swung
  only to 0.79 V at ss_cold on 1.38 V, and the receiver stopped switching with the control at its top. A weaker
  fixed pull-up (0.5 um), a 3 um lvt input and a 5 um gated device on the pull-down, and a 3.5 and 12 um pair on
  the pull-up for the hot corners cover 50% at every corner and supply end (open loop at 1.05 GHz, wherever the
  receiver switches: at least 51.9% with the control at 0.3 V and at most 35.9% at 1.71 V). The loop then rang
  at ss_cold on 1.38 V by 5% for 200 ns at 1.0 GHz, with a 40 ns period, until the integrator got 1.8 pF in
  place of 0.5 pF and twice the tail current. From mid-range the control now settles within 190 ns at every
  corner and supply end, between 0.54 and 0.93 V, and from a rail within about 600 ns. With the ring stopped
  low the buffer draws 7.1 uA at tt from vdd, the tail of the loop's amplifier, and nothing with it stopped high.
- Open: bench loop at tt fails with this buffer (`signoff sim signoff/strake.toml loop --corner tt`: locked 0,
  lock_spread_ps 127, phase error 81.2 ps, against 36.5 ps before). The top netlist ties vdd_osc to vdd, where
  the duty loop settles in about 1.5 us from the operating point's rail, and as it moves it shifts the ring's
  simulated frequency. At the loop's 40 ps step the drawn ring reads 1.00121, 1.00143, 1.00074 and 1.00041 GHz
  with the control held at 0, 0.4, 0.6 and 1.2 V (140 ppm apart at a 5 ps step), so a control that crosses 0.5 V
  late in the run shows as a 0.09% frequency step and about 60 ps of phase. Starting the control at its settled
  value from a short run of the stand-in left the loop locked at the end, but the band curve, measured with the
  control at its rail, then sat about 600 ppm from the run, and the cycles before the step drifted to 104 ps,
  past the 100 ps that the model comparison needs. With the control frozen at 0.73 V the same happened. Neither
  was kept. Fixed by taking the tap through a fixed inverter of its own on vdd_osc (1 um PMOS, 2 um lvt NMOS,
  the prescaler's receiver sizes), so the ring's load no longer depends on the control. The receiver then
  sees that inverter's output; the loop keeps its sign, because the receiver's output duty follows its
  threshold the same way whichever edge comes first. With a standard 0.42 um NMOS in that inverter the
  buffer did not switch at ss_cold, where the tap's high level is low.

With the buffer as first kept (receiver on the tap), bench outbuf read 49.40 to 50.82% duty, at most 92.8 ps
rise and 93.0 ps fall at 1.05 GHz at the five corners and at sf, 1.71 V and -40 C and fs, 1.71 V and 125 C, with the ring's supply at
1.38, 1.44 and 1.50 V (`signoff sim` on the schematic; the 1.38 and 1.50 V decks are scratch copies). Its run
grew from 0.9 to 26.2 s of CPU a corner at tt, since the loop must settle before the reading.

- Bench outbuf read before its loop had settled at fs, 1.71 V and 125 C (signoff/crossings.toml in CI: 56.23%
  duty at 1.05 GHz at 160 ns, against the 55% limit). Behind the fixed input inverter the receiver's control
  settles there near 1.28 V, and from its 0.75 V start it was still climbing at 160 ns and settled near 350 ns
  (a scratch copy of the deck run to 700 ns read 1.2727, 1.2819 and 1.2836 V at 300, 400 and 500 ns). Fixed in
  the bench: one 420 ns run at 1.05 GHz, the frequency of the rows, read in the period after 410 ns, and a run
  whose control still moved by 5 mV over the 50 ns before fails as unsettled. `signoff sim` then read 50.38%
  (tt), 50.89% (ss_hot), 50.26% (ff_cold), 49.86% (ss_cold), 50.81% (ff_hot), 49.75% (sf, 1.71 V, -40 C) and
  51.42% (fs, 1.71 V, 125 C), with the control's drift at most 1.64 mV (fs) and 25 to 28 s of CPU a run.

## PFD

- True and complement outputs crossed 14 ps apart because the pass gate sat after the large driver. The pass
  gate now comes first, so both paths end in identical drivers.
- The true output's falling edge was 15 ps late because of a weak first pull-up, widened to 1.4 um.
- The up minus down width depended on which input sat on top of the reset NAND stack. Two stacks in opposite
  order balance it.
- The transfer curve had a 5 ps kink near lock because the reset NAND slowed whichever flip-flop output came
  second. The outputs are driven from a separate inverter, which leaves about 2 ps.
- At the two new corners up and upb crossed 8.6 ps apart at ss_cold and 5.7 ps at ff_hot, past the 5 ps row
  (bench pfd_transfer, schematic, 15 fF on each output), and dn and dnb the same. On the falling edge of up the
  true path is a PMOS stage then an NMOS stage and the complement is the NMOS of the pass gate then a PMOS, and
  the PMOS loses strength against the NMOS at ss and -40 C. Weak cross-coupled inverters on the outputs made
  ss_cold worse (16.7 ps), because they slow the weaker driver most. Refitting the output widths against 15 fF
  loads brought every skew within 2 ps.
- That refit doubled the pump's systematic offset. In bench pump's deck at ss_hot (schematic, no mismatch) equal
  ref and fb edges left a net charge of -1.14 fC a cycle (about 45 ps of phase) against -0.51 fC before, while
  ideal 50 ps pulses into the same pump and real bias left 0.015 fC. The cause was the load: up and upb drive
  the pump's lvt PMOS steering pair and dn and dnb its smaller NMOS pair, so under the real pump up rose 23 ps
  after upb fell. The bench now loads the PFD with the bias, pump and filter, and the REF and FB output paths
  were fitted apart, against both the crossing skews and the net charge at zero offset, at all five corners.
  The worst skew is 3.6 ps and the net charge at zero offset is within 3.8 ps of phase. The widths
  at half swing now differ by 29 to 51 ps at zero offset, so the transfer row takes the change from zero
  offset.

## Lock detector

The figures below come from bench lockdet (`signoff sim signoff/strake.toml lockdet --corner CORNER`, schematic)
on the working tree ahead of the commit that adds the detector, unless a note names a scratch deck. The scratch
decks drove the detector from ideal up and dn sources, 50 ps edges and a 250 ps reset, and were not kept.

- A poly resistor and MIM capacitor into an inverter cannot hold a window of 0.36 to 0.48 ns. At the corners
  the high-resistance poly moves by ±14% and the MIM by about ±13%, both the same way as the transistors, so the
  delay through xhigh_po and MIM into a minimum inverter ran from 535 ps (ff_hot) to 1218 ps (ss_cold) in a
  scratch deck. A gate capacitor stays within 2% over the corners, and the kit's xhigh_po shows almost no
  temperature coefficient in ngspice because its body is a voltage-dependent expression that ignores its
  model's tc1, so it is not used where a window depends on it. The detector takes the chain's delay off a
  high_po ramp on an NMOS gate capacitor.
- A regular inverter as the ramp's detector lagged the slow ramp by about 0.2 V at ss_cold and put that
  corner's edge 0.2 ns above the others (623 ps against 334 ps at ff_hot in a scratch deck). An lvt inverter
  with a strong PMOS trips near 1 V with overdrive to spare, and gave 385 to 432 ps over the corners.
- With the ramp driven straight from the error gate, two NMOS in series, the gate's own resistance followed the
  transistors' corner and the edges spread by a factor of 1.30 (370 to 483 ps, scratch). A separate strong
  driver brought that to 1.21 with the same resistor and chain.
- The first error pulse ended when the reset dropped up and dn, because the chain (0.46 ns at tt) outlasted
  the reset, so the window followed the PFD's reset delay instead of the detector's own chain. The pulse now
  also holds on the late copies and ends when sample rises.
- With the set on the slave alone, a set that came while sample was high was lost, since the open slave
  follows the master. At ff_hot a lag of 0.30 ns read in window in one cycle and out of it in another, after
  cycles that had read out. The set now reaches master and slave.
- The late copies of up and dn fall up to 0.2 ns apart, and the error pulse opened again between them. At tt a
  lag of 0.30 ns then took the ramp to 1.04 V in that second pulse, next to the detector's trip. done holds the
  pulse off from sample's rise until every input is low, and every cycle now has one pulse.
- A minimum inverter on each of up and dn took pfd_up_skew to 5.5 ps at ff_hot (bench pfd_transfer with the
  detector as load), past its 5 ps. One minimum NMOS gate with a weak PMOS load brings it to 4.35 ps. Without
  the detector the figure was 3.46 ps.
- The PFD's dn rises about 20 ps after its up for simultaneous ref and fb, and the two window edges came out
  450 and 410 ps at tt and 420 and 360 ps at ss_cold (lead, lag). A 3 fF gate on the detector's inverted up
  gives 420 and 440 ps and 400 and 390 ps.
- Attempts at the bench's CPU time, whose target was a few seconds a corner:
  1. Eighty-two cycles of 50 MHz for a 10 ps sweep on each side, with the PFD, bias and pump. 300 ns of it
     took 27 s at tt, so the sweep would take about 3 minutes a corner.
  2. The default reltol in the same deck took 29 s at tt with the search below, but put the edges some 60 ps
     short (370 and 380 ps against 430 and 440 ps at reltol 5e-5).
  3. A successive-approximation search, one probe a cycle, six cycles a side, in 21 cycles at reltol 2e-4. It
     takes 41 to 50 s of CPU a corner and finds the same 10 ps edge as the sweep, within 10 ps of reltol 5e-5.
     Most of the time goes to the bias and pump, which the bench keeps because they load up and dn.

## Closed loop

- 100 ns of the whole transistor loop took 50 s of CPU at tt (448 devices, with five other simulations on
  the machine), about 10 ms a time point. At that rate the 3.2 us settling run would have taken 27 minutes,
  past the 25-minute budget of a corner. The pump's parallel unit pairs were then merged into multi-finger
  devices whose fingers are the unit (233 devices down to 133, with equal currents in its DC deck), and
  100 ns now takes 28 s on a lightly loaded machine (42 s for the unmerged pump under the same load).
- At ff_cold Newton failed on the whole loop's operating point from every gmin and source step, and the
  transient op that ngspice then starts hung for over 11 minutes on the oscillating ring. The cause was the
  `.ic` that forces the ring's first stage to 0 V, far from the stage's own drive. The loop bench now solves
  the operating point at 25 C with ref held low, seeds every node from it, and forces the first stage only
  0.3 V below its seed. The operating point then converges at all three corners and the ring starts within
  3 ns.
- With every node seeded from that operating point, the PFD's flip-flops started in whatever state Newton
  found (up and dn both high at tt, dn alone at ss_hot), so the pump ran before the first edge. At ff_cold the
  phase error swung from -2 ns to +9 ns and the overshoot read 451%. Both flip-flops are now forced to their
  reset state at the start, and the three corners settle with 30 to 38% overshoot.
- The loop bench's first lock verdict took 10 fb edges for the last 10 cycles, so it had 9 periods and stopped
  with an error. It now takes 11 edges.
- Temperature drift of the frozen band (R-11 of the design review). With the bias's beta-multiplier current
  feeding the ring's base, tt at 1.8 V, a search at -40 C picks band 0 (0.986 GHz at vmid), and at 125 C
  that band spans 1.538 to 1.881 GHz, so 1.0 GHz is out of reach. A search at 125 C picks band 6, which spans
  0.440 to 0.725 GHz at -40 C. With an ideal 10 uA in place of the bias the ring alone still drifts by 18%
  from -40 to 125 C at band 2 and 0.85 V.

  Attempt 1 (a scratch copy, not merged): a second current core, Vsg/R of an lvt PMOS on an n-diffusion
  resistor, supplied about 6 uA of the 10 uA base current, with the beta multiplier's share cut to 4 uA. The
  base current became flat (9.97, 10.04 and 9.99 uA at -40, 25 and 125 C, tt) and the ring's drift fell to
  about 8% either side of 25 C. Two of eight crossings still failed at 1.0 GHz (tt searched at -40 C, ss
  searched at 125 C), and band 0 at 1.2 V at ss_hot kept only 0.5% above the 1.26 GHz headroom target. A flat
  ring at tt needs about 11.5, 10 and 8.8 uA at -40, 25 and 125 C, while the ss_hot band-0 headroom needs at
  least 8.7 uA at ss and 125 C. Every reference available here drops at the high-resistance corner, so the
  compensation left no margin there.

  Attempt 2 (merged): the ring's inverters are lvt, so its drift at a fixed current no longer depends on
  the process, and the bias is a single Vgs/R core on xhigh_po whose base current is flat (8.98, 8.94 and
  8.93 uA at -40, 25 and 125 C, tt). The V-to-I's falling threshold adds current when hot and cancels the
  ring's own slowing, and R_vi is xhigh_po. The ring and V-to-I now draw 3.5 mW at tt (power at tt in
  bench loop 4.76 mW, was 3.37). From -40 to 125 C at vmid (oscillator deck, schematic) band 0 moves by
  -6.6, -1.6 and -4.3% at tt, ss and ff, band 3 by -1.5, +3.8 and -0.3%, and band 7 by +1.9, +7.3 and
  +2.1%. The bands a corner locks in move least. Band 0 at 1.2 V at ss is 1.366 GHz at -40 C and 1.298
  GHz at 125 C (bench ring). The retention bench, searching at one end and running at the other in both
  directions, keeps every case with a least margin of 14.1% at tt, 6.8% at ss (1.71 V) and 10.7% at ff
  (1.89 V). The case is closed on the schematic.

- At sf, 1.71 V and -40 C (crossing sf_low_cold) the whole transistor loop failed lock_corners and read 365 ps
  of static phase error (design review, R-29). Its start forced only the output of the PFD's fb flip-flop,
  which then set without an fb edge and held dn high until the first ref edge. vctrl fell from 0.879 to
  0.774 V, and the loop was still pulling in when its fixed step came (fb - ref 1.34 ns at cycle 4, 153 ps at
  cycle 20). Every latch of the PFD is now seeded to the state a reset leaves (commit 4d9bb04). The whole
  loop also no longer steps after a fixed count: ngspice stops halfway through every reference cycle,
  applies the lock rule of strake/measure.py to the last 10 cycles, and moves the later ref edges 2 ns late
  from the first cycle after the rule holds, or after 40 cycles if it never does. At sf_low_cold the rule then
  held after 10 cycles, the step came at cycle 11, and the loop was locked ahead of the step and at the end,
  with model errors of 3.87% in settling and 3.68% in overshoot (`make loop-crossings` on commit ee055c3,
  ring extracted, the rest schematic). Crossings, section "Bench loop at two crossings", has the figures.
- With the output buffer's duty loop and the cross-coupled shifters of the prescaler and output buffer on
  vdd_osc, and the TSPC prescaler and counter, bench loop's ten transistor cycles at ff_cold stopped again
  (signoff sim, ring extracted): every gmin and source step failed on the operating point with the first stage
  forced 0.3 V below its 25 C seed ("singular matrix: check node xpll.vmid"), and the transient op that
  followed ran for over an hour of wall time and 15 CPU-minutes on the running ring before it was stopped. The
  25 C seed itself failed the same way at ss_hot and ss_cold. Attempts, each in a scratch copy of a deck under
  signoff's start-up file or in the bench at the corner named:
  - a 200 uA source drawn out of the first stage in place of the .ic: the ff_cold run deck converged by true
    gmin stepping in 34 CPU-s, but the bench's own deck, the same lines in another order, did not, and the same
    source pushed into the node did not either;
  - the same source in the 25 C seed as well: the seed converged at ss_hot, with the ring still near balance
    (0.739 and 0.745 V on its first two stages);
  - a switch holding the first stage at 0 V through 1 kOhm: at ff the stage's own drive held it at 0.70 V, still
    balanced; through 10 Ohm the ring stood still (15 mV, 1.47 V, 0 V on its stages), the seeds converged,
    and at ss_cold and ff_cold the run then fell back on a transient op that finished, but a transient op drops
    the .ic lines: vctrl started at 0 V, the ring ran at a fifth of its lock frequency, and fb had one edge;
  - Newton's 2000 iterations (the ff_cold and ss_cold run decks, the ss_hot seed), a temperature continuation
    of the ff_cold seed from 25 C to -40 C in one or three steps, and that seed with hold high at -40 C: each
    still ended in a transient op.
  The cause was the TSPC latches: with their clocks standing still their dynamic nodes float, and the matrix
  was singular at the point ("check node xpll.xcounter.tcn"). With 100 GOhm from every node to ground
  (rshunt) dynamic gmin stepping converged in one pass on the 25 C seeds at ss_hot and ss_cold and on the run
  decks at ss_cold and ff_cold, with vctrl at its .ic level. 1 TOhm cured the ss_cold run deck but left the
  ss_cold seed singular through every method; 10 GOhm and 1 GOhm moved vdd_osc by 0.7 and 6.6 mV on the
  regulator's high-resistance nodes, and 100 GOhm by 0.07 mV. The
  whole-loop decks now hold the first stage and the ring's tap at 0 V through 10 Ohm switches for the point
  (see Oscillator), release them over 10 ps, and carry the shunt. Even so the ss_cold run deck went on
  falling back on a transient op whenever its seeds moved (commits d64a890 and f7e80ef, after the oscillator
  decks' start had moved the band's curve by a few MHz), so the run's presets (vctrl, C1, the PFD's latches and
  the arming node) are now held by switches that open with the ring's, in place of .ic lines, and a run whose
  vctrl or C1 does not start within 2 mV of its preset fails. At ss_cold the transient op then kept vctrl at its
  preset but left the ring dead (commit db37ef8). Further attempts, each bench loop at the corners named:
  - the seed at the corner's temperature, followed from 25 C by a DC sweep of temperature with the run's own
    holds, 100 GOhm in both (a working copy between commits db37ef8 and 9b3bb5d): ss_cold converged directly, but at ff_cold one point of
    the sweep fell back on a transient op that had not finished after 5 CPU-minutes;
  - the same sweep at 1 GOhm, the run at 100 GOhm: ss_hot, ff_cold and ff_hot passed, and at ss_cold the run's
    point again came from a transient op;
  - 10 GOhm in both: ff_hot stopped on "timestep too small" at ref's first edge, and ss_cold's sweep fell to a
    false point; the seed's transient op cut to 1 us crept for over 10 CPU-minutes at ss_cold.
  The run now tries the pairs in turn, seeds at 1 GOhm with the run at 100 GOhm, then both at 100 GOhm, with
  the run's own transient op cut to 10 ns, and a pair whose seed deck fails, whose run stops, or whose run
  starts from a transient op gives way to the next. The seed need not be the true point: at ss_cold the
  100 GOhm sweep ends with vdd_osc at 1.65 V, and the run's Newton still converges from it directly. Newton's trouble here is not
  understood past the floating TSPC nodes; the ladder is a way round it, not a cure.
- With these starts the whole transistor loop at tt (commit 80f2f10) locked and stepped at cycle 12, but sat
  74.5 ps from zero phase ahead of the step (spe_ps, 4.63 ps in the README's last CI run) with its offsets
  still spreading by 47 ps, and agreement_overshoot read 20.09% against 20 (settling 18.1%). The stages held at
  mid-swing in place of the first stage at 0 V (as in the oscillator decks) gave 77.2 ps, 14.2% and 36.8%, and
  at ff_cold neither pair of shunts gave a run, so that start was not kept. The cause of the offset has not been
  found; the row stands in signoff/pending.
- The same run at ff_cold then counted 19 and 21 ring cycles in fb periods that held 20. The count read the
  ring's tap at half of vdd (0.945 V), and the tap now swings on vdd_osc (1.47 V). It is read at the middle of
  its own swing over the checked cycles; a test swings the tap below half of vdd, and another swallows one
  ring cycle.

## Controller

- The first RTL checked for a held mode write or restart only at the end of the bias wait, so a write made in
  the wait's last cycle was stored after the sequence had moved on and was never applied. This was found by
  reading the RTL before its first run. The start condition at the end of the wait now includes a write in
  that cycle.
- The first lock-time run at N = 18 and 20 wrote the mode in the cycle after rst_n rose, while the reset
  synchroniser still held the registers. The write was lost and all three runs locked at N = 16 on band 4
  (synthetic parameters). The harness now waits out the synchroniser before it writes, and the controller note
  states the two lost cycles.
- The first count-jitter case switched the extra fb delay on inside a tracking window. That swallowed one fb
  edge, the window counted 62 and loss of lock was set. The delay is now switched on just after a window
  closes.
- Icarus 13 cannot hand a string parameter of one module to an instance ("Unable to bind variable"), so the
  reset test takes the trim table's path as a macro. The cocotb runs set the top-level parameter directly.
- The first check of the lock flag against the model's phase error timed each error from the moment it passed
  0.5 ns. With fb lagging that moment lies after the cycle's ref edge, so the check allowed three edges, and a
  planted lock flag one flop late (tests/faults/lock_flag_registered.patch) passed every case of the logic
  bench. The check now counts two edges from the cycle's own ref edge, and both cases that pin the ring after
  lock fail on the planted fault (benches/logic.py in a scratch copy of the working tree).
- The first slow-pinned cases expected exactly one band from the search at tt and N = 20, but band 3 counts 60.4
  there, within one of the threshold, so either band 2 or band 3 may be kept. The cases now accept every band
  the search can end on.
- The override case at ss_cold was written for band 4 topping out 1.2% short of 0.8 GHz. After the model's
  parameters were refitted with the filter's hold switch and the detector's window (bench model at five
  corners on commit aa460f1, bench lockdet on the detector's netlist), band 4 tops out only 0.64% short, so the case stopped
  on its own precondition (logic bench, 1 failure). The case now scales the ss_cold parameters so that band 4
  tops out 1.2% short, which keeps the railed band it was written for, and it passes.

## Controller flow

Figures in this section are from flow/run.sh and the timing sessions of bench flow on the routed controller,
at the slow (ss, 1.60 V, 100 °C) and fast (ff, 1.95 V, −40 °C) Liberty with the 5% derate, run in the
working tree ahead of commit a51d2f8, except the last run, which is from a clean clone of that commit.

- Synthesis stopped in read_slang with "is not a valid form of parameter override", because the trim table's
  path was handed to the string parameter TRIM_FILE without quotes. flow/config.mk now quotes it.
- Attempts at flow_setup_slack and flow_hold_slack:
  1. Both clocks without any crossing exception. The timer related the 20 ns and 7.80 ns clocks at their
     closest edges, and 26 endpoints missed setup by up to 1.125 ns (the window gate into the fb synchroniser
     the worst). Timing repair after global routing spent 186 s on them and gave up, and the run took 8.7
     CPU-minutes. Timed afresh with the crossing exceptions of attempt 2, the same layout missed removal by 0.92 ns at
     slow, from rst_n into the reset synchroniser, a check that the synchroniser makes harmless.
  2. A maximum delay of one fb period without a hold check on each of the three crossings, and no removal
     check from rst_n. Every row was met at the first run: no violation, setup slack 3.863 ns (slow) and hold
     slack 0.117 ns (fast), and flow/run.sh took 431 CPU-seconds.
- At 40% core utilisation and a placement density of 0.60, detailed routing started from 240 markers and took
  four passes, and flow/run.sh took 431 CPU-seconds. At 30% and 0.45 routing starts from 164 markers, and
  flow/run.sh took 311 and 381 CPU-seconds in two runs with different loads on the machine, with a die of
  18,241 µm² in place of 13,743. Setup and hold slack rose to 4.175 and 0.152 ns.

- Attempts at the flow's run time with the near input, on the RTL of commit 8b4e0c5 (`signoff sim
  signoff/strake.toml flow`, slow and fast Liberty):
  1. The committed configuration (30% utilisation, density 0.45, pins two tracks apart). Detailed routing
     started from 278 markers and kept 4 met3 spacing markers from its 5th to its 16th iteration, so it took
     740 CPU-seconds, and the whole flow 909 CPU-seconds and 516 s of wall time, about 2.5 times the earlier
     runs. A machine 2.2 times slower would take 19 of the bench's 20 minutes. Every row was met (no
     violation, setup slack 4.030 ns, hold slack 0.177 ns).
  2. 25% utilisation. 16 met3 markers were left at the 21st iteration after 11 minutes, and the run was stopped.
  3. 30% utilisation with the pins four tracks apart. Routing was clean after four iterations, and the flow took
     305 CPU-seconds and 207 s of wall time, with no violation, setup slack 4.077 ns and hold slack 0.140 ns.
     flow/config.mk keeps this.

## Loop model

- The first pump deck stepped the trim code with alterparam and reset, and each reset reparsed the netlist
  and solved the operating point from scratch, so the 34 points took 122 s of CPU at tt. A DC sweep of the
  code was no better, because ngspice fell back to gmin stepping at every point of any DC sweep of the bias
  and pump. Each point is now an op after an alter of the sources, which converges directly, and the deck
  takes about 15 s.
- The first tuning deck measured the ring over windows with an odd number of periods. The prescaler loads
  alternate ring cycles differently, so single periods alternate by about 1%, and a window of three periods
  read up to 0.6% off. Windows now hold an even number of periods.
- After a step of vctrl the ring's frequency settles with a time constant near 1 ns, through the V-to-I's
  cascode and mirror nodes, and a window that began 2 ns after the step read 0.6% low. Each level now waits
  4.5 ns.
- A large step of vctrl leaves the ring off frequency for microseconds. In one transient that visited vctrl = vdd
  and came back to vmid, band 2 then ran 1.2% fast (tt). The tuning deck sweeps each band alternately up and down
  over the control range and visits vdd for every band at the end, so that no level follows a jump across the
  range. The remaining error against a separate run from its own operating point is about 0.1 to 0.3%.
- The first tuning deck's sweep ended on the last band at 0.5 V and then stepped to vdd in band 0, a jump that
  had not settled 4.5 ns later (1.49 then 1.55 GHz over the window, tt). The last band now sweeps up, and the
  vdd levels follow from the last band back, so they change only the band.
- The first bench model judged only the band that the search picks from each count rounded down. The RTL in
  the logic bench ended on band 6 at tt and N = 16, where the model's count of band 6 was just under 61, and on
  band 3 at ss_hot and N = 16 and band 1 at ss_cold and N = 20 in the same way. Bench model and the trim table
  tool now take every band that the search can end on where a count lies within one of 61.

- The tuning deck of the model fit hung at ff_cold in bench loop, which asks for band 7 alone. Newton failed on
  its operating point, and the transient's own operating point ran for over 15 minutes of CPU. The oscillator
  deck had met the same failure on bands 6 and 7 at ff and -40 C. The tuning deck now has the same 1 TOhm node
  shunt, and the operating point converges in the first gmin step.

## Agreement of the model with the transistor loop

The row holds settling time and overshoot after a 2 ns phase step within 20% (bench loop, schematic, tt, N = 20,
band 2, trim 8).

- Attempt 1: the step was applied at the transistor run's start, from vctrl preset 5.4 mV below its lock value,
  and the model started from the same preset with its band curve shifted along vctrl (by -2.4 mV) to lock at the
  transistor run's lock vctrl. Transistors 1322 ns and 37.6%, model 1438 ns and 28.3%, so the errors were 8.8%
  and 24.8%. A free-running oscillator from its operating point showed the cause: band 2 starts 0.16% slow and
  speeds up over microseconds (0.9985, 0.9994 and 0.99995 of its 2.4 us value at 0.2, 0.4 and 2.4 us), while
  band 7 does not move. The bottom plates of the bank capacitors whose switches are off float behind the switches'
  junctions, and they settle to the ring's swing only slowly, so the run mixes a slow frequency ramp into the
  phase step.
- Attempt 2 (offline, from the same transistor run): the model with the ring's measured start as a frequency
  factor over time, from a 2.5 us oscillator run at the preset, reached 1347 ns and 31.6% (errors 1.7% and 16%).
  The oscillator run cost 240 s of CPU and still left 16%, so it was not kept.
- Attempt 3: the loop bench runs 80 reference cycles in lock before it applies the step, and the model starts from
  the transistor run's vctrl and fb offset at the stepped edge, with its band curve anchored at the vctrl of the
  locked cycle before the step. On the first oscillator the offset before the step was -1.2 ps and the transistors
  gave 1098 ns and 13.7%. The bench, which then anchored the curve at the run's end, 0.9 mV lower because the
  plates were still settling, gave the model 1081 ns and 11.5% (errors 1.5% and 15.6%). The model part rerun
  on that run's waveforms with the anchor before the step gave 1136 ns and 13.6% (errors 3.5% and 0.2%). On the
  oscillator flattened over temperature the bench gave 935 ns and 12.4% against the model's 980 ns and 12.2%
  (errors 4.9% and 1.9%) at tt, but at ss_hot (band 1) 910 ns and 9.2% against 1097 ns and 10.7% (errors 20.6%
  and 15.6%). At ss_hot the off plates of bits 2 and 1 were still settling at the step, and the transistor loop
  held -70 ps before the step, the phase offset that tracks the ring's rising frequency, against -19 ps at the
  run's end. The model, without that drift, settled on 0 ps from a step 70 ps larger.
- Attempt 4: the model starts from the stepped edge's offset less the transistor loop's steady offset before the
  step, and overshoot is taken beyond the final offset as a share of the 2 ns step (bench loop, run after this
  change). tt: transistors 935 ns and 12.4%, model 981 ns and 12.3% (errors 4.9% and 1.4%). ss_hot: 910 ns and
  9.1% against 1079 ns and 10.5% (errors 18.5% and 14.7%). ff_cold: 838 ns and 14.3% against 868 ns and 14.2%
  (errors 3.5% and 0.8%). The ss_hot figures still hold the part of the plate drift that decays during the
  2.2 us after the step, which the model does not have.

- With a keeper on every bank plate the ring no longer drifts, and the loop bench was cut to 25 locked cycles
  before the step and 1.6 us after it. At tt the loop was then still pulling in at the step, 102 ps off with a
  spread of 27 ps over the cycles ahead of it, so the model had no locked state to start from and the bench
  failed. The preset was 1.3 to 1.9 mV low at four corners, because the loop deck's 20 ps maximum step runs the
  ring about 0.14% slower than the 10 ps of the band runs (tt, band 3, vctrl = 0.8414 V: 1.00142 GHz at 10 ps
  against 1.00002 GHz at 20 ps, read over 50 to 250 ns). The bench now runs the ring once more at the preset
  with the loop deck's own step and corrects the preset by one Newton step. The loop then starts within a few
  picoseconds of its steady offset.
- The static phase error was read over the run's last cycles, where the step's slow tail through the zero of R
  and C1 still held 40 to 80 ps. It is now read over the 10 locked cycles ahead of the step, and lock must hold
  there as well as at the end. Settling and overshoot still take the final offset as the mean of the last 10
  cycles, the same window in both runs.
- The bench now locks for 20 cycles and runs 1.3 us after the step (bench loop, schematic, each corner through
  `signoff sim`). Settling error and overshoot error: tt 0.45% and 7.0%, ss_hot 0.51% and 7.3%, ff_cold 0.18%
  and 5.0%, ss_cold 11.0% and 5.8%, ff_hot 0.23% and 6.9%. A bench loop run costs 11 to 13 minutes of CPU.
- The supply meters of the whole loop at tt (a 0 V source in each block's vdd pin, in the run's own copy of
  the top netlist) left the circuit as it was but moved overshoot_error_pct from 8.98 to 19.42%, 0.6 points
  from the row's limit (`signoff sim signoff/strake.toml loop --corner tt`, ring extracted, the rest
  schematic, commit 2a73b29 against 6a375d4, run side by side). The transistor run's overshoot went from 10.07
  to 11.10% and the model's from 9.17 to 8.94%, on 45,214 against 45,233 time points. We take the cause to be
  the transistor run's own edge scatter, which was not isolated further. In lock its offsets spread by 19 to
  24 ps from cycle to cycle, at a 40 ps maximum step, and one point of overshoot on the 2 ns step is 20 ps, so
  the row's 20% of a 10% overshoot is about two such spreads. Two runs of N = 16 at ff_cold that differ only
  in the meters read static phase errors of 11.53 and 21.97 ps in the same way. The meters were kept, since the datasheet needs power by block from this run. The
  row's margin at tt is not fixed yet: a smaller step around the fb edges, or an overshoot read from a fit
  of the response in place of its largest sample, would lower the scatter.
- With the TSPC synchronous counter, the larger output buffer and fb as the macro's pin, the same bench at tt
  read transistors 727.4 ns and 9.31% against the model's 782.6 ns and 9.28% (errors 7.58% and 0.40%; commit
  2cf12f1, `signoff sim signoff/strake.toml loop --corner tt`). The scatter is the same as above, so this
  figure can move as far again with any change to the loop's netlists.
- At N = 16 and ff_cold on the TSPC counter the 10 cycles ahead of the step spread 50.79 ps, 0.79 ps past the
  lock criterion, so the bench gave no step figures (commit 2cf12f1, `make loop-n16-ff-cold`). The loop was
  still pulling in after 12 cycles. That run outside CI then waited 24 cycles and locked with a spread of 21.90 ps
  (Transistor loop runs, section "N = 16 at ff_cold"). The whole loop now steps once its own lock rule holds
  (section Closed loop).

## Release from hold

Row release_settling_error holds the model's phase-settling time after hold release, to within 20 ps of the
final offset, within 20% of the transistor run's (bench release, ss_hot, N = 20, from reset with hold released
at the end of the 64-cycle bias wait).

- The first release run used the settling run's sine divider. After release fb's edges fall anywhere in the
  cycle, so a breakpoint every 100 ps covered whole periods. At ss_hot the first 20 cycles after release took
  19,000 time points and 65 s of CPU, and steps across fb's edges still reached 51 ps against the 30 ps of the
  settling run's check. 300 cycles would have cost about 16 CPU-minutes. An XSPICE square oscillator, which sets
  breakpoints at its own edges, stopped the run at 1.202 us with a time step too small, since it set
  breakpoints behind the run's time. The bench now uses the XSPICE digital oscillator through a DAC bridge,
  whose edges are events, with no grid: 140 time points a cycle, and the first 20 offsets after release within
  3 ps of the gridded run's.
- The bias's LSB line is far from settled when hold is released. ilsb_p starts at vdd and slews down at about
  1.7 mV/ns, 1.5 uA into the pump's mirror gates and the line's filter, and when fast falls after 32 cycles it
  is still 0.92 V at ss_hot. From there it settles through the filter's resistor over several microseconds.
  In the hold deck run on to 10 us with hold held (bench cpump_hold's deck, schematic, commit e5c5286), ilsb_p
  at release and at 10 us is 0.720 and 0.627 V at tt, 0.868 and 0.704 V at ss_hot, 0.634 and 0.609 V at
  ff_cold, 0.778 and 0.510 V at ss_cold and 0.838 and 0.818 V at ff_hot, against 0.602, 0.652, 0.605, 0.431
  and 0.814 V at the operating point with hold low. At ss_hot the pump's down current over the first seven
  down pulses after release was 0.8 to 1.1 uA, from the charge on both capacitors across each pulse (60 and
  2.4 pF), against
  21.07 uA settled. With the pump that weak the loop cannot pull in: from fb 9.4 ns ahead of ref at release it
  slipped a cycle and settled after 5720 ns, against 1960 ns for the model, 65.73% (`signoff sim
  signoff/strake.toml release --corner ss_hot`, commit e5c5286). In a scratch copy of the bench that holds fast
  over the whole wait the run settled after 1980 ns against the model's 1860 ns, 6.06%. The other corners
  follow the same order (`make release-corners`, commit e5c5286): ff_cold 3.37% and ff_hot 9.28%, where
  ilsb_p is within 29 and 24 mV of its final value at release, tt 43.41%, and ss_cold did not settle within
  the run's 300 cycles. The LSB line or the fast window must change so that the pump has its current at
  release. Until then the row stands in signoff/pending.
- Attempt 1, search path (commit 9ebc412, `signoff sim signoff/strake.toml release --corner ss_hot`). With hold
  released after the bias wait and the three search steps, 328 cycles from reset, the transistor run settled
  after 1840 ns against the model's 2720 ns, 47.83%. The charge on both filter capacitors over each down pulse
  gave about 12 uA from the first pulse after release to the twentieth, against the model's 21.07 uA. A copy of
  that deck with the pump's and the bias's internal nodes saved (schematic, 415 s of CPU) showed ilsb_p at
  0.753 V just before release, still falling with a time constant near 6 us, against 0.652 V at the operating
  point. The filter's 3.7 MOhm and 0.35 pF alone give about 92 kHz, but the pump's 128 um2 of mirror gates
  hang on the same line, so it is about four times slower than that. At release the cascode gates left
  their rails and moved vcasp from 0.522 to 0.611 V and vcasn from 0.958 to 0.909 V, and ilsb_p fell to
  0.729 V. The pump's DC currents at trim 9 with these three lines forced were:

  | ilsb_p (V) | vcasp (V) | vcasn (V) | up (uA) | down (uA) |
  |---|---|---|---|---|
  | 0.652 (operating point) | 0.521 | 0.958 | 21.11 | 21.07 |
  | 0.729 | 0.611 | 0.909 | 10.73 | 10.70 |
  | 0.729 | 0.522 | 0.958 | 10.83 | 10.81 |
  | 0.652 | 0.611 | 0.909 | 20.13 | 20.09 |
  | 0.692 (end of run) | 0.541 | 0.947 | 15.23 | 15.20 |

  So the LSB line, not the cascode gates, halved the pump at release, and the model, which takes the settled
  currents, was right.
- Attempt 2. While fast is high the bias now runs four more LSB unit pairs beside its reference at
  the same current density, switched by fast, so the line slews with 7.5 uA and reaches its final voltage
  within the fast window. With fast low they draw nothing and the filter is unchanged. At ss_hot
  (`signoff sim` per bench, schematic) the release run settled after 2580 ns against the model's 2700 ns,
  4.65% (final offsets -3.25 and -5.26 ps, 403.5 s of CPU for the transistor run, 433.6 s for the bench),
  and the first pulses after release carry about the same charge in both. These rows were met at ss_hot:
  bias_filter_corner 71.3 kHz, bias_settle_fast_ramp 550 ns, bias_vmid 0.23 mV, bias_off_current 1.81 nA,
  pump_flat_up 0.18%, pump_flat_down 0.18%, pump_systematic_offset 2.34 ps, vctrl_hold_settling 1.36 mV,
  c1_hold_settling 1.36 mV and pump_amplifier_margin 76.9 degrees. The other corners of release and of these
  benches were not run with this change, and the row stays in signoff/pending until they are.
- Still open. The cascode gates' swing from the rails at release costs about 5% of the pump current, and vcasp
  takes about 2.5 us to recover through its filter. Keeping those gates on their lines during hold would
  remove it.

## Random jitter

- The estimated random jitter at tt misses the specification's 12 ps (bench model, model from the schematic):
  39.1 ps at N = 18 on the first oscillator, and 25.9 ps at N = 16 on the oscillator flattened over
  temperature. Flicker noise of NMOS devices at l=0.3 sets it in both: the V-to-I's vbn mirror diode, whose
  noise reaches all three NMOS starving devices at once, and the starving devices themselves. The bias's
  base current comes next, through its 92 kHz filter. The ring's white noise alone would give 3.0 ps, and
  the loop at about 2 MHz suppresses little of the flicker above a few hundred kHz.

  Attempt 1 (netlist copies, the estimate at the N = 16 lock point of a band search at vmid, with a loop set
  to 1.95 MHz at each divide from the Kvco measured there): the previous oscillator gave 28.3 ps by this
  method. With the NMOS starving devices, the vbn mirror diode, the V-to-I's base units and the bias's
  reference unit made lvt it gave 10.2 ps (ring 3.0, V-to-I 8.8, bias 3.8). Base units of w=1 l=4 as well
  gave 9.8 ps, and a 1:1 vbn mirror (diode w=48) instead 8.9 ps. The V-to-I's PMOS diode, its vbn diode and
  the base current's reference unit were then the largest sources.

  Attempt 2 (same method): vbp mirror 1:2 and vbn mirror 1:1 with the V-to-I's current doubled, 22 base units
  of 18 uA (lvt w=2 l=4), and the base-current filter at 47 kHz gave 6.09 ps (ring 3.06, V-to-I 4.71, bias
  1.27, filter 1.68, pump 1.05). With the bank keepers and the smaller fixed loads of the ring it gave 6.03 ps.

  Attempt 3, in the netlist: the same design in bench model at tt gives 6.40 ps at N = 20 (ring 3.30, V-to-I
  4.94, bias 1.31, filter 1.68, pump 1.05), which meets the 12 ps row and the 9 ps stretch. Details are in
  doc/jitter.md.
- The first decks of the estimate ran without the kit's compatibility mode (ngbehavior=hsa, which the sign-off
  tool's .spiceinit sets). The pump's two-finger PMOS then failed BSIM4's parameter check with a negative
  Vsat, and the ring ran 6% fast at the same vctrl. The check script writes the same settings into its own
  .spiceinit.
- The kick's trapezoid had its 1 ps ramps outside the nominal 10 ps, so each kick carried 3.3 fC where 3 fC
  was assumed and the sensitivity read 10% high. The second method found it: the ring's delay change over a
  cycle was 0.88 of what the sensitivity predicted from the injected currents. The ramps are now inside the
  width, and a test checks the charge.
- A single kick followed for 60 cycles (tt, band 2) moved the first edges after it 7% further than where the
  delay settled about three cycles later. Kicks read from 1.5 cycles on overstated the sensitivity by about
  3%. They are now four cycles apart and read from 2.8 cycles on.
- With the pump and prescaler in the deck, holding a phase detector stage at its switching point took minutes,
  because every point of the DC sweep needed gmin stepping. Only the phase detector and counter are kept, and
  a stage takes about a second.
- trrandom held for one time step put a breakpoint on every step, and 320 cycles of two rings ran for over
  5 minutes with 1.4 GB of saved vectors. Values are now held for 1/17 of a cycle and only the probed vectors
  are saved.
- Bench model stopped at tt in the held-ring noise deck on commit 623198b, twice over. First, the deck's write
  found no plot noise1. ngspice names a new plot after the plots it already holds, and the operating point that
  the deck now solves with hold high comes first, so every noise plot moved up by one name. The deck drops that
  plot, and every op plot after it, once read, and checks that each plot it reads has frequencies. Second, the check on the operating point then found a false point at three of the eight
  snapshots and at the sensor's point: vbp 0.741 V against 0.627 V in the running ring, with the V-to-I's degeneration node at 2.4 kV, where its
  short xhigh_po turns negative. Each op and .noise starts Newton afresh, and gmin stepping from a seed of vbp,
  vbn and vdd_osc alone ended there. In the check deck of the second method (schematic ring, band 3) it ended on
  two more false points, vbp at 0.22 V, and the regulator's base line 70 mV low. A 1 TOhm shunt on every node
  cured tt but not the check deck, and source stepping alone (gminsteps=0) left one false point. The deck now
  seeds every node from a deck of its own with hold high, which Newton solves on the running ring's side, and
  checks every point against the running ring, and every snapshot then lands on the true point. Bench model
  at tt then gives 5.0 to 5.5 ps, and the second method's deck runs through as well.
- After the trim table was refilled with the regulated ring, the least bandwidth at tt moved to N = 18 in band
  3, and bench model stopped twice in the seed and held-ring decks there (signoff sim at tt, ring extracted).
  First, the seed check read the frequency sensor's output, 3.3 GHz held as volts by its behavioural source,
  as a node beyond twice the supply; the check now leaves out every node that a source of the deck holds.
  Second, the held point at one snapshot of eight (s3) settled with vbp at 0.776 V against 0.675 V in the
  running ring, and the V-to-I's degeneration node at 7.0 kV. Every held point there needed gmin stepping,
  since Newton's default 100 iterations did not converge; continuation in four steps from the point before,
  hold high first, and a start at s3 alone all ended on the same false root, and source stepping fell back on
  transient op at two points. With 2000 iterations every point converged directly on the true one, and the
  deck ran in 9.2 CPU-s against 12.2 (scratch copy of the deck under signoff's start-up file).

## Crossings

The short benches ran once at fourteen crossings beyond the five corners (`make crossings` on commit 6a375d4
with the crossings tools added, schematic, the ring extracted where a bench holds it). Three blocks missed a
row or stopped there.

- The output buffer's duty cycle read 44.56% at sf, 1.71 V and -40 C (row outbuf_duty, 45 to 55%). The duty
  at the buffer's input was already 43.58%, set by the ring's minimum tap inverter, and the buffer's four
  stages cancelled each other but for +1%. Attempt 1 (merged): the second stage grew from 1.2/3.0 um to
  3.6/9.0 um, as large as the third. The first stage then drives a fan-out of 9, its slow edges move the duty
  cycle against the tap's error, and the second stage adds little of its own. Over the five corners and the
  fourteen crossings the duty is 48.42 to 52.42% (was 44.56 to 53.50%), the rise time at most 91.77 ps and
  the fall time at most 91.86 ps (bench outbuf, schematic, `signoff sim signoff/strake.toml outbuf` at the
  five corners and `make crossings`, both on commit 21e3de1). The buffer draws 0.79 mW at 1.05 GHz at that
  crossing against 0.75 mW before. Bench ring at the five corners, whose ring drives the buffer, still reads
  0.3987 to 0.7138 GHz, 1.188 to 1.94 GHz and 60.24 to 73.88% (`signoff sim signoff/strake.toml ring` on
  commit 890c458, ring extracted, the rest schematic). The loop, model, spur and retention benches, which also
  hold the buffer, were not rerun. The crossing stays a row in signoff/crossings.toml.
- Bench divider_speed stopped at ff, 1.89 V and 125 C with high passives: its deck for the ring's clamped
  maximum found 2 rising edges in its 1.75 ns window and the row went unmeasured. The ring was running, at
  1.4767 GHz as the mended bench reads it. The window holds three rising edges for certain only above
  about 1.7 GHz, and at tt (1.58 GHz) and ss_hot (1.22 GHz) it had held three by the ring's phase alone. The
  bench now reruns that deck with levels twice as long when the ring is too slow for the first one, as the
  benches ring and retention do, and the row is met there (fin 1.6244 GHz, `make crossings` on commit
  21e3de1). The five corners take the first deck as before. The crossing stays a row in
  signoff/crossings.toml.
- The PFD's outputs crossed further apart than the 5 ps rows allow: up against upb by 7.8 ps at sf, 1.71 V and
  -40 C, 6.68 ps at fs, 1.71 V and -40 C and 6.06 ps at sf, 1.89 V and -40 C, and dn against dnb by 5.01 ps at
  sf, 1.89 V and 125 C (bench pfd_transfer, schematic). At sf the complement's falling edge is late by 8 ps and
  its rising edge early by 7 ps, and at fs the other way round. Its path is the pass gate and one inverter, so
  each of its edges has one pull of a single type, while the true path has a pull of each type on every edge.
  The widths were fitted at the five corners, where both types move together. Attempts on scratch copies of
  the PFD, with a deck that adds the signed skew of each edge to bench pfd_transfer, at the five corners and
  the ten crossings of process and supply:
  1. Cross-coupled inverters on up and upb and on dn and dnb (0.42/0.84 um at minimum length): 28.04 ps on up
     and 31.31 ps on dn at ss_hot, and at least 6.25 ps everywhere. At 0.42/0.42 um and 0.6 um length the
     skew rose to 36.45 ps, because the pair slows the weaker complement driver most, as it did once at
     ss_cold.
  2. The eight output widths of each side refitted against all fifteen corners from their sensitivities, each
     within 15% and the up and dn widths within 2 ps: worst 6.12 ps (up, sf, 1.71 V and -40 C), and ff_hot
     rose to 5.2 ps, past a row that is met today.
  3. A second refit from attempt 2: worst 6.27 ps (up at ss_cold), 6.15 ps at sf, 1.71 V and -40 C.
  No attempt was merged. The PFD stays as it was, with 7.8 ps as the worst crossing figure, and the case is
  listed in signoff/pending. A fix needs complementary outputs whose paths hold the same pull types on both
  edges, which the present output stage cannot give.

## CI time

- Before: `signoff run signoff/strake.toml` on a clean clone of commit ec7d88a, on this machine (8 vCPU AMD
  EPYC at 2.0 GHz, one thread a core), with signoff/ring.toml beside it at nice 19 and other simulations on the
  machine, took 370 CPU-minutes (367 user, 2.6 system) and 68.6 minutes of wall time, and ended in SIGNOFF
  FAIL: bench model at tt ran past its 10 minutes in the jitter estimate, bench loop at ff_cold and ss_cold
  past its 40, and the fault ibase_filter_switch_on_en then failed without its fault. signoff/ring.toml took
  34.6 CPU-minutes and passed. Wall minutes per bench, summed over its corners (about its CPU time): loop 127
  and more (1885 CPU-s a corner at tt, 1522 of them the transistor run), ring 40, model 31 and the time-out at
  tt, spur 31, retention 31, counter_states 27, pump 27 (77 s a sample), pfd_transfer 19, divider_speed 17,
  cpump_pulse 12 and its fault 14. In the same run bench loop read spe_ps -39.99 at ss_hot with the offsets
  spreading 6.37 ps over the cycles ahead of the step (0.3 to 0.4 ps at the other corners): the loop was still
  pulling in when that figure was taken. In the run below spe_ps reads 4.63 ps on the transistor loop at tt
  and 0.35 to 5.06 ps on the settling run at the other corners, 0.74 at ss_hot.
- Jobs at once cost CPU time: one oscillator deck alone took 9.6 CPU-s, and with 2, 4, 6 and 8 copies running
  at once each took 12.4, 14, 14.6 and 18.6. Sign-off now runs at most four jobs (the Makefile's JOBS), and the
  two configurations one after the other.
- What changed: bench loop runs the whole transistor loop at tt only, and at the other corners the
  specification's split (a settling run with the ring and dividers behavioural and fitted to the band's curve,
  and ten cycles of the transistor loop started in lock); one stepped oscillator deck serves every band and
  control level that a bench needs; the jitter estimate runs four ring copies on one bias with 21 kicks; the
  pump and spur decks take single cycles at three offsets in one run; the counter, PFD, pump-pulse and bias
  decks run shorter with tolerances that hold their figures; parallel copies in the bias and V-to-I became
  multi-finger devices, which the simulator evaluates once.
- After, first run: CI's run of commit 894ea6d on its own machine took 1585 s of wall time. Its bench times:
  loop 13.0 wall minutes at tt and 3.6 to 4.7 at the other corners, model 5.2 at tt and 3.0 to 3.3 elsewhere,
  ring 0.4 to 0.6, spur 0.6 to 0.7, pump 0.1 to 0.3 a sample; 68.2 CPU-minutes printed by the command benches
  and 6.9 wall minutes of single-thread decks in signoff/strake.toml, 1.8 CPU-minutes in signoff/ring.toml.
  Every time-out was at least 3.8 times its run's wall time. The run then failed in the last lines of .ci/run:
  an apostrophe inside awk's single-quoted program ended the quote, and bash stopped with a syntax error before
  it printed the total. The line is reworded, and a test runs `bash -n` on the script.
- After, on this machine: .ci/run on a clean clone of commit e427592 with an empty HOME, nothing else running,
  passed in 26.0 minutes of wall time and 79.5 CPU-minutes (78.4 user, 1.1 system): the tests 51 s of wall
  time, signoff/ring.toml 64 s and 3.0 CPU-minutes (SIGNOFF PASS), signoff/strake.toml 1435 s and 75.2
  CPU-minutes (SIGNOFF OPEN, open only on the three flow rows). Wall minutes per bench: loop 13.3 at tt and
  3.7 to 5.3 at the other corners, model 4.6 at tt and 2.9 to 3.2 elsewhere, the model's fault 3.4, ring 0.4 to
  0.7 a corner in each configuration, retention 0.8, divider_speed 0.5 to 0.7, spur 0.5 to 0.6, counter_states
  0.4 to 0.5, pfd_transfer 0.2, pump 0.1 to 0.3 a sample. The smallest margin of a time-out over its run's wall
  time was 4.3 (bench model at tt), and every other was at least 5.6.
- With the controller's flow, the crossing configuration and the TSPC counter in: .ci/run on a clean clone of
  commit 274a834 with an empty HOME, nothing else running, passed in 23.1 minutes of wall time and 70.0
  CPU-minutes, with SIGNOFF PASS on all three configurations. Bench flow took 3.3 minutes of wall time and 4.8
  of CPU, loop 12.3 at tt and 3.3 to 4.5 elsewhere, model 3.4 at tt and 2.0 to 2.2 elsewhere. The smallest
  time-out margin was 5.9 (bench model at tt).
- Attempts that did not hold their figures, each replaced:
  - A 50 ps maximum step in the whole transistor loop at tt left it short of the bench's lock criterion
    ahead of the step, so the loop deck steps at most 40 ps.
  - The ten transistor cycles align ref to fb's first rise. Where fb started high the first rise came at once;
    ref now starts on fb's first rise after a low (13.5 and 15.3 ns at ss_cold and ff_cold). The stop command
    took the end time rounded to six digits and cut the last cycle, so the runs end 1 ns past it.
  - The tuning deck's 3.5 ns wait after a step of vctrl read band 0's vmid point at ss_hot 0.09% low and the
    oscillator gain at the N = 20 lock point 1.3% low; it waits 4.5 ns.
  - The pump deck's offsets 150 ns apart left 1.6% of one offset's charge in the next; they are 300 ns apart.
  - Several counters in one transient ran slower than the same starts one after another (81 s against 38 s
    for ten starts), so each start keeps its own run of two clocks.
  - Altering the pump DC deck's sources in place of reparsing saved only the parse: every operating point of
    the bias and pump still needs dynamic gmin stepping, about 1100 Newton iterations.
  - The pump-pulse deck's net charge of equal pulses, about a thousandth of each pulse's, moved by up to 4 ps
    of offset with the maximum step at the default tolerances (0.66 ps at 5 ps, 4.0 at 10 ps, -1.3 at 20 ps,
    tt). With reltol 1e-5, vntol 1 nV and abstol 10 fA it stays within about 0.1 ps from a 5 ps to a 100 ps
    step, and the deck runs three cycles at a 50 ps step.
- tools/plot_lock.py still read four vectors from bench loop's waveform after the bench began to write eight, so
  `make sim` would have ended without its plot. It now reads the bench's own list of vectors, and a test draws a
  plot from a run folder of that shape and fails on one of the old shape.
- Over budget again: .ci/run on a clean clone of commit f5d5421 (this machine, empty HOME, nothing else
  running) passed in 115.2 CPU-minutes and 41.2 minutes of wall time, against 70.0 for commit 274a834. What
  was added: bench release at ss_hot (15.7 CPU-minutes, against 7.2 when it was run alone without the lock
  detector), the lock detector in every settling run (bench loop at ff_cold, ff_hot, ss_cold and ss_hot went
  from 3.3 to 4.5 minutes to 4.9 to 7.5), bench lockdet at five corners and its fault (about 9 minutes), the
  whole loop at tt waiting for its lock rule (12.3 to 17.9), a second logic fault and a longer model run.
  bench release's time-out was 1.9 times its wall time and is now 50 minutes. Not yet done: leaving the lock
  detector out of the settling runs' netlist, whose near output nothing there reads, and a shorter lockdet
  deck, which together should bring the run back near 100.
- Cuts after that run, each measured here on this 8-vCPU machine with other work running, one bench at one
  corner at a time (two at once at most). CPU time is bash's `time` (user and system) around
  `signoff sim signoff/strake.toml BENCH --corner CORNER --out DIR`, before on commit 6d95bc8 and after on the
  change, each in its own folder.

  | change | bench, corner | CPU-s before | CPU-s after |
  |---|---|---|---|
  | lock detector out of the settling runs | release, ss_hot | 541 | 253 and 231 (two runs) |
  | lock detector out of the settling runs | loop, ff_cold (the split's costliest) | 219 | 163 |
  | lock detector out of the settling runs | loop, ss_hot, ss_cold, ff_hot | 142, 165, 178 | 119, 131, 132 |
  | bench lockdet without its read pulse | lockdet, ff_cold (its costliest) | 26.6 | 25.0 |
  | KLU in the whole-loop decks | loop, tt (the whole transistor loop) | 451 | 382 |
  | KLU in the whole-loop decks | loop, ff_cold (the ten cycles' costliest) | 163 | 137 |
  | KLU in the whole-loop decks | loop, ss_hot, ss_cold, ff_hot | 119, 131, 132 | 111, 121, 117 |
  | KLU in bench lockdet | lockdet, ff_cold | 25.0 | 18.7 |

- Lock detector out of the settling runs. Nothing in bench release or in bench loop's settling run (ff_cold,
  ff_hot, ss_cold, ss_hot) reads near, so strake/settling.py leaves the detector out of their netlist and puts
  0.63 fF on each of up and dn in place of its input gate. In a scratch deck (schematic, the detector's up or dn
  driven by a 100 ps ramp to vdd) that gate drew 0.60 to 0.65 fF of charge per volt at the five corners, 0.63 at
  tt. The whole transistor loop at tt and the ten transistor cycles keep the detector, and bench release no
  longer lists it among its cells. The release run took 235 CPU-s against 522, and bench loop's settling run 34
  to 35 CPU-s against 61 to 79. Bench release at ss_hot kept settling_error_pct 3.05, transistor_settling_ns 2620
  and model_settling_ns 2700, and the state at release moved by 0.03 ring cycles. In bench loop's settling run
  settling_ns moved by up to 4% (697.0 to 724.3 ns at ss_hot, 735.9 to 705.3 ns at ss_cold), overshoot by up to
  0.39 points, spe_ps by up to 1.4 ps, and settling_error_pct and overshoot_error_pct with them (5.03 to 1.07 and
  0.63 to 6.47 at ss_hot). That is the settling run's own scatter at its default tolerances. With reltol 1e-4 in
  the settling deck the old and new netlists gave 728.5 and 725.9 ns and 6.48 and 6.46% at ss_hot, and 721.2 and
  717.8 ns and 7.31 and 7.28% at ss_cold, while a 1.9 ns maximum step on the old netlist moved settling_ns by
  under 1 ns.
- Bench lockdet without its read pulse. A 1 ps pulse source put a time point on each reading of near, but the
  stop 5 ps after each reading already puts one there, and near has long settled by then. Without it the deck
  takes 12% fewer time points (4981 to 4430 at ff_cold) and 5% fewer Newton iterations. In three pairs of runs
  side by side at ff_cold (`ngspice -b` on the bench's run.sp with signoff's .spiceinit) it took 23.9 CPU-s on
  average against 24.9, 4% less. Single runs of the bench at the five corners scattered by more than that with
  the load of the machine. The cycles, offsets, search and readings are unchanged. in_window_ok, out_of_window_ok
  and true_lock_ok read 1 at all five corners as before, and window_lead_ps is unchanged. window_lag_ps moved
  from 400 to 410 ps at ff_cold and from 390 to 400 ps at ss_cold and is unchanged elsewhere, and current_lock_ua
  and current_error_ua moved by at most 0.3%. That is within the deck's own scatter, since reltol 1.8e-4 and
  2.2e-4 in place of 2e-4 gave lags of 410 and 400 ps at ff_cold and 410 and 390 ps at ss_cold. With the fault
  lockdet_detector_on_drive applied, true_lock_ok still reads 0 at tt and ss_cold.
- Nothing else in bench lockdet can go without weakening a row. Its 21 cycles are two aligned cycles, the four
  fixed offsets, the aligned cycle after them, six probes a side for a bracket of 40 grid steps and the two
  cycles without fb. Each costs about the same, mostly in the 2 ns after the ref edge. These were tried at tt and
  not kept:
  - reltol 3e-4 and trtol 10 took 19% and 15% fewer time points and moved window_lead_ps from 420 to 410 ps.
  - fb's fall moved onto ref's took 7% fewer and moved window_lag_ps from 440 to 430 ps.
  - 1 ns falling edges on ref and fb took 5% fewer time points but only 1 to 3% fewer iterations (also at
    ff_cold).
  - A 5 ns maximum step and a 20 ps print step changed no figure and under 1% of the time points.
  - ngspice does not apply an option changed between a stop and its resume, so the tolerance cannot be coarser in
    the cycles that read far from the window's edges.
- KLU in the whole-loop decks. In the ten cycles at ff_cold, ngspice's default solver spent 18 of the transient's
  88 CPU-s factoring and solving the matrix of some 3200 equations, and KLU 10 of 68, its matrix also loading
  faster. With `.option klu` in bench loop's loop deck (which the seed deck shares) the transistor run at tt took
  362 CPU-s against 430, and the ten cycles 59 to 85 CPU-s against 69 to 112. KLU stopped the first ten-cycle run
  with 'KLU mode cannot create a new element' and then 'out of memory', since a .nodeset needs a matrix entry on
  its node that KLU's fixed pattern can lack where only voltage sources touch the node (vdd, for one, reaches the
  blocks only through the supply meters). The seeds now leave out every node that a source of the deck holds
  (vdd, en, fast, hold, the trim, band and mode bits and refsource), which the sources fix anyway, and the run
  goes through. The lock gate stepped at cycle 11 as before, the rows held at all five corners, and power_mw at
  tt stayed 7.270 mW. The other figures moved within the runs' own scatter. To measure that scatter, the tt run
  was repeated with the default solver and only the shorter nodeset list:
  - settling_ns 716.4 ns before, 751.2 with the shorter nodeset list alone, 712.9 with KLU
  - overshoot_pct 9.00, 9.15 and 8.70, spe_ps 36.45, 32.53 and 36.40
  - settling_error_pct 9.03, 4.05 and 8.30, overshoot_error_pct 2.66, 1.24 and 4.86
  - in the ten cycles the offsets moved by up to 30 ps against steps of 2 ns (up to 27 ps at ff_cold with the
    shorter nodeset list alone), and transistor_count_ok and transistor_sign_ok stayed 1.
- KLU elsewhere. In bench lockdet it took 12 to 17% less CPU time in paired runs of the deck at the five corners
  on the same time points and Newton iterations, and every figure printed the same to its last digit. With the
  fault lockdet_detector_on_drive, true_lock_ok still reads 0 at tt. In the stepped oscillator deck it saved
  about 4% (tuning deck at tt, identical frequencies), and in bench loop's settling run about 5%, so neither was
  changed. In bench release at ss_hot it took 169 CPU-s against 212 but moved transistor_settling_ns from 2620 to
  2600 ns (settling_error_pct 3.05 to 3.85%), while a 1.9 ns maximum step left both as they were, so release
  keeps the default solver. KLU must stay out of decks with .noise (the jitter estimate).
- The ten cycles' operating point took 8 to 37 CPU-s of each run, through dynamic and then true gmin stepping at
  ff_cold and ss_cold. Source stepping alone (gminsteps=0) found the same point in 710 Newton iterations against
  5275 at ff_cold, but failed at ss_cold, where ngspice fell back to a transient operating point that did not end
  on the running ring. A larger itl1 did not help. The operating point was left as it is.
- Jobs at once, again. Run one or two at a time here, with other work on the machine, bench loop at tt took 451
  CPU-s before these cuts, against 17.9 CPU-minutes (1074 s) in CI's run of f5d5421 with four jobs at once and
  nothing else running, and bench release at ss_hot 541 against 15.7 CPU-minutes (942 s). That is 2.4 and 1.7
  times, more than the 1.45 that the small oscillator deck gave at four jobs, so the large decks may lose more to
  sharing the machine. Fewer jobs could save more CPU time than the cuts above, at some cost in wall time. Only a
  whole CI run can show it, so JOBS was left at four.

## Supply-ripple tones

The transient check of the supply_ripple row (`make supply-tones`, tt, N = 16, band 4, trim 6, ring extracted and
the rest schematic) runs the whole transistor loop with a 10 mV peak-to-peak sine on vdd.

- The first run at 5 MHz fitted the tone on clk_out's edges of that run alone and read 8.87 ps against the model's
  4.43 ps. The loop was still pulling in: it starts from the model's lock vctrl (0.8659 V), while the transistor
  loop settles near 0.881 V, so the fb - ref offset fell from 1.24 ns at 0.2 us to 33 ps at 2.1 us and moved
  80 ps over the fitted span. The fit's offset and drift leave the curvature of that tail in the tone. Each tone
  is now fitted on its edges less those of a quiet run (vdd steady) from the same start, edge by edge, and at
  5 MHz the figure became 5.69 ps. The single-run fit is still printed beside it.
- The runs at 0.7 MHz stopped with "compose: too many args" and then "RHS ... invalid". ngspice's compose takes
  about a thousand values (999 passed and 1023 failed in a probe), and bench loop's list of reference edges for
  291 cycles held 2328. ngspice went on without ref for the whole 5.8 us, so the error only surfaced at the end,
  after 25 CPU-minutes a run. The tone runs now alter ref into a pulse source at fb's first edge, with the same
  100 ps edges and half-period high time.
- With the regulator, the output buffer and prescaler on vdd_osc and the whole loop's new start: .ci/run on a
  clean clone of commit 0465b0b with an empty HOME and shared/ beside it, nothing else running, took 43.8
  minutes of wall time and 131.6 CPU-minutes, over the 100 of the budget, and exited 1. signoff/ring.toml and
  signoff/crossings.toml passed (53 and 38 s of wall time); signoff/strake.toml took 2489 s and 7603 CPU-s, its
  spec rows open only on the two pending rows, and failed on the fault vref_from_vdd_fraction, whose patch no
  longer applied to the regulator after vref was trimmed to 0.73 V. The patch was rewritten against it (commit
  after 5d495ef) and its run of bench model at tt repeated outside CI on a patched copy: "row supply_ripple,
  missed" at 24.0 ps against 9.2 unpatched. CI was not run again. The largest runs,
  in CPU-minutes: bench loop 15.6 at tt, 11.5 at ss_cold (its first pair of shunts fails and the second
  serves), 5.1 to 6.1 at the other corners; bench model 6.1 at tt and 4.1 to 4.7 elsewhere; bench release 6.2 at
  ss_hot; the two regulator faults, each a run of bench model at tt. The smallest time-out margin was 3.3 (bench
  model at tt). Cutting the run back under 100 CPU-minutes is left open: the whole loop's start ladder at
  ss_cold, the second regulator fault and the tt whole loop's longer run are the largest places to look.
