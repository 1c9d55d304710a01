source [file join [file dirname [file normalize [info script]]] divider.tcl]

set cell sn_tspcdiv2_x1
set edge 150e-12
set load 10e-15

# The header sets models and temperature, so the deck gives no .temp.
set includes [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
set vdd $env(SIGNOFF_VDD)

# RUNS
set frequencies {20e6 200e6 1e9 2e9}
set names {}
set folders {}
foreach frequency $frequencies {
    if {$frequency >= 1e9} {
        set name [format "%g GHz" [expr {$frequency / 1e9}]]
    } else {
        set name [format "%g MHz" [expr {$frequency / 1e6}]]
    }
    set folder [file join $env(SIGNOFF_DIR) [string map {" " _} $name]]
    lappend names $name
    divider::prepare $folder [divider::deck $includes $cell $vdd $frequency $edge $load]
    lappend folders $folder
}
# 3 corners at 2 temperatures
divider::run $folders [divider::workers 6]

# VERDICTS
# Signoff reads every "name = number" line, so the verdicts are printed without one.
set failures 0
foreach frequency $frequencies name $names folder $folders {
    divider::check $folder
    set result [divider::judge $folder $vdd $frequency]
    if {[dict get $result pass]} {
        puts [format "%s passes with %d edges, worst high %.3f and worst low %.3f of VDD" \
            $name [dict get $result edges] [dict get $result worst_high] [dict get $result worst_low]]
    } else {
        puts "$name fails: [dict get $result reason]"
        incr failures
    }
}
puts "x1_slow_failures = $failures"
