# ccii_mode port budgets

# The decoder has no clock. A virtual clock gives its ports a budget, 2 ns of a 10 ns period on
# each side, which is far faster than any mode change of the conveyor needs.
create_clock -name vclk -period 10

set inputs [get_ports {EN TM0 TM1}]
set power_down [get_ports {enable enb}]
set switches [get_ports {sw_x sw_xb sw_z sw_zb}]

set_input_transition 0.5 $inputs
set_input_delay -clock vclk -max 2.0 $inputs
set_input_delay -clock vclk -min 0.5 $inputs
set_output_delay -clock vclk -max 2.0 [concat $power_down $switches]
set_output_delay -clock vclk -min 0.0 [concat $power_down $switches]

# gate loads in the conveyor, in pF
set_load 1.0 $power_down
set_load 0.1 $switches

set_timing_derate -early 0.95
set_timing_derate -late 1.05
