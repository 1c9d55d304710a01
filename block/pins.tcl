# Every port sits on the bottom edge below the VDD stripe at x = 71.56 um.
# The block's few cells gather there, so our dividers have kit cells beside
# them and lie under the grid's via stacks, as in a user's block.
set_io_pin_constraint -region bottom:64-78 -pin_names {CLK_IN RESET_N DATA_IN DATA_EN INVERT DIV2 DIV4 DIV8 DIV8_GUARDED DIV23 DATA_OUT}
# DIV4_REMOTE is on the top edge, so the x2 that drives it has a long route.
set_io_pin_constraint -region top:64-78 -pin_names {DIV4_REMOTE}
