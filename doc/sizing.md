# sn_tspcdiv2_x1 sizing and layout

## Circuit

sn_tspcdiv2_x1 is a positive-edge TSPC flip-flop with QB fed back as D, followed by an output inverter. The schematic is cdl/sn_tspcdiv2_x1.cdl.

| device | stage | gate | from, to | W (um) |
|---|---|---|---|---|
| MP1 | X | CLK | VDD, PX | 0.70 |
| MP2 | X | QB | PX, X | 0.70 |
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

The candidate with 0.60 um stage X PMOS and a 1.00 um MP4 had more margin at 3.6 GHz (high 0.969 and 0.993). We kept 0.70 and 1.20 um because that point still passes at 4.0 GHz at both ss temperatures, and the layout was drawn for it. The specification asks for 3.0 GHz on the extracted cell, so the schematic margin at 3.6 to 4.0 GHz is what extraction may use up.

## Layout

The cell is 7 sites wide (3.36 by 7.56 um, 25.40 um²), one site more than the 6 sites the plan names. Stages X and Y sit in the lower row and stage QB with the output inverter in the upper row, with their strips against the right edge. Three nets cross the VDD rail on Metal2: CLK, Y and QB, and Q comes down to the lower row on a fourth. The extra site leaves a free column on the left of the lower row, where the CLK and Q pins are horizontal Metal1 bars 1.26 and 1.33 um long. A via on the platform's 0.42 um Metal2 grid lands on each bar at two tracks or more wherever the cell is placed, and no inner Metal2 runs below the bars, so both pins are reached from below. In 6 sites the free column is about 1.0 um wide, which leaves less than the 0.84 um of via positions that two tracks need at every placement. The area stays under the 26 um² target and is 0.483 of the kit's sg13g2_dfrbp_1.

The substrate ties are painted as Magic's psubdiff and the well tie as nsubdiff, so Magic writes no nBuLay or SUBCUT. scripts/gds_layers.py checks the layers of the built GDS. The pSD bands of the row template come from the cell's MASKHINTS_PSD property.
