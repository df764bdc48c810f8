# ---------------------------------------------------------------------------
# constraint.sdc  timing constraints of sar_ctrl
# ---------------------------------------------------------------------------

current_design sar_ctrl

# Clock
set clock_period 357.143
create_clock -name clk -period $clock_period [get_ports clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port budgets
# Every budget counts from the CLK pin, because the comparator takes its
# clock from that pin, ahead of this block's clock tree.
set port_budget     [expr {0.2 * $clock_period}]
set host_inputs     [get_ports {rst_n soc test tcount[*] trim[*]}]
set comparator_pins [get_ports {cmp_outp cmp_outn cmp_valid}]

set_input_delay  -max $port_budget -clock clk $host_inputs
set_input_delay  -min 0.0          -clock clk $host_inputs

# The comparator's hold latch clears at the rising edge and settles within
# the high phase, then holds through the low phase to the falling-edge
# capture. So -min is 0, and -max leaves the capture path 8.6 ns of the
# 178.6 ns high phase.
set_input_delay  -max 170.0        -clock clk $comparator_pins
set_input_delay  -min 0.0          -clock clk $comparator_pins

set_output_delay -max $port_budget -clock clk [all_outputs]
set_output_delay -min 0.0          -clock clk [all_outputs]

# TRIM_GO comes from the trim timer about 50 ns after a falling edge, with
# no relation to the clock tree. Its path to the trim outputs has over
# 100 ns to settle before the first decision, so it is not timed.
set_false_path -from [get_ports trim_go]
