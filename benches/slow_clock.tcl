source [file join [file dirname [file normalize [info script]]] prescaler.tcl]

set edge 150e-12
set frequencies {20e6 200e6 1e9 2e9}

proc fail {message} {
    divider::stop "slow clock" $message
}

set inputs [divider::inputs "slow clock"]
set vdd [dict get $inputs vdd]
set includes [dict get $inputs includes]

# CELLS
# Figure, cell, load and mode of each run; the x2 is judged at its own 20 fF.
set cells {
    x1 sn_tspcdiv2_x1 10e-15 ""
    x2 sn_tspcdiv2_x2 20e-15 ""
    gr sn_tspcdiv2_gr 10e-15 ""
    presc sn_presc23_x1 10e-15 div2
    presc sn_presc23_x1 10e-15 div3
}

# RUNS
set runs {}
if {[catch {
    foreach {figure cell load mode} $cells {
        foreach frequency $frequencies {
            set name [join [list $cell {*}$mode at [divider::label $frequency]]]
            set folder [file join [dict get $inputs directory] [string map {" " _} $name]]
            if {$mode eq ""} {
                set deck [divider::deck $includes $cell $vdd $frequency $edge $load]
            } else {
                set deck [prescaler::deck $includes $mode $vdd $frequency $edge $load]
            }
            divider::prepare $folder $deck
            lappend runs [dict create figure $figure name $name mode $mode frequency $frequency folder $folder]
        }
    }
    # 3 corners at 2 temperatures
    divider::run [lmap run $runs {dict get $run folder}] [divider::workers 6]
} message]} {
    fail $message
}

# VERDICTS
# Signoff reads every "name = number" line, so the verdicts are printed without one.
set failures [dict create x1 0 x2 0 presc 0 gr 0]
foreach run $runs {
    set folder [dict get $run folder]
    set frequency [dict get $run frequency]
    if {[catch {
        divider::check $folder
        if {[dict get $run mode] eq ""} {
            set result [divider::judge $folder $vdd $frequency]
        } else {
            set result [prescaler::judge $folder [dict get $run mode] $vdd $frequency]
        }
    } message]} {
        fail $message
    }
    set name [dict get $run name]
    if {[dict get $result pass]} {
        puts [format "%s passes with %d edges, worst high %.3f and worst low %.3f of VDD" \
            $name [dict get $result edges] [dict get $result worst_high] [dict get $result worst_low]]
    } else {
        puts "$name fails: [dict get $result reason]"
        dict incr failures [dict get $run figure]
    }
}
dict for {figure count} $failures {
    puts "${figure}_slow_failures = $count"
}
