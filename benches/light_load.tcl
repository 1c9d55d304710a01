source [file join [file dirname [file normalize [info script]]] prescaler.tcl]

namespace eval light_load {
    variable frequencies {20e6 200e6 1e9 2.5e9}
    variable change_frequency 2.5e9
    variable edge 40e-12
    variable load 1e-15
}

# RUNS
# Each mode at each frequency, then the mode-change pattern
proc light_load::runs {} {
    variable frequencies
    variable change_frequency
    set runs {}
    foreach mode [dict keys $prescaler::modes] {
        foreach frequency $frequencies {
            lappend runs [dict create name "$mode at [divider::label $frequency]" mode $mode frequency $frequency]
        }
    }
    lappend runs [dict create name "mode change at [divider::label $change_frequency]" \
        mode change frequency $change_frequency]
}

proc light_load::folder {directory run} {
    file join $directory [string map {" " _} [dict get $run name]]
}

proc light_load::deck {run includes vdd} {
    variable edge
    variable load
    set mode [dict get $run mode]
    set frequency [dict get $run frequency]
    if {$mode eq "change"} {
        return [prescaler::change_deck $includes $prescaler::periods $vdd $frequency $edge $load]
    }
    prescaler::deck $includes $mode $vdd $frequency $edge $load
}

# VERDICTS
# The sequence check of the mode-change run holds the pass rule's level and
# excursion tests, and passes only with one rise and one fall for each
# period and one more.
proc light_load::judge {run folder vdd} {
    variable edge
    divider::check $folder
    set path [file join $folder wave.dat]
    set mode [dict get $run mode]
    set frequency [dict get $run frequency]
    set period [expr {1.0 / $frequency}]

    if {$mode eq "change"} {
        set periods $prescaler::periods
        set settle 0
        set count [dict get [prescaler::pattern $periods $vdd $period $edge] cycles]
        set result [prescaler::change_judge $folder $periods $vdd $frequency]
        dict set result edges [expr {2 * [llength $periods] + 2}]
        if {![dict get $result pass]} {
            dict set result reason "wrong sequence, [dict get $result reason]"
        }
    } else {
        set settle $divider::settle
        set count [prescaler::mode $mode count]
        set result [prescaler::judge $folder $mode $vdd $frequency]
    }

    set levels [levels $path $vdd $period $settle $count]
    dict set result settled_high [dict get $levels high]
    dict set result settled_low [dict get $levels low]
    return $result
}

# SETTLED LEVELS
# Lowest level of Q inside a high interval and highest inside a low one,
# as fractions of VDD, over the intervals that begin and end inside the
# window. An interval counts from the first turn of Q after it passes the
# 90 or 10 % line to the last turn before it leaves that line again, so the
# overshoot of its own edge and the kick ahead of the next edge are left out.
proc light_load::levels {path vdd period settle count} {
    set rows [wave::rows $path 3 2]
    set times [wave::column $rows 0]
    set values [lmap value [wave::column $rows 2] {expr {$value / $vdd}}]
    set start [expr {$settle * $period}]
    set stop [expr {($settle + $count) * $period}]

    set crossings {}
    foreach crossing [wave::crossings $times $values 0.5] {
        lassign $crossing direction time index
        if {$time >= $start && $time <= $stop} {
            lappend crossings [list $direction $index]
        }
    }

    set high ""
    set low ""
    foreach this [lrange $crossings 0 end-1] next [lrange $crossings 1 end] {
        lassign $this direction first
        set last [expr {[lindex $next 1] - 1}]
        set line [expr {$direction > 0 ? 0.9 : 0.1}]

        # samples past the line
        set inside {}
        for {set i $first} {$i <= $last} {incr i} {
            if {$direction * ([lindex $values $i] - $line) > 0} {
                lappend inside $i
            }
        }
        if {![llength $inside]} {
            continue
        }

        # first turn after entering, last turn before leaving
        set begin [lindex $inside 0]
        while {$begin < $last && $direction * ([lindex $values $begin+1] - [lindex $values $begin]) > 0} {
            incr begin
        }
        set end [lindex $inside end]
        while {$end > $begin && $direction * ([lindex $values $end-1] - [lindex $values $end]) > 0} {
            incr end -1
        }

        set span [lrange $values $begin $end]
        if {$direction > 0} {
            set level [tcl::mathfunc::min {*}$span]
            if {$high eq "" || $level < $high} {
                set high $level
            }
        } else {
            set level [tcl::mathfunc::max {*}$span]
            if {$low eq "" || $level > $low} {
                set low $level
            }
        }
    }
    dict create high $high low $low
}

proc light_load::failures {verdicts} {
    set count 0
    foreach verdict $verdicts {
        if {[catch {dict get $verdict pass} pass] || ![string is boolean -strict $pass]} {
            return -code error "verdict \"$verdict\" holds no pass or fail"
        }
        if {!$pass} {
            incr count
        }
    }
    return $count
}

# Lowest settled high and highest settled low, each with the run that gave
# it, over every verdict that has one
proc light_load::worst {names verdicts} {
    set high {}
    set low {}
    foreach name $names verdict $verdicts {
        set level [dict get $verdict settled_high]
        if {$level ne "" && (![llength $high] || $level < [lindex $high 0])} {
            set high [list $level $name]
        }
        set level [dict get $verdict settled_low]
        if {$level ne "" && (![llength $low] || $level > [lindex $low 0])} {
            set low [list $level $name]
        }
    }
    dict create high $high low $low
}

# Signoff reads every "name = number" line, so these lines have no "=".
proc light_load::line {name verdict} {
    if {![dict get $verdict pass]} {
        return "$name fails: [dict get $verdict reason]"
    }
    format "%s passes with %d edges, settled high at least %.4f and settled low at most %.4f of VDD" \
        $name [dict get $verdict edges] [dict get $verdict settled_high] [dict get $verdict settled_low]
}

# BENCH
proc light_load::fail {message} {
    divider::stop "light load" $message
}

proc light_load::main {} {
    set inputs [divider::inputs "light load"]
    set vdd [dict get $inputs vdd]
    set includes [dict get $inputs includes]
    set directory [dict get $inputs directory]

    if {[catch {
        set runs [runs]
        set folders {}
        foreach run $runs {
            set folder [folder $directory $run]
            divider::prepare $folder [deck $run $includes $vdd]
            lappend folders $folder
        }
        # 3 corners at 2 temperatures
        divider::run $folders [divider::workers 6]
        set verdicts [lmap run $runs folder $folders {judge $run $folder $vdd}]
    } message]} {
        fail $message
    }

    set names [lmap run $runs {dict get $run name}]
    foreach name $names verdict $verdicts {
        puts [line $name $verdict]
    }
    set worst [worst $names $verdicts]
    foreach {key text} {high "lowest settled high" low "highest settled low"} {
        if {[llength [dict get $worst $key]]} {
            lassign [dict get $worst $key] level name
            puts [format "%s %.4f of VDD, %s" $text $level $name]
        }
    }
    puts "presc_light_failures = [failures $verdicts]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    light_load::main
}
