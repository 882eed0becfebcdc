# ==============================================================================
# alcap_ctrl.sdc    clock, derates and port delays of alcap_ctrl
# ==============================================================================

current_design alcap_ctrl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set period 5000.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set requests [get_ports {SETTLE LOAD CODE[*]}]
set controls [get_ports {TUNE[*] RST FAST}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $controls

set_input_delay  -clock clk -max [expr {0.4 * $period}] $requests
set_input_delay  -clock clk -min 0.0                     $requests
set_output_delay -clock clk -max [expr {0.4 * $period}] $controls
set_output_delay -clock clk -min 0.0                     $controls

# RESET_N has no relation to CLK and only clears the reset synchroniser,
# whose second stage then releases the other registers on a CLK edge. Its
# path is bounded, not timed against the clock.
set_max_delay [expr {0.1 * $period}] -ignore_clock_latency -from [get_ports RESET_N]
set_false_path -hold -from [get_ports RESET_N]
