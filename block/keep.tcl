# Timing-driven global placement removes buffers, so the netlist's kit
# buffers are held until CTS, where release.tcl lets them go again.
set_dont_touch [get_cells -filter "ref_name =~ sg13g2_buf_*"]
