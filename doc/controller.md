# Controller

strake_ctrl is the PLL's controller, written in synthesisable SystemVerilog and clocked by the 50 MHz
reference. It powers up the bias, searches the oscillator band, sets the pump trim from a table, qualifies lock
and holds a small register block. fb and the lock detector's near are treated as asynchronous, and fb can stop
at any time.

| file | contents |
|---|---|
| rtl/strake_ctrl.sv | sequencer, band search, trim table, lock qualification, registers |
| rtl/strake_fb_counter.sv | fb-domain window counter with a Gray-coded copy of its count |
| rtl/strake_sync.sv | two-flop synchroniser with an asynchronous clear |
| rtl/trim_table.mem | trim for each (mode, band), read with $readmemh |

## Ports

| port | direction | width | description |
|---|---|---|---|
| ref_clk | in | 1 | reference clock, 50 MHz |
| rst_n | in | 1 | reset, active low, asserted asynchronously and released through a two-flop synchroniser |
| fb | in | 1 | divided oscillator clock, asynchronous |
| near | in | 1 | lock detector's output, high while the phase error at the PFD is inside its window, asynchronous |
| addr | in | 3 | register address |
| wdata | in | 8 | write data |
| we | in | 1 | write enable, sampled on the rising edge of ref_clk |
| rdata | out | 8 | read data of addr, combinational |
| en | out | 1 | bias enable |
| fast | out | 1 | bias filter bypass |
| hold | out | 1 | pump off and vctrl driven to vmid |
| band | out | 3 | oscillator band, 0 is the fastest |
| trim | out | 4 | pump current trim, reset code 8 |
| mode | out | 2 | divide mode, 0, 1 and 2 give N = 16, 18 and 20 |

Every output to the analog macro comes straight from a flop. The parameter TRIM_FILE holds the path of the trim
table, and READ_DELAY (8) the number of ref cycles from the close of a count window to the read of its count.

## Sequence

All times are ref cycles of 20 ns.

1. Reset asserts hold with en and fast low, band 0, trim 8 and mode 0. Two cycles after rst_n rises the
   sequencer raises en and fast together. fast falls after 32 cycles and the bias wait ends after 64.
2. The search sets band[2], band[1] and band[0] in turn. Each step sets its bit, waits 16 cycles with the fb
   counter cleared, counts fb over a 64-cycle window and reads the count 8 cycles later, 88 cycles in all. The
   bit stays set when the count is 61 or more.
3. trim is loaded from the table at address {mode, band}, hold is released and cal_done is set.
4. Tracking windows then follow every 74 cycles (2 to clear, 64 to count, 8 to read). Lock is asserted once
   near has been high for 64 successive cycles and the last window counted 63 to 65. It falls as soon as near
   falls or a window counts outside that range, and every fall sets the sticky loss-of-lock bit. Lock can be
   asserted again on the same terms, while loss of lock stays set until it is cleared by writing 1 or the
   sequence starts again.
5. cal_fail is set when 16 tracking windows are read without lock, counted from the release of hold or from the
   last time lock was high. The band is kept and tracking goes on.

## Lock

The lock detector in the macro compares the width of up XOR dn at the PFD, which equals the phase error, with a
window of about 0.4 to 0.48 ns on either side (0.45 ns on both sides in the model until the detector's bench gives
each corner's figures). It gives its verdict on each PFD cycle at the later of the two edges
and drops near at once when the XOR stays high past the window, as it does in a cycle slip or when fb stops.
near is taken into the ref domain by a two-flop synchroniser (near_sync), so the verdict on the cycle of ref edge
k reaches near_synced at edge k + 2. The flow holds near's path to the first flop within 10 ns, so that a
verdict settled a nanosecond or two after edge k is taken at edge k + 1.

lock is a gate of near_synced, the 64-cycle run of near_synced, the last window's result and the tracking phase,
not a flop. It therefore falls at edge k + 2 itself, within two reference cycles of an error beyond the window
or a slip. The count windows stay as a coarse check of the frequency.

A loop whose phase is already inside the window at the release of hold is locked with its first tracking
window, 404.5 reference periods after rst_n rises (8.09 µs), or 64 periods later when the mode is written after
reset. Otherwise lock comes 65 to 66 periods after near's last rise. tests/test_controller.py holds the RTL
and the harness to these counts.

## Count windows

The fb-domain counter is cleared asynchronously by a ref-domain flop before each window opens, so a stopped
fb reads 0 and never the count of an earlier window. The clear is released one ref cycle before the window
opens, so every fb-domain flop leaves it with zero at its input. The window gate reaches the fb domain through a
two-flop synchroniser, and the counter keeps a Gray-coded copy of its count that the ref domain takes through
another two-flop synchroniser. No handshake comes back from the fb domain.

The count is read 8 ref cycles (160 ns) after the gate closes. The slowest fb that the search counts is band 4
at ss_cold in its first step, about 36 MHz on the first ring. Its gate closes within three fb periods (83 ns),
and the synchroniser into the ref domain adds two ref cycles. A read that still meets an fb edge is off by one
at most because of the Gray code. The count saturates at 255.

## Registers

| address | name | bits | access | reset |
|---|---|---|---|---|
| 0 | MODE | [1:0] mode | read, write | 0 |
| 1 | CONTROL | [0] restart, [1] override | write 1 to restart (reads 0), override read and write | 0 |
| 2 | MANUAL | [2:0] manual band, [7:4] manual trim | read, write | 0x80 |
| 3 | STATUS | [0] lock, [1] loss of lock, [2] cal_done, [3] cal_fail | read, write 1 to clear loss of lock | 0 |
| 4 | CODES | [2:0] band, [7:4] trim, as driven | read | 0x80 |
| 5 | COUNT | [7:0] count of the last window | read | 0 |
| 6, 7 | | | read 0, writes ignored | 0 |

Writing mode 0, 1 or 2, or writing 1 to restart, starts the sequence again from the bias wait with hold
asserted, fast raised again for 32 cycles, band 0, trim 8 and the status cleared. en stays high, so it only ever
rises together with fast. A write of mode 3 is ignored and the old mode is kept. A mode write or restart made
during the bias wait is held until the wait ends, and then starts the sequence again, because the bias is still
settling and would spoil the first band decision. The last mode written during the wait is the one applied.

With override set, band and trim follow the MANUAL register, and a sequence that reaches the end of the bias
wait or is in the search goes straight to tracking with hold released. Clearing the override brings back the
automatic codes, which are band 0 and trim 8 when the search was skipped, so a restart should follow.

Note that a write in the two cycles after rst_n rises is lost, because the register block is still held by the
reset synchroniser.

## Trim table

rtl/trim_table.mem holds 32 lines of one hex digit, optionally after `//` comment lines, and line k is the trim
of address k = {mode[1:0], band[2:0]}. The mode-3 lines are unused and hold 8. The file is read at elaboration,
so a changed table needs a new simulation or synthesis run.

## Verification

The reset test (benches/logic/reset_tb.sv) checks every output and the read data of every address with reset
asserted before the first ref edge, after it, after the release and after three more edges, and prints the
number of unknown bits as reset_unknowns.

The logic bench (benches/logic.py, bench `logic`) drives the RTL in Icarus through cocotb. strake/cosim.py
closes the loop around strake.model.Loop. It puts out a ref edge every 20 ns, hands the sampled outputs to the
loop for the following period, and turns the loop's fb edges into 2 ns pulses on fb. near is driven by
strake.model.LockDetector from the loop's record of up XOR dn, at the times the detector would change it (1 ns
after the later PFD edge, or after the end of the window). When a case takes fb away from the controller, near
falls as the detector would with a stopped fb. A new loop and detector are created at the reference edge where
the mode output changes. Every case checks that en never rises without fast.

The harness records the model's phase error (fb − ref) of every PFD cycle. Every case that reaches lock, and
every case below that must not, checks that lock is low at the second reference edge after the cycle of any
error beyond 0.5 ns (the reference edge is the cycle's first edge when fb lags and its second when fb leads).

| case | what it shows |
|---|---|
| lock_CORNER_nN | lock at each corner's fitted parameters and N = 16, 18, 20, with the band the search must pick, each search count within 1.5 of the band's count at vmid, the table's trim, and three more windows in lock |
| beyond_band_0 | band 0 at its top 15% below the target: band 0, no lock, cal_fail with the 16th window |
| beyond_band_7 | band 7 at its bottom 15% above the target: band 7, no lock, cal_fail |
| railed_loop | band 0 tops out 3.1% short and counts 62: no lock, cal_fail |
| fb_dead_from_reset | no fb edge: every count 0, band 0, cal_fail |
| target_below_vmid | band 7 is 6% fast at vmid: band 7 is kept and the loop locks below vmid |
| target_above_vmid | band 0 is 7% slow at vmid: the loop locks in band 0 above vmid |
| fb_stops_after_lock | fb stops halfway through a window: that window counts short, the next counts 0, loss of lock is set and stays set after lock returns |
| count_jitter_in_lock | fb edges moved 3 ns either side of the ref edges: windows count 63 and 65, lock holds |
| mode_write_in_bias_wait | a mode write early in the bias wait waits for its end, then the sequence starts again at the new N |
| restart_in_bias_wait | a restart in the bias wait waits for its end |
| mode_3_refused | mode 3 written in the bias wait and in lock changes nothing |
| restart_during_search | a restart in the second search step goes back to the bias wait with hold and fast, then locks |
| reset_in_window | reset inside a tracking window clears every output and status, then the controller locks again |
| manual_override | the override skips the search and drives the manual band and trim |
| register_map | reset values, read-only registers and undefined addresses |
| ring_pinned_1p0_fast, ring_pinned_1p0_slow, ring_pinned_1p5_fast, ring_pinned_1p5_slow | every band clamped 1.0 or 1.5% fast or slow of 1.0 GHz at tt: the windows count 63 to 65, the ring slips, no lock, cal_fail with the 16th window |
| railed_1_percent_short | band 0 tops out 1% short at tt, N = 20, and counts 63 or 64: no lock, cal_fail |
| weak_pump_slips | pump currents at an eighth at tt, N = 20: the loop pulls in through cycle slips and ends locked or with cal_fail |
| override_in_search_ss_cold | the override set in the second search step at ss_cold, N = 16, with band 4, which tops out 1.2% slow: no lock, cal_fail |
| ring_pinned_fast_after_lock, ring_pinned_slow_after_lock | the ring clamped 1.5% fast or slow after lock at tt, N = 16: lock falls on the phase error, loss of lock, cal_fail 16 windows later |

The bench prints `failures` (cases that failed or could not run) and `reset_unknowns`. The planted faults
fb_count_clear_on_fb and lock_flag_registered (a lock flag one flop later) must each make it report a failure. Yosys synthesises the
RTL (`read_slang`, `synth -top strake_ctrl`) without latches, and a unit test keeps it so.

## Results

Each case line of bench logic prints the band, trim and lock time it reached, so the bench's own log is the
record of the search at each corner and N. The figures below are from `signoff sim signoff/strake.toml logic`
on commit f5d5421, which loads the loop model fitted at each corner (drawn ring extracted, the other blocks
schematic) from tests/cases, with the detector's window from bench lockdet at each corner (0.39 to 0.44 ns).

- All 39 cases pass and the reset test finds no unknown bit.
- The 15 lock cases lock 9.19 to 11.21 µs after rst_n rises, the mode write and second bias wait included at
  N = 18 and 20. weak_pump_slips locks at 17.45 µs after slipping through its pull-in.
- The nine phase-lock cases (the ring pinned, band 0 railed 1% short, the weak pump, the override at ss_cold
  and the ring pinned after lock) all fail against the RTL of commit e836cfe, which declared lock on two
  windows of 64 ± 1, given an unused near port (benches/logic.py in a scratch copy of the tree).
- With tests/faults/lock_flag_registered.patch applied, both cases that pin the ring after lock fail.
- The bench took 49 CPU-seconds on a loaded machine, where it had taken 25 before the new cases.

Bench model at ss_hot (`signoff sim signoff/strake.toml model --corner ss_hot` on commit 8b4e0c5, model fitted
to the drawn ring, extracted, and the other blocks' schematics) gives these times from rst_n rising:

| N | lock_us | settle20_us |
|---|---|---|
| 16 | 9.53 | 10.51 |
| 18 | 9.85 | 10.85 |
| 20 | 11.11 | 12.07 |

Yosys (`read_slang`, `synth -top strake_ctrl`) maps the RTL with the committed trim table to 511 generic cells,
110 of them flops, with no latch.
