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
set failed [expr {$tcltest::numTests(Failed) + [llength $skipped]}]
puts "$tcltest::numTests(Passed) passed, $failed failed"

exit [expr {$failed > 0 || [llength $broken] > 0}]
