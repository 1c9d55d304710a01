namespace eval slack {}

proc slack::fail {message} {
    return -code error -errorcode {SLACK FAIL} $message
}

proc slack::read_text {path} {
    if {![file readable $path]} {
        fail "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# TIMING
# Worst slack of one report_checks section of the finish report, where each
# path group gives its worst path.
proc slack::section {text path title} {
    set inside 0
    set found 0
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^=+$} $line]} {
            set inside 0
            continue
        }
        if {[string trim $line] eq "finish $title"} {
            if {$found} {
                fail "$path: section $title appears twice"
            }
            set inside 1
            set found 1
            continue
        }
        if {!$inside || ![string match *slack* $line]} {
            continue
        }
        if {![regexp {^\s*(-?[0-9]+\.[0-9]+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value state]} {
            fail "$path: unparsed slack line in $title: [string trim $line]"
        }
        if {($state eq "MET") != ($value >= 0)} {
            fail "$path: slack $value is marked $state in $title"
        }
        lappend values $value
    }
    if {!$found} {
        fail "$path: no section $title"
    }
    if {![llength $values]} {
        fail "$path: no path in $title"
    }
    return [tcl::mathfunc::min {*}$values]
}

# Worst setup and hold slack in ns. The setup figure must equal the report's
# own worst slack line.
proc slack::timing {path} {
    set text [read_text $path]
    set setup [section $text $path "report_checks -path_delay max"]
    set hold [section $text $path "report_checks -path_delay min"]
    set lines [regexp -all -inline -line {^worst slack max (\S+)$} $text]
    if {[llength $lines] != 2} {
        fail "$path: no single worst slack max line"
    }
    set worst [lindex $lines 1]
    if {![string is double -strict $worst] || $worst != $setup} {
        fail "$path: worst slack max $worst differs from the worst setup path $setup"
    }
    return [list $setup $hold]
}

# AREA AND CELLS
# Design area, utilisation and the cell type table from the finish log
proc slack::usage {path} {
    set text [read_text $path]
    set areas [regexp -all -inline -line {^Design area (\S+) um\^2 (\S+)% utilization\.$} $text]
    if {[llength $areas] != 3} {
        fail "$path: no single design area line"
    }
    lassign $areas -> area utilisation
    foreach value [list $area $utilisation] {
        if {![string is double -strict $value]} {
            fail "$path: design area line holds $value"
        }
    }

    set start [string first "Cell type report:" $text]
    if {$start < 0} {
        fail "$path: no cell type report"
    }
    set counts {}
    set total ""
    foreach line [lrange [split [string range $text $start end] \n] 1 end] {
        if {![regexp {^\s+(\S.*?)\s+([0-9]+)\s+([0-9.]+)$} $line -> kind count]} {
            fail "$path: unparsed cell type line: [string trim $line]"
        }
        if {$kind eq "Total"} {
            set total $count
            break
        }
        dict set counts [string map {" " _ - _} [string tolower $kind]] $count
    }
    if {$total eq ""} {
        fail "$path: cell type report has no total"
    }
    set sum [tcl::mathop::+ 0 {*}[dict values $counts]]
    if {$sum != $total} {
        fail "$path: cell types add up to $sum, not the total $total"
    }
    return [list $area $utilisation $counts $total]
}

# Die width and height in um from the final DEF
proc slack::die {path} {
    set text [read_text $path]
    if {![regexp -line {^UNITS DISTANCE MICRONS ([0-9]+) ;$} $text -> units]} {
        fail "$path: no UNITS DISTANCE MICRONS line"
    }
    if {![regexp -line {^DIEAREA \( (-?[0-9]+) (-?[0-9]+) \) \( (-?[0-9]+) (-?[0-9]+) \) ;$} $text -> x0 y0 x1 y1]} {
        fail "$path: no two-corner DIEAREA line"
    }
    if {$x1 <= $x0 || $y1 <= $y0} {
        fail "$path: DIEAREA is empty"
    }
    return [list [expr {($x1 - $x0) / double($units)}] [expr {($y1 - $y0) / double($units)}]]
}

# REPORT
proc slack::report {finish log def} {
    lassign [timing $finish] setup hold
    lassign [usage $log] area utilisation counts total
    lassign [die $def] width height
    set lines {}
    lappend lines [format "setup_slack_ns = %.2f" $setup]
    lappend lines [format "hold_slack_ns = %.2f" $hold]
    lappend lines [format "die_width_um = %.2f" $width]
    lappend lines [format "die_height_um = %.2f" $height]
    lappend lines "design_area_um2 = $area"
    lappend lines "utilisation_percent = $utilisation"
    dict for {kind count} $counts {
        lappend lines "cells_$kind = $count"
    }
    lappend lines "cells_total = $total"
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh slack.tcl 6_finish.rpt 6_report.log 6_final.def"
        exit 2
    }
    if {[catch {puts [slack::report {*}$argv]} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
