# ==============================================================================
# constraint.sdc    timing of the mode controller, 100 MHz bit clock
# ==============================================================================
current_design mode_control

set clock_period 10.0
set output_delay 2.0

create_clock -name clk -period $clock_period [get_ports clk]

# Asynchronous inputs
# rst_n is released through its own synchroniser and speed_req is
# synchronised by two flip-flops, so neither has a timed path from its pin.
set_false_path -from [get_ports {rst_n speed_req}]

# Outputs
set_output_delay $output_delay -clock clk [get_ports {speed track ready}]

# Derate
# Late paths 5 % slower and early paths 5 % faster, which shrinks both the
# setup and the hold slack.
set_timing_derate -late  1.05
set_timing_derate -early 0.95
