Design review
=============

The plan was reviewed before any circuit was drawn, by reading the specification, the locked limits and the
architecture and working concrete cases through them. A second reading of the plan added two cases (R-11 and
R-12). R-11 was confirmed by simulation of the oscillator with the real bias, and R-12 concerns the
controller, which is not written yet. Each row names the failing case, its severity, the fix that the plan carries and the test or run that
covers it. The last column says whether that test or run exists yet in this repository.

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
     - bandwidth_low and bandwidth_high at every corner and N; a model unit test on a loop of known -3 dB
       frequency
     - no (model not built)
   * - DR-2
     - serious
     - Zero and pole a factor of four from crossover leave 53 degrees at 2.4 MHz once the half-period
       sampling delay is counted.
     - Zero and pole a factor of five away (C1/C2 = 24) with the lower crossover of DR-1.
     - phase_margin at every corner and N with the delay; a model unit test of the delay's phase
     - no (model not built)
   * - DR-3
     - serious
     - Lock on two equal successive counts accepts a railed loop (62, 62), a dead ring (0, 0), and raises
       loss of lock on a true lock with a count of 63 then 65.
     - Lock after two windows of 64 +- 1, loss of lock on any window outside 64 +- 1, always against 64.
     - logic bench cases: railed loop, dead fb, lock with +-1 count jitter
     - no (controller not built)
   * - DR-4
     - serious
     - cal_fail judged at vmid misses a ring that cannot reach 1.05 GHz and flags a target reachable away
       from vmid.
     - cal_fail when lock is not declared within 16 windows of releasing hold.
     - logic bench cases: target beyond band 0, beyond band 7, reachable only away from vmid
     - no (controller not built)
   * - DR-5
     - minor
     - Keeping a bit whenever the count exceeds 64 always locks in the lower half of a band.
     - A bit stays set when the count is 61 or more.
     - bench loop picks its band by this rule (unit-tested in tests/test_measure.py); model run printing the
       lock vctrl at every corner and N
     - partly (loop bench and its test; model not built)
   * - DR-6
     - minor
     - vmid's divider has about 22 kOhm of source resistance, so parking C1 through it leaves vctrl 0.2 V low
       in the first count window.
     - A unity-gain buffer of vmid drives vctrl while hold is asserted, and hold is asserted from reset.
     - pump bench printing vctrl's settling to within 10 mV of vmid during the bias wait
     - yes (benches/cpump_hold.sp)
   * - DR-7
     - minor
     - A mode write just after reset restarts the search inside the bias wait and flips the first band
       decision.
     - A write or restart during the bias wait is held until the wait ends.
     - logic bench case: mode write during the bias wait
     - no (controller not built)
   * - DR-8
     - serious
     - CI time did not close with the characterisation repeated inside a 25-minute transistor loop.
     - Bench loop measures only what it needs. 100 ns of the transistor loop is timed first, and the split
       of the specification is used past 25 minutes a corner.
     - the 100 ns timing in the failure log; CI prints the time of each bench
     - yes
   * - DR-9
     - minor
     - One bias filter cannot both settle within the 1.6 us before the first count and hold the bias's
       jitter share near 3 ps.
     - Filter below 150 kHz, bypassed by fast for the first 32 cycles.
     - bias start-up on a fast and a slow supply ramp at ss_hot and ff_cold; the jitter model's bias term
     - partly (start-up decks; jitter model not built)
   * - DR-10
     - minor
     - A divider asked to run at 1.2 times a linear V-to-I's maximum needs 0.95 GHz of the counter at ss_hot.
     - The V-to-I is clamped within 10% of band 0's frequency at 1.2 V, and the divider counts at 1.1 times
       that bound.
     - divider bench at 1.1 times the clamped maximum; counter from each unused state
     - yes (benches/divider_speed.sp, benches/counter_states.sp)
   * - R-11
     - serious
     - The band is frozen at start-up. A part that calibrates at -40 C and warms to 125 C sees its ring's
       base current rise with temperature, so vctrl can leave the control range and lock is lost with no
       new search. Every corner row still passes, because each corner searches at its own temperature.
     - Compensate the ring's base current over temperature so that a band searched at either end stays
       inside the control range across the whole range.
     - a bench that locks at each temperature end with the band and trim chosen at the other
     - no (listed in signoff/pending). The drift was simulated on the oscillator with the band searched at
       each end (tt, 1.0 GHz), and one compensation attempt is recorded in the failure log
   * - R-12
     - serious
     - A ring or divider that stops after lock leaves the fb-domain counter at its last count of 64. The
       window start never reaches it through a synchroniser clocked by fb, so every later window reads 64
       and lock stays set on a dead loop.
     - The ref domain clears the fb counter asynchronously before each window and reads it a fixed number
       of ref cycles after the window closes, with no acknowledgement from the fb domain.
     - logic bench case: fb stops after lock, then a restart
     - no (controller not built)
