source [file join [file dirname [file dirname [file normalize [info script]]]] hold.tcl]
source [file join [file dirname [file normalize [info script]]] fast_hot.tcl]

set cell sn_tspcdiv2_x1
set root $divider::root
set folder [file join $root build review hold_check]
set netlist [file join $root build extracted $cell.spice]
set vdd 1.32
set edge 40e-12
set load 10e-15

# half periods of the clocked search, and the largest ratio to the hold
set shortest 25e-9
set longest 1e-6
set resolution 1.01
set agreement 1.5

# HEADER
set header [fast_hot_folder $folder $netlist $vdd]
set includes [list ".include $header" ".include $netlist"]

# BENCH
set bench [file join $folder bench]
file mkdir $bench
array set env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $bench \
    SIGNOFF_CORNER ff SIGNOFF_PROCESS ff SIGNOFF_VDD $vdd SIGNOFF_TEMP 125 SIGNOFF_SEED 1]
set output [exec tclsh [file join $root benches retention.tcl] $cell 2>@ stderr]
puts $output
if {![regexp -line {^x1_hold_ns = (\S+)$} $output -> hold]} {
    puts stderr "the bench printed no x1_hold_ns"
    exit 1
}
if {[regexp -line {lower bound} $output]} {
    puts stderr "the bench held for its whole window at ff and 125 C, so there is nothing to compare"
    exit 1
}
set hold [expr {$hold * 1e-9}]

# CLOCKED SEARCH
# Log bisection of the half period, which is one of the frequency. Short
# half periods pass.
proc divides {half} {
    global folder includes cell vdd edge load runs
    set frequency [expr {0.5 / $half}]
    set run [file join $folder clocked [format run%02d [incr runs]]]
    divider::prepare $run [divider::deck $includes $cell $vdd $frequency $edge $load]
    divider::run [list $run] 1
    divider::check $run
    set result [divider::judge $run $vdd $frequency]
    puts [format "%.4g MHz, half period %.4g ns: %s" [expr {$frequency / 1e6}] [expr {$half * 1e9}] \
        [expr {[dict get $result pass] ? "divides" : "fails, [dict get $result reason]"}]]
    dict get $result pass
}

set runs 0
set steps [search::steps $shortest $longest $resolution]
set result [search::bisect $shortest $longest $steps divides]
if {[dict get $result bound] eq "lower"} {
    puts stderr [format "the cell still divides with a %.4g ns half period, so there is nothing to compare" \
        [expr {$longest * 1e9}]]
    exit 1
}
set half [dict get $result value]

# COMPARISON
set ratio [expr {max($half, $hold) / min($half, $hold)}]
puts [format "slowest clock that divides: %.4g MHz, half period %.4g ns (fails at %.4g ns)" \
    [expr {0.5 / $half / 1e6}] [expr {$half * 1e9}] [expr {[dict get $result high] * 1e9}]]
puts [format "hold from the bench: %.4g ns" [expr {$hold * 1e9}]]
puts [format "ratio %.3f, limit %.3g" $ratio $agreement]
if {$ratio > $agreement} {
    puts "the hold and the clocked run disagree"
    exit 1
}
puts "the hold and the clocked run agree"
