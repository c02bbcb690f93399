# Self-test sequencer, 100 MHz
source /opt/signoff/sdc.tcl

create_clock -name clk -period 10.0 [get_ports clk]

set inputs [get_ports {rst start q}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.010 $outputs

# 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports count from the mean clock arrival at our registers. RST and START come from controller
# registers on this clock with 2 ns of wire, and Q from the column's latch, which settles within
# 5 ns of the STB edge that we launch a clock before the capture. The column and the controller
# take 2 ns of setup on every output.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 [get_ports {rst start}]
set_input_delay {*}$outside -max 5.0 [get_ports q]
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
