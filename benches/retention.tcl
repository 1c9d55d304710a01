source [file join [file dirname [file normalize [info script]]] hold.tcl]

set cell sn_tspcdiv2_x1
set figure x1_hold_ns

# The header sets models and temperature, so the deck gives no .temp.
set includes [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
set vdd $env(SIGNOFF_VDD)

# 3 corners at 125 C
set workers [divider::workers 3]

# CASES
set cases {}
foreach phase $hold::phases {
    foreach state $hold::states {
        dict set cases [hold::name $phase $state] [list $phase $state ${phase}_q$state]
    }
}

# RUNS
# The stops asked in a round are simulated together, each in its own folder.
proc verdicts {asked} {
    global env cases includes cell vdd workers runs
    set folders {}
    set schedules {}
    foreach pair $asked {
        lassign $pair case stop
        lassign [dict get $cases $case] phase state folder
        dict incr runs $case
        set folder [file join $env(SIGNOFF_DIR) $folder [format run%02d [dict get $runs $case]]]
        set schedule [hold::schedule $phase $state $stop]
        divider::prepare $folder [hold::deck $includes $cell $vdd $schedule]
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
foreach line [hold::lines $results $figure] {
    puts $line
}
