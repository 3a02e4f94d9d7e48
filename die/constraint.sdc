# ==============================================================================
# constraint.sdc  Timing constraints of the core block
# ==============================================================================

current_design core

# clock
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# The clock port drives all 24 register clock pins directly, because the
# library has no buffer for a clock tree yet.
set_clock_transition 0.35 [get_clocks clk]

# ports
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay  1.0 -clock clk $inputs
set_output_delay 1.0 -clock clk [all_outputs]
set_input_transition 0.2 $inputs
set_load 0.005 [all_outputs]
