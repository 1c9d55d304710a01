package require tcltest
namespace import ::tcltest::*

# HELPERS
namespace eval widths {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases pulse_width]
    variable folder [exec mktemp -d /tmp/pulse_width_test.XXXXXX]
    variable count 0
    variable child [interp create]
    $child eval [list source [file join $root scripts block_pulse_width.tcl]]
}

proc widths::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc widths::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The prescaler case with each pattern replaced, an error if one is absent
proc widths::liberty {{edits {}}} {
    variable cases
    variable folder
    variable count
    set text [read_text [file join $cases sn13_presc_tt_case.lib]]
    foreach {pattern replacement} $edits {
        if {![regsub -all -- $pattern $text $replacement text]} {
            error "pattern $pattern not found in the prescaler case"
        }
    }
    set path [file join $folder case[incr count].lib]
    write_text $path $text
    return $path
}

# Exit code, last output line and first error line of one run of the check
proc widths::run {liberty cell {path ""}} {
    variable root
    variable folder
    set command [list [info nameofexecutable] [file join $root scripts pulse_width.tcl] $liberty $cell]
    if {$path ne ""} {
        set command [list env PATH=$path {*}$command]
    }
    set output [file join $folder stdout.txt]
    set errors [file join $folder stderr.txt]
    set code 0
    if {[catch {exec {*}$command > $output 2> $errors} message options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set code $status
    }
    set last [lindex [split [string trim [read_text $output]] \n] end]
    set first [lindex [split [string trim [read_text $errors]] \n] 0]
    list $code $last $first
}

# Table and reported width of a pulse from the printed lines
proc widths::printed {liberty cell pulse} {
    variable root
    set output [exec [info nameofexecutable] [file join $root scripts pulse_width.tcl] $liberty $cell]
    if {![regexp -line "^$pulse +pulse: table (\\S+) ns, reported (\\S+) ns, " $output - table reported]} {
        error "no line for the $pulse pulse in:\n$output"
    }
    list $table $reported
}

proc widths::call {args} {
    variable child
    $child eval $args
}

proc widths::lib {corner} {
    variable root
    file join $root lib sn13_dividers_$corner.lib
}

# Report of the prescaler case as OpenSTA 3.1 prints it
set widths::report {                                      Required    Actual
Pin                                      Width     Width     Slack
------------------------------------------------------------------
u0/CLK (high)                           0.0572    0.5000    0.4428 (MET)
u0/CLK (low)                            0.0541    0.5000    0.4459 (MET)
}

# Prescaler case at CLK slew 0.04 ns, between index points 0.01 and 0.15
set widths::share [expr {(0.04 - 0.01) / (0.15 - 0.01)}]
set widths::high [expr {0.0376131 + $widths::share * (0.128869 - 0.0376131)}]
set widths::low [expr {0.0364633 + $widths::share * (0.11863 - 0.0364633)}]
set widths::exchanged {
    {"0\.0376131, 0\.128869"} {"@RISE@"}
    {"0\.0364633, 0\.11863"} {"0.0376131, 0.128869"}
    {"@RISE@"} {"0.0364633, 0.11863"}
}

# COMMITTED LIBRARY
test pulse_width-1.1 {OpenSTA uses the x1's widths at tt} -body {
    widths::run [widths::lib tt] sn_tspcdiv2_x1
} -result {0 {pulse widths agree} {}}

test pulse_width-1.2 {OpenSTA uses the x2's widths at tt} -body {
    widths::run [widths::lib tt] sn_tspcdiv2_x2
} -result {0 {pulse widths agree} {}}

test pulse_width-1.3 {OpenSTA uses the prescaler's widths at tt} -body {
    widths::run [widths::lib tt] sn_presc23_x1
} -result {0 {pulse widths agree} {}}

test pulse_width-1.4 {OpenSTA uses the x1's widths at ss} -body {
    widths::run [widths::lib ss] sn_tspcdiv2_x1
} -result {0 {pulse widths agree} {}}

test pulse_width-1.5 {OpenSTA uses the x2's widths at ss} -body {
    widths::run [widths::lib ss] sn_tspcdiv2_x2
} -result {0 {pulse widths agree} {}}

test pulse_width-1.6 {OpenSTA uses the prescaler's widths at ss} -body {
    widths::run [widths::lib ss] sn_presc23_x1
} -result {0 {pulse widths agree} {}}

test pulse_width-1.7 {OpenSTA uses the x1's widths at ff} -body {
    widths::run [widths::lib ff] sn_tspcdiv2_x1
} -result {0 {pulse widths agree} {}}

test pulse_width-1.8 {OpenSTA uses the x2's widths at ff} -body {
    widths::run [widths::lib ff] sn_tspcdiv2_x2
} -result {0 {pulse widths agree} {}}

test pulse_width-1.9 {OpenSTA uses the prescaler's widths at ff} -body {
    widths::run [widths::lib ff] sn_presc23_x1
} -result {0 {pulse widths agree} {}}

test pulse_width-1.10 {OpenSTA uses the gr's widths at tt} -body {
    widths::run [widths::lib tt] sn_tspcdiv2_gr
} -result {0 {pulse widths agree} {}}

test pulse_width-1.11 {OpenSTA uses the gr's widths at ss} -body {
    widths::run [widths::lib ss] sn_tspcdiv2_gr
} -result {0 {pulse widths agree} {}}

test pulse_width-1.12 {OpenSTA uses the gr's widths at ff} -body {
    widths::run [widths::lib ff] sn_tspcdiv2_gr
} -result {0 {pulse widths agree} {}}

# HIGH OR LOW THE LARGER
test pulse_width-2.1 {high pulse the larger} -body {
    set path [widths::liberty]
    set table [widths::call pulse_width::read_widths $path sn_presc23_x1]
    list [expr {[dict get $table high] > [dict get $table low]}] \
        [widths::printed $path sn_presc23_x1 high] [widths::printed $path sn_presc23_x1 low] \
        [widths::run $path sn_presc23_x1]
} -result {1 {0.0572 0.0572} {0.0541 0.0541} {0 {pulse widths agree} {}}}

test pulse_width-2.2 {low pulse the larger, rise and fall tables exchanged} -body {
    set path [widths::liberty $widths::exchanged]
    set table [widths::call pulse_width::read_widths $path sn_presc23_x1]
    list [expr {[dict get $table low] > [dict get $table high]}] \
        [widths::printed $path sn_presc23_x1 high] [widths::printed $path sn_presc23_x1 low] \
        [widths::run $path sn_presc23_x1]
} -result {1 {0.0541 0.0541} {0.0572 0.0572} {0 {pulse widths agree} {}}}

# COMPARISON
test pulse_width-3.1 {reported 0.99 ps above the table} -body {
    format %.5f [widths::call pulse_width::compare 0.05 0.05099]
} -result 0.00099

test pulse_width-3.2 {reported 1.01 ps above the table} -body {
    widths::call pulse_width::compare 0.05 0.05101
} -returnCodes error -result {OpenSTA requires 0.0510 ns and the table gives 0.0500 ns, 1.01 ps apart, more than 1 ps}

test pulse_width-3.3 {reported 0.99 ps below the table} -body {
    format %.5f [widths::call pulse_width::compare 0.05 0.04901]
} -result -0.00099

test pulse_width-3.4 {reported 1.01 ps below the table} -body {
    widths::call pulse_width::compare 0.05 0.04899
} -returnCodes error -result {OpenSTA requires 0.0490 ns and the table gives 0.0500 ns, 1.01 ps apart, more than 1 ps}

# BAD INPUT
test pulse_width-4.1 {no min_pulse_width group on CLK} -body {
    widths::run [widths::liberty {
        {\n      timing \(\) \{\n        related_pin : "CLK";\n        timing_type : min_pulse_width;.*?\n      \}} {}
    }] sn_presc23_x1
} -match glob -result {1 {} {error: Liberty *: pin CLK of cell sn_presc23_x1 has 0 min_pulse_width groups, not one}}

test pulse_width-4.2 {a word in the values} -body {
    widths::run [widths::liberty {{"0\.0376131, 0\.128869"} {"0.0376131, wide"}}] sn_presc23_x1
} -match glob -result {1 {} {error: Liberty *: values of rise_constraint of the min_pulse_width group has an entry "wide" that is not a number}}

test pulse_width-4.3 {a value missing} -body {
    widths::run [widths::liberty {{"0\.0364633, 0\.11863"} {"0.0364633"}}] sn_presc23_x1
} -match glob -result {1 {} {error: Liberty *: values of fall_constraint of the min_pulse_width group has 1 entries for 2 in index_1}}

test pulse_width-4.4 {no rise_constraint} -body {
    widths::run [widths::liberty {{rise_constraint \(mpw_CONSTRAINT_2\)} {rise_transition (mpw_CONSTRAINT_2)}}] sn_presc23_x1
} -match glob -result {1 {} {error: Liberty *: the min_pulse_width group of CLK has 0 rise_constraint tables, not one}}

test pulse_width-4.5 {missing Liberty} -body {
    widths::run [file join $widths::folder missing.lib] sn_presc23_x1
} -match glob -result {1 {} {error: Liberty /tmp/pulse_width_test.*/missing.lib is missing}}

test pulse_width-4.6 {cell not in the Liberty} -body {
    widths::run [widths::liberty] sn_madeup_x1
} -match glob -result {1 {} {error: Liberty *: there is no cell sn_madeup_x1}}

test pulse_width-4.7 {sta not on the path} -body {
    widths::run [widths::liberty] sn_presc23_x1 /usr/bin:/bin
} -result {1 {} {error: sta is not installed}}

test pulse_width-4.8 {sta warns} -body {
    widths::run [widths::liberty {{timing_type : rising_edge;} {timing_type : risingedge;}}] sn_presc23_x1
} -match glob -result {1 {} {error: sta in the one-instance run: Warning *unknown timing_type risingedge.}}

test pulse_width-4.9 {sta fails} -body {
    widths::run [widths::liberty {{function : "IQ2";} {function : "IQ2 +";}}] sn_presc23_x1
} -match glob -result {1 {} {error: sta exits with status 1 in the one-instance run: Error*function syntax error.}}

# INTERPOLATION
test pulse_width-5.1 {widths at 40 ps interpolated by hand} -body {
    set table [widths::call pulse_width::read_widths [widths::liberty] sn_presc23_x1]
    list [format %.9f [dict get $table high]] [format %.9f [dict get $table low]] [dict get $table pins]
} -result [list [format %.9f $widths::high] [format %.9f $widths::low] {CLK MC Q}]

test pulse_width-5.2 {the point in the second of two segments} -body {
    set path [widths::liberty {
        {(rise_constraint \(mpw_CONSTRAINT_2\) \{\n\s*index_1 \()"0\.01, 0\.15"\);(\n\s*values \( \\\n\s*)"0\.0376131, 0\.128869"}
        {\1"0.01, 0.03, 0.15");\2"0.03, 0.05, 0.11"}
    }]
    format %.9f [dict get [widths::call pulse_width::read_widths $path sn_presc23_x1] high]
} -result [format %.9f [expr {0.05 + (0.01 / 0.12) * (0.11 - 0.05)}]]

test pulse_width-5.3 {index starting just past the point} -body {
    widths::run [widths::liberty {
        {(rise_constraint \(mpw_CONSTRAINT_2\) \{\n\s*index_1 \()"0\.01, 0\.15"} {\1"0.0401, 0.15"}
    }] sn_presc23_x1
} -match glob -result {1 {} {error: Liberty *: CLK slew in rise_constraint of the min_pulse_width group of 0.04 ns lies outside its index, 0.0401 to 0.15 ns}}

test pulse_width-5.4 {index ending just short of the point} -body {
    widths::run [widths::liberty {
        {(fall_constraint \(mpw_CONSTRAINT_2\) \{\n\s*index_1 \()"0\.01, 0\.15"} {\1"0.01, 0.0399"}
    }] sn_presc23_x1
} -match glob -result {1 {} {error: Liberty *: CLK slew in fall_constraint of the min_pulse_width group of 0.04 ns lies outside its index, 0.01 to 0.0399 ns}}

test pulse_width-5.5 {template over another variable} -body {
    widths::run [widths::liberty {
        {(lu_table_template \(mpw_CONSTRAINT_2\) \{\n\s*variable_1 : )constrained_pin_transition} {\1related_pin_transition}
    }] sn_presc23_x1
} -match glob -result {1 {} {error: Liberty *: template mpw_CONSTRAINT_2 has variables "related_pin_transition" and "", not constrained_pin_transition alone}}

# REPORT
test pulse_width-6.1 {a report read in full} -body {
    widths::call pulse_width::checks $widths::report u0
} -result {u0 {high {0.0572 0.5000 0.4428} low {0.0541 0.5000 0.4459}}}

test pulse_width-6.2 {a report without the required width} -body {
    widths::call pulse_width::checks [string map {"0.0541    0.5000" "0.5000"} $widths::report] u0
} -returnCodes error -result {unparsed report line: u0/CLK (low)                            0.5000    0.4459 (MET)}

test pulse_width-6.3 {a required width that is no number} -body {
    widths::call pulse_width::checks [string map {"0.0541    0.5000" "0.05x1    0.5000"} $widths::report] u0
} -returnCodes error -result {unparsed report line: u0/CLK (low)                            0.05x1    0.5000    0.4459 (MET)}

test pulse_width-6.4 {an empty report} -body {
    widths::call pulse_width::checks "" u0
} -returnCodes error -result {the report has 0 pulse width tables, not one}

test pulse_width-6.5 {a report of another check} -body {
    widths::call pulse_width::checks [string map {"Width     Width" "Period    Period"} $widths::report] u0
} -returnCodes error -result {the report has 0 pulse width tables, not one}

test pulse_width-6.6 {a report without the high pulse} -body {
    widths::call pulse_width::checks [regsub -line {^u0/CLK \(high\).*$} $widths::report ""] u0
} -returnCodes error -result {the report has no high check of u0/CLK}

# DESIGN
test pulse_width-7.1 {the design has MC only where the cell has it} -body {
    list [widths::call pulse_width::design sn_presc23_x1 {CLK MC Q}] \
        [widths::call pulse_width::design sn_tspcdiv2_x1 {CLK Q}]
} -result [list "module top (CLK, MC, Q);
  input CLK;
  input MC;
  output Q;
  sn_presc23_x1 u0 (.CLK(CLK), .MC(MC), .Q(Q));
endmodule
" "module top (CLK, Q);
  input CLK;
  output Q;
  sn_tspcdiv2_x1 u0 (.CLK(CLK), .Q(Q));
endmodule
"]

# BLOCK REPORT
# Summary and instance lines of sta on the routed block, with one line each
# for our instances and a kit flip-flop among them
set widths::block {                                      Required    Actual
Pin                                      Width     Width     Slack
------------------------------------------------------------------
prescaler/CLK (high)                    0.0477    0.2159    0.1683 (MET)
divider2/CLK (high)                     0.0000    0.2164    0.2164 (MET)
prescaler/CLK (low)                     0.0492    0.2828    0.2336 (MET)
divider2/CLK (low)                      0.0000    0.2835    0.2835 (MET)
modulus_register/CLK (low)              0.1431    0.4427    0.2996 (MET)
remote_divider/CLK (high)               0.0000    0.4452    0.4452 (MET)
divider4/CLK (high)                     0.0000    0.4452    0.4452 (MET)
remote_divider/CLK (low)                0.0000    0.5538    0.5538 (MET)
divider4/CLK (low)                      0.0000    0.5546    0.5546 (MET)
divider8/CLK (high)                     0.0000    0.9470    0.9470 (MET)
divider8/CLK (low)                      0.0000    1.0528    1.0528 (MET)
guarded_divider/CLK (high)              0.0000    0.9469    0.9469 (MET)
guarded_divider/CLK (low)               0.0000    1.0529    1.0529 (MET)

instance divider2 sn_tspcdiv2_x1 0.031107 0.025304
instance divider4 sn_tspcdiv2_x1 0.029011 0.023786
instance divider8 sn_tspcdiv2_x1 0.024703 0.020583
instance remote_divider sn_tspcdiv2_x2 0.026946 0.021706
instance prescaler sn_presc23_x1 0.031757 0.025414
instance guarded_divider sn_tspcdiv2_gr 0.024810 0.020655
}

test pulse_width-8.1 {block report read for our instances only} -body {
    lassign [widths::call block_pulse_width::parse $widths::block] checks cells
    list [dict keys $checks] [dict get $checks prescaler] [dict get $cells remote_divider]
} -result {{prescaler divider2 remote_divider divider4 divider8 guarded_divider} {high {0.0477 0.2159 0.1683} low {0.0492 0.2828 0.2336}} {sn_tspcdiv2_x2 0.026946 0.021706}}

test pulse_width-8.2 {block report without one pulse of an instance} -body {
    widths::call block_pulse_width::parse [regsub -line {^divider8/CLK \(low\).*$} $widths::block ""]
} -returnCodes error -result {the report has no low check of divider8/CLK}

test pulse_width-8.3 {block report with a slack that is no number} -body {
    widths::call block_pulse_width::parse [string map {"0.5546 (MET)" "0.55x6 (MET)"} $widths::block]
} -returnCodes error -result {unparsed report line: divider4/CLK (low)                      0.0000    0.5546    0.55x6 (MET)}

test pulse_width-8.4 {block report with a pulse twice} -body {
    widths::call block_pulse_width::parse [regsub -line {^(divider2/CLK \(low\).*)$} $widths::block "\\1\n\\1"]
} -returnCodes error -result {the report has two low checks of divider2/CLK}

test pulse_width-8.5 {block report without an instance's slews} -body {
    widths::call block_pulse_width::parse [regsub -line {^instance prescaler .*$} $widths::block ""]
} -returnCodes error -result {no cell and slews of prescaler}

test pulse_width-8.6 {the high pulse read at the falling slew, the low at the rising} -body {
    set rows [widths::call block_pulse_width::rows [widths::liberty] prescaler \
        {prescaler {high {0.0477 0.2159 0.1683} low {0.0492 0.2828 0.2336}}} \
        {prescaler {sn_presc23_x1 0.031757 0.025414}}]
    lrange $rows 2 end
} -result [list \
    [format "| prescaler | sn_presc23_x1 | high | 0.0477 | 0.2159 | 0.1683 | 0.0254 | %.4f |" \
        [expr {0.0376131 + (0.025414 - 0.01) / 0.14 * (0.128869 - 0.0376131)}]] \
    [format "| prescaler | sn_presc23_x1 | low | 0.0492 | 0.2828 | 0.2336 | 0.0318 | %.4f |" \
        [expr {0.0364633 + (0.031757 - 0.01) / 0.14 * (0.11863 - 0.0364633)}]]]

interp delete $widths::child
file delete -force $widths::folder
cleanupTests
