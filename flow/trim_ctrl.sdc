# ---------------------------------------------------------------------------
# trim_ctrl.sdc    timing constraints of the trim controller
# ---------------------------------------------------------------------------

set clk_period 10.0

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers, loads and derates
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set fuse_inputs [get_ports {fuse_sel fuse_code[*] fuse_code_low[*] gain}]

# The tester and the trim bench release RST_N 7 ns and raise TRIM_START 6 ns after a rising edge.
set_input_delay {*}$outside -max 7.0 [get_ports rst_n]
set_input_delay {*}$outside -min 7.0 [get_ports rst_n]
set_input_delay {*}$outside -max 6.0 [get_ports trim_start]
set_input_delay {*}$outside -min 6.0 [get_ports trim_start]

# The fuse and mode pins move only with the clock stopped, and 2 ns keeps the multiplexer short.
set_input_delay {*}$outside -max 2.0 $fuse_inputs
set_input_delay {*}$outside -min 0.2 $fuse_inputs

# The comparator decides within 2 ns of the strobe, which rises on the falling edge.
set_input_delay {*}$outside -clock_fall -max 2.0 [get_ports comp]
set_input_delay {*}$outside -clock_fall -min 0.2 [get_ports comp]

# The DAC, half cell, cross switch and latch drivers and the tester each keep 2 ns.
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
