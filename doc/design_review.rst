Design review
=============

The plan was reviewed before any circuit was drawn, by reading the specification, the locked limits and the
architecture and working concrete cases through them (DR-1 to DR-10). The first transistor loop was then read
as netlists, benches and waveforms, its ring and loop were run at four crossings beyond the first three corners,
and the changed plan was read once more (R-11 to R-22). R-23 came with the drawn ring. The landing of the
drawn ring was then read as netlists, plots and benches, run against the model, from a supply ramp and at
three supplies, and its CI was repeated on a slower machine of the same kind (R-24 to R-34). Each row names the failing case, its severity, the fix
and the test or run that covers it. The last column says whether that test or run exists in this repository.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 20 10

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
     - exists
   * - DR-1
     - serious
     - Bandwidth was taken as the crossover. With R 11 kOhm, C1 29 pF, C2 1.9 pF, 40 uA and N = 20 the
       closed-loop -3 dB point is 3.5 MHz, above the specification's 2.5 MHz.
     - Bandwidth is the closed-loop -3 dB of the phase transfer. Crossover near 1.2 MHz with R 11 kOhm,
       C1 60 pF, C2 2.4 pF and 24 uA at trim 8.
     - bandwidth_low and bandwidth_high at every corner and N (bench model); a unit test of a loop with a
       known -3 dB frequency (tests/test_model.py)
     - yes
   * - DR-2
     - serious
     - Zero and pole a factor of four from crossover leave 53 degrees at 2.4 MHz once the half-period
       sampling delay is counted.
     - Zero and pole a factor of five away (C1/C2 = 24) with the lower crossover of DR-1.
     - phase_margin at every corner and N with the delay (bench model); a unit test of the delay's phase
       of wc*T/2 (tests/test_model.py)
     - yes
   * - DR-3
     - serious
     - Lock on two equal successive counts accepts a railed loop (62, 62), a dead ring (0, 0), and raises
       loss of lock on a true lock with a count of 63 then 65.
     - Lock after two windows of 64 +- 1, loss of lock on any window outside 64 +- 1, always against 64.
     - logic bench cases railed_loop, fb_dead_from_reset and count_jitter_in_lock
     - yes
   * - DR-4
     - serious
     - cal_fail judged at vmid misses a ring that cannot reach 1.05 GHz and flags a target reachable away
       from vmid.
     - cal_fail when lock is not declared within 16 windows of releasing hold.
     - logic bench cases beyond_band_0, beyond_band_7, target_below_vmid and target_above_vmid
     - yes
   * - DR-5
     - minor
     - Keeping a bit whenever the count exceeds 64 always locks in the lower half of a band.
     - A bit stays set when the count is 61 or more.
     - the RTL's search in the logic bench; bench model prints the lock vctrl of every band the search can
       end on at every corner and N
     - yes
   * - DR-6
     - minor
     - vmid's divider has about 22 kOhm of source resistance, so parking C1 through it leaves vctrl 0.2 V low
       in the first count window.
     - A unity-gain buffer of vmid drives vctrl while hold is asserted, and hold is asserted from reset.
     - vctrl_hold_settling (bench cpump_hold, on the real bias and filter from a supply ramp)
     - yes
   * - DR-7
     - minor
     - A mode write just after reset restarts the search inside the bias wait and flips the first band
       decision.
     - A write or restart during the bias wait is held until the wait ends.
     - logic bench cases mode_write_in_bias_wait and restart_in_bias_wait
     - yes
   * - DR-8
     - serious
     - CI time did not close with the characterisation repeated inside a 25-minute transistor run.
     - Bench loop measures only what it needs. 100 ns of the transistor loop is timed first, and the split
       of the specification is used past 25 minutes a corner.
     - the 100 ns timing in the failure log; CI prints the time of each bench
     - yes
   * - DR-9
     - minor
     - One bias filter cannot both settle within the 1.6 us before the first count and hold the bias's
       jitter share near 3 ps.
     - Filter below 150 kHz, bypassed by fast for the first 32 cycles.
     - bias start-up on a fast and a slow supply ramp at five corners; the bias term of the jitter estimate
       (bench model at tt)
     - yes
   * - DR-10
     - minor
     - A divider asked to run at 1.2 times a linear V-to-I's maximum needs 0.95 GHz of the counter at ss_hot.
     - The V-to-I is clamped within 10% of band 0's frequency at 1.2 V, and the divider counts at 1.1 times
       that bound.
     - divider_at_speed (bench divider_speed); counter_recovery (bench counter_states)
     - yes
   * - R-11
     - serious
     - The band is frozen at start-up. A part searched at -40 C at tt picks band 0, which spans 1.54 to
       1.88 GHz at 125 C, and a part searched at 125 C picks band 6, which spans 0.44 to 0.73 GHz at -40 C.
     - A ring whose frequency at fixed band and vctrl is nearly flat over temperature: a Vgs/R bias core on
       xhigh_po poly, lvt ring inverters and a V-to-I whose falling threshold cancels the ring's slowing.
     - temperature_retention (bench retention) at the three process and supply pairs: search at one end,
       run at the other, both directions, both bands where a count lies within one of 61
     - yes
   * - R-12
     - serious
     - A ring that stops after lock leaves the fb counter at 64, and lock stays set on a dead loop.
     - The ref domain clears the fb counter asynchronously before each window and reads it eight ref cycles
       after the window closes, with no acknowledgement from the fb domain.
     - logic bench case fb_stops_after_lock; the planted fault fb_count_clear_on_fb
     - yes
   * - R-13
     - serious
     - The phase-step figures mixed a 0.29% frequency error into the 2 ns step, so the transistor run
       overshot 38% where the linear loop gives 14%.
     - Every bank capacitor's bottom plate has a keeper, so the ring no longer drifts after its start. Bench
       loop locks for 12 reference cycles before the step (on the whole transistor loop at tt, on the
       settling run at the other corners), and the model starts from that run's state at the stepped edge.
     - agreement_settling and agreement_overshoot (bench loop)
     - yes
   * - R-14
     - minor
     - The counter is a Johnson counter whose feedback selects the length, not the TSPC synchronous counter
       with terminal-count decode that the specification asks for.
     - A TSPC synchronous binary counter replaces it. The terminal count is decoded from the mode bits one
       state early into its own TSPC flip-flop, which drives the output and on the next edge clears the
       count and itself. mode 11 counts as mode 10.
     - divider_at_speed and counter_recovery at all five corners
     - yes
   * - R-15
     - serious
     - The pump's three amplifiers were checked only by transient steps, and the hold buffer overshot vmid
       by 83 to 95 mV while C1 charged.
     - AC loop gain of each amplifier with its real load, at least 45 degrees of margin at every corner.
     - pump_amplifier_margin (bench pump_amps)
     - yes
   * - R-16
     - minor
     - The transistor loop ran only at N = 20, while the widest loop is N = 16 at ff_cold.
     - Run N = 16 at ff_cold once with the trim from the table.
     - a recorded run outside CI: `make loop-n16-ff-cold` (Transistor loop runs, section "N = 16 at
       ff_cold"), band 7 and trim 5, locked and settled on the TSPC counter with 24 cycles ahead of the
       step (with 12 its cycles ahead of the step spread 50.79 ps, just past the lock criterion)
     - yes
   * - R-17
     - minor
     - A bias enabled without fast is still 8% low after 8 us, so a restart that re-enables it without fast
       spoils the first band decision.
     - en rises only together with fast, in every path of the controller.
     - an assertion in every logic bench case
     - yes
   * - R-18
     - serious
     - tt and ss_hot both picked band 2 at N = 20 with I_LSB*Kvco 25% apart, which one trim entry cannot hold.
     - I_LSB is mirrored from the same temperature-flat core as the ring's base current, and the trim table
       is filled from the model at all five corners.
     - bandwidth_low, bandwidth_high and phase_margin at five corners (bench model); tools/fill_trim_table.py
       reports the spread of every shared entry
     - yes
   * - R-19
     - minor
     - The divider bench took its speed target from the supply, while the ring is fastest hot.
     - The target is 1.1 times the ring's clamped maximum measured at the same corner in the same run.
     - divider_at_speed at five corners (bench divider_speed)
     - yes
   * - R-20
     - serious
     - At ss, 1.71 V and -40 C band 0 topped out at 0.91 GHz, and at ff and 125 C band 7 ran no slower than
       1.17 GHz.
     - The limits add ss_cold and ff_hot, and the ring is flat over temperature (R-11).
     - every row at five corners
     - yes
   * - R-21
     - serious
     - The retention budget used the typical span and ignored the +-1 count, and band 0 kept only 3% of
       headroom at ss and -40 C.
     - Each corner is budgeted with its own span and the +-1 count, and band 0 holds 1.26 GHz or more at
       1.2 V at ss and 1.71 V at both temperature ends.
     - temperature_retention (both bands near 61); band_high at ss_cold and ss_hot (bench ring)
     - yes
   * - R-22
     - serious
     - At sf, 1.71 V and -40 C the bias stayed in its zero-current state, because the start-up's kick node
       sat below the threshold of the device it drives.
     - A start-up whose devices all have their sources on a rail, sensed from a node that sits at the supply
       in the zero-current state.
     - bias_start_dc at five corners (bench bias_start_dc, from the zero-current operating point); the
       planted fault startup_pull_on_core_b; sf and fs at 1.71 V and both temperature ends, run once outside
       CI on the present bias (benches bias_start_dc and bias_startup_slow in a copy of signoff/strake.toml
       with those four corners added): the bias starts in 129 to 191 ns at all four
     - yes
   * - R-23
     - serious
     - The first extracted ring ran band 0 at 1.2 V at 0.66 of the schematic's frequency at tt (1.105 against
       1.686 GHz), so 1 GHz locked in band 0 near the top of the control range, and band 0 at ss could not
       have reached 1.05 GHz. Each stage node carried about 58 fF of wiring.
     - The fixed loads go, the node tracks are spread, the starving devices are a quarter wider and the bank
       units grow from 3.1 to 3.45 um, in the netlist and the layout together. The trim table is refilled
       from bench model on the extracted ring.
     - band_low, band_high and band_overlap (bench ring, extracted) at five corners in both configurations;
       lock_corners, the agreement rows and the model rows on the extracted ring
     - yes
   * - R-24
     - serious
     - Lock was declared on two windows of 64 +-1, a frequency check of about +-1.6%. A ring pinned 1.0 to
       1.6% off target, a band railed 1% short and a weak pump pulling in with slips were all declared
       locked, and at ss_hot N = 20 the flag rose with 158 ps of phase error still decaying.
     - Lock only after the phase error has stayed within +-0.5 ns for 64 reference cycles, dropped within two
       cycles of a slip, with the count windows kept as a coarse check.
     - logic bench cases ring_pinned_1p0_fast, ring_pinned_1p0_slow, ring_pinned_1p5_fast,
       ring_pinned_1p5_slow, railed_1_percent_short and weak_pump_slips, and the flag checked against the
       model's phase error in every lock case; bench lockdet with its rows at five corners; lock_time and
       settle20_us_nN from bench model
     - yes
   * - R-25
     - serious
     - With the manual override used during the search at ss_cold, the loop stayed on a railed band with
       cal_fail never set, because cal_fail could not be set once lock had been declared.
     - A loss of lock that does not recover within 16 windows sets cal_fail.
     - logic bench cases override_in_search_ss_cold, ring_pinned_fast_after_lock and
       ring_pinned_slow_after_lock
     - yes
   * - R-26
     - serious
     - C1 behind the zero resistor was at 0.61 V at the end of the bias wait at ss_hot while vctrl was at
       0.81 V, so vctrl collapsed on release and the loop slipped cycles.
     - Both capacitors at vmid when hold is released.
     - c1_hold_settling beside vctrl_hold_settling at five corners (bench cpump_hold); bench release from
       reset at ss_hot in CI (release_settling_error) and at the other four corners through make
       release-corners. The release run found the bias's LSB line unsettled at release, which the bias now
       drives harder while fast is high
     - yes
   * - R-27
     - serious
     - The ring follows its supply by 5.8 to 18.9 %/V at the N = 20 lock point, so a 10 mV sine on vdd near
       1 MHz moves the output by 150 to 520 ps peak to peak.
     - A regulator for the oscillator's supply, with a reference independent of vdd and flat over temperature.
     - supply_ripple from bench model at five corners and each N, with the regulator (analog/vreg.spice) and
       the V-to-I's mirrors on vdd_osc; the regulator's benches vreg, vreg_startup_fast and
       vreg_startup_slow at five corners; the planted faults vref_from_vdd_fraction and
       vreg_base_filter_switch_on_en, caught by supply_ripple at tt. supply_ripple is met at tt, ff_cold
       and ff_hot and still missed at ss_hot and ss_cold (signoff/pending)
     - partly
   * - R-28
     - minor
     - About 80% of the random jitter is flicker, 65% from the V-to-I, and no second method checks the
       flicker path.
     - Longer V-to-I and mirror devices at lower density; a flicker check from slow current steps.
     - the regulator's noise as a source of the estimate (random_jitter at tt); make flicker-check, five
       devices each within 3 dB (doc/jitter.md); make jitter-corners at ss_hot and ff_cold; the V-to-I's
       attempts in the failure log
     - yes
   * - R-29
     - minor
     - At sf, 1.71 V and -40 C bench loop's seed forced only the output of the PFD's fb flip-flop, which set
       without an fb edge and held dn high until the first ref edge.
     - Every PFD latch seeded consistently, and the step applied once the bench's lock criterion holds.
     - bench loop seeds every latch of the PFD in its cleared state, starts ref on fb's first rise after a
       low, and steps once its own lock rule has held over 10 cycles, checked in the same run, within 40
       cycles; make loop-crossings runs it at sf, 1.71 V, -40 C and fs, 1.89 V, 125 C (the crossings note)
     - yes
   * - R-30
     - serious
     - A detector that samples up or dn a fixed delay after ref is blind to a fast ring.
     - Compare the width of up XOR dn with a 0.5 ns delay.
     - bench lockdet at leads and lags of 0.3 and 0.7 ns, in true lock and with fb stopped, and its window
       edges, at five corners (lockdet_in_window, lockdet_out_of_window, lockdet_true_lock,
       lockdet_window_lead, lockdet_window_lag); the planted fault lockdet_detector_on_drive; the logic
       bench's rings pinned fast and slow
     - yes
   * - R-31
     - serious
     - A regulator reference copied from a current shaped with temperature would swing vdd_osc from 1.67 to
       1.28 V over the range.
     - A reference independent of vdd and flat over temperature, vdd_osc within +-2% at each corner.
     - vreg_temperature_drift, vreg_dropout and vreg_series_headroom (bench vreg) at five corners, the
       dropout with the ring at its largest current at 1.71 V; temperature_retention (bench retention) on the
       regulated ring at tt, ss_hot and ff_cold, whose searches at one temperature end and runs at the other
       hold ss_cold's and ff_hot's cases
     - yes
   * - R-32
     - serious
     - A supply-ripple row judged with one slope passes a regulator whose rejection falls with frequency.
     - The model uses the transfer from vdd to frequency against frequency, checked by transient tones.
     - supply_ripple uses the .ac transfer from vdd to vdd_osc, vbp and vbn with the ring as its measured
       load, the ring's sensitivity to each, and the output buffer's and counter's own delay on vdd; make
       supply-tones runs the whole transistor loop at tt with the sine at three tones (doc/supply_ripple.md):
       the model was within 30% at 0.7 and 1.2 MHz and 1.55 times the transistor loop at 5 MHz
       (signoff/pending)
     - partly
   * - R-33
     - serious
     - CI took 175 to 192 CPU-minutes where it was built and 408 on a slower machine of the same kind, where
       bench model at tt and the ring's own bench ran past their time-outs.
     - CI held to 100 CPU-minutes where it is built, every time-out three times the bench's time, the
       specification's split of the transistor loop at every corner but tt, and the two configurations run
       one after the other.
     - .ci/run prints every bench run's wall time, CPU time, time-out and margin, and the run's total CPU
       time; the times before and after are in the failure log
     - yes
   * - R-34
     - minor
     - The ring's six phases alternate fall and rise delays and the tapped node carries more load, which a
       fractional divider on the ring's phases would turn into an unshaped pattern.
     - The fractional plan carries the measured rise and fall spread and equal taps on all three nodes.
     - the fractional plan's own review
     - not yet covered
