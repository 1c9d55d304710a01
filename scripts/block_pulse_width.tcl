namespace eval block_pulse_width {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable results [file join $root build block results ihp-sg13g2 sn_divblock base]
    variable liberty [file join $root build lib sn13_dividers_tt.lib]
    variable instances {divider2 divider4 divider8 guarded_divider remote_divider prescaler}
}

source [file join $block_pulse_width::root scripts pulse_width.tcl]

proc block_pulse_width::fail {message} {
    return -code error -errorcode {BLOCK_PULSE_WIDTH FAIL} $message
}

# OPENSTA
# The flow propagates every clock from CTS on, as 6_final.sdc shows, so the
# script does the same after reading the block's own constraints.
proc block_pulse_width::script {kit} {
    variable root
    variable results
    variable liberty
    variable instances
    set lines [list \
        [list read_liberty $kit] \
        [list read_liberty $liberty] \
        [list read_verilog [file join $results 6_final.v]] \
        "link_design sn_divblock" \
        [list read_spef [file join $results 6_final.spef]] \
        [list read_sdc [file join $root block sn_divblock.sdc]] \
        "set_propagated_clock \[all_clocks\]" \
        "report_check_types -min_pulse_width -digits 4 -max_count 1000 -no_line_splits"]
    foreach instance $instances {
        lappend lines [string map [list @INSTANCE@ $instance] {set pin [get_pins @INSTANCE@/CLK]
puts [list instance @INSTANCE@ [get_property [get_cells @INSTANCE@] ref_name] \
    [get_property $pin slew_max_rise] [get_property $pin slew_max_fall]]}]
    }
    join $lines \n
}

# Required and actual width and slack of each instance's CLK pulses, and
# the instance's cell and CLK slews, from the sta output
proc block_pulse_width::parse {output} {
    variable instances
    set cells [dict create]
    foreach line [split $output \n] {
        if {[regexp {^instance } $line]} {
            if {[catch {lassign $line - instance cell rise fall}]
                    || ![string is double -strict $rise] || ![string is double -strict $fall]} {
                fail "unparsed instance line: $line"
            }
            dict set cells $instance [list $cell $rise $fall]
        }
    }
    set checks [pulse_width::checks $output $instances]
    foreach instance $instances {
        if {![dict exists $cells $instance]} {
            fail "no cell and slews of $instance"
        }
    }
    list $checks $cells
}

# TABLE
# OpenSTA reads a high pulse's width at the pin's falling slew and a low
# pulse's at its rising slew, the transition that closes the pulse, so the
# Liberty table is read there too.
proc block_pulse_width::rows {liberty instances checks cells} {
    set rows {}
    lappend rows "| instance | cell | pulse | required ns | actual ns | slack ns | CLK slew ns | table ns |"
    lappend rows "|---|---|---|---|---|---|---|---|"
    foreach instance $instances {
        lassign [dict get $cells $instance] cell rise fall
        set tables [pulse_width::read_tables $liberty $cell]
        foreach pulse {high low} slew [list $fall $rise] {
            lassign [dict get $checks $instance $pulse] required actual slack
            set table [pulse_width::width $liberty $tables $pulse $slew]
            lappend rows [format "| %s | %s | %s | %s | %s | %s | %.4f | %.4f |" \
                $instance $cell $pulse $required $actual $slack $slew $table]
        }
    }
    return $rows
}

# MAIN
proc block_pulse_width::main {arguments} {
    global env
    variable root
    variable results
    variable liberty
    variable instances
    if {[llength $arguments] != 0} {
        fail "usage: tclsh scripts/block_pulse_width.tcl"
    }
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    foreach path [list $kit $liberty [file join $results 6_final.v] [file join $results 6_final.spef] \
            [file join $root block sn_divblock.sdc]] {
        if {![file readable $path]} {
            fail "$path is missing"
        }
    }

    set folder [exec mktemp -d -t block_pulse_width.XXXXXX]
    try {
        set path [file join $folder block.tcl]
        pulse_width::write_text $path [script $kit]
        set output [pulse_width::run_sta $path block]
    } finally {
        file delete -force $folder
    }
    puts [join [rows $liberty $instances {*}[parse $output]] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {block_pulse_width::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
