# sn_tspcdiv2_x1 sizing and layout

## Circuit

sn_tspcdiv2_x1 is a positive-edge TSPC flip-flop with QB fed back as D, followed by an output inverter. The schematic is cdl/sn_tspcdiv2_x1.cdl.

| device | stage | gate | from, to | W (um) |
|---|---|---|---|---|
| MP1 | X | CLK | VDD, PX | 0.50 |
| MP2 | X | QB | PX, X | 0.50 |
| MN1 | X | QB | X, VSS | 0.42 |
| MP3 | Y | CLK | VDD, Y | 0.90 |
| MN3 | Y | CLK | Y, NY | 0.90 |
| MN2 | Y | X | NY, VSS | 0.90 |
| MP4 | QB | Y | VDD, QB | 1.20 |
| MN4 | QB | CLK | QB, NQ | 0.60 |
| MN5 | QB | Y | NQ, VSS | 0.60 |
| MP6 | output | QB | VDD, Q | 0.64 |
| MN6 | output | QB | Q, VSS | 0.42 |

Every length is 0.13 um and every device is sg13_lv_nmos or sg13_lv_pmos.

## Sizing sweep

The sizes were chosen with a schematic-level sweep, `make sizing` (`tclsh benches/sizing.tcl`), which writes build/sizing/table.md. Each run is 20 input cycles with 40 ps CLK edges (20 to 80 %) and 10 fF on Q, and is judged by the pass rule of benches/passrule.tcl over the last 16 cycles: exactly 16 Q edges, every high above 90 % and every low below 10 % of VDD. The sweep took 5 s on 8 cores.

The grid varies the stage X PMOS, MP3, MP4 and the stage QB NMOS at ss, 1.08 V, 3.6 GHz, at 125 and -40 C. MN1 stays at 0.42 um, MN2 and MN3 at 0.90 um and the output inverter at the 1x size of the architecture. Of the 24 candidates, 14 pass at both temperatures. Every candidate with MN4 and MN5 at 0.50 um fails at 125 C, because the high level of Q falls short. The lowest high levels come with the widest stage X PMOS, whose drain loads X.

The chosen point gives these results in the same run.

| corner | VDD | temp | 3.6 GHz | 4.0 GHz | 4.4 GHz |
|---|---|---|---|---|---|
| ss | 1.08 | 125 | pass, high 0.931, low -0.013 | pass, high 0.903, low 0.014 | fail, low 0.161 |
| ss | 1.08 | -40 | pass, high 0.948, low -0.026 | pass, high 0.964, low 0.047 | fail, 11 edges |
| tt | 1.20 | 25 | pass, high 1.015, low -0.025 | pass, high 1.009, low -0.025 | pass, high 0.999, low -0.024 |

The candidate with 0.60 um stage X PMOS and a 1.00 um MP4 had more margin at 3.6 GHz (high 0.969 and 0.993). We kept 0.70 and 1.20 um because that point still passes at 4.0 GHz at both ss temperatures, and the layout was drawn for it. The layout later narrowed MP1 and MP2 to 0.50 um for the slow clock at ff and 125 C (section "Stage X pull-up" below). The specification asks for 3.0 GHz on the extracted cell, so the schematic margin at 3.6 to 4.0 GHz is what extraction may use up.

## Layout

The cell is 7 sites wide (3.36 by 7.56 um, 25.40 um²), one site more than the 6 sites the plan names. Stages X and Y sit in the lower row and stage QB with the output inverter in the upper row. The cell has no Metal2 and nothing above it, and the three nets that both rows need cross the VDD rail in GatPoly.

| net | crossing | x (um) | lower row | upper row |
|---|---|---|---|---|
| CLK | one vertical gate line | 1.89 to 2.02 | gate of MN3 and MP3, and of MP1 through a poly strap above the PMOS | gate of MN4 |
| Y | gate line of MP4, carried down | 1.35 to 1.48 | poly contact on the Metal1 strap from MN3's to MP3's drain | gate of MP4, and of MN5 through a poly jog |
| QB | one vertical gate line | 2.74 to 2.87 | gate of MN1 and MP2 | poly contact on the Metal1 from the drains of MP4 and MN4, which also reaches the gate of MP6 and MN6 |

Poly over Activ would make a transistor, so the well-tie strip is cut where the lines pass, from x = 1.28 to 2.09 um and from 2.67 to 2.94 um. Its three remaining pieces hold five contacts to VDD. The upper PMOS start 0.50 um above the rail's centre line, against 0.48 um below it for the lower PMOS, because Magic grows pSD 0.30 um around each PMOS gate and closes gaps under 0.37 um, and MP4 and MP3 stand nearly above each other. At 0.48 um Magic wrote a pSD sliver 0.19 um wide in the cut, which failed pSD.a in signoff's drc.

In the upper row a Metal1 strap on CLK runs beside the QB wiring for about 2 um, which gives 0.70 fF between CLK and QB in the netlist of `signoff extract`. It was drawn to keep the 20 MHz point of the slow-clock row at ff and 125 C, where the falling CLK edge pulls QB down through it. The runs that showed that need were made with the divider decks' old step of a hundredth of a period, which the next section shows to be too coarse, so the strap's part in the margin was not measured again. We kept it.

### CLK to QB strap

Stage X was narrowed after the strap was drawn, so we asked again whether the x1 needs it. benches/review/strap.tcl runs the slow-clock row's case at ff, 1.32 V and 125 C (150 ps CLK edges, 10 fF on Q) on the extracted x1 as built and on a copy of its netlist without the 0.70 fF between CLK and QB, the capacitance that the strap adds. At the 10 ps step the x1 as built passes at 20 and 50 MHz. Without the strap it passes at 50 MHz and fails at 20 MHz, where Q dips to 0.873 of VDD inside a high interval. The strap is still needed, and sn_tspcdiv2_gr keeps one of the same size.

### Stage X pull-up

With the divider decks' step limited to 10 ps ("sn_tspcdiv2_x1 and sn_tspcdiv2_x2 against the kit divider", section "Integration method"), the x1 with MP1 and MP2 at 0.70 um failed the slow-clock row at 20 MHz, ff and 125 C. Q held 0.914 of VDD through the CLK-low half of each high interval and dipped to 0.882 at the start of the rising CLK edge that ends it. The inner nodes of one such run (a hand-edited deck that we did not keep) showed the cause. While CLK is high and Q high, X floats low, because MP1 is off and MN1's gate QB is low. Leakage through MP1 and MP2 lifts X to about 0.17 V over the 25 ns phase, MN2 then draws Y down from 1.28 to 0.74 V, and MP4 lifts QB to 0.28 V. When CLK falls, MN4 turns off before MP3 has precharged Y, so QB jumps to 0.54 V and stays there, which holds Q at 0.914 of VDD.

We ran variants of the extracted netlist at ff and 125 C with the same deck, at the 10 ps step (hand-edited decks, not kept).

| change | Q before the edge (of VDD) | pass rule |
|---|---|---|
| none | 0.916 | fails, dip to 0.885 |
| MN2 at 0.60 um | 0.924 | fails, dip to 0.895 |
| MN2 longer, 0.16 um | 0.871 | fails, dip to 0.830 |
| 1 fF more on Y | 0.919 | fails, dip to 0.889 |
| MP4 at 0.80 um | 0.923 | fails, dip to 0.893 |
| 1 fF more on X | 0.9998 | passes |
| MP1 longer, 0.16 um | 0.979 | passes |
| MP1 at 0.40 um | 0.9999 | passes |

The longer MP1 would have raised fmax, but its gate end would come within 0.04 um of the VDD diffusion of MP3 (Gat.d), and a narrower MP1 alone leaves a step in the shared diffusion that breaks Act.c beside MP2. So MP1 and MP2 both became 0.50 um, with the diffusion, the X contact and the gate ends moved up to match. Runs of the slow-clock bench on the extracted netlist with both widths edited to 0.40 and to 0.50 um passed at every corner and temperature, and the divider bench on the same netlists gave 3.78 and 3.89 GHz at ss, -40 and 125 C, for 0.50 um, against 3.49 and 3.64 GHz for 0.40 um (shell loops over edited copies of the netlist, not kept). On the redrawn cell signoff gave 3.784 and 3.911 GHz. `tclsh benches/review/step.tcl` on the redrawn cell gives Q at 0.9997 of VDD 1 ns before that edge at every step from 50 ps down to 2 ps, where the cell before gave 0.914. The cell's outline, pins and LEF are unchanged.

The CLK and Q pins are horizontal Metal1 bars on the left, 1.24 um long in the lower row (CLK) and 1.29 um long in the upper row (Q). A via on the platform's 0.42 um Metal2 grid lands on each bar at two tracks or more wherever the cell is placed, because the via positions span the bar less 0.29 um (the 0.19 um via and 0.05 um of Metal1 beyond each end), 0.95 and 1.00 um, more than the 0.84 um that two tracks need. The area stays under the 26 um² target and is 0.483 of the kit's sg13g2_dfrbp_1.

### Rail keep-out

A row cell has nothing above Metal2, and no Metal2 within 0.385 um of a rail's centre line, which keeps Metal2 out of y = 3.395 to 4.165 um and out of the outer 0.385 um (below 0.385 um and above 7.175 um). The platform's power grid drops a via stack from every TopMetal1 stripe to each Metal1 rail it crosses, with pads on Metal2 to Metal5 centred on the rail, and builds it before placement. The Metal2 pad is 0.29 um tall, and 0.385 um is half of it plus the 0.24 um that M2.e asks beside a line wider than 0.39 um. The flow does not check a cell's own Metal2 against these pads, so in the block trial of the design review (finding P1) cells that broke the rule routed without a violation and failed LVS with shorts to VDD. `make` runs scripts/gds_keepout.py on every GDS it writes, and a cell that breaks the rule loses its GDS, so nothing is built from it.

The substrate ties are painted as Magic's psubdiff and the well tie as nsubdiff, so Magic writes no nBuLay or SUBCUT. scripts/gds_layers.py checks the layers of the built GDS. The pSD bands of the row template come from the cell's MASKHINTS_PSD property.

## sn_tspcdiv2_x2

The x2 is the x1 circuit with a doubled output inverter and a wider pull-down in stage QB, for 20 fF on Q. The schematic is cdl/sn_tspcdiv2_x2.cdl.

| device | stage | gate | from, to | W (um) |
|---|---|---|---|---|
| MP1, MP2, MN1 | X | CLK, QB, QB | as the x1 | 0.70, 0.70, 0.42 |
| MP3, MN3, MN2 | Y | CLK, CLK, X | as the x1 | 0.90, 0.90, 0.90 |
| MP4 | QB | Y | VDD, QB | 1.20 |
| MN4 | QB | CLK | QB, NQ | 0.70 |
| MN5 | QB | Y | NQ, VSS | 0.70 |
| MP6, MP7 | output | QB | VDD, Q | 0.64 each, 1.28 in all |
| MN6, MN7 | output | QB | Q, VSS | 0.42 each, 0.84 in all |

The output stage is drawn as two fingers, and signoff's LVS merges the parallel devices. The doubled inverter adds its gate capacitance to QB, and with the x1 core the cell reached only 3.06 to 3.13 GHz at schematic level, which leaves extraction no margin against the 3.0 GHz of the row. `tclsh benches/sizing_x2.tcl` (part of `make sizing`) searches each candidate at ss, 1.08 V, with 20 fF on Q and 40 ps CLK edges, by the divider bench's log bisection between 1 and 6 GHz and its pass rule. It took 38 s with 2 ngspice runs at a time, under the stricter pass rule.

| candidate | MN4, MN5 (um) | MP4 (um) | ss, 125 C (GHz) | ss, -40 C (GHz) |
|---|---|---|---|---|
| x1 core | 0.6 | 1.2 | 3.129 | 3.064 |
| wider pull-down | 0.7 | 1.2 | 3.915 | 3.807 |
| pull-down 0.8 | 0.8 | 1.2 | 3.754 | 3.754 |
| wider pull-down and pull-up | 0.7 | 1.4 | 4.026 | 3.834 |

We took the wider pull-down. At 0.8 um the cell is slower again, and a 1.4 um MP4 gains under 3 % but would run into the poly jog above MP4 that carries Y to MN5. On the extracted cell the x2 reaches 3.860 GHz at ss and 125 C, the least of its six points (doc/dividers.md).

### Layout

The x2 is 8 sites wide (3.84 by 7.56 um, 29.03 um²). It is the x1 layout moved one site to the right, with the new site at the left edge holding the second finger of the output inverter in the upper row. Both fingers share the Q drain between their gates, and their sources go to VDD and VSS on either side. The two gates are joined by a poly bar between the PMOS and the NMOS, under the Metal1 of Q. MN4 and MN5 grow by 0.10 um towards the middle rail, where the x1 left room.

The three rail crossings are those of the x1, 0.48 um further right: CLK at x = 2.37 to 2.50 um, Y at 1.83 to 1.96 um and QB at 3.22 to 3.35 um. The well-tie strip is cut from 1.76 to 2.57 um and from 3.15 to 3.42 um, and its three pieces hold six contacts to VDD. The cell has no Metal2 and passes the rail keep-out check.

The x1's CLK strap beside the QB wiring is kept and given a branch. A Metal1 branch of CLK runs down from the strap beside the drain strap of MP4 (QB), from y = 5.62 to 4.20 um at x = 2.41 to 2.57 um. A Metal1 branch of QB, on its own poly contact to the QB gate line, runs on its other side from y = 4.50 to 5.44 um, so the CLK branch has QB on both sides for about 1 um. `signoff extract` gives 1.26 fF between CLK and QB, against 0.70 fF in the x1 and in the first layout of the x2.

The CLK and Q pins are horizontal Metal1 bars on the left, from x = 0.12 to 1.84 um in the lower row (CLK, y = 1.40 to 1.70 um) and from 0.12 to 1.89 um in the upper row (Q, y = 5.40 to 5.70 um). The via positions on them span 1.43 and 1.48 um, so three tracks of the 0.42 um Metal2 grid or more land on each wherever the cell is placed.

The branch is there for the slow clock at ff and 125 C. We ran the four decks of the slow-clock bench (20 MHz to 2 GHz, 150 ps edges) by hand on the extracted x2 with 20 fF and did not keep them. On the first layout, at ff, 125 C and 20 MHz, Y leaked down to 0.72 V in the CLK-high phase and QB was left at about 0.57 V after the falling edge, so the high level of Q sagged to 0.878 of VDD and came back above 0.9 at the next rising edge before it fell. The stricter pass rule fails that. With the extracted CLK to QB capacitor set by hand to 1.0, 1.3 and 1.6 fF the same deck passed, and the layout was drawn for about 1.3 fF. On the final layout all four decks pass under the stricter rule at tt, ss and ff, at -40 and 125 C, and the high level of Q at ff, 125 C and 20 MHz stays at 0.936 of VDD or above until its fall. The slow-clock row is the x1's, so no row judges the x2 there. The branch costs speed at tt and ff, where the x2's highest input frequency fell from 5.94 to 5.31 GHz (tt, -40 C), while at ss it stayed within 2 %.

## sn_presc23_x1

### Circuit

sn_presc23_x1 is a 2/3 prescaler made of two positive-edge TSPC flip-flops. Stage X of flip-flop 1 computes X1 = Q1 | (Q2 & MC) from QB1, QN (Q2 inverted) and MCN (MC inverted), so flip-flop 1 takes D1 = !(Q1 | (Q2 & MC)). Stage X of flip-flop 2 takes QB1, so its QB node carries Q2, and Q comes from QB2 through a buffer of two 1x inverters whose middle node QN also feeds flip-flop 1. The level that Q holds is therefore driven low, as the second reading (S2) asks. MC low divides by 2 and MC high by 3 (states Q1 Q2 = 00, 10, 01), and MC only matters in state 01, at the rising edge on which Q falls. The schematic is cdl/sn_presc23_x1.cdl.

| device | stage | gate | from, to | W (um) |
|---|---|---|---|---|
| MP1 | flip-flop 1, X | CLK | X1, PX1 | 0.70 |
| MP2 | flip-flop 1, X | QB1 | PX1, VDD | 0.70 |
| MP3, MP4 | flip-flop 1, X | QN, MCN | VDD, PM1, PX1 | 0.70 |
| MN1 | flip-flop 1, X | QB1 | X1, NM1 | 0.42 |
| MN2, MN3 | flip-flop 1, X | QN, MCN | NM1, VSS (in parallel) | 0.42 |
| MP5, MN4, MN5 | flip-flop 1, Y | CLK, CLK, X1 | as in the x1 | 0.90 |
| MP6, MN6, MN7 | flip-flop 1, QB | Y1, CLK, Y1 | as in the x1 | 1.20, 0.60, 0.60 |
| MP7 | flip-flop 2, X | CLK | X2, PX2 | 0.70 |
| MP8 | flip-flop 2, X | QB1 | PX2, VDD | 0.70 |
| MN8 | flip-flop 2, X | QB1 | X2, VSS | 0.42 |
| MP9, MN9, MN10 | flip-flop 2, Y | CLK, CLK, X2 | as in the x1 | 0.90 |
| MP10, MN11, MN12 | flip-flop 2, QB | Y2, CLK, Y2 | as in the x1 | 1.20, 0.60, 0.60 |
| MP11, MN13 | buffer | QB2 | QN | 0.64, 0.42 |
| MP12, MN14 | buffer | QN | Q | 0.64, 0.42 |
| MP13, MN15 | MC inverter | MC | MCN | 0.64, 0.42 |

Every length is 0.13 um. The clocked PMOS of each stage X sits next to X, not next to VDD as in the x1. With the x1's order, the first schematic run (tt, 1 GHz, MC low) divided by 4: when QB1 fell while CLK was high, PX1, which three PMOS drains share, gave its charge to X1 and raised it to 0.5 V, which half discharged Y1. With the clocked PMOS next to X1 the same run divided by 2.

### Sizing sweep

`tclsh benches/presc_sizing.tcl` writes build/presc_sizing/table.md. It uses the deck writer and pass rule of the x1 sweep, with MC held at its level: 40 ps CLK edges, 10 fF on Q, 4 settling cycles, then 16 input cycles and 16 Q edges by 2 or 18 input cycles and 12 Q edges by 3. Each fmax is a bisection in log frequency from 0.25 to 7.5 GHz in 9 steps. The 28 searches took 297 s with two ngspice runs at a time, under the pass rule as it was before its stricter form, which also fails a spike that comes back inside an interval.

Stage X of flip-flop 1 carries the mode logic, so its widths are the ones swept, at ss and 1.08 V.

| candidate | widths (um) | ss, -40 C, by 2 and 3 (GHz) | ss, 125 C, by 2 and 3 (GHz) |
|---|---|---|---|
| drawn | as in the table above | 4.043 and 4.070 | 4.017 and 3.964 |
| narrow pull-up | MP2, MP3, MP4 0.55 | 4.152 and 4.098 | 4.043 and 3.990 |
| wide pull-up | MP1 to MP4 0.90 | 3.964 and 4.017 | 3.990 and 3.911 |
| wide pull-down | MN1 to MN3 0.55 | 3.964 and 4.017 | 3.964 and 3.911 |
| wide both | both of the above | 3.860 and 3.990 | 3.911 and 3.885 |

The drawn widths reach 5.827 to 6.186 GHz at tt, and at ff every search still divides at 7.5 GHz, the end of the bracket. The candidates differ by 1 to 4 %, a few steps of the search's 1 % resolution, so we kept the widths of the schematic-level deck of the second reading, for which the layout was planned. The least figure, 3.964 GHz at ss and 125 C, is 59 % above the 2.5 GHz row. In the same run the schematic, clocked at 20 MHz at ff, 1.32 V and 125 C, divides in both modes (16 and 12 edges, lowest high level 1.011 of VDD). The schematic has no junction areas, so this shows only that the order of the stage X devices keeps the state. Retention is judged on the extracted cell.

### Layout

The cell is 12 sites wide (5.76 by 7.56 um, 43.55 um²), under the 45 um² target, on the x1's template. Its rectangles are placed by hand as coordinates in scripts/presc_layout.py, which writes mag/sn_presc23_x1.mag (`python3 scripts/presc_layout.py mag/sn_presc23_x1.mag`), and tests/build.test checks that the committed .mag is what the script writes. Flip-flop 1 and the MC inverter sit in the lower row, flip-flop 2 and the output buffer in the upper row, each row with its NMOS next to VSS and its PMOS next to VDD. Four nets cross the VDD rail in GatPoly, each as a gate shared by both rows, through cuts in the well-tie strip.

| net | x (um) | lower row | upper row |
|---|---|---|---|
| QN | 2.03 to 2.16 | gate of MP3 and MN2 | gate of MP12 and MN14, reached by a poly strap from a contact beside the QN Metal1 |
| QB1 | 2.54 to 2.67 | gate of MP2 and MN1, with the contact that QB1 reaches | gate of MP8 and MN8 |
| CLK | 3.56 to 3.69 | gate of MP1 and MN4 | poly straps to the gates of MP7 and MN9, and a contact on the CLK pin |
| CLK | 5.09 to 5.22 | gate of MP5 and MN6 | gate of MP9 and MN11, and a contact on the CLK pin |

Two nets run in Metal2 inside a row, where no Metal2 may cross a rail band: QB1 from the drains of MP6 and MN6 to its gate contact in the lower row, and QB2 from the drains of MP10 and MN11 to the gate of MP11 and MN13 in the upper row. The rest is Metal1. Where a wide and a narrow device share a diffusion, the wide one keeps its width for 0.23 um (Act.c), and the CLK contact beside MP9 lies above that wide part, 0.14 um from it (Cnt.e).

The pins are horizontal Metal1 bars, as in the x1: MC in the lower row (0.57 to 1.80 um, 1.23 um long), CLK (3.495 to 5.15 um, 1.655 um long) and Q (1.76 to 2.91 um, 1.15 um long) in the upper row. The Q bar is the shortest, and its Via1 positions span 0.86 um, just over the 0.84 um that two tracks of the platform's 0.42 um Metal2 grid need. `make` finds no rail keep-out violation in the built GDS. signoff's drc, lvs, pex, lef, original and abutment checks pass on the cell in a copy of signoff/dividers.toml that adds it to `[library] cells` with its `[[cell]]` entry, run with `--only drc,lvs,pex,lef,original,abutment`; lvs gives sn_presc23_x1.area_um2 = 43.546. The cell is not yet in the configuration itself, because its Liberty is not written yet.

## sn_tspcdiv2_gr

The gr is the x1's circuit and sizes (cdl/sn_tspcdiv2_gr.cdl) with its NMOS inside p+ guard rings on VSS and its PMOS inside n+ guard rings on VDD, drawn so that the sensitive nodes of the upset study sit far apart ("Upset study of the Release 1 cells"). The x1's sensitive nodes are px+x and ny+y, 0.67 um apart, so the gr aims at 1.5 um or more between every pair of px+x, ny+y and nq+qb.

### Layout

The cell is 13 sites wide (6.24 by 7.56 um, 47.17 um²), under the 60 um² target. Its rectangles are placed by hand as coordinates in scripts/gr_layout.py, which writes mag/sn_tspcdiv2_gr.mag, and tests/build.test checks that the committed .mag is what the script writes. The rows split as in the x1: stages X and Y below, stage QB and the output inverter above. Inside the rings there is room for gates of 0.55 um (NMOS) and 0.83 um (PMOS), so MN2, MN3, MP3, MP4, MN4 and MN5 are drawn as two fingers each, whose merged widths are the schematic's.

| ring | Activ | open |
|---|---|---|
| p+ on VSS, lower and upper row | the substrate-tie strip, two sides and an inner side (y = 1.36 to 1.51 and 6.05 to 6.20 um), in pSD | nowhere |
| n+ on VDD, lower and upper row | the well-tie strip as their shared side, two sides and an outer side (y = 1.99 to 2.14 and 5.42 to 5.57 um), in NWell without pSD | where the QB line crosses the rail (x = 1.34 to 1.61 um) and where the Y and CLK lines cross (x = 4.48 to 5.22 um) |

scripts/rings.py checks in the built GDS that every ring is closed apart from openings that a GatPoly line across the middle rail passes through, and tests/rings.test runs it on the gr and on copies with a ring cut elsewhere, which fail.

The first layout was 12 sites wide with its p+ ring sides 0.12 um from the cell's edges. It passed drc, lvs and abutment in a configuration with the gr alone, and failed abutment in signoff/dividers.toml, where it meets our other cells: the p+ rings' pSD came within 0.15 um of the x1's N+ Activ, 0.075 um inside the x1's edge, against 0.18 um (pSD.d). The routed block failed the same rule. The devices, rings and wiring now start 0.24 um in from each side (INSET in the script). A second layout kept the pSD bands along the rings' inner sides at full width, and the routed block then failed pSD.d once more at the end of the upper band, beside a kit cell. So beside the NMOS every pSD but the tie strips' now stays 0.24 um inside the outline. The PMOS rows keep the template's pSD bands at both edges, because the n+ ring sides cannot lie under pSD and the kit's cells need those bands for pSD.a and pSD.b. Where such an edge band meets a ring band, a pSD square 0.31 um wide joins them, because the two overlapped by only 0.10 um and failed pSD.a.

The x1's Metal1 coupling of CLK to QB is still needed ("CLK to QB strap" above), so the gr keeps one: a Metal1 QB strap runs 0.18 um below the CLK pin bar. Metal2 carries parts of QB and Y, and the links between the finger pieces of NY and NQ, and keeps out of the rail bands. Both pins are Metal1 bars 0.30 um tall, CLK 2.82 um and Q 1.32 um long.

Read with upset/spacing.py on the built GDS, the nodes lie these distances apart (um).

| node | nodes apart | x1 | gr |
|---|---|---|---|
| px+x | ny+y | 0.67 | 1.60 |
| nq+qb | ny+y | 0.98 | 1.57 |
| nq+qb | px+x | 1.23 | 1.65 |
| nq+qb | q | 0.68 | 0.96 |
| ny+y | q | 1.23 | 2.45 |
| px+x | q | 2.01 | 1.48 |
