# Routed block sn_divblock

sn_divblock places and routes our dividers among the kit's cells with OpenROAD-flow-scripts on its ihp-sg13g2 platform, so that signoff's routed check can judge sn_tspcdiv2_x1, sn_tspcdiv2_x2, sn_tspcdiv2_gr and sn_presc23_x1 as a user would place them. CLK_IN drives a kit buffer into a chain of three sn_tspcdiv2_x1 (divide by 2, 4 and 8). Each divided clock leaves through its own kit buffer. An sn_tspcdiv2_gr on the divide-by-4 clock divides it as divider8 does, and its Q leaves on DIV8_GUARDED through a kit buffer. An sn_tspcdiv2_x2 on the divide-by-2 clock drives DIV4_REMOTE on the top edge itself, over a route of about 100 um. A kit sg13g2_dfrbp_1 on the divide-by-8 clock holds one data bit, loading DATA_IN while DATA_EN is high and keeping its value otherwise, and its output leaves through an exclusive OR with INVERT and a kit buffer. An sn_presc23_x1 divides the buffered input clock in a dual-modulus loop: a kit sg13g2_dfrbp_1, clocked through a kit inverter by the prescaler's own Q, toggles MC on every fall of Q, so the prescaler divides by 3 and by 2 in turn (by 5 over two output periods). Its Q leaves on DIV23 through a kit buffer.

| port | direction | function |
|---|---|---|
| CLK_IN | input | input clock, 2.0 GHz in the constraints |
| RESET_N | input | asynchronous reset of the data register and the MC register, low active |
| DATA_IN, DATA_EN | input | data and load enable, sampled on the rising divide-by-8 clock |
| INVERT | input | inverts DATA_OUT |
| DIV2, DIV4, DIV8 | output | CLK_IN divided by 2, 4 and 8 |
| DIV8_GUARDED | output | CLK_IN divided by 8 by the gr |
| DIV4_REMOTE | output | CLK_IN divided by 4 by the x2, on the top edge |
| DIV23 | output | CLK_IN divided by 3 and 2 in turn by the prescaler |
| DATA_OUT | output | stored bit, inverted while INVERT is high |

| instance | cell | role |
|---|---|---|
| clock_buffer | sg13g2_buf_4 | input clock buffer |
| divider2, divider4, divider8 | sn_tspcdiv2_x1 | the divider chain |
| guarded_divider | sn_tspcdiv2_gr | divides the divide-by-4 clock beside divider8 |
| guarded_buffer | sg13g2_buf_2 | gr output |
| remote_divider | sn_tspcdiv2_x2 | drives DIV4_REMOTE |
| prescaler | sn_presc23_x1 | 2/3 prescaler on the input clock |
| modulus_clock_inverter, modulus_register | sg13g2_inv_1, sg13g2_dfrbp_1 | MC, toggled on each fall of the prescaler's Q |
| div23_buffer | sg13g2_buf_2 | prescaler output |
| div2_buffer, div4_buffer, div8_buffer | sg13g2_buf_2 | divided clock outputs |
| enable_inverter, load_gate, hold_gate, merge_gate | sg13g2_inv_1, sg13g2_nand2_1 | load or hold multiplexer |
| data_register | sg13g2_dfrbp_1 | data bit |
| data_polarity, data_buffer | sg13g2_xor2_1, sg13g2_buf_2 | output path |

## Build

`make block` runs the flow's own Makefile from build/block with block/config.mk, after `make` has built the views that the flow reads: lef/sn13_site.lef, the LEF and GDS of the four cells under build/lef and build/gds, and the typical Liberty build/lib/sn13_dividers_tt.lib. Every path in the configuration is built from the project root, which is found from the configuration's own place, so the flow runs from any clone. `make` builds the block as part of `all`, and .ci/run times it as its own stage. Each run empties build/block first. The flow writes only below build/block (results, reports, logs and objects, each under ihp-sg13g2/sn_divblock/base), and its output goes to build/block/flow.log. The routed check reads results/ihp-sg13g2/sn_divblock/base/6_final.odb and 6_final.gds. The flow stops there, because its own `make lvs` does not work as installed, and signoff's routed check stands in for DRC and LVS.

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

Our dividers are instantiated in block/sn_divblock.v and marked keep for Yosys. CTS puts clock buffers between each divider's Q and the next divider's CLK (divider8's and the gr's CLK after divider4, the data register's CLK after divider8), before each divided clock's output buffer, before the x2's CLK and after the prescaler's Q. It leaves the x2's and the gr's Q alone, because each has a single sink. The x2 drives DIV4_REMOTE with no cell between them, and the gr drives guarded_buffer directly. Port buffering adds a sg13g2_buf_1 on every input but CLK_IN. The table gives each of our cells with its neighbours in both rows that it spans, read from the placed components of 6_final.def and the cells' LEF sizes (build/lef for ours, the kit's standard-cell LEF for the others) by a scratch script, which is not kept, after one `make block` at commit 2d6355e. A cell is a neighbour where its edge meets ours in that row.

| cell | placed at (um) | orientation | left, lower row | right, lower row | left, upper row | right, upper row |
|---|---|---|---|---|---|---|
| divider2 | 71.52, 37.80 | N | clkbuf_0_clock_div2 (sg13g2_buf_4) | remote_divider | clkbuf_1_1__f_clock_div4_regs (sg13g2_buf_4) | remote_divider |
| divider4 | 64.32, 30.24 | FS | divider8 | data_buffer (sg13g2_buf_2) | divider8 | div2_buffer (sg13g2_buf_2) |
| divider8 | 60.96, 30.24 | FS | clkbuf_regs_2_clock_div8 (sg13g2_buf_4) | divider4 | clkbuf_1_0__f_clock_div23_regs (sg13g2_buf_4) | divider4 |
| guarded_divider | 56.16, 22.68 | N | clkbuf_1_0__f_clock_div4_regs (sg13g2_buf_4) | clkload1 (sg13g2_buf_1) | div8_buffer (sg13g2_buf_2) | data_register (sg13g2_dfrbp_1) |
| prescaler | 70.08, 30.24 | FS | data_buffer (sg13g2_buf_2) | data_polarity (sg13g2_xor2_1) | div2_buffer (sg13g2_buf_2) | clkbuf_regs_0_clock_div2 (sg13g2_buf_4) |
| remote_divider | 74.88, 37.80 | N | divider2 | clkbuf_0_clock_div2_regs (sg13g2_buf_4) | divider2 | fill |

divider8 and divider4 abut in both rows, and so do divider2 and remote_divider, so an x1 meets an x1 and an x1 meets the x2 edge to edge in the routed block. The gr and the prescaler have only kit cells beside them, and div8_buffer again sits against the gr's left edge in its upper row. The VDD stripe of TopMetal1 at x = 71.56 um has its via stack on the VDD rails at y = 26.46, 34.02 and 41.58 um among others. Its Metal2 pads are 1.84 um wide (70.64 to 72.48 um), and its Metal1 pads lie on the rail. The stack at y = 41.58 um lands on clkbuf_0_clock_div2 and clkbuf_1_1__f_clock_div4_regs and on the middle rail of divider2, whose left edge is at 71.52 um, so the pads cover the x1's leftmost 0.96 um. The one at y = 34.02 um lands on the middle rail of the prescaler, whose left edge is at 70.08 um, so the pads cover 1.84 um of it from 0.56 um inside that edge. The one at y = 26.46 um lands on the two kit registers. No stack lands on divider4, divider8, the gr or the x2. This is the case of the design review's block trial (P1), and the routed check below passes it because every cell keeps Metal2 out of the rail keep-out.

The x2's Q runs on Metal2 at x = 75.18 um from its pin at y = 43.20 um up to the port at y = 148.32 um, 105.12 um of wire in 6_final.def, and 6_final.spef gives the net 9.35 fF, none of it coupling. The x2's CLK net runs beside it only from y = 43.20 to 44.16 um, two Metal2 tracks away (x = 76.02 um), before it turns onto Metal3. The nets from the kit buffers to DIV2, DIV4, DIV8 and DIV23 have 4.70, 4.16, 4.69 and 5.58 fF. DIV8_GUARDED runs 41.64 um on Metal2 and Metal3 from guarded_buffer to its port at x = 65.10 um and has 4.50 fF, and the gr's Q net to guarded_buffer has 0.73 fF. The prescaler's Q net, which reaches two clock buffers, has 2.15 fF. MC runs 20.64 um from the modulus register, up beside the prescaler's left edge, and has 3.73 fF, of which 1.90 fF is coupling to the register's own clock net, DATA_OUT, the input of data_buffer and DIV2. The flow's final report gives a max slew slack of 0.067 ns against a limit of 0.150 ns and a max fanout slack of 6.

## Timing

block/sn_divblock.sdc clocks CLK_IN at 2.0 GHz and declares each divider's Q as a clock generated from its CLK pin by division by 2. Each generated clock names its master clock, because OpenSTA 3.1 did not return from its own search for the master when the source was a register's clock pin. The ports of the data path carry 0.8 ns of input or output delay on the divide-by-8 clock, and the clock outputs are left without output delay. The dividers have no setup or hold check of their own, so the chain is timed through the clock latency it adds to the data register. The prescaler's Q is declared as a divide by 2 of CLK_IN, because it stays high for one input cycle in both modes. MC is launched on a fall of Q, which is the edge that samples MC, and sampled on the next fall, at least two input cycles later, so that path carries a multicycle of 2 for setup and 1 for hold. With the MC register on the rising edge of Q it had one input cycle, and a trial run missed it by 0.27 ns at 2 GHz: 0.18 ns from CLK to Q, 0.27 ns of clock buffers and 0.20 ns from the register's CLK to MC, against 0.13 ns of setup. RESET_N's path to the MC register is not timed, because its release only sets the mode in which the loop starts.

scripts/slack.tcl reads the flow's final timing report (6_finish.rpt), its final log (6_report.log) and 6_final.def, and `make block` prints its figures. The flow reads only the typical Liberty files, so every slack below is at tt, 1.20 V and 25 C.

| figure | value |
|---|---|
| worst setup slack | 0.25 ns (modulus_register to the prescaler's MC); 2.14 ns for INVERT to DATA_OUT |
| worst hold slack | 0.20 ns (modulus_register to itself) |
| recovery and removal slack of RESET_N at the data register | 3.25 and 0.73 ns |
| die | 141.12 by 148.68 um |
| design area, utilisation | 838 um², 8 % |
| cells | 53, of which 3 sn_tspcdiv2_x1, 1 sn_tspcdiv2_x2, 1 sn_tspcdiv2_gr, 1 sn_presc23_x1, 2 sg13g2_dfrbp_1, 7 netlist buffers, 28 clock buffers, 4 input buffers, 2 inverters and 4 two-input gates, and 718 fill cells |
| routing | 207 pins accessed, empty 5_route_drc.rpt, no DRT-0073 |
| flow time | 89.2 s wall, 93.6 s user and 17.8 s system CPU, on 2 threads |

These figures are from the `make block` at commit 2d6355e. The slack, size, area and cell figures are what `make block` printed, the recovery and removal slack are read from 6_finish.rpt, the routing figures from build/block/logs/ihp-sg13g2/sn_divblock/base/5_2_route.log, and the time is from build/block/time.txt. The machine has 8 cores, and its other load during the run was not recorded.

## Pulse widths

scripts/block_pulse_width.tcl runs `report_check_types -min_pulse_width -digits 4 -max_count 1000` in OpenSTA 3.1 on the routed block from a `make block` run on the tree of the commit that renewed the pulse widths, which printed the same slack, size and cells as the run at 2d6355e. It reads 6_final.v and 6_final.spef from build/block/results/ihp-sg13g2/sn_divblock/base, the typical Liberty of the kit (sg13g2_stdcell_typ_1p20V_25C.lib), build/lib/sn13_dividers_tt.lib and block/sn_divblock.sdc, and propagates every clock as the flow does from CTS on. The report lists the high and the low pulse of every clock pin, and the table below gives those of our instances. Beside each is the maximum slew at the CLK pin and the width that our Liberty table gives at that slew. OpenSTA reads the width of a high pulse at the falling slew of the pin and that of a low pulse at the rising slew, and at those slews the table gives the widths that OpenSTA requires of the prescaler to the last digit.

| instance | cell | pulse | required ns | actual ns | slack ns | CLK slew ns | table ns |
|---|---|---|---|---|---|---|---|
| divider2 | sn_tspcdiv2_x1 | high | 0.0000 | 0.2168 | 0.2168 | 0.0239 | 0.0636 |
| divider2 | sn_tspcdiv2_x1 | low | 0.0000 | 0.2831 | 0.2831 | 0.0293 | 0.0521 |
| divider4 | sn_tspcdiv2_x1 | high | 0.0000 | 0.4452 | 0.4452 | 0.0240 | 0.0637 |
| divider4 | sn_tspcdiv2_x1 | low | 0.0000 | 0.5546 | 0.5546 | 0.0293 | 0.0522 |
| divider8 | sn_tspcdiv2_x1 | high | 0.0000 | 0.9433 | 0.9433 | 0.0230 | 0.0628 |
| divider8 | sn_tspcdiv2_x1 | low | 0.0000 | 1.0566 | 1.0566 | 0.0280 | 0.0510 |
| guarded_divider | sn_tspcdiv2_gr | high | 0.0000 | 0.9435 | 0.9435 | 0.0217 | 0.0694 |
| guarded_divider | sn_tspcdiv2_gr | low | 0.0000 | 1.0563 | 1.0563 | 0.0262 | 0.0573 |
| remote_divider | sn_tspcdiv2_x2 | high | 0.0000 | 0.4452 | 0.4452 | 0.0219 | 0.0692 |
| remote_divider | sn_tspcdiv2_x2 | low | 0.0000 | 0.5538 | 0.5538 | 0.0271 | 0.0492 |
| prescaler | sn_presc23_x1 | high | 0.0563 | 0.2165 | 0.1601 | 0.0236 | 0.0563 |
| prescaler | sn_presc23_x1 | low | 0.0616 | 0.2823 | 0.2207 | 0.0294 | 0.0616 |

OpenSTA requires a width of 0 of the x1, the x2 and the gr, so their slack is the whole pulse. In experiments on one-instance designs, OpenSTA 3.1 evaluated a cell's width arcs only when that clock pin was also the related pin of a check between two pins, such as setup or hold. The x1, the x2 and the gr have no input but CLK, and no valid form of their Liberty that we tried made OpenSTA use their widths. The prescaler's setup and hold of MC make its widths count. Against the table's widths every pulse of the x1, the x2 and the gr still has at least 0.15 ns of slack (divider2's high pulse, 0.2168 ns long against 0.0636 ns). scripts/pulse_width.tcl compares OpenSTA's width with the table at 40 ps for one instance of a cell, and tests/pulse_width.test runs it for each cell at tt, ss and ff. It passes for the prescaler and fails for the x1, the x2 and the gr, and those nine cases (pulse_width-1.1, 1.2, 1.4, 1.5, 1.7, 1.8 and 1.10 to 1.12) are listed in signoff/pending as misses of ours.

## Routed check

`signoff run signoff/dividers.toml --only routed,abutment,drc` on the block from commit 2d6355e passes all three checks: routed with 6 of 6 items, abutment with 1 of 1 and drc with 4 of 4. In the routed check, netgen matches the extracted block to its netlist, and the kit's main and extra rules find no violation. signoff does not check the block's timing, antennas or density here.

The two earlier gr layouts failed the routed check with pSD.d (pSD space to unrelated N+ Activ, 0.18 um) at the gr's left edge beside div8_buffer, because pSD over their p+ rings reached the cell's edge. In the first, 12 sites wide, it came 0.125 um from the buffer's N+ Activ, and the abutment check found eight more pSD.d markers against our other cells. The second was widened, but its ring bands of pSD still ran to the edge. The present layout keeps that pSD 0.24 um inside the edges beside the NMOS ("sn_tspcdiv2_x1 sizing and layout", section sn_tspcdiv2_gr). The abutment check now also places sg13g2_buf_2 and sg13g2_buf_4 beside our cells, as the routed block does.

Before the x1 was redrawn, the same flow placed divider4 under the same stripe, and the stripe's Metal2 pad covered the x1's Metal2 straps across its VDD rail. The routed check then failed LVS (VDD shorted to inner nets) and M2.b twice, while the flow reported no routing violation.
