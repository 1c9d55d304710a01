package require tcltest

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

tcltest::configure -verbose {body error skip} {*}$argv

# Hold back the per-file summary so the counts add up over every file,
# as tcltest::runAllTests does.
set tcltest::testSingleFile false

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
set skipped $tcltest::numTests(Skipped)
if {$skipped} {
    set reasons {}
    foreach constraint [lsort [array names tcltest::skippedBecause]] {
        lappend reasons "$constraint $tcltest::skippedBecause($constraint)"
    }
    set line "$skipped skipped"
    if {[llength $reasons]} {
        append line " ([join $reasons {, }])"
    }
    puts $line
}
if {[llength $broken]} {
    puts "failed to load: [join $broken {, }]"
}
set failed $tcltest::numTests(Failed)
puts "$tcltest::numTests(Passed) passed, $failed failed"

exit [expr {$failed > 0 || [llength $broken] > 0}]
