# Times in ps, loads in fF

set clock4_period 1666.6667
set pclk_period 5000

create_clock -name clk4 -period $clock4_period [get_ports clk4]
create_clock -name pclk -period $pclk_period [get_ports pclk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Analog outputs
# The analog side takes every clk4 output on an edge of clk, and sel must reach the select flop
# before the first fall of clkd after the clk4 edge, so each must settle within 200 ps of it.
set analog_outputs [get_ports {sel pump_enable preset search band* trim* pfd_reset bias_enable}]
set analog_output_delay [expr {$clock4_period - 200}]
set_load 2 $analog_outputs
set_output_delay -clock clk4 -max $analog_output_delay $analog_outputs
set_output_delay -clock clk4 -min 0 $analog_outputs

# APB
set apb_inputs [get_ports {psel penable pwrite paddr* pwdata*}]
set apb_outputs [get_ports {prdata* pready pslverr}]
set_input_delay -clock pclk -max [expr {0.3 * $pclk_period}] $apb_inputs
set_input_delay -clock pclk -min 0 $apb_inputs
set_output_delay -clock pclk -max [expr {0.3 * $pclk_period}] $apb_outputs
set_output_delay -clock pclk -min 0 $apb_outputs
set_load 2 $apb_outputs

# Synchronised crossings
# Each is bounded to half a clk4 period from its launching flop or port, well inside the cycle
# that its synchroniser or update toggle waits, and has no hold check.
set crossing_delay [expr {$clock4_period / 2}]

# first stage of every two-flop synchroniser, from either clock or an analog input
set first_stages [get_pins {*synchroniser.first*/D}]
set_max_delay $crossing_delay -ignore_clock_latency -to $first_stages
set_false_path -hold -to $first_stages

# held data, taken by clk4 after the update toggle has passed its synchroniser
set held [get_cells {registers.held_*}]
set_max_delay $crossing_delay -ignore_clock_latency -from $held -to [get_clocks clk4]
set_false_path -hold -from $held -to [get_clocks clk4]

# reset, asserted at once and released through the reset synchronisers
set_max_delay $crossing_delay -from [get_ports reset_n]
set_false_path -hold -from [get_ports reset_n]

# lor gates the pump and the PFD with clk4 possibly stopped, so its path is bounded, not timed
# against clk4. A max delay to a port counts the output delay, so the bound adds it to the 200 ps.
set lor [get_cells {lor_watchdog.lor$*}]
set_max_delay [expr {$analog_output_delay + 200}] -ignore_clock_latency -from $lor -to [get_ports {pump_enable pfd_reset}]
set_false_path -hold -from $lor -to [get_ports {pump_enable pfd_reset}]
