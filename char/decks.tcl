namespace eval decks {
    # Largest time step of every transient, s
    variable step 5e-12
}

# NETLIST
# Inner nets of a subcircuit, from its device and parasitic lines
proc decks::nets {path cell} {
    if {![file isfile $path] || ![file readable $path]} {
        return -code error "netlist $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text

    set ports ""
    set nets {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {$ports eq ""} {
            if {$keyword eq ".subckt" && [string equal -nocase [lindex $fields 1] $cell]} {
                set ports [string tolower [lrange $fields 2 end]]
            }
            continue
        }
        if {$keyword eq ".ends"} {
            break
        }
        switch -glob -- $keyword {
            x* {set terminals [lrange $fields 1 4]}
            m* {set terminals [lrange $fields 1 4]}
            c* - r* {set terminals [lrange $fields 1 2]}
            "" - "\\**" {continue}
            default {
                return -code error "$path: line of $cell not understood: [string range $line 0 59]"
            }
        }
        foreach net [string tolower $terminals] {
            if {$net ni $ports && $net ni $nets && $net ne "0"} {
                lappend nets $net
            }
        }
    }
    if {$ports eq ""} {
        return -code error "$path holds no subcircuit $cell"
    }
    if {$keyword ne ".ends"} {
        return -code error "subcircuit $cell in $path has no .ends"
    }
    return [lsort $nets]
}

# CLOCK
# A piecewise-linear clock from 0 that starts low and toggles at each of the
# 50 % times given, with full ramps of the given length. A pulse narrower than
# its ramps becomes a triangle of the same slopes and 50 % width, which does
# not reach the other rail.
proc decks::clock {vdd ramp times} {
    set slope [expr {$vdd / $ramp}]
    set middle [expr {0.5 * $vdd}]
    set points [list 0 0]
    set level 0.0
    set count [llength $times]
    for {set i 0} {$i < $count} {incr i} {
        set time [lindex $times $i]
        set rising [expr {$level < $middle}]
        set start [expr {$time - abs($level - $middle) / $slope}]
        set previous [lindex $points end-1]
        if {$start < $previous - 1e-18 || ($i == 0 && $start <= 0)} {
            return -code error [format "clock edge at %.4f ns starts before the previous one ends" \
                [expr {$time * 1e9}]]
        }

        # The edge turns halfway to the next 50 % time if it has not reached
        # the rail by then.
        set end [expr {$time + $middle / $slope}]
        if {$i + 1 < $count} {
            set end [expr {min($end, 0.5 * ($time + [lindex $times [expr {$i + 1}]]))}]
        }
        set swing [expr {$slope * ($end - $start)}]
        set target [expr {$rising ? $level + $swing : $level - $swing}]
        # a triangle's apex is both the end of one edge and the start of the next
        if {$start > $previous + 1e-18} {
            lappend points [format %.12g $start] [format %.12g $level]
        }
        lappend points [format %.12g $end] [format %.12g $target]
        set level $target
    }
    return "pwl([join $points])"
}

# Ramp length of a 20 to 80 % slew
proc decks::ramp {slew} {
    expr {$slew / 0.6}
}

# TRANSIENT
# A run of the cell with its clock and load, from the power-up state, that
# writes time, v(clk), v(q), i(vclk) and i(vvdd), then the inner nets given.
# A prescaler takes the source of its MC, and i(vmc) follows the nets where
# asked.
proc decks::transient {title models netlist cell vdd clock load start stop {probes {}} {largest ""} {mc ""} {current 0}} {
    if {$largest eq ""} {
        set largest $decks::step
    }
    set lines [list "* $title" {*}$models ".include $netlist" ""]
    if {$mc eq ""} {
        lappend lines "xdut clk q vdd 0 $cell"
    } else {
        lappend lines "xdut clk mc q vdd 0 $cell" "vmc mc 0 $mc"
    }
    lappend lines "vvdd vdd 0 $vdd"
    lappend lines "vclk clk 0 $clock"
    lappend lines [format "cload q 0 %.12g" $load]

    set conditions {}
    foreach {net level} $start {
        if {$level eq "vdd"} {
            set level $vdd
        }
        lappend conditions "v(xdut.[string tolower $net])=$level"
    }
    lappend lines ".ic [join $conditions]"
    lappend lines [format ".tran %.12g %.12g 0 %.12g" [expr {$largest / 10}] $stop $largest]

    set vectors {v(clk) v(q) i(vclk) i(vvdd)}
    foreach net $probes {
        lappend vectors "v(xdut.$net)"
    }
    if {$mc ne "" && $current} {
        lappend vectors "i(vmc)"
    }
    lappend lines "" .control "set wr_singlescale" run "wrdata wave.dat [join $vectors]" .endc .end
    return "[join $lines \n]\n"
}

# LEAKAGE
# A DC operating point of each state at once, every state a copy of the cell
# with its own supplies and its nets set as a transient left them. Each
# state is a list of CLK level and a dict of net voltages (q among them),
# and for a prescaler the MC level.
proc decks::leakage {title models netlist cell vdd states} {
    set lines [list "* $title" {*}$models ".include $netlist" ""]
    set prints {}
    set index 0
    foreach state $states {
        lassign $state clock nets mc
        if {$mc eq ""} {
            lappend lines ".subckt state$index" "xdut clk q vdd 0 $cell"
        } else {
            lappend lines ".subckt state$index" "xdut clk mc q vdd 0 $cell" "vmc mc 0 $mc"
        }
        lappend lines "vvdd vdd 0 $vdd" \
            "vclk clk 0 $clock" \
            ".ends" \
            "x$index state$index"
        dict for {net voltage} $nets {
            if {$net eq "q"} {
                lappend lines [format ".nodeset v(x%d.q)=%.12g" $index $voltage]
            } else {
                lappend lines [format ".nodeset v(x%d.xdut.%s)=%.12g" $index $net $voltage]
            }
        }
        set power "-($vdd) * i(v.x$index.vvdd) - ($clock) * i(v.x$index.vclk)"
        if {$mc ne ""} {
            append power " - ($mc) * i(v.x$index.vmc)"
        }
        lappend prints "let power$index = $power" \
            "print power$index" \
            "let q$index = v(x$index.q)" \
            "print q$index"
        incr index
    }
    lappend lines "" .control op {*}$prints .endc .end
    return "[join $lines \n]\n"
}

# PRINTS
# Values that ngspice printed as "name = number" in a log, every name given
# exactly once
proc decks::prints {path names} {
    if {![file isfile $path] || ![file readable $path]} {
        return -code error "ngspice log $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set values {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S*)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            return -code error "$path prints $name twice"
        }
        set number [wave::number $value]
        if {$number eq ""} {
            return -code error "$path prints $name as \"$value\", not a number"
        }
        dict set values $name $number
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            return -code error "$path does not print $name"
        }
    }
    return $values
}
