namespace eval constraint {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # One input period is ample for every node to settle between edges.
    variable period 1e-9
    variable load 10e-15

    # From the power-up state 00, Q rises on rising edge 2 and falls on
    # edge 3, which samples MC.
    variable sampling 3

    # Offsets of MC's 50 % point from the sampling edge's, searched in a
    # bracket of 400 ps in 7 steps to within 3.1 ps. A setup needs MC moved
    # before the edge and a hold allows it there. The ends stay 5 ps off 0,
    # because at 0 with equal slews MC's ramp starts where CLK's does, and
    # ngspice then takes steps shorter than wrdata prints.
    variable brackets {setup {-5e-12 395e-12} hold {-395e-12 5e-12}}
    variable steps 7
}

source [file join $constraint::root benches prescaler.tcl]
source [file join $constraint::root benches sequence.tcl]

# SEARCH
# Linear bisection with a fixed count of steps. The test is a command prefix
# called with a value, returning 1 where it passes and 0 where it fails, and
# failing below a single boundary. The low end must fail and the high end
# pass, or the bracket holds no boundary. The result is the lowest value that
# passed and the highest that failed.
proc constraint::bisect {low high steps test} {
    foreach name {low high} {
        if {![string is double -strict [set $name]] || [set $name] in {Inf -Inf NaN}} {
            return -code error "$name end must be a number, got \"[set $name]\""
        }
    }
    if {!($low < $high)} {
        return -code error "low end $low is not below high end $high"
    }
    if {![string is integer -strict $steps] || $steps < 0} {
        return -code error "steps must be a whole number, got \"$steps\""
    }
    if {[verdict $test $low]} {
        return -code error -errorcode {CONSTRAINT LOW} "the low end $low of the bracket passes"
    }
    if {![verdict $test $high]} {
        return -code error -errorcode {CONSTRAINT HIGH} "the high end $high of the bracket fails"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[verdict $test $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    dict create value $high failed $low
}

proc constraint::verdict {test value} {
    set result [{*}$test $value]
    if {$result ni {0 1}} {
        return -code error "test at $value returned \"$result\", not 0 or 1"
    }
    return $result
}

# CASES
# A setup case moves MC to its new level the given time before the sampling
# edge and asks that edge to take the new level. A hold case moves MC the
# given time after the edge and asks the edge to keep the old level. MC
# rising takes the cell from dividing by 2 to dividing by 3, so the period
# that the sampling edge ends lasts 3 input cycles if it took MC high.
proc constraint::expected {kind edge} {
    if {$kind ni {setup hold}} {
        return -code error "kind must be setup or hold, got \"$kind\""
    }
    if {$edge ni {rise fall}} {
        return -code error "edge must be rise or fall, got \"$edge\""
    }
    set after [expr {$edge eq "rise" ? 3 : 2}]
    set before [expr {$edge eq "rise" ? 2 : 3}]
    set first [expr {$kind eq "setup" ? $after : $before}]
    list $first $after $after
}

# Time of MC's 50 % point for an offset, which counts towards passing: a
# setup case moves MC earlier, a hold case later.
proc constraint::moment {kind offset} {
    variable period
    variable sampling
    set edge [expr {($sampling - 0.5) * $period}]
    expr {$kind eq "setup" ? $edge - $offset : $edge + $offset}
}

# DECK
proc constraint::deck {includes vdd kind edge clock_slew mc_slew offset} {
    variable period
    variable load
    set expected [expected $kind $edge]
    # The window ends half a period after the fall that follows the last
    # rise, before Q can rise again.
    set cycles [expr {[tcl::mathop::+ {*}$expected] + 3}]
    set ramp [expr {$mc_slew / 0.6}]
    set time [moment $kind $offset]
    set from [expr {$edge eq "rise" ? 0 : $vdd}]
    set to [expr {$edge eq "rise" ? $vdd : 0}]
    set mc [format "pwl(0 %s %.12g %s %.12g %s)" $from [expr {$time - $ramp / 2}] $from \
        [expr {$time + $ramp / 2}] $to]
    divider::deck $includes $prescaler::cell $vdd [expr {1.0 / $period}] $clock_slew $load "" \
        -start $prescaler::start -mc $mc -count [expr {$cycles - $divider::settle}]
}

# VERDICT
proc constraint::judge {folder vdd kind edge} {
    variable period
    divider::check $folder
    dict get [sequence::judge [file join $folder wave.dat] $vdd $period [expected $kind $edge]] pass
}

# GRID
# Every case of the grid as a coroutine around bisect that yields the offset
# it wants judged, so that each round runs all waiting offsets at once.
proc constraint::ask {offset} {
    yield [list ask $offset]
}

proc constraint::searcher {kind} {
    variable brackets
    variable steps
    lassign [dict get $brackets $kind] low high
    list done [bisect $low $high $steps ::constraint::ask]
}

# Setup and hold of MC rising and falling at each CLK and MC slew, in a
# dict keyed by kind, edge, CLK slew and MC slew
proc constraint::grid {includes vdd folder slews workers} {
    set waiting {}
    set found {}
    set index 0
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            foreach clock_slew $slews {
                foreach mc_slew $slews {
                    set key [list $kind $edge $clock_slew $mc_slew]
                    set name ::constraint::case[incr index]
                    dict set waiting $key [list $name [lindex [coroutine $name ::constraint::searcher $kind] 1] 0]
                }
            }
        }
    }
    while {[dict size $waiting]} {
        set folders {}
        dict for {key entry} $waiting {
            lassign $key kind edge clock_slew mc_slew
            lassign $entry name offset runs
            set run [file join $folder [format "%s_%s_%gps_%gps_%02d" $kind $edge \
                [expr {$clock_slew * 1e12}] [expr {$mc_slew * 1e12}] $runs]]
            divider::prepare $run [deck $includes $vdd $kind $edge $clock_slew $mc_slew $offset]
            dict set waiting $key [list $name $offset [expr {$runs + 1}] $run]
            lappend folders $run
        }
        divider::run $folders $workers
        dict for {key entry} $waiting {
            lassign $key kind edge
            lassign $entry name offset runs run
            if {[catch {$name [judge $run $vdd $kind $edge]} answer]} {
                return -code error "$kind of MC $edge ([join [lrange $key 2 3] {, }] s slews): $answer"
            }
            if {[lindex $answer 0] eq "done"} {
                dict set found $key [lindex $answer 1]
                dict unset waiting $key
            } else {
                dict set waiting $key [list $name [lindex $answer 1] $runs]
            }
        }
    }
    return $found
}

# MAIN
# tclsh char/constraint.tcl CORNER NETLIST prints the grid at a corner of
# the locked limits, on an extracted netlist.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join $constraint::root char corners.tcl]
    if {[catch {
        lassign $argv name netlist
        if {[llength $argv] != 2 || ![file isfile $netlist]} {
            error "usage: tclsh char/constraint.tcl CORNER NETLIST"
        }
        if {![info exists env(PDK_ROOT)]} {
            set env(PDK_ROOT) /opt/pdk
        }
        set corner [corners::find [corners::read [file join $constraint::root signoff dividers.limits.toml]] $name]
        set vdd [dict get $corner vdd]
        set includes [list {*}[corners::models $corner $env(PDK_ROOT)] ".include [file normalize $netlist]"]
        set folder [file join $constraint::root build constraint $name]
        set found [constraint::grid $includes $vdd $folder {10e-12 150e-12} [expr {min(2, [divider::cores])}]]
        dict for {key result} $found {
            lassign $key kind edge clock_slew mc_slew
            puts [format "%s %s, CLK slew %3.0f ps, MC slew %3.0f ps: %7.1f ps (fails at %.1f ps)" \
                $kind $edge [expr {$clock_slew * 1e12}] [expr {$mc_slew * 1e12}] \
                [expr {[dict get $result value] * 1e12}] [expr {[dict get $result failed] * 1e12}]]
        }
    } message]} {
        puts stderr "constraint: $message"
        exit 1
    }
}
