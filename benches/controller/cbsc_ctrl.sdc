# Timing of cbsc_ctrl in the stock flow: 1.2 MHz clock, analog inputs and outputs

set period 833.333

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# Analog ports
# The bit comparators are strobed a few gate delays after S, and S must come at least 100 ns before
# the next edge, so hi and lo are budgeted as arriving 100 ns before it. The status line and reset
# settle early in the clock.
set_input_delay -max [expr {$period - 100.0}] -clock clk [get_ports {hi lo}]
set_input_delay -min 0.0 -clock clk [get_ports {hi lo}]
set_input_delay -max [expr {0.2 * $period}] -clock clk [get_ports {status rst_n}]
set_input_delay -min 0.0 -clock clk [get_ports {status rst_n}]
set_input_transition 1.0 [all_inputs]

set outputs [all_outputs]
set_output_delay -max [expr {0.2 * $period}] -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs
set_load 0.01 $outputs

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
