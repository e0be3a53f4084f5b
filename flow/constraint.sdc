current_design cal

# CLOCK
create_clock -name clk -period 390.625 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]                                   ;# switch driver gate and wire

# DOUT
# The quantizer's output latch decides within a few ns of the rising edge and holds until
# the next rising edge, while cal samples it on the falling edge.
set_input_delay -max 6.0 -clock clk [get_ports dout]
set_input_delay -min 0.0 -clock clk [get_ports dout]

# RESET
# rst_n is asynchronous to clk, so its paths get a delay bound and no hold check. The first
# falling edge after release changes only cycle[0], and a flop that leaves reset one edge
# late costs one wait cycle at most.
set_max_delay 20.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# PD AND CHOP
# PD and CHOP are static and asynchronous to clk, and each enters through a two-flop
# synchronizer, so their paths to the first flop get a delay bound and no hold check.
set_max_delay 20.0 -from [get_ports {pd chop}]
set_false_path -hold -from [get_ports {pd chop}]

# TRIM, SHORT AND DONE
# The switch drivers must see a new trim or short code settled before the next rising
# edge opens phase 1. They store nothing, so nothing is required after the edge.
set_output_delay -max 10.0 -clock clk [get_ports {trim[*] short done}]
set_output_delay -min 0.0 -clock clk [get_ports {trim[*] short done}]
