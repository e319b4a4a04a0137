current_design wake_ctrl

# 100 MHz receiver clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Comparator decision arrives about 1.5 ns after the edge
set_input_delay -max 2.0 -clock clk [get_ports d]
set_input_delay -min 0.5 -clock clk [get_ports d]

# Reset enters a synchronizer
set_input_delay 2.0 -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Analog lines settle over several cycles but are timed as one
set_output_delay 2.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [get_ports {d rst_n}]
