source [file join [file dirname [file normalize [info script]]] divider.tcl]
source [file join [file dirname [file normalize [info script]]] search.tcl]
source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval hold {
    # clocked parts
    variable period 1e-9
    variable edge 40e-12
    variable load 10e-15

    # Largest steps. The clock's PWL carries a point every tick while it runs,
    # and ngspice stops at each, so the step there is at most a tick; a stop
    # has no points and its step grows to coarse. At 1 ns the x1's hold at ff
    # and 125 C came out 1.4 % long against a 5 ps step, at 50 ps 0.7 %.
    variable tick 10e-12
    variable coarse 50e-12

    # search over a stop or a held phase, in seconds
    variable shortest 1e-9
    variable window 1e-6
    variable resolution 1.01

    variable phases {high low}
    variable states {0 1}

    # coroutines made so far, for unique names
    variable searches 0
}

# SCHEDULE
# Clock edges by their 50 % points, for CLK stopped in a phase with Q at a
# state. From the power-up state (Q = 0) every rising edge toggles Q, so the
# stop comes after divider::settle rising edges, one more for Q = 1. The
# stop is the length of the stopped phase, and the restart is the edge that
# ends it; the pass rule then reads divider::count cycles from there. A
# prescaler gives the rising edges that reach its state and the cycles that
# its pass rule reads. Q must stay at its state from half a period after the
# stop began, once Q has answered its edge, up to the restart.
proc hold::schedule {phase state stop {rises ""} {count ""}} {
    variable period
    lassign [arguments $phase $state $stop $rises $count] rises count

    set edges [reach $phase $rises]
    set start [lindex $edges end-1]
    set restart [expr {$start + $stop}]
    lappend edges {*}[resume $restart [expr {$phase eq "low"}] $count]

    set from [expr {min($start + $period / 2, $restart)}]
    return [dict create phase $phase state $state stop $stop edges $edges count $count \
        start $start restart $restart finish [expr {$restart + $count * $period}] \
        stops [list $start] intervals [list [list $from $restart $state]] \
        about [format "CLK stopped %s for %.12g s with Q at %d" $phase $stop $state]]
}

# A slowed cycle: from a running clock CLK is held in the first phase for
# the hold time and then in the other phase for as long, and the clock runs
# on. Q has the state from the rising edge that reaches it, and levels gives
# Q after each rising edge from there on (by default Q toggles). Q is held
# from half a period after each rising edge up to the next one, until half
# a period after the restart.
proc hold::slowed {first state hold {rises ""} {count ""} {levels ""}} {
    variable period
    lassign [arguments $first $state $hold $rises $count] rises count
    if {$levels eq ""} {
        set levels [list $state [expr {1 - $state}]]
    }
    if {[lindex $levels 0] ne $state || [llength $levels] < 2 ||
            [llength [lmap level $levels {if {$level ni {0 1}} {set level} else continue}]]} {
        return -code error "levels must begin with the state $state and give Q after the next edge, got \"$levels\""
    }

    set edges [reach $first $rises]
    set start [lindex $edges end-1]
    set middle [expr {$start + $hold}]
    set restart [expr {$middle + $hold}]
    lappend edges $middle [expr {$first eq "low"}]
    lappend edges {*}[resume $restart [expr {$first eq "high"}] $count]

    # held intervals, each from half a period after a rising edge
    if {$first eq "high"} {
        set intervals [list [list [expr {$start + $period / 2}] $restart $state]]
    } else {
        set intervals [list [list $start $middle $state] \
            [list [expr {$middle + $period / 2}] [expr {$restart + $period / 2}] [lindex $levels 1]]]
    }
    set second [expr {$first eq "high" ? "low" : "high"}]
    return [dict create phase $first state $state stop $hold edges $edges count $count \
        start $start middle $middle restart $restart finish [expr {$restart + $count * $period}] \
        stops [list $start $middle] intervals $intervals \
        about [format "CLK held %s then %s for %.12g s each with Q at %d" $first $second $hold $state]]
}

proc hold::arguments {phase state stop rises count} {
    variable period
    if {$phase ni {high low}} {
        return -code error "phase must be high or low, got \"$phase\""
    }
    if {$state ni {0 1}} {
        return -code error "state must be 0 or 1, got \"$state\""
    }
    if {![string is double -strict $stop] || !($stop >= $period / 2) || $stop == Inf} {
        return -code error [format "a stop must last at least half a period (%g s), got \"%s\"" \
            [expr {$period / 2}] $stop]
    }
    if {$rises eq ""} {
        set rises [expr {$divider::settle + $state}]
    } elseif {![string is integer -strict $rises] || $rises < 1} {
        return -code error "rises must be a whole number of at least 1, got \"$rises\""
    }
    if {$count eq ""} {
        set count $divider::count
    } elseif {![string is integer -strict $count] || $count < 1} {
        return -code error "count must be a whole number of at least 1, got \"$count\""
    }
    list $rises $count
}

# Edges of the running clock up to the one that begins a phase, the rising
# edge that reaches the state or the falling edge after it
proc hold::reach {phase rises} {
    variable period
    set edges {}
    for {set k 0} {$k < $rises} {incr k} {
        lappend edges [expr {($k + 0.5) * $period}] 1
        if {$phase eq "low" || $k < $rises - 1} {
            lappend edges [expr {($k + 1) * $period}] 0
        }
    }
    return $edges
}

# Edges of the running clock from the restart, a rising or a falling edge,
# over count cycles
proc hold::resume {restart rising count} {
    variable period
    set edges {}
    set offset [expr {$rising ? 0.0 : 0.5}]
    if {!$rising} {
        lappend edges $restart 0
    }
    for {set k 0} {$k < $count} {incr k} {
        lappend edges [expr {$restart + ($k + $offset) * $period}] 1
        set fall [expr {$restart + ($k + $offset + 0.5) * $period}]
        if {$k < $count - 1 || $rising} {
            lappend edges $fall 0
        }
    }
    return $edges
}

# DECK
# An empty load takes hold::load. A prescaler gives the level of MC and its
# own power-up state.
proc hold::deck {includes cell vdd schedule {probes {}} {load ""} {mc ""} {initial ""}} {
    variable edge
    variable tick
    variable coarse
    if {$load eq ""} {
        set load $hold::load
    }

    set ramp [expr {$edge / 0.6}]
    set stops [dict get $schedule stops]

    # a stopped phase has no points between its ramps
    set points [list 0 0]
    set level 0
    set flat 0.0
    set runs 1
    foreach {time next} [dict get $schedule edges] {
        set begin [expr {$time - $ramp / 2}]
        lappend points {*}[steady $flat $begin [expr {$level * $vdd}] $runs]
        lappend points [format %.12g [expr {$time + $ramp / 2}]] [format %.12g [expr {$next * $vdd}]]
        set level $next
        set flat [expr {$time + $ramp / 2}]
        set runs [expr {$time ni $stops}]
    }
    lappend points {*}[steady $flat [dict get $schedule finish] [expr {$level * $vdd}] 1]

    set title [format "* %s retention, %s" $cell [dict get $schedule about]]
    set lines [list $title {*}$includes ""]
    if {$mc eq ""} {
        lappend lines "xdut clk q vdd 0 $cell"
    } else {
        lappend lines "xdut clk mc q vdd 0 $cell" "vmc mc 0 $mc"
    }
    lappend lines "vvdd vdd 0 $vdd"
    lappend lines "vclk clk 0 pwl("
    for {set k 0} {$k < [llength $points]} {incr k 16} {
        lappend lines "+ [join [lrange $points $k [expr {$k + 15}]]]"
    }
    lset lines end "[lindex $lines end])"
    lappend lines "cload q 0 $load"

    if {$initial eq ""} {
        set initial $divider::start
    }
    set conditions {}
    foreach {net value} $initial {
        if {$value eq "vdd"} {
            set value $vdd
        }
        lappend conditions "v(xdut.$net)=$value"
    }
    lappend lines ".ic [join $conditions]"
    lappend lines [format ".tran %.12g %.12g 0 %.12g" $tick [dict get $schedule finish] $coarse]

    set saved {v(clk) v(q)}
    foreach net $probes {
        lappend saved "v(xdut.$net)"
    }
    # Nine digits of time repeat at fine steps past 1 us.
    lappend lines "" .control "set wr_singlescale" "set numdgt=12" run "wrdata wave.dat [join $saved]" .endc .end
    return "[join $lines \n]\n"
}

# PWL points of a flat clock up to a time, one every tick if it runs
proc hold::steady {from to value runs} {
    variable tick
    set points {}
    if {$runs} {
        for {set k 1} {$from + $k * $tick < $to - $tick / 2} {incr k} {
            lappend points [format %.12g [expr {$from + $k * $tick}]] [format %.12g $value]
        }
    }
    lappend points [format %.12g $to] [format %.12g $value]
}

# WAVEFORM
# Value of a column at a time, between the samples around it
proc hold::sample {rows column time} {
    if {$time < [lindex $rows 0 0]} {
        return -code error [format "the waveform begins at %.3f ns, after %.3f ns" \
            [expr {[lindex $rows 0 0] * 1e9}] [expr {$time * 1e9}]]
    }
    set previous [lindex $rows 0]
    foreach row $rows {
        if {[lindex $row 0] >= $time} {
            set time0 [lindex $previous 0]
            set time1 [lindex $row 0]
            if {$time1 == $time0} {
                return [lindex $row $column]
            }
            set value0 [lindex $previous $column]
            return [expr {$value0 + ([lindex $row $column] - $value0) * ($time - $time0) / ($time1 - $time0)}]
        }
        set previous $row
    }
    if {$time <= [lindex $rows end 0] * (1 + 1e-6)} {
        return [lindex $rows end $column]
    }
    return -code error [format "the waveform ends at %.3f ns, before %.3f ns" \
        [expr {[lindex $rows end 0] * 1e9}] [expr {$time * 1e9}]]
}

# DRIFT
# Time at which each column first leaves a band of a share of VDD about its
# level at the reference time, or an empty string where it stays inside
# until the end time
proc hold::drift {path vdd reference until columns {band 0.1}} {
    set rows [wave::rows $path [expr {[tcl::mathfunc::max {*}$columns] + 1}]]

    # the waveform must reach the end time
    sample $rows 0 $until
    set limit [expr {$band * $vdd}]

    set times {}
    foreach column $columns {
        set level [sample $rows $column $reference]
        set previous [list $reference $level]
        set time ""
        foreach row $rows {
            set now [lindex $row 0]
            if {$now <= $reference} {
                continue
            }
            set value [lindex $row $column]
            set offset [expr {$value - $level}]
            if {abs($offset) > $limit} {
                lassign $previous time0 value0
                set target [expr {$offset > 0 ? $level + $limit : $level - $limit}]
                set time [expr {$time0 + ($target - $value0) * ($now - $time0) / ($value - $value0)}]
                break
            }
            if {$now >= $until} {
                break
            }
            set previous [list $now $value]
        }
        if {$time ne "" && $time > $until} {
            set time ""
        }
        lappend times $time
    }
    return $times
}

# VERDICT
# Q held at its level through each interval of the schedule, then the pass
# rule over the cycles after the restart. A stop that flips Q fails the first
# even where the edges after the restart count right. A prescaler gives the
# Q edges that its cycles hold.
proc hold::judge {folder vdd schedule {expected ""}} {
    variable period
    divider::check $folder

    set path [file join $folder wave.dat]
    set rows [wave::rows $path 3]
    set times [wave::column $rows 0]
    set values [wave::column $rows 2]
    foreach interval [dict get $schedule intervals] {
        lassign $interval from to level
        set result [passrule::held $times $values $vdd $from $to $level]
        if {![dict get $result pass]} {
            return [dict create pass 0 reason [format "Q held at %d from %.3f to %.3f ns, %s" \
                $level [expr {$from * 1e9}] [expr {$to * 1e9}] [dict get $result reason]]]
        }
    }

    set restart [dict get $schedule restart]
    set count [dict get $schedule count]
    if {$expected eq ""} {
        set expected $count
    }
    set result [passrule::judge $path $vdd $period [expr {$restart / $period}] \
        $count $expected]
    if {![dict get $result pass]} {
        return [dict create pass 0 reason "after the restart, [dict get $result reason]"]
    }
    return [dict create pass 1 reason ""]
}

# SEARCH
# Log bisections of the stop, one for each case, run side by side. Each is a
# coroutine around search::bisect that yields the stop it wants judged, so
# every round judges all waiting stops at once. The judge is a command prefix
# called with a list of case and stop pairs, returning a verdict dictionary
# (pass, reason) for each.
proc hold::search {cases low high steps judge} {
    set waiting {}
    set found {}
    set reasons {}
    try {
        foreach case $cases {
            set name [namespace current]::bisect[incr ::hold::searches]
            set answer [coroutine $name ::hold::bisector $low $high $steps]
            dict set waiting $case [list $name [lindex $answer 1]]
        }

        while {[dict size $waiting]} {
            set asked {}
            dict for {case entry} $waiting {
                lappend asked [list $case [lindex $entry 1]]
            }
            set verdicts [{*}$judge $asked]
            if {[llength $verdicts] != [llength $asked]} {
                return -code error "the judge gave [llength $verdicts] verdicts for [llength $asked] stops"
            }

            foreach pair $asked verdict $verdicts {
                lassign $pair case stop
                if {![dict get $verdict pass]} {
                    dict set reasons $case $stop [dict get $verdict reason]
                }
                set name [lindex [dict get $waiting $case] 0]
                if {[catch {$name [dict get $verdict pass]} answer]} {
                    return -code error [format "%s: %s (%s)" $case $answer [dict get $verdict reason]]
                }
                if {[lindex $answer 0] eq "done"} {
                    dict set found $case [lindex $answer 1]
                    dict unset waiting $case
                } else {
                    dict set waiting $case [list $name [lindex $answer 1]]
                }
            }
        }
    } finally {
        # searches left waiting after an error
        dict for {case entry} $waiting {
            if {[llength [info commands [lindex $entry 0]]]} {
                rename [lindex $entry 0] {}
            }
        }
    }

    # reason for the failing end of each bracket
    set results {}
    foreach case $cases {
        set result [dict get $found $case]
        set reason ""
        if {[dict exists $reasons $case [dict get $result high]]} {
            set reason [dict get $reasons $case [dict get $result high]]
        }
        dict set results $case [dict merge $result [dict create reason $reason]]
    }
    return $results
}

proc hold::bisector {low high steps} {
    list done [search::bisect $low $high $steps ::hold::ask]
}

proc hold::ask {stop} {
    yield [list ask $stop]
}

# Least hold over the cases. It is a lower bound only if every case that
# reaches the least survived its whole window.
proc hold::least {results} {
    set least ""
    dict for {case result} $results {
        set value [dict get $result value]
        set bound [dict get $result bound]
        if {$bound ni {exact lower}} {
            return -code error "$case has bound \"$bound\", not exact or lower"
        }
        if {$least eq "" || $value < [dict get $least value] ||
                ($value == [dict get $least value] && $bound eq "exact")} {
            set least [dict create value $value bound $bound case $case]
        }
    }
    if {$least eq ""} {
        return -code error "no case to take the least of"
    }
    return $least
}

# REPORT
# Signoff judges every "name = number" line, so only the figure has one.
proc hold::lines {results figure} {
    set lines {}
    dict for {case result} $results {
        if {[dict get $result bound] eq "lower"} {
            lappend lines [format "%s: held for the whole %.4g ns window" \
                $case [expr {[dict get $result value] * 1e9}]]
        } else {
            set line [format "%s: holds %.4g ns, fails at %.4g ns" $case \
                [expr {[dict get $result low] * 1e9}] [expr {[dict get $result high] * 1e9}]]
            if {[dict exists $result reason] && [dict get $result reason] ne ""} {
                append line " ([dict get $result reason])"
            }
            lappend lines $line
        }
    }
    set least [least $results]
    lappend lines [format "%s = %.4g" $figure [expr {[dict get $least value] * 1e9}]]
    if {[dict get $least bound] eq "lower"} {
        set exact [dict filter $results script {case result} {expr {[dict get $result bound] eq "exact"}}]
        if {[dict size $exact]} {
            lappend lines "$figure is a lower bound: [dict get $least case] held for the whole window"
        } else {
            lappend lines "$figure is a lower bound: every case held for the whole window"
        }
    }
    return $lines
}

proc hold::name {first state} {
    set second [expr {$first eq "high" ? "low" : "high"}]
    return "CLK held $first then $second with Q at $state"
}
