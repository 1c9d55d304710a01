# Routed block sn_divblock

sn_divblock places and routes our divider among the kit's cells with OpenROAD-flow-scripts on its ihp-sg13g2 platform, so that signoff's routed check can judge sn_tspcdiv2_x1 as a user would place it. CLK_IN drives a kit buffer into a chain of three sn_tspcdiv2_x1 (divide by 2, 4 and 8). Each divided clock leaves through its own kit buffer. A kit sg13g2_dfrbp_1 on the divide-by-8 clock holds one data bit, loading DATA_IN while DATA_EN is high and keeping its value otherwise, and its output leaves through an exclusive OR with INVERT and a kit buffer.

| port | direction | function |
|---|---|---|
| CLK_IN | input | input clock, 2.0 GHz in the constraints |
| RESET_N | input | asynchronous reset of the data register, low active |
| DATA_IN, DATA_EN | input | data and load enable, sampled on the rising divide-by-8 clock |
| INVERT | input | inverts DATA_OUT |
| DIV2, DIV4, DIV8 | output | CLK_IN divided by 2, 4 and 8 |
| DATA_OUT | output | stored bit, inverted while INVERT is high |

| instance | cell | role |
|---|---|---|
| clock_buffer | sg13g2_buf_4 | input clock buffer |
| divider2, divider4, divider8 | sn_tspcdiv2_x1 | the divider chain |
| div2_buffer, div4_buffer, div8_buffer | sg13g2_buf_2 | divided clock outputs |
| enable_inverter, load_gate, hold_gate, merge_gate | sg13g2_inv_1, sg13g2_nand2_1 | load or hold multiplexer |
| data_register | sg13g2_dfrbp_1 | data bit |
| data_polarity, data_buffer | sg13g2_xor2_1, sg13g2_buf_2 | output path |

## Build

`make block` runs the flow's own Makefile from build/block with block/config.mk, after `make` has built the views that the flow reads: lef/sn13_site.lef, build/lef/sn_tspcdiv2_x1.lef, the typical Liberty build/lib/sn13_dividers_tt.lib and build/gds/sn_tspcdiv2_x1.gds. Every path in the configuration is built from the project root, which is found from the configuration's own place, so the flow runs from any clone. `make` builds the block as part of `all`, and .ci/run times it as its own stage. Each run empties build/block first. The flow writes only below build/block (results, reports, logs and objects, each under ihp-sg13g2/sn_divblock/base), and its output goes to build/block/flow.log. The routed check reads results/ihp-sg13g2/sn_divblock/base/6_final.odb and 6_final.gds. The flow stops there, because its own `make lvs` does not work as installed, and signoff's routed check stands in for DRC and LVS.

The points that differ from a plain ORFS design are these:

- Our site sn13_dh is added with ADDITIONAL_SITES, so the floorplan holds 28 CoreSite rows and 14 double-height sn13_dh rows over them.
- The Liberty goes into ADDITIONAL_TYP_LIBS as well as ADDITIONAL_LIBS, because the platform builds its library list from the typical files.
- The die is 141.12 by 148.68 um and the core 100.80 by 105.84 um, at least 20 um inside the die on every side, as the platform's power ring needs.
- FILL_CELLS names the kit's fill cells only, because the kit's decap cells break M1.b next to our rails.
- Every port is on the bottom edge below the VDD stripe at x = 71.56 um (block/pins.tcl) and the placement density is 0.95, so the cells gather in one cluster under the power grid.
- The netlist's kit buffers are dont_touch from global placement (block/keep.tcl) to CTS (block/release.tcl). Without the first, timing-driven global placement removed all five buffers in a trial run. With the dont_touch left on, CTS stopped with ODB-0370 on div2_buffer.
- Detailed placement did not stop with DPL-0400, so ENABLE_DPO keeps its default.

Our dividers are instantiated in block/sn_divblock.v and marked keep for Yosys. CTS puts three sg13g2_buf_4 between each divider's Q and the next divider's CLK (the data register's CLK after divider8), and two before each divided clock's output buffer, 15 clock buffers in all. Port buffering adds a sg13g2_buf_1 on every input but CLK_IN. The placement puts kit cells beside our cells in both rows, read from the placed components of 6_final.def:

| divider | orientation | left, lower row | right, lower row | left, upper row | right, upper row |
|---|---|---|---|---|---|
| divider2 | FS | div2_buffer | clock_buffer | clkbuf_0_clock_div4 | fill |
| divider4 | N | input1 | clkbuf_0_clock_div4_regs | input2 | clkbuf_0_clock_div2 |
| divider8 | N | clkbuf_regs_1_clock_div4 | input1 | clkbuf_0_clock_div8 | input2 |

## Timing

block/sn_divblock.sdc clocks CLK_IN at 2.0 GHz and declares each divider's Q as a clock generated from its CLK pin by division by 2. Each generated clock names its master clock, because OpenSTA 3.1 did not return from its own search for the master when the source was a register's clock pin. The ports of the data path carry 0.8 ns of input or output delay on the divide-by-8 clock, and the three clock outputs are left without output delay. The dividers have no setup or hold check of their own, so the chain is timed through the clock latency it adds to the data register.

scripts/slack.tcl reads the flow's final timing report (6_finish.rpt), its final log (6_report.log) and 6_final.def, and `make block` prints its figures. The flow reads only the typical Liberty files, so every slack below is at tt, 1.20 V and 25 C.

| figure | value |
|---|---|
| worst setup slack | 2.17 ns (INVERT to DATA_OUT) |
| worst hold slack | 0.32 ns (data_register through hold_gate and merge_gate) |
| recovery and removal slack of RESET_N | 3.28 and 0.70 ns |
| die | 141.12 by 148.68 um |
| design area, utilisation | 468 um², 4 % |
| cells | 33, of which 3 sn_tspcdiv2_x1, 1 sg13g2_dfrbp_1, 5 netlist buffers, 15 clock buffers, 4 input buffers, 1 inverter and 4 two-input gates, and 738 fill cells |
| routing | 127 pins, none without an access point, 0 violations after the last detailed-routing iteration, empty 5_route_drc.rpt |
| flow time, fresh clone | 64.98 s wall, 51.98 s user and 20.19 s system CPU, on 2 threads |

The slack, size, area and cell figures are from `make block` in this worktree and again in a fresh clone with an empty HOME, which gave the same figures. The time is the `flow:` line that `make block` printed in the fresh clone. The run in this worktree took 72.94 s wall, 55.37 s user and 20.45 s system CPU. The routing figures are from build/block/logs/ihp-sg13g2/sn_divblock/base/5_2_route.log of the same run. Every access via on a divider's CLK or Q lies on a Metal2 track, and no DRT-0073 warning was printed.

## Routed check

`signoff run signoff/dividers.toml --only routed -v` on this block:

| item | result |
|---|---|
| uses/sn_tspcdiv2_x1 | pass, as now drawn |
| lvs | fail, VDD also reaches 3 NMOS gates, 2 NMOS sources or drains, 3 PMOS gates and 2 PMOS sources or drains |
| drc/KLayout | fail, M2.b twice, at (72.55, 26.46) and (72.06, 26.27) um |

Both failures are divider4, placed at (70.56, 22.68) um under the VDD stripe of TopMetal1 at x = 71.56 um. The stripe's via stack lands a Metal2 pad of 1.84 by 0.29 um on the VDD rail at y = 26.46 um. It covers the current x1's Metal2 straps at cell x = 0.18 and 0.89 um, which shorts two inner nets to VDD, and it lies closer than 0.21 um to the strap at cell x = 2.05 um and to the jog of the strap at 0.89 um. This is the hazard of the design review's block trial (P1). The flow itself reported no routing violation. Both items stay on signoff/pending until the redrawn x1, with no Metal2 across its middle rail, lands. It keeps its name, size, site and pins, so nothing in block/ changes and `make` rebuilds the block from it.

With the same flow and every port moved to the left edge between 65 and 85 um, no divider lay under a VDD stripe and the routed check passed, with 187 devices matched. That placement put fewer kit cells beside the dividers, and it would not have tested the rail keep-out, which is why the ports sit below the VDD stripe.
