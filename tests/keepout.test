package require tcltest
namespace import ::tcltest::*

# HELPERS
namespace eval keepout {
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
    variable folder [exec mktemp -d /tmp/keepout.XXXXXX]
    variable count 0
    variable built ""
}
testConstraint magic [expr {[auto_execok magic] ne "" && [file readable $keepout::rcfile]}]

# Python of PYTHON_EXE, an error if it is unset or has no KLayout
proc keepout::python {} {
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

proc keepout::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# GDS from the generator, a bare row cell unless --source is given
proc keepout::make {args} {
    variable root
    variable cell
    variable folder
    variable count
    set target [file join $folder case[incr count].gds]
    exec [python] [file join $root tests cases keepout make_gds.py] $target $cell {*}$args
    return $target
}

# GDS of the committed layout, built once
proc keepout::built {} {
    variable root
    variable cell
    variable rcfile
    variable folder
    variable built
    if {$built ne ""} {
        return $built
    }
    set source [file join $folder x1]
    file mkdir [file join $source mag] [file join $source cdl]
    file copy [file join $root mag $cell.mag] [file join $source mag]
    file copy [file join $root cdl $cell.cdl] [file join $source cdl]
    file copy [file join $root scripts] $source
    set output [file join $folder x1.gds]
    set here [pwd]
    cd $source
    try {
        exec env CELL=$cell OUT=$output magic -dnull -noconsole -rcfile $rcfile \
            scripts/gds.tcl < /dev/null > [file join $folder x1.log] 2>@1
    } on error message {
        error "building the x1 failed, see [file join $folder x1.log]"
    } finally {
        cd $here
    }
    set built $output
    return $built
}

# Exit code, the first error line and the count of error lines
proc keepout::check {path {name ""}} {
    variable root
    variable cell
    variable folder
    if {$name eq ""} {
        set name $cell
    }
    set errors [file join $folder stderr.txt]
    set code 0
    if {[catch {
        exec [python] [file join $root scripts gds_keepout.py] $path $name 2> $errors
    } output options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set code $status
    }
    set channel [open $errors r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set found [lsearch -all -inline -glob $lines error:*]
    return [list $code [lindex $lines 0] [llength $found]]
}

# Exit code only, for the cases just past a limit
proc keepout::code {args} {
    return [lindex [check [make {*}$args]] 0]
}

# CLEAN CELLS
test keepout-1.1 {bare row cell passes} -body {
    keepout::check [keepout::make]
} -result {0 {} 0}

test keepout-1.2 {Metal2 between the bands passes} -body {
    keepout::check [keepout::make --box 10/0:0.5,0.5,2.5,3.3 --box 10/0:0.5,4.3,2.5,7.0]
} -result {0 {} 0}

test keepout-1.3 {built x1 passes} -constraints magic -body {
    keepout::check [keepout::built]
} -result {0 {} 0}

test keepout-1.4 {built x1 with a Metal2 strap across the VDD rail fails} -constraints magic -body {
    keepout::check [keepout::make --source [keepout::built] --box 10/0:2.05,1.94,2.25,6.33]
} -result {1 {error: sn_tspcdiv2_x1 has Metal2 (10/0) at (2.050, 1.940; 2.250, 6.330) within 0.385 um of the rail at y = 3.780} 1}

# MIDDLE RAIL
test keepout-2.1 {Metal2 0.01 um into the lower edge of the middle band fails} -body {
    keepout::check [keepout::make --box 10/0:1.0,3.0,1.2,3.405]
} -result {1 {error: sn_tspcdiv2_x1 has Metal2 (10/0) at (1.000, 3.000; 1.200, 3.405) within 0.385 um of the rail at y = 3.780} 1}

test keepout-2.2 {Metal2 0.01 um below the middle band passes} -body {
    keepout::code --box 10/0:1.0,3.0,1.2,3.385
} -result 0

test keepout-2.3 {Metal2 0.01 um into the upper edge of the middle band fails} -body {
    keepout::code --box 10/0:1.0,4.155,1.2,4.6
} -result 1

test keepout-2.4 {Metal2 0.01 um above the middle band passes} -body {
    keepout::code --box 10/0:1.0,4.175,1.2,4.6
} -result 0

test keepout-2.5 {Metal2 touching the middle band passes} -body {
    keepout::code --box 10/0:1.0,3.0,1.2,3.395 --box 10/0:1.0,4.165,1.2,4.6
} -result 0

# OUTER RAILS
test keepout-3.1 {Metal2 0.01 um into the bottom band fails} -body {
    keepout::check [keepout::make --box 10/0:1.0,0.375,1.2,1.0]
} -result {1 {error: sn_tspcdiv2_x1 has Metal2 (10/0) at (1.000, 0.375; 1.200, 1.000) within 0.385 um of the rail at y = 0.000} 1}

test keepout-3.2 {Metal2 0.01 um above the bottom band passes} -body {
    keepout::code --box 10/0:1.0,0.395,1.2,1.0
} -result 0

test keepout-3.3 {Metal2 0.01 um into the top band fails} -body {
    keepout::check [keepout::make --box 10/0:1.0,6.5,1.2,7.185]
} -result {1 {error: sn_tspcdiv2_x1 has Metal2 (10/0) at (1.000, 6.500; 1.200, 7.185) within 0.385 um of the rail at y = 7.560} 1}

test keepout-3.4 {Metal2 0.01 um below the top band passes} -body {
    keepout::code --box 10/0:1.0,6.5,1.2,7.165
} -result 0

test keepout-3.5 {Metal2 below the cell fails} -body {
    keepout::code --box 10/0:1.0,-1.0,1.2,-0.5
} -result 1

test keepout-3.6 {Metal2 above the cell fails} -body {
    keepout::code --box 10/0:1.0,8.0,1.2,8.5
} -result 1

test keepout-3.7 {Metal2 beside the cell on a rail fails} -body {
    keepout::code --box 10/0:5.0,3.7,5.2,3.9
} -result 1

# WIDE LINES
test keepout-4.1 {0.40 um Metal2 line 0.01 um into the middle band fails} -body {
    keepout::code --box 10/0:0.2,3.005,3.1,3.405
} -result 1

test keepout-4.2 {0.40 um Metal2 line 0.01 um below the middle band passes} -body {
    keepout::code --box 10/0:0.2,2.985,3.1,3.385
} -result 0

test keepout-4.3 {0.40 um Metal2 line 0.01 um into the bottom band fails} -body {
    keepout::code --box 10/0:0.2,0.375,3.1,0.775
} -result 1

test keepout-4.4 {0.40 um Metal2 line 0.01 um above the bottom band passes} -body {
    keepout::code --box 10/0:0.2,0.395,3.1,0.795
} -result 0

test keepout-4.5 {0.40 um Metal2 line 0.01 um into the top band fails} -body {
    keepout::code --box 10/0:0.2,6.785,3.1,7.185
} -result 1

test keepout-4.6 {0.40 um Metal2 line 0.01 um below the top band passes} -body {
    keepout::code --box 10/0:0.2,6.765,3.1,7.165
} -result 0

test keepout-4.7 {0.40 um Metal2 line across the middle rail fails} -body {
    keepout::code --box 10/0:1.0,2.0,1.4,5.5
} -result 1

# LAYERS ABOVE METAL2
set number 0
foreach {pair name} {
    29/0 Via2 30/0 Metal3 49/0 Via3 50/0 Metal4 66/0 Via4 67/0 Metal5
    125/0 TopVia1 126/0 TopMetal1 133/0 TopVia2 134/0 TopMetal2
    30/2 Metal3 126/2 TopMetal1 67/22 Metal5
} {
    test keepout-5.[incr number] "$name on $pair away from every rail fails" -body {
        keepout::check [keepout::make --box $pair:1.0,1.5,1.5,2.0]
    } -result [list 1 "error: sn_tspcdiv2_x1 has $name ($pair) at (1.000, 1.500; 1.500, 2.000), and a row cell has nothing above Metal2" 1]
}

test keepout-5.20 {text on Metal3 fails} -body {
    keepout::check [keepout::make --text 30/25:1.0,2.0:CLK]
} -result {1 {error: sn_tspcdiv2_x1 has Metal3 (30/25) at text 'CLK' at (1.000, 2.000), and a row cell has nothing above Metal2} 1}

test keepout-5.21 {Metal4 in a subcell fails} -body {
    keepout::code --child-box 50/0:0.0,0.0,0.5,0.5@1.0,1.5
} -result 1

# OTHER METAL2 SHAPES
test keepout-6.1 {Metal2 pin in the middle band fails} -body {
    keepout::code --box 10/2:1.0,3.7,1.2,3.9
} -result 1

test keepout-6.2 {Metal2 text in the middle band fails} -body {
    keepout::check [keepout::make --text 10/25:1.0,3.78:Q]
} -result {1 {error: sn_tspcdiv2_x1 has Metal2 (10/25) at text 'Q' at (1.000, 3.780) within 0.385 um of the rail at y = 3.780} 1}

test keepout-6.3 {Metal2 text between the bands passes} -body {
    keepout::code --text 10/25:1.0,2.0:Q
} -result 0

test keepout-6.4 {Metal2 in a subcell placed on the middle rail fails} -body {
    keepout::check [keepout::make --child-box 10/0:0.0,-0.1,0.2,0.1@1.0,3.78]
} -result {1 {error: sn_tspcdiv2_x1 has Metal2 (10/0) at (1.000, 3.680; 1.200, 3.880) within 0.385 um of the rail at y = 3.780} 1}

test keepout-6.5 {Metal2 in a subcell placed between the bands passes} -body {
    keepout::code --child-box 10/0:0.0,-0.1,0.2,0.1@1.0,2.0
} -result 0

test keepout-6.6 {every violation is listed} -body {
    keepout::check [keepout::make --box 10/0:1.0,3.7,1.2,3.9 --box 10/0:1.0,0.1,1.2,0.2 \
        --box 30/0:1.0,1.5,1.5,2.0]
} -match glob -result {1 {error: * has Metal3 *} 3}

# OUTLINE
test keepout-7.1 {single-height cell has its top rail at 3.78 um} -body {
    list [keepout::code --height 3.78 --box 10/0:1.0,3.0,1.2,3.405] \
        [keepout::code --height 3.78 --box 10/0:1.0,3.0,1.2,3.385]
} -result {1 0}

test keepout-7.2 {height that is no whole number of rows fails} -body {
    keepout::check [keepout::make --height 7.00]
} -result {1 {error: sn_tspcdiv2_x1 is 7.000 um high, which is no whole number of 3.78 um rows} 1}

test keepout-7.3 {cell without prBoundary fails} -body {
    keepout::check [keepout::make --no-boundary]
} -result {1 {error: sn_tspcdiv2_x1 has no prBoundary (189/4), so its rails are unknown} 1}

# BAD FILES
test keepout-8.1 {missing file} -body {
    keepout::check [file join $keepout::folder missing.gds]
} -match glob -result {1 {error: /tmp/keepout.*/missing.gds is missing} 1}

test keepout-8.2 {text file renamed .gds} -body {
    set path [file join $keepout::folder notes.gds]
    keepout::write_text $path "cell sn_tspcdiv2_x1\nMetal2 none\n"
    keepout::check $path
} -match glob -result {1 {error: /tmp/keepout.*/notes.gds is not a GDS file} 1}

test keepout-8.3 {GDS cut short} -body {
    set channel [open [keepout::make --box 10/0:1.0,1.0,1.2,2.0] rb]
    set bytes [read $channel]
    close $channel
    set path [file join $keepout::folder short.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $bytes 0 [expr {[string length $bytes] / 2}]]
    close $channel
    keepout::check $path
} -match glob -result {1 {error: /tmp/keepout.*/short.gds does not read as GDS: *} 1}

test keepout-8.4 {wrong cell name} -body {
    keepout::check [keepout::make] sn_tspcdiv2_x2
} -match glob -result {1 {error: * has no cell sn_tspcdiv2_x2 (cells: sn_tspcdiv2_x1)} 1}

test keepout-8.5 {no arguments} -body {
    set errors [file join $keepout::folder stderr.txt]
    set code [catch {
        exec [keepout::python] [file join $keepout::root scripts gds_keepout.py] 2> $errors
    } message options]
    list $code [lindex [dict get $options -errorcode] 2]
} -result {1 2}

test keepout-8.6 {Python without KLayout} -body {
    set errors [file join $keepout::folder stderr.txt]
    set code [catch {
        exec [keepout::python] -S [file join $keepout::root scripts gds_keepout.py] \
            [file join $keepout::folder missing.gds] sn_tspcdiv2_x1 2> $errors
    }]
    set channel [open $errors r]
    set text [string trim [read $channel]]
    close $channel
    list $code $text
} -match glob -result {1 {error: * has no KLayout module (*), run this script with the Python that PYTHON_EXE names}}

file delete -force $keepout::folder
cleanupTests
