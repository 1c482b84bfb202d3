# pd_logic: timing constraints
# Sign-off reads the layout flat: only ports and leaf pins are named here.

# Carrier, 13.56 MHz, through the 1 kOhm series resistor and the clock buffer
create_clock -name CLK -period 73.75 [get_ports CLK]
set_clock_uncertainty -setup 0.5 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
set_clock_transition 1.0 [get_clocks CLK]

# Comparator output: clocks the PRE stop flop, unrelated to the carrier
create_clock -name CMP -period 73.75 [get_ports CMP]
set_clock_transition 1.0 [get_clocks CMP]

# Cut the crossings: each one passes through a two-flop synchroniser
# (CMP and the PRE stop into the carrier's domain; the arm's clear of the stop flop acts only while
# CMP is low, as the sequence holds it)
set_clock_groups -asynchronous -group [get_clocks CLK] -group [get_clocks CMP]

# Set a 5% derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs from the tag's pads and reset block: late and slow edges
set_input_delay -max 20.0 -clock CLK [get_ports {RST_N START}]
set_input_delay -min 2.0 -clock CLK [get_ports {RST_N START}]
set_input_transition 2.0 [get_ports {RST_N START}]
set_input_transition 1.0 [get_ports CMP]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {RST_N START CMP}]

# Outputs to the switch drivers and the tag's digital core
set_output_delay -max 20.0 -clock CLK [get_ports {S0 S1 S2 S3 S4 DONE ERR READY COUNT[*]}]
set_output_delay -min 0.0 -clock CLK [get_ports {S0 S1 S2 S3 S4 DONE ERR READY COUNT[*]}]
# Time CMP's stop of S0 too: from the comparator's rise to the switch driver
set_output_delay -max 20.0 -clock CMP -add_delay [get_ports S0]
set_output_delay -min 0.0 -clock CMP -add_delay [get_ports S0]
set_load 0.02 [all_outputs]

# Limit transitions at the slow corner
set_max_transition 1.5 [current_design]
