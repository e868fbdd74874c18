# Phase accumulator timing
source /opt/signoff/sdc.tcl

# 10 MHz clock; jitter and tree variation as uncertainty
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on-chip variation on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CLK, CODE and RST_N come from on-chip 1.2 V logic: a 4x buffer drives each
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# PULSE drives the level shifter's input inverter (1.5 um of gate) over about 100 um of wire
set_load 0.010 [get_ports pulse]

# budgets from the mean clock arrival at the registers
set outside [at_mean_arrival clk]
set inputs [get_ports {code[*] rst_n}]
# CODE and RST_N change on the falling clock edge, within 10 ns of it
set_input_delay {*}$outside -clock_fall -max 10 $inputs
set_input_delay {*}$outside -clock_fall -min 0 $inputs
# PULSE times a packet in the shifter, which has no register: each edge within 5 ns of the clock
set_output_delay {*}$outside -max 95 [get_ports pulse]
set_output_delay {*}$outside -min 0 [get_ports pulse]
