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

    # A prescaler runs from power-up 00 once with MC low and once with MC
    # high, through states 10 and 01 in both. Each state is the sample it
    # is taken at, CLK level, Q and condition. Sample 2 (CLK low in 10) has
    # the pins of sample 0, so it is left out.
    variable prescaler_samples 5
    variable prescaler_states {
        0 {
            {0 0 0 "!CLK&!MC&!Q"}
            {1 1 0 "CLK&!MC&!Q"}
            {3 1 1 "CLK&!MC&Q"}
            {4 0 1 "!CLK&!MC&Q"}
        }
        vdd {
            {0 0 0 "!CLK&MC&!Q"}
            {1 1 0 "CLK&MC&!Q"}
            {3 1 1 "CLK&MC&Q"}
            {4 0 1 "!CLK&MC&Q"}
        }
    }
}

# Runs of a cell, each an MC level (empty for a divider), the count of
# samples and its states as sample, CLK level, Q and condition
proc leakage::runs {prescaler} {
    variable states
    variable prescaler_samples
    variable prescaler_states
    if {!$prescaler} {
        set list {}
        set index 0
        foreach state $states {
            lappend list [list $index {*}$state]
            incr index
        }
        return [list [list "" [llength $states] $list]]
    }
    set result {}
    dict for {level list} $prescaler_states {
        lappend result [list $level $prescaler_samples $list]
    }
    return $result
}

# TRANSIENT
# Edges from power-up, one fewer than the samples; each sample is taken
# shortly before the next edge.
proc leakage::transient {models netlist cell vdd start nets {mc ""} {samples 4}} {
    variable slew
    variable load
    variable half
    set times {}
    for {set k 1} {$k < $samples} {incr k} {
        lappend times [expr {$k * $half}]
    }
    set clock [decks::clock $vdd [decks::ramp $slew] $times]
    set title "$cell states for leakage"
    if {$mc ne ""} {
        append title ", MC at $mc"
        if {$mc eq "vdd"} {
            set mc $vdd
        }
    }
    decks::transient $title $models $netlist $cell $vdd $clock $load $start \
        [expr {$samples * $half}] $nets "" $mc
}

# Net voltages of each state, checked against its Q. States are given as
# sample, CLK level, Q and condition, by default those of a divider.
proc leakage::states {folder vdd nets {states ""} {mc ""}} {
    variable half
    variable slew
    if {$states eq ""} {
        set states [lindex [runs 0] 0 2]
    }
    if {$mc eq "vdd"} {
        set mc $vdd
    }
    set data [wave::read [file join $folder wave.dat] [list clk q iclk ivdd {*}$nets]]
    set times [dict get $data time]

    set result {}
    foreach state $states {
        lassign $state index clock q when
        set time [expr {($index + 1) * $half - [decks::ramp $slew]}]
        set voltages [dict create q [wave::at $times [dict get $data q] $time]]
        if {([dict get $voltages q] > 0.5 * $vdd) != $q} {
            return -code error [format "Q is %.3f V at %.3f ns, where state %s should hold" \
                [dict get $voltages q] [expr {$time * 1e9}] $when]
        }
        foreach net $nets {
            dict set voltages $net [wave::at $times [dict get $data $net] $time]
        }
        set state [list [expr {$clock ? $vdd : 0}] $voltages]
        if {$mc ne ""} {
            lappend state $mc
        }
        lappend result $state
    }
    return $result
}

# OPERATING POINT
proc leakage::deck {models netlist cell vdd states} {
    decks::leakage "$cell leakage by state" $models $netlist $cell $vdd $states
}

# Power of each state from every source, and whether the operating point
# kept its Q; a dynamic state can decay to another. States are given as
# CLK level, Q and condition, by default those of a divider.
proc leakage::measure {log vdd {states ""}} {
    if {$states eq ""} {
        set states $leakage::states
    }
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
