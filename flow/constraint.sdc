# ------------------------------------------------------------------------------
# constraint.sdc    Timing constraints of chertrim_cal, 1 MHz clock
# ------------------------------------------------------------------------------

current_design chertrim_cal

# ------------------------------------------------------------------ clock
set period       1000.0
set io_fraction  0.2

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------ derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------ ports
set asynchronous [get_ports {en bias_ok vin_ok ref_ok in_band}]

set_input_delay  [expr {$period * $io_fraction}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$period * $io_fraction}] -clock clk [all_outputs]
set_load 0.005 [all_outputs]

# en and bias_ok clear every flop, vin_ok, ref_ok and in_band reach their own
# synchronisers. None is related to clk, so their hold and removal checks are
# meaningless and removed.
set_false_path -hold -from $asynchronous
