source [file join [file dirname [file normalize [info script]]] divider.tcl]
source [file join [file dirname [file normalize [info script]]] sequence.tcl]

namespace eval prescaler {
    variable cell sn_presc23_x1

    # power-up state 00, as in signoff/dividers.toml
    variable start {QB1 vdd Y1 vdd X1 0 QB2 0 Y2 vdd X2 0}

    # judged input cycles and Q edges of each mode, whole output periods
    variable modes {div2 {mc 0 count 16 edges 16} div3 {mc 1 count 18 edges 12}}

    # Output periods in input cycles of the mode-change runs. The mode
    # changes on consecutive periods, both ways, as a swallow counter asks.
    variable periods {3 3 2 2 3 2 3 3 2 2 2 3}
}

proc prescaler::mode {name key} {
    variable modes
    if {![dict exists $modes $name]} {
        return -code error "unknown mode \"$name\", expected div2 or div3"
    }
    dict get $modes $name $key
}

# DECK
# MC is held at its level for the whole run, so the cell settles into the
# mode's own cycle during the settling cycles.
proc prescaler::deck {includes mode vdd frequency edge load {temp ""} args} {
    variable cell
    variable start
    set level [expr {[mode $mode mc] ? $vdd : 0}]
    divider::deck $includes $cell $vdd $frequency $edge $load $temp \
        -start $start -mc $level -count [mode $mode count] {*}$args
}

# VERDICT
proc prescaler::judge {folder mode vdd frequency} {
    passrule::judge [file join $folder wave.dat] $vdd [expr {1.0 / $frequency}] \
        $divider::settle [mode $mode count] [mode $mode edges]
}

# MODE CHANGES
# MC for a sequence of output periods of 2 or 3 input cycles. From the
# power-up state 00, Q first rises on rising edge 2 and falls on the next
# one, which samples MC for the period that began with that rise. MC starts
# to move at the middle of the falling edge before each rise of Q, so it is
# set up for nearly one and a half periods before the edge that samples it
# and held for nearly half a period after the edge before. Its ramps start
# off the clock's corners, because coincident breakpoints made ngspice take
# steps shorter than wrdata prints. The result holds the pwl source of MC and the input cycles
# that the window needs, up to the fall of Q after its last rise.
proc prescaler::pattern {modes vdd period edge} {
    if {![llength $modes]} {
        return -code error "a pattern needs at least one period"
    }
    foreach cycles $modes {
        if {$cycles ni {2 3}} {
            return -code error "a period must be 2 or 3 input cycles, got \"$cycles\""
        }
    }
    set ramp [expr {$edge / 0.6}]
    set level [expr {[lindex $modes 0] == 3 ? $vdd : 0}]
    set points [list 0 $level]
    set rise 2
    foreach cycles $modes {
        set next [expr {$cycles == 3 ? $vdd : 0}]
        if {$next != $level} {
            set time [expr {($rise - 1) * $period}]
            lappend points $time $level [expr {$time + $ramp}] $next
            set level $next
        }
        incr rise $cycles
    }
    set mc "pwl([join [lmap value $points {format %.12g $value}]])"
    dict create mc $mc cycles [expr {$rise + 2}]
}

# Deck in which MC asks for the output periods in periods, with the window
# up to the fall of Q after its last rise
proc prescaler::change_deck {includes periods vdd frequency edge load} {
    variable cell
    variable start
    set pattern [pattern $periods $vdd [expr {1.0 / $frequency}] $edge]
    set count [expr {[dict get $pattern cycles] - $divider::settle}]
    divider::deck $includes $cell $vdd $frequency $edge $load "" \
        -start $start -mc [dict get $pattern mc] -count $count
}

proc prescaler::change_judge {folder periods vdd frequency} {
    sequence::judge [file join $folder wave.dat] $vdd [expr {1.0 / $frequency}] $periods
}
