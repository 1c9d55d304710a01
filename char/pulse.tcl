namespace eval pulse {
    # CLK slews of the width tables, placed by a sweep at 11 slews so that
    # a straight line between two of them stayed within 5 % or 2 ps of the
    # width the cell needs at the sweep's slews
    variable slews {10e-12 30e-12 55e-12 90e-12 150e-12}

    # search range and resolution of the width, s
    variable narrow 5e-12
    variable wide 500e-12
    variable resolution 1.02

    # period of the running clock, s
    variable period 1e-9
    # rising edge (from 0) of the first pulse, and plain rising edges after each
    variable first 2
    variable after 1
    # pulses in each train, and the other phase between them and before
    # the first, s
    variable train 4
    variable gap 1e-9

    # the load that the specification states for each cell
    variable load 10e-15
    variable loads {sn_tspcdiv2_x2 20e-15}
}

# A width is the narrowest CLK pulse whose own edge still toggles Q and
# after which Q divides on, in the worse of two clocks: one pulse inserted
# into a running clock, and a train of such pulses one after another, each
# in every state of Q. The own edge is the rising edge that closes a low
# pulse, or the one that opens a high pulse. One run of a mode holds both
# clocks, so a width passes only if it passes in every state of both. The
# prescaler by 3 needs a longer low phase after another short one, and the
# first pulse of a train, after a long phase, needs more in some states.
# OpenSTA reads a high width at the slew of the falling edge that closes
# the pulse and a low width at that of the rising edge, so each table's
# index is the slew of both edges here.

# MODES
# Each mode of a cell: its name, MC level (empty for a divider) and the
# length of its cycle of states. The prescaler's widths are the worse of its
# two modes.
proc pulse::modes {prescaler} {
    if {$prescaler} {
        return {{by2 0 2} {by3 vdd 3}}
    }
    return {{by2 "" 2}}
}

proc pulse::load {cell} {
    variable load
    variable loads
    if {[dict exists $loads $cell]} {
        return [dict get $loads $cell]
    }
    return $load
}

# Edge numbers (from 0) of the pulses' own edges, one in each state of a
# cycle of the given length. Each pair is after + 1 edges apart, or one more
# where that is a whole number of cycles, so that the next pulse finds the
# next state.
proc pulse::indices {cycle} {
    variable first
    variable after
    if {![string is integer -strict $cycle] || $cycle < 1} {
        return -code error "cycle must be a whole number of at least 1, got \"$cycle\""
    }
    set spacing [expr {$after + 1}]
    if {$spacing % $cycle == 0} {
        incr spacing
    }
    set indices {}
    for {set k 0} {$k < $cycle} {incr k} {
        lappend indices [expr {$first + $k * $spacing}]
    }
    return $indices
}

# CLOCK
# 50 % times of a running clock that starts low, with a high (side high) or
# low (side low) phase cut to width at each pulse, then trains of pulses of
# that width one after another with gap between them and before the first,
# and the end of the run. A low pulse is cut before its own rising edge, a
# high one after it. Each part ends with after plain edges.
proc pulse::times {side width indices} {
    variable period
    variable after
    variable train
    variable gap
    if {$side ni {high low}} {
        return -code error "pulse side must be high or low, got \"$side\""
    }
    set half [expr {$period / 2}]
    set last [expr {[lindex $indices end] + $after}]
    set times {}
    set rise $half
    for {set k 0} {$k <= $last} {incr k} {
        set pulse [expr {$k in $indices}]
        if {$pulse && $side eq "low"} {
            set rise [expr {[lindex $times end] + $width}]
        }
        set fall [expr {$rise + ($pulse && $side eq "high" ? $width : $half)}]
        lappend times $rise $fall
        set rise [expr {$fall + $half}]
    }

    # TRAINS
    # One train starts in each state, after a running clock. A train and its
    # plain edges must not move the cycle on by a whole number of cycles,
    # which one more plain edge mends. For cycles of 2 and 3 every other
    # shift reaches each state.
    set cycle [llength $indices]
    set extra [expr {$cycle > 1 && ($train + $after) % $cycle == 0}]
    for {set state 0} {$train > 0 && $state < $cycle} {incr state} {
        if {$side eq "low"} {
            lset times end [expr {[lindex $times end-1] + $gap}]
        }
        for {set k 0} {$k < $train} {incr k} {
            if {$side eq "low"} {
                set rise [expr {[lindex $times end] + $width}]
                set fall [expr {$rise + $gap}]
            } else {
                set rise [expr {[lindex $times end] + $gap}]
                set fall [expr {$rise + $width}]
            }
            lappend times $rise $fall
        }
        for {set k 0} {$k < $after + $extra} {incr k} {
            set rise [expr {[lindex $times end] + $half}]
            lappend times $rise [expr {$rise + $half}]
        }
    }
    list $times [expr {[lindex $times end-1] + $period}]
}

# Q after each rising edge of a run from power-up: a divider toggles, and
# the prescaler steps Q1 and Q from 00 with MC high (by3) or low (by2).
proc pulse::sequence {mode prescaler count} {
    set q1 0
    set q 0
    set levels {}
    for {set k 0} {$k < $count} {incr k} {
        if {$prescaler} {
            set next [expr {!($q1 || ($q && $mode eq "by3"))}]
            set q $q1
            set q1 $next
        } else {
            set q [expr {!$q}]
        }
        lappend levels $q
    }
    return $levels
}

proc pulse::deck {models netlist cell vdd start side slew width mode prescaler} {
    lassign $mode name mc cycle
    lassign [times $side $width [indices $cycle]] times stop
    set clock [decks::clock $vdd [decks::ramp $slew] $times]
    if {$mc eq "vdd"} {
        set mc $vdd
    }
    set title [format "%s %s pulse of %.4g ps, slew %g ps, %s" $cell $side [expr {$width * 1e12}] \
        [expr {$slew * 1e12}] $name]
    decks::transient $title $models $netlist $cell $vdd $clock [load $cell] $start $stop {} "" $mc
}

# JUDGE
# Q must cross half of vdd once in each interval between rising edges
# where its level changes and never where it holds, and stand beyond 90 %
# or 10 % of vdd at the end of each interval. Times and values are Q's
# samples, rises the 50 % times of the rising edges and levels Q after each.
proc pulse::verdict {times values vdd rises stop levels} {
    if {[llength $levels] != [llength $rises]} {
        return -code error "[llength $levels] levels of Q for [llength $rises] rising edges"
    }
    if {[lindex $times end] < $stop - 1e-15} {
        return -code error [format "the run ends at %.4f ns, before %.4f ns" \
            [expr {[lindex $times end] * 1e9}] [expr {$stop * 1e9}]]
    }
    set ends [list {*}[lrange $rises 1 end] $stop]
    set counts [lrepeat [llength $rises] 0]
    foreach crossing [wave::crossings $times $values [expr {$vdd / 2.0}]] {
        set time [lindex $crossing 1]
        if {$time < [lindex $rises 0]} {
            return [dict create pass 0 reason [format "Q crosses half of VDD at %.3f ns, before the first edge" \
                [expr {$time * 1e9}]]]
        }
        set k 0
        while {$k + 1 < [llength $rises] && [lindex $rises $k+1] <= $time} {
            incr k
        }
        lset counts $k [expr {[lindex $counts $k] + 1}]
    }

    set before 0
    foreach rise $rises end $ends level $levels count $counts {
        set at [format "%.3f ns" [expr {$rise * 1e9}]]
        set change [expr {$level != $before}]
        if {$count != $change} {
            return [dict create pass 0 reason "Q crosses half of VDD $count times after the edge at $at, expected $change"]
        }
        set share [expr {[wave::at $times $values [expr {min($end, [lindex $times end])}]] / $vdd}]
        if {($level && !($share > 0.9)) || (!$level && !($share < 0.1))} {
            return [dict create pass 0 reason [format "Q at %.3f of VDD before the edge after %s, expected %d" \
                $share $at $level]]
        }
        set before $level
    }
    dict create pass 1 reason ""
}

proc pulse::judge {folder vdd side width mode prescaler} {
    lassign $mode name mc cycle
    lassign [times $side $width [indices $cycle]] times stop
    set rises {}
    foreach {rise fall} $times {
        lappend rises $rise
    }
    set rows [wave::rows [file join $folder wave.dat] 3 2]
    verdict [wave::column $rows 0] [wave::column $rows 2] $vdd $rises $stop \
        [sequence [lindex $mode 0] $prescaler [llength $rises]]
}

# SEARCH
# The narrowest width at which test (a command prefix called with a width)
# passes, by log bisection over shortness (wide over width), which passes
# below a boundary as search::bisect expects
proc pulse::narrowest {test} {
    variable narrow
    variable wide
    variable resolution
    set steps [search::steps $narrow $wide $resolution]
    if {[catch {search::bisect 1.0 [expr {$wide / $narrow}] $steps [list pulse::shortness $test]} found]} {
        if {[string match "the low end *" $found]} {
            return -code error [format "fails at the widest pulse tried, %g ps" [expr {$wide * 1e12}]]
        }
        return -code error $found
    }
    dict create width [expr {$wide / [dict get $found value]}] \
        narrower [expr {$wide / [dict get $found high]}] bound [dict get $found bound]
}

proc pulse::shortness {test value} {
    variable wide
    {*}$test [expr {$wide / $value}]
}

# Run as a coroutine: every run is yielded as {run folder} and the caller
# resumes it once ngspice has run; the end is {done result}.
proc pulse::search {base models netlist cell vdd start side slew mode prescaler} {
    set ::pulse::tried($base) {}
    set found [narrowest [list pulse::test $base $models $netlist $cell $vdd $start $side $slew $mode $prescaler]]
    dict set found tried $::pulse::tried($base)
    return [list done $found]
}

proc pulse::test {base models netlist cell vdd start side slew mode prescaler width} {
    set folder [file join $base run[llength $::pulse::tried($base)]]
    divider::prepare $folder [deck $models $netlist $cell $vdd $start $side $slew $width $mode $prescaler]
    yield [list run $folder]

    divider::check $folder
    set verdict [judge $folder $vdd $side $width $mode $prescaler]
    lappend ::pulse::tried($base) [list $width [dict get $verdict pass] [dict get $verdict reason]]
    return [dict get $verdict pass]
}
