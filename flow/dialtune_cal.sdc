current_design dialtune_cal

# CLOCK
create_clock -name carrier -period 1.093 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

# The decision enters through the two-flop synchroniser, so its first flop is allowed to go metastable.
set_false_path -from [get_ports decision]

# Reset is asserted and released without regard to the carrier. Release is safe in any cycle because only
# the divider's low bit and the synchroniser move on the first edge after it, and every other register
# waits for a tick.
set_false_path -from [get_ports rst_n]

# OUTPUTS
set_load 0.005 [all_outputs]
set_output_delay 0 -clock carrier [all_outputs]
