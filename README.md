# snlink13

snlink13 is a cell kit in IHP SG13G2 for the transmit side of a detector read-out link that works in a radiation field. Release 1 holds TSPC dividers and a 2/3 prescaler, Release 2 a voltage-mode HBT output driver after "A Low Power 10 Gbps Voltage Mode Output Driver with Good Return Loss Performance", and Release 3 a demonstrator block that chains them. Only the kit under `$PDK_ROOT/ihp-sg13g2` is used.

The Release 1 cells are double-height row cells on our own site, `sn13_dh` (0.48 by 7.56 um, in lef/sn13_site.lef). VSS runs on both outer rails and VDD in the middle, so a cell spans two rows of the kit's CoreSite and abuts the kit's cells in both. Every cell carries its own substrate and well ties, so no tap cell is needed.

Each layout is drawn by hand in Magic (mag/), each schematic is written as CDL (cdl/), and every other view is written by batch scripts from those two sources. The committed LEF, Liberty and Verilog views are checked against freshly built ones on every run.

## Cells

| cell | function | area | state |
|---|---|---|---|
| sn_tspcdiv2_x1 | TSPC divide-by-2, 10 fF load, 7 sites | 25.40 um² | layout, LEF, Liberty at tt, ss and ff, Verilog with specify; drawn, model and routed checks passing, rows x1_fmax, x1_hold, x1_energy and x1_slow_clock met |
| sn_tspcdiv2_x2 | TSPC divide-by-2, 20 fF load, 8 sites | 29.03 um² | layout, LEF, Liberty at tt, ss and ff (loads to 120 fF), Verilog with specify; drawn, model and routed checks passing, rows x2_fmax, x2_hold and x2_slow_clock met |
| sn_presc23_x1 | TSPC 2/3 prescaler, MC high divides by 3, 10 fF load, 12 sites | 43.55 um² | layout, LEF, Liberty at tt, ss and ff with setup and hold of MC, Verilog with specify; drawn, model and routed checks passing, rows presc_div2_fmax, presc_div3_fmax, presc_hold, presc_slow_clock, presc_mode_change, presc_light_load (1 fF on Q) and presc_constraint met |
| sn_tspcdiv2_gr | the x1's circuit and sizes with its NMOS in p+ and its PMOS in n+ guard rings and its sensitive nodes 1.6 um apart, 10 fF load, 13 sites | 47.17 um² | layout, LEF, Liberty at tt, ss and ff, Verilog with specify; drawn, model and routed checks passing, rows gr_fmax, gr_hold and gr_area and the goal gr_spacing_over_x1 met; row gr_slow_clock fails at ss and -40 C at 2 GHz (signoff/pending) |

Everything else in the plan is listed, with its reason, in signoff/pending.

The x1, the x2 and the gr beside the kit's sg13g2_dfrbp_1 wired as a divider (Q_N to D), all extracted, with 40 ps CLK edges and 10 fF on Q (20 fF on the x2). Frequencies and energies are from `signoff run signoff/dividers.toml` (bench divider), delays from `tclsh scripts/clock_to_q.tcl` on the Liberty files, areas from the cell outlines. doc/dividers.md has every corner and temperature. At ff the x1 still divides at 7.5 GHz, the top of the search.

| figure | sn_tspcdiv2_x1 | sn_tspcdiv2_gr | sn_tspcdiv2_x2 at 20 fF | sg13g2_dfrbp_1 divider |
|---|---|---|---|---|
| highest input frequency, tt, -40 and 125 C | 5.71 and 5.83 GHz | 5.07 and 5.14 GHz | 5.31 and 5.24 GHz | 3.23 and 3.25 GHz |
| highest input frequency, ss, -40 and 125 C | 3.78 and 3.91 GHz | 3.29 and 3.38 GHz | 3.91 and 3.86 GHz | 1.81 and 1.95 GHz |
| highest input frequency, ff, -40 and 125 C | above 7.5 GHz | 7.16 and 7.16 GHz | 7.02 and 6.79 GHz | 5.14 and 4.84 GHz |
| energy per input cycle at 1 GHz, tt and ss | 21.8 and 17.7 fJ | 24.0 and 19.4 fJ | 32.4 and 26.2 fJ | 63.7 and 51.4 fJ |
| CLK to Q rise and fall, tt | 138 and 131 ps | 147 and 144 ps | 146 and 141 ps | 224 and 203 ps |
| area | 25.40 um² | 47.17 um² | 29.03 um² | 52.62 um² |

For the prescaler, CLK to Q at tt, 40 ps CLK edges and 10 fF on Q is 171 ps rising and 158 ps falling (the specify block of verilog/sn_presc23_x1.v), and the setup and hold of MC with 40 ps edges are 135 and -62 ps. Its highest input frequencies, from `signoff run signoff/dividers.toml` (bench divider, 10 fF on Q, 40 ps CLK edges), are these. At ff the search's high end of 7.5 GHz passes, so those figures are lower bounds. doc/dividers.md has the rest.

| corner | by 2, -40 and 125 C | by 3, -40 and 125 C |
|---|---|---|
| tt | 5.64 and 5.56 GHz | 5.67 and 5.53 GHz |
| ss | 3.71 and 3.71 GHz | 3.71 and 3.68 GHz |
| ff | above 7.5 GHz | above 7.5 GHz |

## Setup and hold of MC

signoff's arcs check does not simulate the setup and hold of MC on sn_presc23_x1. It lists setup/CLK-MC and hold/CLK-MC, with MC rising and falling, as not simulated, because no input sequence that it allows shows them. MC decides the next state of flip-flop 1 only in state 01, and both next states (00 and 10) have Q at 0, so a change of MC reaches Q only one CLK edge later. We tried a power-up state of 01 (`start` with QB2 at VDD) on a copy of the project with `signoff run signoff/dividers.toml --only arcs` and `--only logic`. The arcs check still listed the four constraints as not simulated, and the logic check failed at tt, ss and ff, because Liberty and Verilog take the power-up state as 00. The configuration keeps the 00 start.

The row presc_constraint is the check of these constraints. Its bench, benches/constraint.tcl, runs the extracted prescaler at every corner at each entry of the setup_rising and hold_rising tables of MC in that corner's Liberty (MC rising and falling, at the table's own CLK and MC slews). The cell must divide as MC asks at the stated value and must fail to 30 % short of it.

## Pulse widths in OpenSTA

Every cell's Liberty gives the least high and low pulse of CLK as a min_pulse_width table over the CLK slew. Each width is the narrowest pulse whose own edge still toggles Q in the worse state of Q, in the worse of a running 1 GHz clock with one such pulse and a train of such pulses with 1 ns between them. The tables have five CLK slews from 10 to 150 ps. OpenSTA's straight line between two of them stayed within 5 % or 2 ps of what the cell needs at the slews that a sweep and the tests tried, one slew between each pair in the tests. "sn_tspcdiv2_x1 and sn_tspcdiv2_x2 against the kit divider", section "Timing views", describes this with the widths and their test. OpenSTA 3.1 uses the prescaler's table but requires a width of 0 of the x1, the x2 and the gr, so it never flags a clock pulse that is too short for them. scripts/pulse_width.tcl puts one instance of a cell into OpenSTA with 40 ps CLK edges and compares the width that `report_check_types -min_pulse_width` requires with the table at 40 ps. At tt, ss and ff the prescaler agrees within 0.05 ps, and the x1, the x2 and the gr are short by 44 to 134 ps. These nine cases of tests/pulse_width.test fail and are listed in signoff/pending as misses of ours.

The evidence that no valid form of our Liberty changes this comes from one-instance runs of OpenSTA 3.1 on edited copies of the typical Liberty (scratch files, not kept):

- `report_edges -from u0/CLK -to u0/CLK` lists the width arcs of the x1 with a delay of 0.00 for both pulses, and those of the prescaler with 0.06 and 0.05 ns. The arcs are read, but their delay is never calculated.
- A reduced copy of the kit's sg13g2_dfrbp_1 kept its width of 0.16 ns only while pin D kept its setup arc. A scratch copy of the x1 with a made-up D pin and a setup arc from CLK got the widths of the tables of that time, 0.07 and 0.03 ns. So OpenSTA calculates a pin's width arcs only when the pin is also the clock of a check between two pins, as CLK is for MC on the prescaler. The x1 and the x2 have no input but CLK.
- min_pulse_width_high and min_pulse_width_low as pin attributes also gave 0. A minimum_period group, pins in another order, and the x1 without sdf_edges, timing_sense, min_capacitance, leakage or internal power changed nothing. A pin-level min_pulse_width group removed the check.

A user of the x1, the x2 or the gr can give OpenSTA the width by hand, for example `set_min_pulse_width -high 0.0777 [get_pins u0/CLK]` for the x1's high pulse at tt and 40 ps, which OpenSTA then reports. "Routed block sn_divblock", section "Pulse widths", gives the table's widths at the routed block's own CLK slews.

## Upset study

The cells work in a radiation field, so upset/ strikes every net of each cell but the supplies and the input pins with a double-exponential charge pulse on the extracted netlist at tt, and finds each net's critical charge (Qcrit) by log bisection over every state of the cell and four strike instants. upset/spacing.py reads the layout, groups the nets joined through one transistor's channel into nodes, and measures the distance between the diffusions of the sensitive nodes. doc/upset.md gives every net, node and distance, the independent sweep, the strike-time scan and the time step, and names the runs behind them. These figures are from `signoff run signoff/dividers.toml` (bench upset at tt).

| cell | least Qcrit | net and case that set it | spacing of sensitive nodes |
|---|---|---|---|
| sn_tspcdiv2_x1 | 1.570 fC | x, Q at 1, 6.25 % of the period after CLK rises | 0.67 um |
| sn_tspcdiv2_x2 | 1.681 fC | x, Q at 1, 6.25 % | 0.67 um |
| sn_presc23_x1 | 1.969 fC | x1, by 2 in state 10, 6.25 % | 0.21 um |
| sn_tspcdiv2_gr | 1.890 fC | x, Q at 1, 6.25 % | 1.60 um, 2.39 times the x1's |

The strike instants were first the middles of the two clock phases. The scan of upset/scan.tcl found each cell's least net 12 to 20 % easier to upset early in CLK's high phase, so 6.25 and 12.5 % of the period joined the list. The bench sweep strikes each cell's least net again with 21 charges from 0.5 to 1.5 times its Qcrit, with its own decks, at tt and ss (row qcrit_sweep). `make upset` writes doc/upset.md from the last full signoff run, and `make scan` reruns the two review scripts, which take a few minutes on 8 cores and are not part of CI.

## Routed block

block/ holds sn_divblock, an OpenROAD-flow-scripts design on the ihp-sg13g2 platform that chains three sn_tspcdiv2_x1 between kit buffers, with a kit sg13g2_dfrbp_1 on the divide-by-8 clock and a few kit gates around them, an sn_tspcdiv2_x2 that drives a port on the far edge of the block, an sn_presc23_x1 whose MC comes from a kit sg13g2_dfrbp_1 clocked by its own output, and an sn_tspcdiv2_gr on the divide-by-4 clock that drives its own port through a kit buffer. `make block` (part of `make`) runs the flow from `$FLOW_HOME` into build/block, stops at the final GDS and prints the worst slack, size and cell counts. signoff's routed check judges the final GDS with the kit's DRC and LVS. doc/block.md gives its slack, size and run time.

Row cells keep Metal2 out of 0.385 um about every rail's centre line and draw nothing above Metal2, because the platform's power grid drops a via stack onto the rails under each TopMetal1 stripe before placement. scripts/gds_keepout.py checks this on every GDS that `make` writes (doc/sizing.md, "Rail keep-out").

## Tools

- Magic 8.3, ngspice 45, KLayout with its Python module (named by $PYTHON_EXE), Tcl 8.6 with tcltest, Icarus Verilog, Yosys, GNU make
- OpenROAD-flow-scripts with the ihp-sg13g2 platform, named by `$FLOW_HOME`
- the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk)
- `signoff`, the project's sign-off command, which runs the kit's DRC, Magic and Netgen LVS, extraction, abutment, LEF, Liberty and specification checks. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on signoff/pending.

## Use

    make          # builds every view from source
    make check    # runs the tests and signoff on every configuration

`make` extracts the cells and the kit divider, characterises the cells at tt, ss and ff into build/lib (2394 runs and 5400 s of CPU in one run of `make characterise` on 8 cores, of which 1512 runs are the leakage and the pulse widths and 432 the setup and hold of MC) and writes the Verilog from the typical Liberty. `make views` copies the rebuilt LEF, Liberty and Verilog into lef/, lib/ and verilog/ after a change. `make sizing` reruns the schematic-level sizing sweeps of the x1 and the x2 (doc/sizing.md).
