# sn_tspcdiv2_x1 retention

## Dynamic nodes

sn_tspcdiv2_x1 is a TSPC flip-flop, so with CLK stopped some of its inner nets are held only by their own capacitance. Which ones float depends on the phase that CLK stopped in and on the stored state.

| CLK | Q | floating nets | driven nets |
|---|---|---|---|
| high | 0 | px, y with ny (through MN3), nq | x (MN1), qb (MP4) |
| high | 1 | x with px (through MP2), y with ny (through MN3) | qb and nq (MN4, MN5) |
| low | 0 | qb, ny | x (MN1), px and y (MP1, MP3), nq (MN5) |
| low | 1 | qb | x and px (MP1, MP2), y (MP3), ny (MN2), nq (MN5) |

With CLK high and Q at 0, nq hangs on qb through MN4, which passes a high level only to about a threshold below VDD, so we count it as floating.

## Hold

The figure retention.x1_hold_ns is the longest time T for which one clock cycle can be slowed, with CLK held in one phase for T and then in the other for T, while Q keeps its level through the slowed cycle and the restarted clock still divides from the right state. It is the least over both orders of the phases and both states. The bench is benches/retention.tcl, and its procedures are in benches/hold.tcl. It runs on the extracted netlist at tt, ss and ff, each at 125 C.

Each run clocks the cell at 1 GHz with 40 ps edges (20 to 80 %) and 10 fF on Q, from the power-up state of signoff/dividers.toml (QB and Y at VDD, X at 0, so Q is 0). The state is reached by 4 rising edges (Q at 0) or 5 (Q at 1).

- High first: the rising edge that reaches the state begins a high phase of T, a low phase of T follows, and the next rising edge restarts the clock.
- Low first: the falling edge after that rising edge begins a low phase of T, and the rising edge after it begins a high phase of T, in which Q has toggled. The falling edge that ends it restarts the clock.

T is measured between the 50 % points of the edges, and the clock runs 16 more cycles after the restart. A run passes if both of these hold:

- Q holds its level from half a period after each rising edge of the slowed cycle up to the next rising edge, the last interval ending half a period after the restart. Each interval is judged with the pass rule's level test (the highest sample above 90 % of VDD, or the lowest below 10 %) and its excursion test (once past that line, Q stays past it). An excursion that has not come back by the end of an interval counts too, because no edge of Q ends the interval (passrule::held in benches/passrule.tcl).
- the pass rule of benches/passrule.tcl over the 16 cycles from the restart: exactly 16 Q edges, every high above 90 % and every low below 10 % of VDD, and no dip or spike inside an interval

Both phases are held because at ff and 125 C a long high phase lets QB rise, and Q then dips in the low phase that follows ("Design review of the architecture, first round", section "Review of steps 4r to 7", finding U5). A single stop in either phase never shows that dip, and a slow clock does. The level test is needed as well because a stop that flips the state still gives 16 good edges after the restart, only starting from the wrong level (test retention-6.12). Tests retention-6.8 to 6.11 show a dip to 89 % of VDD failing and one to 91 % passing in both orders of the phases, a sag that lasts until the restart failing, and spikes to 11 % and 9 % while Q is held low.

T is found by bisection in log of T between 1 ns and 1 us with 10 steps, which leaves each bracket within 1 %. The four cases are searched side by side, and the runs of each step go to ngspice together, two at a time, because signoff starts the bench at three corners at once. A case that survives the whole 1 us window is printed as the window, and x1_hold_ns is then a lower bound. A case that fails at 1 ns stops the bench with an error.

ngspice's largest step defaults to the print step, which makes a microsecond of held clock slow at a clocked step. The deck therefore sets a largest step of 50 ps and puts a point on the CLK PWL every 10 ps while the clock runs. ngspice lands on every PWL point, so the clocked parts step at 10 ps or less, and the held phases, which have no points, step up to 50 ps. The largest step was 1 ns until the integration review ("sn_tspcdiv2_x1 and sn_tspcdiv2_x2 against the kit divider", section "Integration method") found the x1's hold at ff and 125 C 1.4 % longer than with a 5 ps step (335.3 against 330.8 ns). We then ran the bench of that time, which stopped CLK once in one phase, by hand on the x1 at ff and 125 C with a largest step of 200 ps and of 50 ps (copies of benches/retention.tcl with the step set, not kept). 200 ps gave 335.3 ns, as 1 ns did, and 50 ps gave 333.0 ns, within one bisection step of the 5 ps runs. We have not repeated that comparison with the slowed cycle. Test retention-7.1 runs a 20 ns stop both this way and with a 10 ps largest step throughout, and finds the same verdict, edge count and levels (within 1 % of VDD), and every Q crossing within 5 ps.

Results from `signoff run signoff/dividers.toml`, with T in each held phase:

| corner | high then low, Q 0 | high then low, Q 1 | low then high, Q 0 | low then high, Q 1 | x1_hold_ns |
|---|---|---|---|---|---|
| tt, 1.20 V, 125 C | over 1000 ns | 903.8 ns | over 1000 ns | over 1000 ns | 903.8 |
| ss, 1.08 V, 125 C | over 1000 ns | over 1000 ns | over 1000 ns | over 1000 ns | 1000, a lower bound |
| ff, 1.32 V, 125 C | 632.1 ns | 137.6 ns | over 1000 ns | 263 ns | 137.6 |

The row x1_hold asks for at least 25 ns and holds at every corner, by a factor of 5.5 at ff. The least case at ff is the one of U5. With CLK held high and then low for 138.5 ns with Q at 1, Q sags slowly through the low phase and stands at 0.899 of VDD when the clock restarts, so the open excursion fails it. The same case fails at tt at 909.9 ns in the same way. With CLK held low first and Q at 1, Q is at 1 only in the low phase and at 0 in the high phase, and it fails at 264.8 ns, again with Q at 0.899 of VDD at the end of the low phase. With Q at 0 and CLK high first, the low phase ends in a spike to 0.138 of VDD at 636.4 ns. The bench of steps 2 to 4, which stopped CLK once and judged the state only by the side of VDD/2, gave 333.0 ns at ff (CLK stopped low, Q at 1) on the same netlist.

Cost, from `signoff sim signoff/dividers.toml retention --corner CORNER` under /usr/bin/time, one corner at a time, with the x1, the x2 and the prescaler's ten cases. The runs shared the machine with the clocked check below and with other review runs.

| corner | wall | CPU |
|---|---|---|
| tt | 390 s | 571 s |
| ss | 194 s | 341 s |
| ff | 639 s | 1131 s |

The bench that stopped CLK once took 263, 228 and 936 s of CPU. Holding both phases doubles the simulated time of every run, and at tt the x1 and the prescaler now fail near 1 us, so their searches run all ten steps near the top of the window.

## Check against a clocked run

benches/review/hold_check.tcl (`tclsh benches/review/hold_check.tcl` from the project root after `make`) writes the ff header at 125 C with the lines that signoff writes, runs the bench on build/extracted/sn_tspcdiv2_x1.spice, and then finds the slowest clock at which the clocked cell still divides. That search uses the ordinary divider deck and pass rule of benches/divider.tcl with 40 ps edges, by bisection in log of the half period (which is log frequency) between 25 ns and 1 us in 9 steps, within 1 %. The script prints both figures and their ratio and exits non-zero if they differ by more than a factor of 1.5.

| figure | value |
|---|---|
| x1_hold_ns from the bench | 137.6 ns (CLK held high then low, Q at 1) |
| slowest clock that divides | 4.249 MHz |
| its half period | 117.7 ns (118.5 ns fails) |
| ratio | 1.169 |
| allowed | 1.5 |

The check passes, so signoff/pending no longer lists tests:hold_cross_check. Both figures now end on the same failure: the clocked cell at a half period of 118.5 ns dips to 0.900 of VDD inside a high interval, and the bench's slowed cycle leaves Q at 0.899 of VDD at the restart after 138.5 ns. Against the bench that stopped CLK once, which held 333.0 ns on the same netlist, the ratio was 2.83. The script took 32 minutes of wall time and 25.7 minutes of CPU, because the 10 ps step makes each clocked run up to 40 us long. It is a committed run and not part of CI.

## Step of the held phases

The least case at ff fails where Q, sagging slowly through the low phase, crosses 90 % of VDD at the restart. Q's level there falls by under 0.001 of VDD per ns of T, so a small error in the integration moves the hold a long way. benches/review/hold_step.tcl (`tclsh benches/review/hold_step.tcl` after `make`) bisects that one case at ff and 125 C between 100 and 200 ns, within 0.5 %, with the held phases stepped by at most 50, 20, 10, 5, 2 and 1 ps, and prints Q's level at the restart after a hold of 130 ns for each. One run printed this table, in 6.9 minutes of wall time and 12.3 minutes of CPU.

| largest step | holds | fails at | Q at the restart after 130 ns |
|---|---|---|---|
| 50 ps | 137.6 ns | 138 ns | 0.9054 of VDD |
| 20 ps | 148.5 ns | 148.9 ns | 0.9141 of VDD |
| 10 ps | 130.4 ns | 130.7 ns | 0.9005 of VDD |
| 5 ps | 122.8 ns | 123.2 ns | 0.8956 of VDD |
| 2 ps | 119.9 ns | 120.2 ns | 0.8939 of VDD |
| 1 ps | 119.6 ns | 119.9 ns | 0.8938 of VDD |

The figure settles from 2 ps down at about 119.6 ns, and the bench's 50 ps step reads it 15 % long. The error does not fall steadily with the step (20 ps is further off than 50 ps). Against the settled figure, the clocked check's ratio is 1.016, and the row x1_hold (at least 25 ns) holds by a factor of 4.8. We keep the 50 ps step. A single run of this case at a hold of 130 ns took 6.6 s of CPU at a 5 ps step against 1.7 s at 50 ps (a scratch script, not kept), so a 5 ps step would take the bench at ff from about 19 minutes to over an hour of CPU, and 5 ps still reads the hold 2.7 % long. The ff figures in the table of the section "Hold" are therefore about 15 % long in the least case. The tt and ss figures were not compared this way.

## Node drift

benches/review/drift.tcl (`tclsh benches/review/drift.tcl` after `make`) stops CLK for the whole 1 us window in each phase and state at ff and 125 C, and reports how long each floating node stays within 10 % of VDD of its level at the stop. The tables are from a run on the x1 with MP1 and MP2 at 0.50 um and the stop stepped by at most 50 ps, which took 21 s of wall time and 28 s of CPU. The level is taken half a period after the edge that stopped CLK, once the cell has answered it, and times are counted from that edge. The window ends one ramp before the restart.

| CLK | Q | x | y | qb | px | ny | nq |
|---|---|---|---|---|---|---|---|
| high | 0 | driven | 55.6 ns | driven | 374 ns | 55 ns | 188 ns |
| high | 1 | 44.6 ns | 33.5 ns | driven | over 1000 ns | 49.9 ns | driven |
| low | 0 | driven | driven | over 1000 ns | driven | 25.8 ns | driven |
| low | 1 | driven | driven | 45.1 ns | driven | driven | driven |

Levels in V at the stop and at the end of the window, from the same run:

| CLK | Q | x | y | qb | px | ny | nq |
|---|---|---|---|---|---|---|---|
| high | 0 | 0.00 to 0.03 | -0.05 to 0.80 | 1.32 to 0.14 | 1.38 to 0.33 | -0.05 to 0.79 | 1.02 to 0.10 |
| high | 1 | -0.01 to 0.03 | 1.21 to 0.79 | 0.00 to 0.14 | 0.29 to 0.33 | 1.02 to 0.79 | 0.00 to 0.10 |
| low | 0 | 0.00 to 0.00 | 1.32 to 1.32 | 1.39 to 1.28 | 1.32 to 1.32 | -0.09 to 0.06 | 0.00 to 0.00 |
| low | 1 | 1.32 to 0.00 | 1.32 to 1.32 | 0.01 to 1.19 | 1.32 to 1.32 | 0.01 to 0.06 | 0.00 to 0.00 |

These drifts are reported and never taken as the hold, as finding F2 of "Design review of the architecture, first round" (section "Review of steps 2 to 4") asks. With CLK low and Q at 0, ny, the stack node between MN3 and MN2, leaves its band after 25.8 ns while it recovers from its undershoot, and with CLK high and Q at 1, px has already shared its charge with x through MP2 (1.32 V down to 0.29 V within half a period). The bench holds both of these cases for the whole window. With CLK high, both states end the window in the same place (Y at 0.79 to 0.80 V, QB at 0.14 V), because the case with Q at 0 has flipped by then. The upset study can take the nodes that float in each case, and their times, from the first table.

## Limits

- The bisection assumes that each case survives every hold below one boundary. It does not look for a hold that fails between two that pass.
- The slowed cycle holds both phases for the same time, between cycles of a 1 GHz clock. A clock whose phases differ, or several slow cycles in a row, are judged only through the clocked check above, at ff and with equal phases.
- The least case fails on a slow sag of Q through the 90 % line, so the figure depends on the held phases' largest step (section "Step of the held phases").
- The figures hold for the extracted netlist of `signoff extract` only. The architecture judges retention on extracted netlists because the schematic has no junction areas on the dynamic nodes.
