source [file join [file dirname [file normalize [info script]]] hold.tcl]
source [file join [file dirname [file normalize [info script]]] prescaler.tcl]

# The x2 carries its own 20 fF load, as in the divider bench.
set known [dict create \
    sn_tspcdiv2_x1 {figure x1_hold_ns load 10e-15} \
    sn_tspcdiv2_x2 {figure x2_hold_ns load 20e-15} \
    sn_tspcdiv2_gr {figure gr_hold_ns load 10e-15} \
    $prescaler::cell {figure presc_hold_ns load 10e-15}]

# The header sets models and temperature, so the deck gives no .temp.
set includes [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)

# The gr and the prescaler are measured by default while the netlist holds
# them. A missing netlist is left to ngspice, which fails on it.
set text ""
if {[file isfile $netlist]} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
}
set measured [expr {[llength $argv] ? $argv : {sn_tspcdiv2_x1 sn_tspcdiv2_x2}}]
foreach cell [list sn_tspcdiv2_gr $prescaler::cell] {
    if {![llength $argv] && [regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $text]} {
        lappend measured $cell
    }
}
foreach cell $measured {
    if {![dict exists $known $cell]} {
        puts stderr "retention bench: no figure for cell $cell, expected one of [dict keys $known]"
        exit 1
    }
}

# 3 corners at 125 C
set workers [divider::workers 3]

# CASES
# Each case holds the settings of its runs. A divider slows one cycle with
# each phase first and Q at each level. The prescaler does so in every state
# of both modes: from 00 the states run 10, 01, 00 by 3 and 10, 01 by 2, so
# the rising edges below reach each state after the settling cycles, and Q
# (Q2) follows the state after the next rising edge.
set successors {div2 {10 01 01 10} div3 {00 10 10 01 01 00}}
set cases {}
foreach cell $measured {
    set load [dict get $known $cell load]
    if {$cell ne $prescaler::cell} {
        foreach first $hold::phases {
            foreach state $hold::states {
                dict set cases "$cell, [hold::name $first $state]" [dict create cell $cell load $load \
                    first $first state $state folder [file join $cell ${first}_first_q$state] \
                    rises "" count "" expected "" mc "" start "" levels ""]
            }
        }
        continue
    }
    foreach {mode state rises} {div2 10 5 div2 01 4 div3 10 4 div3 01 5 div3 00 6} {
        set mc [expr {[prescaler::mode $mode mc] ? $vdd : 0}]
        set next [dict get $successors $mode $state]
        set levels [list [string index $state 1] [string index $next 1]]
        foreach first $hold::phases {
            set second [expr {$first eq "high" ? "low" : "high"}]
            dict set cases "$cell, $mode, CLK held $first then $second from state $state" [dict create \
                cell $cell load $load first $first state [string index $state 1] \
                folder [file join $cell ${mode}_${first}_first_$state] rises $rises \
                count [prescaler::mode $mode count] expected [prescaler::mode $mode edges] \
                mc $mc start $prescaler::start levels $levels]
        }
    }
}

# RUNS
# The holds asked in a round are simulated together, each in its own folder.
proc verdicts {asked} {
    global env cases includes vdd workers runs
    set folders {}
    set schedules {}
    foreach pair $asked {
        lassign $pair name hold
        set case [dict get $cases $name]
        dict incr runs $name
        set folder [file join $env(SIGNOFF_DIR) [dict get $case folder] [format run%02d [dict get $runs $name]]]
        set schedule [hold::slowed [dict get $case first] [dict get $case state] $hold \
            [dict get $case rises] [dict get $case count] [dict get $case levels]]
        divider::prepare $folder [hold::deck $includes [dict get $case cell] $vdd $schedule {} \
            [dict get $case load] [dict get $case mc] [dict get $case start]]
        lappend folders $folder
        lappend schedules $schedule
    }
    divider::run $folders $workers
    lmap pair $asked folder $folders schedule $schedules {
        hold::judge $folder $vdd $schedule [dict get $cases [lindex $pair 0] expected]
    }
}

set runs {}
set steps [search::steps $hold::shortest $hold::window $hold::resolution]
puts [format "phases held from %.4g to %.4g ns each, %d steps of log bisection to within %.4g %%" \
    [expr {$hold::shortest * 1e9}] [expr {$hold::window * 1e9}] $steps \
    [expr {($hold::resolution - 1) * 100}]]
set results [hold::search [dict keys $cases] $hold::shortest $hold::window $steps ::verdicts]

# VERDICT
foreach cell $measured {
    set own [dict filter $results key "$cell, *"]
    foreach line [hold::lines $own [dict get $known $cell figure]] {
        puts $line
    }
}
