# Controller

strake_ctrl is the PLL's SystemVerilog controller, clocked by ref. It is not written yet, and signoff/pending
lists it with its bench, its flow and its fault. This note holds the rules that its RTL and bench must keep,
so that the analog benches and the controller agree.

## Sequence

1. Reset asserts hold, so the pump is off and vctrl is driven to vmid. The sequencer enables the bias, asserts
   fast for the first 32 reference cycles and waits 64 cycles in all. Reset must be released only once the
   supply is good, because fast bypasses the bias filters for 32 cycles counted from there. On a 20 us supply
   ramp with fast counted from the start of the ramp, the base current settled 3.3 us after the ramp, far past
   the wait (bias start-up deck at tt, schematic).
2. A three-step binary search sets band[2], band[1] and band[0] in turn. Each step sets its bit, waits 16 cycles
   and counts fb over a window of 64 reference cycles. The bit stays set when the count is 61 or more.
3. The trim table gives trim from (band, N), and hold is released.
4. Lock is declared after two successive windows that count 64 ± 1. A later window outside 64 ± 1 sets the
   sticky loss-of-lock bit. Counts are compared with 64, never with the previous window.
5. cal_fail is set when lock is not declared within 16 windows of releasing hold.

A mode write or the restart bit starts again from step 1 with hold asserted. A write during the bias wait is
held until the wait ends. Mode 3 is refused and the old mode is kept.

## Count windows

fb is asynchronous to ref and can stop. The fb-domain counter must therefore be cleared asynchronously from the
ref domain before each window opens, and the ref domain reads it a fixed number of ref cycles after the window
closes, without waiting for an acknowledgement from the fb domain. A counter that is only cleared or advanced by
fb keeps its last count of 64 when the ring or divider stops after lock, and lock would then stay set on a dead
loop. The bench must stop fb after lock, check that loss of lock is flagged, and then restart.
