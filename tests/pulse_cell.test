package require tcltest
namespace import ::tcltest::*

# SETTINGS
namespace eval cellpulse {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests pulse_cell]

    # power-up nets of each cell, as signoff/dividers.toml
    variable cells {
        sn_tspcdiv2_x1 {qb 1 y 1 x 0}
        sn_tspcdiv2_x2 {qb 1 y 1 x 0}
        sn_presc23_x1 {qb1 1 y1 1 x1 0 qb2 0 y2 1 x2 0}
        sn_tspcdiv2_gr {qb 1 y 1 x 0}
    }
    variable corners {tt ss ff}

    # running clock around the pulse, s
    variable period 1e-9
    # rising edges after the pulse's own edge
    variable after 3
    variable step 2e-12
}
source [file join $cellpulse::root scripts pulse_width.tcl]

# LIBERTY
# High and low widths of a cell's CLK, each a list of slew and width in s,
# read by the project's Liberty reader
proc cellpulse::widths {path cell} {
    set tables [pulse_width::read_tables $path $cell]
    set time [expr {[dict get $tables time] * 1e-9}]
    set result {}
    foreach side {high low} {
        lassign [dict get $tables $side] slews values
        set pairs {}
        foreach slew $slews value $values {
            if {!($value > 0)} {
                error "Liberty $path: cell $cell has a $side width of $value"
            }
            lappend pairs [expr {$slew * $time}] [expr {$value * $time}]
        }
        dict set result $side $pairs
    }
    return $result
}

# Supply and temperature that a Liberty states
proc cellpulse::conditions {path} {
    set channel [open $path r]
    set library [liberty_reader::parse [read $channel]]
    close $channel
    set vdd [liberty_reader::attribute $library nom_voltage]
    set temp [liberty_reader::attribute $library nom_temperature]
    if {![string is double -strict $vdd] || ![string is double -strict $temp]} {
        error "Liberty $path states no nom_voltage or nom_temperature"
    }
    list $vdd $temp
}

# STATES
# Rising edges before the pulse's own edge, and the mode, for each state of
# Q (of Q1 and Q for the prescaler) before that edge, from power-up
proc cellpulse::states {cell} {
    if {$cell eq "sn_presc23_x1"} {
        # by 3 from 00: 10, 01, 00; by 2 from 00: 10, 01, 10
        return {{3 by3 00} {1 by3 10} {2 by3 01} {3 by2 10} {2 by2 01}}
    }
    return {{2 by2 0} {3 by2 1}}
}

# Q after each of count rising edges from power-up
proc cellpulse::sequence {cell mode count} {
    set q1 0
    set q 0
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        if {$cell eq "sn_presc23_x1"} {
            set mc [expr {$mode eq "by3"}]
            set next [expr {!($q1 || ($q && $mc))}]
            set q $q1
            set q1 $next
        } else {
            set q [expr {!$q}]
        }
        lappend result $q
    }
    return $result
}

# CLOCK
# 50 % times of a running clock whose edge number index (from 0) is the
# pulse's own edge: the rise that closes a low phase cut to width, or the
# rise that opens a high phase cut to width
proc cellpulse::edges {side width index} {
    variable period
    variable after
    set half [expr {$period / 2}]
    set times {}
    set rise $half
    for {set k 0} {$k <= $index + $after} {incr k} {
        if {$k == $index && $side eq "low"} {
            set rise [expr {[lindex $times end] + $width}]
        }
        lappend times $rise
        if {$k == $index && $side eq "high"} {
            lappend times [expr {$rise + $width}]
            set rise [expr {$rise + $width + $half}]
        } else {
            lappend times [expr {$rise + $half}]
            set rise [expr {$rise + $period}]
        }
    }
    return $times
}

# Corners of a clock that starts low and crosses half of vdd at each time,
# each edge a ramp of the full swing in ramp seconds. Where two crossings
# come closer than a ramp, the edges meet halfway at a peak of the same
# slopes.
proc cellpulse::wave {vdd ramp times} {
    set slope [expr {$vdd / $ramp}]
    set points {}
    set level 0.0
    set count [llength $times]
    lappend points 0.0 0.0
    for {set i 0} {$i < $count} {incr i} {
        set time [lindex $times $i]
        set up [expr {$i % 2 == 0}]
        set begin [expr {$time - abs($level - $vdd / 2) / $slope}]
        set finish [expr {$time + $ramp / 2}]
        if {$i + 1 < $count} {
            set finish [expr {min($finish, ($time + [lindex $times [expr {$i + 1}]]) / 2)}]
        }
        set target [expr {max(0.0, min($vdd, $vdd / 2 + ($up ? 1 : -1) * $slope * ($finish - $time)))}]
        if {$begin > [lindex $points end-1] + 1e-16} {
            lappend points $begin $level
        }
        lappend points $finish $target
        set level $target
    }
    return $points
}

# DECK
proc cellpulse::deck {cell corner vdd temp netlist side slew width state} {
    global env
    variable cells
    variable step
    lassign $state index mode
    set times [edges $side $width $index]
    set points [wave $vdd [expr {$slew / 0.6}] $times]
    set stop [expr {[lindex $times end-1] + 1e-9}]
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set lines [list "* $cell $side pulse of [format %.4g [expr {$width * 1e12}]] ps at $corner" \
        ".lib $models mos_$corner" ".include $netlist" ".temp $temp"]
    if {$cell eq "sn_presc23_x1"} {
        lappend lines "xcell clk mc q vdd 0 $cell" [format "vmc mc 0 %.12g" [expr {$mode eq "by3" ? $vdd : 0}]]
    } else {
        lappend lines "xcell clk q vdd 0 $cell"
    }
    lappend lines "vvdd vdd 0 $vdd" \
        "vclk clk 0 pwl([join [lmap value $points {format %.12g $value}]])" \
        [format "cq q 0 %.12g" [expr {[verilog::load $cell] * 1e-12}]]
    set nodes {}
    foreach {net level} [dict get $cells $cell] {
        lappend nodes [format "v(xcell.%s)=%.12g" $net [expr {$level * $vdd}]]
    }
    lappend lines ".ic [join $nodes]" \
        [format ".tran %.12g %.12g 0 %.12g" [expr {$step / 10}] $stop $step] \
        .control "set wr_singlescale" run "wrdata wave.dat v(clk) v(q)" .endc .end
    return [list "[join $lines \n]\n" $times $stop]
}

# JUDGE
# Empty where Q follows expected (its level after each rising edge of times)
# and reaches 90 % or 10 % of vdd before the next rising edge, else the
# first fault. Rows are time, CLK and Q.
proc cellpulse::judge {rows vdd times stop expected} {
    if {[llength $rows] < 2} {
        error "the wave has [llength $rows] rows"
    }
    set rises {}
    foreach {rise fall} $times {
        lappend rises $rise
    }
    if {[llength $expected] != [llength $rises]} {
        error "[llength $expected] expected levels for [llength $rises] rising edges"
    }
    lappend rises $stop
    if {[lindex $rows end 0] < $stop * 0.999999} {
        error "the wave ends at [lindex $rows end 0] s, before $stop s"
    }

    # Q at each time by straight lines
    set ends [lrange $rises 1 end]
    set levels {}
    set index 0
    foreach time $ends {
        while {$index + 1 < [llength $rows] && [lindex $rows $index+1 0] < $time} {
            incr index
        }
        lassign [lindex $rows $index] t0 - q0
        lassign [lindex $rows [expr {min($index + 1, [llength $rows] - 1)}]] t1 - q1
        lappend levels [expr {$t1 > $t0 ? $q0 + ($q1 - $q0) * ($time - $t0) / ($t1 - $t0) : $q1}]
    }

    # 50 % crossings of Q and the edge interval each falls in
    set middle [expr {$vdd / 2}]
    set crossings [lrepeat [llength $expected] 0]
    set previous [lindex $rows 0 2]
    foreach row [lrange $rows 1 end] {
        lassign $row time - q
        if {($previous - $middle) * ($q - $middle) < 0 || ($q == $middle && $previous != $middle)} {
            if {$time < [lindex $rises 0]} {
                return [format "Q crosses half of VDD at %.3f ns, before the first edge" [expr {$time * 1e9}]]
            }
            set k 0
            while {$k + 1 < [llength $rises] && [lindex $rises $k+1] <= $time} {
                incr k
            }
            if {$k < [llength $expected]} {
                lset crossings $k [expr {[lindex $crossings $k] + 1}]
            }
        }
        set previous $q
    }

    set before 0
    foreach want $expected count $crossings level $levels rise [lrange $rises 0 end-1] {
        set at [format "%.3f ns" [expr {$rise * 1e9}]]
        if {$count != ($want != $before)} {
            return "Q crosses half of VDD $count times after the edge at $at, expected [expr {$want != $before}]"
        }
        set share [expr {$level / $vdd}]
        if {($want && !($share > 0.9)) || (!$want && !($share < 0.1))} {
            return [format "Q at %.3f of VDD before the edge after %s, expected %s" $share $at $want]
        }
        set before $want
    }
    return ""
}

# Rows of time, CLK and Q that ngspice wrote
proc cellpulse::rows {path} {
    if {![file isfile $path]} {
        error "no wave $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "$path: line \"$line\" has not three fields"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path: \"$field\" is not a number"
            }
        }
        lappend rows $fields
    }
    return $rows
}

# RUNS
# Every deck of one cell and corner at width table plus (sense 1) or less
# (sense -1) the tolerance, 5 % or 2 ps whichever is larger. The result is
# a dict from {side slew state} to the fault, empty where the cell divides.
proc cellpulse::cases {cell corner sense} {
    global env
    variable root
    variable scratch
    set liberty [file join $root lib sn13_dividers_$corner.lib]
    set netlist [file join $root build extracted $cell.spice]
    if {![file isfile $netlist]} {
        error "no extracted netlist $netlist"
    }
    lassign [conditions $liberty] vdd temp
    set init [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set channel [open $init r]
    set spiceinit "[read $channel]\nset num_threads=1\n"
    close $channel

    set folders {}
    set jobs {}
    dict for {side pairs} [widths $liberty $cell] {
        foreach {slew table} $pairs {
            set width [expr {$table + $sense * max(0.05 * $table, 2e-12)}]
            foreach state [states $cell] {
                lassign $state index mode name
                set folder [file join $scratch $cell $corner $sense $side[expr {round($slew * 1e12)}]_${mode}_$name]
                file delete -force $folder
                file mkdir $folder
                lassign [deck $cell $corner $vdd $temp $netlist $side $slew $width $state] text times stop
                foreach {file content} [list deck.sp $text .spiceinit $spiceinit] {
                    set channel [open [file join $folder $file] w]
                    puts -nonewline $channel $content
                    close $channel
                }
                lappend folders $folder
                lappend jobs [list $side $slew $mode $name] [list $folder $vdd $times $stop \
                    [sequence $cell $mode [expr {[llength $times] / 2}]] $width]
            }
        }
    }
    set script {cd "$1" && PDK=ihp-sg13g2 ngspice -b deck.sp > run.log 2>&1; echo $? > status}
    exec xargs -0 -n 1 -P [exec env -u OMP_NUM_THREADS nproc] sh -c $script sh << [join $folders \0]

    set result {}
    dict for {key job} $jobs {
        lassign $job folder vdd times stop expected width
        set status [file join $folder status]
        if {![file isfile $status]} {
            error "ngspice wrote no status in $folder"
        }
        set channel [open $status r]
        set code [string trim [read $channel]]
        close $channel
        if {$code ne "0"} {
            error "ngspice failed in $folder"
        }
        dict set result $key [list $width [judge [rows [file join $folder wave.dat]] $vdd $times $stop $expected]]
    }
    return $result
}

# Entries of side and slew where some state fails (sense 1) or every state
# divides (sense -1), with the width tried
proc cellpulse::misses {cell corner sense} {
    set entries {}
    dict for {key found} [cases $cell $corner $sense] {
        lassign $key side slew
        lassign $found width fault
        set entry [format "%s %g ps at %.1f ps" $side [expr {$slew * 1e12}] [expr {$width * 1e12}]]
        dict lappend entries $entry [expr {$fault eq ""}]
    }
    set result {}
    dict for {entry passes} $entries {
        set all [expr {[lsearch -exact $passes 0] < 0}]
        if {($sense > 0 && !$all) || ($sense < 0 && $all)} {
            lappend result $entry
        }
    }
    return $result
}

# JUDGE TESTS
# Q of a divider by 2 that toggles 100 ps after each rise of times, with a
# ramp of 20 ps, at 1 ps rows; flips adds toggles at other times
proc cellpulse::synthetic {vdd times stop {skip -1} {top 1.0}} {
    set toggles {}
    set k 0
    foreach {rise fall} $times {
        if {$k != $skip} {
            lappend toggles [expr {$rise + 100e-12}]
        }
        incr k
    }
    set rows {}
    set q 0.0
    set goal 0.0
    for {set n 0} {$n * 1e-12 <= $stop + 1e-15} {incr n} {
        set time [expr {$n * 1e-12}]
        set level 0.0
        set high 0
        foreach toggle $toggles {
            if {$time >= $toggle} {
                set high [expr {!$high}]
                set since [expr {$time - $toggle}]
            }
        }
        if {[llength $toggles] && $time >= [lindex $toggles 0]} {
            set share [expr {min(1.0, $since / 20e-12)}]
            set level [expr {$high ? $share * $top * $vdd : (1 - $share) * $top * $vdd}]
        }
        lappend rows [list $time 0.0 $level]
    }
    return $rows
}

test pulse_cell-0.1 {the judge passes a divider that toggles at every edge} -body {
    set times [cellpulse::edges low 50e-12 2]
    set stop [expr {[lindex $times end-1] + 1e-9}]
    cellpulse::judge [cellpulse::synthetic 1.2 $times $stop] 1.2 $times $stop \
        [cellpulse::sequence sn_tspcdiv2_x1 by2 [expr {[llength $times] / 2}]]
} -result {}

test pulse_cell-0.2 {the judge fails a pulse's edge that Q ignores} -body {
    set times [cellpulse::edges low 50e-12 2]
    set stop [expr {[lindex $times end-1] + 1e-9}]
    cellpulse::judge [cellpulse::synthetic 1.2 $times $stop 2] 1.2 $times $stop \
        [cellpulse::sequence sn_tspcdiv2_x1 by2 [expr {[llength $times] / 2}]]
} -result {Q crosses half of VDD 0 times after the edge at 2.050 ns, expected 1}

test pulse_cell-0.3 {the judge fails a level short of 90 % of VDD} -body {
    set times [cellpulse::edges high 50e-12 3]
    set stop [expr {[lindex $times end-1] + 1e-9}]
    cellpulse::judge [cellpulse::synthetic 1.2 $times $stop -1 0.89] 1.2 $times $stop \
        [cellpulse::sequence sn_tspcdiv2_x1 by2 [expr {[llength $times] / 2}]]
} -result {Q at 0.890 of VDD before the edge after 0.500 ns, expected 1}

test pulse_cell-0.4 {the judge passes a level just past 90 % of VDD} -body {
    set times [cellpulse::edges high 50e-12 3]
    set stop [expr {[lindex $times end-1] + 1e-9}]
    cellpulse::judge [cellpulse::synthetic 1.2 $times $stop -1 0.91] 1.2 $times $stop \
        [cellpulse::sequence sn_tspcdiv2_x1 by2 [expr {[llength $times] / 2}]]
} -result {}

test pulse_cell-0.5 {a wave that ends before the window} -body {
    set times [cellpulse::edges high 50e-12 3]
    set stop [expr {[lindex $times end-1] + 1e-9}]
    cellpulse::judge [cellpulse::synthetic 1.2 $times [expr {$stop - 0.5e-9}]] 1.2 $times $stop \
        [cellpulse::sequence sn_tspcdiv2_x1 by2 [expr {[llength $times] / 2}]]
} -returnCodes error -match glob -result {the wave ends at *}

test pulse_cell-0.6 {a garbled wave} -setup {
    file mkdir $cellpulse::scratch
    set path [file join $cellpulse::scratch garbled.dat]
    set channel [open $path w]
    puts $channel "0 0 0\n1e-12 0 nan0x"
    close $channel
} -body {
    cellpulse::rows $path
} -returnCodes error -match glob -result {*"nan0x" is not a number}

test pulse_cell-0.7 {the clock cuts the low phase before the pulse's own edge} -body {
    lmap time [cellpulse::edges low 20e-12 1] {format %.3f [expr {$time * 1e9}]}
} -result {0.500 1.000 1.020 1.520 2.020 2.520 3.020 3.520 4.020 4.520}

test pulse_cell-0.8 {the clock cuts the high phase that the pulse's own edge opens} -body {
    lmap time [cellpulse::edges high 20e-12 1] {format %.3f [expr {$time * 1e9}]}
} -result {0.500 1.000 1.500 1.520 2.020 2.520 3.020 3.520 4.020 4.520}

test pulse_cell-0.9 {a pulse narrower than its ramps is a peak of the same slopes} -body {
    lmap value [cellpulse::wave 1.2 100e-12 {1e-9 1.02e-9}] {format %.4g $value}
} -result {0 0 9.5e-10 0 1.01e-09 0.72 1.07e-09 0}

test pulse_cell-0.10 {the prescaler by 3 and by 2 from power-up} -body {
    list [cellpulse::sequence sn_presc23_x1 by3 6] [cellpulse::sequence sn_presc23_x1 by2 6]
} -result {{0 1 0 0 1 0} {0 1 0 1 0 1}}

test pulse_cell-0.11 {a Liberty with no such cell} -body {
    cellpulse::widths [file join $cellpulse::root lib sn13_dividers_tt.lib] nokit_cell
} -returnCodes error -match glob -result {*there is no cell nokit_cell}

test pulse_cell-0.12 {a width in the Liberty that is no number} -setup {
    file mkdir $cellpulse::scratch
    set channel [open [file join $cellpulse::root lib sn13_dividers_tt.lib] r]
    set text [read $channel]
    close $channel
    regsub {(timing_type : min_pulse_width;\s+rise_constraint[^\n]*\n[^\n]*\n\s*values \( \\\n\s*")[^,]*} $text {\1x0.05} text
    set path [file join $cellpulse::scratch garbled.lib]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
} -body {
    cellpulse::widths $path sn_tspcdiv2_x1
} -returnCodes error -match glob -result {*"x0.05" that is not a number}

test pulse_cell-0.13 {a Liberty with no stated temperature} -setup {
    file mkdir $cellpulse::scratch
    set channel [open [file join $cellpulse::root lib sn13_dividers_tt.lib] r]
    set text [read $channel]
    close $channel
    regsub {nom_temperature : [^;]*;} $text {} text
    set path [file join $cellpulse::scratch untempered.lib]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
} -body {
    cellpulse::conditions $path
} -returnCodes error -match glob -result {*states no nom_voltage or nom_temperature}

test pulse_cell-0.14 {a missing Liberty} -body {
    cellpulse::widths [file join $cellpulse::scratch nokit.lib] sn_tspcdiv2_x1
} -returnCodes error -match glob -result {Liberty * is missing}

# CELLS
# The Liberty's CLK pulse widths against the extracted cells. These decks
# and their judge are written apart from char/, so that a fault of the
# characteriser's own pulse runs cannot hide here too. Each case runs every entry of the cell's two tables in every state of Q,
# both modes for the prescaler. The 1 cases ask that a pulse 5 % or 2 ps
# above the table divides in every state, the 2 cases that one as much
# below it fails in some state.
set number 0
foreach corner $cellpulse::corners {
    foreach cell {sn_tspcdiv2_x1 sn_tspcdiv2_x2 sn_presc23_x1} {
        incr number
        test pulse_cell-1.$number "$cell at $corner divides at each width above the table" -body {
            cellpulse::misses $cell $corner 1
        } -result {}
        test pulse_cell-2.$number "$cell at $corner fails at each width below the table" -body {
            cellpulse::misses $cell $corner -1
        } -result {}
    }
}
foreach corner $cellpulse::corners {
    incr number
    test pulse_cell-1.$number "sn_tspcdiv2_gr at $corner divides at each width above the table" -body {
        cellpulse::misses sn_tspcdiv2_gr $corner 1
    } -result {}
    test pulse_cell-2.$number "sn_tspcdiv2_gr at $corner fails at each width below the table" -body {
        cellpulse::misses sn_tspcdiv2_gr $corner -1
    } -result {}
}

cleanupTests
