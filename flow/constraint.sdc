# ----------------------------------------------------------------------------
# constraint.sdc         sequencer timing, 20 MHz tester interface
# ----------------------------------------------------------------------------

current_design ldo_selftest

set period 50.0

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]

# Each comparator clocks its own capture flop, whose data input is tied high.
# The period only sets the pulse-width check, since no path starts and ends
# in these domains.
create_clock -name cmp_lo -period $period [get_ports cmp_lo]
create_clock -name cmp_hi -period $period [get_ports cmp_hi]

# The capture flops' outputs, and the comparator levels themselves, enter the
# clk domain through two-stage synchronisers, and capture_free from the clk
# domain releases the flops only while the comparators are expected low.
# No timing relation exists between the three clocks.
set_clock_groups -asynchronous -group {clk} -group {cmp_lo} -group {cmp_hi}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# The tester drives start and rst_n 5 to 20 ns after its clock edge and
# strobes done and pass 20 ns ahead of the next one. load_hi enters a
# synchroniser, and test_en, check and sink_en set analog switches that
# settle over many cycles, so the tester's budget serves them too. Inputs
# come from a buf_2 and outputs drive the 20 fF of the system testbench.
set inputs  [get_ports {rst_n start load_hi}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.020 $outputs

set_input_delay  -clock clk -max [expr 0.40 * $period] $inputs
set_input_delay  -clock clk -min [expr 0.10 * $period] $inputs
set_output_delay -clock clk -max [expr 0.40 * $period] $outputs
set_output_delay -clock clk -min 0.0                   $outputs
