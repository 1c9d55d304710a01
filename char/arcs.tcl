namespace eval arcs {
    # GRID
    variable slews {10e-12 20e-12 40e-12 70e-12 110e-12 150e-12}
    variable loads {1e-15 5e-15 10e-15 20e-15 40e-15 60e-15}

    # cells with a load grid of their own
    variable cell_loads {sn_tspcdiv2_x2 {1e-15 5e-15 20e-15 40e-15 80e-15 120e-15}}

    # Each CLK phase lasts half, so Q and every inner net settle before the
    # next edge, as in signoff's own runs. Three rising edges toggle Q up,
    # down and up again.
    variable half 2e-9
    variable cycles 3

    # Energy and charge are summed over this much of a phase from the start of its edge.
    variable window 1.9e-9
}

# Load grid of a cell
proc arcs::grid {cell} {
    variable loads
    variable cell_loads
    if {[dict exists $cell_loads $cell]} {
        return [dict get $cell_loads $cell]
    }
    return $loads
}

# DECK
proc arcs::deck {models netlist cell vdd start slew load {mc ""}} {
    variable half
    variable cycles
    set times {}
    for {set k 1} {$k <= 2 * $cycles} {incr k} {
        lappend times [expr {$k * $half}]
    }
    set clock [decks::clock $vdd [decks::ramp $slew] $times]
    set title [format "%s CLK to Q, slew %g ps, load %g fF" $cell [expr {$slew * 1e12}] [expr {$load * 1e15}]]
    decks::transient $title $models $netlist $cell $vdd $clock $load $start [expr {(2 * $cycles + 1) * $half}] \
        {} "" $mc
}

# MEASURE
# Figures of one run, SI units. The first rising edge leaves the power-up
# state, so delays and slews come from the second (Q falls) and the third
# (Q rises), and first_rise keeps the first for comparison.
proc arcs::measure {folder vdd slew load} {
    variable half
    variable cycles
    variable window
    set path [file join $folder wave.dat]

    set sequence [passrule::judge $path $vdd [expr {2 * $half}] 0 $cycles $cycles]
    set result [dict create sequence $sequence]
    if {![dict get $sequence pass]} {
        return $result
    }

    set data [wave::read $path {clk q iclk ivdd}]
    set times [dict get $data time]
    set ramp [decks::ramp $slew]

    # DELAYS AND SLEWS
    set first [wave::edge $data clk q $vdd rise rise [expr {0.5 * $half}]]
    set fall [wave::edge $data clk q $vdd rise fall [expr {2.5 * $half}]]
    set rise [wave::edge $data clk q $vdd rise rise [expr {4.5 * $half}]]
    dict set result first_rise [dict get $first delay]
    dict set result cell_rise [dict get $rise delay]
    dict set result rise_transition [dict get $rise transition]
    dict set result cell_fall [dict get $fall delay]
    dict set result fall_transition [dict get $fall transition]

    # ENERGY AND CHARGE
    # Supply energy of a phase beyond the current it settles to, less the
    # load's CV2 when Q rises
    set supply [lmap current [dict get $data ivdd] {expr {-$vdd * $current}}]
    set clock [lmap current [dict get $data iclk] {expr {-$current}}]
    foreach name {fall_power fall_edge_low rise_power fall_edge_high} time {3 4 5 6} {
        set from [expr {$time * $half - 0.5 * $ramp}]
        set to [expr {$from + $window}]
        set energy [wave::integral $times $supply $from $to]
        set settled [wave::at $times $supply $to]
        set energy [expr {$energy - $settled * $window}]
        if {$name eq "rise_power"} {
            set energy [expr {$energy - $load * $vdd * $vdd}]
        }
        dict set result $name $energy

        set charge [expr {[wave::integral $times $clock $from $to] / $vdd}]
        dict set result charge_$name [expr {$time % 2 ? $charge : -$charge}]
    }
    dict set result clock_fall_power [expr {0.5 * ([dict get $result fall_edge_low] + [dict get $result fall_edge_high])}]
    return $result
}

# A point whose Q sequence is wrong stops the characterisation.
proc arcs::accept {where measured} {
    if {![dict exists $measured sequence pass]} {
        return -code error "$where: no Q sequence verdict"
    }
    if {![dict get $measured sequence pass]} {
        return -code error "$where: Q sequence wrong, [dict get $measured sequence reason]"
    }
    return $measured
}
