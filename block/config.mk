# Paths are absolute from the project root, which is found from this file's
# own place, so the flow runs from any clone.
ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = sn_divblock
export PLATFORM = ihp-sg13g2
export WORK_HOME = $(ROOT)/build/block

export VERILOG_FILES = $(ROOT)/block/sn_divblock.v
export SDC_FILE = $(ROOT)/block/sn_divblock.sdc

# OUR CELLS
export ADDITIONAL_SITES = sn13_dh
export ADDITIONAL_LEFS = $(ROOT)/lef/sn13_site.lef $(ROOT)/build/lef/sn_tspcdiv2_x1.lef $(ROOT)/build/lef/sn_tspcdiv2_x2.lef $(ROOT)/build/lef/sn_presc23_x1.lef $(ROOT)/build/lef/sn_tspcdiv2_gr.lef
export ADDITIONAL_TYP_LIBS = $(ROOT)/build/lib/sn13_dividers_tt.lib
export ADDITIONAL_LIBS = $(ROOT)/build/lib/sn13_dividers_tt.lib
export ADDITIONAL_GDS = $(ROOT)/build/gds/sn_tspcdiv2_x1.gds $(ROOT)/build/gds/sn_tspcdiv2_x2.gds $(ROOT)/build/gds/sn_presc23_x1.gds $(ROOT)/build/gds/sn_tspcdiv2_gr.gds

# FLOORPLAN
# The platform's power ring needs 20 um between core and die.
export DIE_AREA = 0 0 141.12 148.68
export CORE_AREA = 20.16 22.68 120.96 128.52
# The block is small, so its cells are packed densely and its ports kept
# together (pins.tcl).
export PLACE_DENSITY = 0.95
export IO_CONSTRAINTS = $(ROOT)/block/pins.tcl
# Output ports are left unbuffered, because a buffer beside the x2 took over
# the long route to DIV4_REMOTE in a trial run.
export BUFFER_PORTS_ARGS = -inputs

# KIT BUFFERS
export PRE_GLOBAL_PLACE_TCL = $(ROOT)/block/keep.tcl
export PRE_CTS_TCL = $(ROOT)/block/release.tcl

# FILL
# The kit's decap cells break M1.b next to our rails, so fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
