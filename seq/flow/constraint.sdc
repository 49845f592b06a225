# ----------------------------------------------------------------------------
# constraint.sdc -- timing of gc_seq against its zc clock
# ----------------------------------------------------------------------------

current_design gc_seq

# sense = {ready, low, zc, done, tail}, control = {pen, active, arm, trim[5:0]}

# zc rises once per loop cycle at 6.78 MHz
set clk_period 147.5
create_clock -name zc -period $clk_period [get_ports {sense[2]}]
set_clock_transition 1.0 [get_clocks zc]

# low comes from the VOUT comparator and settles at least 10 ns before zc
set_input_delay [expr {$clk_period - 10.0}] -clock zc [get_ports {sense[3]}]

# done and tail are captured in gc_drvp at the zc fall, about 70 ns before
# the next zc rise
set_input_delay [expr {$clk_period - 70.0}] -clock zc [get_ports {sense[1] sense[0]}]

# ready is the asynchronous reset from gc_bias, released between zc edges
set_input_delay 20.0 -clock zc [get_ports {sense[4]}]

# pen, active, arm and the trim code must be valid 20 ns after the zc rise
set_output_delay [expr {$clk_period - 20.0}] -clock zc [get_ports {control[*]}]
set_load 0.01 [get_ports {control[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {sense[*]}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
