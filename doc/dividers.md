# sn_tspcdiv2_x1 and sn_tspcdiv2_x2 against the kit divider

We compare sn_tspcdiv2_x1 and sn_tspcdiv2_x2 with the kit's sg13g2_dfrbp_1 wired as a divider (Q_N to D, RESET_B at VDD). All three are simulated on the netlists that `signoff extract signoff/dividers.toml` writes, with the same 40 ps CLK edges (20 to 80 %), 10 fF on Q (20 fF for the x2, its specified load) and the pass rule of benches/passrule.tcl: exactly 16 Q edges over 16 input cycles after 4 settling cycles, every high above 90 % and every low below 10 % of VDD.

## Highest input frequency

The divider bench (benches/divider_bench.tcl) searches the three cells one after the other by bisection in log frequency between 0.25 and 7.5 GHz in 9 steps, which leaves under 1 % between the last pass and the last fail. Both ends are run first. A failing low end stops the bench, and a passing high end is printed as a lower bound. The x1 at ff reached 7.5 GHz at both temperatures, so those two figures are lower bounds.

Figures from `signoff run signoff/dividers.toml`, bench divider:

| corner | temp | x1 (GHz) | x2 at 20 fF (GHz) | kit divider (GHz) | x1 over kit |
|---|---|---|---|---|---|
| tt, 1.20 V | -40 C | 5.712 | 5.309 | 3.226 | 1.77 |
| tt, 1.20 V | 125 C | 5.827 | 5.239 | 3.248 | 1.79 |
| ss, 1.08 V | -40 C | 3.784 | 3.911 | 1.810 | 2.09 |
| ss, 1.08 V | 125 C | 3.911 | 3.860 | 1.947 | 2.01 |
| ff, 1.32 V | -40 C | above 7.5 | 7.018 | 5.136 | above 1.46 |
| ff, 1.32 V | 125 C | above 7.5 | 6.789 | 4.838 | above 1.55 |

These x1 figures are for the cell with MP1 and MP2 at 0.50 um ("sn_tspcdiv2_x1 sizing and layout", section "Stage X pull-up"). The row x1_fmax (at least 3.0 GHz) holds at every point, with 3.784 GHz at ss and -40 C the least. The goal x1_fmax_over_kit divides the least x1 figure by the least kit figure, both at ss and -40 C here, and gives 2.090 against its bound of 1.8. At equal conditions the ratio reaches 1.8 only at ss. At tt it is 1.77 to 1.79, and at ff the x1 figures are lower bounds, so the ratio is at least 1.46 and 1.55.

The row x2_fmax (at least 3.0 GHz at 20 fF) holds at every point, with 3.860 GHz at ss and 125 C the least. With twice the load and its wider stage QB pull-down (doc/sizing.md) the x2 is 3 % faster than the x1 at ss and -40 C and 1 % slower at ss and 125 C, and 7 to 10 % slower at tt. Its first layout, with 0.70 fF between CLK and QB in place of 1.26 fF, reached 5.94 and 5.60 GHz at tt in the same bench.

The search is checked against plain fixed-frequency runs in tests/divider_bench.test (divider_bench-3.1 to 3.6). At tt and 25 C each cell passes 2 % below the frequency that the search found and fails 2 % above it.

## Energy

The energy per input cycle is the charge drawn from VDD over the 16 judged cycles of a 1 GHz run, times VDD, divided by 16 (benches/energy.tcl). The clock source's own charge is not counted for either cell.

Figures from `signoff run signoff/dividers.toml`, bench divider:

| corner | x1 (fJ) | x2 at 20 fF (fJ) | kit divider (fJ) | x1 over kit |
|---|---|---|---|---|
| tt, 1.20 V, 25 C | 21.81 | 32.38 | 63.68 | 0.343 |
| ss, 1.08 V, 125 C | 17.67 | 26.21 | 51.35 | 0.344 |

The row x1_energy (at most 25 fJ) holds at tt and ss, and the goal x1_energy_over_kit is 0.343 against its bound of 0.4. At ff the bench prints 26.5 fJ (-40 C) and 26.8 fJ (125 C) for the x1, and 39.3 and 39.6 fJ for the x2. No row judges the x2's energy. Its 20 fF load alone takes C VDD² every two input cycles, 14.4 fJ per input cycle at tt.

The x1 figure at tt is checked against a hand estimate in tests/divider_bench.test (divider_bench-2.2). It sums C VDD² over Q, QB, X, Y and the three stack nodes, with each node's wiring capacitance from the extracted netlist, gate and junction capacitance from the kit's model parameters, and the 10 fF load, at one full swing per two input cycles. The test prints both, 21.54 fJ estimated against 21.81 fJ simulated for the x1 as redrawn (22.03 against 22.10 fJ before).

## CLK to Q delay

Delays at 40 ps CLK slew and 10 fF, interpolated in the cell_rise and cell_fall tables of our Liberty (char/) and of the kit's own Liberty for the same conditions, from `tclsh scripts/clock_to_q.tcl`:

| corner | x1 rise (ps) | x1 fall (ps) | kit rise (ps) | kit fall (ps) |
|---|---|---|---|---|
| tt | 139.1 | 131.7 | 223.9 | 203.3 |
| ss | 214.4 | 206.1 | 342.4 | 315.9 |
| ff | 96.3 | 91.1 | 150.6 | 140.6 |

The same command gives the x2 at 40 ps and its own 20 fF, the point of its Verilog model:

| corner | x2 rise (ps) | x2 fall (ps) |
|---|---|---|
| tt | 146.3 | 140.8 |
| ss | 225.5 | 220.1 |
| ff | 101.9 | 97.0 |

The kit's figures come from its own characterisation, not from our characteriser.

## Area

| cell | size (um) | area (um²) |
|---|---|---|
| sn_tspcdiv2_x1 | 3.36 by 7.56 | 25.40 |
| sn_tspcdiv2_x2 | 3.84 by 7.56 | 29.03 |
| sg13g2_dfrbp_1 | 13.92 by 3.78 | 52.62 |

The areas of our cells are signoff's lvs figures (sn_tspcdiv2_x1.area_um2 and sn_tspcdiv2_x2.area_um2) on the cell outline, and the goal x1_area_over_kit is 0.483. The rows x1_area and x2_area measure the bounding box of every layer (30.72 and 34.56 um²) and are open in signoff/pending for that reason.

## Timing views

char/ characterises the extracted cells at tt, ss and ff into lib/sn13_dividers_CORNER.lib. Each delay, slew and power table is 6 by 6 over CLK slews of 10 to 150 ps and the loads of the cell's grid in char/arcs.tcl: 1, 5, 10, 20, 40 and 60 fF for the x1, and 1, 5, 20, 40, 80 and 120 fF for the x2. Each table of the x2 carries its own load index. A grid point whose Q sequence is wrong stops the run. signoff's arcs check reruns points of every table and passes at all three corners.

A pulse width is the narrowest CLK pulse whose own edge still toggles Q and after which Q divides on, in the worse of two clocks: a running 1 GHz clock with one such pulse inserted, and a train of such pulses one after another with 1 ns between them, each in every state of Q. The own edge is the rising edge that closes a low pulse or opens a high one. char/pulse.tcl runs both clocks in one run of each mode. A clock of 500 ps phases from power-up carries one pulse in each state of Q with a plain rising edge after each. Then comes one train of four pulses for each state of Q, each train after a plain edge and a 1 ns phase, so that every train starts in another state. Q is loaded as the specification states (10 fF, 20 fF on the x2). A width passes where Q crosses half of VDD once after each rising edge at which its level should change and never after the others, and stands beyond 90 % or 10 % of VDD before the next rising edge. A log bisection from 5 to 500 ps gives the narrowest passing width to within 2 %, and the prescaler's width is the worse of its two modes. A pulse narrower than its two ramps is a triangle with the same slopes, measured at 50 %.

The trains are there for two effects that scratch runs, not kept, showed in the prescaler. By 3 it needs a longer low phase after another short one than after a 500 ps one. And the first pulse of a train, after a 1 ns phase, needs more in one state than a pulse after 500 ps.

Each table has five CLK slews, 10, 30, 55, 90 and 150 ps. The width rises steeply with the slew below about 100 ps and flattens towards 150 ps, and OpenSTA interpolates linearly between the index points. In the sweep below, a straight line from 10 to 150 ps lies up to 27 % under the width that the cell needs. A sweep of all four cells at 11 slews from 10 to 150 ps, with a scratch script that is not kept, placed the five so that the straight line between two neighbours stayed within 5 % or 2 ps of the width that the cell needs at the sweep's slews. The test below tries one slew between each pair, not every slew. The sweep ran one train after the cut pulses, with two plain edges after each, so its figures differ from the tables by up to 7.5 %, most in the prescaler's low widths.

tests/pulse_cell.test writes its own decks and judge. It runs each entry of the three Liberty files, and one slew between each pair of neighbouring entries (40 ps where it lies between them) at the width that OpenSTA interpolates there, in every state of Q (every state of both modes for the prescaler). Each slew runs in two clocks: one pulse cut into a running 1 GHz clock, and a train of six pulses with 1 ns between them after the running clock has brought Q into that state. A pulse 5 % or 2 ps above the table or the interpolated width must divide in every state of both clocks, and one as much below each entry must fail in some state of one of them. In a run of `tclsh tests/pulse_cell.test` on the committed files the 60 cases that run the cells all passed, at 120 entries and 96 slews between them, in 10.4 minutes of wall time and 63 minutes of CPU on 8 cores.

`make characterise` at tt, ss and ff for the four cells took 2394 ngspice runs, 1018 s of wall time and 5400 s of CPU on this 8-core machine: 450 runs of arcs and leakage states, 1512 of leakage and pulse widths, and 432 of setup and hold of MC. That is six times the budget of about 15 core-minutes.

Widths from the committed Liberty files, in ps at CLK slews of 10, 30, 55, 90 and 150 ps:

| tt | pulse | 10 ps | 30 ps | 55 ps | 90 ps | 150 ps |
|---|---|---|---|---|---|---|
| x1 | high | 50.9 | 69.1 | 90.5 | 116.5 | 147.1 |
| x1 | low | 34.3 | 52.8 | 71.7 | 92.2 | 114.4 |
| x2 | high | 59.9 | 75.6 | 97.3 | 125.1 | 158.1 |
| x2 | low | 33.1 | 51.8 | 71.7 | 90.5 | 114.4 |
| prescaler | high | 44.1 | 62.0 | 82.7 | 104.5 | 132.1 |
| prescaler | low | 45.7 | 62.0 | 81.3 | 100.8 | 125.1 |
| gr | high | 58.8 | 77.0 | 97.3 | 125.1 | 158.1 |
| gr | low | 41.8 | 60.9 | 82.7 | 106.4 | 136.9 |

| ss | pulse | 10 ps | 30 ps | 55 ps | 90 ps | 150 ps |
|---|---|---|---|---|---|---|
| x1 | high | 85.8 | 106.4 | 129.7 | 161.0 | 207.1 |
| x1 | low | 50.0 | 69.1 | 92.2 | 120.7 | 161.0 |
| x2 | high | 104.5 | 116.5 | 139.4 | 169.9 | 222.5 |
| x2 | low | 50.0 | 69.1 | 93.8 | 122.9 | 161.0 |
| prescaler | high | 67.9 | 85.8 | 108.4 | 139.4 | 179.3 |
| prescaler | low | 70.4 | 87.3 | 106.4 | 136.9 | 173.0 |
| gr | high | 104.5 | 125.1 | 147.1 | 179.3 | 226.6 |
| gr | low | 64.3 | 84.2 | 106.4 | 139.4 | 185.9 |

| ff | pulse | 10 ps | 30 ps | 55 ps | 90 ps | 150 ps |
|---|---|---|---|---|---|---|
| x1 | high | 36.2 | 52.8 | 69.1 | 84.2 | 99.0 |
| x1 | low | 23.9 | 40.3 | 52.8 | 63.2 | 66.7 |
| x2 | high | 40.3 | 57.7 | 75.6 | 93.8 | 112.3 |
| x2 | low | 23.5 | 38.9 | 51.8 | 62.0 | 66.7 |
| prescaler | high | 33.1 | 49.1 | 64.3 | 78.4 | 90.5 |
| prescaler | low | 29.7 | 44.9 | 56.7 | 69.1 | 77.0 |
| gr | high | 38.9 | 55.7 | 71.7 | 87.3 | 102.7 |
| gr | low | 28.6 | 45.7 | 60.9 | 75.6 | 85.8 |

CLK capacitance from the same files:

| figure | tt | ss | ff |
|---|---|---|---|
| x1 CLK capacitance | 5.38 fF | 5.23 fF | 5.53 fF |
| x2 CLK capacitance | 6.04 fF | 5.88 fF | 6.19 fF |

Leakage is sampled at the DC operating point of each state, as signoff's arcs check samples it. With CLK low and Q high, and with CLK high and Q low, the operating point falls into another state, and the Liberty holds the value of the state it falls into. With CLK stopped high the cell draws a few nanowatts for the first microsecond and the DC value only after several microseconds, once Y has floated down. tests/char.test (char-leakage-3.1) holds CLK high for 20 us at ss and compares the end with the Liberty's CLK and Q state within 5 %, because signoff compared only the state with CLK and Q low.

verilog/sn_tspcdiv2_x1.v and verilog/sn_tspcdiv2_x2.v are written by scripts/verilog.tcl from the typical Liberty, with the CLK to Q delays of the tables above in their specify blocks (10 fF for the x1, 20 fF for the x2).

## Retention

The x1's hold is in doc/retention.md. The retention bench runs the x2 beside it with 20 fF on Q, slowing one clock cycle with each phase held first and Q at each level. In `signoff run signoff/dividers.toml` it held for the whole 1 us window at tt and ss at 125 C, and for 259.5 ns at ff and 125 C (CLK held high then low with Q at 1, where Q stood at 0.899 of VDD at the restart after 261.2 ns), against 137.6 ns for the x1, so the row x2_hold (at least 25 ns) holds. Like the x1's, this case fails on a slow sag of Q through 90 % of VDD, which makes the ff figure depend on the held phases' step. For the x1 the bench's 50 ps step reads it 15 % long ("sn_tspcdiv2_x1 retention", section "Step of the held phases"), and we have not compared the x2 that way. The kit flip-flop is static and has no such figure.

## Guard-ringed divider sn_tspcdiv2_gr

sn_tspcdiv2_gr has the x1's circuit and sizes inside guard rings, with its sensitive nodes 1.6 um apart ("sn_tspcdiv2_x1 sizing and layout", section "sn_tspcdiv2_gr"). The rings, the two-finger devices and the longer wiring cost it speed, energy and area against the x1. The figures are from `signoff run signoff/dividers.toml` (benches divider, slow_clock and retention), the delays from `tclsh scripts/clock_to_q.tcl` on the committed Liberty files, with the same edges, loads and pass rule as above.

| corner | temp | x1 (GHz) | gr (GHz) | kit divider (GHz) | gr over kit |
|---|---|---|---|---|---|
| tt, 1.20 V | -40 C | 5.712 | 5.068 | 3.226 | 1.57 |
| tt, 1.20 V | 125 C | 5.827 | 5.136 | 3.248 | 1.58 |
| ss, 1.08 V | -40 C | 3.784 | 3.291 | 1.810 | 1.82 |
| ss, 1.08 V | 125 C | 3.911 | 3.380 | 1.947 | 1.74 |
| ff, 1.32 V | -40 C | above 7.5 | 7.159 | 5.136 | 1.39 |
| ff, 1.32 V | 125 C | above 7.5 | 7.159 | 4.838 | 1.48 |

| figure | x1 | gr | kit divider |
|---|---|---|---|
| energy per input cycle at 1 GHz, tt, 1.20 V, 25 C | 21.81 fJ | 24.01 fJ | 63.68 fJ |
| energy per input cycle at 1 GHz, ss, 1.08 V, 125 C | 17.67 fJ | 19.41 fJ | 51.35 fJ |
| CLK to Q rise and fall, tt | 138.3 and 131.1 ps | 146.6 and 144.0 ps | 223.9 and 203.3 ps |
| CLK to Q rise and fall, ss | 213.1 and 205.4 ps | 233.2 and 227.6 ps | 342.4 and 315.9 ps |
| CLK to Q rise and fall, ff | 95.7 and 90.7 ps | 99.2 and 98.8 ps | 150.6 and 140.6 ps |
| size and area | 3.36 by 7.56 um, 25.40 um² | 6.24 by 7.56 um, 47.17 um² | 13.92 by 3.78 um, 52.62 um² |

The row gr_fmax (at least 2.5 GHz at every corner and temperature) holds with 32 % to spare at ss and -40 C. The retention bench held the gr for the whole 1 us window at tt and ss at 125 C, where the x1 holds 903.8 ns at tt. At ff and 125 C the full run's retention bench did not finish within signoff's 30 minutes, so the figure there comes from `signoff sim signoff/dividers.toml retention --corner ff --at temp=125`: the gr holds 132.2 ns (CLK held high then low with Q at 1, Q at 0.900 of VDD at the restart), against 137.6 ns for the x1 in the same run, so the row gr_hold (at least 25 ns) holds. As for the x1, this figure rests on a slow sag of Q and on the bench's 50 ps step in the held phases.

The slow-clock row fails once. At ss and -40 C the gr misses edges at 2 GHz with 150 ps CLK edges (11 Q edges of 16), where the x1 passes, while it passes at 20 MHz, 200 MHz and 1 GHz there and at every frequency at the other corners and temperatures. With edges this slow at 2 GHz the clock is a triangle, and the high phase is too short for the gr to pull QB down. Scratch runs of the bench's deck at that point (not kept) put the cause in the wiring: the gr's devices with the x1's wiring capacitances divide, the x1's devices with the gr's wiring fail, and the gr divides with its own wiring scaled to 70 %. In `signoff extract`'s netlists, Y carries 1.14 fF more wiring capacitance than in the x1, QB 0.94 fF, CLK 0.86 fF, NQ 0.70 fF and NY 0.54 fF. The row gr_slow_clock stays in signoff/pending until the wiring is shortened.

## Prescaler sn_presc23_x1

sn_presc23_x1 is in `[library] cells`, so signoff's divider, retention, mode_change and light_load benches run it on the netlist that `signoff extract` writes. The figures below are from `signoff run signoff/dividers.toml`, and they equal those of the earlier run outside signoff (`tclsh benches/review/prescaler_corners.tcl BENCH`) before the MC pin was widened.

The divider bench searches the prescaler in each mode with MC held at its level, over a window of whole output periods: 16 input cycles and 16 Q edges by 2, 18 input cycles and 12 Q edges by 3.

| corner | temp | by 2 (GHz) | by 3 (GHz) | x1 (GHz) | kit divider (GHz) |
|---|---|---|---|---|---|
| tt, 1.20 V | -40 C | 5.637 | 5.674 | 5.712 | 3.226 |
| tt, 1.20 V | 125 C | 5.562 | 5.525 | 5.827 | 3.248 |
| ss, 1.08 V | -40 C | 3.709 | 3.709 | 3.784 | 1.810 |
| ss, 1.08 V | 125 C | 3.709 | 3.684 | 3.911 | 1.947 |
| ff, 1.32 V | -40 C | above 7.5 | above 7.5 | above 7.5 | 5.136 |
| ff, 1.32 V | 125 C | above 7.5 | above 7.5 | above 7.5 | 4.838 |

At ff both searches still divide at 7.5 GHz, the end of the bracket, so those figures are lower bounds. The rows presc_div2_fmax and presc_div3_fmax (at least 2.5 GHz) hold at every point, the least being 3.684 GHz at ss and 125 C. The x1 with its narrowed stage X pull-up is now faster than the prescaler at tt and ss.

### Retention

The retention bench (benches/retention.tcl) slows one clock cycle, with CLK held high and then low for the same time or low and then high, in every state of both modes (10 and 01 by 2, 00, 10 and 01 by 3), ten cases. It judges Q's level through the slowed cycle and the Q sequence over 16 or 18 input cycles after the restart. At ss and 125 C every case holds for the whole 1 us window. At tt and 125 C the least is 993.3 ns, by 3 with CLK held high first in state 10, where the restarted cell gave 11 edges for 12 at 1 us. At ff and 125 C the least is 177.8 ns, in the same case, where the first high level after the restart reached only 0.842 of VDD at 179 ns. The other cases at ff hold between 199.4 and 676.2 ns, most of them failing with Q at 0 past 10 % of VDD at the end of a held phase, and two (by 2 and by 3, CLK held low first in state 01) hold for the whole window. The row presc_hold (at least 25 ns) holds. The x1 in the same run holds 137.6 ns at ff. We have not compared the prescaler's figures with a finer step of the held phases, as was done for the x1. The bench of steps 2 to 4, which stopped CLK once in one phase, gave 261.2 ns at ff.

### Setup and hold of MC

char/char.tcl writes the setup and hold of MC against the rising CLK edge that samples it into the Liberty at tt, ss and ff, from char/constraint.tcl run on the extracted prescaler at CLK and MC slews of 10 and 150 ps (the 2 by 2 grid of the plan), with 10 fF on Q and a 1 GHz clock. A setup case moves MC to its new level before the sampling edge and asks that the next periods take the new mode, a hold case moves it after the edge and asks that the edge keep the old one. Each case is a bisection on the offset of MC's 50 % point from the edge's, in 7 steps over 400 ps (-5 to 395 ps for a setup, -395 to 5 ps for a hold), and each run is judged by benches/sequence.tcl. The Liberty holds the least passing offset, so the true figure lies up to 3.1 ps below it. Figures from the committed Liberty, written by `make WORKERS=6`:

| corner | MC | setup, slews 10/10, 10/150, 150/10, 150/150 ps (ps) | hold, same slews (ps) |
|---|---|---|---|
| tt | rise | 113.8, 163.8, 163.8, 213.8 | -110.6, -160.6, -157.5, -210.6 |
| tt | fall | 57.5, 110.6, 38.8, 91.9 | -54.4, -107.5, -35.6, -88.8 |
| ss | rise | 179.4, 241.9, 232.5, 295.0 | -176.3, -238.8, -229.4, -291.9 |
| ss | fall | 91.9, 154.4, 63.8, 123.1 | -88.8, -151.3, -57.5, -120.0 |
| ff | rise | 73.1, 110.6, 110.6, 148.1 | -66.9, -107.5, -107.5, -145.0 |
| ff | fall | 41.9, 79.4, 29.4, 66.9 | -35.6, -76.3, -26.3, -63.8 |

The slews are given as CLK/MC. Each hold is close to the negative of its setup, so the window in which MC must be steady is a few picoseconds wide and lies between about 25 and 295 ps before the edge. MC rising, which turns on the PMOS stack of X1, is the slow case. An earlier run of the search in 9 steps over -400 to 600 ps, on the layout before the MC pin was widened for the router, gave figures within 5 ps of these. signoff's arcs check lists these constraints as not simulated, because no input sequence it allows shows them, and the row presc_constraint checks them instead (README, section "Setup and hold of MC").

The row presc_constraint stands in for that check. Its bench, benches/constraint.tcl, reads the setup_rising and hold_rising tables of MC from the corner's committed Liberty and takes the CLK and MC slew of each entry from the table's axes, in the order that its template names them. It runs the extracted cell at every entry with the deck and verdict of char/constraint.tcl, once at the stated value and once 30 % short of it. A setup of 113.8 ps is then tried at 79.6 ps, and a hold of -110.6 ps at -143.8 ps. The cell must divide as asked at the stated value and must not do so 30 % short of it, and presc_constraint_failures counts the cases that do otherwise. signoff runs the bench at each corner's own temperature, which is the one its Liberty was characterised at. In `signoff run signoff/dividers.toml --only spec` every case came out as asked:

| corner | temp | cases | failures | wall time, 2 ngspice runs at once |
|---|---|---|---|---|
| tt, 1.20 V | 25 C | 32 | 0 | 17 s |
| ss, 1.08 V | 125 C | 32 | 0 | 16 s |
| ff, 1.32 V | -40 C | 32 | 0 | 16 s |

The bench shares its deck and verdict with the characteriser, and signoff's netlist and model lines equal the ones the characteriser used, so a case at a stated value repeats the passing run of the bisection that wrote it. It checks that the Liberty was written and read at the right slews and that each boundary lies within 30 % of its stated value. A flaw in the deck itself, such as its single sampling edge at a 1 GHz clock, is not checked by it.

### Liberty of the prescaler

The prescaler's arcs, pulse widths and leakage come from the same characteriser as the x1's. Its delay tables start from state 10 with MC held low, so Q toggles on each rising edge as the x1's does, and the delays and slews are those of the second (Q falls) and third (Q rises) edge. Its pulse widths start from power-up 00 and put a pulse in each state of both modes, 10 and 01 with MC low and 00, 10 and 01 with MC high. Leakage is taken at the DC operating point of four states with MC low and four with MC high, sampled from a run from power-up 00. MC's capacitance and energy come from a run with CLK held low in state 00 and one 40 ps edge of MC each way. Flip-flop 1's next state is written as `!(IQ1 | (Q & MC))` and Q's function as IQ2, which OpenSTA reads with no warning (design review F4).

The run count and time of the characteriser for all four cells are in "Timing views" above.

| figure, tt | sn_presc23_x1 |
|---|---|
| CLK to Q rise and fall, 40 ps, 10 fF | 171 and 158 ps |
| setup and hold of MC, 40 ps edges | 135 and -62 ps |
| CLK capacitance | 8.8 fF |
| MC capacitance | 3.0 fF |

The delays and constraints at 40 ps are the specify figures of verilog/sn_presc23_x1.v, interpolated from the typical Liberty by scripts/verilog.tcl.

### Mode changes

benches/mode_change.tcl clocks the prescaler at 2.5 GHz with 40 ps edges and 10 fF on Q and drives MC so that the 12 output periods ask for 3, 3, 2, 2, 3, 2, 3, 3, 2, 2, 2 and 3 input cycles. MC moves at the falling CLK edge before each rise of Q and is sampled by the rising edge on which Q falls, one and a half periods later. benches/sequence.tcl then requires exactly one rise and one fall of Q for each period and one more, Q high for one input cycle, each period the asked count of input cycles within a quarter cycle, every high above 90 % and every low below 10 % of VDD, with no spike or dip that crosses back over that line inside an interval (tests/sequence.test, sequence-2.11 to 2.16). The bench is the signoff bench mode_change, and the row presc_mode_change (no wrong sequence) holds with presc_mode_failures = 0 at tt, ss and ff, at -40 and 125 C.

An earlier version of the bench moved MC at the falling edge after each rise of Q, about 170 ps before the sampling edge at 50 %. At ss and 125 C the extracted cell then gave the fifth period, the first change from 2 back to 3, as 2 input cycles. MC reaches X1 through its inverter and a stack of three PMOS, so its setup at ss lies between those two placements (see the setup table above). A loop that drives MC from a register clocked by Q must meet that setup within one input period of Q's rise.

### Light load

Every other row judges the prescaler with 10 fF on Q. The signoff bench light_load (benches/light_load.tcl, row presc_light_load) runs the extracted cell with 1 fF on Q and 40 ps CLK edges. It runs each mode at 20 MHz, 200 MHz, 1 GHz and 2.5 GHz with MC held at its level, over the windows of the divider bench, under the stricter pass rule that also fails a spike or dip which comes back inside an interval. It also runs the mode-change pattern above at 2.5 GHz, which must pass the sequence check, whose level and excursion tests are the pass rule's. In `signoff run signoff/dividers.toml` all nine runs pass at tt, ss and ff, at -40 and 125 C, so presc_light_failures = 0 at every point.

At 1 fF, Q overshoots the rail at its own edges and is kicked past it ahead of the next edge, so the highest and lowest samples of an interval say little about the level that Q holds. The bench therefore prints the settled level of each run: the lowest Q inside a high interval and the highest inside a low one, taken from the first turn of Q after it passes the 90 or 10 % line to the last turn before it leaves it. The worst of the nine runs at each point, from the last `signoff run signoff/dividers.toml` in main (after commit 18e0c1c, with the 10 ps step and 12-digit times). Where two runs tie to four digits the table names the one the bench printed:

| corner | temp | lowest settled high (of VDD) | in run | highest settled low (of VDD) | in run |
|---|---|---|---|---|---|
| tt, 1.20 V | -40 C | 0.9922 | by 2, 20 MHz | 0.0066 | by 3, 20 MHz |
| tt, 1.20 V | 125 C | 0.9933 | mode change | 0.0062 | by 3, 200 MHz |
| ss, 1.08 V | -40 C | 0.9924 | by 2, 20 MHz | 0.0066 | by 3, 1 GHz |
| ss, 1.08 V | 125 C | 0.9926 | by 2, 20 MHz | 0.0073 | by 2, 2.5 GHz |
| ff, 1.32 V | -40 C | 0.9955 | by 2, 2.5 GHz | 0.0062 | mode change |
| ff, 1.32 V | 125 C | 0.9963 | mode change | 0.0058 | mode change |

Q holds within 0.8 % of its rail everywhere. The runs by 3, which pass the 00 to 10 edge of second reading S2 once in each output period, stay at or below 0.0066 of VDD while low (7.9 mV at tt and -40 C), no higher than the runs by 2.

The bench first integrated by Gear's method, because with ngspice's default trapezoidal method Q at 1 fF rang between edges once the step had grown to a hundredth of a period. Since the divider decks' step is limited to 10 ps (section "Largest step" below) the bench keeps the default method. `tclsh benches/review/light_load_method.tcl FOLDER RUN` reruns one run of the bench as it is, with Gear's method, and with a fixed step of 5 ps. On the runs of the same signoff run at ff and 125 C it gave these settled high and low levels (of VDD):

| run | bench, trapezoidal at 10 ps | Gear at 10 ps | trapezoidal, 5 ps |
|---|---|---|---|
| by 2, 20 MHz | 0.9968 and 0.0050 | 0.9969 and 0.0047 | 0.9967 and 0.0053 |
| by 3, 200 MHz | 0.9966 and 0.0050 | 0.9968 and 0.0047 | 0.9966 and 0.0053 |
| by 2, 2.5 GHz | 0.9963 and 0.0057 | 0.9964 and 0.0054 | 0.9964 and 0.0053 |

All three agree within 0.0006 of VDD. Before the step limit, the same script on a run of `signoff sim signoff/dividers.toml light_load --corner ff` gave 0.9379 and 0.0489 at 20 MHz and 0.9868 and 0.0663 at 200 MHz with the trapezoidal method, a ringing only 0.034 of VDD short of the pass rule's 10 % line.

## Integration method

This review was made on the x1 before its stage X was narrowed, while the light_load bench integrated by Gear's method and the divider decks stepped by a hundredth of a period. Every other bench and the characteriser use ngspice's default trapezoidal method, with a largest step of 1 ns in a stopped clock and 5 ps in the characteriser. `tclsh benches/review/method.tcl`, run after `make layout`, runs one case of each with the default method and with `.options method=gear`. The decks are those of the benches and the characteriser, on the netlists in build/extracted, with the model lines of char/corners.tcl. The fmax cases use the divider bench's bisection (0.25 to 7.5 GHz in 9 steps) and the hold case the retention bench's (1 ns to 1 us in 10 steps), each within 1 %. A case whose two methods differ by more than that resolution, by more than 2 % in a delay, slew or energy, or by more than 0.02 of VDD in a level, or whose verdict flips, is run again with each method at a largest step of a fifth of the deck's own and at most 5 ps. It made 104 ngspice runs, two at a time, in 312 s of wall time, and printed the table below, here without its last column (the method nearer the fine trapezoidal run).

| case | figure | trapezoidal | Gear | Gear less trapezoidal | trapezoidal, fine step | Gear, fine step |
|---|---|---|---|---|---|---|
| x1 fmax, ss, 125 C, 10 fF | fmax (GHz) | 3.759 | 3.759 | 0 % | | |
| prescaler by 3 fmax, ss, 125 C, 10 fF | fmax (GHz) | 3.684 | 3.684 | 0 % | | |
| x1 at 20 MHz, 150 ps edges, ff, 125 C | pass rule | passes | fails, dip to 0.876 of VDD | flips | fails, dip to 0.882 of VDD | fails, dip to 0.885 of VDD |
| x1 at 20 MHz, 150 ps edges, ff, 125 C | worst high (of VDD) | 1.0005 | 1.0111 | +0.0106 | 1.0000 | 1.0000 |
| x1 at 20 MHz, 150 ps edges, ff, 125 C | worst low (of VDD) | -0.0014 | -0.0080 | -0.0066 | -0.0075 | -0.0074 |
| x1 hold, CLK low with Q at 1, ff, 125 C | hold (ns) | 391.5 | 407.7 | +4.13 % | 383.7 | 386.3 |
| x1 arc, tt, 10 ps, 1 fF | CLK to Q rise (ps) | 76.77 | 76.39 | -0.48 % | | |
| x1 arc, tt, 10 ps, 1 fF | Q rise slew (ps) | 24.10 | 24.55 | +1.88 % | | |
| x1 arc, tt, 10 ps, 1 fF | CLK to Q fall (ps) | 79.89 | 79.92 | +0.03 % | | |
| x1 arc, tt, 10 ps, 1 fF | Q fall slew (ps) | 19.37 | 19.71 | +1.77 % | | |
| prescaler arc, tt, 10 ps, 1 fF | CLK to Q rise (ps) | 113.81 | 113.86 | +0.04 % | 113.84 | 113.84 |
| prescaler arc, tt, 10 ps, 1 fF | Q rise slew (ps) | 20.95 | 21.40 | +2.12 % | 20.59 | 20.61 |
| prescaler arc, tt, 10 ps, 1 fF | CLK to Q fall (ps) | 103.00 | 102.67 | -0.33 % | 103.20 | 103.17 |
| prescaler arc, tt, 10 ps, 1 fF | Q fall slew (ps) | 20.86 | 21.22 | +1.72 % | 20.44 | 20.45 |
| x1 energy, tt, 1 GHz | energy per cycle (fJ) | 22.10 | 21.97 | -0.57 % | | |

The trapezoidal column repeats the product figures: the fmax and energy figures of this note, x1_hold_ns at ff and 125 C, and the values of the typical Liberty at 10 ps and 1 fF. The two fine runs of each case agree within one search step, 0.2 % or 0.003 of VDD, so we take them as the true figures.

The fmax searches land on the same step with both methods, and the energy moves by 0.6 %. The arcs of the characteriser, whose step is already 5 ps, move by less than 2 % except the prescaler's rise slew. There the fine runs give 20.6 ps, 1.7 % below the default method's 20.95 ps (the Liberty's value), and Gear's is 3.9 % above them.

The slow-clock point is wrong under the default method. In the fine runs Q holds 0.913 of VDD through the CLK-low half of each high interval, falls to 0.882 during the first half of the rising CLK edge that ends the interval, is lifted to 0.964 by that edge and then falls. It is under the 90 % line for about 80 ps and comes back above it inside the interval, which the pass rule fails as a dip. At the deck's step of 500 ps the default method puts Q at 0.808 of VDD instead, and the edge lifts it only to between 0.855 and 0.879, so Q never comes back above the line. The pass rule judges the peak of each interval and a dip that comes back, so it passes this run. These levels were read from the waveforms of the four runs (build/review/method/x1_slow_clock). The row x1_slow_clock passes at ff and 125 C only through the integration error, and the true x1_slow_failures there is at least 1. The level of 0.81 of VDD given in "sn_tspcdiv2_x1 sizing and layout" (section Layout) is the default method's figure as well. signoff/pending held the finding as tests:integration_method until the changes in the sections below were made, and the x1 was redrawn for it ("sn_tspcdiv2_x1 sizing and layout", section "Stage X pull-up").

The hold is 1.3 to 2.0 % long under the default method, more than the search's 1 %. The row x1_hold (at least 25 ns) still holds by a factor of 15. The check against a clocked run in "sn_tspcdiv2_x1 retention" used 391.5 ns, and its clocked search was not run again here.

Not run: the other corners and temperatures, the 200 MHz, 1 GHz and 2 GHz points of the slow-clock bench, the x2, the kit divider, the prescaler by 2, the other three hold cases of the x1 and the holds of the x2 and the prescaler, the mode_change bench, other grid points of the Liberty, and the pulse widths, leakage, capacitances and setup and hold of MC.

### Largest step

The fine runs above showed that a step of a hundredth of a period is too coarse for the slow-clock runs, whatever the method. `tclsh benches/review/step.tcl`, run after `make layout`, runs the same slow-clock point (20 MHz, 150 ps edges, 10 fF, ff, 1.32 V, 125 C) with each method at several largest steps and prints Q 1 ns before the rising CLK edge that ends a high interval, with the pass rule's verdict. On the x1 as drawn up to commit 0d56a3e it gave:

| method | largest step (ps) | Q 1 ns before the edge (of VDD) | pass rule |
|---|---|---|---|
| trapezoidal | 500 | 0.8098 | passes |
| Gear | 500 | 0.8916 | fails, dip to 0.876 |
| trapezoidal | 50 | 0.9407 | passes |
| Gear | 50 | 0.9665 | passes |
| trapezoidal | 10 | 0.9159 | fails, dip to 0.885 |
| Gear | 10 | 0.9213 | fails, dip to 0.893 |
| trapezoidal | 5 | 0.9140 | fails, dip to 0.882 |
| trapezoidal | 2 | 0.9136 | fails, dip to 0.882 |

The trapezoidal runs settle from 10 ps down, within 0.0023 of VDD of the 2 ps run, while Gear's method at 10 ps still reads 0.008 high. Coarser steps do not converge in either direction. The divider decks (benches/divider.tcl) therefore keep the default method and take a largest step of a hundredth of a period but at most 10 ps. This leaves every deck at 1 GHz and above as it was, so the fmax, energy and mode-change figures and the characteriser's setup and hold of MC do not move, and it changes the runs below 1 GHz of the slow_clock and light_load benches. The light_load bench dropped Gear's method at the same time, since at 10 ps the trapezoidal runs no longer ring on its 1 fF load. The retention bench's stopped clock now steps by at most 50 ps, where it stepped by 1 ns ("sn_tspcdiv2_x1 retention", section "Hold").

### After the redraw

We ran `tclsh benches/review/method.tcl` again once the x1's stage X was narrowed, the divider decks' step limited to 10 ps and the stopped clock's step to 50 ps. It made 102 ngspice runs in 359 s of wall time. The rows that moved:

| case | figure | trapezoidal | Gear | trapezoidal, fine step | Gear, fine step |
|---|---|---|---|---|---|
| x1 fmax, ss, 125 C, 10 fF | fmax (GHz) | 3.911 | 3.911 | | |
| x1 at 20 MHz, 150 ps edges, ff, 125 C | pass rule | passes | passes | | |
| x1 at 20 MHz, 150 ps edges, ff, 125 C | worst high and low (of VDD) | 1.0101 and -0.0073 | 1.0090 and -0.0070 | | |
| x1 hold, CLK low with Q at 1, ff, 125 C | hold (ns) | 333.0 | 344.4 | 330.8 | 333.0 |
| x1 arc, tt, 10 ps, 1 fF | CLK to Q rise and fall (ps) | 76.05 and 79.79 | 75.68 and 79.80 | | |
| x1 arc, tt, 10 ps, 1 fF | Q rise and fall slew (ps) | 24.07 and 19.16 | 24.50 and 19.51 | | |
| x1 energy, tt, 1 GHz | energy per cycle (fJ) | 21.81 | 21.70 | | |

The prescaler's rows are as in the first table. Both methods now pass the slow-clock point, and the retention bench's hold lies within 0.7 % of the fine runs, inside the search's 1 %. Gear's method at the bench's own step reads the hold 3.4 % long, so the benches keep the trapezoidal method. Both runs of the review were made while the retention bench stopped CLK once in one phase. benches/review/method.tcl still runs that single stop (hold::schedule), which hold::judge now also judges by Q's level, so a new run of its hold case would not repeat these figures. We have not run it again since the bench began to slow a whole cycle.
