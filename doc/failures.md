# Design failures

Each note gives a failure as it was met, its cause and the fix. Every figure is from a schematic simulation
of the block named, at the corner named.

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

## Divider

- A plain Johnson counter with mode-selected feedback had parasitic loops (period 3 in mode 01, period 2 in
  mode 10, a wrong 8-cycle loop in mode 00). The second flip-flop's next state q1(q0 + q2) removes them, and
  every unused state now falls into the count within 12 clocks.
- A TSPC output held high across a clock edge dipped to 1.19 V at ss_hot. A wider stage-2 NMOS (1.5 um) and a
  narrower stage-3 NMOS (0.84 um) raised the low point to 1.345 V.
- The speed deck's stop time was nine times too long, and the unused-state deck captured too few output edges
  to judge mode 00 from state 5. Both decks were corrected.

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
  The worst skew is 3.6 ps (ss_cold) and the net charge at zero offset is within 3.8 ps of phase. The widths
  at half swing now differ by 29 to 51 ps at zero offset, so the transfer row takes the change from zero
  offset.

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
  compensation left no margin there. The case stays open.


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
