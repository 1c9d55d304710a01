package require tcltest
namespace import ::tcltest::*

# HELPERS
namespace eval ci {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Exit code and last line of the tool checks of .ci/run, with PYTHON_EXE
# set to python or removed where python is empty, and each variable named
# in unset removed
proc ci::tools {python {unset {}}} {
    variable root
    set command [list env]
    foreach name $unset {
        lappend command -u $name
    }
    if {$python eq ""} {
        lappend command -u PYTHON_EXE
    } else {
        lappend command PYTHON_EXE=$python
    }
    lappend command bash [file join $root .ci run] --tools
    set log [exec mktemp /tmp/ci.XXXXXX]
    set code [catch {exec {*}$command < /dev/null > $log 2>@1} message options]
    if {$code} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            file delete $log
            return -options $options $message
        }
        set code $status
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    file delete $log
    list $code [lindex [split [string trim $output] \n] end]
}

# PYTHON WITH KLAYOUT
test ci-1.1 {PYTHON_EXE unset fails} -body {
    ci::tools ""
} -result {1 {error: PYTHON_EXE is not set, it must name a Python that imports klayout.db}}

test ci-1.2 {PYTHON_EXE without KLayout fails} -body {
    ci::tools /bin/false
} -result {1 {error: PYTHON_EXE /bin/false does not import klayout.db}}

test ci-1.3 {PYTHON_EXE of this machine passes} -body {
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set"
    }
    ci::tools $::env(PYTHON_EXE)
} -result {0 {every tool is in place}}

# FLOW
test ci-2.1 {FLOW_HOME unset fails} -body {
    ci::tools $::env(PYTHON_EXE) FLOW_HOME
} -result {1 {error: FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}}

cleanupTests
