namespace eval pulse_width {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Widths are read at the specification's CLK edge and must agree with
    # OpenSTA within 1 ps.
    variable slew_ns 0.04
    variable tolerance_ns 0.001

    variable constraints {high rise_constraint low fall_constraint}
}

source [file join $pulse_width::root scripts verilog.tcl]

proc pulse_width::fail {message} {
    return -code error -errorcode {PULSE_WIDTH FAIL} $message
}

proc pulse_width::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# LIBERTY
# Least high and low pulse of the cell's CLK at the specification's slew in
# ns, and the cell's pins among CLK, MC and Q
proc pulse_width::read_widths {path cell} {
    variable slew_ns
    set tables [read_tables $path $cell]
    set widths [dict create pins [dict get $tables pins]]
    foreach pulse {high low} {
        dict set widths $pulse [width $path $tables $pulse $slew_ns]
    }
    return $widths
}

# Pins, time unit in ns, and index and values of each pulse's table
proc pulse_width::read_tables {path cell} {
    variable constraints
    if {![file isfile $path] || ![file readable $path]} {
        fail "Liberty $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    if {[catch {
        set library [liberty_reader::parse $text]
        set time [lindex [liberty_reader::units $library] 0]
        set node [liberty_reader::group $library cell $cell]
        if {$node eq ""} {
            fail "there is no cell $cell"
        }
        set pins {}
        foreach name {CLK MC Q} {
            if {[liberty_reader::group $node pin $name] ne ""} {
                lappend pins $name
            }
        }
        foreach name {CLK Q} {
            if {$name ni $pins} {
                fail "cell $cell has no pin $name"
            }
        }

        set arcs {}
        foreach timing [liberty_reader::children [liberty_reader::group $node pin CLK] group timing] {
            if {[liberty_reader::attribute $timing timing_type] eq "min_pulse_width"} {
                lappend arcs $timing
            }
        }
        if {[llength $arcs] != 1} {
            fail "pin CLK of cell $cell has [llength $arcs] min_pulse_width groups, not one"
        }

        set tables [dict create pins $pins time $time]
        dict for {pulse name} $constraints {
            dict set tables $pulse [constraint $library [lindex $arcs 0] $name]
        }
    } message]} {
        fail "Liberty $path: $message"
    }
    return $tables
}

# Width in ns of one pulse's table at a slew in ns
proc pulse_width::width {path tables pulse slew} {
    variable constraints
    set time [dict get $tables time]
    lassign [dict get $tables $pulse] index values
    set what "CLK slew in [dict get $constraints $pulse] of the min_pulse_width group"
    if {[catch {interpolate $index $values [expr {$slew / $time}] $time $what} width]} {
        fail "Liberty $path: $width"
    }
    expr {$width * $time}
}

# Index and values of a table over constrained_pin_transition alone
proc pulse_width::constraint {library timing name} {
    set what "$name of the min_pulse_width group"
    set found [liberty_reader::children $timing group $name]
    if {[llength $found] != 1} {
        fail "the min_pulse_width group of CLK has [llength $found] $name tables, not one"
    }
    set table [lindex $found 0]
    set template_name [lindex [dict get $table args] 0]
    if {$template_name eq "" || $template_name eq "scalar"} {
        fail "$what has no template, so its axis is unknown"
    }
    set template [liberty_reader::group $library lu_table_template $template_name]
    if {$template eq ""} {
        fail "$what names a template $template_name that the library lacks"
    }
    set first [liberty_reader::attribute $template variable_1]
    set second [liberty_reader::attribute $template variable_2]
    if {$first ne "constrained_pin_transition" || $second ne ""} {
        fail "template $template_name has variables \"$first\" and \"$second\", not constrained_pin_transition alone"
    }
    set index [liberty_reader::index $table $template index_1 $what]

    set found [liberty_reader::children $table complex values]
    if {[llength $found] != 1} {
        fail "$what has [llength $found] values lists"
    }
    set rows [dict get [lindex $found 0] args]
    if {[llength $rows] != 1} {
        fail "values of $what has [llength $rows] rows, not one"
    }
    set values [liberty_reader::numbers [lindex $rows 0] "values of $what"]
    if {[llength $values] != [llength $index]} {
        fail "values of $what has [llength $values] entries for [llength $index] in index_1"
    }
    list $index $values
}

# Linear between the two neighbouring index points, as OpenSTA reads a
# one-dimensional table, and never past either end
proc pulse_width::interpolate {index values slew time what} {
    lassign [liberty_reader::segment $index $slew $time $what ns] at share
    set left [lindex $values $at]
    set right [lindex $values $at+1]
    expr {$left + $share * ($right - $left)}
}

# DESIGN
proc pulse_width::design {cell pins} {
    set ports [join $pins ", "]
    set lines [list "module top ($ports);"]
    foreach pin $pins {
        lappend lines "  [expr {$pin eq "Q" ? "output" : "input"}] $pin;"
    }
    set connections {}
    foreach pin $pins {
        lappend connections ".$pin\($pin\)"
    }
    lappend lines "  $cell u0 ([join $connections {, }]);" endmodule
    return [join $lines \n]\n
}

proc pulse_width::script {liberty design} {
    variable slew_ns
    join [list \
        [list read_liberty $liberty] \
        [list read_verilog $design] \
        "link_design top" \
        "create_clock -name clk -period 1 \[get_ports CLK\]" \
        "set_input_transition $slew_ns \[get_ports CLK\]" \
        "report_check_types -min_pulse_width -digits 4 -max_count 1000 -no_line_splits" \
    ] \n
}

# OPENSTA
# Output of one sta run, which must end well and print no warning
proc pulse_width::run_sta {script run} {
    if {[auto_execok sta] eq ""} {
        fail "sta is not installed"
    }
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process status
        set first [lindex [split [string trim $output] \n] 0]
        if {$kind eq "CHILDSTATUS"} {
            fail "sta exits with status $status in the $run run: $first"
        }
        fail "sta fails in the $run run: $first"
    }
    foreach line [split $output \n] {
        if {[regexp {^(Warning|Error)\M} $line]} {
            fail "sta in the $run run: [string trim $line]"
        }
    }
    return $output
}

# Required and actual width and slack in ns of the high and the low pulse
# of each instance's CLK, from the table that report_check_types
# -min_pulse_width prints without -verbose. Lines of other instances are
# passed over.
proc pulse_width::checks {report instances} {
    set headers [lsearch -all -regexp [split $report \n] {^Pin\s+Width\s+Width\s+Slack$}]
    if {[llength $headers] != 1} {
        fail "the report has [llength $headers] pulse width tables, not one"
    }
    set checks [dict create]
    foreach line [split $report \n] {
        if {![regexp {\((high|low)\)} $line]} {
            continue
        }
        if {![regexp {^(\S+)/\S+ \((high|low)\)} $line - instance]} {
            fail "unparsed report line: [string trim $line]"
        }
        if {$instance ni $instances} {
            continue
        }
        if {![regexp {^\S+/CLK \((high|low)\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$} $line \
                - pulse required actual slack]
                || ![string is double -strict $required] || ![string is double -strict $actual]
                || ![string is double -strict $slack]} {
            fail "unparsed report line: [string trim $line]"
        }
        if {[dict exists $checks $instance $pulse]} {
            fail "the report has two $pulse checks of $instance/CLK"
        }
        dict set checks $instance $pulse [list $required $actual $slack]
    }
    foreach instance $instances {
        foreach pulse {high low} {
            if {![dict exists $checks $instance $pulse]} {
                fail "the report has no $pulse check of $instance/CLK"
            }
        }
    }
    return $checks
}

# Width in ns that OpenSTA requires of each pulse at u0/CLK
proc pulse_width::reported {liberty cell pins folder} {
    set design [file join $folder top.v]
    set script [file join $folder widths.tcl]
    write_text $design [design $cell $pins]
    write_text $script [script [file normalize $liberty] $design]
    set checks [checks [run_sta $script "one-instance"] u0]
    dict map {pulse check} [dict get $checks u0] {lindex $check 0}
}

# COMPARISON
# Difference in ns of the reported width from the table's
proc pulse_width::compare {table reported} {
    variable tolerance_ns
    set difference [expr {$reported - $table}]
    if {abs($difference) > $tolerance_ns} {
        fail [format "OpenSTA requires %.4f ns and the table gives %.4f ns, %.2f ps apart, more than %g ps" \
            $reported $table [expr {abs($difference) * 1e3}] [expr {$tolerance_ns * 1e3}]]
    }
    return $difference
}

# MAIN
proc pulse_width::main {arguments} {
    if {[llength $arguments] != 2} {
        fail "usage: tclsh scripts/pulse_width.tcl LIBERTY CELL"
    }
    lassign $arguments liberty cell
    set widths [read_widths $liberty $cell]

    set folder [exec mktemp -d -t pulse_width.XXXXXX]
    try {
        set reports [reported $liberty $cell [dict get $widths pins] $folder]
    } finally {
        file delete -force $folder
    }

    set disagreed {}
    foreach pulse {high low} {
        set table [dict get $widths $pulse]
        set reported [dict get $reports $pulse]
        puts [format "%-4s pulse: table %.4f ns, reported %.4f ns, difference %+.2f ps" \
            $pulse $table $reported [expr {($reported - $table) * 1e3}]]
        if {[catch {compare $table $reported} message]} {
            lappend disagreed "$pulse pulse of $cell: $message"
        }
    }
    if {[llength $disagreed]} {
        fail [join $disagreed "; "]
    }
    puts "pulse widths agree"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pulse_width::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
