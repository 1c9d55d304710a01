source [file join [file dirname [file normalize [info script]]] study.tcl]

# doc/upset.md from the results that the upset and sweep benches left in a
# signoff run's folder, with the scan and step tables of the review scripts
proc usage {} {
    puts stderr "usage: tclsh upset/report.tcl SIGNOFF_FOLDER \[OUTPUT\]"
    exit 1
}
if {[llength $argv] < 1 || [llength $argv] > 2} {
    usage
}
set root $divider::root
set folder [lindex $argv 0]
set output [expr {[llength $argv] == 2 ? [lindex $argv 1] : [file join $root doc upset.md]}]

proc fail {message} {
    puts stderr "upset report: $message"
    exit 1
}

proc load {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {dict size $text}]} {
        fail "$path is not a dict"
    }
    return $text
}

# Results of each bench, by the corner that its folder names
proc found {folder name} {
    set paths [lsort [concat [glob -nocomplain -directory $folder -type f */$name] \
        [glob -nocomplain -directory $folder -type f */*/$name] \
        [glob -nocomplain -directory $folder -type f */*/*/$name]]]
    if {![llength $paths]} {
        fail "no $name under $folder"
    }
    return $paths
}

proc csv {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set rows {}
    set header ""
    foreach line $lines {
        if {[string match "#*" $line]} {
            continue
        }
        set fields [split $line ,]
        if {$header eq ""} {
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            fail "$path: a row has [llength $fields] fields, the header [llength $header]"
        }
        set row {}
        foreach key $header value $fields {
            dict set row $key $value
        }
        lappend rows $row
    }
    return $rows
}

# Instants in words, as 6.25, 12.5, 25 and 75 %
proc instants {list} {
    set words [lmap instant $list {format %g [expr {$instant * 100}]}]
    if {[llength $words] == 1} {
        return "[lindex $words 0] %"
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end] %"
}

# first line of a generated table, which names its writer and run
proc comment {path} {
    set channel [open $path r]
    set line [gets $channel]
    close $channel
    if {![string match "# written by *" $line]} {
        fail "$path does not begin with the line that names its writer"
    }
    return $line
}

proc fc {charge} {
    format %.3f [expr {$charge * 1e15}]
}

# STUDY
set upset_paths [found $folder upset.dict]
if {[llength $upset_paths] != 1} {
    fail "expected one upset.dict under $folder, found [llength $upset_paths]"
}
set study [load [lindex $upset_paths 0]]
set vdd [dict get $study vdd]
set lines {}
lappend lines "# Upset study of the Release 1 cells" ""
lappend lines "This file is written by \`tclsh upset/report.tcl\` from the folder of a run of \`signoff run signoff/dividers.toml\` (benches upset at tt and sweep at tt and ss), and from upset/scan.csv and upset/step.csv, which the review scripts upset/scan.tcl and upset/step.tcl write. Every figure below comes from those runs." ""
lappend lines "Every net of each cell but the supplies and the input pins is struck on the extracted netlist at tt ([format %g $vdd] V, 25 C) with a double-exponential current (rise 5 ps, fall 50 ps). A net above VDD/2 at the strike is pulled down, any other up. CLK runs at 1 GHz with 40 ps edges, Q carries the divider bench's load, and each strike lands at [instants $upset::instants] of the period after a rising edge in every state of the cell. A strike upsets the cell when Q's edges over the next four periods differ from the unstruck run's, an edge moved by more than 100 ps included. Qcrit is the least charge that upsets a net in any case, found by a log bisection of 8 steps, and the table gives the lowest charge that upset with the case that set it. The bracket starts at 0.25 to 4 times C VDD, where C is the net's total capacitance, measured from the largest step that a 0.1 fC test charge gives in any case. A net that is driven in every case gives back part of the test charge before its step peaks, so its C reads high (Q most of all). C VDD/2 is given beside Qcrit as a first-order figure only. The largest time step is [format %g [expr {[dict get $study step] * 1e12}]] ps (\"Time step\" below)." ""

set cells [dict get $study cells]
set results [dict get $study results]
set spacings [dict get $study spacings]
dict for {cell entry} $cells {
    set short [dict get $upset::cells $cell name]
    set cases [dict get $entry cases]
    set spacing [dict get $spacings $cell]
    lappend lines "## $cell" ""
    lappend lines "| net | node | C (fF) | C VDD/2 (fC) | Qcrit (fC) | case that set it |" "|---|---|---|---|---|---|"
    set order [lsort -real -index 1 [lmap net [dict get $entry nets] {
        set result [dict get $results $cell $net]
        list $net [expr {[dict get $result bound] eq "exact" ? [dict get $result charge] : Inf}]
    }]]
    foreach pair $order {
        set net [lindex $pair 0]
        set result [dict get $results $cell $net]
        set capacitance [dict get $result capacitance]
        set node [dict get $spacing nets $net node]
        if {[dict get $result bound] eq "exact"} {
            set charge [fc [dict get $result charge]]
            set case [dict get [lindex $cases [dict get $result case]] name]
        } else {
            set charge "above 200"
            set case "none up to 200 fC"
        }
        lappend lines [format "| %s | %s | %.3f | %s | %s | %s |" $net $node [expr {$capacitance * 1e15}] \
            [fc [expr {$capacitance * $vdd / 2}]] $charge $case]
    }
    set least [upset::least [dict get $results $cell]]
    lappend lines "" [format "The least Qcrit of %s is %s fC, on net %s (upset.%s_qcrit_min_fc). The sensitive nodes, those whose least net is below twice the cell's least, with the two least always counted, are %s." \
        $cell [fc [dict get $results $cell $least charge]] $least $short [join [dict get $spacing sensitive] {, }]] ""
    lappend lines "| node | nodes apart | distance (um) |" "|---|---|---|"
    dict for {pair distance} [dict get $spacing distances] {
        lassign $pair first second
        if {$first in [dict get $spacing sensitive] && $second in [dict get $spacing sensitive]} {
            lappend lines "| $first | $second | $distance |"
        }
    }
    lappend lines "" [format "The spacing of %s, the least distance between the source and drain diffusions of two sensitive nodes, is %s um, between %s (upset.%s_spacing_um)." \
        $cell [dict get $spacing distance] [join [dict get $spacing pair] { and }] $short] ""
}
# GR BESIDE X1
if {[dict exists $cells sn_tspcdiv2_gr] && [dict exists $cells sn_tspcdiv2_x1]} {
    lappend lines "## sn_tspcdiv2_gr beside sn_tspcdiv2_x1" ""
    lappend lines "The two cells have the same circuit, so their nets and nodes pair up by name." ""
    lappend lines "| net | node | x1 Qcrit (fC) | gr Qcrit (fC) | x1 C (fF) | gr C (fF) |" "|---|---|---|---|---|---|"
    foreach net [dict get $cells sn_tspcdiv2_x1 nets] {
        if {![dict exists $results sn_tspcdiv2_gr $net]} {
            fail "sn_tspcdiv2_gr has no net $net of sn_tspcdiv2_x1"
        }
        set row [list $net [dict get $spacings sn_tspcdiv2_x1 nets $net node]]
        foreach cell {sn_tspcdiv2_x1 sn_tspcdiv2_gr} {
            set result [dict get $results $cell $net]
            if {[dict get $result bound] eq "exact"} {
                lappend row [fc [dict get $result charge]]
            } else {
                lappend row "above 200"
            }
        }
        foreach cell {sn_tspcdiv2_x1 sn_tspcdiv2_gr} {
            lappend row [format %.3f [expr {[dict get $results $cell $net capacitance] * 1e15}]]
        }
        lappend lines "| [join $row { | }] |"
    }
    lappend lines "" "| node | nodes apart | x1 distance (um) | gr distance (um) |" "|---|---|---|---|"
    dict for {pair distance} [dict get $spacings sn_tspcdiv2_x1 distances] {
        set other none
        if {[dict exists $spacings sn_tspcdiv2_gr distances $pair]} {
            set other [dict get $spacings sn_tspcdiv2_gr distances $pair]
        }
        lappend lines "| [lindex $pair 0] | [lindex $pair 1] | $distance | $other |"
    }
    set ratio [expr {[dict get $spacings sn_tspcdiv2_gr distance] / double([dict get $spacings sn_tspcdiv2_x1 distance])}]
    lappend lines "" [format "The gr's sensitive nodes are %s, at least %s um apart, %.2f times the x1's %s um (goal gr_spacing_over_x1, at least 2)." \
        [join [dict get $spacings sn_tspcdiv2_gr sensitive] {, }] [dict get $spacings sn_tspcdiv2_gr distance] $ratio \
        [dict get $spacings sn_tspcdiv2_x1 distance]] ""
}

set cost [format "The study ran %d strikes and %d test charges in %.0f s" \
    [dict get $study strikes] [dict get $study tests] [dict get $study seconds]]
if {[dict exists $study cpu]} {
    append cost [format ", with %.0f s of CPU" [dict get $study cpu]]
}
lappend lines "$cost." ""

# SWEEP
lappend lines "## Independent sweep" ""
lappend lines "upset/sweep.tcl takes the least net of each cell, has the study bisect it at the corner, and then strikes it with 21 charges from 0.5 to 1.5 times that Qcrit in the case that set it, with its own decks and its own reading of Q's edges. The offset is the distance in sweep steps (5 % of Qcrit) between the first charge that upsets and the bisected Qcrit, at most 1 by row qcrit_sweep." ""
lappend lines "| corner | cell | net | bisected Qcrit (fC) | first upset in the sweep (fC) | offset (steps) |" "|---|---|---|---|---|---|"
foreach path [found $folder sweep.dict] {
    set sweep [load $path]
    dict for {cell entry} [dict get $sweep results] {
        dict for {net result} $entry {
            set first [dict get $result first]
            if {$first eq ""} {
                set upset "none up to 1.5 Qcrit"
            } else {
                set upset [fc [lindex [dict get $result charges] $first]]
            }
            lappend lines "| [dict get $sweep corner] | $cell | $net | [fc [dict get $result charge]] | $upset | [dict get $result offset] |"
        }
    }
}
lappend lines ""

# SCAN
lappend lines "## Strike-time scan" ""
lappend lines "upset/scan.tcl bisects each cell's least net at 16 instants over one period in each state, each case on its own, at tt. An instant whose Qcrit is more than 10 % below the figure at the two instants 25 % and 75 % joins the study's strike list, which now holds [instants $upset::instants]. \"above 200\" marks a case that survives 200 fC." ""
set scan [csv [file join $root upset scan.csv]]
lappend lines "The run: [string range [comment [file join $root upset scan.csv]] 2 end]." ""
set scanned [lsort -unique [lmap row $scan {list [dict get $row cell] [dict get $row net]}]]
foreach pair $scanned {
    lassign $pair cell net
    set rows [lmap row $scan {expr {[dict get $row cell] eq $cell && [dict get $row net] eq $net ? $row : [continue]}}]
    set states [lsort -unique [lmap row $rows {list [dict get $row mode] [dict get $row state]}]]
    set header "| instant |"
    set rule "|---|"
    foreach state $states {
        append header " [join $state { }] |"
        append rule "---|"
    }
    append header " least |"
    append rule "---|"
    lappend lines "$cell, net $net, Qcrit in fC:" "" $header $rule
    set instants [lsort -real -unique [lmap row $rows {dict get $row instant}]]
    foreach instant $instants {
        set line [format "| %g %% |" [expr {$instant * 100}]]
        set least Inf
        foreach state $states {
            foreach row $rows {
                if {[dict get $row instant] == $instant && [list [dict get $row mode] [dict get $row state]] eq $state} {
                    append line " [dict get $row qcrit_fc] |"
                    if {[string is double -strict [dict get $row qcrit_fc]]} {
                        set least [expr {min($least, [dict get $row qcrit_fc])}]
                    }
                }
            }
        }
        append line " [expr {$least == Inf ? "above 200" : $least}] |"
        lappend lines $line
        dict set leasts $instant $least
    }
    set pair_rows [lmap row $rows {expr {[dict get $row instant] in {0.2500 0.7500} &&
        [string is double -strict [dict get $row qcrit_fc]] ? [dict get $row qcrit_fc] : [continue]}}]
    if {![llength $pair_rows]} {
        fail "upset/scan.csv has no Qcrit of $cell net $net at 25 % or 75 %"
    }
    set figure [tcl::mathfunc::min {*}$pair_rows]
    set below {}
    dict for {instant least} $leasts {
        if {$least < 0.9 * $figure} {
            lappend below [format "%g %% (%s fC)" [expr {$instant * 100}] $least]
        }
    }
    if {[llength $below]} {
        lappend lines "" [format "Against %.4f fC at 25 %% and 75 %%, these instants are more than 10 %% lower: %s." \
            $figure [join $below {, }]] ""
    } else {
        lappend lines "" [format "No instant is more than 10 %% below %.4f fC, the figure at 25 %% and 75 %%." $figure] ""
    }
    unset leasts
}

# STEP
lappend lines "## Time step" ""
lappend lines "upset/step.tcl bisects the x1's least net in the case that set it with 14 steps on a fixed bracket, at several largest time steps. The study uses the largest step whose Qcrit lies within 1 % of the 1 ps run's." ""
lappend lines "| largest step (ps) | survived (fC) | upset (fC) | against 1 ps | run time (s) |" "|---|---|---|---|---|"
set steps [csv [file join $root upset step.csv]]
lappend lines "The run: [string range [comment [file join $root upset step.csv]] 2 end]." ""
set finest ""
foreach row $steps {
    if {[dict get $row step_ps] == 1} {
        set finest [dict get $row upset_fc]
    }
}
if {$finest eq ""} {
    fail "upset/step.csv has no 1 ps row"
}
foreach row $steps {
    lappend lines [format "| %s | %s | %s | %+.2f %% | %s |" [dict get $row step_ps] [dict get $row survived_fc] \
        [dict get $row upset_fc] [expr {([dict get $row upset_fc] / $finest - 1) * 100}] [dict get $row seconds]]
}
lappend lines ""

set channel [open $output w]
puts -nonewline $channel [join $lines \n]
close $channel
