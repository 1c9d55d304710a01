source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval energy {}

# Energy per cycle drawn from a supply at vdd, from a wrdata file of time and
# the current that the supply delivers, by the trapezoidal rule over exactly
# settle to settle + count periods
proc energy::per_cycle {path vdd period settle count {column 1}} {
    # ARGUMENTS
    foreach name {vdd period} {
        set $name [wave::positive $name [set $name]]
    }
    set settle [wave::not_negative settle $settle]
    wave::whole count $count
    wave::column_number $column

    # READ
    set rows [wave::rows $path [expr {$column + 1}] 2]
    set times [wave::column $rows 0]
    set currents [wave::column $rows $column]

    # WINDOW
    lassign [wave::window $path $times $settle $period $count] start stop
    set start [expr {max($start, [lindex $times 0])}]
    set stop [expr {min($stop, [lindex $times end])}]

    # INTEGRAL
    # Segments cut by the window ends are interpolated linearly, which is what
    # the trapezoidal rule assumes inside them.
    set charge 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set time0 [lindex $times $i-1]
        set time1 [lindex $times $i]
        if {$time1 <= $start || $time0 >= $stop} {
            continue
        }
        set current0 [lindex $currents $i-1]
        set slope [expr {([lindex $currents $i] - $current0) / ($time1 - $time0)}]
        set left [expr {max($time0, $start)}]
        set right [expr {min($time1, $stop)}]
        set at_left [expr {$current0 + $slope * ($left - $time0)}]
        set at_right [expr {$current0 + $slope * ($right - $time0)}]
        set charge [expr {$charge + ($right - $left) * ($at_left + $at_right) / 2}]
    }
    expr {$charge * $vdd / $count}
}
