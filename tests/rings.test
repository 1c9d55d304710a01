package require tcltest
namespace import ::tcltest::*

# HELPERS
namespace eval rings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases rings]
    variable real [file join $root build gds sn_tspcdiv2_gr.gds]
    variable python ""
    if {[info exists ::env(PYTHON_EXE)]} {
        set python $::env(PYTHON_EXE)
    }
    file mkdir [file join $root build tests]
    variable folder [exec mktemp -d [file join $root build tests rings.XXXXXX]]
    variable count 0
}

# The gr comes from make layout. Without it these tests are skipped,
# which tests/run.tcl counts as failed.
testConstraint built [file readable $rings::real]

# Python of PYTHON_EXE, an error if it is unset or has no KLayout
proc rings::python {} {
    variable python
    variable klayout
    if {$python eq ""} {
        error "PYTHON_EXE is not set, it must name a Python that imports klayout.db"
    }
    if {![info exists klayout]} {
        set klayout [expr {[catch {exec $python -c "import klayout.db"} message] ? $message : ""}]
    }
    if {$klayout ne ""} {
        error "PYTHON_EXE $python does not import klayout.db: $klayout"
    }
    return $python
}

proc rings::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# GDS from the generator, the small ring cell unless --source is given
proc rings::make {cell args} {
    variable cases
    variable folder
    variable count
    set target [file join $folder case[incr count].gds]
    exec [python] [file join $cases make_gds.py] $target $cell {*}$args
    return $target
}

# Copy of the gr with boxes cut and added
proc rings::real {args} {
    variable real
    return [make sn_tspcdiv2_gr --source $real {*}$args]
}

# Exit code, stdout and stderr
proc rings::run {gds {cell ring} args} {
    variable root
    variable folder
    set errors [file join $folder stderr.txt]
    set code 0
    if {[catch {
        exec [python] [file join $root scripts rings.py] $gds $cell {*}$args 2> $errors
    } output options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set code $status
    }
    set channel [open $errors r]
    set text [string trim [read $channel]]
    close $channel
    return [list $code $output $text]
}

# Exit code and stderr only
proc rings::failure {result} {
    lassign $result code output text
    return [list $code $text]
}

# Ring lines of an output, without the openings
proc rings::lines {result} {
    return [lsearch -all -inline [split [lindex $result 1] \n] {ring *}]
}

# REAL CELL
test rings-1.1 {gr passes, with the n+ rings open only where GatPoly crosses the VDD rail} -constraints built -body {
    rings::run $rings::real sn_tspcdiv2_gr
} -result {0 {ring nplus lower closed openings 2
opening 1.340 1.610
opening 4.480 5.220
ring nplus upper closed openings 2
opening 1.340 1.610
opening 4.480 5.220
ring pplus lower closed openings 0
ring pplus upper closed openings 0} {}}

test rings-1.2 {gr with a slot in the left side of the lower p+ ring fails} -constraints built -body {
    set result [rings::run [rings::real --cut 1/0:0.24,0.6,0.64,0.9] sn_tspcdiv2_gr]
    list [rings::failure $result] [rings::lines $result]
} -result {{1 {rings: pplus lower ring is open, 5 NMOS gates in (1.070, 0.480; 4.670, 0.930) reach the outside}} {{ring nplus lower closed openings 2} {ring nplus upper closed openings 2} {ring pplus lower open openings 0} {ring pplus upper closed openings 0}}}

test rings-1.3 {gr with a slot in the inner side of the upper p+ ring fails} -constraints built -body {
    rings::failure [rings::run [rings::real --cut 1/0:2.24,5.98,2.54,6.3] sn_tspcdiv2_gr]
} -result {1 {rings: pplus upper ring is open, 5 NMOS gates in (1.140, 6.660; 4.700, 7.080) reach the outside}}

test rings-1.4 {gr with a slot in the left side of the n+ ring fails} -constraints built -body {
    rings::failure [rings::run [rings::real --cut 1/0:0.54,2.5,0.84,2.8] sn_tspcdiv2_gr]
} -result {1 {rings: nplus lower ring is open, 4 PMOS gates in (1.410, 2.470; 4.300, 2.970) reach the outside}}

test rings-1.5 {gr with a slot in the VDD tie strip away from the crossings fails} -constraints built -body {
    rings::failure [rings::run [rings::real --cut 1/0:2.74,3.6,3.04,3.96] sn_tspcdiv2_gr]
} -result {1 {rings: nplus lower ring is open, 4 PMOS gates in (1.410, 2.470; 4.300, 2.970) reach the outside, and the tie is cut at the middle rail with no GatPoly crossing at x 2.740 to 3.040
rings: nplus upper ring is open, 3 PMOS gates in (1.410, 4.450; 3.350, 5.090) reach the outside, and the tie is cut at the middle rail with no GatPoly crossing at x 2.740 to 3.040}}

# SMALL CELL
test rings-2.1 {closed rings pass} -body {
    rings::run [rings::make ring]
} -result {0 {ring nplus lower closed openings 0
ring nplus upper closed openings 0
ring pplus lower closed openings 0
ring pplus upper closed openings 0} {}}

test rings-2.2 {gap in the VDD tie strip crossed by GatPoly passes} -body {
    rings::run [rings::make ring --cut 1/0:1.2,3.6,1.5,3.96 --box 5/0:1.285,3.0,1.415,4.6]
} -result {0 {ring nplus lower closed openings 1
opening 1.200 1.500
ring nplus upper closed openings 1
opening 1.200 1.500
ring pplus lower closed openings 0
ring pplus upper closed openings 0} {}}

test rings-2.3 {gap in the VDD tie strip with no GatPoly fails} -body {
    set result [rings::run [rings::make ring --cut 1/0:1.2,3.6,1.5,3.96]]
    list [rings::failure $result] [rings::lines $result]
} -result {{1 {rings: nplus lower ring is open, a PMOS gate in (1.285, 2.450; 1.415, 2.950) reaches the outside, and the tie is cut at the middle rail with no GatPoly crossing at x 1.200 to 1.500
rings: nplus upper ring is open, a PMOS gate in (1.285, 4.610; 1.415, 5.110) reaches the outside, and the tie is cut at the middle rail with no GatPoly crossing at x 1.200 to 1.500}} {{ring nplus lower open openings 0} {ring nplus upper open openings 0} {ring pplus lower closed openings 0} {ring pplus upper closed openings 0}}}

test rings-2.4 {GatPoly from below up to the top of the strip passes} -body {
    lindex [rings::run [rings::make ring --cut 1/0:1.2,3.6,1.5,3.96 --box 5/0:1.285,3.0,1.415,3.93]] 0
} -result 0

test rings-2.5 {GatPoly from below 0.01 um short of the top of the strip fails} -body {
    lindex [rings::run [rings::make ring --cut 1/0:1.2,3.6,1.5,3.96 --box 5/0:1.285,3.0,1.415,3.92]] 0
} -result 1

test rings-2.6 {GatPoly from above down to the bottom of the strip passes} -body {
    lindex [rings::run [rings::make ring --cut 1/0:1.2,3.6,1.5,3.96 --box 5/0:1.285,3.63,1.415,4.6]] 0
} -result 0

test rings-2.7 {GatPoly from above 0.01 um short of the bottom of the strip fails} -body {
    lindex [rings::run [rings::make ring --cut 1/0:1.2,3.6,1.5,3.96 --box 5/0:1.285,3.64,1.415,4.6]] 0
} -result 1

# The bridge takes the height that both sides of the gap share, so a
# GatPoly line across that height alone passes with either side taller.
set number 7
foreach {side wide} {left 0.9,3.55,1.2,4.01 right 1.5,3.55,1.8,4.01} {
    foreach {from line} {below 1.285,3.0,1.415,3.93 above 1.285,3.63,1.415,4.6} {
        test rings-2.[incr number] "GatPoly from $from across a strip taller on the $side passes" -body {
            lrange [rings::run [rings::make ring --cut 1/0:1.2,3.6,1.5,3.96 \
                --box 1/0:$wide --box 5/0:$line]] 0 1
        } -result {0 {ring nplus lower closed openings 1
opening 1.200 1.500
ring nplus upper closed openings 1
opening 1.200 1.500
ring pplus lower closed openings 0
ring pplus upper closed openings 0}}
    }
}

test rings-2.12 {gap crossed by GatPoly away from the middle rail fails} -body {
    rings::failure [rings::run [rings::make ring --cut 1/0:0.3,2.5,0.6,2.8 --box 5/0:0.2,2.585,0.7,2.715]]
} -result {1 {rings: nplus lower ring is open, a PMOS gate in (1.285, 2.450; 1.415, 2.950) reaches the outside}}

test rings-2.13 {p+ ring without pSD is missing} -body {
    set result [rings::run [rings::make ring --cut 14/0:-1,-1,4,1.6]]
    list [rings::failure $result] [rings::lines $result]
} -result {{1 {rings: the lower row has no pplus ring around its NMOS (tie diffusion that touches a gate is taken as a device)}} {{ring nplus lower closed openings 0} {ring nplus upper closed openings 0} {ring pplus upper closed openings 0}}}

test rings-2.14 {NMOS under pSD is not taken as a ring} -body {
    rings::failure [rings::run [rings::make ring --cut 14/0:-1,-1,4,1.6 --box 14/0:0.65,0.3,2.35,1.1]]
} -result {1 {rings: the lower row has no pplus ring around its NMOS (tie diffusion that touches a gate is taken as a device)}}

test rings-2.15 {GatPoly across the p+ ring fails} -body {
    rings::failure [rings::run [rings::make ring --box 5/0:1.435,1.0,1.565,1.7]]
} -result {1 {rings: the lower row has no pplus ring around its NMOS (tie diffusion that touches a gate is taken as a device)}}

test rings-2.16 {row without PMOS fails} -body {
    rings::failure [rings::run [rings::make ring --cut 5/0:1.0,4.3,1.6,5.4]]
} -result {1 {rings: the upper row has no PMOS gates for a nplus ring to enclose}}

# BAD INPUTS
test rings-3.1 {missing GDS} -body {
    rings::failure [rings::run [file join $rings::folder missing.gds]]
} -match glob -result {1 {rings: */missing.gds is missing}}

test rings-3.2 {text file named .gds} -body {
    set path [file join $rings::folder notes.gds]
    rings::write_text $path "cell ring\nActiv none\n"
    rings::failure [rings::run $path]
} -match glob -result {1 {rings: */notes.gds is not a GDS file}}

test rings-3.3 {GDS cut short} -body {
    set channel [open [rings::make ring] rb]
    set bytes [read $channel]
    close $channel
    set path [file join $rings::folder short.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $bytes 0 [expr {[string length $bytes] / 2}]]
    close $channel
    rings::failure [rings::run $path]
} -match glob -result {1 {rings: */short.gds does not read as GDS: *}}

test rings-3.4 {GDS without the cell} -body {
    rings::failure [rings::run [rings::make other]]
} -match glob -result {1 {rings: * has no cell ring (cells: other)}}

test rings-3.5 {cell without prBoundary} -body {
    rings::failure [rings::run [rings::make ring --cut 189/4:-1,-1,4,8]]
} -result {1 {rings: ring has no prBoundary (189/4), so its rows are unknown}}

test rings-3.6 {single-height cell} -body {
    rings::failure [rings::run [rings::make ring --cut 189/4:-1,-1,4,8 --box 189/4:0,0,3.0,3.78]]
} -result {1 {rings: ring is 3.780 um high, not two rows of 3.78 um}}

test rings-3.7 {no cell name} -body {
    set code [catch {
        exec [rings::python] [file join $rings::root scripts rings.py] [rings::make ring] 2>@1
    } output options]
    list $code [lindex [dict get $options -errorcode] 2] [lindex [split $output \n] 0]
} -result {1 2 {usage: rings.py FILE.gds CELL}}

file delete -force $rings::folder
cleanupTests
