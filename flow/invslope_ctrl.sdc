# CLOCK
create_clock -name CLK -period 1000 [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# MICROCONTROLLER PINS
# The microcontroller launches EN, START, MODE and AZ and samples the results on the same CLK edge.
# Each side keeps 300 ns of the period for its own logic and wiring.
set host_inputs [get_ports {EN START MODE AZ}]
set host_outputs [get_ports {CODE[*] DONE BUSY OVR UNR}]
set_input_delay -max 300 -clock CLK $host_inputs
set_input_delay -min 0 -clock CLK $host_inputs
set_output_delay -max 300 -clock CLK $host_outputs
set_output_delay -min 0 -clock CLK $host_outputs

# SWITCH PHASES
# The phases drive the analog switches, not the microcontroller. A phase edge that lags its clock
# edge moves the comparator's trip against the count, so each registered phase must reach its pin
# within 20 ns (0.02 count) of its clock edge. EN also opens the switches through a gate, and that
# path only has to settle within the cycle.
set phase_outputs [get_ports {S_RST S_IN8 S_INR8 S_Z8 S_REF8 S_PED8 S_IN10 S_INR10 S_Z10 S_REF10 S_PED10}]
set_output_delay 0 -clock CLK $phase_outputs
set_max_delay 20 -from [all_registers -clock_pins] -to $phase_outputs

# ASYNCHRONOUS INPUTS
# CMP enters a two-flop synchroniser. RST_N clears at once and is released through the two-flop
# reset synchroniser, so its release may come at any time. Neither has an edge to meet, so only the
# path from the pin to the first flops is bounded (10 ns) and their hold and removal checks are
# dropped.
set async_inputs [get_ports {CMP RST_N}]
set_input_delay 0 -clock CLK $async_inputs
set_max_delay 10 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
