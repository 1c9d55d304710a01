source [file join [file dirname [file normalize [info script]]] hold.tcl]

# The x2 carries its own 20 fF load, as in the divider bench.
set known {
    sn_tspcdiv2_x1 {figure x1_hold_ns load 10e-15}
    sn_tspcdiv2_x2 {figure x2_hold_ns load 20e-15}
}
set measured [expr {[llength $argv] ? $argv : [dict keys $known]}]
foreach cell $measured {
    if {![dict exists $known $cell]} {
        puts stderr "retention bench: no figure for cell $cell, expected one of [dict keys $known]"
        exit 1
    }
}

# The header sets models and temperature, so the deck gives no .temp.
set includes [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
set vdd $env(SIGNOFF_VDD)

# 3 corners at 125 C
set workers [divider::workers 3]

# CASES
set cases {}
foreach cell $measured {
    foreach phase $hold::phases {
        foreach state $hold::states {
            dict set cases "$cell, [hold::name $phase $state]" \
                [list $cell $phase $state [file join $cell ${phase}_q$state]]
        }
    }
}

# RUNS
# The stops asked in a round are simulated together, each in its own folder.
proc verdicts {asked} {
    global env cases includes known vdd workers runs
    set folders {}
    set schedules {}
    foreach pair $asked {
        lassign $pair case stop
        lassign [dict get $cases $case] cell phase state folder
        dict incr runs $case
        set folder [file join $env(SIGNOFF_DIR) $folder [format run%02d [dict get $runs $case]]]
        set schedule [hold::schedule $phase $state $stop]
        divider::prepare $folder [hold::deck $includes $cell $vdd $schedule {} [dict get $known $cell load]]
        lappend folders $folder
        lappend schedules $schedule
    }
    divider::run $folders $workers
    lmap folder $folders schedule $schedules {hold::judge $folder $vdd $schedule}
}

set runs {}
set steps [search::steps $hold::shortest $hold::window $hold::resolution]
puts [format "stops from %.4g to %.4g ns, %d steps of log bisection to within %.4g %%" \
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
