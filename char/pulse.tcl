namespace eval pulse {
    variable slews {10e-12 150e-12}

    # search range and resolution of the width, s
    variable narrow 5e-12
    variable wide 1e-9
    variable resolution 1.02

    # The other phase of each cycle, long enough for every net to settle
    variable phase 2e-9
    variable cycles 3
    variable load 1e-15
}

# CLOCK
# 50 % times of a clock whose high (side high) or low (side low) phases are
# width wide, and the period. Q toggles on each of the rising edges, so a
# high pulse is tested with Q rising and with Q falling, and so is a low
# pulse before the edges after it.
proc pulse::times {side width} {
    variable phase
    variable cycles
    set period [expr {$phase + $width}]
    set stop [expr {$cycles * $period}]
    set times {}
    for {set k 0} {$k < $cycles} {incr k} {
        if {$side eq "high"} {
            set rise [expr {0.5 * $phase + $k * $period}]
            set fall [expr {$rise + $width}]
        } elseif {$side eq "low"} {
            set rise [expr {0.25 * $phase + $k * $period}]
            set fall [expr {$rise + $phase}]
        } else {
            return -code error "pulse side must be high or low, got \"$side\""
        }
        lappend times $rise
        if {$fall < $stop} {
            lappend times $fall
        }
    }
    return [list $times $period $stop]
}

proc pulse::deck {models netlist cell vdd start side slew width {mc ""}} {
    variable load
    lassign [times $side $width] times period stop
    set clock [decks::clock $vdd [decks::ramp $slew] $times]
    set title [format "%s %s pulse of %.4g ps, slew %g ps" $cell $side [expr {$width * 1e12}] [expr {$slew * 1e12}]]
    decks::transient $title $models $netlist $cell $vdd $clock $load $start $stop {} "" $mc
}

proc pulse::judge {folder vdd side width} {
    variable cycles
    lassign [times $side $width] times period
    passrule::judge [file join $folder wave.dat] $vdd $period 0 $cycles $cycles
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
proc pulse::search {base models netlist cell vdd start side slew {mc ""}} {
    set ::pulse::tried($base) {}
    set found [narrowest [list pulse::test $base $models $netlist $cell $vdd $start $side $slew $mc]]
    dict set found tried $::pulse::tried($base)
    return [list done $found]
}

proc pulse::test {base models netlist cell vdd start side slew mc width} {
    set folder [file join $base run[llength $::pulse::tried($base)]]
    divider::prepare $folder [deck $models $netlist $cell $vdd $start $side $slew $width $mc]
    yield [list run $folder]

    divider::check $folder
    set verdict [judge $folder $vdd $side $width]
    lappend ::pulse::tried($base) [list $width [dict get $verdict pass] [dict get $verdict reason]]
    return [dict get $verdict pass]
}
