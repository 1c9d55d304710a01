source [file join [file dirname [file normalize [info script]]] study.tcl]
source [file join [file dirname [file normalize [info script]]] header.tcl]

# Qcrit of the x1's least net in the case that set it, with each largest
# step, by a finer bisection on a fixed bracket about the study's figure, so
# that the step's effect shows below the study's 1 % resolution. Each step
# runs as its own tclsh, and the summary goes to upset/step.csv.
set cell sn_tspcdiv2_x1
set net x
set case_index 0
set steps {1 2 5 10}
set low 1.2e-15
set high 2.0e-15
set count 14

set root $divider::root
set folder [file join $root build review upset_step]
set netlist [file join $root build extracted $cell.spice]
if {![file isfile $netlist]} {
    puts stderr "$netlist is missing; run make first"
    exit 1
}

# ONE STEP
proc measure {step} {
    global cell net case_index low high count folder netlist
    set upset::step [expr {$step * 1e-12}]
    set directory [file join $folder ${step}ps]
    file delete -force $directory
    set header [file join $directory header.spice]
    set vdd [header::write $header tt]
    set includes [list ".include $header" ".include $netlist"]
    set case [lindex [upset::cases $cell] $case_index]
    set cells [dict create $cell [dict create nets [list $net] cases [list $case]]]
    set references [upset::references $directory $includes $vdd $cells 1]
    set test [list apply {{directory includes vdd cells references cell net charge} {
        set strike [list $cell $net 0 $charge]
        set verdicts [upset::round $directory $includes $vdd $cells $references [list $strike] 1]
        expr {![dict get $verdicts $strike upset]}
    }} $directory $includes $vdd $cells $references $cell $net]
    set start [clock milliseconds]
    set result [search::bisect $low $high $count $test]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    format "%s,%.5f,%.5f,%.1f" $step [expr {[dict get $result low] * 1e15}] \
        [expr {[dict get $result high] * 1e15}] $seconds
}

if {[llength $argv] == 1} {
    puts [measure [lindex $argv 0]]
    exit 0
}

# ALL STEPS
set channels {}
foreach step $steps {
    lappend channels [open |[list tclsh [info script] $step 2>@ stderr] r]
}
set lines [list "# written by upset/step.tcl: $cell net $net, case \"[dict get [lindex [upset::cases $cell] $case_index] name]\", $count steps from $low to $high C at tt" \
    "step_ps,survived_fc,upset_fc,seconds"]
foreach channel $channels {
    lappend lines [string trim [read $channel]]
    close $channel
}
set channel [open [file join $root upset step.csv] w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
