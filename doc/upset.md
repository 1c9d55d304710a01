# Upset study of the Release 1 cells

This file is written by `tclsh upset/report.tcl` from the folder of a run of `signoff run signoff/dividers.toml` (benches upset at tt and sweep at tt and ss), and from upset/scan.csv and upset/step.csv, which the review scripts upset/scan.tcl and upset/step.tcl write. Every figure below comes from those runs.

Every net of each cell but the supplies and the input pins is struck on the extracted netlist at tt (1.2 V, 25 C) with a double-exponential current (rise 5 ps, fall 50 ps). A net above VDD/2 at the strike is pulled down, any other up. CLK runs at 1 GHz with 40 ps edges, Q carries the divider bench's load, and each strike lands at 6.25, 12.5, 25 and 75 % of the period after a rising edge in every state of the cell. A strike upsets the cell when Q's edges over the next four periods differ from the unstruck run's, an edge moved by more than 100 ps included. Qcrit is the least charge that upsets a net in any case, found by a log bisection of 8 steps, and the table gives the lowest charge that upset with the case that set it. The bracket starts at 0.25 to 4 times C VDD, where C is the net's total capacitance, measured from the largest step that a 0.1 fC test charge gives in any case. A net that is driven in every case gives back part of the test charge before its step peaks, so its C reads high (Q most of all). C VDD/2 is given beside Qcrit as a first-order figure only. The largest time step is 5 ps ("Time step" below).

## sn_tspcdiv2_x1

| net | node | C (fF) | C VDD/2 (fC) | Qcrit (fC) | case that set it |
|---|---|---|---|---|---|
| x | px+x | 2.130 | 1.278 | 1.570 | Q at 1, 6.25 % |
| px | px+x | 0.554 | 0.332 | 1.669 | Q at 1, 12.5 % |
| y | ny+y | 4.113 | 2.468 | 2.841 | Q at 1, 6.25 % |
| ny | ny+y | 1.418 | 0.851 | 2.861 | Q at 1, 6.25 % |
| qb | nq+qb | 5.350 | 3.210 | 3.695 | Q at 1, 75 % |
| q | q | 18.045 | 10.827 | 17.818 | Q at 1, 25 % |
| nq | nq+qb | 1.551 | 0.931 | 28.370 | Q at 0, 12.5 % |

The least Qcrit of sn_tspcdiv2_x1 is 1.570 fC, on net x (upset.x1_qcrit_min_fc). The sensitive nodes, those whose least net is below twice the cell's least, with the two least always counted, are px+x, ny+y.

| node | nodes apart | distance (um) |
|---|---|---|
| ny+y | px+x | 0.6700 |

The spacing of sn_tspcdiv2_x1, the least distance between the source and drain diffusions of two sensitive nodes, is 0.6700 um, between ny+y and px+x (upset.x1_spacing_um).

## sn_tspcdiv2_x2

| net | node | C (fF) | C VDD/2 (fC) | Qcrit (fC) | case that set it |
|---|---|---|---|---|---|
| x | px+x | 2.256 | 1.354 | 1.681 | Q at 1, 6.25 % |
| px | px+x | 0.801 | 0.481 | 1.802 | Q at 1, 12.5 % |
| y | ny+y | 4.246 | 2.548 | 3.164 | Q at 1, 6.25 % |
| ny | ny+y | 1.418 | 0.851 | 3.188 | Q at 1, 6.25 % |
| qb | nq+qb | 7.564 | 4.538 | 5.575 | Q at 1, 75 % |
| nq | nq+qb | 1.755 | 1.053 | 32.620 | Q at 0, 12.5 % |
| q | q | 34.281 | 20.568 | 34.968 | Q at 1, 25 % |

The least Qcrit of sn_tspcdiv2_x2 is 1.681 fC, on net x (upset.x2_qcrit_min_fc). The sensitive nodes, those whose least net is below twice the cell's least, with the two least always counted, are px+x, ny+y.

| node | nodes apart | distance (um) |
|---|---|---|
| ny+y | px+x | 0.6700 |

The spacing of sn_tspcdiv2_x2, the least distance between the source and drain diffusions of two sensitive nodes, is 0.6700 um, between ny+y and px+x (upset.x2_spacing_um).

## sn_presc23_x1

| net | node | C (fF) | C VDD/2 (fC) | Qcrit (fC) | case that set it |
|---|---|---|---|---|---|
| x1 | nm1+pm1+px1+x1 | 2.503 | 1.502 | 1.969 | div2, state 10, 6.25 % |
| x2 | px2+x2 | 2.592 | 1.555 | 1.995 | div2, state 10, 6.25 % |
| ny2 | ny2+y2 | 1.046 | 0.627 | 2.621 | div3, state 00, 6.25 % |
| y2 | ny2+y2 | 4.232 | 2.539 | 2.623 | div3, state 00, 6.25 % |
| ny1 | ny1+y1 | 1.417 | 0.850 | 2.651 | div3, state 10, 6.25 % |
| y1 | ny1+y1 | 4.155 | 2.493 | 2.660 | div2, state 10, 6.25 % |
| qb1 | nq1+qb1 | 5.270 | 3.162 | 3.601 | div3, state 10, 75 % |
| qb2 | nq2+qb2 | 3.824 | 2.294 | 3.735 | div3, state 10, 75 % |
| qn | qn | 11.406 | 6.844 | 13.250 | div3, state 00, 12.5 % |
| nm1 | nm1+pm1+px1+x1 | 2.381 | 1.429 | 14.194 | div3, state 01, 75 % |
| q | q | 17.346 | 10.407 | 16.943 | div2, state 01, 25 % |
| px1 | nm1+pm1+px1+x1 | 2.539 | 1.523 | 28.982 | div2, state 10, 6.25 % |
| nq2 | nq2+qb2 | 1.730 | 1.038 | 36.228 | div2, state 01, 12.5 % |
| mcn | mcn | 26.115 | 15.669 | 41.983 | div3, state 01, 75 % |
| px2 | px2+x2 | 0.599 | 0.359 | 110.034 | div2, state 10, 75 % |
| pm1 | nm1+pm1+px1+x1 | 0.798 | 0.479 | 170.823 | div3, state 10, 6.25 % |
| nq1 | nq1+qb1 | 1.723 | 1.034 | above 200 | none up to 200 fC |

The least Qcrit of sn_presc23_x1 is 1.969 fC, on net x1 (upset.presc_qcrit_min_fc). The sensitive nodes, those whose least net is below twice the cell's least, with the two least always counted, are nm1+pm1+px1+x1, px2+x2, ny2+y2, ny1+y1, nq1+qb1, nq2+qb2.

| node | nodes apart | distance (um) |
|---|---|---|
| nm1+pm1+px1+x1 | nq1+qb1 | 0.2100 |
| nm1+pm1+px1+x1 | nq2+qb2 | 1.0022 |
| nm1+pm1+px1+x1 | ny1+y1 | 0.2100 |
| nm1+pm1+px1+x1 | ny2+y2 | 1.5416 |
| nm1+pm1+px1+x1 | px2+x2 | 0.9800 |
| nq1+qb1 | nq2+qb2 | 0.9800 |
| nq1+qb1 | ny1+y1 | 0.6400 |
| nq1+qb1 | ny2+y2 | 1.1705 |
| nq1+qb1 | px2+x2 | 1.3442 |
| nq2+qb2 | ny1+y1 | 1.1705 |
| nq2+qb2 | ny2+y2 | 0.6400 |
| nq2+qb2 | px2+x2 | 0.9200 |
| ny1+y1 | ny2+y2 | 0.9800 |
| ny1+y1 | px2+x2 | 2.1378 |
| ny2+y2 | px2+x2 | 0.4100 |

The spacing of sn_presc23_x1, the least distance between the source and drain diffusions of two sensitive nodes, is 0.2100 um, between nm1+pm1+px1+x1 and ny1+y1 (upset.presc_spacing_um).

## sn_tspcdiv2_gr

| net | node | C (fF) | C VDD/2 (fC) | Qcrit (fC) | case that set it |
|---|---|---|---|---|---|
| x | px+x | 2.456 | 1.473 | 1.890 | Q at 1, 6.25 % |
| px | px+x | 0.556 | 0.334 | 2.016 | Q at 1, 12.5 % |
| y | ny+y | 5.120 | 3.072 | 3.106 | Q at 1, 6.25 % |
| ny | ny+y | 2.219 | 1.331 | 3.132 | Q at 1, 6.25 % |
| qb | nq+qb | 6.217 | 3.730 | 4.112 | Q at 1, 75 % |
| q | q | 17.048 | 10.229 | 17.579 | Q at 1, 25 % |
| nq | nq+qb | 2.927 | 1.756 | 31.318 | Q at 0, 12.5 % |

The least Qcrit of sn_tspcdiv2_gr is 1.890 fC, on net x (upset.gr_qcrit_min_fc). The sensitive nodes, those whose least net is below twice the cell's least, with the two least always counted, are px+x, ny+y.

| node | nodes apart | distance (um) |
|---|---|---|
| ny+y | px+x | 1.6000 |

The spacing of sn_tspcdiv2_gr, the least distance between the source and drain diffusions of two sensitive nodes, is 1.6000 um, between ny+y and px+x (upset.gr_spacing_um).

## sn_tspcdiv2_gr beside sn_tspcdiv2_x1

The two cells have the same circuit, so their nets and nodes pair up by name.

| net | node | x1 Qcrit (fC) | gr Qcrit (fC) | x1 C (fF) | gr C (fF) |
|---|---|---|---|---|---|
| x | px+x | 1.570 | 1.890 | 2.130 | 2.456 |
| qb | nq+qb | 3.695 | 4.112 | 5.350 | 6.217 |
| ny | ny+y | 2.861 | 3.132 | 1.418 | 2.219 |
| y | ny+y | 2.841 | 3.106 | 4.113 | 5.120 |
| q | q | 17.818 | 17.579 | 18.045 | 17.048 |
| px | px+x | 1.669 | 2.016 | 0.554 | 0.556 |
| nq | nq+qb | 28.370 | 31.318 | 1.551 | 2.927 |

| node | nodes apart | x1 distance (um) | gr distance (um) |
|---|---|---|---|
| nq+qb | ny+y | 0.9800 | 1.5700 |
| nq+qb | px+x | 1.2280 | 1.6531 |
| nq+qb | q | 0.6800 | 0.9600 |
| ny+y | px+x | 0.6700 | 1.6000 |
| ny+y | q | 1.2341 | 2.4472 |
| px+x | q | 2.0144 | 1.4800 |

The gr's sensitive nodes are px+x, ny+y, at least 1.6000 um apart, 2.39 times the x1's 0.6700 um (goal gr_spacing_over_x1, at least 2).

The study ran 2126 strikes and 508 test charges in 766 s, with 2051 s of CPU.

## Independent sweep

upset/sweep.tcl takes the least net of each cell, has the study bisect it at the corner, and then strikes it with 21 charges from 0.5 to 1.5 times that Qcrit in the case that set it, with its own decks and its own reading of Q's edges. The offset is the distance in sweep steps (5 % of Qcrit) between the first charge that upsets and the bisected Qcrit, at most 1 by row qcrit_sweep.

| corner | cell | net | bisected Qcrit (fC) | first upset in the sweep (fC) | offset (steps) |
|---|---|---|---|---|---|
| ss | sn_tspcdiv2_x1 | x | 1.670 | 1.670 | 0 |
| ss | sn_tspcdiv2_x2 | x | 1.850 | 1.850 | 0 |
| ss | sn_tspcdiv2_gr | x | 2.076 | 2.076 | 0 |
| ss | sn_presc23_x1 | x1 | 2.036 | 2.036 | 0 |
| tt | sn_tspcdiv2_x1 | x | 1.570 | 1.570 | 0 |
| tt | sn_tspcdiv2_x2 | x | 1.681 | 1.681 | 0 |
| tt | sn_tspcdiv2_gr | x | 1.890 | 1.890 | 0 |
| tt | sn_presc23_x1 | x1 | 1.969 | 1.969 | 0 |

## Strike-time scan

upset/scan.tcl bisects each cell's least net at 16 instants over one period in each state, each case on its own, at tt. An instant whose Qcrit is more than 10 % below the figure at the two instants 25 % and 75 % joins the study's strike list, which now holds 6.25, 12.5, 25 and 75 %. "above 200" marks a case that survives 200 fC.

The run: written by upset/scan.tcl at tt: Qcrit in fC of each case, a bisection each (1039 strikes, 363 s on 3 workers).

sn_presc23_x1, net x1, Qcrit in fC:

| instant | div2 01 | div2 10 | div3 00 | div3 01 | div3 10 | least |
|---|---|---|---|---|---|---|
| 0 % | 4.5573 | 3.2576 | 5.6595 | 4.9698 | 3.0859 | 3.0859 |
| 6.25 % | above 200 | 1.9794 | above 200 | above 200 | 1.9794 | 1.9794 |
| 12.5 % | above 200 | 2.067 | above 200 | above 200 | 2.067 | 2.067 |
| 18.75 % | above 200 | 2.1585 | above 200 | above 200 | 2.182 | 2.1585 |
| 25 % | above 200 | 2.3539 | above 200 | above 200 | 2.3539 | 2.3539 |
| 31.25 % | above 200 | 2.6806 | above 200 | above 200 | 2.6806 | 2.6806 |
| 37.5 % | above 200 | 3.5141 | above 200 | above 200 | 3.5141 | 3.5141 |
| 43.75 % | above 200 | 10.7224 | above 200 | above 200 | 10.7224 | 10.7224 |
| 50 % | above 200 | above 200 | above 200 | above 200 | above 200 | above 200 |
| 56.25 % | above 200 | above 200 | above 200 | above 200 | above 200 | above 200 |
| 62.5 % | above 200 | above 200 | above 200 | 150.6493 | above 200 | 150.6493 |
| 68.75 % | above 200 | above 200 | above 200 | 42.6578 | above 200 | 42.6578 |
| 75 % | 195.6799 | 66.1445 | 175.3143 | 13.6811 | 64.7272 | 13.6811 |
| 81.25 % | 56.8386 | 19.2435 | 51.0044 | 10.0477 | 18.9334 | 10.0477 |
| 87.5 % | 20.8719 | 9.3142 | 21.9143 | 6.9526 | 9.4156 | 6.9526 |
| 93.75 % | 9.4156 | 4.5573 | 9.5181 | 4.0019 | 4.6069 | 4.0019 |

Against 2.3539 fC at 25 % and 75 %, these instants are more than 10 % lower: 6.25 % (1.9794 fC), 12.5 % (2.067 fC).

sn_tspcdiv2_x1, net x, Qcrit in fC:

| instant | div2 0 | div2 1 | least |
|---|---|---|---|
| 0 % | 3.46 | 3.1048 | 3.1048 |
| 6.25 % | above 200 | 1.5693 | 1.5693 |
| 12.5 % | above 200 | 1.6388 | 1.6388 |
| 18.75 % | above 200 | 1.7488 | 1.7488 |
| 25 % | above 200 | 1.9279 | 1.9279 |
| 31.25 % | above 200 | 2.2194 | 2.2194 |
| 37.5 % | above 200 | 3.0056 | 3.0056 |
| 43.75 % | above 200 | 9.1706 | 9.1706 |
| 50 % | above 200 | above 200 | above 200 |
| 56.25 % | above 200 | above 200 | above 200 |
| 62.5 % | above 200 | above 200 | above 200 |
| 68.75 % | above 200 | 186.9749 | 186.9749 |
| 75 % | above 200 | 54.1735 | 54.1735 |
| 81.25 % | 143.5854 | 15.6756 | 15.6756 |
| 87.5 % | 40.8784 | 7.7115 | 7.7115 |
| 93.75 % | 11.7011 | 3.8142 | 3.8142 |

Against 1.9279 fC at 25 % and 75 %, these instants are more than 10 % lower: 6.25 % (1.5693 fC), 12.5 % (1.6388 fC).

sn_tspcdiv2_x2, net x, Qcrit in fC:

| instant | div2 0 | div2 1 | least |
|---|---|---|---|
| 0 % | 3.7469 | 3.7469 | 3.7469 |
| 6.25 % | above 200 | 1.6812 | 1.6812 |
| 12.5 % | above 200 | 1.7747 | 1.7747 |
| 18.75 % | above 200 | 1.8939 | 1.8939 |
| 25 % | above 200 | 2.0878 | 2.0878 |
| 31.25 % | above 200 | 2.4296 | 2.4296 |
| 37.5 % | above 200 | 3.3623 | 3.3623 |
| 43.75 % | above 200 | 11.8102 | 11.8102 |
| 50 % | above 200 | above 200 | above 200 |
| 56.25 % | above 200 | above 200 | above 200 |
| 62.5 % | above 200 | above 200 | above 200 |
| 68.75 % | above 200 | above 200 | above 200 |
| 75 % | above 200 | 96.5506 | 96.5506 |
| 81.25 % | 169.5672 | 27.4877 | 27.4877 |
| 87.5 % | 49.3324 | 11.0672 | 11.0672 |
| 93.75 % | 13.8935 | 4.7551 | 4.7551 |

Against 2.0878 fC at 25 % and 75 %, these instants are more than 10 % lower: 6.25 % (1.6812 fC), 12.5 % (1.7747 fC).

## Time step

upset/step.tcl bisects the x1's least net in the case that set it with 14 steps on a fixed bracket, at several largest time steps. The study uses the largest step whose Qcrit lies within 1 % of the 1 ps run's.

| largest step (ps) | survived (fC) | upset (fC) | against 1 ps | run time (s) |
|---|---|---|---|---|
The run: written by upset/step.tcl: sn_tspcdiv2_x1 net x, case "Q at 1, 6.25 %", 14 steps from 1.2e-15 to 2.0e-15 C at tt.

| 1 | 1.56000 | 1.56005 | +0.00 % | 26.9 |
| 2 | 1.56166 | 1.56171 | +0.11 % | 18.5 |
| 5 | 1.55781 | 1.55786 | -0.14 % | 10.3 |
| 10 | 1.54297 | 1.54302 | -1.09 % | 9.4 |
