create_clock -name CLK -period 20 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# On-chip variation
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Drivers and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CLK TM OUT}]
set_load 0.01 [get_ports SDO]

# The comparator's decision settles 1 to 3 ns after the rising edge, and the
# registers take it on the falling edge.
set_input_delay -clock CLK -max 3.0 [get_ports OUT]
set_input_delay -clock CLK -min 1.0 [get_ports OUT]

# The tester strobes SDO on the rising edge, half a period after the registers
# change it. We allow the tester 2 ns of setup and 0.5 ns of hold.
set_output_delay -clock CLK -max 2.0 [get_ports SDO]
set_output_delay -clock CLK -min -0.5 [get_ports SDO]

# TM is static while the tester runs and asynchronous to CLK. We bound its
# clear and its gate on SDO to half a period and time no hold from it.
set_max_delay 10 -from [get_ports TM]
set_false_path -hold -from [get_ports TM]
