source [file join [file dirname [file normalize [info script]]] divider.tcl]

set cell sn_tspcdiv2_x1
set cdl [file join $divider::root cdl $cell.cdl]
set sweep [file join $divider::root build sizing]
set edge 40e-12
set load 10e-15

# Widths in um of the swept devices, in table order
proc sizes {text} {
    set widths {}
    foreach device {MP1 MP3 MP4 MN4} {
        regexp -nocase -line "^X$device\\s.*\\mw=(\[0-9.\]+)u" $text -> width
        lappend widths [format %.2f $width]
    }
    return $widths
}

# RUNS
# Each entry is the run's name, process, VDD, temperature, frequency and widths.
set runs {}
foreach stage_x {0.6 0.7 0.8} {
    foreach stage_y {0.8 0.9} {
        foreach pull_up {1.0 1.2} {
            foreach pull_down {0.5 0.6} {
                set widths [dict create MP1 ${stage_x}u MP2 ${stage_x}u MP3 ${stage_y}u \
                    MP4 ${pull_up}u MN4 ${pull_down}u MN5 ${pull_down}u \
                    MN1 0.42u MN2 0.9u MN3 0.9u MP6 0.64u MN6 0.42u]
                foreach temp {125 -40} {
                    lappend runs [list grid_${stage_x}_${stage_y}_${pull_up}_${pull_down}_$temp \
                        ss 1.08 $temp 3.6e9 $widths]
                }
            }
        }
    }
}

# chosen point, the schematic as drawn
# Its ss runs at 3.6 GHz are already in the grid, so they are not run again.
set chosen [sizes [divider::subcircuit $cdl $cell {}]]
foreach frequency {3.6e9 4.0e9 4.4e9} {
    set ghz [format %.1f [expr {$frequency / 1e9}]]
    if {$frequency != 3.6e9} {
        foreach temp {125 -40} {
            lappend runs [list chosen_ss_${ghz}_$temp ss 1.08 $temp $frequency {}]
        }
    }
    lappend runs [list chosen_tt_$ghz tt 1.2 25 $frequency {}]
}

# SIMULATION
set started [clock milliseconds]
set folders {}
foreach run $runs {
    lassign $run name process vdd temp frequency widths
    set text [divider::subcircuit $cdl $cell $widths]
    set swept($name) [sizes $text]
    set includes [list ".lib cornerMOSlv.lib mos_$process" $text]
    divider::prepare [file join $sweep $name] [divider::deck $includes $cell $vdd $frequency $edge $load $temp]
    lappend folders [file join $sweep $name]
}
divider::run $folders

# TABLE
set header {process VDD temp GHz MP1/MP2 MP3 MP4 MN4/MN5 edges {worst high} {worst low} pass note}
set rows {}
set errors 0
set chosen_fails 0
foreach run $runs folder $folders {
    lassign $run name process vdd temp frequency widths
    set row [list $process $vdd $temp [format %.1f [expr {$frequency / 1e9}]] {*}$swept($name)]

    if {[catch {divider::check $folder; divider::judge $folder $vdd $frequency} result]} {
        puts stderr $result
        incr errors
        lappend row - - - error
    } else {
        lappend row [dict get $result edges]
        foreach key {worst_high worst_low} {
            set level [dict get $result $key]
            if {$level eq ""} {
                lappend row -
            } else {
                lappend row [format %.3f $level]
            }
        }
        lappend row [expr {[dict get $result pass] ? "yes" : "no"}]
    }

    if {[string match chosen_* $name] || $swept($name) eq $chosen} {
        lappend row chosen
        if {$process eq "ss" && $frequency == 3.6e9 && [lindex $row end-1] ne "yes"} {
            incr chosen_fails
        }
    } else {
        lappend row ""
    }
    lappend rows $row
}

set format "%-7s %-4s %4s %4s %7s %5s %5s %7s %5s %10s %9s %5s %s"
foreach row [linsert $rows 0 $header] {
    puts [format $format {*}$row]
}
puts [format "%d runs in %.1f s" [llength $runs] [expr {([clock milliseconds] - $started) / 1000.0}]]

set lines [list "# $cell sizing sweep" ""]
lappend lines "Schematic level, 40 ps CLK edges (20 to 80 %), 10 fF on Q,\
    judged by the pass rule over 16 cycles after 4 settling cycles. Widths are in um\
    and levels are fractions of VDD. MN1 is 0.42, MN2 and MN3 are 0.90 and the output\
    inverter is 0.64/0.42 throughout. Rows marked chosen use the widths of cdl/$cell.cdl." ""
lappend lines "| [join $header { | }] |"
lappend lines "|[string repeat ---| [llength $header]]"
foreach row $rows {
    lappend lines "| [join $row { | }] |"
}
set channel [open [file join $sweep table.md] w]
puts $channel [join $lines \n]
close $channel

if {$errors} {
    puts stderr "$errors runs failed to simulate"
    exit 1
}
if {$chosen_fails} {
    puts stderr "the chosen point fails at 3.6 GHz at ss"
    exit 1
}
