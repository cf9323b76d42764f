current_design strake_ctrl

# CLOCKS
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]

# Fastest fb that a band search can see: the clamped ring's maximum divided by 16. The ring's maximum is
# 2.0503 GHz at ff_cold (bench divider_speed, figure ring_max_ghz, CI run of commit e427592), so 128.1 MHz.
create_clock -name fb -period 7.80 [get_ports fb]

# Read again after the tree is built, when the clocks must stay propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# CROSSINGS
# The window gate enters the fb domain through its own two-flop synchroniser. Its delay is held to one fb
# period, so the path adds at most one count to the synchroniser's own uncertainty.
set_max_delay 7.80 -ignore_clock_latency -from [get_cells {gate$*}] -to [get_cells {fb_counter.gate_sync.meta$*}]
set_false_path -hold -from [get_cells {gate$*}] -to [get_cells {fb_counter.gate_sync.meta$*}]

# The fb counter is cleared asynchronously from the ref domain. The clear is released one ref cycle before the
# gate rises, with zero at every fb flop's input, so recovery against fb is safe, but the release must reach every
# fb flop well before the gate does. One fb period bounds it.
set_max_delay 7.80 -ignore_clock_latency -from [get_cells {count_clear$*}] -to [get_clocks fb]
set_false_path -hold -from [get_cells {count_clear$*}] -to [get_clocks fb]

# The Gray copy of the count is read through a two-flop synchroniser eight ref cycles after the window closes.
# Its bits are held within one fb period of each other, so a read that still meets an fb edge is off by one at most.
set_max_delay 7.80 -ignore_clock_latency -from [get_clocks fb] -to [get_cells {count_sync.meta*}]
set_false_path -hold -from [get_clocks fb] -to [get_cells {count_sync.meta*}]

# The lock detector's near is asynchronous to ref and enters through its own two-flop synchroniser. Its delay to
# the first flop is held to half a ref period, so a verdict that settles a nanosecond or two after a ref edge is
# taken at the next edge, as the two-cycle fall of lock assumes.
set_input_delay 0.0 -clock ref_clk [get_ports near]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports near] -to [get_cells {near_sync.meta*}]
set_false_path -hold -from [get_ports near]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports near]

# PORTS
# The register port and rst_n come from logic on ref_clk, and the outputs are budgeted against ref_clk too.
set inputs [get_ports {rst_n addr[*] wdata[*] we}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.02 $outputs
set_input_delay -max 4.0 -clock ref_clk $inputs
set_input_delay -min 0.0 -clock ref_clk $inputs
set_output_delay -max 4.0 -clock ref_clk $outputs
set_output_delay -min 0.0 -clock ref_clk $outputs

# rst_n is asserted asynchronously and released through the reset synchroniser, which leaves a removal miss
# at its two flops without effect. Recovery stays timed against the input delay.
set_false_path -hold -from [get_ports rst_n]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
