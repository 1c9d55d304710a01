current_design sn_divblock

# CLOCKS
create_clock -name clock_in -period 0.5 [get_ports CLK_IN]

# Each master clock is named because OpenSTA 3.1 never returns from its own
# search for the master of a generated clock whose source is a register's
# clock pin.
create_generated_clock -name clock_div2 -source [get_pins divider2/CLK] -master_clock clock_in -divide_by 2 [get_pins divider2/Q]
create_generated_clock -name clock_div4 -source [get_pins divider4/CLK] -master_clock clock_div2 -divide_by 2 [get_pins divider4/Q]
create_generated_clock -name clock_div8 -source [get_pins divider8/CLK] -master_clock clock_div4 -divide_by 2 [get_pins divider8/Q]
create_generated_clock -name clock_remote -source [get_pins remote_divider/CLK] -master_clock clock_div2 -divide_by 2 [get_pins remote_divider/Q]

# PORTS
# 20 % of the 4 ns divide-by-8 period on each side
set port_delay 0.8
set_input_delay $port_delay -clock clock_div8 [get_ports {RESET_N DATA_IN DATA_EN INVERT}]
set_output_delay $port_delay -clock clock_div8 [get_ports DATA_OUT]
