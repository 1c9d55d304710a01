package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches hold.tcl]

# HELPERS
set scratch [file join $root build tests retention]
file delete -force $scratch
file mkdir $scratch

# Value of a piecewise-linear list of time and value pairs
proc pwl {points time} {
    set previous [lrange $points 0 1]
    foreach {now value} $points {
        if {$now >= $time} {
            lassign $previous time0 value0
            if {$now == $time0} {
                return $value
            }
            return [expr {$value0 + ($value - $value0) * ($time - $time0) / ($now - $time0)}]
        }
        set previous [list $now $value]
    }
    return [lindex $points end]
}

# Clock and Q of a cell that divides by 2 through a schedule, Q toggling
# 50 ps after each rising CLK edge and at each time in flips. Each shift
# (from, to, share of VDD) adds to Q between its times, with 1 ns ramps.
proc divider_wave {path schedule vdd {flips {}} {shifts {}}} {
    set ramp 20e-12
    set clock [list 0.0 0.0]
    set toggles $flips
    foreach {time level} [dict get $schedule edges] {
        lappend clock [expr {$time - $ramp / 2}] [expr {(1 - $level) * $vdd}] \
            [expr {$time + $ramp / 2}] [expr {$level * $vdd}]
        if {$level} {
            lappend toggles [expr {$time + 50e-12}]
        }
    }
    set q [list 0.0 0.0]
    set level 0
    foreach time [lsort -real $toggles] {
        lappend q $time [expr {$level * $vdd}] [expr {$time + $ramp}] [expr {(1 - $level) * $vdd}]
        set level [expr {1 - $level}]
    }

    set offset [list 0.0 0.0]
    foreach shift $shifts {
        lassign $shift from to share
        lappend offset [expr {$from - 1e-9}] 0.0 $from [expr {$share * $vdd}] \
            $to [expr {$share * $vdd}] [expr {$to + 1e-9}] 0.0
    }

    set times [lsort -real -unique [concat [lmap {time value} $clock {set time}] \
        [lmap {time value} $q {set time}] [lmap {time value} $offset {set time}] \
        [dict get $schedule finish]]]
    set channel [open $path w]
    foreach time $times {
        if {$time <= [dict get $schedule finish]} {
            puts $channel [format "% .12e % .6e % .6e" $time [pwl $clock $time] \
                [expr {[pwl $q $time] + [pwl $offset $time]}]]
        }
    }
    close $channel
}

# A folder as divider::run leaves it
proc finished {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder status] w]
    puts $channel 0
    close $channel
    return $folder
}

# Rows of time and node columns, each column a list of time and level pairs
proc node_wave {path columns {stop 1.1e-6}} {
    set times {0.0}
    foreach points $columns {
        foreach {time value} $points {
            lappend times $time
        }
    }
    lappend times $stop
    set channel [open $path w]
    foreach time [lsort -real -unique $times] {
        set row [format "% .12e" $time]
        foreach points $columns {
            append row [format " % .6e" [pwl $points $time]]
        }
        puts $channel $row
    }
    close $channel
    return $path
}

# Judge whose cases survive stops up to their own boundary
proc boundaries {limits asked} {
    lappend ::rounds [llength $asked]
    lmap pair $asked {
        lassign $pair case stop
        if {$stop <= [dict get $limits $case]} {
            dict create pass 1 reason ""
        } else {
            dict create pass 0 reason "fails at $stop"
        }
    }
}

proc exact {value} {
    dict create value $value bound exact low $value high [expr {$value * 1.01}]
}

proc lower {value} {
    dict create value $value bound lower low $value high $value
}

# SCHEDULE
test retention-1.1 {CLK stopped low with Q at 0} -body {
    set schedule [hold::schedule low 0 100e-9]
    set edges [dict get $schedule edges]
    list {*}[lmap name {start restart finish} {format %.6g [dict get $schedule $name]}] \
        [lmap value [lrange $edges 0 3] {format %.6g $value}] \
        [lmap value [lrange $edges 14 17] {format %.6g $value}] [expr {[llength $edges] / 2}]
} -result {4e-09 1.04e-07 1.2e-07 {5e-10 1 1e-09 0} {4e-09 0 1.04e-07 1} 40}

test retention-1.2 {CLK stopped high with Q at 1} -body {
    set schedule [hold::schedule high 1 100e-9]
    set edges [dict get $schedule edges]
    set rises [llength [lsearch -all -exact [lmap {time level} $edges {set level}] 1]]
    list {*}[lmap name {start restart} {format %.6g [dict get $schedule $name]}] \
        [lmap value [lrange $edges 16 19] {format %.6g $value}] $rises
} -result {4.5e-09 1.045e-07 {4.5e-09 1 1.045e-07 0} 21}

test retention-1.3 {stop just short of half a period} -body {
    hold::schedule low 0 0.4999e-9
} -returnCodes error -result {a stop must last at least half a period (5e-10 s), got "0.4999e-9"}

test retention-1.4 {garbled phase and state} -body {
    list [catch {hold::schedule middle 0 1e-8} one] $one [catch {hold::schedule low 2 1e-8} two] $two
} -result {1 {phase must be high or low, got "middle"} 1 {state must be 0 or 1, got "2"}}

test retention-1.5 {a prescaler's own rises and count} -body {
    set schedule [hold::schedule low 1 100e-9 5 18]
    list {*}[lmap name {start restart finish} {format %.6g [dict get $schedule $name]}] \
        [dict get $schedule count] [expr {[llength [dict get $schedule edges]] / 2}]
} -result {5e-09 1.05e-07 1.23e-07 18 46}

test retention-1.6 {garbled rises and count} -body {
    list [catch {hold::schedule low 0 1e-8 0} one] $one [catch {hold::schedule low 0 1e-8 4 many} two] $two
} -result {1 {rises must be a whole number of at least 1, got "0"} 1 {count must be a whole number of at least 1, got "many"}}

test retention-1.7 {CLK held high then low with Q at 1} -body {
    set schedule [hold::slowed high 1 100e-9]
    set edges [dict get $schedule edges]
    list {*}[lmap name {start middle restart finish} {format %.6g [dict get $schedule $name]}] \
        [lmap value [lrange $edges 16 21] {format %.6g $value}] [expr {[llength $edges] / 2}] \
        [lmap interval [dict get $schedule intervals] {lmap value $interval {format %.6g $value}}]
} -result {4.5e-09 1.045e-07 2.045e-07 2.205e-07 {4.5e-09 1 1.045e-07 0 2.045e-07 1} 42 {{5e-09 2.045e-07 1}}}

test retention-1.8 {CLK held low then high with Q at 0} -body {
    set schedule [hold::slowed low 0 100e-9]
    set edges [dict get $schedule edges]
    list {*}[lmap name {start middle restart finish} {format %.6g [dict get $schedule $name]}] \
        [lmap value [lrange $edges 14 21] {format %.6g $value}] [expr {[llength $edges] / 2}] \
        [lmap interval [dict get $schedule intervals] {lmap value $interval {format %.6g $value}}]
} -result {4e-09 1.04e-07 2.04e-07 2.2e-07 {4e-09 0 1.04e-07 1 2.04e-07 0 2.045e-07 1} 41 {{4e-09 1.04e-07 0} {1.045e-07 2.045e-07 1}}}

test retention-1.9 {a prescaler's levels after the next edge} -body {
    set schedule [hold::slowed low 1 50e-9 5 18 {1 1}]
    list [lmap interval [dict get $schedule intervals] {lindex $interval 2}] \
        [format %.6g [dict get $schedule finish]] [dict get $schedule about]
} -result {{1 1} 1.23e-07 {CLK held low then high for 5e-08 s each with Q at 1}}

test retention-1.10 {garbled levels} -body {
    lmap levels {{0 1} 1 {1 2}} {
        catch {hold::slowed low 1 50e-9 5 18 $levels} message
        set message
    }
} -result {{levels must begin with the state 1 and give Q after the next edge, got "0 1"} {levels must begin with the state 1 and give Q after the next edge, got "1"} {levels must begin with the state 1 and give Q after the next edge, got "1 2"}}

test retention-1.11 {held phase just short of half a period} -body {
    hold::slowed high 0 0.4999e-9
} -returnCodes error -result {a stop must last at least half a period (5e-10 s), got "0.4999e-9"}

# DECK
test retention-2.1 {points every tick while clocked, none in the stop} -body {
    # Gaps longer than a tick are the ramps, one to an edge, and the stop.
    set schedule [hold::schedule low 1 200e-9]
    set deck [hold::deck {} cell 1.2 $schedule {qb ny}]
    regexp {pwl\(([^)]*)\)} [string map {"\n+" ""} $deck] -> text
    set times [lmap {time value} $text {set time}]
    set gaps {}
    foreach time0 [lrange $times 0 end-1] time1 [lrange $times 1 end] {
        lappend gaps [expr {$time1 - $time0}]
    }
    set sorted [lsort -real -decreasing $gaps]
    set long [llength [lmap gap $gaps {if {$gap > 1.5e-11} {set gap} else continue}]]
    list [format %.6g [expr {[lindex $sorted 0] * 1e9}]] [expr {$long == [llength [dict get $schedule edges]] / 2 + 1}] \
        [lindex [regexp -inline -line {^\.tran.*$} $deck] 0] \
        [lindex [regexp -inline -line {^wrdata.*$} $deck] 0]
} -result {199.933 1 {.tran 1e-11 2.21e-07 0 5e-11} {wrdata wave.dat v(clk) v(q) v(xdut.qb) v(xdut.ny)}}

test retention-2.5 {no points in either held phase of a slowed cycle} -body {
    set schedule [hold::slowed low 1 200e-9]
    set deck [hold::deck {} cell 1.2 $schedule]
    regexp {pwl\(([^)]*)\)} [string map {"\n+" ""} $deck] -> text
    set times [lmap {time value} $text {set time}]
    set gaps {}
    foreach time0 [lrange $times 0 end-1] time1 [lrange $times 1 end] {
        lappend gaps [expr {$time1 - $time0}]
    }
    set sorted [lsort -real -decreasing $gaps]
    set long [llength [lmap gap $gaps {if {$gap > 1.5e-11} {set gap} else continue}]]
    list [lmap gap [lrange $sorted 0 2] {format %.6g [expr {$gap * 1e9}]}] \
        [expr {$long == [llength [dict get $schedule edges]] / 2 + 2}] [lindex [split $deck \n] 0]
} -result {{199.933 199.933 0.0666667} 1 {* cell retention, CLK held low then high for 2e-07 s each with Q at 1}}

test retention-2.2 {power-up state} -body {
    lindex [regexp -inline -line {^\.ic.*$} [hold::deck {} cell 1.08 [hold::schedule high 0 1e-8]]] 0
} -result {.ic v(xdut.QB)=1.08 v(xdut.Y)=1.08 v(xdut.X)=0}

test retention-2.4 {MC and a prescaler's power-up state} -body {
    set deck [hold::deck {} presc 1.2 [hold::schedule high 0 1e-8 4 18] {} "" 1.2 {QB1 vdd QB2 0}]
    lmap start {xdut vmc .ic} {lindex [regexp -inline -line "^[string map {. \\.} $start].*$" $deck] 0}
} -result {{xdut clk mc q vdd 0 presc} {vmc mc 0 1.2} {.ic v(xdut.QB1)=1.2 v(xdut.QB2)=0}}

test retention-2.3 {load of the cell, or hold::load} -body {
    set schedule [hold::schedule high 0 1e-8]
    list [lindex [regexp -inline -line {^cload.*$} [hold::deck {} cell 1.2 $schedule]] 0] \
        [lindex [regexp -inline -line {^cload.*$} [hold::deck {} cell 1.2 $schedule {} 20e-15]] 0]
} -result {{cload q 0 10e-15} {cload q 0 20e-15}}

# SEARCH
test retention-3.1 {a stop failing at the low end stops the search} -body {
    hold::search {a b} 1e-9 1e-6 10 [list boundaries {a 5e-7 b 0.99e-9}]
} -returnCodes error -result {b: the low end 1e-9 of the bracket fails (fails at 1e-9)}

test retention-3.2 {a stop held for the whole window is a lower bound} -body {
    set results [hold::search {a} 1e-9 1e-6 10 [list boundaries {a 2e-6}]]
    list [dict get $results a value] [dict get $results a bound] [hold::lines $results x1_hold_ns]
} -result {1e-6 lower {{a: held for the whole 1000 ns window} {x1_hold_ns = 1000} {x1_hold_ns is a lower bound: every case held for the whole window}}}

test retention-3.3 {just short of the window} -body {
    set results [hold::search {a} 1e-9 1e-6 10 [list boundaries {a 0.999e-6}]]
    list [dict get $results a bound] [expr {[dict get $results a value] <= 0.999e-6}] \
        [expr {[dict get $results a value] > 0.999e-6 / 1.01}]
} -result {exact 1 1}

test retention-3.4 {longest surviving stop within 1 %} -body {
    set steps [search::steps 1e-9 1e-6 1.01]
    set limits {a 2.5e-8 b 3.889e-7 c 1.01e-9 d 7.234e-7}
    set results [hold::search [dict keys $limits] 1e-9 1e-6 $steps [list boundaries $limits]]
    set checks {}
    dict for {case limit} $limits {
        set value [dict get $results $case value]
        lappend checks [expr {$value <= $limit && $value > $limit / 1.01}]
    }
    list $steps $checks
} -result {10 {1 1 1 1}}

test retention-3.5 {cases run side by side, a fixed count of rounds} -body {
    set ::rounds {}
    hold::search {a b c d} 1e-9 1e-6 10 [list boundaries {a 2e-8 b 2e-6 c 3e-7 d 4e-9}]
    list [llength $::rounds] [lsort -unique $::rounds] [tcl::mathop::+ {*}$::rounds]
} -result {12 {3 4} 38}

test retention-3.6 {reason of the failing end} -body {
    set results [hold::search {a} 1e-9 1e-6 10 [list boundaries {a 5e-8}]]
    lindex [hold::lines $results x1_hold_ns] 0
} -match glob -result {a: holds * ns, fails at * ns (fails at *)}

test retention-3.7 {judge with too few verdicts} -body {
    hold::search {a b} 1e-9 1e-6 10 {apply {{asked} {list [dict create pass 1 reason ""]}}}
} -returnCodes error -result {the judge gave 1 verdicts for 2 stops}

test retention-3.8 {no coroutine left after a failure} -body {
    catch {hold::search {a b c} 1e-9 1e-6 10 [list boundaries {a 5e-7 b 0.5e-9 c 5e-7}]}
    info commands {::hold::bisect[0-9]*}
} -result {}

# LEAST
test retention-4.1 {least of unequal holds, both orders} -body {
    list [dict get [hold::least [dict create a [exact 3e-7] b [exact 2e-7]]] value] \
        [dict get [hold::least [dict create a [exact 2e-7] b [exact 3e-7]]] value]
} -result {2e-7 2e-7}

test retention-4.2 {least over four, case named} -body {
    set least [hold::least [dict create a [exact 7.2e-7] b [lower 1e-6] c [exact 3.9e-7] d [lower 1e-6]]]
    list [dict get $least value] [dict get $least bound] [dict get $least case]
} -result {3.9e-7 exact c}

test retention-4.3 {lower bound mixed with an exact hold, both orders} -body {
    list [dict get [hold::least [dict create a [lower 1e-6] b [exact 4e-7]]] bound] \
        [dict get [hold::least [dict create a [exact 4e-7] b [lower 1e-6]]] bound]
} -result {exact exact}

test retention-4.4 {a lower bound below an exact hold stays a lower bound} -body {
    set least [hold::least [dict create a [exact 8e-7] b [lower 5e-7]]]
    list [dict get $least value] [dict get $least bound]
} -result {5e-7 lower}

test retention-4.5 {equal exact hold and lower bound, both orders} -body {
    list [dict get [hold::least [dict create a [lower 1e-6] b [exact 1e-6]]] bound] \
        [dict get [hold::least [dict create a [exact 1e-6] b [lower 1e-6]]] bound]
} -result {exact exact}

test retention-4.6 {every case a lower bound} -body {
    lrange [hold::lines [dict create a [lower 1e-6] b [lower 1e-6]] x1_hold_ns] end-1 end
} -result {{x1_hold_ns = 1000} {x1_hold_ns is a lower bound: every case held for the whole window}}

test retention-4.7 {a lower bound below an exact hold is named} -body {
    lindex [hold::lines [dict create a [exact 8e-7] b [lower 5e-7]] x1_hold_ns] end
} -result {x1_hold_ns is a lower bound: b held for the whole window}

test retention-4.8 {exact least prints no lower bound} -body {
    set lines [hold::lines [dict create a [lower 1e-6] b [exact 3.889e-7]] x1_hold_ns]
    list [lindex $lines end] [llength [lsearch -all $lines {*lower bound*}]]
} -result {{x1_hold_ns = 388.9} 0}

test retention-4.9 {garbled bound} -body {
    hold::least [dict create a [dict create value 1e-7 bound maybe]]
} -returnCodes error -result {a has bound "maybe", not exact or lower}

test retention-4.10 {nothing to take the least of} -body {
    hold::least {}
} -returnCodes error -result {no case to take the least of}

# DRIFT
# A 1.2 V supply, so 10 % is 0.12 V. Each node is flat up to 100 ns, then
# moves by its share of VDD at 500 ns and stays there.
proc moving {start share} {
    list 0.0 $start 100e-9 $start 500e-9 [expr {$start + $share * 1.2}]
}

test retention-5.1 {11 % caught, 9 % not, rising and falling} -body {
    set path [node_wave [file join $scratch drift.dat] [list \
        [moving 0.1 0.11] [moving 0.1 0.09] [moving 1.1 -0.11] [moving 1.1 -0.09]]]
    lmap time [hold::drift $path 1.2 50e-9 1e-6 {1 2 3 4}] {
        expr {$time eq "" ? "inside" : [format %.1f [expr {$time * 1e9}]]}
    }
} -result {463.6 inside 463.6 inside}

test retention-5.2 {a move after the window is not counted} -body {
    set path [node_wave [file join $scratch late.dat] [list [moving 0.1 0.11]]]
    hold::drift $path 1.2 50e-9 400e-9 {1}
} -result {{}}

test retention-5.3 {level taken at the reference, an undershoot recovering} -body {
    set path [node_wave [file join $scratch undershoot.dat] [list {0.0 0.0 2e-9 -0.1 30e-9 0.03}]]
    format %.1f [expr {[hold::drift $path 1.2 2e-9 1e-6 {1}] * 1e9}]
} -result 27.8

test retention-5.4 {missing waveform} -body {
    hold::drift [file join $scratch none.dat] 1.2 50e-9 1e-6 {1}
} -returnCodes error -match glob -result {waveform *none.dat is missing or unreadable}

test retention-5.5 {garbled waveform} -body {
    set path [file join $scratch garbled.dat]
    set channel [open $path w]
    puts $channel " 0.000000e+00  1.000000e-01\n 1.000000e-09  nan"
    close $channel
    hold::drift $path 1.2 0.5e-9 1e-9 {1}
} -returnCodes error -match glob -result {*garbled.dat line 2 is not a row of numbers: 1.000000e-09  nan}

test retention-5.6 {waveform ending inside the window} -body {
    set path [node_wave [file join $scratch short.dat] [list [moving 0.1 0.05]] 600e-9]
    hold::drift $path 1.2 50e-9 1e-6 {1}
} -returnCodes error -result {the waveform ends at 600.000 ns, before 1000.000 ns}

test retention-5.7 {a node column that is not there} -body {
    set path [node_wave [file join $scratch narrow.dat] [list [moving 0.1 0.05]]]
    hold::drift $path 1.2 50e-9 1e-6 {1 2}
} -returnCodes error -match glob -result {*narrow.dat line * has 2 columns, fewer than 3}

test retention-5.8 {time that goes back} -body {
    set path [file join $scratch backwards.dat]
    set channel [open $path w]
    puts $channel "0 0.1\n2e-9 0.1\n1e-9 0.1"
    close $channel
    hold::drift $path 1.2 0.5e-9 1e-9 {1}
} -returnCodes error -match glob -result {*backwards.dat line 3: time 1e-9 does not increase}

# SEQUENCE
test retention-6.1 {a flip in the stop passes the pass rule and fails here} -body {
    set schedule [hold::schedule low 1 50e-9]
    set folder [finished flipped]
    divider_wave [file join $folder wave.dat] $schedule 1.2 [list 30e-9]
    set rule [passrule::judge [file join $folder wave.dat] 1.2 1e-9 \
        [expr {[dict get $schedule restart] / 1e-9}] 16 16]
    list [dict get $rule pass] [dict get $rule edges] [hold::judge $folder 1.2 $schedule]
} -result {1 16 {pass 0 reason {Q held at 1 from 5.500 to 55.000 ns, dip to 0.000 of VDD at 30.02 ns}}}

test retention-6.2 {the same stop without the flip passes} -body {
    set schedule [hold::schedule low 1 50e-9]
    set folder [finished kept]
    divider_wave [file join $folder wave.dat] $schedule 1.2
    hold::judge $folder 1.2 $schedule
} -result {pass 1 reason {}}

test retention-6.3 {CLK stopped high with Q at 0, flipped and kept} -body {
    set schedule [hold::schedule high 0 80e-9]
    set flipped [finished high_flipped]
    divider_wave [file join $flipped wave.dat] $schedule 1.2 [list 40e-9]
    set kept [finished high_kept]
    divider_wave [file join $kept wave.dat] $schedule 1.2
    list [dict get [hold::judge $flipped 1.2 $schedule] pass] [dict get [hold::judge $kept 1.2 $schedule] pass]
} -result {0 1}

test retention-6.4 {a flip and a flip back within the stop} -body {
    set schedule [hold::schedule low 0 50e-9]
    set folder [finished glitch]
    divider_wave [file join $folder wave.dat] $schedule 1.2 [list 20e-9 30e-9]
    hold::judge $folder 1.2 $schedule
} -result {pass 0 reason {Q held at 0 from 4.500 to 54.000 ns, spike to 1.000 of VDD at 20.02 ns}}

test retention-6.5 {wrong edge count after the restart} -body {
    set schedule [hold::schedule low 1 50e-9]
    set folder [finished extra]
    divider_wave [file join $folder wave.dat] $schedule 1.2 [list 60.5e-9 60.7e-9]
    hold::judge $folder 1.2 $schedule
} -result {pass 0 reason {after the restart, 18 edges, expected 16}}

test retention-6.7 {a prescaler's edge count after the restart} -body {
    set schedule [hold::schedule low 1 50e-9 5 18]
    set folder [finished prescaler_count]
    divider_wave [file join $folder wave.dat] $schedule 1.2
    hold::judge $folder 1.2 $schedule 12
} -result {pass 0 reason {after the restart, 18 edges, expected 12}}

test retention-6.6 {ngspice failed} -body {
    set folder [finished crashed]
    set channel [open [file join $folder status] w]
    puts $channel 1
    close $channel
    hold::judge $folder 1.2 [hold::schedule low 1 50e-9]
} -returnCodes error -match glob -result {ngspice failed in *crashed*}

# SLOWED CYCLE
# Q dips to 89 % and to 91 % of VDD while held high, in both orders of the
# phases: with CLK high first, Q is 1 through the whole cycle and dips in
# the low phase; with CLK low first from Q at 0, Q is 1 through the high
# phase and dips there.
proc dipped {first state share from to} {
    set schedule [hold::slowed $first $state 50e-9]
    set folder [finished [format %s_%d_%s [string map {. _ - minus} $share] $state $first]]
    set start [dict get $schedule start]
    divider_wave [file join $folder wave.dat] $schedule 1.2 {} \
        [list [list [expr {$start + $from}] [expr {$start + $to}] $share]]
    hold::judge $folder 1.2 $schedule
}

test retention-6.8 {dip to 89 % in the low phase after a high one fails, 91 % passes} -body {
    list [dipped high 1 -0.11 70e-9 90e-9] [dipped high 1 -0.09 70e-9 90e-9]
} -result {{pass 0 reason {Q held at 1 from 5.000 to 104.500 ns, dip to 0.890 of VDD at 74.50 ns}} {pass 1 reason {}}}

test retention-6.9 {dip to 89 % in the high phase after a low one fails, 91 % passes} -body {
    list [dipped low 0 -0.11 70e-9 90e-9] [dipped low 0 -0.09 70e-9 90e-9]
} -result {{pass 0 reason {Q held at 1 from 54.500 to 104.500 ns, dip to 0.890 of VDD at 74.00 ns}} {pass 1 reason {}}}

test retention-6.10 {a sag that lasts until the restart fails} -body {
    list [dipped high 1 -0.11 70e-9 100e-9] [dipped high 1 -0.09 70e-9 100e-9]
} -result {{pass 0 reason {Q held at 1 from 5.000 to 104.500 ns, dip to 0.890 of VDD at 74.50 ns}} {pass 1 reason {}}}

test retention-6.11 {spike to 11 % while held low fails, 9 % passes, both orders} -body {
    list [dict get [dipped high 0 0.11 70e-9 90e-9] pass] [dict get [dipped high 0 0.09 70e-9 90e-9] pass] \
        [dict get [dipped low 1 0.11 70e-9 90e-9] pass] [dict get [dipped low 1 0.09 70e-9 90e-9] pass]
} -result {0 1 0 1}

test retention-6.12 {a flip in the first held phase, the edges after the restart right} -body {
    set schedule [hold::slowed low 1 50e-9]
    set folder [finished slowed_flip]
    divider_wave [file join $folder wave.dat] $schedule 1.2 [list 30e-9 80e-9]
    set rule [passrule::judge [file join $folder wave.dat] 1.2 1e-9 \
        [expr {[dict get $schedule restart] / 1e-9}] 16 16]
    list [dict get $rule pass] [hold::judge $folder 1.2 $schedule]
} -result {1 {pass 0 reason {Q held at 1 from 5.000 to 55.000 ns, dip to 0.000 of VDD at 30.02 ns}}}

test retention-6.13 {ngspice left no waveform} -body {
    hold::judge [finished no_wave] 1.2 [hold::slowed low 1 50e-9]
} -returnCodes error -match glob -result {ngspice wrote no wave.dat in *no_wave, see *no_wave/run.log*}

# SIMULATION
# The coarse step of a stop must leave the clocked parts as a fine step
# everywhere would, on the schematic x1 at tt and 125 C: the same verdict,
# edges and levels, and every Q crossing within half a tick.
proc levels {folder vdd schedule} {
    set rule [passrule::judge [file join $folder wave.dat] $vdd $hold::period \
        [expr {[dict get $schedule restart] / $hold::period}] 16 16]
    set rows [wave::rows [file join $folder wave.dat] 3]
    set crossings {}
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        lassign $previous time0 clock0 value0
        lassign $row time1 clock1 value1
        if {($value0 - $vdd / 2) * ($value1 - $vdd / 2) < 0} {
            lappend crossings [expr {$time0 + ($vdd / 2 - $value0) * ($time1 - $time0) / ($value1 - $value0)}]
        }
        set previous $row
    }
    list [dict get $rule pass] [dict get $rule edges] [dict get $rule worst_high] \
        [dict get $rule worst_low] $crossings
}

test retention-7.1 {coarse stop and fine clocked parts against a fine step throughout} -body {
    set includes [list ".lib cornerMOSlv.lib mos_tt" ".temp 125" \
        [divider::subcircuit [file join $root cdl sn_tspcdiv2_x1.cdl] sn_tspcdiv2_x1]]
    set schedule [hold::schedule low 1 20e-9]
    set coarse [file join $scratch coarse]
    divider::prepare $coarse [hold::deck $includes sn_tspcdiv2_x1 1.2 $schedule]
    set fine [file join $scratch fine]
    divider::prepare $fine [string map {"0 1e-09\n" "0 1e-11\n"} \
        [hold::deck $includes sn_tspcdiv2_x1 1.2 $schedule]]
    divider::run [list $coarse $fine] 2
    divider::check $coarse
    divider::check $fine
    lassign [levels $coarse 1.2 $schedule] pass edges high low crossings
    lassign [levels $fine 1.2 $schedule] pass_fine edges_fine high_fine low_fine crossings_fine
    set shifts [lmap one $crossings other $crossings_fine {expr {abs($one - $other) < 5e-12}}]
    list $pass $pass_fine [expr {$edges == $edges_fine}] [expr {abs($high - $high_fine) < 0.01}] \
        [expr {abs($low - $low_fine) < 0.01}] [llength $crossings] [lsort -unique $shifts]
} -result {1 1 1 1 1 21 1}

# SIGNOFF BENCH
test retention-8.1 {bench with a missing netlist} -body {
    set folder [file join $scratch bench]
    file mkdir $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel ".lib cornerMOSlv.lib mos_ff\n.temp 125"
    close $channel
    exec env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=[file join $folder missing.spice] \
        SIGNOFF_DIR=$folder SIGNOFF_VDD=1.32 tclsh [file join $root benches retention.tcl]
} -returnCodes error -match glob -result {*ngspice failed in *missing.spice*}

test retention-8.2 {bench on a cell that never divides stops with an error} -body {
    set folder [file join $scratch stuck]
    file mkdir $folder
    set header [file join $folder header.spice]
    set netlist [file join $folder stuck.spice]
    set channel [open $header w]
    puts $channel ".temp 125"
    close $channel
    set channel [open $netlist w]
    puts $channel [join {
        ".subckt sn_tspcdiv2_x1 CLK Q VDD VSS"
        "rq Q VSS 1k" "rqb qb VSS 1k" "ry y VSS 1k" "rx x VSS 1k"
        ".ends"
    } \n]
    close $channel
    exec env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist \
        SIGNOFF_DIR=$folder SIGNOFF_VDD=1.2 tclsh [file join $root benches retention.tcl] sn_tspcdiv2_x1
} -returnCodes error -match glob -result {*sn_tspcdiv2_x1, CLK held high then low with Q at 0: the low end 1e-9 of the bracket fails (after the restart, 0 edges, expected 16)*}

# Both cells stuck, so the bench stops in its first round, after writing
# a deck for each case of each cell.
test retention-8.4 {bench runs every cell by default, the x2 at 20 fF} -body {
    set folder [file join $scratch stuck_both]
    file mkdir $folder
    set header [file join $folder header.spice]
    set netlist [file join $folder stuck.spice]
    set channel [open $header w]
    puts $channel ".temp 125"
    close $channel
    set channel [open $netlist w]
    foreach cell {sn_tspcdiv2_x1 sn_tspcdiv2_x2} {
        puts $channel [join [list ".subckt $cell CLK Q VDD VSS" \
            "rq Q VSS 1k" "rqb qb VSS 1k" "ry y VSS 1k" "rx x VSS 1k" ".ends"] \n]
    }
    close $channel
    catch {exec env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist \
        SIGNOFF_DIR=$folder SIGNOFF_VDD=1.2 tclsh [file join $root benches retention.tcl]} message
    set loads {}
    foreach cell {sn_tspcdiv2_x1 sn_tspcdiv2_x2} {
        set channel [open [file join $folder $cell high_first_q1 run01 deck.sp] r]
        lappend loads [lindex [regexp -inline -line {^cload.*$} [read $channel]] 0]
        close $channel
    }
    list [string match "*the low end 1e-9 of the bracket fails*" $message] $loads
} -result {1 {{cload q 0 10e-15} {cload q 0 20e-15}}}

test retention-8.5 {bench asked for a cell it has no figure for} -body {
    exec env SIGNOFF_HEADER=h SIGNOFF_NETLIST=n SIGNOFF_DIR=d SIGNOFF_VDD=1.2 \
        tclsh [file join $root benches retention.tcl] sn_tspcdiv2_x1 nokit_divider
} -returnCodes error -match glob -result {*no figure for cell nokit_divider*}

test retention-8.3 {bench without its environment} -body {
    exec env -u SIGNOFF_HEADER tclsh [file join $root benches retention.tcl]
} -returnCodes error -match glob -result {*SIGNOFF_HEADER*}

cleanupTests
