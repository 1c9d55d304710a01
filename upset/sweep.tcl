source [file join [file dirname [file normalize [info script]]] study.tcl]

namespace eval sweep {}

# Q's crossings of half the supply, as time and sense, after a time and up to
# another
proc sweep::crossings {path vdd from to} {
    if {![file isfile $path]} {
        return -code error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    set previous ""
    set half [expr {$vdd / 2.0}]
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 2 || ![string is double -strict [lindex $fields 0]] ||
                ![string is double -strict [lindex $fields 1]]} {
            return -code error "$path has a line that is not a row of numbers: [string range $line 0 59]"
        }
        lassign $fields time level
        if {$previous ne ""} {
            lassign $previous time0 level0
            if {($level0 - $half) * ($level - $half) < 0 || ($level0 != $half && $level == $half)} {
                set crossing [expr {$time0 + ($half - $level0) * ($time - $time0) / ($level - $level0)}]
                if {$crossing > $from && $crossing <= $to} {
                    lappend result [list $crossing [expr {$level > $level0 ? "rise" : "fall"}]]
                }
            }
        }
        set previous [list $time $level]
    }
    if {$previous eq ""} {
        return -code error "$path holds no rows"
    }
    return $result
}

# Whether two crossing lists hold the same edges, none moved by more than
# moved
proc sweep::same {expected found moved} {
    if {[llength $found] != [llength $expected]} {
        return 0
    }
    foreach a $expected b $found {
        if {[lindex $a 1] ne [lindex $b 1] || abs([lindex $a 0] - [lindex $b 0]) > $moved} {
            return 0
        }
    }
    return 1
}

# The tests source this file for the procedures above.
if {[file normalize [info script]] ne [file normalize $argv0]} {
    return
}

# The second simulation of Qcrit. It takes the study's bisected Qcrit of each
# net below and nothing else from the study: its decks, its runs and its
# reading of Q are its own, and only the netlist and the strike source are
# shared.
set nodes {sn_tspcdiv2_x1 x sn_tspcdiv2_x2 x sn_presc23_x1 x1 sn_tspcdiv2_gr x}
set points 21
set lowest 0.5
set highest 1.5

# clock and window of the sweep's decks
set period 1e-9
set first 0.25e-9
set edge 40e-12
set step 5e-12
set judged 4
set moved 100e-12
set loads {sn_tspcdiv2_x1 10e-15 sn_tspcdiv2_x2 20e-15 sn_presc23_x1 10e-15 sn_tspcdiv2_gr 10e-15}

proc fail {message} {
    divider::stop sweep $message
}

set inputs [divider::inputs sweep SIGNOFF_CORNER]
set vdd [dict get $inputs vdd]
set netlist [dict get $inputs netlist]
set directory [dict get $inputs directory]
set includes [dict get $inputs includes]
set workers [divider::workers 2]
set start [clock milliseconds]

# BISECTION
set cells {}
foreach {cell net} $nodes {
    if {[catch {upset::nets $netlist $cell} nets]} {
        fail $nets
    }
    if {$net ni $nets} {
        fail "$cell has no net $net in $netlist"
    }
    dict set cells $cell [dict create nets [list $net] cases [upset::cases $cell]]
}
if {[catch {upset::study [file join $directory study] $includes $vdd $cells $workers} study]} {
    fail $study
}

# DECKS
# One deck for each charge, the first unstruck
proc deck {cell net case charge direction} {
    global includes vdd period first edge step judged loads
    set ramp [expr {$edge / 0.6}]
    set time [expr {$first + ([dict get $case period] - 1 + [dict get $case instant]) * $period}]
    set lines [list "* $cell sweep, $net, [format %.4g [expr {$charge * 1e15}]] fC" {*}$includes ""]
    if {$cell eq $prescaler::cell} {
        set mc [expr {[dict get $case mode] eq "div3" ? $vdd : 0}]
        lappend lines "xdut clk mc q vdd 0 $cell" "vmc mc 0 $mc"
        set start {qb1 vdd y1 vdd x1 0 qb2 0 y2 vdd x2 0}
    } else {
        lappend lines "xdut clk q vdd 0 $cell"
        set start {qb vdd y vdd x 0}
    }
    lappend lines "vvdd vdd 0 $vdd" \
        [format "vclk clk 0 pulse(0 %s %.12g %.12g %.12g %.12g %.12g)" $vdd [expr {$first - $ramp / 2}] \
            $ramp $ramp [expr {$period / 2 - $ramp}] $period] \
        "cload q 0 [dict get $loads $cell]"
    set node [expr {$net eq "q" ? "q" : "xdut.$net"}]
    lappend lines [strike::element sweep $node $direction [format %.12g [strike::amplitude $charge]] \
        [format %.12g $time] vdd]
    set conditions {}
    foreach {name level} $start {
        lappend conditions "v(xdut.$name)=[expr {$level eq "vdd" ? $vdd : $level}]"
    }
    lappend lines ".ic [join $conditions]"
    set stop [expr {$time + ($judged + 0.75) * $period}]
    lappend lines [format ".tran %.12g %.12g 0 %.12g" $step $stop $step]
    lappend lines "" .control "set wr_singlescale" "set numdgt=12" run "wrdata sweep.dat v(q) v($node)" .endc .end
    return "[join $lines \n]\n"
}

# SWEEPS
set decks {}
set plans {}
dict for {cell entry} [dict get $study results] {
    dict for {net result} $entry {
        if {[dict get $result bound] ne "exact"} {
            fail "$cell, $net: the bisection found no Qcrit below 200 fC"
        }
        set charge [dict get $result charge]
        set case [lindex [dict get $cells $cell cases] [dict get $result case]]
        set time [expr {$first + ([dict get $case period] - 1 + [dict get $case instant]) * $period}]
        set phase [expr {[dict get $case instant] - floor([dict get $case instant])}]
        set end [expr {$time + ($judged + ($phase <= 0.25 ? 0.25 : 0.75) - $phase) * $period}]

        # the net's level without a strike sets the direction
        set folder [file join $directory sweep $cell $net unstruck]
        divider::prepare $folder [deck $cell $net $case 0 down]
        divider::run [list $folder] 1
        if {[divider::status $folder] ne "0"} {
            fail "ngspice failed in $folder"
        }
        set level ""
        set channel [open [file join $folder sweep.dat] r]
        foreach line [split [string trim [read $channel]] \n] {
            lassign [regexp -all -inline {\S+} $line] at q value
            if {$at >= $time} {
                set level [expr {$net eq "q" ? $q : $value}]
                break
            }
        }
        close $channel
        if {$level eq ""} {
            fail "$folder ends before the strike"
        }
        set direction [expr {$level > $vdd / 2.0 ? "down" : "up"}]

        set charges {}
        for {set k 0} {$k < $points} {incr k} {
            set fraction [expr {$lowest + ($highest - $lowest) * $k / ($points - 1)}]
            set path [file join $directory sweep $cell $net $k]
            dict set decks $path [deck $cell $net $case [expr {$fraction * $charge}] $direction]
            lappend charges [expr {$fraction * $charge}]
        }
        dict set plans [list $cell $net] [dict create charge $charge case [dict get $case name] \
            charges $charges unstruck $folder time $time end $end]
    }
}
dict for {path deck} $decks {
    divider::prepare $path $deck
}
divider::run [dict keys $decks] $workers

# VERDICT
set largest 0
set swept {}
dict for {key plan} $plans {
    lassign $key cell net
    dict with plan {}
    if {[catch {sweep::crossings [file join $unstruck sweep.dat] $vdd $time $end} expected]} {
        fail $expected
    }
    set first_upset ""
    for {set k 0} {$k < $points} {incr k} {
        set folder [file join $directory sweep $cell $net $k]
        if {[divider::status $folder] ne "0"} {
            fail "ngspice failed in $folder"
        }
        if {[catch {sweep::crossings [file join $folder sweep.dat] $vdd $time $end} found]} {
            fail $found
        }
        if {![sweep::same $expected $found $moved]} {
            set first_upset $k
            break
        }
    }
    set middle [expr {($points - 1) / 2}]
    if {$first_upset eq ""} {
        puts [format "%s %s: no charge up to %.4g fC upsets, against Qcrit %.4g fC (%s); counted as %d steps" \
            $cell $net [expr {[lindex $charges end] * 1e15}] [expr {$charge * 1e15}] $case [expr {$middle + 1}]]
        set offset [expr {$middle + 1}]
    } else {
        set offset [expr {abs($first_upset - $middle)}]
        puts [format "%s %s: first upset at %.4g fC (point %d of %d), Qcrit %.4g fC (%s)" $cell $net \
            [expr {[lindex $charges $first_upset] * 1e15}] $first_upset $points [expr {$charge * 1e15}] $case]
    }
    set largest [expr {max($largest, $offset)}]
    dict set swept $cell $net [dict create charge $charge case $case first $first_upset offset $offset \
        charges $charges]
}
puts "offset_steps = $largest"
puts [format "sweep at %s: %d bisection strikes, %d sweep runs, %.0f s wall, %.0f s CPU" $env(SIGNOFF_CORNER) \
    [dict get $study strikes] [expr {[dict size $decks] + [dict size $plans]}] \
    [expr {([clock milliseconds] - $start) / 1000.0}] [upset::cpu]]

# results for doc/upset.md
set channel [open [file join $directory sweep.dict] w]
puts $channel [list vdd $vdd corner $env(SIGNOFF_CORNER) points $points results $swept]
close $channel
