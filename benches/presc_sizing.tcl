source [file join [file dirname [file normalize [info script]]] prescaler.tcl]

set cell $prescaler::cell
set cdl [file join $divider::root cdl $cell.cdl]
set sweep [file join $divider::root build presc_sizing]
set edge 40e-12
set load 10e-15
set low 0.25e9
set high 7.5e9
set steps [search::steps $low $high 1.01]
set workers [expr {min(2, [divider::cores])}]

# CANDIDATES
# Each is a name and the widths that differ from the schematic. Stage X of
# flip-flop 1 carries the mode logic, so its devices are the ones swept.
set candidates {
    drawn {}
    narrow_pull_up {MP2 0.55u MP3 0.55u MP4 0.55u}
    wide_pull_up {MP1 0.90u MP2 0.90u MP3 0.90u MP4 0.90u}
    wide_pull_down {MN1 0.55u MN2 0.55u MN3 0.55u}
    wide_both {MP1 0.90u MP2 0.90u MP3 0.90u MP4 0.90u MN1 0.55u MN2 0.55u MN3 0.55u}
}

# Each search is a candidate, process, VDD, temperature and mode.
set searches {}
foreach {name widths} $candidates {
    foreach temp {-40 125} {
        foreach mode {div2 div3} {
            lappend searches [list $name ss 1.08 $temp $mode]
        }
    }
}
foreach {process vdd} {tt 1.2 ff 1.32} {
    foreach temp {-40 125} {
        foreach mode {div2 div3} {
            lappend searches [list drawn $process $vdd $temp $mode]
        }
    }
}

proc deck {search frequency} {
    global cdl cell candidates edge load
    lassign $search name process vdd temp mode
    set includes [list ".lib cornerMOSlv.lib mos_$process" \
        [divider::subcircuit $cdl $cell [dict get $candidates $name]]]
    prescaler::deck $includes $mode $vdd $frequency $edge $load $temp
}

# Run every search's frequency of this round at once, one folder each.
proc round {label frequencies} {
    global searches sweep workers
    set folders {}
    foreach search $searches frequency $frequencies {
        set folder [file join $sweep [join $search _]_$label]
        divider::prepare $folder [deck $search $frequency]
        lappend folders $folder
    }
    divider::run $folders $workers

    set verdicts {}
    foreach search $searches frequency $frequencies folder $folders {
        divider::check $folder
        lassign $search name process vdd temp mode
        lappend verdicts [dict get [prescaler::judge $folder $mode $vdd $frequency] pass]
    }
    return $verdicts
}

# LOCKSTEP BISECTION
# The searches step together, so that every round fills the workers.
set started [clock milliseconds]
set count [llength $searches]
set lows [lrepeat $count $low]
set highs [lrepeat $count $high]
set bounds [lrepeat $count exact]
foreach verdict [round low $lows] search $searches {
    if {!$verdict} {
        puts stderr "[join $search] fails at the low end [expr {$low / 1e9}] GHz"
        exit 1
    }
}
foreach verdict [round high $highs] index [lsearch -all $searches *] {
    if {$verdict} {
        lset bounds $index lower
    }
}
for {set step 0} {$step < $steps} {incr step} {
    set middles {}
    foreach a $lows b $highs {
        lappend middles [expr {sqrt($a * $b)}]
    }
    foreach verdict [round step$step $middles] middle $middles index [lsearch -all $searches *] {
        if {[lindex $bounds $index] eq "lower"} {
            continue
        }
        if {$verdict} {
            lset lows $index $middle
        } else {
            lset highs $index $middle
        }
    }
}
foreach index [lsearch -all $searches *] {
    if {[lindex $bounds $index] eq "lower"} {
        lset lows $index $high
    }
}

# TABLE
set header {candidate process VDD temp mode {fmax GHz} bound}
set lines [list "# $cell sizing sweep" "" \
    "Schematic level, 40 ps CLK edges (20 to 80 %), 10 fF on Q, MC held at its level,\
    judged by the pass rule over 16 input cycles (divide by 2) or 18 (divide by 3) after\
    4 settling cycles, fmax by bisection in log frequency from [expr {$low / 1e9}] to\
    [expr {$high / 1e9}] GHz in $steps steps. Widths are in um." ""]
foreach {name widths} $candidates {
    lappend lines "- $name: [expr {[llength $widths] ? $widths : {the widths of cdl/$cell.cdl}}]"
}
lappend lines "" "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"
foreach search $searches value $lows bound $bounds {
    set row [list {*}$search [format %.3f [expr {$value / 1e9}]] $bound]
    puts [format "%-16s %-3s %5s %4s %s %7s %s" {*}$row]
    lappend lines "| [join $row { | }] |"
}
puts [format "%d searches of %d runs in %.1f s" $count [expr {$steps + 2}] \
    [expr {([clock milliseconds] - $started) / 1000.0}]]

# SLOW CLOCK
# A clocked run at 20 MHz, ff and 125 C, where dynamic nodes hold worst. The
# schematic has no junction areas, so this only shows that the order of the
# stage X devices does not lose the state; retention is judged extracted.
set rows {}
set folders {}
foreach mode {div2 div3} {
    set folder [file join $sweep slow_$mode]
    set includes [list ".lib cornerMOSlv.lib mos_ff" [divider::subcircuit $cdl $cell]]
    divider::prepare $folder [prescaler::deck $includes $mode 1.32 20e6 $edge $load 125]
    lappend folders $folder
}
divider::run $folders $workers
lappend lines "" "Clocked at 20 MHz, ff, 1.32 V, 125 C, widths of cdl/$cell.cdl:" "" \
    "| mode | edges | worst high | worst low | pass |" "|---|---|---|---|---|"
foreach mode {div2 div3} folder $folders {
    divider::check $folder
    set result [prescaler::judge $folder $mode 1.32 20e6]
    set row [list $mode [dict get $result edges] [format %.3f [dict get $result worst_high]] \
        [format %.3f [dict get $result worst_low]] [expr {[dict get $result pass] ? "yes" : "no"}]]
    puts "20 MHz ff 125 C [join $row]"
    lappend lines "| [join $row { | }] |"
}

file mkdir $sweep
set channel [open [file join $sweep table.md] w]
puts $channel [join $lines \n]
close $channel
