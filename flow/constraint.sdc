# ---------------------------------------------------------------------------
# constraint.sdc  sar_cal at the 20 MHz bench clock
# ---------------------------------------------------------------------------

current_design sar_cal

set period    50.0
set io_share  0.2

create_clock -name clk -period $period [get_ports clk]

set_input_delay  [expr {$period * $io_share}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$period * $io_share}] -clock clk [all_outputs]
