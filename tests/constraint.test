package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches constraint.tcl]

# HELPERS
# A cell that takes MC when it moves at least the boundary before the edge
proc boundary {limit offset} {
    expr {$offset >= $limit}
}

set counted 0
proc counting {limit offset} {
    incr ::counted
    boundary $limit $offset
}

proc line {text start} {
    foreach line [split $text \n] {
        if {[string match $start* $line]} {
            return $line
        }
    }
}

# SEARCH
test constraint-1.1 {boundary found within 2 ps, from above} -body {
    set result [constraint::bisect -400e-12 600e-12 9 {boundary 57e-12}]
    set value [dict get $result value]
    set failed [dict get $result failed]
    list [expr {$value >= 57e-12}] [expr {$failed < 57e-12}] [expr {$value - $failed < 2e-12}]
} -result {1 1 1}

test constraint-1.2 {negative boundary, as a hold may be} -body {
    set value [dict get [constraint::bisect -400e-12 600e-12 9 {boundary -123e-12}] value]
    list [expr {$value >= -123e-12}] [expr {$value - -123e-12 < 2e-12}]
} -result {1 1}

test constraint-1.3 {fixed count of runs, both ends and the steps} -body {
    set ::counted 0
    constraint::bisect -400e-12 600e-12 9 {counting 10e-12}
    set ::counted
} -result 11

test constraint-1.4 {low end that passes is no bracket} -body {
    constraint::bisect -400e-12 600e-12 9 {boundary -500e-12}
} -returnCodes error -result {the low end -400e-12 of the bracket passes}

test constraint-1.5 {high end that fails is no bracket} -body {
    constraint::bisect -400e-12 600e-12 9 {boundary 700e-12}
} -returnCodes error -result {the high end 600e-12 of the bracket fails}

test constraint-1.6 {boundary just inside either end} -body {
    list [expr {[dict get [constraint::bisect -400e-12 600e-12 9 {boundary 599e-12}] value] == 600e-12}] \
        [expr {[dict get [constraint::bisect -400e-12 600e-12 9 {boundary -399e-12}] failed] == -400e-12}]
} -result {1 1}

test constraint-1.7 {ends the wrong way round} -body {
    constraint::bisect 600e-12 -400e-12 9 {boundary 0}
} -returnCodes error -result {low end 600e-12 is not below high end -400e-12}

test constraint-1.8 {a test that answers neither 0 nor 1} -body {
    constraint::bisect -400e-12 600e-12 9 {expr 2 +}
} -returnCodes error -result {test at -400e-12 returned "1.9999999996", not 0 or 1}

test constraint-1.9 {garbled steps} -body {
    constraint::bisect -400e-12 600e-12 many {boundary 0}
} -returnCodes error -result {steps must be a whole number, got "many"}

# CASES
test constraint-2.1 {periods asked of each case} -body {
    lmap pair {{setup rise} {hold rise} {setup fall} {hold fall}} {constraint::expected {*}$pair}
} -result {{3 3 3} {2 3 3} {2 2 2} {3 2 2}}

test constraint-2.2 {garbled kind and edge} -body {
    list [catch {constraint::expected recovery rise} one] $one [catch {constraint::expected setup up} two] $two
} -result {1 {kind must be setup or hold, got "recovery"} 1 {edge must be rise or fall, got "up"}}

test constraint-2.3 {MC moves before the sampling edge for a setup and after it for a hold} -body {
    list [format %.4g [constraint::moment setup 100e-12]] [format %.4g [constraint::moment hold 100e-12]] \
        [format %.4g [constraint::moment hold -100e-12]]
} -result {2.4e-09 2.6e-09 2.4e-09}

test constraint-2.4 {MC ramp about its 50 % point, window through the last fall} -body {
    set deck [constraint::deck {} 1.2 setup fall 40e-12 150e-12 100e-12]
    list [line $deck vmc] [line $deck .tran] [line $deck xdut]
} -result {{vmc mc 0 pwl(0 1.2 2.275e-09 1.2 2.525e-09 0)} {.tran 1e-11 9e-09 0 1e-11} {xdut clk mc q vdd 0 sn_presc23_x1}}

# VERDICT
test constraint-3.1 {judge of a run that never ran} -body {
    set folder [file join $root build tests constraint never]
    file delete -force $folder
    file mkdir $folder
    constraint::judge $folder 1.2 setup rise
} -returnCodes error -match glob -result {ngspice failed in *never, see *never/run.log*}


# LIBERTY
set cases [file join $root tests cases constraint]
set scratch [file join $root build tests constraint]
file mkdir $scratch

# Entries with slews and constraints in ps
proc entries {path} {
    lmap entry [constraint_bench::stated $path sn_presc23_x1] {
        lassign $entry kind edge clock_slew mc_slew value
        list $kind $edge [format %.4g [expr {$clock_slew * 1e12}]] [format %.4g [expr {$mc_slew * 1e12}]] \
            [format %.4g [expr {$value * 1e12}]]
    }
}

# The case Liberty with one pattern replaced
proc edited {name pattern replacement} {
    set channel [open [file join $::cases presc.lib] r]
    set text [read $channel]
    close $channel
    if {![regsub -- $pattern $text $replacement text]} {
        error "pattern $pattern not found in the Liberty case"
    }
    set path [file join $::scratch $name.lib]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set grid {
    {setup rise 10 20 101} {setup rise 10 120 102} {setup rise 150 20 103} {setup rise 150 120 104}
    {setup fall 10 20 51} {setup fall 10 120 52} {setup fall 150 20 53} {setup fall 150 120 54}
    {hold rise 10 20 -91} {hold rise 10 120 -92} {hold rise 150 20 -93} {hold rise 150 120 -94}
    {hold fall 10 20 -41} {hold fall 10 120 -42} {hold fall 150 20 -43} {hold fall 150 120 -44}
}
set grid [lrange $grid 0 end]

test constraint-4.1 {every grid value at its CLK and MC slew} -body {
    entries [file join $cases presc.lib]
} -result $grid

test constraint-4.2 {template and tables with MC slew first give the same entries} -body {
    entries [file join $cases presc_swapped.lib]
} -result $grid

test constraint-4.3 {missing table} -body {
    entries [file join $cases presc_missing.lib]
} -returnCodes error -match glob -result {Liberty *presc_missing.lib: the hold_rising arc of MC has no fall_constraint table}

test constraint-4.4 {garbled number} -body {
    entries [file join $cases presc_garbled.lib]
} -returnCodes error -match glob -result {Liberty *presc_garbled.lib: values of fall_constraint of the setup_rising arc of MC has an entry "0.O54" that is not a number}

test constraint-4.5 {hexadecimal entry is no number} -body {
    entries [edited hex 0.104 0x10]
} -returnCodes error -match glob -result {*has an entry "0x10" that is not a number}

test constraint-4.6 {entry with a leading zero is decimal} -body {
    lindex [entries [edited zero 0.104 0104]] 3
} -result {setup rise 150 120 1.04e+05}

test constraint-4.7 {time in ps} -body {
    lindex [entries [edited ps {"1ns"} {"1ps"}]] 0
} -result {setup rise 0.01 0.02 0.101}

test constraint-4.8 {missing Liberty} -body {
    entries [file join $cases nokit.lib]
} -returnCodes error -match glob -result {Liberty *nokit.lib is missing}

test constraint-4.9 {no hold arc} -body {
    entries [edited nohold hold_rising hold_falling]
} -returnCodes error -match glob -result {*pin MC of cell sn_presc23_x1 has 0 hold_rising arcs from CLK, not one}

test constraint-4.10 {arc from another pin} -body {
    entries [edited other {related_pin : "CLK";} {related_pin : "Q";}]
} -returnCodes error -match glob -result {*has 0 setup_rising arcs from CLK, not one}

test constraint-4.11 {no pin MC} -body {
    entries [edited nomc {pin \(MC\)} {pin (M)}]
} -returnCodes error -match glob -result {*cell sn_presc23_x1 has no pin MC}

test constraint-4.12 {other cell} -body {
    constraint_bench::stated [file join $cases presc.lib] sn_tspcdiv2_x1
} -returnCodes error -match glob -result {*there is no cell sn_tspcdiv2_x1}

test constraint-4.13 {a row one entry short} -body {
    entries [edited short {"0.103, 0.104"} {"0.103"}]
} -returnCodes error -match glob -result {*has a row of 1 entries for 2 in index_2}

# CASES
test constraint-5.1 {30 % short of a setup and of a negative hold} -body {
    lmap value {100e-12 -100e-12 0} {format %.4g [constraint_bench::short $value]}
} -result {7e-11 -1.3e-10 0}

test constraint-5.2 {a stated and a short case for each entry} -body {
    lmap case [constraint_bench::cases {{hold fall 1e-11 1.5e-10 -5e-11}}] {
        lset case 5 [format %.4g [lindex $case 5]]
    }
} -result {{hold fall 1e-11 1.5e-10 stated -5e-11 1} {hold fall 1e-11 1.5e-10 short -6.5e-11 0}}

test constraint-5.3 {folder of a case} -body {
    constraint_bench::folder {setup rise 1e-11 1.5e-10 short 7e-11 0}
} -result setup_rise_10ps_150ps_short

# REPORT
set stated {setup rise 1e-11 1.5e-10 stated 1.6375e-10 1}
set short {setup rise 1e-11 1.5e-10 short 1.14625e-10 0}

test constraint-6.1 {every case as asked} -body {
    constraint_bench::report [list $stated $short] {1 0}
} -result 0 -output {setup of MC rise, CLK slew 10 ps, MC slew 150 ps, at the stated 163.750 ps: works, as it must
setup of MC rise, CLK slew 10 ps, MC slew 150 ps, 30 % short at 114.625 ps: fails, as it must
}

test constraint-6.2 {fails at the stated value} -body {
    constraint_bench::report [list $stated $short] {0 0}
} -result 1 -match glob -output {*at the stated 163.750 ps: fails where it must work
*short at 114.625 ps: fails, as it must
}

test constraint-6.3 {works 30 % short} -body {
    constraint_bench::report [list $stated $short] {1 1}
} -result 1 -match glob -output {*stated 163.750 ps: works, as it must
*short at 114.625 ps: works where it must fail
}

test constraint-6.4 {a failure before and after a pass} -body {
    list [constraint_bench::report [list $short $stated $short] {1 1 0}] \
        [constraint_bench::report [list $short $stated $short] {0 1 1}]
} -result {1 1} -match glob -output *

test constraint-6.5 {both kinds of failure} -body {
    constraint_bench::report [list $stated $short $short $stated] {0 1 0 1}
} -result 2 -match glob -output *

test constraint-6.6 {a verdict for each case} -body {
    constraint_bench::report [list $stated $short] {1}
} -returnCodes error -result {2 cases but 1 verdicts}

test constraint-6.7 {garbled verdict} -body {
    constraint_bench::report [list $stated] {yes}
} -returnCodes error -result {verdict "yes" is neither 0 nor 1}

# BENCH
proc bench {corner} {
    set folder [file join $::scratch bench]
    file delete -force $folder
    file mkdir $folder
    set header [file join $::root tests cases divider_bench header.spice]
    exec env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$header SIGNOFF_DIR=$folder SIGNOFF_VDD=1.2 \
        SIGNOFF_CORNER=$corner tclsh [file join $::root benches constraint.tcl]
}

test constraint-7.1 {no Liberty for the corner} -body {
    bench nokit
} -returnCodes error -match glob -result {constraint bench: Liberty *lib/sn13_dividers_nokit.lib is missing}

test constraint-7.2 {corner not set} -body {
    set folder [file join $scratch bench]
    file mkdir $folder
    exec env -u SIGNOFF_CORNER SIGNOFF_HEADER=x SIGNOFF_NETLIST=x SIGNOFF_DIR=$folder SIGNOFF_VDD=1.2 \
        tclsh [file join $root benches constraint.tcl]
} -returnCodes error -result {constraint bench: SIGNOFF_CORNER is not set}

cleanupTests
