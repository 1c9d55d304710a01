package require tcltest

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

tcltest::configure -verbose {body error skip} {*}$argv

# Hold back the per-file summary so the counts add up over every file,
# as tcltest::runAllTests does.
set tcltest::testSingleFile false

# A test skipped for a missing tool or file is a failed test, so every skip
# that a constraint or the test itself asks for is recorded by name. Tests
# left out by -match or -skip are not counted.
if {[info procs tcltest::_noticeSkipped] eq ""} {
    puts "error: tcltest [package present tcltest] has no _noticeSkipped to record skipped tests"
    exit 1
}
set skipped {}
rename tcltest::_noticeSkipped tcltest::_noticeSkippedFirst
proc tcltest::_noticeSkipped {name reason} {
    lappend ::skipped "$name ($reason)"
    _noticeSkippedFirst $name $reason
}

# LISTED MISSES
# A test named in a tests: row of signoff/pending may fail without failing
# the run, so a case that fails stays in. A listed test that passes fails
# the run, because its row must go.
set pending [file join $root signoff pending]
if {[catch {open $pending r} channel]} {
    puts "error: cannot read $pending: $channel"
    exit 1
}
set listed {}
foreach line [split [read $channel] \n] {
    if {[regexp {^tests:(\S+)} $line -> name]} {
        lappend listed $name
    }
}
close $channel

set failures {}
set passes {}
rename tcltest::test tcltest::_testFirst
proc tcltest::test {name args} {
    set failed $tcltest::numTests(Failed)
    set passed $tcltest::numTests(Passed)
    uplevel 1 [list tcltest::_testFirst $name {*}$args]
    if {$tcltest::numTests(Failed) > $failed} {
        lappend ::failures $name
    }
    if {$tcltest::numTests(Passed) > $passed} {
        lappend ::passes $name
    }
}

# TEST FILES
set broken {}
foreach file [lsort [glob -nocomplain -directory [file join $root tests] *.test]] {
    puts [file tail $file]
    if {[catch {source $file} message]} {
        puts "[file tail $file] failed to load: $message"
        lappend broken [file tail $file]
    }
}

# SUMMARY
if {[llength $skipped]} {
    puts "skipped, so counted as failed: [join $skipped {, }]"
}
if {[llength $broken]} {
    puts "failed to load: [join $broken {, }]"
}
set misses [lmap name $failures {if {$name in $listed} {set name} else continue}]
if {[llength $misses]} {
    puts "listed misses in signoff/pending, not counted as failed: [join $misses {, }]"
}
set stale [lmap name $passes {if {$name in $listed} {set name} else continue}]
if {[llength $stale]} {
    puts "listed in signoff/pending but passing, so counted as failed: [join $stale {, }]"
}
set failed [expr {$tcltest::numTests(Failed) - [llength $misses] + [llength $stale] + [llength $skipped]}]
set summary "$tcltest::numTests(Passed) passed, $failed failed"
if {[llength $misses]} {
    append summary ", [llength $misses] listed misses"
}
puts $summary

exit [expr {$failed > 0 || [llength $broken] > 0}]
