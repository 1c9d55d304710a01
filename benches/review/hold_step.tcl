source [file join [file dirname [file dirname [file normalize [info script]]]] hold.tcl]
source [file join [file dirname [file normalize [info script]]] fast_hot.tcl]

set cell sn_tspcdiv2_x1
set root $divider::root
set folder [file join $root build review hold_step]
set netlist [file join $root build extracted $cell.spice]
set vdd 1.32

# largest steps of the held phases in ps, the bracket about the bench's
# hold, and the held time at which Q's level is compared
set steps {50 20 10 5 2 1}
set low 100e-9
set high 200e-9
set resolution 1.005
set probe 130e-9

# HEADER
set header [fast_hot_folder $folder $netlist $vdd]
set includes [list ".include $header" ".include $netlist"]

# RUNS
# The bench's least case at ff and 125 C, CLK held high then low with Q at
# 1, with each largest step. hold::deck reads hold::coarse, so it is set
# before each deck is written.
proc prepare {step hold name} {
    global folder includes cell vdd
    set run [file join $folder ${step}ps $name]
    set schedule [hold::slowed high 1 $hold]
    set hold::coarse [expr {$step * 1e-12}]
    divider::prepare $run [hold::deck $includes $cell $vdd $schedule]
    list $run $schedule
}

proc verdicts {asked} {
    global vdd runs
    set prepared {}
    foreach pair $asked {
        lassign $pair step hold
        dict incr runs $step
        lappend prepared [prepare $step $hold [format run%02d [dict get $runs $step]]]
    }
    divider::run [lmap entry $prepared {lindex $entry 0}] [llength $prepared]
    lmap entry $prepared {
        lassign $entry run schedule
        hold::judge $run $vdd $schedule
    }
}

set runs {}
set results [hold::search $steps $low $high [search::steps $low $high $resolution] ::verdicts]

# LEVEL AT ONE HOLD
set prepared [lmap step $steps {prepare $step $probe probe}]
divider::run [lmap entry $prepared {lindex $entry 0}] [llength $prepared]

# TABLE
puts [format "Least case of the retention bench, %s, ff, %.2f V, 125 C, CLK held high then low with Q at 1\n" $cell $vdd]
puts [format "| largest step | holds | fails at | Q at the restart after %.4g ns |" [expr {$probe * 1e9}]]
puts "|---|---|---|---|"
foreach step $steps entry $prepared {
    lassign $entry run schedule
    divider::check $run
    set rows [wave::rows [file join $run wave.dat] 3]
    set level [expr {[wave::at [wave::column $rows 0] [wave::column $rows 2] [dict get $schedule restart]] / $vdd}]
    set result [dict get $results $step]
    if {[dict get $result bound] ne "exact"} {
        puts stderr "the case held at the $step ps step for the whole bracket up to [expr {$high * 1e9}] ns"
        exit 1
    }
    puts [format "| %s ps | %.4g ns | %.4g ns | %.4f of VDD |" $step [expr {[dict get $result low] * 1e9}] \
        [expr {[dict get $result high] * 1e9}] $level]
}
