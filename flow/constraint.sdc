# -----------------------------------------------------------------------------
# constraint.sdc    32.768 kHz controller clock and I/O budget
# -----------------------------------------------------------------------------

current_design gamutbias_ctrl

set period 30518.0
set io_share 0.2

create_clock -name clk -period $period [get_ports clk]

set_input_delay  [expr {$period * $io_share}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$period * $io_share}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
