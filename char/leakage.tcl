namespace eval leakage {
    variable slew 40e-12
    variable load 1e-15
    variable half 2e-9

    # CLK level, Q and the Liberty condition of each state, in the order a
    # clock from power-up visits them
    variable states {
        {0 0 "!CLK&!Q"}
        {1 1 "CLK&Q"}
        {0 1 "!CLK&Q"}
        {1 0 "CLK&!Q"}
    }
}

# TRANSIENT
# Three edges from power-up; each state is sampled shortly before the next edge.
proc leakage::transient {models netlist cell vdd start nets} {
    variable slew
    variable load
    variable half
    set clock [decks::clock $vdd [decks::ramp $slew] [list $half [expr {2 * $half}] [expr {3 * $half}]]]
    decks::transient "$cell states for leakage" $models $netlist $cell $vdd $clock $load $start \
        [expr {4 * $half}] $nets
}

# Net voltages of each state, checked against its Q
proc leakage::states {folder vdd nets} {
    variable states
    variable half
    variable slew
    set data [wave::read [file join $folder wave.dat] [list clk q iclk ivdd {*}$nets]]
    set times [dict get $data time]

    set result {}
    set index 0
    foreach state $states {
        lassign $state clock q when
        set time [expr {($index + 1) * $half - [decks::ramp $slew]}]
        set voltages [dict create q [wave::at $times [dict get $data q] $time]]
        if {([dict get $voltages q] > 0.5 * $vdd) != $q} {
            return -code error [format "Q is %.3f V at %.3f ns, where state %s should hold" \
                [dict get $voltages q] [expr {$time * 1e9}] $when]
        }
        foreach net $nets {
            dict set voltages $net [wave::at $times [dict get $data $net] $time]
        }
        lappend result [list [expr {$clock ? $vdd : 0}] $voltages]
        incr index
    }
    return $result
}

# OPERATING POINT
proc leakage::deck {models netlist cell vdd states} {
    decks::leakage "$cell leakage by state" $models $netlist $cell $vdd $states
}

# Power of each state from every source, and whether the operating point
# kept its Q; a dynamic state can decay to another.
proc leakage::measure {log vdd} {
    variable states
    set names {}
    for {set index 0} {$index < [llength $states]} {incr index} {
        lappend names power$index q$index
    }
    set values [decks::prints $log $names]

    set result {}
    set index 0
    foreach state $states {
        lassign $state clock q when
        set power [dict get $values power$index]
        set kept [expr {([dict get $values q$index] > 0.5 * $vdd) == $q}]
        lappend result [dict create when $when power $power kept $kept]
        incr index
    }
    return $result
}
