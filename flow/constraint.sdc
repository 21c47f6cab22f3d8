# CLOCK
create_clock -name tck -period 20 [get_ports clk]
# margin for the tester's clock jitter
set_clock_uncertainty -setup 0.2 [get_clocks tck]
set_clock_uncertainty -hold 0.05 [get_clocks tck]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVERS AND LOADS
# A buf_2 stands for the macro's own pin buffers, as in the sequencer's
# d_cosim wrapper. The hold, injector and comparator enables each drive a few
# minimum gates, about 10 fF, and as much again in wire across the macro.
# TPASS and TDONE leave the macro for the pad ring, so they get 50 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n tmode cmp}]
set_load 0.02 [get_ports {hold inj_en inj_pos inj_big cmp_en}]
set_load 0.05 [get_ports {pass done}]

# PORT BUDGETS
# The tester drives TMODE and TRST_N with up to 4 ns of skew against TCK at
# the macro. The outputs get half the period, which leaves the other half to
# the analog switches and to the tester's strobe.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival tck]
set_input_delay {*}$outside -max 4 [get_ports {rst_n tmode cmp}]
set_input_delay {*}$outside -min 0 [get_ports {rst_n tmode cmp}]
set_output_delay {*}$outside -max 10 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# EXCEPTIONS
# TMODE and TRST_N are asynchronous to TCK. Each enters a two-stage
# synchroniser (TRST_N through the clear pins of both synchronisers), and
# TMODE also gates the outputs directly. cmp is sampled without a
# synchroniser, only at the edge that ends a step, and the sequence holds it
# still for more than 100 ns before that edge. All three keep a bound of one
# period, in which OpenSTA counts the input and output delays too, and hold
# has no meaning for them.
set_max_delay -ignore_clock_latency 20 -from [get_ports {rst_n tmode cmp}]
set_false_path -hold -from [get_ports {rst_n tmode cmp}]
