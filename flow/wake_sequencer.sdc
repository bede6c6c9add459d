source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name CLK -period 50.0 [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Inputs come from the chip's own logic, and outputs go to the kit buffers
# ahead of the macro's level shifters, with about 10 um of wire.
set data_inputs [get_ports {RST_N EN RANGE CODE[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.01 [all_outputs]
set_max_transition 1.5 [current_design]

# PORT BUDGETS
set outside [at_mean_arrival CLK]
set_input_delay {*}$outside -max 20.0 $data_inputs
set_input_delay {*}$outside -min 1.0 $data_inputs
set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
# RST_N clears the registers at once. When it rises, every register but the
# synchronisers' first stages already has its reset value at D, so the release needs no timing.
set_false_path -from [get_ports RST_N]
# EN clears the EN synchroniser and the state register at once and rises
# through its two flops. EN, RANGE and CODE also open the clock gate between
# edges, which is safe because every register then has D at Q.
set_false_path -from [get_ports EN]
# RANGE and CODE pass a two-flop synchroniser and are taken after two equal samples.
set_false_path -from [get_ports {RANGE CODE[*]}]
