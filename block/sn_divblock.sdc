current_design sn_divblock

# CLOCKS
create_clock -name clock_in -period 0.5 [get_ports CLK_IN]

# Each master clock is named because OpenSTA 3.1 never returns from its own
# search for the master of a generated clock whose source is a register's
# clock pin.
create_generated_clock -name clock_div2 -source [get_pins divider2/CLK] -master_clock clock_in -divide_by 2 [get_pins divider2/Q]
create_generated_clock -name clock_div4 -source [get_pins divider4/CLK] -master_clock clock_div2 -divide_by 2 [get_pins divider4/Q]
create_generated_clock -name clock_div8 -source [get_pins divider8/CLK] -master_clock clock_div4 -divide_by 2 [get_pins divider8/Q]
create_generated_clock -name clock_guarded -source [get_pins guarded_divider/CLK] -master_clock clock_div4 -divide_by 2 [get_pins guarded_divider/Q]
create_generated_clock -name clock_remote -source [get_pins remote_divider/CLK] -master_clock clock_div2 -divide_by 2 [get_pins remote_divider/Q]
# The prescaler divides by 2 and 3 in turn. Its Q stays high for one input
# cycle in both modes, which is all that the MC loop's timing needs, so it is
# declared as a divide by 2.
create_generated_clock -name clock_div23 -source [get_pins prescaler/CLK] -master_clock clock_in -divide_by 2 [get_pins prescaler/Q]

# MC LOOP
# MC is launched on a fall of the prescaler's Q and sampled on the next
# fall, at least two input cycles later.
set_multicycle_path 2 -setup -from [get_cells modulus_register] -to [get_cells prescaler]
set_multicycle_path 1 -hold -from [get_cells modulus_register] -to [get_cells prescaler]

# PORTS
# 20 % of the 4 ns divide-by-8 period on each side
set port_delay 0.8
set_input_delay $port_delay -clock clock_div8 [get_ports {RESET_N DATA_IN DATA_EN INVERT}]
set_output_delay $port_delay -clock clock_div8 [get_ports DATA_OUT]
# RESET_N is timed against the divide-by-8 clock of the data register. Its
# release of the MC register only sets the mode in which the loop starts,
# so that path is not timed.
set_false_path -from [get_ports RESET_N] -to [get_cells modulus_register]
