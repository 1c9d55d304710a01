package require tcltest
namespace import ::tcltest::*

# HELPERS
namespace eval runner {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Exit code and output of tests/run.tcl over a copy that holds only the
# given test files, a dict of name and text, and the given pending rows
proc runner::run {files args} {
    variable root
    set folder [exec mktemp -d /tmp/runner.XXXXXX]
    file mkdir [file join $folder tests]
    file copy [file join $root tests run.tcl] [file join $folder tests]
    if {![dict exists $files pending]} {
        dict set files pending ""
    }
    if {[dict get $files pending] ne "missing"} {
        file mkdir [file join $folder signoff]
        set channel [open [file join $folder signoff pending] w]
        puts -nonewline $channel [dict get $files pending]
        close $channel
    }
    dict unset files pending
    dict for {name text} $files {
        set channel [open [file join $folder tests $name] w]
        puts $channel "package require tcltest\nnamespace import ::tcltest::*\n$text\ncleanupTests"
        close $channel
    }
    set code [catch {
        exec tclsh [file join $folder tests run.tcl] {*}$args < /dev/null > [file join $folder out.txt] 2>@1
    } message options]
    if {$code} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            file delete -force $folder
            return -options $options $message
        }
        set code $status
    }
    set channel [open [file join $folder out.txt] r]
    set output [string trim [read $channel]]
    close $channel
    file delete -force $folder
    return [list $code $output]
}

proc runner::last {result} {
    list [lindex $result 0] [lindex [split [lindex $result 1] \n] end]
}

set runner::passing {
    test a-1 {passes} -body {expr {1 + 1}} -result 2
    test a-2 {passes} -body {expr {2 + 2}} -result 4
}
set runner::skipping {
    testConstraint nokit 0
    test b-1 {needs a missing tool} -constraints nokit -body {expr 1} -result 1
    test b-2 {passes} -body {expr 1} -result 1
}
set runner::failing {
    test c-1 {fails} -body {expr 1} -result 2
}

# COUNTS
test runner-1.1 {every test passes} -body {
    runner::last [runner::run [dict create a.test $runner::passing]]
} -result {0 {2 passed, 0 failed}}

test runner-1.2 {a skipped test counts as failed} -body {
    runner::last [runner::run [dict create a.test $runner::passing b.test $runner::skipping]]
} -result {1 {3 passed, 1 failed}}

test runner-1.3 {skipped tests are named with their constraint} -body {
    set output [lindex [runner::run [dict create b.test $runner::skipping]] 1]
    lsearch -inline [split $output \n] skipped*
} -result {skipped, so counted as failed: b-1 (nokit)}

test runner-1.4 {a failure and a skip add up} -body {
    runner::last [runner::run [dict create b.test $runner::skipping c.test $runner::failing]]
} -result {1 {1 passed, 2 failed}}

test runner-1.5 {a test left out by -match is not counted} -body {
    runner::last [runner::run [dict create a.test $runner::passing] -match a-1]
} -result {0 {1 passed, 0 failed}}

test runner-1.6 {a test file that fails to load fails the run} -body {
    set result [runner::run [dict create a.test $runner::passing d.test "error broken"]]
    list [lindex $result 0] [lsearch -inline [split [lindex $result 1] \n] {failed to load:*}]
} -result {1 {failed to load: d.test}}

# LISTED MISSES
set runner::listed "dividers:spec:x1_area    tool: a row of signoff's own\ntests:c-1    the case fails on purpose\n"

test runner-2.1 {a failing test listed in signoff/pending is a listed miss} -body {
    set result [runner::run [dict create a.test $runner::passing c.test $runner::failing pending $runner::listed]]
    list [lindex $result 0] [lsearch -inline [split [lindex $result 1] \n] listed*] [lindex [split [lindex $result 1] \n] end]
} -result {0 {listed misses in signoff/pending, not counted as failed: c-1} {2 passed, 0 failed, 1 listed misses}}

test runner-2.2 {a failing test not listed still fails} -body {
    runner::last [runner::run [dict create c.test $runner::failing pending "tests:c-2    another case\n"]]
} -result {1 {0 passed, 1 failed}}

test runner-2.3 {a listed test that passes fails the run} -body {
    set result [runner::run [dict create a.test $runner::passing pending "tests:a-2    no longer fails\n"]]
    list [lindex $result 0] [lsearch -inline [split [lindex $result 1] \n] listed*] [lindex [split [lindex $result 1] \n] end]
} -result {1 {listed in signoff/pending but passing, so counted as failed: a-2} {2 passed, 1 failed}}

test runner-2.4 {a listed test that is skipped still fails} -body {
    runner::last [runner::run [dict create b.test $runner::skipping pending "tests:b-1    needs nokit\n"]]
} -result {1 {1 passed, 1 failed}}

test runner-2.5 {a listed miss and an unlisted failure add up} -body {
    set other {
        test d-1 {fails too} -body {expr 1} -result 3
    }
    runner::last [runner::run [dict create c.test $runner::failing d.test $other pending $runner::listed]]
} -result {1 {0 passed, 1 failed, 1 listed misses}}

test runner-2.6 {a missing signoff/pending fails the run} -body {
    set result [runner::run [dict create a.test $runner::passing pending missing]]
    list [lindex $result 0] [string match "error: cannot read *signoff/pending*" [lindex $result 1]]
} -result {1 1}

cleanupTests
