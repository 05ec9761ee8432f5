# ============================================================================
# igulo_sar.sdc      Timing constraints of the search logic
# ============================================================================
source /opt/signoff/sdc.tcl

set clock_period 500.0
set io_delay     100.0

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]

# ----------------------------------------------------------------------------
# Port budgets, from the mean clock arrival once the tree is built
# ----------------------------------------------------------------------------
set outside  [at_mean_arrival clk]
set tester   [get_ports {force_code_en force_code[*] lsb_only}]
set analog   [get_ports {code[*] done det_en cmp_en}]
set clearing [get_ports {en rst_n}]

set_input_delay  {*}$outside -max $io_delay $tester
set_input_delay  {*}$outside -min 0.0       $tester
set_output_delay {*}$outside -max $io_delay $analog
set_output_delay {*}$outside -min 0.0       $analog

# The comparator latches on the falling edge and its output is buffered
set_input_delay  {*}$outside -clock_fall -max 20.0 [get_ports cmp]
set_input_delay  {*}$outside -clock_fall -min 0.0  [get_ports cmp]

# ----------------------------------------------------------------------------
# Asynchronous clear
# ----------------------------------------------------------------------------
# EN and RST_N have no phase to CLK and reach only en_q's clear, whose data
# input is tied high. en_q clears every other flop, so their release is a
# clocked path with recovery and removal checked. The pins' own release is
# bounded to 10 ns instead of being checked against CLK, and its removal
# check at en_q is dropped.
set_input_delay {*}$outside 0.0 $clearing
set_max_delay 10.0 -ignore_clock_latency -from $clearing
set_false_path -hold -from $clearing
