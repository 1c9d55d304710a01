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

The figure retention.x1_hold_ns is the longest stop of CLK after which a restarted clock still divides from the stored state, taken as the least over both phases and both states. The bench is benches/retention.tcl, and its procedures are in benches/hold.tcl. It runs on the extracted netlist at tt, ss and ff, each at 125 C.

Each run clocks the cell at 1 GHz with 40 ps edges (20 to 80 %) and 10 fF on Q, from the power-up state of signoff/dividers.toml (QB and Y at VDD, X at 0, so Q is 0). After 4 rising edges (Q at 0) or 5 (Q at 1), CLK stays in the chosen phase for the stop time, which is measured between the 50 % points of the edge that begins the phase and the edge that ends it. The clock then runs 16 more cycles. A run passes if both of these hold:

- the pass rule of benches/passrule.tcl over the 16 cycles from the restart: exactly 16 Q edges, every high above 90 % and every low below 10 % of VDD
- Q stays on the stored side of VDD/2 from half a period after the stop began up to the restart

The second condition is needed because a stop that flips the state still gives 16 good edges after the restart, only starting from the wrong level. Test retention-6.1 in tests/retention.test shows such a waveform passing the pass rule and failing the bench.

The stop is found by bisection in log of the stop time between 1 ns and 1 us with 10 steps, which leaves each bracket within 1 %. The four cases are searched side by side, and the runs of each step go to ngspice together, two at a time, because signoff starts the bench at three corners at once. A case that survives the whole 1 us window is printed as the window, and x1_hold_ns is then a lower bound. A case that fails at 1 ns stops the bench with an error.

ngspice's largest step defaults to the print step, which makes a microsecond of stopped clock slow at a clocked step. The deck therefore sets a largest step of 50 ps and puts a point on the CLK PWL every 10 ps while the clock runs. ngspice lands on every PWL point, so the clocked parts step at 10 ps or less, and the stop, which has no points, steps up to 50 ps. The largest step was 1 ns until the integration review ("sn_tspcdiv2_x1 and sn_tspcdiv2_x2 against the kit divider", section "Integration method") found the x1's hold at ff and 125 C 1.4 % longer than with a 5 ps step (335.3 against 330.8 ns). We ran the bench by hand on the x1 at ff and 125 C with a largest step of 200 ps and of 50 ps (copies of benches/retention.tcl with the step set, not kept). 200 ps gave 335.3 ns, as 1 ns did, and 50 ps gave 333.0 ns, within one bisection step of the 5 ps runs, in 105 s of CPU against 72 s at 200 ps. Test retention-7.1 runs a 20 ns stop both this way and with a 10 ps largest step throughout, and finds the same verdict, edge count and levels (within 1 % of VDD), and every Q crossing within 5 ps.

Results from `signoff run signoff/dividers.toml`:

| corner | CLK high, Q 0 | CLK high, Q 1 | CLK low, Q 0 | CLK low, Q 1 | x1_hold_ns |
|---|---|---|---|---|---|
| tt, 1.20 V, 125 C | over 1000 ns | over 1000 ns | over 1000 ns | over 1000 ns | 1000, a lower bound |
| ss, 1.08 V, 125 C | over 1000 ns | over 1000 ns | over 1000 ns | over 1000 ns | 1000, a lower bound |
| ff, 1.32 V, 125 C | 645 ns | over 1000 ns | over 1000 ns | 333.0 ns | 333.0 |

The row x1_hold asks for at least 25 ns and holds at every corner. At ff the stop with CLK high and Q at 0 fails at 649.4 ns with 17 edges after the restart, and the stop with CLK low and Q at 1 fails at 335.3 ns with 15 edges after the restart. These figures are for the x1 with MP1 and MP2 at 0.50 um and the stop stepped by at most 50 ps. Before those changes the same bench gave 649.4 and 391.5 ns at ff.

Cost with the 50 ps step, from `signoff sim signoff/dividers.toml retention --corner CORNER` under /usr/bin/time, one corner at a time, with the x1, the x2 and the prescaler's ten cases:

| corner | wall | CPU |
|---|---|---|
| tt | 148 s | 263 s |
| ss | 134 s | 228 s |
| ff | 539 s | 936 s |

The ff run shared the machine with a characterisation run of `make WORKERS=5` and one review script.

## Check against a clocked run

benches/review/hold_check.tcl (`tclsh benches/review/hold_check.tcl` from the project root after `make`) writes the ff header at 125 C with the lines that signoff writes, runs the bench on build/extracted/sn_tspcdiv2_x1.spice, and then finds the slowest clock at which the clocked cell still divides. That search uses the ordinary divider deck and pass rule of benches/divider.tcl with 40 ps edges, by bisection in log of the half period (which is log frequency) between 25 ns and 1 us in 9 steps, within 1 %. The script prints both figures and their ratio and exits non-zero if they differ by more than a factor of 1.5.

| figure | value |
|---|---|
| x1_hold_ns from the bench | 333.0 ns (CLK low, Q at 1) |
| slowest clock that divides | 4.249 MHz |
| its half period | 117.7 ns (118.5 ns fails) |
| ratio | 2.83 |
| allowed | 1.5 |

The check fails. These figures are for the x1 with MP1 and MP2 at 0.50 um, the divider decks stepped by at most 10 ps and the stop by at most 50 ps. The clocked cell now first fails the pass rule's level test, not its edge count. From a half period of 118.5 ns up, Q dips below 90 % of VDD inside a high interval and comes back (0.900 at 118.5 ns, 0.895 at 125.6 ns, 0.870 at 158.1 ns), and only at 1 us does it lose its state (32 edges where 16 are expected). The dip is the one of "sn_tspcdiv2_x1 sizing and layout", section "Stage X pull-up": while CLK is high with Q at 1, X floats low and leaks up, so Y and then QB move. The narrower MP1 and MP2 push that from 25 ns to about 118 ns of half period. The bench stops CLK once and judges the state and the edge count after the restart, so it measures how long the state survives, which is longer. The clocked figure is 4.7 times the 25 ns that the specification asks. signoff/pending keeps the disagreement open as tests:hold_cross_check.

On the x1 before the redraw, with the divider decks stepped by a hundredth of a period, the same script gave a hold of 391.5 ns against a half period of 245.4 ns (ratio 1.60), where the clocked cell lost its state in a long low phase with Q at 1.

The script took about 35 minutes of wall time on one core, because the 10 ps step makes each clocked run of up to 40 us long. It is a committed run and not part of CI.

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

- The bisection assumes that each case survives every stop below one boundary. It does not look for a stop that fails between two that pass.
- The hold is judged with a 1 GHz clock on both sides of the stop, so it does not see the effect of one long phase on the next. The check against a clocked run above shows what that costs at ff.
- The figures hold for the extracted netlist of `signoff extract` only. The architecture judges retention on extracted netlists because the schematic has no junction areas on the dynamic nodes.
