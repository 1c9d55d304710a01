package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char constraint.tcl]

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

# THE LIBERTY'S CONSTRAINTS AGAINST NGSPICE
# signoff's arcs check simulates no setup or hold of MC, because MC acts only
# in state 01. These runs stand in: at tt, with 10 ps slews on CLK and MC, the
# cell must work at each stated constraint and fail 30 % short of it.
source [file join $root char corners.tcl]

proc stated {kind edge} {
    set channel [open [file join $::root lib sn13_dividers_tt.lib] r]
    set text [read $channel]
    close $channel

    # first value of the table, at 10 ps on both pins
    set at [string first "timing_type : ${kind}_rising;" $text]
    foreach mark [list ${edge}_constraint values \"] {
        if {$at >= 0} {
            set at [string first $mark $text $at]
        }
    }
    set value [string range $text [expr {$at + 1}] [expr {[string first , $text $at] - 1}]]
    if {$at < 0 || ![string is double -strict $value]} {
        return -code error "lib/sn13_dividers_tt.lib has no $kind of MC $edge"
    }
    expr {$value * 1e-9}
}

proc works {kind edge offset} {
    set netlist [file join $::root build extracted sn_presc23_x1.spice]
    if {![file isfile $netlist]} {
        return -code error "$netlist is missing, run make"
    }
    set corner [corners::find [corners::read [file join $::root signoff dividers.limits.toml]] tt]
    set includes [list {*}[corners::models $corner $::env(PDK_ROOT)] ".include $netlist"]
    set folder [file join $::root build tests constraint [format "%s_%s_%.1fps" $kind $edge [expr {$offset * 1e12}]]]
    divider::prepare $folder [constraint::deck $includes 1.2 $kind $edge 10e-12 10e-12 $offset]
    divider::run [list $folder] 1
    constraint::judge $folder 1.2 $kind $edge
}

# 30 % short of a setup is 0.7 times it, and of a negative hold 1.3 times it.
proc short {value} {
    expr {$value - 0.3 * abs($value)}
}

set number 0
foreach kind {setup hold} {
    foreach edge {rise fall} {
        test constraint-4.[incr number] "$kind of MC $edge works at its stated value" -body {
            works $kind $edge [stated $kind $edge]
        } -result 1
        test constraint-4.[incr number] "$kind of MC $edge fails 30 % short of it" -body {
            works $kind $edge [short [stated $kind $edge]]
        } -result 0
    }
}

cleanupTests
