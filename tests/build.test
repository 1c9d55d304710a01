package require tcltest
namespace import ::tcltest::*

# HELPERS
namespace eval build {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell sn_tspcdiv2_x1
    variable rcfile ""
    if {[info exists ::env(PDK_ROOT)]} {
        set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    }
}
testConstraint magic [expr {[auto_execok magic] ne "" && [file readable $build::rcfile]}]

# Copy of the inputs in a new folder under /tmp
proc build::stage {} {
    variable root
    variable cell
    set folder [exec mktemp -d /tmp/build.XXXXXX]
    file mkdir [file join $folder mag] [file join $folder cdl]
    file copy [file join $root mag $cell.mag] [file join $folder mag]
    file copy [file join $root cdl $cell.cdl] [file join $folder cdl]
    file copy [file join $root scripts] $folder
    return $folder
}

proc build::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc build::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Layout or schematic text edited in place, an error if the pattern is absent
proc build::alter {folder kind pattern replacement} {
    variable cell
    set path [file join $folder $kind $cell.$kind]
    set text [read_text $path]
    if {![regsub -line -- $pattern $text $replacement text]} {
        error "pattern $pattern not found in $path"
    }
    write_text $path $text
}

# Layout text cut at half its length
proc build::shorten {folder} {
    variable cell
    set path [file join $folder mag $cell.mag]
    set text [read_text $path]
    write_text $path [string range $text 0 [expr {[string length $text] / 2}]]
}

# Exit code, files left beside OUT, and the first error line
proc build::run {folder script {stale 0}} {
    variable cell
    variable rcfile
    set output [file join $folder out $cell.$script]
    if {$stale} {
        write_text $output "stale view\n"
    }

    set errors [file join $folder stderr.txt]
    set here [pwd]
    cd $folder
    try {
        set code 0
        if {[catch {
            exec env CELL=$cell OUT=$output magic -dnull -noconsole -rcfile $rcfile \
                scripts/$script.tcl < /dev/null > /dev/null 2> $errors
        } message options]} {
            lassign [dict get $options -errorcode] kind process status
            if {$kind ne "CHILDSTATUS"} {
                return -options $options $message
            }
            set code $status
        }
    } finally {
        cd $here
    }

    set left [lsort [glob -nocomplain -tails -directory [file join $folder out] *]]
    set first ""
    foreach line [split [read_text $errors] \n] {
        if {[string match error:* $line]} {
            set first $line
            break
        }
    }
    return [list $code $left $first]
}

# CLEAN BUILD
test build-1.1 {gds.tcl writes the GDS} -constraints magic -setup {
    set folder [build::stage]
} -body {
    set result [build::run $folder gds]
    set channel [open [file join $folder out sn_tspcdiv2_x1.gds] rb]
    binary scan [read $channel 4] H8 header
    close $channel
    lappend result $header
} -cleanup {
    file delete -force $folder
} -result {0 sn_tspcdiv2_x1.gds {} 00060002}

test build-1.2 {lef.tcl writes the LEF with every port} -constraints magic -setup {
    set folder [build::stage]
} -body {
    set result [build::run $folder lef]
    set text [build::read_text [file join $folder out sn_tspcdiv2_x1.lef]]
    regexp -line {^MACRO (\S+)$} $text - macro
    set pins {}
    foreach {- pin} [regexp -all -inline -line {^\s*PIN (\S+)$} $text] {
        lappend pins $pin
    }
    lappend result $macro [lsort $pins]
} -cleanup {
    file delete -force $folder
} -result {0 sn_tspcdiv2_x1.lef {} sn_tspcdiv2_x1 {CLK Q VDD VSS}}

test build-1.3 {gds.tcl replaces a stale GDS} -constraints magic -setup {
    set folder [build::stage]
} -body {
    set result [build::run $folder gds 1]
    lappend result [file size [file join $folder out sn_tspcdiv2_x1.gds]]
} -cleanup {
    file delete -force $folder
} -match glob -result {0 sn_tspcdiv2_x1.gds {} [1-9][0-9][0-9]*}

test build-1.4 {lef.tcl replaces a stale LEF} -constraints magic -setup {
    set folder [build::stage]
} -body {
    set result [build::run $folder lef 1]
    lappend result [string match "*MACRO sn_tspcdiv2_x1*" \
        [build::read_text [file join $folder out sn_tspcdiv2_x1.lef]]]
} -cleanup {
    file delete -force $folder
} -result {0 sn_tspcdiv2_x1.lef {} 1}

# DAMAGED INPUTS
# Each damage is run twice per script, once with no view at OUT and once with
# a stale view there, and must leave the output folder empty both times.
set build::damages {
    1 {missing layout} {
        file delete [file join $folder mag sn_tspcdiv2_x1.mag]
    } {error: layout mag/sn_tspcdiv2_x1.mag is missing}

    2 {garbled rect in the middle} {
        build::alter $folder mag {^<< poly >>$} "<< poly >>\nrect 1 2 three 4"
    } {error: layout mag/sn_tspcdiv2_x1.mag line * is not understood: rect 1 2 three 4}

    3 {layout cut short} {
        build::shorten $folder
    } {error: layout mag/sn_tspcdiv2_x1.mag is cut short, it does not end with << end >>}

    4 {misspelt layer name} {
        build::alter $folder mag {^<< polycont >>$} {<< plycont >>}
    } {error: layout mag/sn_tspcdiv2_x1.mag *plycont*}

    5 {CLK label removed} {
        build::alter $folder mag {^flabel .* CLK\nport .*\n} {}
    } {error: layout mag/sn_tspcdiv2_x1.mag has no port label for CLK}

    6 {CLK label left without its port line} {
        build::alter $folder mag {^(flabel .* CLK)\nport .*\n} "\\1\n"
    } {error: layout mag/sn_tspcdiv2_x1.mag *CLK*}

    7 {missing schematic} {
        file delete [file join $folder cdl sn_tspcdiv2_x1.cdl]
    } {error: schematic cdl/sn_tspcdiv2_x1.cdl is missing}

    8 {schematic without the cell} {
        build::alter $folder cdl {^\.SUBCKT sn_tspcdiv2_x1 } {.SUBCKT sn_tspcdiv2_x2 }
    } {error: schematic cdl/sn_tspcdiv2_x1.cdl has no subcircuit sn_tspcdiv2_x1}
}

foreach {script group} {gds 2 lef 4} {
    foreach stale {0 1} {
        foreach {number name damage message} $build::damages {
            set title "$script.tcl, $name"
            if {$stale} {
                append title ", stale view at OUT"
            }
            test build-[expr {$group + $stale}].$number $title -constraints magic -setup {
                set folder [build::stage]
                eval $damage
            } -body {
                build::run $folder $script $stale
            } -cleanup {
                file delete -force $folder
            } -match glob -result [list 1 {} $message]
        }
    }
}

# GENERATED LAYOUT
test build-9.1 {the prescaler's .mag is what its script writes} -body {
    set folder [exec mktemp -d /tmp/presc_layout.XXXXXX]
    set path [file join $folder sn_presc23_x1.mag]
    exec python3 [file join $build::root scripts presc_layout.py] $path
    set same [expr {[build::read_text $path] eq [build::read_text [file join $build::root mag sn_presc23_x1.mag]]}]
    file delete -force $folder
    set same
} -result 1

test build-9.2 {the gr's .mag is what its script writes} -body {
    set folder [exec mktemp -d /tmp/gr_layout.XXXXXX]
    set path [file join $folder sn_tspcdiv2_gr.mag]
    exec python3 [file join $build::root scripts gr_layout.py] $path
    set same [expr {[build::read_text $path] eq [build::read_text [file join $build::root mag sn_tspcdiv2_gr.mag]]}]
    file delete -force $folder
    set same
} -result 1

cleanupTests
