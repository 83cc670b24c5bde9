current_design st_sequencer

source /opt/signoff/sdc.tcl

# tester clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# board
set inputs [get_ports {sdi cmp_out rst_n}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.010 $outputs

# The tester launches sdi and rst_n on its rising edge, and cmp_out follows the strobe that this
# block raises on one, so each may change right at the edge (min 0) and settles within 20% of the
# period (tester skew and the comparator's decision). The receivers, st_switch's enable buffer,
# the comparator and the tester, get the same 20% at their end.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
