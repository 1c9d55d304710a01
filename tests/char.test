package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases char]
source [file join $root char char.tcl]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# HELPERS
set made {}

proc temporary {} {
    set folder [file join [tcltest::temporaryDirectory] char[incr ::serial]]
    file delete -force $folder
    file mkdir $folder
    lappend ::made $folder
    return $folder
}

# Value of a list of time and value pairs at time, linear in between
proc linear {points time} {
    set previous ""
    foreach {at value} $points {
        if {$time <= $at} {
            if {$previous eq ""} {
                return $value
            }
            lassign $previous at0 value0
            return [expr {$value0 + ($value - $value0) * ($time - $at0) / ($at - $at0)}]
        }
        set previous [list $at $value]
    }
    return [lindex $points end]
}

# A synthetic divider run as arcs::measure reads it: CLK edges every half
# period from 2 ns with full ramps of ramp, Q toggling delay after each rising
# edge's 50 % point with full ramps of rise and fall, and a triangular supply
# pulse of peak current and 100 ps after each edge's start on top of a
# baseline. toggles lists the rising edges (1 to 3) at which Q toggles, and
# extra adds a toggle after the falling edge at 4 ns.
proc divider {folder vdd ramp delay rise fall current baseline {toggles {1 2 3}} {extra 0}} {
    set half 2e-9
    set clock {0.0 0.0}
    set q {0.0 0.0}
    set supply [list 0.0 $baseline]
    set level 0.0
    set output 0.0
    for {set k 1} {$k <= 6} {incr k} {
        set middle [expr {$k * $half}]
        set start [expr {$middle - 0.5 * $ramp}]
        set target [expr {$k % 2 ? $vdd : 0.0}]
        lappend clock $start $level [expr {$start + $ramp}] $target
        set level $target
        lappend supply $start $baseline [expr {$start + 50e-12}] [expr {$baseline - $current}] \
            [expr {$start + 100e-12}] $baseline

        set edge [expr {($k + 1) / 2}]
        if {($k % 2 && $edge in $toggles) || ($extra && $k == 2)} {
            set length [expr {$output > 0 ? $fall : $rise}]
            set at [expr {$middle + $delay - 0.5 * $length}]
            set next [expr {$output > 0 ? 0.0 : $vdd}]
            lappend q $at $output [expr {$at + $length}] $next
            set output $next
        }
    }
    set stop [expr {7 * $half}]
    lappend clock $stop $level
    lappend q $stop $output
    lappend supply $stop $baseline

    set times {}
    foreach list [list $clock $q $supply] {
        foreach {time value} $list {
            lappend times [format %.6e $time]
        }
    }
    set rows {}
    foreach time [lsort -real -unique $times] {
        lappend rows [format "% .10e % .10e % .10e % .10e % .10e" $time [linear $clock $time] [linear $q $time] \
            0.0 [linear $supply $time]]
    }
    set channel [open [file join $folder wave.dat] w]
    puts $channel [join $rows \n]
    close $channel
}

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

# A library of one cell whose every figure follows from its point
proc library {} {
    set points {}
    for {set i 0} {$i < 6} {incr i} {
        for {set j 0} {$j < 6} {incr j} {
            dict set points "$i $j" [dict create sequence {pass 1 edges 3 reason ""} \
                cell_rise [expr {(100 + $i + 10 * $j) * 1e-12}] cell_fall [expr {(90 + $i + 10 * $j) * 1e-12}] \
                rise_transition [expr {(20 + 5 * $j) * 1e-12}] fall_transition [expr {(15 + 5 * $j) * 1e-12}] \
                rise_power 2e-15 fall_power 11e-15]
        }
    }
    set cell [dict create name sn_tspcdiv2_x1 area 25.4016 points $points \
        pulse {high {44.8e-12 137e-12} low {20.9e-12 62e-12}} \
        capacitance {rise {5.6e-15 6.1e-15} fall {6.5e-15 5.2e-15}} \
        leakage {{when !CLK&!Q power 5e-9} {when CLK&Q power 15e-9}} \
        clock_fall_power {9e-15 9e-15 9e-15 9e-15 9e-15 10e-15}]
    dict create name sn13_dividers_tt corner tt vdd 1.2 temp 25 \
        slews $arcs::slews loads $arcs::loads pulse_slews {10e-12 150e-12} cells [list $cell]
}

proc setcell {library key value} {
    set cell [lindex [dict get $library cells] 0]
    dict set cell {*}$key $value
    dict set library cells [list $cell]
    return $library
}

# Passes at and above a boundary width
proc wider {boundary width} {
    expr {$width >= $boundary}
}

# CORNERS
test char-corners-1.1 {corners and their defaults} -body {
    set corners [corners::read [file join $cases limits.toml]]
    list [llength $corners] [dict get [lindex $corners 0] res] [dict get [lindex $corners 1] name] \
        [dict get [lindex $corners 1] cap] [dict get [lindex $corners 1] temp]
} -result {2 typ slow wcs 125}

test char-corners-1.2 {model lines as signoff writes them} -body {
    set corner [corners::find [corners::read [file join $cases limits.toml]] slow]
    lrange [corners::models $corner /kit] 0 end
} -result {{.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss} {.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss} {.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs} {.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs} {.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ} {.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss} {.include /kit/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib} {.option seed=1} {.temp 125} {.param vdd=1.08}}

test char-corners-1.3 {the project's corners} -body {
    lmap corner [corners::read [file join $root signoff dividers.limits.toml]] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] [dict get $corner res]
    }
} -result {{tt tt 1.2 25 typ} {ss ss 1.08 125 wcs} {ff ff 1.32 -40 bcs}}

test char-corners-2.1 {missing limits file} -body {
    corners::read [file join $cases nothing.toml]
} -returnCodes error -match glob -result {limits file */nothing.toml is missing or unreadable}

test char-corners-2.2 {corner without vdd} -body {
    corners::read [file join $cases limits_novdd.toml]
} -returnCodes error -match glob -result {*: the corner at line 1 has no vdd}

test char-corners-2.3 {unknown corner key} -body {
    corners::read [file join $cases limits_unknown.toml]
} -returnCodes error -match glob -result {* line 6: unknown corner key voltage}

test char-corners-2.4 {garbled value} -body {
    corners::read [file join $cases limits_garbled.toml]
} -returnCodes error -match glob -result {* line 4: vdd has no plain value: 1.2V}

test char-corners-2.5 {no corner at all} -body {
    corners::read [file join $cases limits_empty.toml]
} -returnCodes error -match glob -result {* holds no \[\[corner\]\]}

test char-corners-2.6 {unknown corner name} -body {
    corners::find [corners::read [file join $cases limits.toml]] fast
} -returnCodes error -result {no corner named fast}

# NETLIST
test char-nets-1.1 {inner nets, continuation lines and parasitics} -body {
    decks::nets [file join $cases cell.spice] cell
} -result {inner mid}

test char-nets-2.1 {no .ends} -body {
    decks::nets [file join $cases cell_noends.spice] cell
} -returnCodes error -match glob -result {subcircuit cell in * has no .ends}

test char-nets-2.2 {a line not understood} -body {
    decks::nets [file join $cases cell_unknown.spice] cell
} -returnCodes error -match glob -result {*: line of cell not understood: L1 Y VSS 1n}

test char-nets-2.3 {no such subcircuit} -body {
    decks::nets [file join $cases cell.spice] other
} -returnCodes error -match glob -result {* holds no subcircuit other}

# CLOCK
test char-clock-1.1 {full ramps about each 50 % time} -body {
    decks::clock 1.2 100e-12 {1e-9 2e-9}
} -result {pwl(0 0 9.5e-10 0 1.05e-09 1.2 1.95e-09 1.2 2.05e-09 0)}

test char-clock-1.2 {a pulse narrower than its ramps is a triangle with the same 50 % width} -body {
    decks::clock 1.2 100e-12 {1e-9 1.05e-9 2e-9}
} -result {pwl(0 0 9.5e-10 0 1.025e-09 0.9 1.1e-09 0 1.95e-09 0 2.05e-09 1.2)}

test char-clock-1.3 {two narrow pulses in a row} -body {
    decks::clock 1.2 100e-12 {1e-9 1.05e-9 1.08e-9}
} -result {pwl(0 0 9.5e-10 0 1.025e-09 0.9 1.065e-09 0.42 1.13e-09 1.2)}

test char-clock-2.1 {first edge before time zero} -body {
    decks::clock 1.2 100e-12 {0.04e-9}
} -returnCodes error -result {clock edge at 0.0400 ns starts before the previous one ends}

test char-clock-2.2 {edges out of order} -body {
    decks::clock 1.2 100e-12 {1e-9 0.9e-9}
} -returnCodes error -result {clock edge at 0.9000 ns starts before the previous one ends}

# WAVEFORMS
test char-wave-1.1 {columns by name} -body {
    set data [wave::read [file join $cases wave.txt] {clk q}]
    list [dict get $data time] [dict get $data q]
} -result {{0.0 1e-10 2e-10} {1.0 0.5 0.0}}

test char-wave-2.1 {missing waveform} -body {
    wave::read [file join $cases nothing.txt] {clk q}
} -returnCodes error -match glob -result {waveform */nothing.txt is missing or unreadable}

test char-wave-2.2 {garbled number} -body {
    wave::read [file join $cases wave_garbled.txt] {clk q}
} -returnCodes error -match glob -result {* line 2 is not a row of numbers: 1.0000000000e-10  6.0000000000e-01  nan}

test char-wave-2.3 {short row} -body {
    wave::read [file join $cases wave_columns.txt] {clk q}
} -returnCodes error -match glob -result {* line 2 has 2 columns, earlier rows have 3}

test char-wave-2.4 {time going back} -body {
    wave::read [file join $cases wave_time.txt] {clk q}
} -returnCodes error -match glob -result {* line 3: time 1.0000000000e-10 does not increase}

test char-wave-2.5 {more columns asked for than written} -body {
    wave::read [file join $cases wave.txt] {clk q iclk}
} -returnCodes error -match glob -result {* line 1 has 3 columns, fewer than 4}

test char-wave-2.6 {more columns written than asked for} -body {
    wave::read [file join $cases wave.txt] {clk}
} -returnCodes error -match glob -result {*/wave.txt has 3 columns, expected 2}

test char-wave-2.7 {a single row} -body {
    wave::read [file join $cases wave_row.txt] {clk q}
} -returnCodes error -match glob -result {*/wave_row.txt holds fewer than 2 data rows}

# THRESHOLDS
# A CLK ramp of 100 ps from 1 ns, and Q rising over 200 ps with its 50 % point
# 150 ps after CLK's, then falling over 50 ps
proc ramps {} {
    set clock {0.0 0.0 0.95e-9 0.0 1.05e-9 1.0 4e-9 1.0}
    set q {0.0 0.0 1.05e-9 0.0 1.25e-9 1.0 2.975e-9 1.0 3.025e-9 0.0 4e-9 0.0}
    set times {}
    for {set k 0} {$k <= 400} {incr k} {
        lappend times [expr {$k * 1e-11}]
    }
    dict create time $times clk [lmap time $times {linear $clock $time}] q [lmap time $times {linear $q $time}]
}

test char-threshold-1.1 {50 % delay and 20 to 80 % slew of a rising output} -body {
    set edge [wave::edge [ramps] clk q 1.0 rise rise 0.5e-9]
    list [near [dict get $edge delay] 150e-12 1e-6] [near [dict get $edge transition] 120e-12 1e-6]
} -result {1 1}

test char-threshold-1.2 {50 % delay and 80 to 20 % slew of a falling output} -body {
    set edge [wave::edge [ramps] clk q 1.0 rise fall 0.5e-9]
    list [near [dict get $edge delay] 2e-9 1e-6] [near [dict get $edge transition] 30e-12 1e-6]
} -result {1 1}

test char-threshold-1.3 {no input edge after the start} -body {
    wave::edge [ramps] clk q 1.0 rise rise 1.5e-9
} -returnCodes error -result {clk never crosses 0.5 V (rise) after 1.5000 ns}

test char-threshold-1.4 {thresholds follow VDD} -body {
    set data [ramps]
    dict set data clk [lmap value [dict get $data clk] {expr {1.2 * $value}}]
    dict set data q [lmap value [dict get $data q] {expr {1.2 * $value}}]
    set edge [wave::edge $data clk q 1.2 rise rise 0.5e-9]
    list [near [dict get $edge delay] 150e-12 1e-6] [near [dict get $edge transition] 120e-12 1e-6]
} -result {1 1}

test char-threshold-2.1 {integral over part of a ramp} -body {
    set data [ramps]
    near [wave::integral [dict get $data time] [dict get $data clk] 0.95e-9 1.0e-9] 12.5e-12 1e-9
} -result 1

test char-threshold-2.2 {integral past the end of the waveform} -body {
    set data [ramps]
    wave::integral [dict get $data time] [dict get $data clk] 3e-9 5e-9
} -returnCodes error -result {integral from 3.0000 to 5.0000 ns lies outside the waveform, 0.0000 to 4.0000 ns}

# ARC RUNS
test char-arcs-1.1 {delays and slews of the second and third rising edges} -body {
    set folder [temporary]
    divider $folder 1.2 100e-12 150e-12 200e-12 50e-12 100e-6 -1e-9
    set measured [arcs::measure $folder 1.2 60e-12 10e-15]
    lmap {name value} {cell_rise 150e-12 cell_fall 150e-12 rise_transition 120e-12 fall_transition 30e-12 first_rise 150e-12} {
        near [dict get $measured $name] $value 1e-6
    }
} -result {1 1 1 1 1}

test char-arcs-1.2 {energy beyond the settled current, less the load's CV2 on a rising output} -body {
    set folder [temporary]
    divider $folder 1.2 100e-12 150e-12 200e-12 50e-12 400e-6 -1e-9
    set measured [arcs::measure $folder 1.2 60e-12 10e-15]
    # each pulse carries 20 fC from the 1.2 V supply
    set pulse [expr {1.2 * 0.5 * 400e-6 * 100e-12}]
    list [near [dict get $measured fall_power] $pulse 1e-6] \
        [near [dict get $measured rise_power] [expr {$pulse - 10e-15 * 1.2 * 1.2}] 1e-6] \
        [near [dict get $measured clock_fall_power] $pulse 1e-6]
} -result {1 1 1}

test char-arcs-2.1 {a missed toggle stops the point, named} -body {
    set folder [temporary]
    divider $folder 1.2 100e-12 150e-12 200e-12 50e-12 100e-6 -1e-9 {1 3}
    arcs::accept "sn_tspcdiv2_x1 at tt, [liberty::point 40e-12 10e-15]" [arcs::measure $folder 1.2 40e-12 10e-15]
} -returnCodes error -result {sn_tspcdiv2_x1 at tt, CLK slew 40 ps, load 10 fF: Q sequence wrong, 2 edges, expected 3}

test char-arcs-2.2 {an extra toggle stops the point, named} -body {
    set folder [temporary]
    divider $folder 1.2 100e-12 150e-12 200e-12 50e-12 100e-6 -1e-9 {1 2 3} 1
    arcs::accept "sn_tspcdiv2_x1 at ss, [liberty::point 150e-12 60e-15]" [arcs::measure $folder 1.2 150e-12 60e-15]
} -returnCodes error -result {sn_tspcdiv2_x1 at ss, CLK slew 150 ps, load 60 fF: Q sequence wrong, 4 edges, expected 3}

test char-arcs-2.3 {a run that wrote nothing} -body {
    arcs::measure [temporary] 1.2 40e-12 10e-15
} -returnCodes error -match glob -result {waveform */wave.dat is missing or unreadable}

# PULSE WIDTHS
test char-arcs-3.1 {load grid of the x2, and of a cell without its own} -body {
    list [arcs::grid sn_tspcdiv2_x2] [expr {[arcs::grid nokit_divider] eq $arcs::loads}] \
        [expr {[arcs::grid sn_tspcdiv2_x1] eq $arcs::loads}]
} -result {{1e-15 5e-15 20e-15 40e-15 80e-15 120e-15} 1 1}

# Times and Q of a run in which Q moves to each level 100 ps after its
# rising edge, with 20 ps ramps to top times vdd, except at edge skip
proc pulse_wave {vdd rises stop levels {top 1.0} {skip -1}} {
    set times {0.0}
    set values {0.0}
    set level 0
    set k 0
    foreach rise $rises want $levels {
        if {$k != $skip && $want != $level} {
            set from [expr {$level ? $top * $vdd : 0.0}]
            set to [expr {$want ? $top * $vdd : 0.0}]
            lappend times [expr {$rise + 100e-12}] [expr {$rise + 120e-12}]
            lappend values $from $to
            set level $want
        }
        incr k
    }
    lappend times $stop
    lappend values [lindex $values end]
    list $times $values
}

proc pulse_rises {side width cycle} {
    lassign [pulse::times $side $width [pulse::indices $cycle]] times stop
    set rises {}
    foreach {rise fall} $times {
        lappend rises $rise
    }
    list $rises $stop
}

test char-pulse-1.1 {narrowest passing width within the resolution} -body {
    set found [pulse::narrowest {wider 33.3e-12}]
    set width [dict get $found width]
    list [expr {$width >= 33.3e-12}] [expr {$width < 33.3e-12 * $pulse::resolution}] [dict get $found bound] \
        [expr {[dict get $found narrower] < 33.3e-12}]
} -result {1 1 exact 1}

test char-pulse-1.2 {boundary just inside the widest pulse} -body {
    set found [pulse::narrowest {wider 0.495e-9}]
    list [expr {[dict get $found width] >= 0.495e-9}] [dict get $found bound]
} -result {1 exact}

test char-pulse-2.1 {boundary just past the widest pulse} -body {
    pulse::narrowest {wider 0.505e-9}
} -returnCodes error -result {fails at the widest pulse tried, 500 ps}

test char-pulse-2.2 {boundary just past the narrowest pulse} -body {
    set found [pulse::narrowest {wider 4.9e-12}]
    list [near [dict get $found width] 5e-12] [dict get $found bound]
} -result {1 lower}

test char-pulse-3.1 {high pulses cut after their own rising edge in a running clock, then a train} -body {
    lassign [pulse::times high 50e-12 {2 5}] times stop
    lmap value [list {*}$times $stop] {format %.4g [expr {$value * 1e9}]}
} -result {0.5 1 1.5 2 2.5 2.55 3.05 3.55 4.05 4.55 5.05 5.1 5.6 6.1 7.1 7.15 8.15 8.2 9.2 9.25 10.25 10.3 10.8 11.3 12.3 12.35 13.35 13.4 14.4 14.45 15.45 15.5 16 16.5 17}

test char-pulse-3.2 {a low pulse cut before its own rising edge, then a train of low pulses} -body {
    lassign [pulse::times low 50e-12 {2}] times stop
    lmap value [list {*}$times $stop] {format %.4g [expr {$value * 1e9}]}
} -result {0.5 1 1.5 2 2.05 2.55 3.05 4.05 4.1 5.1 5.15 6.15 6.2 7.2 7.25 8.25 8.75 9.25 9.75}

test char-pulse-3.11 {the trains start in every state of a cycle of 3, with one more plain edge where a train would not move it on} -setup {
    set kept $pulse::train
} -body {
    set result {}
    foreach train {2 3} {
        set pulse::train $train
        lassign [pulse::times high 50e-12 [pulse::indices 3]] times stop
        # a train's first pulse follows a plain high phase and a low phase of the gap
        set starts {}
        for {set k 1} {$k < [llength $times] / 2} {incr k} {
            set rise [expr {2 * $k}]
            set low [expr {[lindex $times $rise] - [lindex $times $rise-1]}]
            set high [expr {[lindex $times $rise-1] - [lindex $times $rise-2]}]
            if {abs($low - $pulse::gap) < 1e-15 && abs($high - $pulse::period / 2) < 1e-15} {
                lappend starts [expr {$k % 3}]
            }
        }
        lappend result [lsort $starts]
    }
    set result
} -cleanup {
    set pulse::train $kept
} -result {{0 1 2} {0 1 2}}

test char-pulse-3.10 {no train} -setup {
    set kept $pulse::train
    set pulse::train 0
} -body {
    lassign [pulse::times low 50e-12 {2}] times stop
    lmap value [list {*}$times $stop] {format %.4g [expr {$value * 1e9}]}
} -cleanup {
    set pulse::train $kept
} -result {0.5 1 1.5 2 2.05 2.55 3.05 3.55 4.05}

test char-pulse-3.3 {a side that is neither} -body {
    pulse::times middle 50e-12 {2}
} -returnCodes error -result {pulse side must be high or low, got "middle"}

test char-pulse-3.4 {one pulse in each state of a cycle of 2 and of 3} -body {
    list [pulse::indices 2] [pulse::indices 3]
} -result {{2 5} {2 4 6}}

test char-pulse-3.5 {a cycle of no states} -body {
    pulse::indices 0
} -returnCodes error -result {cycle must be a whole number of at least 1, got "0"}

test char-pulse-3.6 {Q from power-up of a divider and of the prescaler in both modes} -body {
    list [pulse::sequence by2 0 4] [pulse::sequence by3 1 6] [pulse::sequence by2 1 6]
} -result {{1 0 1 0} {0 1 0 0 1 0} {0 1 0 1 0 1}}

test char-pulse-3.7 {the prescaler's pulse in each state of its two modes} -body {
    set states {}
    foreach mode [pulse::modes 1] {
        lassign $mode name mc cycle
        set q1 {}
        foreach index [pulse::indices $cycle] {
            # Q1 before edge index is Q after edge index + 1
            lassign [lrange [pulse::sequence $name 1 [expr {$index + 1}]] end-1 end] q next
            lappend q1 $next$q
        }
        lappend states $name [lsort $q1]
    }
    set states
} -result {by2 {01 10} by3 {00 01 10}}

test char-pulse-3.8 {the stated load, the x2's own} -body {
    list [pulse::load sn_tspcdiv2_x1] [pulse::load sn_tspcdiv2_x2] [pulse::load sn_presc23_x1]
} -result {10e-15 20e-15 10e-15}

test char-pulse-3.9 {a prescaler deck holds MC at vdd dividing by 3} -body {
    set text [pulse::deck {} /nokit/netlist.spice sn_presc23_x1 1.2 {QB1 vdd} low 10e-12 30e-12 {by3 vdd 3} 1]
    list [regexp -line {^vmc mc 0 1.2$} $text] [regexp -line {^cload q 0 1e-14$} $text]
} -result {1 1}

test char-pulse-4.1 {a divider that toggles at every edge passes} -body {
    lassign [pulse_rises low 50e-12 2] rises stop
    set levels [pulse::sequence by2 0 [llength $rises]]
    lassign [pulse_wave 1.2 $rises $stop $levels] times values
    pulse::verdict $times $values 1.2 $rises $stop $levels
} -result {pass 1 reason {}}

test char-pulse-4.2 {a pulse's own edge that Q ignores fails} -body {
    lassign [pulse_rises low 50e-12 2] rises stop
    set levels [pulse::sequence by2 0 [llength $rises]]
    lassign [pulse_wave 1.2 $rises $stop $levels 1.0 5] times values
    pulse::verdict $times $values 1.2 $rises $stop $levels
} -result {pass 0 reason {Q crosses half of VDD 0 times after the edge at 4.600 ns, expected 1}}

test char-pulse-4.8 {a train pulse's own edge that Q ignores fails} -body {
    lassign [pulse_rises high 50e-12 2] rises stop
    set levels [pulse::sequence by2 0 [llength $rises]]
    lassign [pulse_wave 1.2 $rises $stop $levels 1.0 9] times values
    pulse::verdict $times $values 1.2 $rises $stop $levels
} -result {pass 0 reason {Q crosses half of VDD 0 times after the edge at 9.200 ns, expected 1}}

test char-pulse-4.3 {a level just short of 90 % of VDD fails, just past it passes} -body {
    lassign [pulse_rises high 50e-12 2] rises stop
    set levels [pulse::sequence by2 0 [llength $rises]]
    lassign [pulse_wave 1.2 $rises $stop $levels 0.89] times values
    set short [pulse::verdict $times $values 1.2 $rises $stop $levels]
    lassign [pulse_wave 1.2 $rises $stop $levels 0.91] times values
    list $short [pulse::verdict $times $values 1.2 $rises $stop $levels]
} -result {{pass 0 reason {Q at 0.890 of VDD before the edge after 0.500 ns, expected 1}} {pass 1 reason {}}}

test char-pulse-4.4 {Q that moves before the first edge fails} -body {
    lassign [pulse_rises low 50e-12 2] rises stop
    set levels [pulse::sequence by2 0 [llength $rises]]
    lassign [pulse_wave 1.2 [list 0.2e-9 {*}[lrange $rises 1 end]] $stop $levels] times values
    pulse::verdict $times $values 1.2 $rises $stop $levels
} -result {pass 0 reason {Q crosses half of VDD at 0.310 ns, before the first edge}}

test char-pulse-4.5 {a run that ends early} -body {
    lassign [pulse_rises low 50e-12 2] rises stop
    set levels [pulse::sequence by2 0 [llength $rises]]
    lassign [pulse_wave 1.2 $rises [expr {$stop - 0.5e-9}] $levels] times values
    pulse::verdict $times $values 1.2 $rises $stop $levels
} -returnCodes error -result {the run ends at 17.5000 ns, before 18.0000 ns}

test char-pulse-4.6 {levels that do not match the edges} -body {
    lassign [pulse_rises low 50e-12 2] rises stop
    pulse::verdict {0 1e-9} {0 0} 1.2 $rises $stop {1 0}
} -returnCodes error -result {2 levels of Q for 17 rising edges}

test char-pulse-4.7 {a run that wrote nothing} -body {
    pulse::judge [temporary] 1.2 low 50e-12 {by2 "" 2} 0
} -returnCodes error -match glob -result {waveform */wave.dat is missing or unreadable}

# LEAKAGE
test char-leakage-1.1 {power by state, and the states the operating point loses} -body {
    lmap state [leakage::measure [file join $cases prints.txt] 1.2] {list [dict get $state when] [dict get $state power] [dict get $state kept]}
} -result {{!CLK&!Q 5.145677e-9 1} {CLK&Q 1.269328e-5 1} {!CLK&Q 5.145877e-9 0} {CLK&!Q 1.269328e-5 0}}

test char-leakage-2.1 {a state missing from the log} -body {
    decks::prints [file join $cases prints_missing.txt] {power0 power1 power2}
} -returnCodes error -match glob -result {* does not print power2}

test char-leakage-2.2 {a garbled value} -body {
    decks::prints [file join $cases prints_garbled.txt] {power1 q1}
} -returnCodes error -match glob -result {* prints q1 as "1.2V", not a number}

test char-leakage-2.3 {a value printed twice} -body {
    decks::prints [file join $cases prints_twice.txt] {power3}
} -returnCodes error -match glob -result {* prints power3 twice}

test char-leakage-2.4 {no log} -body {
    decks::prints [file join $cases nothing.txt] {power0}
} -returnCodes error -match glob -result {ngspice log */nothing.txt is missing or unreadable}

# AREA
test char-area-1.1 {area from the LEF's size} -body {
    char::area [file join $root lef sn_tspcdiv2_x1.lef] sn_tspcdiv2_x1
} -result 25.4016

test char-area-2.1 {LEF without a size} -body {
    char::area [file join $cases nosize.lef] sn_tspcdiv2_x1
} -returnCodes error -match glob -result {LEF */nosize.lef gives no SIZE for sn_tspcdiv2_x1}

test char-area-2.2 {missing LEF} -body {
    char::area [file join $cases nothing.lef] sn_tspcdiv2_x1
} -returnCodes error -match glob -result {LEF */nothing.lef is missing}

# LIBERTY
test char-liberty-1.1 {units, thresholds and tables in the kit's form} -body {
    set text [liberty::text [library]]
    list [regexp {time_unit : "1ns";} $text] [regexp {capacitive_load_unit \(1,pf\);} $text] \
        [regexp {leakage_power_unit : "1pW";} $text] [regexp {slew_lower_threshold_pct_rise : 20;} $text] \
        [regexp {slew_upper_threshold_pct_fall : 80;} $text] [regexp {input_threshold_pct_rise : 50;} $text] \
        [regexp {nom_voltage : 1.2;} $text] \
        [regexp {index_1 \("0.01, 0.02, 0.04, 0.07, 0.11, 0.15"\);\s+index_2 \("0.001, 0.005, 0.01, 0.02, 0.04, 0.06"\);} $text] \
        [regexp {cell_rise \(TIMING_DELAY_6x6\) \{[^\}]*"0.1, 0.11, 0.12, 0.13, 0.14, 0.15"} $text] \
        [regexp {next_state : "IQN";} $text]
} -result {1 1 1 1 1 1 1 1 1 1}

test char-liberty-1.2 {leakage per state in pW and their mean} -body {
    set text [liberty::text [library]]
    list [regexp {cell_leakage_power : 10000;} $text] [regexp {value : 5000;\s+when : "!CLK&!Q";} $text] \
        [regexp {value : 15000;\s+when : "CLK&Q";} $text]
} -result {1 1 1}

test char-liberty-1.3 {pin capacitance, its ranges and the pulse widths} -body {
    set text [liberty::text [library]]
    list [regexp {rise_capacitance_range \(0.0056, 0.0061\);} $text] [regexp {fall_capacitance_range \(0.0052, 0.0065\);} $text] \
        [regexp {capacitance : 0.00585;} $text] \
        [regexp {timing_type : min_pulse_width;\s+rise_constraint \(mpw_CONSTRAINT_2\) \{\s+index_1 \("0.01, 0.15"\);\s+values \( \\\s+"0.0448, 0.137"} $text] \
        [regexp {fall_constraint \(mpw_CONSTRAINT_2\) \{\s+index_1 \("0.01, 0.15"\);\s+values \( \\\s+"0.0209, 0.062"} $text]
} -result {1 1 1 1 1}

test char-liberty-1.4 {capacitance range with the larger charge first} -body {
    set text [liberty::text [setcell [library] {capacitance rise} {6.1e-15 5.6e-15}]]
    regexp {rise_capacitance_range \(0.0056, 0.0061\);} $text
} -result 1

test char-liberty-1.5 {a cell's own loads in its tables and its pin, the library's in the template} -body {
    set text [liberty::text [setcell [library] loads {1e-15 5e-15 20e-15 40e-15 80e-15 120e-15}]]
    list [regexp {lu_table_template \(TIMING_DELAY_6x6\) \{[^\}]*index_2 \("0.001, 0.005, 0.01, 0.02, 0.04, 0.06"\)} $text] \
        [regexp {cell_rise \(TIMING_DELAY_6x6\) \{\s+index_1 \([^)]*\);\s+index_2 \("0.001, 0.005, 0.02, 0.04, 0.08, 0.12"\)} $text] \
        [regexp {max_capacitance : 0.12;} $text] [regexp {default_max_capacitance : 0.06;} $text]
} -result {1 1 1 1}

test char-liberty-1.6 {a cell with another count of loads has a template of its own} -body {
    set text [liberty::text [setcell [library] loads {1e-15 10e-15 40e-15 120e-15}]]
    list [regexp {lu_table_template \(TIMING_DELAY_6x4\) \{[^\}]*index_2 \("0.001, 0.01, 0.04, 0.12"\)} $text] \
        [regexp {power_lut_template \(POWER_6x4\)} $text] [regexp {lu_table_template \(TIMING_DELAY_6x6\)} $text] \
        [regexp {cell_fall \(TIMING_DELAY_6x4\)} $text] [regexp {rise_power \(POWER_6x4\)} $text]
} -result {1 1 1 1 1}

test char-liberty-2.1 {a missing table point stops the writer, named} -body {
    set library [library]
    set cell [lindex [dict get $library cells] 0]
    dict unset cell points "2 2"
    dict set library cells [list $cell]
    liberty::text $library
} -returnCodes error -result {sn_tspcdiv2_x1 at tt, CLK slew 40 ps, load 10 fF: no measurement}

test char-liberty-2.2 {a wrong Q sequence at a grid point stops the writer, named} -body {
    liberty::text [setcell [library] {points {5 5} sequence} {pass 0 edges 2 reason {2 edges, expected 3}}]
} -returnCodes error -result {sn_tspcdiv2_x1 at tt, CLK slew 150 ps, load 60 fF: Q sequence wrong, 2 edges, expected 3}

test char-liberty-2.3 {a point without a verdict} -body {
    set library [library]
    set cell [lindex [dict get $library cells] 0]
    dict unset cell points {0 5} sequence
    dict set library cells [list $cell]
    liberty::text $library
} -returnCodes error -result {sn_tspcdiv2_x1 at tt, CLK slew 10 ps, load 60 fF: no Q sequence verdict}

test char-liberty-2.4 {a garbled figure} -body {
    liberty::text [setcell [library] {points {1 0} cell_fall} nan]
} -returnCodes error -result {cell_fall at sn_tspcdiv2_x1 at tt, CLK slew 20 ps, load 1 fF is "nan", not a number}

test char-liberty-2.5 {a delay of zero} -body {
    liberty::text [setcell [library] {points {0 0} rise_transition} 0.0]
} -returnCodes error -result {rise_transition at sn_tspcdiv2_x1 at tt, CLK slew 10 ps, load 1 fF is 0.0, not positive}

test char-liberty-2.6 {a missing figure at a point} -body {
    set library [library]
    set cell [lindex [dict get $library cells] 0]
    dict unset cell points {3 4} fall_power
    dict set library cells [list $cell]
    liberty::text $library
} -returnCodes error -result {sn_tspcdiv2_x1 at tt, CLK slew 70 ps, load 40 fF: no fall_power}

test char-liberty-2.7 {a pulse width missing for a slew} -body {
    liberty::text [setcell [library] {pulse low} {20.9e-12}]
} -returnCodes error -result {sn_tspcdiv2_x1 at tt: 1 low pulse widths for 2 slews}

test char-liberty-2.8 {no leakage state} -body {
    liberty::text [setcell [library] leakage {}]
} -returnCodes error -result {sn_tspcdiv2_x1 at tt: no leakage state}

test char-liberty-2.11 {a garbled load in a cell's own grid} -body {
    liberty::text [setcell [library] loads {1e-15 5e-15 20e-15 40e-15 80e-15 x}]
} -returnCodes error -match glob -result {load* is "x", not a number}

test char-liberty-2.12 {a cell's grid with more loads than measured points} -body {
    liberty::text [setcell [library] loads {1e-15 5e-15 20e-15 40e-15 80e-15 120e-15 150e-15}]
} -returnCodes error -result {sn_tspcdiv2_x1 at tt, CLK slew 10 ps, load 150 fF: no measurement}

test char-liberty-2.9 {a library without its corner} -body {
    set library [library]
    dict unset library corner
    liberty::text $library
} -returnCodes error -result {library has no corner}

test char-liberty-2.10 {a cell without its area} -body {
    set library [library]
    set cell [lindex [dict get $library cells] 0]
    dict unset cell area
    dict set library cells [list $cell]
    liberty::text $library
} -returnCodes error -result {cell has no area}

# PRESCALER
# The library above with its cell as a prescaler: MC's figures and its
# setup and hold tables over CLK slew by MC slew
proc prescaler {} {
    set mc [dict create capacitance_rise 1.1e-15 capacitance_fall 1.3e-15 energy_rise 0.4e-15 energy_fall 2.2e-15 \
        slews {10e-12 150e-12} constraints {
            setup {rise {{111e-12 162e-12} {160e-12 211e-12}} fall {{57e-12 109e-12} {37e-12 90e-12}}}
            hold {rise {{-109e-12 -159e-12} {-157e-12 -210e-12}} fall {{-54e-12 -107e-12} {-34e-12 -87e-12}}}
        }]
    setcell [setcell [library] name sn_presc23_x1] mc $mc
}

test char-presc-1.1 {two ff groups, the first in terms of Q, and Q from the second} -body {
    set text [liberty::text [prescaler]]
    list [regexp {ff \(IQ1,IQN1\) \{\s+clocked_on : "CLK";\s+next_state : "!\(IQ1 \| \(Q & MC\)\)";} $text] \
        [regexp {ff \(IQ2,IQN2\) \{\s+clocked_on : "CLK";\s+next_state : "IQ1";} $text] \
        [regexp {function : "IQ2";} $text] [regexp {IQN"} $text]
} -result {1 1 1 0}

test char-presc-1.2 {MC capacitance, setup and hold over CLK slew by MC slew, and energy} -body {
    set text [liberty::text [prescaler]]
    list [regexp {lu_table_template \(CONSTRAINT_2x2\) \{\s+variable_1 : related_pin_transition;\s+variable_2 : constrained_pin_transition;} $text] \
        [regexp {pin \(MC\) \{\s+direction : "input";\s+capacitance : 0.0012;\s+rise_capacitance : 0.0011;\s+fall_capacitance : 0.0013;} $text] \
        [regexp {timing_type : setup_rising;\s+rise_constraint \(CONSTRAINT_2x2\) \{\s+index_1 \("0.01, 0.15"\);\s+index_2 \("0.01, 0.15"\);\s+values \( \\\s+"0.111, 0.162", \\\s+"0.16, 0.211" \\} $text] \
        [regexp {timing_type : hold_rising;\s+rise_constraint[^\}]*\}\s+fall_constraint \(CONSTRAINT_2x2\) \{[^\}]*"-0.054, -0.107", \\\s+"-0.034, -0.087"} $text] \
        [regexp {rise_power \(scalar\) \{\s+values \("0.0004"\);\s+\}\s+fall_power \(scalar\) \{\s+values \("0.0022"\);} $text]
} -result {1 1 1 1 1}

test char-presc-1.3 {a divider's text has no MC and no constraint template} -body {
    set text [liberty::text [library]]
    list [regexp {pin \(MC\)} $text] [regexp {CONSTRAINT_2x2} $text]
} -result {0 0}

test char-presc-2.1 {a constraint table with a missing row} -body {
    liberty::text [setcell [prescaler] {mc constraints hold fall} {{-54e-12 -107e-12}}]
} -returnCodes error -result {sn_presc23_x1 at tt: the hold table of MC fall is not 2x2}

test char-presc-2.2 {a garbled setup} -body {
    liberty::text [setcell [prescaler] {mc constraints setup rise} {{111e-12 x} {160e-12 211e-12}}]
} -returnCodes error -result {setup of MC rise of sn_presc23_x1 at tt is "x", not a number}

test char-presc-2.3 {no MC capacitance} -body {
    set library [prescaler]
    set cell [lindex [dict get $library cells] 0]
    dict unset cell mc capacitance_fall
    dict set library cells [list $cell]
    liberty::text $library
} -returnCodes error -result {MC of sn_presc23_x1 at tt has no capacitance_fall}

test char-presc-3.1 {rows over CLK slew and columns over MC slew} -body {
    set found {}
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            foreach clock {10e-12 150e-12} {
                foreach mc {10e-12 150e-12} {
                    dict set found [list $kind $edge $clock $mc] value [expr {$clock + 2 * $mc}]
                }
            }
        }
    }
    dict get [presc::constraints $found] hold fall
} -result {{3e-11 3.1e-10} {1.7e-10 4.5e-10}}

test char-presc-3.2 {a case the search did not find} -body {
    presc::constraints [dict create {setup rise 10e-12 10e-12} {value 1e-10}]
} -returnCodes error -result {no setup of MC rise at CLK slew 10e-12 s, MC slew 150e-12 s}

test char-presc-4.1 {leakage states of a divider and of both MC levels of a prescaler} -body {
    list [lmap run [leakage::runs 0] {lindex $run 0 end}] [llength [lindex [leakage::runs 0] 0 2]] \
        [lmap run [leakage::runs 1] {lindex $run 0}] \
        [lmap state [lindex [leakage::runs 1] 1 2] {lindex $state 3}]
} -result {{{}} 4 {0 vdd} {!CLK&MC&!Q CLK&MC&!Q CLK&MC&Q !CLK&MC&Q}}

test char-presc-4.2 {a missing MC run} -body {
    presc::measure [file join $cases nothing] 1.2
} -returnCodes error -match glob -result {*nothing/wave.dat*}

# LEAKAGE AGAINST A LONG STOP
# The Liberty's leakage is the DC operating point, which signoff's arcs check
# also takes. With CLK stopped high the cell draws nanoamperes for about a
# microsecond before Y floats down and the QB stage conducts, so this run
# holds CLK high for 20 us at ss and compares the last 10 us with the
# committed Liberty.
test char-leakage-3.1 {CLK&Q at ss after a long stop agrees with the Liberty within 5 %} -body {
    set channel [open [file join $root lib sn13_dividers_ss.lib] r]
    set text [read $channel]
    close $channel
    if {![regexp {value : (\S+);\s+when : "CLK&Q";} $text -> stated]} {
        error "lib/sn13_dividers_ss.lib has no leakage for CLK&Q"
    }

    set corner [corners::find [corners::read [file join $root signoff dividers.limits.toml]] ss]
    set vdd [dict get $corner vdd]
    set netlist [file join $root build extracted sn_tspcdiv2_x1.spice]
    if {![file isfile $netlist]} {
        error "$netlist is missing, run make first"
    }
    set clock [decks::clock $vdd [decks::ramp 40e-12] {1e-9}]
    set folder [temporary]
    divider::prepare $folder [decks::transient "sn_tspcdiv2_x1 stopped high" \
        [corners::models $corner $env(PDK_ROOT)] $netlist sn_tspcdiv2_x1 $vdd $clock 1e-15 $divider::start 20e-6 {} 2e-9]
    divider::run [list $folder] 1
    divider::check $folder

    set data [wave::read [file join $folder wave.dat] {clk q iclk ivdd}]
    set times [dict get $data time]
    set power [lmap current [dict get $data ivdd] {expr {-$vdd * $current}}]
    set measured [expr {[wave::integral $times $power 10e-6 20e-6] / 10e-6 / 1e-12}]
    list [expr {[wave::at $times [dict get $data q] 20e-6] > 0.9 * $vdd}] [expr {abs($measured / $stated - 1) < 0.05}]
} -result {1 1}

# CLEAN UP
foreach folder $made {
    file delete -force $folder
}
cleanupTests
