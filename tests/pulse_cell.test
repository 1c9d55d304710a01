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
    # pulses in a train, and the other phase between them and before the
    # first, s
    variable pulses 6
    variable gap 1e-9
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

# Entries tried: each slew of a table (which table), or one slew between
# each pair of neighbouring slews with the width that OpenSTA interpolates
# there (which between). Each is side, slew, table width and
# the width tried, table plus (sense 1) or less (sense -1) the tolerance,
# 5 % or 2 ps whichever is larger.
proc cellpulse::points {path cell which sense} {
    if {$which ni {table between}} {
        error "entries must be table or between, got \"$which\""
    }
    set result {}
    dict for {side pairs} [widths $path $cell] {
        set index {}
        set values {}
        foreach {slew value} $pairs {
            lappend index $slew
            lappend values $value
        }
        set slews $index
        if {$which eq "between"} {
            set slews [between $index]
        }
        foreach slew $slews {
            set table [pulse_width::interpolate $index $values $slew 1e9 "CLK slew of the $side width"]
            lappend result [list $side $slew $table [expr {$table + $sense * max(0.05 * $table, 2e-12)}]]
        }
    }
    return $result
}

# One slew between each pair of neighbouring slews, s: 40 ps in the pair
# that holds it, else the middle. A slew read from a Liberty in ns is not
# exactly 40e-12, hence the margins.
proc cellpulse::between {index} {
    set result {}
    foreach left [lrange $index 0 end-1] right [lrange $index 1 end] {
        if {$left < 39.999e-12 && 40.001e-12 < $right} {
            lappend result 40e-12
        } else {
            lappend result [expr {($left + $right) / 2}]
        }
    }
    return $result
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

# 50 % times of a running clock for lead rising edges, then count pulses
# of side, each width, with gap between them and before the first. The
# first pulse's own edge is rising edge lead (from 0), so a train starts in
# the state of Q that a cut pulse at that edge finds.
proc cellpulse::train {side width count lead} {
    variable period
    variable gap
    if {$side eq "low" && $lead < 1} {
        error "a train of low pulses needs a rising edge before it"
    }
    set half [expr {$period / 2}]
    set times {}
    set rise $half
    for {set k 0} {$k < $lead} {incr k} {
        lappend times $rise [expr {$rise + $half}]
        set rise [expr {$rise + $period}]
    }
    if {$side eq "low"} {
        lset times end [expr {[lindex $times end-1] + $gap}]
    }
    for {set k 0} {$k < $count} {incr k} {
        if {$side eq "high"} {
            set rise [expr {[llength $times] ? [lindex $times end] + $gap : $half}]
            lappend times $rise [expr {$rise + $width}]
        } else {
            set rise [expr {[lindex $times end] + $width}]
            lappend times $rise [expr {$rise + $gap}]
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
# Text of a deck whose CLK crosses half of vdd at each of times, and its end
proc cellpulse::deck {cell corner vdd temp netlist slew times mode title} {
    global env
    variable cells
    variable step
    set points [wave $vdd [expr {$slew / 0.6}] $times]
    set stop [expr {[lindex $times end-1] + 1e-9}]
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set lines [list "* $cell $title at $corner" ".lib $models mos_$corner" ".include $netlist" ".temp $temp"]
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
    return [list "[join $lines \n]\n" $stop]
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
# Decks of one cell and corner at each point (see points), one for each
# state of Q in which the cut pulse or the train's first pulse comes. The
# result is a list of the point, the deck's name and the fault, empty where
# the cell divides.
proc cellpulse::outcomes {cell corner clock points} {
    global env
    variable root
    variable scratch
    variable pulses
    if {$clock ni {cut train}} {
        error "clock must be cut or train, got \"$clock\""
    }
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
    foreach point $points {
        lassign $point side slew table width
        foreach state [states $cell] {
            lassign $state index mode name
            if {$clock eq "cut"} {
                set times [edges $side $width $index]
            } else {
                set times [train $side $width $pulses $index]
            }
            set title [format "%s %s pulse of %.4g ps, %s %s" $clock $side [expr {$width * 1e12}] $mode $name]
            set label [format "%s_%s%g_%.4g_%s_%s" $clock $side [expr {round($slew * 1e13) / 10.0}] \
                [expr {$width * 1e12}] $mode $name]
            set folder [file join $scratch $cell $corner $label]
            file delete -force $folder
            file mkdir $folder
            lassign [deck $cell $corner $vdd $temp $netlist $slew $times $mode $title] text stop
            foreach {file content} [list deck.sp $text .spiceinit $spiceinit] {
                set channel [open [file join $folder $file] w]
                puts -nonewline $channel $content
                close $channel
            }
            lappend folders $folder
            lappend jobs [list $point "$mode $name" $folder $times $stop \
                [sequence $cell $mode [expr {[llength $times] / 2}]]]
        }
    }
    # xargs runs its command once even with no folders
    if {[llength $folders]} {
        set script {cd "$1" && PDK=ihp-sg13g2 ngspice -b deck.sp > run.log 2>&1; echo $? > status}
        exec xargs -0 -n 1 -P [exec env -u OMP_NUM_THREADS nproc] sh -c $script sh << [join $folders \0]
    }

    set result {}
    foreach job $jobs {
        lassign $job point name folder times stop expected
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
        lappend result [list $point $name [judge [rows [file join $folder wave.dat]] $vdd $times $stop $expected]]
    }
    return $result
}

# Points where some deck of a clock fails (sense 1), or where every deck of
# every clock divides (sense -1). A later clock runs only the points that
# every earlier one left dividing. The widths are the corner's committed
# Liberty's unless another is given.
proc cellpulse::misses {cell corner which sense clocks {liberty ""}} {
    if {$liberty eq ""} {
        set liberty [file join $cellpulse::root lib sn13_dividers_$corner.lib]
    }
    set points [points $liberty $cell $which $sense]
    set faults {}
    foreach clock $clocks {
        foreach outcome [outcomes $cell $corner $clock $points] {
            lassign $outcome point name fault
            if {$fault ne ""} {
                dict set faults $point $clock
            }
        }
        if {$sense < 0} {
            set points [lmap point $points {
                if {[dict exists $faults $point]} continue
                set point
            }]
        }
    }
    if {$sense > 0} {
        set points [lmap point $points {
            if {![dict exists $faults $point]} continue
            set point
        }]
    }
    lmap point $points {
        lassign $point side slew table width
        format "%s %g ps at %.1f ps" $side [expr {round($slew * 1e13) / 10.0}] [expr {$width * 1e12}]
    }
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

test pulse_cell-0.15 {a train of high pulses with 1 ns between them, after one rising edge} -body {
    lmap time [cellpulse::train high 50e-12 3 1] {format %.3f [expr {$time * 1e9}]}
} -result {0.500 1.000 2.000 2.050 3.050 3.100 4.100 4.150}

test pulse_cell-0.16 {a train of low pulses after two rising edges} -body {
    lmap time [cellpulse::train low 50e-12 2 2] {format %.3f [expr {$time * 1e9}]}
} -result {0.500 1.000 1.500 2.500 2.550 3.550 3.600 4.600}

test pulse_cell-0.26 {a train of low pulses with no rising edge before it} -body {
    cellpulse::train low 50e-12 2 0
} -returnCodes error -result {a train of low pulses needs a rising edge before it}

test pulse_cell-0.27 {no points run no deck and leave nothing behind} -setup {
    set here [pwd]
    set folder [file join $cellpulse::scratch empty]
    file delete -force $folder
    file mkdir $folder
    cd $folder
} -body {
    list [cellpulse::outcomes sn_tspcdiv2_x1 tt cut {}] [glob -nocomplain -directory $folder *]
} -cleanup {
    cd $here
} -result {{} {}}

test pulse_cell-0.17 {the judge fails a train whose third pulse Q ignores} -body {
    set times [cellpulse::train high 50e-12 5 0]
    set stop [expr {[lindex $times end-1] + 1e-9}]
    list [cellpulse::judge [cellpulse::synthetic 1.2 $times $stop] 1.2 $times $stop \
        [cellpulse::sequence sn_tspcdiv2_x1 by2 5]] \
        [cellpulse::judge [cellpulse::synthetic 1.2 $times $stop 2] 1.2 $times $stop \
        [cellpulse::sequence sn_tspcdiv2_x1 by2 5]]
} -result {{} {Q crosses half of VDD 0 times after the edge at 2.600 ns, expected 1}}

test pulse_cell-0.18 {40 ps or the middle between each pair of slews} -body {
    list [lmap slew [cellpulse::between {10e-12 150e-12}] {expr {round($slew * 1e12)}}] \
        [lmap slew [cellpulse::between {10e-12 20e-12 150e-12}] {expr {round($slew * 1e12)}}] \
        [lmap slew [cellpulse::between {10e-12 40e-12 150e-12}] {expr {round($slew * 1e12)}}]
} -result {40 {15 40} {25 95}}

# Widths of tests/cases/pulse_cell/three_slews.lib by hand: high 65 ps at
# 25 ps (50 + 15/30 of 30) and 115 ps at 95 ps (80 + 55/110 of 70), low 40
# and 80 ps. 5 % of 40 ps is 2 ps, of 30 ps less than 2 ps.
test pulse_cell-0.19 {the widths between the slews are OpenSTA's interpolation plus 5 % or 2 ps} -body {
    lmap point [cellpulse::points [file join $cellpulse::root tests cases pulse_cell three_slews.lib] \
        sn_tspcdiv2_x1 between 1] {
        lassign $point side slew table width
        format "%s %g %.2f %.2f" $side [expr {round($slew * 1e12)}] [expr {$table * 1e12}] [expr {$width * 1e12}]
    }
} -result {{high 25 65.00 68.25} {high 95 115.00 120.75} {low 25 40.00 42.00} {low 95 80.00 84.00}}

test pulse_cell-0.20 {the widths at the slews less 5 % or 2 ps} -body {
    lmap point [cellpulse::points [file join $cellpulse::root tests cases pulse_cell three_slews.lib] \
        sn_tspcdiv2_x1 table -1] {
        lassign $point side slew table width
        format "%s %g %.2f" $side [expr {round($slew * 1e12)}] [expr {$width * 1e12}]
    }
} -result {{high 10 47.50} {high 40 76.00} {high 150 142.50} {low 10 28.00} {low 40 47.50} {low 150 104.50}}

test pulse_cell-0.21 {an unknown set of entries} -body {
    cellpulse::points [file join $cellpulse::root tests cases pulse_cell three_slews.lib] sn_tspcdiv2_x1 middle 1
} -returnCodes error -result {entries must be table or between, got "middle"}

test pulse_cell-0.22 {an unknown clock} -body {
    cellpulse::outcomes sn_tspcdiv2_x1 tt steady {}
} -returnCodes error -result {clock must be cut or train, got "steady"}

set cellpulse::case [file join $cellpulse::root tests cases pulse_cell three_slews.lib]

# Outcomes stood in by a table of faults by clock and side, so that misses
# is tried without ngspice
proc cellpulse::canned {faults} {
    rename ::cellpulse::outcomes ::cellpulse::outcomes_kept
    proc ::cellpulse::outcomes {cell corner clock points} [format {
        set result {}
        foreach point $points {
            lappend result [list $point run [dict get {%s} $clock [lindex $point 0]]]
        }
        return $result
    } $faults]
}

proc cellpulse::restore {} {
    rename ::cellpulse::outcomes {}
    rename ::cellpulse::outcomes_kept ::cellpulse::outcomes
}

test pulse_cell-0.23 {a width below the table that fails in the cut clock alone or in the train alone is no miss} -setup {
    cellpulse::canned {cut {high fails low {}} train {high {} low fails}}
} -body {
    cellpulse::misses sn_tspcdiv2_x1 tt table -1 {cut train} $cellpulse::case
} -cleanup {
    cellpulse::restore
} -result {}

test pulse_cell-0.24 {a width below the table that divides in both clocks is a miss} -setup {
    cellpulse::canned {cut {high {} low fails} train {high {} low {}}}
} -body {
    cellpulse::misses sn_tspcdiv2_x1 tt table -1 {train cut} $cellpulse::case
} -cleanup {
    cellpulse::restore
} -result {{high 10 ps at 47.5 ps} {high 40 ps at 76.0 ps} {high 150 ps at 142.5 ps}}

test pulse_cell-0.25 {a width above the table that fails in some deck is a miss} -setup {
    cellpulse::canned {cut {high {} low fails} train {high fails low {}}}
} -body {
    list [cellpulse::misses sn_tspcdiv2_x1 tt table 1 cut $cellpulse::case] \
        [cellpulse::misses sn_tspcdiv2_x1 tt table 1 train $cellpulse::case]
} -cleanup {
    cellpulse::restore
} -result {{{low 10 ps at 32.0 ps} {low 40 ps at 52.5 ps} {low 150 ps at 115.5 ps}} {{high 10 ps at 52.5 ps} {high 40 ps at 84.0 ps} {high 150 ps at 157.5 ps}}}

# CELLS
# The Liberty's CLK pulse widths against the extracted cells. These decks
# and their judge are written apart from char/, so that a fault of the
# characteriser's own pulse runs cannot hide here too. The cut clock puts
# one pulse into a running clock, the train runs the clock into a state and
# then six pulses of that side with 1 ns between them, each in every state
# of Q (every state of both modes for the prescaler). The 1 and 3 cases ask
# that a pulse 5 % or 2 ps above each entry of the table divides in every
# state, the 4 and 5 cases the same between each pair of neighbouring
# slews (at 40 ps where it lies between them) above the width that OpenSTA
# interpolates there. The 2 cases ask that a pulse 5 % or 2 ps below each
# entry fails in some state of the cut clock or the train.
set kinds {
    1 table 1 cut "divides at each entry plus 5 % or 2 ps in the cut clock"
    2 table -1 {cut train} "fails at each entry less 5 % or 2 ps in the cut clock or the train"
    3 table 1 train "divides at each entry plus 5 % or 2 ps in the train"
    4 between 1 cut "divides between the slews, interpolated plus 5 % or 2 ps, in the cut clock"
    5 between 1 train "divides between the slews, interpolated plus 5 % or 2 ps, in the train"
}
set number 0
set runs {}
foreach corner $cellpulse::corners {
    foreach cell {sn_tspcdiv2_x1 sn_tspcdiv2_x2 sn_presc23_x1} {
        lappend runs [incr number] $cell $corner
    }
}
foreach corner $cellpulse::corners {
    lappend runs [incr number] sn_tspcdiv2_gr $corner
}
foreach {kind which sense clocks about} $kinds {
    foreach {number cell corner} $runs {
        test pulse_cell-$kind.$number "$cell at $corner $about" -body {
            cellpulse::misses $cell $corner $which $sense $clocks
        } -result {}
    }
}

cleanupTests
