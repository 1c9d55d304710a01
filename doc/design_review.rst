Design review
=============

This table keeps the findings of the plan's design review, of its second reading, of the review of steps 2 to 4, of the block trial before step 3 and of the review of steps 4r to 7, with the project's own results. A cover marked *exists* is in the repository and runs in CI. A cover marked with a step is brought by that step of the plan and is listed in signoff/pending until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - cover
   * - R1
     - M5/M6 drains drawn on out and outb starve the keep-alive follower, and doubling Rterm improves return loss, so the Rterm fault cannot fail.
     - high
     - Drains on a and b, with ports A and B on sn_vmdrv for sn_rterm50.
     - drivers lvs and the eq. (3) study, steps 8 to 10
   * - R2
     - The off follower's 1/gm in series gives Ztx of 200 to 235 ohm and 8 to 10 dB return loss.
     - high
     - First sizing Rterm about 20 ohm, I_leak 1 mA, I_load 3 mA, sized from the follower impedance.
     - return-loss rows and the Rterm fault, steps 7 to 10
   * - R3
     - The return-loss bench without Rload judges Ztx at a bias the terminated driver never has.
     - medium
     - Rload stays for the DC point through a large series inductor.
     - return-loss bench and its de-embedded comparison, step 10
   * - R4
     - sn_cmldrv_ref behind an emitter follower leaves its tail at 0.03 to 0.05 V at cold, and a higher VCC breaks BVceo.
     - high
     - The rival pair is driven from sn_cmlpre directly.
     - drivers levels at cold and the headroom table, steps 9 and 10
   * - R5
     - The demonstrator ran the prescaler at 4 GHz at ss and cold, beyond its rows.
     - high
     - Demonstrator at 2.0 GHz at every corner, 4 GHz at tt as a stretch row. Divider fmax rows at -40 and 125 C.
     - *exists* for the dividers: the divider bench (benches/divider_bench.tcl) runs the x1_fmax row at -40 and 125 C at tt, ss and ff; demo rows in step 11
   * - R6
     - An fmax pass counted only 50 % crossings, so a low level at 19 % of VDD passed.
     - medium
     - Exact edge count, every high above 90 % and every low below 10 % of VDD.
     - *exists*: benches/passrule.tcl and tests/passrule.test (11 % misses fail in both senses), used by the sizing sweep, the divider, retention and slow-clock benches and the characteriser
   * - R7
     - The CI budget did not close on 2 cores.
     - high
     - About 110 core-minutes, retention as hold time with CLK stopped, short windows.
     - *exists*: .ci/run prints wall and CPU time per stage, and the retention bench measures hold with CLK stopped. The check against a clocked run (benches/review/hold_check.tcl) is committed but fails by a factor of 1.60 where 1.5 is allowed, and is listed in signoff/pending as tests:hold_cross_check
   * - R8
     - The prescaler's upset strikes missed states and overran the window.
     - low
     - Every state of both modes in both clock phases, 7 ns window.
     - the upset study's strike list, step 5
   * - R9
     - VCC 1.90 V left the I_load sink 0.145 V at cold.
     - medium
     - VCC 2.10 V with a 5 % range, switches 80 um or wider.
     - drivers levels at cold, steps 8 and 9
   * - R10
     - Thin-oxide cascodes in sn_ctoc see VCC on the drain with VDD still down.
     - low
     - sg13_hv_nmos cascodes, either supply may come first.
     - power-up bench of sn_ctoc, step 10
   * - R11
     - The pin-access rule quoted a Metal2 pitch of 0.42 um where the technology LEF gives 0.48 um.
     - low
     - Pins are placed for the platform's 0.42 um Metal2 track grid. The x1's CLK and Q pins are horizontal Metal1 bars 1.24 and 1.29 um long, so at any placement of the cell at least two Metal2 tracks land a Via1 on each.
     - *exists*: the routed check of sn_divblock (doc/block.md), in which the detailed router reached all 135 pins with no DRT-0073 warning and signoff's routed DRC and LVS pass

Second reading
--------------

These cases came from a second reading of the plan. Cases S1 to S4 were each run in the shortest simulation that could show it; S5 is a matter of the cell table. The decks are in benches/review/, with fast_corner.tcl for the ff runs of case 1, and the slow-clock bench of the x1 is benches/slow_clock.tcl.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - cover
   * - S1
     - CLK edges of 150 ps, which the pin table allows, may make a divider lose its state. The extracted x1 passes the full rule with 150 ps edges at tt and ss, at -40 and 125 C, at 20 MHz, 200 MHz, 1 GHz and 2 GHz (row x1_slow_clock). At ff, 1.32 V and 125 C the schematic x1 fails at 200 MHz and below with 100 and 150 ps edges, with 32 to 36 edges for 16 (benches/review/fast_corner.tcl). The race is in stage X, not in stage QB: on a slow rising edge QB falls while the clocked PMOS of stage X still conducts, X rises, and leakage then carries it far enough to discharge Y before the falling edge. This reading comes from the node waveforms of one 200 MHz run, which is not kept. With 40 ps edges the same corner fails at 50 MHz and below, which is a retention failure of X.
     - high
     - ff entered the dividers configuration in step 2. The extracted x1 first passed x1_slow_clock at ff only while the divider decks stepped by a hundredth of a period. With the step limited to 10 ps it failed at 20 MHz, ff and 125 C, because X, floating low while CLK is high, leaks up and lets Y and then QB move. MP1 and MP2 of stage X were narrowed from 0.70 to 0.50 um ("sn_tspcdiv2_x1 sizing and layout", section "Stage X pull-up"). The characteriser stops on a grid point whose Q sequence is wrong.
     - *exists*: spec rows x1_slow_clock, x2_slow_clock and presc_slow_clock (benches/slow_clock.tcl) on the extracted cells at tt, ss and ff, at -40 and 125 C; the characteriser's rejection in tests/char.test (char-arcs-2.1, char-arcs-2.2 and char-liberty-2.2)
   * - S2
     - In the prescaler, QB2 dips at the 00 to 10 edge while Y2 discharges. The schematic run (tt, 1 GHz, MC high) showed QB2 falling from 1.34 to 0.88 V, but the spike on Q stayed at 3.6 mV with 10 fF and 18.7 mV with 1 fF, far below the 10 % rule. Division by 3 was correct.
     - low
     - Taken into the prescaler's design: flip-flop 2 takes D2 = QB1 and Q comes from QB2 through a buffer, so the held level is low. In the same run this held Q within 1.1 mV of VSS.
     - *exists* for the rule: benches/passrule.tcl fails a spike that passes the 10 % line inside a low interval and comes back, and a dip past the 90 % line inside a high interval, for every cell (tests/passrule.test, passrule-5.1 to 5.10). *exists* for the prescaler at 10 fF: it is in the dividers library, and the rows presc_div2_fmax, presc_div3_fmax, presc_hold and presc_mode_change judge its extracted cell under that rule at tt, ss and ff. *exists* at 1 fF: the row presc_light_load (benches/light_load.tcl) runs the extracted cell with 1 fF on Q and 40 ps CLK edges by 2 and by 3 at 20 MHz, 200 MHz, 1 GHz and 2.5 GHz under that rule, and through the mode-change pattern of 12 periods at 2.5 GHz under the sequence check, which applies the same rule. Every run passes at tt, ss and ff, at -40 and 125 C, and once settled Q stays within 0.0078 of VDD of the rail it holds ("sn_tspcdiv2_x1 and sn_tspcdiv2_x2 against the kit divider", section "Light load")
   * - S3
     - sn_ctoc's thick-oxide cascodes with their gates on VDD leave no headroom. An sg13_hv_nmos (10/0.45 um) at ss and -40 C has a threshold of 0.775 V. With its gate at 1.08 V its source sits at 0.114 V for 100 uA and cannot carry 300 uA at all.
     - high
     - Taken into sn_ctoc's design: cascode gates at about 1.7 V from a divider on VCC, which gave 0.48 to 0.63 V at the source in the same run. sn_ctoc enters the headroom table at the cold corner.
     - sn_ctoc and the headroom table, step 10
   * - S4
     - With VCC up and IREF absent, the followers carry only leakage and a and b rise above the thin-oxide limit. At 125 C and VCC 2.20 V node a reached 1.74 to 1.77 V with only an off NMOS as its load, and 1.78 V at 0.1 uA.
     - high
     - Taken into sn_bias's and sn_vmdrv's design: resistor bleeds of some tens of microamperes to VSS at a, b and the pre-driver tail, independent of IREF.
     - a terminal-voltage bench at VCC 2.20 V with IREF at 0, steps 8 and 9
   * - S5
     - No block supplies sn_ctoc's tail current: every output of sn_bias is already used, so ITAIL has nothing to connect to in the demonstrator. Read from the cell table, not simulated.
     - high
     - Taken into sn_bias's design: a separate ICTOC sink output, with its current stated, connected to ITAIL.
     - a Release 2 bench with sn_bias driving the whole chain, step 10

Review of steps 2 to 4
----------------------

These findings came from the review of steps 2 to 4 in "Design review of the architecture, first round" (section "Review of steps 2 to 4"). Step 2 covers F1, F2 and F5, and step 4 covers F3 and F4 with the prescaler's Liberty.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - cover
   * - F1
     - The divider deck wrote its stop time with six digits. At 5.3 and 6.7 GHz the waveform ended 1.3 ppm before the window, and the pass rule stopped with an error on a good cell.
     - high
     - Every time in a deck is written with 12 digits (benches/divider.tcl, benches/hold.tcl, char/). A search whose upper end still passes prints that end as a lower bound.
     - *exists*: tests/divider.test (divider-3.5 runs the x1 at 5.3 GHz and judges the whole window, divider-3.6 checks the stop time at 6.7 GHz), tests/search.test (search-2.2), tests/divider_bench.test (divider_bench-1.3)
   * - F2
     - Hold taken as the time a floating node stays within 10 % of its level fails a good cell, because the stack node NY recovers from its undershoot and PX shares charge with X long before the cell fails.
     - high
     - Hold is the longest time for which a restarted clock still divides from the stored state, found by bisection (benches/retention.tcl). Node drift is only reported. At ff and 125 C NY leaves its 10 % band after 25.8 ns while a single stop of CLK low with Q at 0 holds for the whole 1 us window (doc/retention.md). Since step 4r the bench slows one clock cycle and judges Q's level too (U5 below).
     - *exists*: row x1_hold at tt, ss and ff, tests/retention.test; the drift table of benches/review/drift.tcl; the clocked check of benches/review/hold_check.tcl (U5)
   * - F3
     - MC setup and hold on a 6 by 6 grid at three corners would be over 4,000 runs.
     - high
     - 2 by 2 constraint grid (10 and 150 ps) with a fixed bisection to about 3 ps.
     - *exists*: char/char.tcl writes setup_rising and hold_rising of MC on the 2 by 2 grid at tt, ss and ff from char/constraint.tcl, which bisects each case in 7 steps over 400 ps, to within 3.1 ps, and stops where the bracket holds no boundary (tests/constraint.test). The three cells at three corners took 1176 runs and 1197 s of CPU in one run of `make WORKERS=6`, over the budget of about 15 core-minutes (doc/dividers.md). signoff's arcs check does not simulate these constraints, and a power-up state of 01 does not change that (README, section "Setup and hold of MC"), so the row presc_constraint runs the cell at every entry of the tables and 30 % short of it at tt, ss and ff (benches/constraint.tcl, tests/constraint.test)
   * - F4
     - Two ff groups whose next_state each name the other's variable make OpenSTA 3.1 warn, and the liberty check allows no warning.
     - medium
     - Flip-flop 1's next state is written with the output pin.
     - *exists*: the prescaler's Liberty writes flip-flop 1's next state as ``!(IQ1 | (Q & MC))`` and Q's function as IQ2 (char/liberty.tcl, tests/char.test char-presc-1.1), and signoff's liberty check passes for it at tt, ss and ff. scripts/verilog.tcl accepts a prescaler only in that form and refuses the one that draws the warning (tests/verilog.test, verilog-10.3)
   * - F5
     - With CLK stopped high at ss, the extracted x1 draws 4.5 nA for a microsecond and 4.9 uA after 20 us, so leakage from one instant and a re-simulation at another differ a thousandfold.
     - medium
     - Leakage is sampled at the DC operating point of each state, which is what signoff's arcs check samples. signoff compared only the state with CLK and Q low, so our own test holds CLK high for 20 us at ss and compares the end with the Liberty.
     - *exists*: arcs at tt, ss and ff; tests/char.test (char-leakage-3.1)

Block trial before step 3
-------------------------

These findings came from a trial block placed and routed before step 3 ("Design review of the architecture, first round", section "Block trial before step 3").

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - cover
   * - P1
     - The platform's power grid drops a via stack from each TopMetal1 stripe onto the Metal1 rails before placement. Three x1 under a VDD stripe had the stack's Metal2 pad across their Metal2 straps over the middle rail. The flow reported no routing violation, and signoff's routed check failed LVS with shorts to VDD and M2.b.
     - high
     - A rail keep-out in the row template, and the x1 redrawn with its rail crossings in GatPoly and no Metal2 (doc/sizing.md). Our first sn_divblock, built with the x1 before the redraw, placed divider4 under the VDD stripe at x = 71.56 um and failed the routed check in the same way.
     - *exists*: scripts/gds_keepout.py on every GDS that `make` writes, with tests/keepout.test, and the routed check of sn_divblock, where two dividers lie under that stripe and DRC and LVS pass
   * - P2
     - The first keep-out of 0.355 um let Metal5 come 0.05 um from the TopVia1 landing pad, allowed TopMetal1 under a stripe, and let a 0.40 um wide Metal2 line sit 0.215 um from the pad, where M2.e asks 0.24 um.
     - low
     - Nothing above Metal2 in a row cell, and a flat Metal2 band of 0.385 um about every rail's centre line.
     - *exists*: tests/keepout.test, in which a Metal2 shape 0.01 um inside the band fails and one 0.01 um outside passes, for the middle and both outer rails, a 0.40 um wide line likewise, and any shape on Metal3 or above fails

Review of steps 4r to 7
-----------------------

These findings came from the review of steps 4r to 7 in "Design review of the architecture, first round" (section "Review of steps 4r to 7"). U1 to U4 concern the upset study and the gr cell, which steps 5 and 6 bring. U5 concerns the retention bench, which step 4r changed. P1 came from a check of the Liberty's pulse widths after step 6.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - cover
   * - U1
     - The x1's least nets x and px, and y and ny, are the drain and source of one transistor, so their diffusions are one gate length apart in any layout and gr_spacing_over_x1 could never reach 2.
     - high
     - Spacing is measured between channel-connected nodes, supplies left out.
     - *exists*: upset/spacing.py groups nets joined through one transistor's channel into nodes, supplies left out, and the upset bench measures the spacing between sensitive nodes (upset/nodes.tcl). tests/spacing.test checks that the x1's nodes are exactly px+x, ny+y, nq+qb and q, and that a series pair joins through its uncontacted diffusion while a net across VSS stays apart. sn_tspcdiv2_gr (step 6) keeps its sensitive nodes px+x and ny+y 1.60 um apart, 2.39 times the x1's 0.67 um, so the goal gr_spacing_over_x1 is met ("Upset study of the Release 1 cells")
   * - U2
     - The built GDS carries text only on the pins, so a spacing reader cannot find the inner nets by their CDL names.
     - high
     - Each .mag labels its inner nets with their CDL names, or the reader names them through an LVS compare, and a struck net that is not found fails.
     - *exists*: upset/spacing.py names the layout's nets through a KLayout compare against cdl/CELL.cdl and fails on a struck net that it cannot find. tests/spacing.test finds every struck net of the three cells and fails on a missing or renamed label, an unmatched device and a struck net that is not in the cell
   * - U3
     - The upset study costs about 42 to 44 core-minutes, not 18.
     - high
     - Bracket from the measured total capacitance, input pins left out, bisection over all cases at once, a budget of about 30 core-minutes.
     - *exists*: the bracket starts from the measured total capacitance, MC and CLK are not struck, each net's bisection runs on a set of lead cases that every other case is checked against at the end, strikes are batched several to an ngspice, and the largest step is 5 ps (upset/step.tcl). The cost is in "Upset study of the Release 1 cells" and in .ci/run's stage times
   * - U4
     - The extracted netlist's C entries hold only wiring, so a hand check of Qcrit from them fails a correct study and passes a halved one.
     - medium
     - The total capacitance is measured by a small-charge run, the independent sweep is the second simulation, and the strike source's charge is tested within 2 %.
     - *exists*: the total capacitance comes from a 0.1 fC test charge in every case of the net (x of the x1: 2.13 fF). tests/upset.test checks the strike source's delivered charge within 2 % in both directions and the capacitance method on a floating 2 fF net, and the sweep bench (row qcrit_sweep, at tt and ss) is the second simulation of each cell's least Qcrit
   * - U5
     - A single stop with the level test still disagrees with the clocked check at ff and 125 C, because after a long high phase QB starts the low phase near 0.33 V and Q dips there.
     - medium
     - Each retention case slows one cycle from a running clock, CLK held high for T and then low for T, or low and then high, and Q's level is judged through the whole slowed cycle with the pass rule's level and excursion tests as well as the sequence after the restart (benches/retention.tcl, benches/hold.tcl, passrule::held in benches/passrule.tcl).
     - *exists*: row x1_hold at tt, ss and ff, tests/retention.test (retention-6.8 to 6.12), tests/passrule.test (passrule-6.1 to 6.7). At ff and 125 C the x1 now holds 137.6 ns, CLK held high then low with Q at 1, where Q stands at 0.899 of VDD when the clock restarts after 138.5 ns. The clocked check of benches/review/hold_check.tcl passes: the slowest clock that divides has a half period of 117.7 ns, a ratio of 1.169 where 1.5 is allowed (2.83 with the single stop), and tests:hold_cross_check is closed. The case fails on a slow sag of Q through 90 % of VDD, so the figure depends on the step of the held phases; with the held phases stepped by at most 1 ps instead of the bench's 50 ps it holds 119.6 ns ("sn_tspcdiv2_x1 retention", section "Step of the held phases")
   * - P1
     - The Liberty's pulse widths passed pulses that the cells ignore in a running clock, between the tables' two slews, and in trains of short pulses.
     - high
     - Each width the worse of one pulse in a running clock and trains, judged on its own edge in every state, at five slews.
     - *exists*: char/pulse.tcl, tests/pulse_cell.test
