package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches sequence.tcl]
source [file join $root benches prescaler.tcl]

set scratch [file join $root build tests sequence]
file mkdir $scratch

# HELPERS
# Q of a prescaler on a 1 ns input period: it rises at each time in rises,
# in ns, and falls one cycle later unless a fall time is given. Levels are
# fractions of VDD and every edge is a 20 ps ramp.
proc edges {periods {first 1.6}} {
    set rises [list $first]
    foreach cycles $periods {
        lappend rises [expr {[lindex $rises end] + $cycles}]
    }
    return $rises
}

proc wave {name rises {high 1.0} {low 0.0} {extra {}} {start ""}} {
    set steps {}
    foreach rise $rises {
        lappend steps [list $rise $high] [list [expr {$rise + 1}] $low]
    }
    foreach pair $extra {
        lappend steps $pair
    }
    set steps [lsort -real -index 0 $steps]

    if {$start eq ""} {
        set start $low
    }
    set rows [list [list 0.0 0 $start]]
    set level $start
    foreach step $steps {
        lassign $step time next
        set time [expr {$time * 1e-9}]
        lappend rows [list $time 0 $level] [list [expr {$time + 10e-12}] 0 [expr {($level + $next) / 2.0}]] \
            [list [expr {$time + 20e-12}] 0 $next]
        set level $next
    }
    lappend rows [list [expr {[lindex $rows end 0] + 1e-9}] 0 $level]

    set path [file join $::scratch $name.dat]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.9e $value}]]
    }
    close $channel
    return $path
}

proc verdict {path expected} {
    set result [sequence::judge $path 1.0 1e-9 $expected]
    list [dict get $result pass] [dict get $result reason]
}

# PASSES
test sequence-1.1 {mixed periods in order} -body {
    set result [sequence::judge [wave good [edges {3 2 2 3}]] 1.0 1e-9 {3 2 2 3}]
    list [dict get $result pass] [dict get $result periods]
} -result {1 {3.00 2.00 2.00 3.00}}

test sequence-1.2 {period 0.24 cycles off a whole number} -body {
    verdict [wave slack_in [edges {3.24 2}]] {3 2}
} -result {1 {}}

test sequence-1.3 {levels just inside 90 and 10 %} -body {
    verdict [wave levels_in [edges {2 3}] 0.91 0.09] {2 3}
} -result {1 {}}

# FAILURES
test sequence-2.1 {wrong period} -body {
    verdict [wave wrong [edges {3 2 3}]] {3 3 3}
} -result {0 {period 2 lasts 2 input cycles, expected 3}}

test sequence-2.2 {wrong period, the other way} -body {
    verdict [wave wrong_other [edges {2 3}]] {2 2}
} -result {0 {period 2 lasts 3 input cycles, expected 2}}

test sequence-2.3 {extra edge, a short pulse while low} -body {
    verdict [wave extra [edges {3 2}] 1.0 0.0 {{3.2 1.0} {3.4 0.0}}] {3 2}
} -result {0 {8 edges, expected 6}}

test sequence-2.4 {missing edge} -body {
    verdict [wave missing [edges {3}]] {3 2}
} -result {0 {4 edges, expected 6}}

test sequence-2.5 {period 0.26 cycles off a whole number} -body {
    verdict [wave slack_out [edges {3.26 2}]] {3 2}
} -result {0 {period 1 lasts 3.26 input cycles, not a whole number}}

test sequence-2.7 {high level 89 %} -body {
    verdict [wave high_short [edges {2 3}] 0.89 0.0] {2 3}
} -result {0 {high level 0.890 of VDD at 1.611 ns}}

test sequence-2.8 {low level 11 %} -body {
    verdict [wave low_short [edges {2 3}] 1.0 0.11] {2 3}
} -result {0 {low level 0.110 of VDD at 2.611 ns}}

test sequence-2.9 {Q falls before it first rises} -body {
    set path [wave falls_first [edges {2}] 1.0 0.0 {{0.5 0.0} {6.6 1.0}} 1.0]
    verdict $path {2 3}
} -result {0 {Q falls before its first rise}}

test sequence-2.10 {Q stays high for half a cycle} -body {
    verdict [wave half_high [edges {2 2}] 1.0 0.0 {{2.1 0.0} {2.5 0.0}}] {2 2}
} -result {0 {Q is high for 0.50 input cycles at 1.610 ns}}

test sequence-2.11 {spike to 11 % inside a low interval} -body {
    verdict [wave spike_out [edges {3 2}] 1.0 0.0 {{3.0 0.11} {3.2 0.0}}] {3 2}
} -result {0 {spike to 0.110 of VDD at 3.020 ns inside a low interval}}

test sequence-2.12 {spike to 9 % inside a low interval} -body {
    verdict [wave spike_in [edges {3 2}] 1.0 0.0 {{3.0 0.09} {3.2 0.0}}] {3 2}
} -result {1 {}}

test sequence-2.13 {dip to 89 % inside a high interval} -body {
    verdict [wave dip_out [edges {3 2}] 1.0 0.0 {{1.9 0.89} {2.1 1.0}}] {3 2}
} -result {0 {dip to 0.890 of VDD at 1.920 ns inside a high interval}}

test sequence-2.14 {dip to 91 % inside a high interval} -body {
    verdict [wave dip_in [edges {3 2}] 1.0 0.0 {{1.9 0.91} {2.1 1.0}}] {3 2}
} -result {1 {}}

test sequence-2.15 {two spikes, the higher first} -body {
    verdict [wave spikes_down [edges {3 2}] 1.0 0.0 {{3.0 0.15} {3.2 0.0} {3.6 0.12} {3.8 0.0}}] {3 2}
} -result {0 {spike to 0.150 of VDD at 3.020 ns inside a low interval}}

test sequence-2.16 {two spikes, the higher second} -body {
    verdict [wave spikes_up [edges {3 2}] 1.0 0.0 {{3.0 0.12} {3.2 0.0} {3.6 0.15} {3.8 0.0}}] {3 2}
} -result {0 {spike to 0.150 of VDD at 3.620 ns inside a low interval}}

# INPUTS
test sequence-3.1 {missing waveform} -body {
    sequence::judge [file join $scratch none.dat] 1.0 1e-9 {3 2}
} -returnCodes error -match glob -result {waveform *none.dat is missing or unreadable}

test sequence-3.2 {garbled waveform} -body {
    set path [file join $scratch garbled.dat]
    set channel [open $path w]
    puts $channel "0 0 0\n1e-9 0 oops"
    close $channel
    sequence::judge $path 1.0 1e-9 {3 2}
} -returnCodes error -match glob -result {*garbled.dat line 2 is not a row of numbers: 1e-9 0 oops}

test sequence-3.3 {a period of four cycles asked} -body {
    sequence::judge [wave four [edges {2}]] 1.0 1e-9 {4}
} -returnCodes error -result {an expected period must be 2 or 3 input cycles, got "4"}

test sequence-3.4 {no period asked} -body {
    sequence::judge [wave none_asked [edges {2}]] 1.0 1e-9 {}
} -returnCodes error -result {expected must hold at least one period}

# PATTERN
test sequence-4.1 {MC moves at the falling edge before each rise of Q} -body {
    prescaler::pattern {3 2 2 3} 1.2 1e-9 60e-12
} -result {mc {pwl(0 1.2 4e-09 1.2 4.1e-09 0 8e-09 0 8.1e-09 1.2)} cycles 14}

test sequence-4.2 {a period of one cycle} -body {
    prescaler::pattern {3 1} 1.2 1e-9 60e-12
} -returnCodes error -result {a period must be 2 or 3 input cycles, got "1"}

test sequence-4.3 {empty pattern} -body {
    prescaler::pattern {} 1.2 1e-9 60e-12
} -returnCodes error -result {a pattern needs at least one period}

cleanupTests
