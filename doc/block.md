# Routed block sn_divblock

sn_divblock places and routes our dividers among the kit's cells with OpenROAD-flow-scripts on its ihp-sg13g2 platform, so that signoff's routed check can judge sn_tspcdiv2_x1, sn_tspcdiv2_x2 and sn_presc23_x1 as a user would place them. CLK_IN drives a kit buffer into a chain of three sn_tspcdiv2_x1 (divide by 2, 4 and 8). Each divided clock leaves through its own kit buffer. An sn_tspcdiv2_x2 on the divide-by-2 clock drives DIV4_REMOTE on the top edge itself, over a route of about 100 um. A kit sg13g2_dfrbp_1 on the divide-by-8 clock holds one data bit, loading DATA_IN while DATA_EN is high and keeping its value otherwise, and its output leaves through an exclusive OR with INVERT and a kit buffer. An sn_presc23_x1 divides the buffered input clock in a dual-modulus loop: a kit sg13g2_dfrbp_1, clocked through a kit inverter by the prescaler's own Q, toggles MC on every fall of Q, so the prescaler divides by 3 and by 2 in turn (by 5 over two output periods). Its Q leaves on DIV23 through a kit buffer.

| port | direction | function |
|---|---|---|
| CLK_IN | input | input clock, 2.0 GHz in the constraints |
| RESET_N | input | asynchronous reset of the data register and the MC register, low active |
| DATA_IN, DATA_EN | input | data and load enable, sampled on the rising divide-by-8 clock |
| INVERT | input | inverts DATA_OUT |
| DIV2, DIV4, DIV8 | output | CLK_IN divided by 2, 4 and 8 |
| DIV4_REMOTE | output | CLK_IN divided by 4 by the x2, on the top edge |
| DIV23 | output | CLK_IN divided by 3 and 2 in turn by the prescaler |
| DATA_OUT | output | stored bit, inverted while INVERT is high |

| instance | cell | role |
|---|---|---|
| clock_buffer | sg13g2_buf_4 | input clock buffer |
| divider2, divider4, divider8 | sn_tspcdiv2_x1 | the divider chain |
| remote_divider | sn_tspcdiv2_x2 | drives DIV4_REMOTE |
| prescaler | sn_presc23_x1 | 2/3 prescaler on the input clock |
| modulus_clock_inverter, modulus_register | sg13g2_inv_1, sg13g2_dfrbp_1 | MC, toggled on each fall of the prescaler's Q |
| div23_buffer | sg13g2_buf_2 | prescaler output |
| div2_buffer, div4_buffer, div8_buffer | sg13g2_buf_2 | divided clock outputs |
| enable_inverter, load_gate, hold_gate, merge_gate | sg13g2_inv_1, sg13g2_nand2_1 | load or hold multiplexer |
| data_register | sg13g2_dfrbp_1 | data bit |
| data_polarity, data_buffer | sg13g2_xor2_1, sg13g2_buf_2 | output path |

## Build

`make block` runs the flow's own Makefile from build/block with block/config.mk, after `make` has built the views that the flow reads: lef/sn13_site.lef, the LEF and GDS of the three cells under build/lef and build/gds, and the typical Liberty build/lib/sn13_dividers_tt.lib. Every path in the configuration is built from the project root, which is found from the configuration's own place, so the flow runs from any clone. `make` builds the block as part of `all`, and .ci/run times it as its own stage. Each run empties build/block first. The flow writes only below build/block (results, reports, logs and objects, each under ihp-sg13g2/sn_divblock/base), and its output goes to build/block/flow.log. The routed check reads results/ihp-sg13g2/sn_divblock/base/6_final.odb and 6_final.gds. The flow stops there, because its own `make lvs` does not work as installed, and signoff's routed check stands in for DRC and LVS.

The points that differ from a plain ORFS design are these:

- Our site sn13_dh is added with ADDITIONAL_SITES, so the floorplan holds 28 CoreSite rows and 14 double-height sn13_dh rows over them.
- The Liberty goes into ADDITIONAL_TYP_LIBS as well as ADDITIONAL_LIBS, because the platform builds its library list from the typical files.
- The die is 141.12 by 148.68 um and the core 100.80 by 105.84 um, at least 20 um inside the die on every side, as the platform's power ring needs.
- FILL_CELLS names the kit's fill cells only, because the kit's decap cells break M1.b next to our rails.
- Every port but DIV4_REMOTE is on the bottom edge below the VDD stripe at x = 71.56 um (block/pins.tcl) and the placement density is 0.95, so the cells gather in one cluster under the power grid. DIV4_REMOTE is on the top edge, so the x2 that drives it has a long route.
- Only the input ports are buffered (BUFFER_PORTS_ARGS = -inputs). In a trial run with the flow's default, port buffering put a sg13g2_buf_1 beside the x2, and that buffer drove the long route in its place.
- The netlist's kit buffers are dont_touch from global placement (block/keep.tcl) to CTS (block/release.tcl). Without the first, timing-driven global placement removed all five buffers in a trial run. With the dont_touch left on, CTS stopped with ODB-0370 on div2_buffer.
- Detailed placement did not stop with DPL-0400, so ENABLE_DPO keeps its default.
- The prescaler's MC pin was first a Metal1 bar 0.16 um high between two Metal1 nets 0.18 um away, and global routing stopped with DRT-0073 (no access point for prescaler/MC). The pin is now a 0.43 by 0.68 um Metal1 pad at the bar's left end (scripts/presc_layout.py), where a Via1 fits.

Our dividers are instantiated in block/sn_divblock.v and marked keep for Yosys. CTS puts clock buffers between each divider's Q and the next divider's CLK (the data register's CLK after divider8), before each divided clock's output buffer, before the x2's CLK and after the prescaler's Q. It leaves the x2's Q alone, so the x2 drives DIV4_REMOTE with no cell between them. Port buffering adds a sg13g2_buf_1 on every input but CLK_IN. The table gives each of our cells with its neighbours in both rows that it spans, read from the placed components of 6_final.def and the cells' LEF sizes after one `make block` at commit 5dea37f. A second `make block` after the x1's stage X was narrowed (commit 3130648), whose LEF differs only in CLK's gate area and an obstruction, gave the same placement, the same net capacitances below and the same slack. A cell is a neighbour where its edge meets ours in that row.

| cell | placed at (um) | orientation | left, lower row | right, lower row | left, upper row | right, upper row |
|---|---|---|---|---|---|---|
| divider2 | 73.92, 30.24 | FS | divider4 | clkbuf_0_clock_div2_regs (sg13g2_buf_4) | divider4 | fill |
| divider4 | 70.56, 30.24 | FS | modulus_register (sg13g2_dfrbp_1) | divider2 | clkbuf_0_clock_div23 (sg13g2_buf_4) | divider2 |
| divider8 | 63.84, 22.68 | N | clkbuf_0_clock_div8 (sg13g2_buf_4) | modulus_clock_inverter_5 (sg13g2_inv_1) | data_register (sg13g2_dfrbp_1) | clkbuf_0_clock_div8_regs (sg13g2_buf_4) |
| prescaler | 66.72, 37.80 | N | clkbuf_0_clock_div4 (sg13g2_buf_4) | fill | div23_buffer (sg13g2_buf_2) | fill |
| remote_divider | 73.92, 37.80 | N | fill | clkbuf_0_clock_div2 (sg13g2_buf_4) | fill | fill |

divider2 and divider4 abut each other in both rows, so two of our cells meet edge to edge in the routed block. The VDD stripe of TopMetal1 at x = 71.56 um has its via stack on the VDD rails at y = 26.46, 34.02 and 41.58 um among others, and its Metal1 and Metal2 pads are 1.84 um wide (70.64 to 72.48 um). The stack at y = 34.02 um lands in the middle of divider4, and the one at y = 41.58 um on the rail of the prescaler, whose right edge is at 72.48 um, so the pads cover its rightmost 1.84 um. This is the case of the design review's block trial (P1), and the routed check below passes it because every cell keeps Metal2 out of the rail keep-out.

The x2's Q runs on Metal2 from its pin at y = 43.20 um up to the port at y = 148.32 um, 105.96 um of wire in 6_final.def, and 6_final.spef gives the net 10.13 fF. The nets from the kit buffers to DIV2, DIV4, DIV8 and DIV23 have 4.95, 7.60, 4.20 and 5.83 fF. The prescaler's Q net, which reaches two clock buffers, has 1.97 fF of wire, and MC from the modulus register 1.43 fF. The flow's final report gives a max slew slack of 0.068 ns against a limit of 0.150 ns and a max fanout slack of 6.

## Timing

block/sn_divblock.sdc clocks CLK_IN at 2.0 GHz and declares each divider's Q as a clock generated from its CLK pin by division by 2. Each generated clock names its master clock, because OpenSTA 3.1 did not return from its own search for the master when the source was a register's clock pin. The ports of the data path carry 0.8 ns of input or output delay on the divide-by-8 clock, and the three clock outputs are left without output delay. The dividers have no setup or hold check of their own, so the chain is timed through the clock latency it adds to the data register. The prescaler's Q is declared as a divide by 2 of CLK_IN, because it stays high for one input cycle in both modes. MC is launched on a fall of Q, which is the edge that samples MC, and sampled on the next fall, at least two input cycles later, so that path carries a multicycle of 2 for setup and 1 for hold. With the MC register on the rising edge of Q it had one input cycle, and a trial run missed it by 0.27 ns at 2 GHz: 0.18 ns from CLK to Q, 0.27 ns of clock buffers and 0.20 ns from the register's CLK to MC, against 0.13 ns of setup. RESET_N's path to the MC register is not timed, because its release only sets the mode in which the loop starts.

scripts/slack.tcl reads the flow's final timing report (6_finish.rpt), its final log (6_report.log) and 6_final.def, and `make block` prints its figures. The flow reads only the typical Liberty files, so every slack below is at tt, 1.20 V and 25 C.

| figure | value |
|---|---|
| worst setup slack | 0.27 ns (modulus_register to the prescaler's MC); 2.12 ns for INVERT to DATA_OUT |
| worst hold slack | 0.20 ns (modulus_register to itself) |
| recovery and removal slack of RESET_N at the data register | 3.26 and 0.72 ns |
| die | 141.12 by 148.68 um |
| design area, utilisation | 760 um², 7 % |
| cells | 49, of which 3 sn_tspcdiv2_x1, 1 sn_tspcdiv2_x2, 1 sn_presc23_x1, 2 sg13g2_dfrbp_1, 6 netlist buffers, 26 clock buffers, 4 input buffers, 2 inverters and 4 two-input gates, and 722 fill cells |
| routing | 191 pins accessed, empty 5_route_drc.rpt, no DRT-0073 |
| flow time | 66.6 s wall, 62.0 s user and 18.2 s system CPU, on 2 threads |

These figures are from the second of those runs, while three review simulations shared the machine's 8 cores. The slack, size, area and cell figures are what `make block` printed, the recovery and removal slack are read from 6_finish.rpt, the routing figures from build/block/logs/ihp-sg13g2/sn_divblock/base/5_2_route.log, and the time is from build/block/time.txt.

## Pulse widths

scripts/block_pulse_width.tcl runs `report_check_types -min_pulse_width -digits 4 -max_count 1000` in OpenSTA 3.1 on the routed block from a `make` at commit 83350f6. It reads 6_final.v and 6_final.spef from build/block/results/ihp-sg13g2/sn_divblock/base, the typical Liberty of the kit (sg13g2_stdcell_typ_1p20V_25C.lib), build/lib/sn13_dividers_tt.lib and block/sn_divblock.sdc, and propagates every clock as the flow does from CTS on. The report lists the high and the low pulse of every clock pin, and the table below gives those of our instances. Beside each is the maximum slew at the CLK pin and the width that our Liberty table gives at that slew. OpenSTA reads the width of a high pulse at the falling slew of the pin and that of a low pulse at the rising slew, and at those slews the table gives the widths that OpenSTA requires of the prescaler to the last digit.

| instance | cell | pulse | required ns | actual ns | slack ns | CLK slew ns | table ns |
|---|---|---|---|---|---|---|---|
| divider2 | sn_tspcdiv2_x1 | high | 0.0000 | 0.2164 | 0.2164 | 0.0253 | 0.0557 |
| divider2 | sn_tspcdiv2_x1 | low | 0.0000 | 0.2835 | 0.2835 | 0.0311 | 0.0307 |
| divider4 | sn_tspcdiv2_x1 | high | 0.0000 | 0.4452 | 0.4452 | 0.0238 | 0.0546 |
| divider4 | sn_tspcdiv2_x1 | low | 0.0000 | 0.5546 | 0.5546 | 0.0290 | 0.0300 |
| divider8 | sn_tspcdiv2_x1 | high | 0.0000 | 0.9470 | 0.9470 | 0.0206 | 0.0525 |
| divider8 | sn_tspcdiv2_x1 | low | 0.0000 | 1.0528 | 1.0528 | 0.0247 | 0.0285 |
| remote_divider | sn_tspcdiv2_x2 | high | 0.0000 | 0.4452 | 0.4452 | 0.0217 | 0.0642 |
| remote_divider | sn_tspcdiv2_x2 | low | 0.0000 | 0.5538 | 0.5538 | 0.0269 | 0.0229 |
| prescaler | sn_presc23_x1 | high | 0.0477 | 0.2159 | 0.1683 | 0.0254 | 0.0477 |
| prescaler | sn_presc23_x1 | low | 0.0492 | 0.2828 | 0.2336 | 0.0318 | 0.0492 |

OpenSTA requires a width of 0 of the x1 and the x2, so their slack is the whole pulse. In experiments on one-instance designs, OpenSTA 3.1 evaluated a cell's width arcs only when that clock pin was also the related pin of a check between two pins, such as setup or hold. The x1 and the x2 have no input but CLK, and no valid form of their Liberty that we tried made OpenSTA use their widths. The prescaler's setup and hold of MC make its widths count. Against the table's widths every pulse of the x1 and the x2 still has at least 0.16 ns of slack (divider2's high pulse, 0.2164 ns long against 0.0557 ns). scripts/pulse_width.tcl compares OpenSTA's width with the table at 40 ps for one instance of a cell, and tests/pulse_width.test runs it for each cell at tt, ss and ff. It passes for the prescaler and fails for the x1 and the x2, and those six cases are listed in signoff/pending as misses of ours.

## Routed check

`signoff run signoff/dividers.toml --only routed` on the same block passes the routed check (5 of 5 items), with the three cells as now drawn, and the kit's KLayout deck finds no violation. signoff does not check the block's timing, antennas or density here.

Before the redraw, the same flow placed divider4 under the same stripe, and the stripe's Metal2 pad covered the x1's Metal2 straps across its VDD rail. The routed check then failed LVS (VDD shorted to inner nets) and M2.b twice, while the flow reported no routing violation.
