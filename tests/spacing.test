package require tcltest
namespace import ::tcltest::*

# HELPERS
namespace eval spacing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases spacing]
    variable python ""
    if {[info exists ::env(PYTHON_EXE)]} {
        set python $::env(PYTHON_EXE)
    }
    file mkdir [file join $root build tests]
    variable folder [exec mktemp -d [file join $root build tests spacing.XXXXXX]]
    variable count 0
    variable cells {sn_tspcdiv2_x1 sn_tspcdiv2_x2 sn_presc23_x1 sn_tspcdiv2_gr}
    variable struck {
        sn_tspcdiv2_x1 {q qb x px y ny nq}
        sn_tspcdiv2_x2 {q qb x px y ny nq}
        sn_tspcdiv2_gr {q qb x px y ny nq}
        sn_presc23_x1 {q qn qb1 qb2 x1 x2 y1 y2 px1 px2 pm1 nm1 ny1 ny2 nq1 nq2 mcn}
    }
}

# The real cells come from make layout. Without them these tests are
# skipped, which tests/run.tcl counts as failed.
testConstraint built [expr {[llength [lmap cell $spacing::cells {
    if {[file readable [file join $spacing::root build gds $cell.gds]]} continue
    set cell
}]] == 0}]

# Python of PYTHON_EXE, an error if it is unset or has no KLayout
proc spacing::python {} {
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

proc spacing::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spacing::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# GDS of one generator case
proc spacing::make {case args} {
    variable cases
    variable folder
    variable count
    set target [file join $folder $case[incr count].gds]
    exec [python] [file join $cases make_gds.py] $case $target {*}$args
    return $target
}

# Exit code, stdout and the last line of stderr
proc spacing::run {gds cdl cell args} {
    variable root
    variable folder
    set errors [file join $folder stderr.txt]
    set code 0
    if {[catch {
        exec [python] [file join $root upset spacing.py] $gds $cdl $cell {*}$args 2> $errors
    } output options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set code $status
    }
    set lines [split [string trim [read_text $errors]] \n]
    return [list $code $output [lindex $lines end]]
}

# Run on a generator case with its committed CDL
proc spacing::case {case gds args} {
    variable cases
    return [run $gds [file join $cases $case.cdl] $case {*}$args]
}

# Distance lines of an output
proc spacing::distances {output} {
    return [lsearch -all -inline -glob [split $output \n] {distance *}]
}

# Exit code and stderr line only, for the cases that must fail
proc spacing::failure {result} {
    lassign $result code output message
    return [list $code $message]
}

# DISTANCE
test spacing-1.1 {drains 1.000 um apart} -body {
    lindex [spacing::case gap [spacing::make gap] a b g] 1
} -result {net a node a diffusion yes
net b node b diffusion yes
net g node g diffusion no
node a a
node b b
node g g
distance a b 1.0000}

test spacing-1.2 {drains 0.01 um further apart} -body {
    spacing::distances [lindex [spacing::case gap [spacing::make gap --spacing 1.01] a b] 1]
} -result {{distance a b 1.0100}}

test spacing-1.3 {drains 0.01 um closer} -body {
    spacing::distances [lindex [spacing::case gap [spacing::make gap --spacing 0.99] a b] 1]
} -result {{distance a b 0.9900}}

test spacing-1.4 {mirrored cell reads the same} -body {
    spacing::distances [lindex [spacing::case gap [spacing::make gap --mirror --spacing 0.99] b a] 1]
} -result {{distance a b 0.9900}}

test spacing-1.5 {drains apart on a diagonal, 0.60 um across and 0.30 um up} -body {
    spacing::distances [lindex [spacing::case gap [spacing::make gap --spacing 0.6 --rise 0.8] a b] 1]
} -result {{distance a b 0.6708}}

test spacing-1.6 {the same diagonal mirrored} -body {
    spacing::distances [lindex [spacing::case gap [spacing::make gap --spacing 0.6 --rise 0.8 --mirror] a b] 1]
} -result {{distance a b 0.6708}}

test spacing-1.7 {gate-only net has no diffusion and no distance} -body {
    lindex [spacing::case gap [spacing::make gap] g a] 1
} -result {net g node g diffusion no
net a node a diffusion yes
node a a
node g g}

# NODES
test spacing-2.1 {uncontacted diffusion joins its drain, the supply side stays apart} -body {
    spacing::case series [spacing::make series] y ny z ga
} -result {0 {net y node ny+y diffusion yes
net ny node ny+y diffusion yes
net z node z diffusion yes
net ga node ga diffusion no
node ga ga
node ny+y ny y
node z z
distance ny+y z 0.7600} {}}

test spacing-2.2 {nearer piece of a node wins with the cell mirrored} -body {
    spacing::distances [lindex [spacing::case series [spacing::make series --mirror] z y] 1]
} -result {{distance ny+y z 0.7600}}

test spacing-2.3 {member that is not struck is still listed} -body {
    lindex [spacing::case series [spacing::make series] ny] 1
} -result {net ny node ny+y diffusion yes
node ny+y ny y}

test spacing-2.4 {--supply replaces VDD and VSS} -body {
    lindex [spacing::case series [spacing::make series] y z --supply NY] 1
} -result {net y node y diffusion yes
net z node vss+z diffusion yes
node vss+z vss z
node y y
distance vss+z y 0.6600}

test spacing-2.5 {struck supply fails} -body {
    spacing::failure [spacing::case series [spacing::make series] y vss]
} -result {1 {spacing: net vss is a supply}}

# LABELS AND COMPARE
test spacing-3.1 {missing pin label fails} -body {
    spacing::failure [spacing::case gap [spacing::make gap --drop B] a]
} -result {1 {spacing: pin B of the CDL has no label in the layout}}

test spacing-3.2 {missing gate label fails} -body {
    spacing::failure [spacing::case gap [spacing::make gap --drop G] a]
} -result {1 {spacing: pin G of the CDL has no label in the layout}}

test spacing-3.3 {label with a wrong name fails} -body {
    spacing::failure [spacing::case gap [spacing::make gap --rename B=BX] a]
} -result {1 {spacing: label BX is on the layout net that the CDL calls B}}

test spacing-3.4 {label on another net fails} -body {
    spacing::failure [spacing::case gap [spacing::make gap --rename G=A] a]
} -match glob -result {1 {spacing: layout of gap does not match its CDL: *}}

test spacing-3.5 {CDL device and net that the layout lacks fail} -body {
    spacing::failure [spacing::case gap_extra [spacing::make gap --cell gap_extra] a]
} -match glob -result {1 {spacing: layout of gap_extra does not match its CDL: *device N3 (SG13_LV_NMOS) of the CDL has no match in the layout*}}

test spacing-3.6 {CDL width other than the layout fails} -body {
    set path [file join $spacing::folder wide.cdl]
    spacing::write_text $path [regsub {MN1 A G VSS VSS sg13_lv_nmos m=1 w=0.50u} \
        [spacing::read_text [file join $spacing::cases gap.cdl]] {MN1 A G VSS VSS sg13_lv_nmos m=1 w=0.60u}]
    spacing::failure [spacing::run [spacing::make gap] $path gap a]
} -match glob -result {1 {spacing: layout of gap does not match its CDL: *W 0.5 against 0.6*}}

test spacing-3.7 {nets told apart only by the compare's choice fail} -body {
    spacing::failure [spacing::case stacks [spacing::make stacks] a]
} -match glob -result {1 {spacing: compare paired layout net * with N* only by choice among equal nets}}

# BAD INPUTS
test spacing-4.1 {missing GDS} -body {
    spacing::failure [spacing::case gap [file join $spacing::folder missing.gds] a]
} -match glob -result {1 {spacing: */missing.gds is missing}}

test spacing-4.2 {text file named .gds} -body {
    set path [file join $spacing::folder notes.gds]
    spacing::write_text $path "cell gap\nActiv none\n"
    spacing::failure [spacing::case gap $path a]
} -match glob -result {1 {spacing: */notes.gds is not a GDS file}}

test spacing-4.3 {GDS cut short} -body {
    set channel [open [spacing::make gap] rb]
    set bytes [read $channel]
    close $channel
    set path [file join $spacing::folder short.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $bytes 0 [expr {[string length $bytes] / 2}]]
    close $channel
    spacing::failure [spacing::case gap $path a]
} -match glob -result {1 {spacing: */short.gds does not read as GDS: *}}

test spacing-4.4 {GDS without the cell} -body {
    spacing::failure [spacing::case gap [spacing::make gap --cell other] a]
} -match glob -result {1 {spacing: * has no cell gap (cells: other)}}

test spacing-4.5 {missing CDL} -body {
    spacing::failure [spacing::run [spacing::make gap] [file join $spacing::folder missing.cdl] gap a]
} -match glob -result {1 {spacing: */missing.cdl is missing}}

test spacing-4.6 {text that is no CDL} -body {
    set path [file join $spacing::folder notes.cdl]
    spacing::write_text $path "gap has two transistors\n"
    spacing::failure [spacing::run [spacing::make gap] $path gap a]
} -match glob -result {1 {spacing: */notes.cdl does not read as CDL: *}}

test spacing-4.7 {CDL without the subcircuit} -body {
    spacing::failure [spacing::run [spacing::make gap] [file join $spacing::cases series.cdl] gap a]
} -match glob -result {1 {spacing: */series.cdl has no subcircuit gap}}

test spacing-4.8 {struck net not in the cell} -body {
    spacing::failure [spacing::case gap [spacing::make gap] a w]
} -result {1 {spacing: net w is not in gap}}

test spacing-4.9 {no struck net} -body {
    lindex [spacing::case gap [spacing::make gap]] 0
} -result 1

# REAL CELLS
set number 0
foreach cell $spacing::cells {
    test spacing-5.[incr number] "every struck net of $cell is found" -constraints built -body {
        set nets [dict get $spacing::struck $cell]
        lassign [spacing::run [file join $spacing::root build gds $cell.gds] \
            [file join $spacing::root cdl $cell.cdl] $cell {*}$nets] code output message
        set lines [split $output \n]
        set found [lmap line $lines {
            if {![regexp {^net (\S+) node \S+ diffusion yes$} $line -> name]} continue
            set name
        }]
        set nodes [llength [lsearch -all $lines {node *}]]
        list $code $message [expr {$found eq $nets}] \
            [expr {[llength [spacing::distances $output]] == $nodes * ($nodes - 1) / 2}]
    } -result {0 {} 1 1}
}

test spacing-5.4 {nodes of the x1} -constraints built -body {
    set cell sn_tspcdiv2_x1
    lassign [spacing::run [file join $spacing::root build gds $cell.gds] \
        [file join $spacing::root cdl $cell.cdl] $cell {*}[dict get $spacing::struck $cell]] code output
    lsearch -all -inline [split $output \n] {node *}
} -result {{node nq+qb nq qb} {node ny+y ny y} {node px+x px x} {node q q}}

# GENERATED FILES
test spacing-6.1 {committed CDL files are what the generator writes} -body {
    set target [file join $spacing::folder cdl]
    file mkdir $target
    exec [spacing::python] [file join $spacing::cases make_gds.py] --cdl $target
    lmap path [lsort [glob -directory $target *.cdl]] {
        set name [file tail $path]
        expr {[spacing::read_text $path] eq [spacing::read_text [file join $spacing::cases $name]]}
    }
} -result {1 1 1 1}

file delete -force $spacing::folder
cleanupTests
