# ----------------------------------------------------------------------------
# constraint.sdc   dll_ctrl timing at 50 MHz
# ----------------------------------------------------------------------------

# clock
set period 20.0
create_clock -name clk_div -period $period [get_ports clk_div]

# port groups
set detector_inputs [get_ports {lead lag lock early dropped rail}]
set reset_inputs    [get_ports {rst_n ref_lost}]
set host_inputs     [get_ports {reg_addr[*] reg_wr reg_wdata[*]}]
set outputs         [all_outputs]

# port electrical
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $outputs

# host register port and outputs, 20 % of the period outside
set_input_delay  -clock clk_div -max [expr {0.2 * $period}] $host_inputs
set_input_delay  -clock clk_div -min 0.0                    $host_inputs
set_output_delay -clock clk_div -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk_div -min 0.0                    $outputs

# The detector flags come from the reference domain and both resets are
# asynchronous, and each enters a two-flop synchroniser. Their wire and
# buffers are bounded to a quarter period, and no hold check is made across
# the crossing.
set crossing_inputs [concat $detector_inputs $reset_inputs]
set_input_delay 0.0 -clock clk_div $crossing_inputs
set_max_delay [expr {0.25 * $period}] -ignore_clock_latency -from $crossing_inputs
set_false_path -hold -from $crossing_inputs
