package require tcltest
namespace import ::tcltest::*

# HELPERS
namespace eval layers {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell sn_tspcdiv2_x1
    variable python ""
    if {[info exists ::env(PYTHON_EXE)]} {
        set python $::env(PYTHON_EXE)
    }
    variable rcfile ""
    if {[info exists ::env(PDK_ROOT)]} {
        set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    }
    variable folder [exec mktemp -d /tmp/layers.XXXXXX]
    variable built {}
}
testConstraint magic [expr {[auto_execok magic] ne "" && [file readable $layers::rcfile]}]

# Python of PYTHON_EXE, an error if it is unset or has no KLayout
proc layers::python {} {
    variable python
    variable klayout
    if {$python eq ""} {
        error "PYTHON_EXE is not set, it must name a Python that imports klayout.db"
    }
    if {![info exists klayout]} {
        set klayout [expr {![catch {exec $python -c "import klayout.db"} message]}]
        if {!$klayout} {
            error "PYTHON_EXE $python does not import klayout.db: $message"
        }
    }
    if {!$klayout} {
        error "PYTHON_EXE $python does not import klayout.db"
    }
    return $python
}

proc layers::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc layers::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# GDS of the committed layout after the edits, built once per name
proc layers::build {name {edits {}}} {
    variable root
    variable cell
    variable rcfile
    variable folder
    variable built
    if {[dict exists $built $name]} {
        return [dict get $built $name]
    }

    set source [file join $folder $name]
    file mkdir [file join $source mag] [file join $source cdl]
    file copy [file join $root cdl $cell.cdl] [file join $source cdl]
    file copy [file join $root scripts] $source

    set channel [open [file join $root mag $cell.mag] r]
    set text [read $channel]
    close $channel
    foreach {pattern replacement} $edits {
        if {![regsub -all -line -- $pattern $text $replacement text]} {
            error "pattern $pattern not found in $cell.mag"
        }
    }
    write_text [file join $source mag $cell.mag] $text

    set output [file join $folder $name.gds]
    set log [file join $folder $name.log]
    set here [pwd]
    cd $source
    try {
        exec env CELL=$cell OUT=$output magic -dnull -noconsole -rcfile $rcfile \
            scripts/gds.tcl < /dev/null > $log 2>@1
    } on error message {
        error "building $name failed, see $log"
    } finally {
        cd $here
    }
    dict set built $name $output
    return $output
}

# Copy of the built GDS with one extra box
proc layers::with_box {layer} {
    variable root
    variable cell
    variable folder
    set target [file join $folder [string map {/ _} $layer].gds]
    exec [python] [file join $root tests cases layers make_gds.py] \
        box [build x1] $target $cell $layer
    return $target
}

# Exit code, the first error line, and the layer pairs listed
proc layers::check {path {name ""}} {
    variable root
    variable cell
    variable folder
    if {$name eq ""} {
        set name $cell
    }

    set errors [file join $folder stderr.txt]
    set code 0
    if {[catch {
        exec [python] [file join $root scripts gds_layers.py] $path $name 2> $errors
    } output options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set code $status
    }

    set channel [open $errors r]
    set first [lindex [split [string trim [read $channel]] \n] 0]
    close $channel
    set pairs {}
    foreach {- pair} [regexp -all -inline -line {^\s+(\d+/\d+)\s} $output] {
        lappend pairs $pair
    }
    return [list $code $first $pairs]
}

# BUILT CELL
test layers-1.1 {built x1 passes} -constraints magic -body {
    lassign [layers::check [layers::build x1]] code first pairs
    list $code $first [expr {[llength $pairs] > 0}]
} -result {0 {} 1}

# FORBIDDEN LAYERS
test layers-2.1 {nBuLay fails} -constraints magic -body {
    lrange [layers::check [layers::with_box 32/0]] 0 1
} -match glob -result {1 {error: sn_tspcdiv2_x1 has shapes on 32/0 nBuLay, *ntap*}}

test layers-2.2 {SUBCUT fails} -constraints magic -body {
    lrange [layers::check [layers::with_box 40/0]] 0 1
} -match glob -result {1 {error: sn_tspcdiv2_x1 has shapes on 40/0 SUBCUT, *ptap*}}

test layers-2.3 {Metal3 fails} -constraints magic -body {
    lrange [layers::check [layers::with_box 30/0]] 0 1
} -result {1 {error: sn_tspcdiv2_x1 has shapes on 30/0, which is outside the layers of a row cell}}

test layers-2.4 {faulty layer still listed} -constraints magic -body {
    expr {"32/0" in [lindex [layers::check [layers::with_box 32/0]] 2]}
} -result 1

# TIES PAINTED AS TAPS
test layers-3.1 {well tie painted as ntap fails naming nBuLay} -constraints magic -body {
    set path [layers::build ntap {
        {^<< nsubdiff >>$} {<< ntapdiff >>}
        {^<< nsubdiffcont >>$} {<< ntapdiffcont >>}
    }]
    lrange [layers::check $path] 0 1
} -match glob -result {1 {error: sn_tspcdiv2_x1 has shapes on 32/0 nBuLay, *}}

test layers-3.2 {substrate tie painted as ptap fails naming SUBCUT} -constraints magic -body {
    set path [layers::build ptap {
        {^<< psubdiff >>$} {<< ptapdiff >>}
        {^<< psubdiffcont >>$} {<< ptapdiffcont >>}
    }]
    lrange [layers::check $path] 0 1
} -match glob -result {1 {error: sn_tspcdiv2_x1 has shapes on 40/0 SUBCUT, *}}

# BAD FILES
test layers-4.1 {missing file} -body {
    layers::check [file join $layers::folder missing.gds]
} -match glob -result {1 {error: /tmp/layers.*/missing.gds is missing} {}}

test layers-4.2 {text file renamed .gds} -body {
    set path [file join $layers::folder notes.gds]
    layers::write_text $path "cell sn_tspcdiv2_x1\nlayers 1/0 5/0\n"
    layers::check $path
} -match glob -result {1 {error: /tmp/layers.*/notes.gds is not a GDS file} {}}

test layers-4.3 {CIF text renamed .gds} -body {
    set path [file join $layers::folder cif.gds]
    layers::write_text $path "DS 1 1 1;\n9 sn_tspcdiv2_x1;\nL 32;\nB 100 100 50 50;\nDF;\nE\n"
    layers::check $path
} -match glob -result {1 {error: /tmp/layers.*/cif.gds is not a GDS file} {}}

test layers-4.4 {GDS cut short} -constraints magic -body {
    set channel [open [layers::build x1] rb]
    set bytes [read $channel]
    close $channel
    set path [file join $layers::folder short.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $bytes 0 [expr {[string length $bytes] / 2}]]
    close $channel
    layers::check $path
} -match glob -result {1 {error: /tmp/layers.*/short.gds does not read as GDS: *} {}}

test layers-4.5 {wrong cell name} -constraints magic -body {
    lrange [layers::check [layers::build x1] sn_tspcdiv2_x2] 0 1
} -match glob -result {1 {error: * has no cell sn_tspcdiv2_x2 (cells: sn_tspcdiv2_x1)}}

test layers-4.6 {empty cell} -body {
    set path [file join $layers::folder empty.gds]
    exec [layers::python] [file join $layers::root tests cases layers make_gds.py] \
        empty $path sn_tspcdiv2_x1
    layers::check $path
} -match glob -result {1 {error: cell sn_tspcdiv2_x1 in /tmp/layers.*/empty.gds is empty} {}}

test layers-4.7 {Python without KLayout} -body {
    set errors [file join $layers::folder stderr.txt]
    set code [catch {
        exec [layers::python] -S [file join $layers::root scripts gds_layers.py] \
            [file join $layers::folder missing.gds] sn_tspcdiv2_x1 2> $errors
    }]
    list $code [string trim [layers::read_text $errors]]
} -match glob -result {1 {error: * has no KLayout module (*), run this script with the Python that PYTHON_EXE names}}

file delete -force $layers::folder
cleanupTests
