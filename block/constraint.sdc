# ----------------------------------------------------------------------------
# constraint.sdc : 200 MHz clock of the capture-control block
# ----------------------------------------------------------------------------

current_design capture_control

# The platform reads ABC's target period from the line "set clk_period"
set clk_period   5.0
set io_fraction  0.2

create_clock -name core_clock -period $clk_period [get_ports clk]

set_input_delay  [expr {$clk_period * $io_fraction}] -clock core_clock [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_fraction}] -clock core_clock [all_outputs]
