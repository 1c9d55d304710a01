source [file join [file dirname [file dirname [file normalize [info script]]]] divider.tcl]
source [file join [file dirname [file normalize [info script]]] fast_hot.tcl]

# The slow-clock row's case at ff and 125 C (20 MHz, 150 ps CLK edges, 10 fF
# on Q) on the extracted x1, as built and with the CLK to QB wiring
# capacitance of its Metal1 strap taken out of the netlist, which is what
# the strap adds.
set cell sn_tspcdiv2_x1
set netlist [file join $divider::root build extracted $cell.spice]
set folder [file join $divider::root build review strap]
set vdd 1.32
set edge 150e-12
set load 10e-15
set frequencies {20e6 50e6}

set header [fast_hot_folder $folder $netlist $vdd]

# NETLIST WITHOUT THE STRAP
set channel [open $netlist r]
set text [read $channel]
close $channel
set kept {}
set removed {}
foreach line [split $text \n] {
    set fields [regexp -all -inline {\S+} $line]
    if {[string match -nocase c* [lindex $fields 0]] &&
            [lsort [string tolower [lrange $fields 1 2]]] eq {clk qb}} {
        lappend removed $line
        continue
    }
    lappend kept $line
}
if {[llength $removed] != 1} {
    puts stderr "expected one CLK to QB capacitor in $netlist, found [llength $removed]"
    exit 1
}
set stripped [file join $folder stripped.spice]
set channel [open $stripped w]
puts -nonewline $channel [join $kept \n]
close $channel

# RUNS
set runs {}
foreach {name path} [list built $netlist stripped $stripped] {
    foreach frequency $frequencies {
        set run [file join $folder ${name}_[expr {int($frequency / 1e6)}]MHz]
        divider::prepare $run [divider::deck [list ".include $header" ".include $path"] $cell $vdd \
            $frequency $edge $load]
        lappend runs [list $name $frequency $run]
    }
}
divider::run [lmap run $runs {lindex $run 2}]

# VERDICTS
puts "ff, 1.32 V, 125 C, extracted $cell, [format %g [expr {$edge * 1e12}]] ps CLK edges, 10 fF on Q"
puts "taken out: [lindex $removed 0]"
foreach run $runs {
    lassign $run name frequency path
    divider::check $path
    set result [divider::judge $path $vdd $frequency]
    puts [format "%-8s %4.0f MHz  %s, worst high %.3f and worst low %.3f of VDD" $name [expr {$frequency / 1e6}] \
        [expr {[dict get $result pass] ? "pass" : "fail ([dict get $result reason])"}] \
        [dict get $result worst_high] [dict get $result worst_low]]
}
