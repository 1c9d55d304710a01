package require tcltest
namespace import ::tcltest::*

# HELPERS
namespace eval blocktest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases block]
    variable script [file join $root scripts slack.tcl]
    variable folder [exec mktemp -d /tmp/block.XXXXXX]
    variable count 0
}
source $blocktest::script

proc blocktest::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A case file with each pattern replaced, an error if one is absent
proc blocktest::edit {name {edits {}}} {
    variable cases
    variable folder
    variable count
    set text [read_text [file join $cases $name]]
    foreach {pattern replacement} $edits {
        if {![regsub -all -line -- $pattern $text $replacement text]} {
            error "pattern $pattern not found in $name"
        }
    }
    set path [file join $folder [incr count]-$name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Error message of a call that must fail
proc blocktest::failure {command} {
    if {![catch {uplevel 1 $command} message options]} {
        error "no error, returned $message"
    }
    if {[dict get $options -errorcode] ne {SLACK FAIL}} {
        error "unexpected error: $message"
    }
    return $message
}

# Exit code and output of the script run as a command
proc blocktest::run {args} {
    variable script
    set code [catch {exec tclsh $script {*}$args 2>@1} output options]
    if {$code} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set code $status
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $code $output
}

# SLACK
test block-1.1 {worst setup and hold over the path groups} -body {
    slack::timing [blocktest::edit finish.rpt]
} -result {2.17 0.32}

test block-1.2 {setup picks the smaller slack when it comes first} -body {
    slack::timing [blocktest::edit finish.rpt {
        {^(\s+)3\.26(\s+slack)} {\11.50\2}
        {^worst slack max 2\.17$} {worst slack max 1.50}
    }]
} -result {1.50 0.32}

test block-1.3 {setup picks the smaller slack when it comes second} -body {
    slack::timing [blocktest::edit finish.rpt {
        {^(\s+)3\.26(\s+slack)} {\12.90\2}
        {^(\s+)2\.17(\s+slack)} {\13.10\2}
        {^worst slack max 2\.17$} {worst slack max 2.90}
    }]
} -result {2.90 0.32}

test block-1.4 {hold picks the smaller slack when it comes first} -body {
    slack::timing [blocktest::edit finish.rpt {
        {^(\s+)0\.70(\s+slack)} {\10.20\2}
    }]
} -result {2.17 0.20}

test block-1.5 {hold picks the smaller slack when it comes second} -body {
    lindex [slack::timing [blocktest::edit finish.rpt {
        {^(\s+)0\.70(\s+slack)} {\10.40\2}
        {^(\s+)0\.32(\s+slack)} {\10.45\2}
    }]] 1
} -result 0.40

test block-1.6 {slack sections of other reports are left out} -body {
    slack::timing [blocktest::edit finish.rpt {
        {^(\s+)1\.05(\s+slack)} {\1-3.00\2}
        {^(\s+)0\.10(\s+slack)} {\1-2.00\2}
    }]
} -result {2.17 0.32}

test block-1.7 {a hold slack just below zero is kept negative} -body {
    lindex [slack::timing [blocktest::edit finish.rpt {
        {^(\s+)0\.32\s+slack \(MET\)} {\1-0.01   slack (VIOLATED)}
    }]] 1
} -result -0.01

test block-1.8 {a zero setup slack is met} -body {
    lindex [slack::timing [blocktest::edit finish.rpt {
        {^(\s+)2\.17(\s+slack)} {\10.00\2}
        {^worst slack max 2\.17$} {worst slack max 0.00}
    }]] 0
} -result 0.00

test block-1.9 {a missing report fails} -body {
    blocktest::failure {slack::timing [file join $blocktest::folder absent.rpt]}
} -match glob -result {*absent.rpt: no such file}

test block-1.10 {an unparsed slack line fails} -body {
    blocktest::failure {slack::timing [blocktest::edit finish.rpt {
        {^(\s+)0\.32(\s+slack)} {\10.3x\2}
    }]}
} -match glob -result {*unparsed slack line in report_checks -path_delay min: 0.3x   slack (MET)}

test block-1.11 {a negative slack marked as met fails} -body {
    blocktest::failure {slack::timing [blocktest::edit finish.rpt {
        {^(\s+)0\.32(\s+slack)} {\1-0.32\2}
    }]}
} -match glob -result {*slack -0.32 is marked MET in report_checks -path_delay min}

test block-1.12 {a missing hold section fails} -body {
    blocktest::failure {slack::timing [blocktest::edit finish.rpt {
        {^finish report_checks -path_delay min$} {finish report_checks -path_delay minimum}
    }]}
} -match glob -result {*no section report_checks -path_delay min}

test block-1.13 {a setup section with no path fails} -body {
    blocktest::failure {slack::timing [blocktest::edit finish.rpt {
        {^(\s+)3\.26\s+slack \(MET\)} {No paths found.}
        {^(\s+)2\.17\s+slack \(MET\)} {No paths found.}
    }]}
} -match glob -result {*no path in report_checks -path_delay max}

test block-1.14 {a worst slack line that disagrees with the paths fails} -body {
    blocktest::failure {slack::timing [blocktest::edit finish.rpt {
        {^worst slack max 2\.17$} {worst slack max 2.18}
    }]}
} -match glob -result {*worst slack max 2.18 differs from the worst setup path 2.17}

test block-1.15 {a report without its worst slack line fails} -body {
    blocktest::failure {slack::timing [blocktest::edit finish.rpt {
        {^worst slack max 2\.17$} {}
    }]}
} -match glob -result {*no single worst slack max line}

test block-1.16 {a section that appears twice fails} -body {
    blocktest::failure {slack::timing [blocktest::edit finish.rpt {
        {^finish report_checks -unconstrained$} {finish report_checks -path_delay max}
    }]}
} -match glob -result {*section report_checks -path_delay max appears twice}

# AREA AND CELLS
test block-2.1 {design area, utilisation and cell types} -body {
    slack::usage [blocktest::edit report.txt]
} -result {468 4 {fill_cell 738 buffer 5 clock_buffer 15 timing_repair_buffer 4 inverter 1 sequential_cell 4 multi_input_combinational_cell 4} 771}

test block-2.2 {a missing design area line fails} -body {
    blocktest::failure {slack::usage [blocktest::edit report.txt {
        {^Design area .*$} {}
    }]}
} -match glob -result {*no single design area line}

test block-2.3 {two design area lines fail} -body {
    blocktest::failure {slack::usage [blocktest::edit report.txt {
        {^(Design area .*)$} "\\1\n\\1"
    }]}
} -match glob -result {*no single design area line}

test block-2.4 {cell types that miss the total fail} -body {
    blocktest::failure {slack::usage [blocktest::edit report.txt {
        {^(\s+Inverter\s+)1(\s)} {\12\2}
    }]}
} -match glob -result {*cell types add up to 772, not the total 771}

test block-2.5 {an unparsed cell type line fails} -body {
    blocktest::failure {slack::usage [blocktest::edit report.txt {
        {^(\s+Buffer\s+)5(\s)} {\1five\2}
    }]}
} -match glob -result {*unparsed cell type line: Buffer  *five*}

test block-2.6 {a log without the cell type report fails} -body {
    blocktest::failure {slack::usage [blocktest::edit report.txt {
        {^Cell type report:} {Cell report:}
    }]}
} -match glob -result {*no cell type report}

test block-2.7 {a missing log fails} -body {
    blocktest::failure {slack::usage [file join $blocktest::folder absent.log]}
} -match glob -result {*absent.log: no such file}

# DIE
test block-3.1 {die size in um} -body {
    slack::die [blocktest::edit final_def.txt]
} -result {141.12 148.68}

test block-3.2 {database units other than 1000 are used} -body {
    slack::die [blocktest::edit final_def.txt {
        {MICRONS 1000} {MICRONS 2000}
    }]
} -result {70.56 74.34}

test block-3.3 {a DEF without DIEAREA fails} -body {
    blocktest::failure {slack::die [blocktest::edit final_def.txt {
        {^DIEAREA.*$} {}
    }]}
} -match glob -result {*no two-corner DIEAREA line}

test block-3.4 {an empty die fails} -body {
    blocktest::failure {slack::die [blocktest::edit final_def.txt {
        {\( 141120 148680 \)} {( 0 148680 )}
    }]}
} -match glob -result {*DIEAREA is empty}

# COMMAND
test block-4.1 {the command prints every figure} -body {
    blocktest::run [blocktest::edit finish.rpt] [blocktest::edit report.txt] [blocktest::edit final_def.txt]
} -result {0 {setup_slack_ns = 2.17
hold_slack_ns = 0.32
die_width_um = 141.12
die_height_um = 148.68
design_area_um2 = 468
utilisation_percent = 4
cells_fill_cell = 738
cells_buffer = 5
cells_clock_buffer = 15
cells_timing_repair_buffer = 4
cells_inverter = 1
cells_sequential_cell = 4
cells_multi_input_combinational_cell = 4
cells_total = 771}}

test block-4.2 {the command fails on a missing report} -body {
    blocktest::run [file join $blocktest::folder absent.rpt] [blocktest::edit report.txt] [blocktest::edit final_def.txt]
} -match glob -result {1 {error: *absent.rpt: no such file}}

test block-4.3 {the command needs three files} -body {
    blocktest::run [blocktest::edit finish.rpt]
} -result {2 {usage: tclsh slack.tcl 6_finish.rpt 6_report.log 6_final.def}}

file delete -force $blocktest::folder
cleanupTests
