package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root upset study.tcl]
source [file join $root upset nodes.tcl]
source [file join $root upset sweep.tcl]

# HELPERS
set scratch [file join $root build tests upset]
file delete -force $scratch
file mkdir $scratch
set cases [file join $root tests cases upset]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

# Round that upsets a case from its threshold charge up, with the strikes
# counted by case
proc threshold_round {thresholds asked} {
    global struck
    set verdicts {}
    foreach strike $asked {
        lassign $strike cell net index charge
        dict incr struck $index
        dict set verdicts $strike [dict create upset [expr {$charge >= [lindex $thresholds $index]}] reason ""]
    }
    return $verdicts
}

proc search_one {thresholds {capacitance 2e-15}} {
    global struck
    set struck {}
    set indices {}
    for {set index 0} {$index < [llength $thresholds]} {incr index} {
        lappend indices $index
    }
    set searches [dict create {cell net} [dict create cell cell net net cases $indices capacitance $capacitance]]
    dict get [upset::searches $searches 1.2 [list threshold_round $thresholds]] {cell net}
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Strike into a 0 V source from the supply or out of it, with the current
# through the source written out
proc strike_deck {direction charge {capacitor ""}} {
    set lines [list "* strike source" "vvdd vdd 0 1.2"]
    if {$capacitor eq ""} {
        lappend lines "vsense n 0 0"
    } else {
        lappend lines "cnet n 0 $capacitor" "rleak n 0 1e12"
    }
    lappend lines [strike::element test n $direction [format %.12g [strike::amplitude $charge]] 100e-12 vdd]
    lappend lines ".tran 0.1e-12 1.1e-9 0 0.1e-12" .control "set wr_singlescale" "set numdgt=12" run
    if {$capacitor eq ""} {
        lappend lines "wrdata wave.dat i(vsense)"
    } else {
        lappend lines "wrdata wave.dat v(n)"
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# STRIKE SOURCE
test upset-1.1 {the peak factor is Q over the difference of the time constants} -body {
    format %.6g [strike::amplitude 1e-15]
} -result 2.22222e-05

test upset-1.2 {the source delivers its charge within 2 %, into the net} -constraints ngspice -body {
    set folder [file join $scratch charge_up]
    divider::prepare $folder [strike_deck up 2e-15]
    divider::run [list $folder] 1
    set wave [wave::read [file join $folder wave.dat] {current}]
    set delivered [wave::integral [dict get $wave time] [dict get $wave current] 0 1.1e-9]
    # the source's current into n returns to ground through vsense
    expr {abs($delivered - 2e-15) / 2e-15 < 0.02}
} -result 1

test upset-1.3 {the source pulls its charge out of a net pulled down} -constraints ngspice -body {
    set folder [file join $scratch charge_down]
    divider::prepare $folder [strike_deck down 2e-15]
    divider::run [list $folder] 1
    set wave [wave::read [file join $folder wave.dat] {current}]
    set delivered [wave::integral [dict get $wave time] [dict get $wave current] 0 1.1e-9]
    expr {abs($delivered + 2e-15) / 2e-15 < 0.02}
} -result 1

test upset-1.4 {a test charge on a floating 2 fF net gives its capacitance within 2 %} -constraints ngspice -body {
    set folder [file join $scratch capacitance]
    divider::prepare $folder [strike_deck up 0.1e-15 2e-15]
    divider::run [list $folder] 1
    set wave [wave::read [file join $folder wave.dat] {net}]
    set zero [dict create time {0 2e-9} net {0 0}]
    set step [upset::excursion [dict get $wave time] [dict get $wave net] $zero net 100e-12 1e-9]
    expr {abs(0.1e-15 / $step - 2e-15) / 2e-15 < 0.02}
} -result 1

test upset-1.5 {a net above half the supply is pulled down, at half it is pulled up} -body {
    list [strike::direction 0.61 1.2] [strike::direction 0.6 1.2] [strike::direction 0.59 1.2]
} -result {down up up}

test upset-1.6 {a direction other than up or down fails} -body {
    strike::element a n sideways 1 0 vdd
} -returnCodes error -match glob -result {direction must be up or down*}

test upset-1.7 {a negative or garbled charge fails} -body {
    list [catch {strike::amplitude -1e-15}] [catch {strike::amplitude 1fC}]
} -result {1 1}

# JUDGE
test upset-2.1 {an edge moved by 99 ps is no upset} -body {
    upset::difference {{1 1.0e-9} {-1 2.0e-9}} {{1 1.099e-9} {-1 2.0e-9}}
} -result {}

test upset-2.2 {an edge moved by 101 ps is an upset, either way} -body {
    list [upset::difference {{1 1.0e-9} {-1 2.0e-9}} {{1 1.101e-9} {-1 2.0e-9}}] \
        [upset::difference {{1 1.0e-9} {-1 2.0e-9}} {{1 1.0e-9} {-1 1.899e-9}}]
} -result {{the Q edge at 1.0000 ns moved by 101.0 ps} {the Q edge at 2.0000 ns moved by -101.0 ps}}

test upset-2.3 {an extra or a missing edge is an upset} -body {
    list [upset::difference {{1 1.0e-9}} {{1 1.0e-9} {-1 1.2e-9} {1 1.3e-9}}] \
        [upset::difference {{1 1.0e-9} {-1 2.0e-9}} {{1 1.0e-9}}]
} -result {{3 Q edges against 1 unstruck} {1 Q edges against 2 unstruck}}

test upset-2.4 {an edge that goes the other way is an upset} -body {
    upset::difference {{1 1.0e-9}} {{-1 1.0e-9}}
} -result {a Q edge at 1.0000 ns goes the other way}

test upset-2.5 {edges are taken after the strike and up to the window's end} -body {
    list [upset::edges {0 1 2 3 4 5 6} {0 1.2 0 1.2 0 1.2 0} 1.2 1.0 4.4] \
        [upset::edges {0 1 2 3 4 5 6} {0 1.2 0 1.2 0 1.2 0} 1.2 1.5 4.5]
} -result {{{-1 1.5} {1 2.5} {-1 3.5}} {{1 2.5} {-1 3.5} {1 4.5}}}

test upset-2.6 {the window runs 4 periods and on to the middle of a clock phase} -body {
    set ends {}
    foreach instant {0.25 0.75 0.0625 0.5} {
        set window [upset::timing [dict create period 1 instant $instant]]
        lappend ends [format %.4f [expr {([dict get $window end] - [dict get $window time]) * 1e9}]]
    }
    set ends
} -result {4.0000 4.0000 4.1875 4.2500}

test upset-2.7 {a garbled run fails the verdict} -body {
    upset::verdict [file join $cases garbled.dat] {time 0 end 1e-9 edges {}} x 1.2 0
} -returnCodes error -match glob -result {*is not a row of numbers*}

test upset-2.8 {a missing run fails the verdict} -body {
    upset::verdict [file join $scratch none.dat] {time 0 end 1e-9 edges {}} x 1.2 0
} -returnCodes error -match glob -result {*missing or unreadable*}

test upset-2.9 {a run that ends before the window fails the verdict} -body {
    write_file [file join $scratch short.dat] "0 0 0\n0.5e-9 1.2 0\n"
    upset::verdict [file join $scratch short.dat] {time 0 end 1e-9 edges {}} x 1.2 0
} -returnCodes error -match glob -result {*before the judged window ends}

test upset-2.10 {a strike that leaves its net where the unstruck run has it fails the verdict} -body {
    write_file [file join $scratch still.dat] "0 0 0.5\n0.5e-9 0 0.5\n1e-9 0 0.5\n1.5e-9 0 0.5\n"
    set reference [dict create time 0.2e-9 end 1.2e-9 edges {} \
        wave [dict create time {0 2e-9} x {0.5 0.5}]]
    upset::verdict [file join $scratch still.dat] $reference x 1.2 0
} -returnCodes error -match glob -result {*the strike moved net x by 0 V only}

# BISECTION
test upset-3.1 {the least over the cases is found, the second case lower} -body {
    set result [search_one {3e-15 2e-15}]
    list [dict get $result case] [expr {[dict get $result charge] >= 2e-15}] \
        [expr {[dict get $result charge] < 2.03e-15}] [expr {[dict get $result survived] < 2e-15}]
} -result {1 1 1 1}

test upset-3.2 {the least over the cases is found, the first case lower} -body {
    set result [search_one {2e-15 3e-15}]
    list [dict get $result case] [expr {[dict get $result charge] >= 2e-15}] \
        [expr {[dict get $result charge] < 2.03e-15}] [expr {[dict get $result survived] < 2e-15}]
} -result {0 1 1 1}

test upset-3.3 {eight steps leave about 1 % between survived and upset} -body {
    set result [search_one {2.5e-15}]
    expr {[dict get $result charge] / [dict get $result survived] < 1.011}
} -result 1

test upset-3.4 {a case that upsets at a charge its lead survived joins the lead} -body {
    set result [search_one {2.5e-15 2.45e-15 3e-15}]
    list [dict get $result case] [dict get $result lead] [expr {[dict get $result charge] >= 2.45e-15}]
} -result {1 {1 0} 1}

test upset-3.5 {the bracket widens up to reach a Qcrit far above C VDD} -body {
    set result [search_one {150e-15}]
    list [dict get $result bound] [expr {abs([dict get $result charge] / 150e-15 - 1) < 0.02}]
} -result {exact 1}

test upset-3.6 {a net just past 200 fC survives the range} -body {
    set result [search_one {201e-15 250e-15}]
    dict set result capacitance 2e-15
    list [dict get $result bound] [upset::line x1 x $result {{name a} {name b}} 1.2]
} -result {above {x1 x: survives 200 fC, C 2.000 fF}}

test upset-3.7 {a net just under 200 fC has a number} -body {
    dict get [search_one {199e-15}] bound
} -result exact

test upset-3.8 {a net that upsets at 0.1 fC fails the search} -body {
    search_one {0.05e-15}
} -returnCodes error -match glob -result {*upsets at 0.1 fC, the bottom of the range}

test upset-3.9 {the least net of a cell, with a net over the range left out} -body {
    list [upset::least {a {bound exact charge 3e-15} b {bound exact charge 2e-15} c {bound above charge 2e-13}}] \
        [upset::least {b {bound exact charge 2e-15} a {bound exact charge 3e-15}}] \
        [upset::least {c {bound above charge 2e-13}}]
} -result {b b {}}

test upset-3.10 {a round that leaves a strike out fails the search} -body {
    set searches [dict create {cell net} [dict create cell cell net net cases 0 capacitance 2e-15]]
    upset::searches $searches 1.2 [list apply {{asked} {return {}}}]
} -returnCodes error -match glob -result {the round gave no verdict*}

test upset-3.11 {a search over some of the cases names the cell's case} -body {
    set searches [dict create one [dict create cell cell net net cases {1 3} capacitance 2e-15] \
        two [dict create cell cell net net cases {0} capacitance 2e-15]]
    set results [upset::searches $searches 1.2 [list threshold_round {2e-15 3e-15 4e-15 2.5e-15}]]
    list [dict get $results one case] [dict get $results one lead] [dict get $results two case]
} -result {3 {3 1} 0}

test upset-3.12 {a case outside the lead is struck only at the charges that the lead survived last} -body {
    search_one {2.5e-15 2.45e-15 3e-15}
    list [dict get $struck 2] [expr {[dict get $struck 0] < 12}]
} -result {2 1}

# NETS
test upset-4.1 {every net but the supplies and the inputs is struck} -body {
    upset::nets [file join $cases cell.spice] sn_tspcdiv2_x1
} -result {x qb ny y q}

test upset-4.2 {a missing netlist fails} -body {
    upset::nets [file join $cases none.spice] sn_tspcdiv2_x1
} -returnCodes error -match glob -result {netlist * is missing}

test upset-4.3 {a netlist without the cell, or without its end, fails} -body {
    list [catch {upset::nets [file join $cases cell.spice] sn_presc23_x1}] \
        [catch {upset::nets [file join $cases open.spice] sn_tspcdiv2_x1} message] $message
} -result {1 1 {subcircuit sn_tspcdiv2_x1 in */open.spice has no .ends}} -match glob

test upset-4.4 {a line that is no element fails} -body {
    upset::nets [file join $cases garbled.spice] sn_tspcdiv2_x1
} -returnCodes error -match glob -result {*unexpected line*}

test upset-4.5 {the cases of a divider and of the prescaler} -body {
    list [llength [upset::cases sn_tspcdiv2_x1 {0.25 0.75}]] [llength [upset::cases sn_presc23_x1 {0.25 0.75}]] \
        [dict get [lindex [upset::cases sn_presc23_x1 {0.25 0.75}] end] name] \
        [dict get [lindex [upset::cases sn_tspcdiv2_x1 {0.0625}] 0] name]
} -result {4 10 {div3, state 00, 75 %} {Q at 1, 6.25 %}}

test upset-4.6 {ngspice that fails fails the round} -constraints ngspice -body {
    upset::simulate [dict create [file join $scratch broken] "* broken\nr1 a\n.end\n"] 1
} -returnCodes error -match glob -result {ngspice failed in*}

# NODES
set spacing_output {net x node px+x diffusion yes
net px node px+x diffusion yes
net y node ny+y diffusion yes
net qb node nq+qb diffusion yes
net q node q diffusion yes
node px+x px x
node ny+y ny y
node nq+qb nq qb
node q q
distance nq+qb ny+y 0.9800
distance nq+qb px+x 1.2280
distance nq+qb q 0.6800
distance ny+y px+x 0.6700
distance ny+y q 1.2341
distance px+x q 2.0144}

test upset-5.1 {sensitive nodes are those under twice the least, and their least distance} -body {
    set layout [nodes::parse $spacing_output {x px y qb q}]
    set result [nodes::spacing $layout {x {bound exact charge 1.9e-15} px {bound exact charge 2.0e-15}
        y {bound exact charge 3.0e-15} qb {bound exact charge 3.9e-15} q {bound exact charge 17e-15}}]
    list [dict get $result sensitive] [dict get $result distance] [dict get $result pair]
} -result {{px+x ny+y} 0.6700 {ny+y px+x}}

test upset-5.2 {the two least nodes count even when the second is far above the least} -body {
    set layout [nodes::parse $spacing_output {x px y qb q}]
    set result [nodes::spacing $layout {x {bound exact charge 1.9e-15} px {bound exact charge 2.0e-15}
        y {bound exact charge 30e-15} qb {bound exact charge 3.7e-15} q {bound above charge 2e-13}}]
    list [dict get $result sensitive] [dict get $result distance]
} -result {{px+x nq+qb} 1.2280}

test upset-5.3 {the same nodes with the least the other way round} -body {
    set layout [nodes::parse $spacing_output {x px y qb q}]
    set result [nodes::spacing $layout {x {bound exact charge 3.7e-15} px {bound exact charge 30e-15}
        y {bound exact charge 30e-15} qb {bound exact charge 1.9e-15} q {bound above charge 2e-13}}]
    list [dict get $result sensitive] [dict get $result distance]
} -result {{nq+qb px+x} 1.2280}

test upset-5.4 {a struck net that the reader did not give fails} -body {
    nodes::parse $spacing_output {x px y qb q nq}
} -returnCodes error -result {the spacing reader did not find struck net nq}

test upset-5.5 {a line that the parser does not know fails} -body {
    nodes::parse "$spacing_output\nwarning something" {x}
} -returnCodes error -match glob -result {spacing line 16 is not understood*}

test upset-5.6 {a garbled distance fails} -body {
    nodes::parse "net x node x diffusion yes\nnode x x\ndistance x y far" {x}
} -returnCodes error -match glob -result {spacing line 3 is not a distance line*}

test upset-5.7 {a reader that fails fails the nodes} -body {
    nodes::read [file join $scratch none.gds] [file join $root cdl sn_tspcdiv2_x1.cdl] sn_tspcdiv2_x1 {x}
} -returnCodes error -match glob -result {spacing reader failed on sn_tspcdiv2_x1*}

# BENCH
test upset-6.1 {the bench fails on a missing netlist} -body {
    set environment [list SIGNOFF_HEADER=[file join $scratch header.spice] SIGNOFF_CORNER=tt \
        SIGNOFF_NETLIST=[file join $scratch none.spice] SIGNOFF_DIR=$scratch SIGNOFF_VDD=1.2]
    list [catch {exec env {*}$environment tclsh [file join $root upset bench.tcl]} message] $message
} -result {1 {upset bench: netlist */none.spice is missing}} -match glob

test upset-6.2 {the sweep fails on a missing netlist} -body {
    set environment [list SIGNOFF_HEADER=[file join $scratch header.spice] SIGNOFF_CORNER=tt \
        SIGNOFF_NETLIST=[file join $scratch none.spice] SIGNOFF_DIR=$scratch SIGNOFF_VDD=1.2]
    list [catch {exec env {*}$environment tclsh [file join $root upset sweep.tcl]} message] $message
} -result {1 {sweep bench: netlist */none.spice is missing}} -match glob

# SWEEP
test upset-7.1 {the sweep reads Q's edges in its window} -body {
    write_file [file join $scratch sweep.dat] "0 0 0\n1e-9 1.2 0\n2e-9 0 0\n3e-9 1.2 0\n"
    lmap crossing [sweep::crossings [file join $scratch sweep.dat] 1.2 0.4e-9 2.5e-9] {
        list [format %.4g [lindex $crossing 0]] [lindex $crossing 1]
    }
} -result {{5e-10 rise} {1.5e-09 fall} {2.5e-09 rise}}

test upset-7.2 {the sweep's edges moved by 99 and by 101 ps} -body {
    list [sweep::same {{1e-9 rise} {2e-9 fall}} {{1.099e-9 rise} {2e-9 fall}} 100e-12] \
        [sweep::same {{1e-9 rise} {2e-9 fall}} {{1e-9 rise} {2.101e-9 fall}} 100e-12] \
        [sweep::same {{1e-9 rise}} {{1e-9 fall}} 100e-12] [sweep::same {{1e-9 rise}} {} 100e-12]
} -result {1 0 0 0}

test upset-7.3 {a garbled or missing sweep run fails} -body {
    list [catch {sweep::crossings [file join $cases garbled.dat] 1.2 0 1} message] $message \
        [catch {sweep::crossings [file join $scratch none.dat] 1.2 0 1}]
} -result {1 {*is not a row of numbers*} 1} -match glob

# REPORT
test upset-8.1 {the report fails without a run's results} -body {
    file mkdir [file join $scratch empty]
    list [catch {exec tclsh [file join $root upset report.tcl] [file join $scratch empty] \
        [file join $scratch upset.md]} message] $message
} -result {1 {upset report: no upset.dict under*}} -match glob

test upset-8.2 {the report fails on garbled results} -body {
    file mkdir [file join $scratch garbled upset tt]
    write_file [file join $scratch garbled upset tt upset.dict] "vdd 1.2 cells"
    list [catch {exec tclsh [file join $root upset report.tcl] [file join $scratch garbled] \
        [file join $scratch upset.md]} message] $message
} -result {1 {upset report: * is not a dict}} -match glob

cleanupTests
