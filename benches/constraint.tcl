namespace eval constraint_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell sn_presc23_x1

    # A case short of its constraint moves MC 30 % of the constraint's size
    # towards failing.
    variable shortfall 0.3

    variable axes {related_pin_transition constrained_pin_transition}
}

source [file join $constraint_bench::root char constraint.tcl]
source [file join $constraint_bench::root scripts verilog.tcl]

# LIBERTY
# Every entry of the setup_rising and hold_rising tables of MC against CLK,
# as lists of kind, MC edge, CLK slew, MC slew and constraint, all in s. The
# slews come from each table's own axes, whichever order its template gives.
proc constraint_bench::stated {path cell} {
    variable axes
    if {![file isfile $path] || ![file readable $path]} {
        return -code error "Liberty $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    if {[catch {
        set library [liberty_reader::parse $text]
        set time [expr {[lindex [liberty_reader::units $library] 0] * 1e-9}]
        set node [liberty_reader::group $library cell $cell]
        if {$node eq ""} {
            verilog::fail "there is no cell $cell"
        }
        set pin [liberty_reader::group $node pin MC]
        if {$pin eq ""} {
            verilog::fail "cell $cell has no pin MC"
        }

        set entries {}
        foreach kind {setup hold} {
            set arcs {}
            foreach timing [liberty_reader::children $pin group timing] {
                if {[liberty_reader::attribute $timing related_pin] eq "CLK"
                        && [liberty_reader::attribute $timing timing_type] eq "${kind}_rising"} {
                    lappend arcs $timing
                }
            }
            if {[llength $arcs] != 1} {
                verilog::fail "pin MC of cell $cell has [llength $arcs] ${kind}_rising arcs from CLK, not one"
            }
            foreach edge {rise fall} {
                lassign [liberty_reader::table $library [lindex $arcs 0] ${edge}_constraint \
                    "the ${kind}_rising arc of MC" $axes] clock_slews mc_slews rows
                foreach clock_slew $clock_slews row $rows {
                    foreach mc_slew $mc_slews value $row {
                        lappend entries [list $kind $edge [expr {$clock_slew * $time}] \
                            [expr {$mc_slew * $time}] [expr {$value * $time}]]
                    }
                }
            }
        }
    } message]} {
        return -code error "Liberty $path: $message"
    }
    return $entries
}

# CASES
# A constraint counts towards passing, so a case short of it has less.
proc constraint_bench::short {value} {
    variable shortfall
    expr {$value - $shortfall * abs($value)}
}

# Two cases for each entry: at the stated value, where the cell must divide
# as asked, and short of it, where it must not.
proc constraint_bench::cases {entries} {
    set cases {}
    foreach entry $entries {
        lassign $entry kind edge clock_slew mc_slew value
        lappend cases [list $kind $edge $clock_slew $mc_slew stated $value 1] \
            [list $kind $edge $clock_slew $mc_slew short [short $value] 0]
    }
    return $cases
}

proc constraint_bench::folder {case} {
    lassign $case kind edge clock_slew mc_slew point
    format "%s_%s_%gps_%gps_%s" $kind $edge [expr {$clock_slew * 1e12}] [expr {$mc_slew * 1e12}] $point
}

# REPORT
# One line for each case with its verdict, and the count of cases whose
# verdict is not the one asked. Signoff reads every "name = number" line, so
# the lines hold none.
proc constraint_bench::report {cases verdicts} {
    if {[llength $cases] != [llength $verdicts]} {
        return -code error "[llength $cases] cases but [llength $verdicts] verdicts"
    }
    set failures 0
    foreach case $cases verdict $verdicts {
        lassign $case kind edge clock_slew mc_slew point value asked
        if {$verdict ni {0 1}} {
            return -code error "verdict \"$verdict\" is neither 0 nor 1"
        }
        set words [expr {$verdict ? "works" : "fails"}]
        if {$verdict == $asked} {
            append words ", as it must"
        } else {
            append words [expr {$asked ? " where it must work" : " where it must fail"}]
            incr failures
        }
        set where [expr {$point eq "stated" ? "at the stated" : "30 % short at"}]
        puts [format "%s of MC %s, CLK slew %.0f ps, MC slew %.0f ps, %s %.3f ps: %s" $kind $edge \
            [expr {$clock_slew * 1e12}] [expr {$mc_slew * 1e12}] $where [expr {$value * 1e12}] $words]
    }
    return $failures
}

# MAIN
proc constraint_bench::fail {message} {
    divider::stop constraint $message
}

proc constraint_bench::main {} {
    global env
    variable root
    variable cell

    set inputs [divider::inputs constraint SIGNOFF_CORNER]
    set vdd [dict get $inputs vdd]
    set includes [dict get $inputs includes]
    set directory [file join [dict get $inputs directory] constraint]
    set liberty [file join $root lib sn13_dividers_$env(SIGNOFF_CORNER).lib]

    if {[catch {
        set cases [cases [stated $liberty $cell]]
        set folders {}
        foreach case $cases {
            lassign $case kind edge clock_slew mc_slew point offset
            set folder [file join $directory [folder $case]]
            divider::prepare $folder [constraint::deck $includes $vdd $kind $edge $clock_slew $mc_slew $offset]
            lappend folders $folder
        }
        # one instance for each corner
        divider::run $folders [divider::workers 3]

        set verdicts {}
        foreach case $cases folder $folders {
            lassign $case kind edge
            lappend verdicts [constraint::judge $folder $vdd $kind $edge]
        }
    } message]} {
        fail $message
    }
    puts "presc_constraint_failures = [report $cases $verdicts]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    constraint_bench::main
}
