current_design sequencer

# CLOCK
create_clock -name CLK -period 200 [get_ports CLK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# STROBES AND RESET
# RD, WR and RST_N are given until 20 ns before the strobe latches open at the falling edge.
# The pins' own setup to the rising edge is longer than that and is checked in the macro's
# transistor benches. A later arrival would make OpenSTA borrow through the open latches,
# where it reports zero slack and hides the margin.
set_input_delay -max 80 -clock CLK [get_ports {RD WR RST_N}]
set_input_delay -min 0.3 -clock CLK [get_ports {RD WR RST_N}]
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]

# ACCESS CONTROLS
# Every control is a gate of CLK, DONE and the strobe latches, and no flop takes it. DONE comes
# from the replica column at any time in the access, so it has no clock relation, and the
# controls are held to combinational budgets from CLK and DONE. PRE and OPEN wait for the
# released controls by design and get twice the budget.
set_max_delay 1.0 -from [get_ports {CLK DONE}] -to [get_ports {WLE SAE WE FIRE}]
set_max_delay 2.0 -from [get_ports {CLK DONE}] -to [get_ports {PRE OPEN}]

# The latches move only while CLK is low, when CLK holds every control off, and RST_N ends an
# access whenever it comes. Neither path to the controls is timed.

# LOAD
# Each control drives one VDD driver's gates and a short route.
set_load 0.01 [all_outputs]
