namespace eval wave {}

# Accept plain decimals only. Tcl would otherwise read 010 as octal and take
# nan, inf and hex as numbers.
proc wave::number {text} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {
        return ""
    }
    return [scan $text %g]
}

# ARGUMENTS
proc wave::positive {name text} {
    set value [number $text]
    if {$value eq "" || $value <= 0} {
        return -code error "$name must be a positive number, got \"$text\""
    }
    return $value
}

proc wave::not_negative {name text} {
    set value [number $text]
    if {$value eq "" || $value < 0} {
        return -code error "$name must be zero or a positive number, got \"$text\""
    }
    return $value
}

proc wave::whole {name text} {
    if {![regexp {^[1-9]\d*$} $text]} {
        return -code error "$name must be a positive whole number, got \"$text\""
    }
    return $text
}

proc wave::column_number {text} {
    if {![regexp {^[1-9]\d*$} $text]} {
        return -code error "column must be 1 or more, got \"$text\""
    }
    return $text
}

# WINDOW
# From settle to settle + count periods, which the waveform must span. Allow
# 1 ppm at either end, because wrdata prints time with nine significant
# digits unless a deck asks for more, and settle*period rarely lands on the
# printed value.
proc wave::window {path times settle period count} {
    set start [expr {$settle * $period}]
    set stop [expr {($settle + $count) * $period}]
    if {[lindex $times 0] > $start * (1 + 1e-6)} {
        return -code error [format "%s begins at %.3f ns, after the window start at %.3f ns" \
            $path [expr {[lindex $times 0] * 1e9}] [expr {$start * 1e9}]]
    }
    if {[lindex $times end] < $stop * (1 - 1e-6)} {
        return -code error [format "%s ends at %.3f ns, before the window end at %.3f ns" \
            $path [expr {[lindex $times end] * 1e9}] [expr {$stop * 1e9}]]
    }
    list $start $stop
}

# EXCURSION
# A spike or dip is an excursion past the 10 % or 90 % line, after Q has
# settled beyond it, that comes back before the interval ends. The interval
# runs from sample first to sample last after a crossing in direction (1 up,
# -1 down). The result is the deepest level as a fraction of vdd and its
# time, or an empty list. With open set, an excursion that has not come back
# by sample last counts too, for an interval that ends before Q may move.
proc wave::excursion {times values first last direction vdd {open 0}} {
    set line [expr {$direction > 0 ? 0.9 : 0.1}]
    set settled 0
    set excursion ""
    set worst {}
    for {set i $first} {$i <= $last} {incr i} {
        set level [expr {[lindex $values $i] / $vdd}]
        if {$direction * ($level - $line) > 0} {
            if {$excursion ne ""} {
                set worst [deeper $worst $excursion $direction]
                set excursion ""
            }
            set settled 1
        } elseif {$settled} {
            if {$excursion eq "" || $direction * ($level - [lindex $excursion 0]) < 0} {
                set excursion [list $level [lindex $times $i]]
            }
        }
    }
    if {$open && $excursion ne ""} {
        set worst [deeper $worst $excursion $direction]
    }
    return $worst
}

proc wave::deeper {worst excursion direction} {
    if {![llength $worst] || $direction * ([lindex $excursion 0] - [lindex $worst 0]) < 0} {
        return $excursion
    }
    return $worst
}

# READ
# Rows of a wrdata file written with wr_singlescale (time, then one column per
# vector) as lists of numbers. The first row must have at least columns
# columns and every other row as many, time must increase, and the file must
# hold fewest rows or more.
proc wave::rows {path columns {fewest 1}} {
    if {![file isfile $path] || ![file readable $path]} {
        return -code error "waveform $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set rows {}
    set width 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        set row {}
        foreach field $fields {
            set value [number $field]
            if {$value eq ""} {
                set shown [string range [string trim $line] 0 59]
                return -code error "$path line $line_number is not a row of numbers: $shown"
            }
            lappend row $value
        }

        if {!$width} {
            set width [llength $row]
            if {$width < $columns} {
                return -code error "$path line $line_number has $width columns, fewer than $columns"
            }
        } elseif {[llength $row] != $width} {
            return -code error "$path line $line_number has [llength $row] columns, earlier rows have $width"
        }
        if {[llength $rows] && [lindex $row 0] <= [lindex $rows end 0]} {
            return -code error "$path line $line_number: time [lindex $fields 0] does not increase"
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        return -code error "$path holds no data rows"
    }
    if {[llength $rows] < $fewest} {
        return -code error "$path holds fewer than $fewest data rows"
    }
    return $rows
}

# One column of the rows
proc wave::column {rows index} {
    lmap row $rows {lindex $row $index}
}

# A dict of columns by name, time first, from a file with exactly one column
# for each name
proc wave::read {path names} {
    set width [expr {[llength $names] + 1}]
    set rows [rows $path $width 2]
    if {[llength [lindex $rows 0]] != $width} {
        return -code error "$path has [llength [lindex $rows 0]] columns, expected $width"
    }

    set result [dict create time [column $rows 0]]
    set index 0
    foreach name $names {
        dict set result $name [column $rows [incr index]]
    }
    return $result
}

# CROSSINGS
# First time after from at which values cross level in direction rise or
# fall, by linear interpolation between samples; empty when there is none.
proc wave::cross {times values level direction {from -Inf}} {
    set sign [dict get {rise 1 fall -1} $direction]
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set time [lindex $times $i]
        if {$time < $from} {
            continue
        }
        set before [expr {$sign * ([lindex $values [expr {$i - 1}]] - $level)}]
        set after [expr {$sign * ([lindex $values $i] - $level)}]
        if {$before < 0 && $after >= 0} {
            set time0 [lindex $times [expr {$i - 1}]]
            set crossing [expr {$time0 + ($time - $time0) * (-$before) / ($after - $before)}]
            if {$crossing >= $from} {
                return $crossing
            }
        }
    }
    return ""
}

proc wave::must_cross {times values level direction from what} {
    set time [cross $times $values $level $direction $from]
    if {$time eq ""} {
        return -code error [format "%s never crosses %.4g V (%s) after %.4f ns" \
            $what $level $direction [expr {$from * 1e9}]]
    }
    return $time
}

# TIMING
# Delay from the input's 50 % crossing to the output's, both in the given
# directions, and the output's 20 to 80 % transition time. The search starts at
# from, which lies before the input edge.
proc wave::edge {data input output vdd in_direction out_direction from} {
    set times [dict get $data time]
    set in [must_cross $times [dict get $data $input] [expr {0.5 * $vdd}] $in_direction $from $input]
    set out [must_cross $times [dict get $data $output] [expr {0.5 * $vdd}] $out_direction $in $output]

    # The 20 and 80 % crossings bracket the 50 % one in this transition.
    if {$out_direction eq "rise"} {
        set first 0.2
        set second 0.8
    } else {
        set first 0.8
        set second 0.2
    }
    set start [last_cross $times [dict get $data $output] [expr {$first * $vdd}] $out_direction $out]
    if {$start eq ""} {
        return -code error [format "%s has no %d %% crossing before its %s at %.4f ns" \
            $output [expr {round($first * 100)}] $out_direction [expr {$out * 1e9}]]
    }
    set end [must_cross $times [dict get $data $output] [expr {$second * $vdd}] $out_direction $out $output]
    return [dict create delay [expr {$out - $in}] transition [expr {$end - $start}] input $in output $out]
}

# Last crossing in direction at or before until
proc wave::last_cross {times values level direction until} {
    set sign [dict get {rise 1 fall -1} $direction]
    set found ""
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set time0 [lindex $times [expr {$i - 1}]]
        if {$time0 > $until} {
            break
        }
        set before [expr {$sign * ([lindex $values [expr {$i - 1}]] - $level)}]
        set after [expr {$sign * ([lindex $values $i] - $level)}]
        if {$before < 0 && $after >= 0} {
            set time [lindex $times $i]
            set crossing [expr {$time0 + ($time - $time0) * (-$before) / ($after - $before)}]
            if {$crossing <= $until} {
                set found $crossing
            }
        }
    }
    return $found
}

# INTEGRALS
# Trapezoidal integral of values over from to to, interpolating at both ends
proc wave::integral {times values from to} {
    if {!($from < $to)} {
        return -code error "integral from $from to $to is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        return -code error [format "integral from %.4f to %.4f ns lies outside the waveform, %.4f to %.4f ns" \
            [expr {$from * 1e9}] [expr {$to * 1e9}] [expr {[lindex $times 0] * 1e9}] [expr {[lindex $times end] * 1e9}]]
    }
    set sum 0.0
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set time0 [lindex $times [expr {$i - 1}]]
        set time1 [lindex $times $i]
        if {$time1 <= $from || $time0 >= $to} {
            continue
        }
        set value0 [lindex $values [expr {$i - 1}]]
        set value1 [lindex $values $i]
        set left [expr {max($time0, $from)}]
        set right [expr {min($time1, $to)}]
        set slope [expr {($value1 - $value0) / ($time1 - $time0)}]
        set at_left [expr {$value0 + $slope * ($left - $time0)}]
        set at_right [expr {$value0 + $slope * ($right - $time0)}]
        set sum [expr {$sum + 0.5 * ($at_left + $at_right) * ($right - $left)}]
    }
    return $sum
}

# Value at time, by linear interpolation
proc wave::at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        return -code error [format "time %.4f ns lies outside the waveform" [expr {$time * 1e9}]]
    }
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set time1 [lindex $times $i]
        if {$time1 >= $time} {
            set time0 [lindex $times [expr {$i - 1}]]
            set value0 [lindex $values [expr {$i - 1}]]
            return [expr {$value0 + ([lindex $values $i] - $value0) * ($time - $time0) / ($time1 - $time0)}]
        }
    }
    return [lindex $values end]
}

# CROSSINGS
# Direction (1 up, -1 down), time and sample index of each crossing of
# middle. A sample exactly at middle takes no side, so a crossing is counted
# once, interpolated between the last sample off the middle and the next one
# on the other side.
proc wave::crossings {times values middle} {
    set crossings {}
    set side 0
    set previous -1
    for {set i 0} {$i < [llength $values]} {incr i} {
        set value [lindex $values $i]
        if {$value == $middle} {
            continue
        }
        set now [expr {$value > $middle ? 1 : -1}]
        if {$side && $now != $side} {
            set time0 [lindex $times $previous]
            set value0 [lindex $values $previous]
            lappend crossings [list $now \
                [expr {$time0 + ($middle - $value0) * ([lindex $times $i] - $time0) / ($value - $value0)}] $i]
        }
        set side $now
        set previous $i
    }
    return $crossings
}
