source [file join [file dirname [file normalize [info script]]] divider.tcl]

namespace eval prescaler {
    variable cell sn_presc23_x1

    # power-up state 00, as in signoff/dividers.toml
    variable start {QB1 vdd Y1 vdd X1 0 QB2 0 Y2 vdd X2 0}

    # judged input cycles and Q edges of each mode, whole output periods
    variable modes {div2 {mc 0 count 16 edges 16} div3 {mc 1 count 18 edges 12}}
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
