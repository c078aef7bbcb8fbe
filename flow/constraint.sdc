# Trim logic constraints

current_design trim_sar

# Clock
create_clock -name CLK -period 1000 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drives and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# COMP and RST_N have no phase relation to CLK: COMP enters through the two-flop synchroniser, and a
# reset released beside an edge changes only the wait counter's first bit. Bound their wiring instead.
set async_inputs [get_ports {COMP RST_N}]
set_input_delay 0 -clock CLK $async_inputs
set_max_delay 10 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# The analog blocks take the outputs as levels: bound their delay from the edge instead of a budget.
set_output_delay 0 -clock CLK [all_outputs]
set_max_delay 10 -ignore_clock_latency -to [all_outputs]
