package require tcltest
namespace import ::tcltest::*

# HELPERS
namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases verilog]
    variable folder [exec mktemp -d /tmp/verilog.XXXXXX]
    variable count 0
}

proc model::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc model::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The Liberty case with each pattern replaced, an error if one is absent
proc model::liberty {{edits {}}} {
    variable cases
    variable folder
    variable count
    set text [read_text [file join $cases sn13_dividers_case.lib]]
    foreach {pattern replacement} $edits {
        if {![regsub -all -line -- $pattern $text $replacement text]} {
            error "pattern $pattern not found in the Liberty case"
        }
    }
    set path [file join $folder case[incr count].lib]
    write_text $path $text
    return $path
}

# Exit code, error line and model text of one run of the writer
proc model::write {liberty {cell sn_tspcdiv2_x1} {stale 0}} {
    variable root
    variable folder
    set output [file join $folder out sn_tspcdiv2_x1.v]
    file delete -force [file dirname $output]
    if {$stale} {
        file mkdir [file dirname $output]
        write_text $output "stale model\n"
    }
    set errors [file join $folder stderr.txt]
    set code 0
    if {[catch {
        exec tclsh [file join $root scripts verilog.tcl] $liberty $cell $output 2> $errors
    } message options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set code $status
    }
    set first [lindex [split [string trim [read_text $errors]] \n] 0]
    set text ""
    if {[file exists $output]} {
        set text [read_text $output]
    }
    set left [glob -nocomplain -tails -directory [file dirname $output] *]
    return [list $code $first $text $left]
}

# Rise and fall delays of the specify line
proc model::delays {text} {
    if {![regexp -line {^\s*\(posedge CLK => \(Q \+: 1'b0\)\) = \(([^,]+), ([^)]+)\);$} \
            $text - rise fall]} {
        error "no CLK to Q path in the model"
    }
    return [list $rise $fall]
}

# Bilinear interpolation by hand, weights across slew and up load
proc model::bilinear {v00 v01 v10 v11 across up} {
    expr {(1 - $across) * ((1 - $up) * $v00 + $up * $v01)
        + $across * ((1 - $up) * $v10 + $up * $v11)}
}

# Every number in the tables and indices of the text scaled by factor
proc model::scale_tables {text factor} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(index_1 \(|index_2 \(|")} $line]} {
            set scaled {}
            foreach token [regexp -all -inline {[^",\s()\\;]+|[",\s()\\;]+} $line] {
                if {[string is double -strict $token]} {
                    set token [format %.6g [expr {$token * $factor}]]
                }
                append scaled $token
            }
            set line $scaled
        }
        lappend lines $line
    }
    join $lines \n
}

# Case with the template's variables exchanged and every table transposed
proc model::transposed {text} {
    set text [string map {
        "variable_1 : input_net_transition" "variable_1 : total_output_net_capacitance"
        "variable_2 : total_output_net_capacitance" "variable_2 : input_net_transition"
    } $text]
    set slews {index_1 ("0.01, 0.02, 0.035, 0.06, 0.1, 0.15");}
    set loads {index_2 ("0.001, 0.005, 0.012, 0.025, 0.04, 0.06");}
    set text [string map [list $slews @SLEWS@ $loads @LOADS@] $text]
    set text [string map [list @SLEWS@ [string map {index_1 index_2} $slews] \
        @LOADS@ [string map {index_2 index_1} $loads]] $text]

    set result ""
    set start 0
    while {[regexp -start $start -indices {values \( \\\n((?:\s*"[^"]*",? \\\n)+)\s*\);} \
            $text whole rows]} {
        set matrix {}
        foreach {- row} [regexp -all -inline {"([^"]*)"} [string range $text {*}$rows]] {
            lappend matrix [split [string map {" " ""} $row] ,]
        }
        set lines {}
        for {set column 0} {$column < [llength [lindex $matrix 0]]} {incr column} {
            set values {}
            foreach row $matrix {
                lappend values [lindex $row $column]
            }
            lappend lines "            \"[join $values {, }]\""
        }
        append result [string range $text $start [expr {[lindex $whole 0] - 1}]]
        append result "values ( \\\n[join $lines ", \\\n"] \\\n          );"
        set start [expr {[lindex $whole 1] + 1}]
    }
    append result [string range $text $start end]
}

proc model::tool {name} {
    if {[auto_execok $name] eq ""} {
        error "$name is not installed"
    }
}

# Rising CLK edges and changes of Q printed by the test bench
proc model::simulate {text} {
    variable cases
    variable folder
    tool iverilog
    tool vvp
    set model [file join $folder simulated.v]
    set binary [file join $folder simulated.vvp]
    write_text $model $text
    exec iverilog -gspecify -o $binary [file join $cases sn_tspcdiv2_x1_tb.v] $model 2>@1
    set output [exec vvp -n $binary]
    if {[lsearch -exact [split $output \n] end] < 0} {
        error "the test bench did not reach its end:\n$output"
    }
    set clocks {}
    set changes {}
    foreach line [split $output \n] {
        if {[regexp {^clk (\d+)$} $line - time]} {
            lappend clocks $time
        } elseif {[regexp {^q (\d+) ([01x])$} $line - time value]} {
            lappend changes $time $value
        }
    }
    return [list $clocks $changes]
}

# Corners around CLK slew 0.04 ns (0.035 to 0.06) and Q load 0.01 pF
# (0.005 to 0.012) in the case's tables
set model::across [expr {(0.04 - 0.035) / (0.06 - 0.035)}]
set model::up [expr {(0.01 - 0.005) / (0.012 - 0.005)}]
set model::rise [model::bilinear 0.0553 0.0683 0.0629 0.0760 $model::across $model::up]
set model::fall [model::bilinear 0.0454 0.0549 0.0522 0.0619 $model::across $model::up]
set model::expected [list [format %.3f $model::rise] [format %.3f $model::fall]]

# DELAYS
test verilog-1.1 {delays interpolated by hand} -body {
    lassign [model::write [model::liberty]] code first text
    list $code $first [model::delays $text]
} -result [list 0 {} $model::expected]

test verilog-1.2 {the point lies between grid points on both axes} -body {
    list [expr {$model::across > 0.1 && $model::across < 0.9}] \
        [expr {$model::up > 0.1 && $model::up < 0.9}]
} -result {1 1}

test verilog-1.3 {other readings of the case would print another rise delay} -body {
    # Slew and load exchanged read row 0 (0.01) at column 4 (0.04)
    set readings [dict create \
        {axes exchanged} 0.1122 \
        {cell_fall in place of cell_rise} $model::fall \
        {nearest grid point} 0.0683 \
        {load only, at slew 0.035} [model::bilinear 0.0553 0.0683 0.0553 0.0683 0 $model::up] \
        {slew only, at load 0.005} [model::bilinear 0.0553 0.0553 0.0629 0.0629 $model::across 0]]
    set same {}
    dict for {name value} $readings {
        if {[format %.3f $value] eq [lindex $model::expected 0]} {
            lappend same $name
        }
    }
    set same
} -result {}

test verilog-1.4 {ps and fF units give the same delays in ns} -body {
    set path [model::liberty {
        {^  time_unit : "1ns";$} {  time_unit : "1ps";}
        {^  capacitive_load_unit \(1,pf\);$} {  capacitive_load_unit (1,ff);}
    }]
    model::write_text $path [model::scale_tables [model::read_text $path] 1000]
    lassign [model::write $path] code first text
    list $code $first [model::delays $text]
} -result [list 0 {} $model::expected]

test verilog-1.5 {template with load as variable_1 gives the same delays} -body {
    set path [model::liberty]
    model::write_text $path [model::transposed [model::read_text $path]]
    lassign [model::write $path] code first text
    list $code $first [model::delays $text]
} -result [list 0 {} $model::expected]

test verilog-1.6 {slew at the first index point, load at the last} -body {
    set path [model::liberty {
        {^(\s*index_1 \()"0.01, 0.02, 0.035,} {\1"0.04, 0.045, 0.05,}
        {^(\s*index_2 \()"0.001, 0.005, 0.012, 0.025, 0.04, 0.06"} {\1"0.001, 0.002, 0.004, 0.006, 0.008, 0.01"}
    }]
    lassign [model::write $path] code first text
    list $code $first [model::delays $text]
} -result {0 {} {0.148 0.113}}

test verilog-1.7 {the x2 is read at its own 20 fF} -body {
    set path [model::liberty {{^  cell \(sn_tspcdiv2_x1\)} {  cell (sn_tspcdiv2_x2)}}]
    lassign [model::write $path sn_tspcdiv2_x2] code first text
    list $code $first [model::delays $text] \
        [regexp -line {^  // cell_rise and cell_fall at CLK slew 0.040 ns, Q load 0.020 pF$} $text]
} -result [list 0 {} [list \
    [format %.3f [model::bilinear 0.0683 0.0921 0.0760 0.1000 0.2 [expr {0.008 / 0.013}]]] \
    [format %.3f [model::bilinear 0.0549 0.0726 0.0619 0.0798 0.2 [expr {0.008 / 0.013}]]]] 1]

# MODEL TEXT
test verilog-2.1 {one-sentence header naming the writer and the Liberty} -body {
    lassign [model::write [model::liberty]] code first text
    lindex [split $text \n] 0
} -match glob -result {// *, written by scripts/verilog.tcl from case*.lib.}

test verilog-2.2 {time unit, start state, toggle and the stated point} -body {
    lassign [model::write [model::liberty]] code first text
    set found {}
    foreach pattern {
        {^`timescale 1ns/1ps$}
        {^  initial Q = 1'b0;$}
        {^    Q <= ~Q;$}
        {^  // cell_rise and cell_fall at CLK slew 0.040 ns, Q load 0.010 pF$}
    } {
        lappend found [regexp -line -- $pattern $text]
    }
    set found
} -result {1 1 1 1}

test verilog-2.3 {Yosys reads the model} -body {
    model::tool yosys
    lassign [model::write [model::liberty]] code first text
    set path [file join $model::folder yosys.v]
    model::write_text $path $text
    exec yosys -q -p "read_verilog $path; hierarchy -check -top sn_tspcdiv2_x1" 2>@1
} -result {}

# SIMULATION
test verilog-3.1 {Icarus toggles Q at the written delays after each rising CLK} -body {
    lassign [model::write [model::liberty]] code first text
    lassign [model::simulate $text] clocks changes
    lassign [model::delays $text] rise fall
    set rise [expr {round($rise * 1000)}]
    set fall [expr {round($fall * 1000)}]

    # Q leaves x for 0 at the start, before the first edge
    set changes [lrange $changes 2 end]
    set late {}
    set seen {}
    foreach clock $clocks {time value} $changes {
        set delay [expr {$time - $clock}]
        lappend seen $value
        if {$delay != ($value ? $rise : $fall)} {
            lappend late "Q=$value $delay ps after the edge at $clock ps"
        }
    }
    list [llength $clocks] $seen $late
} -result {6 {1 0 1 0 1 0} {}}

test verilog-3.2 {the simulation sees a changed delay} -body {
    lassign [model::write [model::liberty]] code first text
    set text [string map {"= (0.066, 0.054);" "= (0.067, 0.054);"} $text]
    lassign [model::simulate $text] clocks changes
    expr {[lindex $changes 2] - [lindex $clocks 0]}
} -result 67

test verilog-3.3 {the committed model toggles Q at its own specify delays} -body {
    set channel [open [file join $model::root verilog sn_tspcdiv2_x1.v] r]
    set text [read $channel]
    close $channel
    lassign [model::simulate $text] clocks changes
    lassign [model::delays $text] rise fall
    set rise [expr {round($rise * 1000)}]
    set fall [expr {round($fall * 1000)}]

    set late {}
    foreach clock $clocks {time value} [lrange $changes 2 end] {
        if {$time - $clock != ($value ? $rise : $fall)} {
            lappend late "Q=$value [expr {$time - $clock}] ps after the edge at $clock ps"
        }
    }
    list [llength $clocks] [expr {$rise > 0 && $fall > 0}] $late
} -result {6 1 {}}

# BAD LIBERTY
test verilog-4.1 {missing Liberty} -body {
    lrange [model::write [file join $model::folder missing.lib]] 0 2
} -match glob -result {1 {error: Liberty /tmp/verilog.*/missing.lib is missing} {}}

test verilog-4.2 {Liberty without the cell} -body {
    lrange [model::write [model::liberty {{^  cell \(sn_tspcdiv2_x1\)} {  cell (sn_tspcdiv2_x2)}}]] 0 2
} -match glob -result {1 {error: Liberty *: there is no cell sn_tspcdiv2_x1} {}}

test verilog-4.3 {arc from another pin} -body {
    lrange [model::write [model::liberty {{related_pin : "CLK";} {related_pin : "D";}}]] 0 2
} -match glob -result {1 {error: Liberty *: cell sn_tspcdiv2_x1 has no rising_edge arc from CLK to Q} {}}

test verilog-4.4 {arc on the falling edge} -body {
    lrange [model::write [model::liberty {{timing_type : rising_edge;} {timing_type : falling_edge;}}]] 0 2
} -match glob -result {1 {error: Liberty *: cell sn_tspcdiv2_x1 has no rising_edge arc from CLK to Q} {}}

test verilog-4.5 {two arcs from CLK to Q} -body {
    set path [model::liberty]
    set text [model::read_text $path]
    regexp {\n      timing \(\) \{.*?\n      \}\n} $text arc
    model::write_text $path [string map [list $arc $arc$arc] $text]
    lrange [model::write $path] 0 2
} -match glob -result {1 {error: Liberty *: cell sn_tspcdiv2_x1 has 2 rising_edge arcs from CLK to Q} {}}

test verilog-4.6 {no cell_rise} -body {
    lrange [model::write [model::liberty {{cell_rise \(} {ocv_sigma_cell_rise (}}]] 0 2
} -match glob -result {1 {error: Liberty *: the CLK to Q arc has no cell_rise table} {}}

test verilog-4.7 {no cell_fall} -body {
    lrange [model::write [model::liberty {{cell_fall \(} {ocv_sigma_cell_fall (}}]] 0 2
} -match glob -result {1 {error: Liberty *: the CLK to Q arc has no cell_fall table} {}}

test verilog-4.8 {Q is not a toggle} -body {
    lrange [model::write [model::liberty {{next_state : "IQN";} {next_state : "D";}}]] 0 2
} -match glob -result {1 {error: Liberty *: ff (IQ, IQN) of cell sn_tspcdiv2_x1 is clocked_on "CLK" with next_state "D", not a toggle on CLK} {}}

test verilog-4.9 {Q is the inverted state} -body {
    lrange [model::write [model::liberty {{function : "IQ";} {function : "IQN";}}]] 0 2
} -match glob -result {1 {error: Liberty *: pin Q of cell sn_tspcdiv2_x1 has function "IQN", not IQ} {}}

test verilog-4.10 {no time unit} -body {
    lrange [model::write [model::liberty {{^  time_unit : "1ns";\n} {}}]] 0 2
} -match glob -result {1 {error: Liberty *: the library has no time_unit} {}}

test verilog-4.11 {time unit in seconds} -body {
    lrange [model::write [model::liberty {{time_unit : "1ns";} {time_unit : "1s";}}]] 0 2
} -match glob -result {1 {error: Liberty *: time_unit "1s" is not 1, 10 or 100 of ps, ns or us} {}}

test verilog-4.12 {no capacitance unit} -body {
    lrange [model::write [model::liberty {{^  capacitive_load_unit \(1,pf\);\n} {}}]] 0 2
} -match glob -result {1 {error: Liberty *: the library has no capacitive_load_unit} {}}

test verilog-4.13 {wrong count of arguments} -body {
    set errors [file join $model::folder stderr.txt]
    list [catch {exec tclsh [file join $model::root scripts verilog.tcl] [model::liberty] 2> $errors}] \
        [string trim [model::read_text $errors]]
} -result {1 {error: usage: tclsh scripts/verilog.tcl LIBERTY CELL OUT}}

test verilog-4.14 {no ff group} -body {
    lrange [model::write [model::liberty {{^    ff \(IQ, IQN\) \{\n.*\n.*\n    \}\n} {}}]] 0 2
} -match glob -result {1 {error: Liberty *: cell sn_tspcdiv2_x1 has 0 ff groups, not one} {}}

test verilog-4.15 {capacitance in nF} -body {
    lrange [model::write [model::liberty {{capacitive_load_unit \(1,pf\);} {capacitive_load_unit (1,nf);}}]] 0 2
} -match glob -result {1 {error: Liberty *: capacitive_load_unit (1,nf) is not a count of ff or pf} {}}

# GARBLED TABLES
test verilog-5.1 {row one entry short} -body {
    lrange [model::write [model::liberty {{"0.0478, 0.0553, 0.0683, 0.0921, 0.1194, 0.1557"} {"0.0478, 0.0553, 0.0683, 0.0921, 0.1194"}}]] 0 2
} -match glob -result {1 {error: Liberty *: values of cell_rise of the CLK to Q arc has a row of 5 entries for 6 in index_2} {}}

test verilog-5.2 {one row short} -body {
    lrange [model::write [model::liberty {{^\s*"0.0667, 0.0744, 0.0877, 0.1120, 0.1398, 0.1766", \\\n} {}}]] 0 2
} -match glob -result {1 {error: Liberty *: values of cell_rise of the CLK to Q arc has 5 rows for 6 in index_1} {}}

test verilog-5.3 {entry that is not a number} -body {
    lrange [model::write [model::liberty {{"0.0399, 0.0454,} {"0.0399, 0.04S4,}}]] 0 2
} -match glob -result {1 {error: Liberty *: values of cell_fall of the CLK to Q arc has an entry "0.04S4" that is not a number} {}}

test verilog-5.4 {index that does not rise} -body {
    set path [model::liberty]
    set text [model::read_text $path]
    set at [string first "cell_fall (delay_6x6)" $text]
    set text [string replace $text $at [expr {$at + 120}] [string map {"0.035, 0.06" "0.06, 0.035"} \
        [string range $text $at [expr {$at + 120}]]]]
    model::write_text $path $text
    lrange [model::write $path] 0 2
} -match glob -result {1 {error: Liberty *: index_1 of cell_fall of the CLK to Q arc does not rise: 0.06 then 0.035} {}}

test verilog-5.5 {table with no template} -body {
    lrange [model::write [model::liberty {{cell_rise \(delay_6x6\)} {cell_rise (delay_7x7)}}]] 0 2
} -match glob -result {1 {error: Liberty *: cell_rise of the CLK to Q arc names a template delay_7x7 that the library lacks} {}}

test verilog-5.6 {template over other variables} -body {
    lrange [model::write [model::liberty {{variable_2 : total_output_net_capacitance;} {variable_2 : related_pin_transition;}}]] 0 2
} -match glob -result {1 {error: Liberty *: template delay_6x6 has variables input_net_transition and related_pin_transition, *} {}}

test verilog-5.7 {no values} -body {
    lrange [model::write [model::liberty {{^          values \( \\\n(\s*"[^"]*",? \\\n)+\s*\);\n} {}}]] 0 2
} -match glob -result {1 {error: Liberty *: cell_rise of the CLK to Q arc has 0 values lists} {}}

test verilog-5.8 {file cut short} -body {
    set path [model::liberty]
    set text [model::read_text $path]
    model::write_text $path [string range $text 0 [expr {[string length $text] / 2}]]
    lindex [model::write $path] 0
} -result 1

test verilog-5.9 {closing brace missing} -body {
    lrange [model::write [model::liberty {{^\}\n?\Z} {}}]] 0 2
} -match glob -result {1 {error: Liberty *: the file ends inside a group, a closing brace is missing} {}}

test verilog-5.10 {string never closed} -body {
    lrange [model::write [model::liberty {{function : "IQ";} {function : "IQ;}}]] 0 2
} -match glob -result {1 {error: Liberty *: line * string is never closed} {}}

test verilog-5.11 {statement with no colon or parenthesis} -body {
    lrange [model::write [model::liberty {{area : 25.4016;} {area 25.4016;}}]] 0 2
} -match glob -result {1 {error: Liberty *: line 32: expected a colon or an opening parenthesis after area, found 25.4016} {}}

test verilog-5.12 {comment never closed} -body {
    lrange [model::write [model::liberty {{^  delay_model : table_lookup;$} {  /* delay_model : table_lookup;}}]] 0 2
} -match glob -result {1 {error: Liberty *: line 2: comment is never closed} {}}

test verilog-5.13 {negative delays around the point} -body {
    lrange [model::write [model::liberty {
        {"0.0478, 0.0553, 0.0683,} {"0.0478, -0.0553, -0.0683,}
        {"0.0553, 0.0629, 0.0760,} {"0.0553, -0.0629, -0.0760,}
    }]] 0 2
} -match glob -result {1 {error: Liberty *: cell_rise gives -0.0661* ns, which is no delay} {}}

test verilog-5.14 {scalar table with no axes} -body {
    lrange [model::write [model::liberty {{cell_fall \(delay_6x6\)} {cell_fall (scalar)}}]] 0 2
} -match glob -result {1 {error: Liberty *: cell_fall of the CLK to Q arc has no template, so its axes are unknown} {}}

test verilog-5.15 {index of one point} -body {
    lrange [model::write [model::liberty {{^(\s*index_2 \()"0.001, 0.005, 0.012, 0.025, 0.04, 0.06"} {\1"0.01"}}]] 0 2
} -match glob -result {1 {error: Liberty *: index_2 of cell_rise of the CLK to Q arc has fewer than two points} {}}

# POINT OUTSIDE THE TABLES
test verilog-6.1 {slew index starting just past the point} -body {
    lrange [model::write [model::liberty {{^(\s*index_1 \()"0.01, 0.02, 0.035,} {\1"0.0401, 0.045, 0.05,}}]] 0 2
} -match glob -result {1 {error: Liberty *: CLK slew in cell_rise of 0.04 ns lies outside its index, 0.0401 to 0.15 ns} {}}

test verilog-6.2 {slew index ending just short of the point} -body {
    lrange [model::write [model::liberty {{^(\s*index_1 \()"0.01, 0.02, 0.035, 0.06, 0.1, 0.15"} {\1"0.01, 0.015, 0.02, 0.025, 0.03, 0.0399"}}]] 0 2
} -match glob -result {1 {error: Liberty *: CLK slew in cell_rise of 0.04 ns lies outside its index, 0.01 to 0.0399 ns} {}}

test verilog-6.3 {load index starting just past the point} -body {
    lrange [model::write [model::liberty {{^(\s*index_2 \()"0.001, 0.005, 0.012,} {\1"0.0101, 0.011, 0.012,}}]] 0 2
} -match glob -result {1 {error: Liberty *: Q load in cell_rise of 0.01 pF lies outside its index, 0.0101 to 0.06 pF} {}}

test verilog-6.4 {load index ending just short of the point} -body {
    lrange [model::write [model::liberty {{^(\s*index_2 \()"0.001, 0.005, 0.012, 0.025, 0.04, 0.06"} {\1"0.001, 0.002, 0.004, 0.006, 0.008, 0.0099"}}]] 0 2
} -match glob -result {1 {error: Liberty *: Q load in cell_rise of 0.01 pF lies outside its index, 0.001 to 0.0099 pF} {}}

test verilog-6.5 {only cell_fall is short of the point} -body {
    set path [model::liberty]
    set text [model::read_text $path]
    set at [string first "cell_fall (delay_6x6)" $text]
    set text [string replace $text $at [expr {$at + 200}] [string map {"0.001, 0.005, 0.012," "0.0101, 0.011, 0.012,"} \
        [string range $text $at [expr {$at + 200}]]]]
    model::write_text $path $text
    lrange [model::write $path] 0 2
} -match glob -result {1 {error: Liberty *: Q load in cell_fall of 0.01 pF lies outside its index, 0.0101 to 0.06 pF} {}}

# OUTPUT ON FAILURE
test verilog-7.1 {a failed run removes a stale model and leaves nothing} -body {
    set result [model::write [model::liberty {{^  cell \(sn_tspcdiv2_x1\)} {  cell (sn_tspcdiv2_x2)}}] sn_tspcdiv2_x1 1]
    list [lindex $result 0] [lindex $result 3]
} -result {1 {}}

test verilog-7.2 {a good run replaces a stale model} -body {
    set result [model::write [model::liberty] sn_tspcdiv2_x1 1]
    list [lindex $result 0] [lindex $result 3] [model::delays [lindex $result 2]]
} -result [list 0 sn_tspcdiv2_x1.v $model::expected]

# PRESCALER
proc model::presc {{edits {}}} {
    variable cases
    variable folder
    variable count
    set text [read_text [file join $cases sn13_presc_case.lib]]
    foreach {pattern replacement} $edits {
        if {![regsub -all -line -- $pattern $text $replacement text]} {
            error "pattern $pattern not found in the prescaler case"
        }
    }
    set path [file join $folder presc[incr count].lib]
    write_text $path $text
    return $path
}

# Exit code, error line and model text of one run on the prescaler
proc model::write_presc {liberty} {
    variable root
    variable folder
    set output [file join $folder out sn_presc23_x1.v]
    file delete -force [file dirname $output]
    set code [catch {exec tclsh [file join $root scripts verilog.tcl] $liberty sn_presc23_x1 $output} message]
    set text ""
    if {[file exists $output]} {
        set text [read_text $output]
    }
    list $code [lindex [split $message \n] 0] $text
}

proc model::constraints {text} {
    if {![regexp -line {^\s*\$setuphold\(posedge CLK, MC, ([^,]+), ([^,]+), notifier\);$} $text - setup hold]} {
        error "no setup and hold of MC in the model"
    }
    list $setup $hold
}

# Setup of the case at CLK and MC slew 0.04 ns, between 0.01 and 0.15 on both axes
set model::share [expr {(0.04 - 0.01) / (0.15 - 0.01)}]
set model::setup_rise [model::bilinear 0.05 0.09 0.04 0.08 $model::share $model::share]
set model::setup_fall [model::bilinear 0.06 0.13 0.03 0.07 $model::share $model::share]
set model::hold_rise [model::bilinear -0.02 -0.04 0.01 -0.01 $model::share $model::share]
set model::hold_fall [model::bilinear -0.03 -0.05 0.02 -0.02 $model::share $model::share]

test verilog-10.1 {setup and hold interpolated by hand, the larger of rise and fall} -body {
    lassign [model::write_presc [model::presc]] code first text
    list $code [model::constraints $text] [model::delays $text]
} -result [list 0 [list [format %.3f [expr {max($model::setup_rise, $model::setup_fall)}]] \
    [format %.3f [expr {max($model::hold_rise, $model::hold_fall)}]]] $model::expected]

test verilog-10.2 {the larger of rise and fall, the other way round} -body {
    # The setup's fall table is larger in the case, its rise table here.
    set path [model::presc {{"0.0500, 0.0900"} {"0.0800, 0.1500"}}]
    lassign [model::write_presc $path] code first text
    list [expr {$model::setup_fall > $model::setup_rise}] [model::constraints $text]
} -result [list 1 [list [format %.3f [model::bilinear 0.08 0.15 0.04 0.08 $model::share $model::share]] \
    [format %.3f $model::hold_rise]]]

test verilog-10.3 {flip-flop 1 on the other state, which OpenSTA warns about} -body {
    lrange [model::write_presc [model::presc {{next_state : "!\(IQ1 \| \(Q & MC\)\)";} {next_state : "!(IQ1 | (IQ2 \& MC))";}}]] 0 1
} -result {1 {error: Liberty *presc*.lib: no ff of cell sn_presc23_x1 has next_state !(IQ1 | (Q & MC)) in its own state}} -match glob

test verilog-10.4 {flip-flop 2 on the inverse of flip-flop 1} -body {
    lrange [model::write_presc [model::presc {{next_state : "IQ1";} {next_state : "IQN1";}}]] 0 1
} -result {1 {error: Liberty *presc*.lib: ff (IQ2) of cell sn_presc23_x1 has next_state "IQN1", not IQ1}} -match glob

test verilog-10.5 {Q on flip-flop 1} -body {
    lrange [model::write_presc [model::presc {{function : "IQ2";} {function : "IQ1";}}]] 0 1
} -result {1 {error: Liberty *presc*.lib: pin Q of cell sn_presc23_x1 has function "IQ1", not IQ2}} -match glob

test verilog-10.6 {no hold arc} -body {
    lrange [model::write_presc [model::presc {{timing_type : hold_rising;} {timing_type : removal_rising;}}]] 0 1
} -result {1 {error: Liberty *presc*.lib: pin MC of cell sn_presc23_x1 has 0 hold_rising arcs from CLK, not one}} -match glob

test verilog-10.7 {constraint template on other variables} -body {
    lrange [model::write_presc [model::presc {{variable_2 : constrained_pin_transition;} {variable_2 : total_output_net_capacitance;}}]] 0 1
} -result {1 {error: Liberty *presc*.lib: template constraint_2x2 has variables related_pin_transition and total_output_net_capacitance, not related_pin_transition and constrained_pin_transition}} -match glob

test verilog-10.8 {MC slew outside the constraint index} -body {
    lrange [model::write_presc [model::presc {{index_2 \("0.01, 0.15"\);} {index_2 ("0.05, 0.15");}}]] 0 1
} -result {1 {error: Liberty *presc*.lib: MC slew in rise_constraint of 0.04 ns lies outside its index, 0.05 to 0.15 ns}} -match glob

test verilog-10.9 {the model divides by 3 with MC high and by 2 with MC low} -body {
    lassign [model::write_presc [model::presc]] code first text
    model::tool iverilog
    set model [file join $model::folder presc_simulated.v]
    set binary [file join $model::folder presc_simulated.vvp]
    model::write_text $model $text
    exec iverilog -gspecify -o $binary [file join $model::cases sn_presc23_x1_tb.v] $model 2>@1
    set rises {}
    foreach line [split [exec vvp -n $binary] \n] {
        if {[regexp {^q (\d+) 1$} $line - time]} {
            lappend rises [expr {$time / 2000}]
        }
    }
    set periods {}
    foreach a [lrange $rises 0 end-1] b [lrange $rises 1 end] {
        lappend periods [expr {$b - $a}]
    }
    set periods
} -result {3 3 3 3 2 2 2 2 2}

file delete -force $model::folder
# KIT DIVIDER
test verilog-9.1 {kit flip-flop's CLK to Q rise at 40 ps and 10 fF} -body {
    # From the kit's table by hand: slew share (0.04 - 0.0186) / 0.078 and
    # load share 0.009 / 0.0224 between its first two points.
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    set slew [expr {(0.04 - 0.0186) / (0.0966 - 0.0186)}]
    set load [expr {(0.01 - 0.001) / (0.0234 - 0.001)}]
    set low [expr {0.189861 + $load * (0.248624 - 0.189861)}]
    set high [expr {0.227802 + $load * (0.286641 - 0.227802)}]
    set hand [expr {$low + $slew * ($high - $low)}]
    set table [exec tclsh [file join $model::root scripts clock_to_q.tcl]]
    regexp -line {^\| tt \| [^|]+\| [^|]+\| [^|]+\| [^|]+\| ([0-9.]+) ps} $table -> rise
    format "%.1f %.1f" $rise [expr {$hand * 1e3}]
} -result {223.9 223.9}

test verilog-9.2 {kit flip-flop is no divide-by-2} -body {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    set child [interp create]
    $child eval [list source [file join $model::root scripts verilog.tcl]]
    set code [catch {$child eval [list verilog::read_cell $path sg13g2_dfrbp_1]} message]
    interp delete $child
    list $code [string match "*sg13g2_dfrbp_1*" $message]
} -result {1 1}

cleanupTests
