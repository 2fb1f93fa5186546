# Wake-up sequencer constraints

source /opt/signoff/sdc.tcl

current_design wake_sequencer

# Create the 100 MHz clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate cells and nets by 5 percent
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs and load the outputs
# The outputs drive sky130_fd_sc_hd__buf_2 cells in the analog top. The
# extra 10 fF covers the route to those buffers.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set buffer_pin [lindex [get_lib_pins */sky130_fd_sc_hd__buf_2/A] 0]
set_load [expr {[get_property $buffer_pin capacitance] + 0.010}] [all_outputs]

# Budget the outputs against the tree
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Bound the asynchronous clear
# EN and RST_N clear every flop through clear_n at any phase of CLK, and CLK
# is stopped while EN is low. Release is made safe by the synchroniser, not by
# timing, because on the first edge after it every flop but sync[0] loads its
# cleared value again and sync[1] resolves sync[0]. The recovery checks are
# therefore replaced by a 2 ns bound on the clear's own delay, which keeps
# power-down prompt, and the removal checks are cut. The zero input delay
# only gives the bounded paths a start.
set async_inputs [get_ports {en rst_n}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs -to [all_registers -async_pins]
set_false_path -hold -from $async_inputs
