source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval passrule {}

proc passrule::judge {path vdd period settle count expected {column 2}} {
    # ARGUMENTS
    foreach name {vdd period count} {
        set $name [wave::positive $name [set $name]]
    }
    set settle [wave::not_negative settle $settle]
    wave::whole expected $expected
    wave::column_number $column

    # READ
    set rows [wave::rows $path [expr {$column + 1}]]
    set times [wave::column $rows 0]
    set values [wave::column $rows $column]

    # WINDOW
    lassign [wave::window $path $times $settle $period $count] start stop

    # CROSSINGS
    set middle [expr {$vdd / 2.0}]
    set crossings {}
    foreach crossing [wave::crossings $times $values $middle] {
        lassign $crossing direction time index
        if {$time >= $start && $time <= $stop} {
            lappend crossings [list $direction $index]
        }
    }

    # LEVELS
    set worst_high ""
    set worst_low ""
    set worst_dip ""
    set worst_spike ""
    foreach this [lrange $crossings 0 end-1] next [lrange $crossings 1 end] {
        lassign $this direction first
        set last [expr {[lindex $next 1] - 1}]

        # highest sample after a rising crossing, lowest after a falling one
        set peak $first
        for {set i $first} {$i <= $last} {incr i} {
            if {$direction * ([lindex $values $i] - [lindex $values $peak]) > 0} {
                set peak $i
            }
        }
        set level [expr {[lindex $values $peak] / $vdd}]
        set at [lindex $times $peak]

        if {$direction > 0 && ($worst_high eq "" || $level < $worst_high)} {
            set worst_high $level
            set high_at $at
        }
        if {$direction < 0 && ($worst_low eq "" || $level > $worst_low)} {
            set worst_low $level
            set low_at $at
        }

        set excursion [wave::excursion $times $values $first $last $direction $vdd]
        if {[llength $excursion]} {
            lassign $excursion depth when
            if {$direction > 0 && ($worst_dip eq "" || $depth < $worst_dip)} {
                set worst_dip $depth
                set dip_at $when
            }
            if {$direction < 0 && ($worst_spike eq "" || $depth > $worst_spike)} {
                set worst_spike $depth
                set spike_at $when
            }
        }
    }

    # VERDICT
    set edges [llength $crossings]
    set reason ""
    if {$edges != $expected} {
        set reason "$edges edges, expected $expected"
    } elseif {$worst_high ne "" && !($worst_high > 0.9)} {
        set reason [format "high level %.3f of VDD at %.2f ns" $worst_high [expr {$high_at * 1e9}]]
    } elseif {$worst_low ne "" && !($worst_low < 0.1)} {
        set reason [format "low level %.3f of VDD at %.2f ns" $worst_low [expr {$low_at * 1e9}]]
    } elseif {$worst_dip ne ""} {
        set reason [format "dip to %.3f of VDD at %.2f ns inside a high interval" $worst_dip [expr {$dip_at * 1e9}]]
    } elseif {$worst_spike ne ""} {
        set reason [format "spike to %.3f of VDD at %.2f ns inside a low interval" $worst_spike [expr {$spike_at * 1e9}]]
    }

    return [dict create pass [expr {$reason eq ""}] edges $edges \
        worst_high $worst_high worst_low $worst_low \
        worst_dip $worst_dip worst_spike $worst_spike reason $reason]
}

# HELD LEVEL
# Q held at a level between two times at which no clock edge moves it, judged
# with the level and excursion tests above, on the times and Q values of a
# waveform. An excursion still open at the end counts, because no edge of Q
# ends the interval.
proc passrule::held {all_times all_values vdd from to level} {
    # ARGUMENTS
    set vdd [wave::positive vdd $vdd]
    foreach name {from to} {
        set $name [wave::not_negative $name [set $name]]
    }
    if {!($from < $to)} {
        return -code error "the interval must end after it begins, got $from to $to"
    }
    if {$level ni {0 1}} {
        return -code error "level must be 0 or 1, got \"$level\""
    }

    # INTERVAL
    set times [list $from]
    set values [list [wave::at $all_times $all_values $from]]
    foreach time $all_times value $all_values {
        if {$time > $from && $time < $to} {
            lappend times $time
            lappend values $value
        }
    }
    lappend times $to
    lappend values [wave::at $all_times $all_values $to]

    # LEVEL
    set direction [expr {$level ? 1 : -1}]
    set peak 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {$direction * ([lindex $values $i] - [lindex $values $peak]) > 0} {
            set peak $i
        }
    }
    set reached [expr {[lindex $values $peak] / $vdd}]
    set excursion [wave::excursion $times $values 0 [expr {[llength $values] - 1}] $direction $vdd 1]

    # VERDICT
    set reason ""
    set at [expr {[lindex $times $peak] * 1e9}]
    if {$direction > 0 && !($reached > 0.9)} {
        set reason [format "high level %.3f of VDD at %.2f ns" $reached $at]
    } elseif {$direction < 0 && !($reached < 0.1)} {
        set reason [format "low level %.3f of VDD at %.2f ns" $reached $at]
    } elseif {[llength $excursion]} {
        lassign $excursion depth when
        set reason [format "%s to %.3f of VDD at %.2f ns" [expr {$direction > 0 ? "dip" : "spike"}] \
            $depth [expr {$when * 1e9}]]
    }
    return [dict create pass [expr {$reason eq ""}] level $reached excursion $excursion reason $reason]
}
