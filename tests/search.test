package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches search.tcl]

# HELPERS
# Passes at and below a boundary, and logs every value tried
proc below {boundary value} {
    lappend ::tried $value
    expr {$value <= $boundary}
}

# STEPS
test search-1.1 {steps for 1 % over 0.5 to 7.5 GHz} -body {
    search::steps 0.5e9 7.5e9 1.01
} -result 9

test search-1.2 {nine steps leave less than 1 %} -body {
    expr {pow(15.0, 1.0 / 2**9) < 1.01 && pow(15.0, 1.0 / 2**8) > 1.01}
} -result 1

# BRACKET
test search-2.1 {low end fails} -body {
    search::bisect 1.0 100.0 8 {below 0.5}
} -returnCodes error -result {the low end 1.0 of the bracket fails}

test search-2.2 {high end passes, a lower bound} -body {
    set ::tried {}
    set result [search::bisect 1.0 100.0 8 {below 200}]
    list [dict get $result value] [dict get $result bound] $::tried
} -result {100.0 lower {1.0 100.0}}

test search-2.3 {high end just past the boundary} -body {
    set result [search::bisect 1.0 100.0 8 {below 99.999}]
    dict get $result bound
} -result exact

test search-2.4 {low end just past the boundary} -body {
    search::bisect 1.0 100.0 8 {below 0.99999}
} -returnCodes error -result {the low end 1.0 of the bracket fails}

test search-2.5 {low end above the high end} -body {
    search::bisect 10.0 5.0 8 {below 7}
} -returnCodes error -result {low end 10.0 is not below high end 5.0}

test search-2.6 {garbled end} -body {
    search::bisect 1.0 1x0 8 {below 7}
} -returnCodes error -result {high end must be a positive number, got "1x0"}

test search-2.7 {test that answers neither 0 nor 1} -body {
    search::bisect 1.0 100.0 8 {string length}
} -returnCodes error -result {test at 1.0 returned "3", not 0 or 1}

# RESOLUTION
test search-3.1 {highest passing value within 1 %} -body {
    set result [search::bisect 0.5 7.5 [search::steps 0.5 7.5 1.01] {below 4.321}]
    set value [dict get $result value]
    list [expr {$value <= 4.321}] [expr {$value > 4.321 / 1.01}] [dict get $result bound]
} -result {1 1 exact}

test search-3.2 {boundary near the low end} -body {
    set value [dict get [search::bisect 0.5 7.5 9 {below 0.51}] value]
    expr {$value <= 0.51 && $value > 0.51 / 1.01}
} -result 1

test search-3.3 {boundary near the high end} -body {
    set value [dict get [search::bisect 0.5 7.5 9 {below 7.45}] value]
    expr {$value <= 7.45 && $value > 7.45 / 1.01}
} -result 1

test search-3.4 {count of runs is fixed} -body {
    set ::tried {}
    search::bisect 0.5 7.5 9 {below 3.0}
    llength $::tried
} -result 11

test search-3.5 {unequal neighbours, the higher passes} -body {
    # passes at 2.0, fails at 2.02: the figure lies in between
    set value [dict get [search::bisect 1.0 4.0 10 {below 2.01}] value]
    expr {$value <= 2.01 && $value > 2.01 / 1.002}
} -result 1

test search-3.6 {unequal neighbours, the lower passes} -body {
    set value [dict get [search::bisect 1.0 4.0 10 {below 1.99}] value]
    expr {$value <= 1.99 && $value > 1.99 / 1.002}
} -result 1

cleanupTests
