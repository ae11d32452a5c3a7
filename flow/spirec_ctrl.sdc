# Timing constraints of spirec_ctrl for the OpenROAD flow
current_design spirec_ctrl

create_clock -name clk -period 500 [get_ports clk]

# 5% on every cell and wire delay, both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs come through kit buffers, and every output drives about 50 fF
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# The reset, rail and test requests are asynchronous and each passes a two-flop synchroniser.
# Their direct paths to drv_en and to the count's clear act without a clock, as do those of
# alive, the clock monitor's output, which has no synchroniser because it only clears.
set asynchronous [get_ports {rst_n rail_ok alive test_en test_sel}]
set_false_path -from $asynchronous

# q_a and q_b are the SR latches, written a few ns after the comparator clock rises and read
# on the falling edge
set_input_delay -max 50 -clock clk [get_ports {q_a q_b}]
set_input_delay -min 2 -clock clk [get_ports {q_a q_b}]

# Outputs to the switch drivers, the test muxes and the test pad settle within 100 ns of the edge
# that launches them
set_output_delay -max [expr {500 - 100}] -clock clk [get_ports {drv_en tsel_a tsel_b rst_a rst_b}]
set_output_delay -max [expr {250 - 100}] -clock clk [get_ports cmp_out]
set_output_delay -min 0 -clock clk [get_ports {drv_en tsel_a tsel_b rst_a rst_b cmp_out}]

# clk_a and clk_b are the comparators' clocks and carry no data, so they get no output delay
