source [file join [file dirname [file dirname [file normalize [info script]]]] divider.tcl]

set cell sn_tspcdiv2_x1
set cdl [file join $divider::root cdl $cell.cdl]
set folder [file join $divider::root build review fast_corner]
set includes [list ".lib cornerMOSlv.lib mos_ff" [divider::subcircuit $cdl $cell]]
set vdd 1.32
set load 10e-15

# RUNS
set runs {}
foreach edge {40e-12 100e-12 150e-12} {
    foreach frequency {20e6 50e6 100e6 200e6 1e9} {
        set name [format "edge_%gps_%gMHz" [expr {$edge * 1e12}] [expr {$frequency / 1e6}]]
        divider::prepare [file join $folder $name] [divider::deck $includes $cell $vdd $frequency $edge $load 125]
        lappend runs [list $name $edge $frequency]
    }
}
divider::run [lmap run $runs {file join $folder [lindex $run 0]}]

# VERDICTS
puts "ff, 1.32 V, 125 C, schematic sn_tspcdiv2_x1, 10 fF on Q"
foreach run $runs {
    lassign $run name edge frequency
    divider::check [file join $folder $name]
    set result [divider::judge [file join $folder $name] $vdd $frequency]
    puts [format "%3.0f ps edges %6.0f MHz  %2d edges  %s" [expr {$edge * 1e12}] \
        [expr {$frequency / 1e6}] [dict get $result edges] \
        [expr {[dict get $result pass] ? "pass" : "fail, [dict get $result reason]"}]]
}
