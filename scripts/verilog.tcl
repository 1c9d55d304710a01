namespace eval liberty_reader {}
namespace eval verilog {
    # Delays are read at the specification's CLK edge and Q load.
    variable slew_ns 0.04
    variable load_pf 0.01
    variable cell_load_pf {sn_tspcdiv2_x2 0.02}
}

# Q load of a cell's delays, in pF
proc verilog::load {cell} {
    variable load_pf
    variable cell_load_pf
    if {[dict exists $cell_load_pf $cell]} {
        return [dict get $cell_load_pf $cell]
    }
    return $load_pf
}

proc verilog::fail {message} {
    return -code error -errorcode {VERILOG FAIL} $message
}

# TOKENS
# Each token is a kind (word, string, or the punctuation itself) and a line.
proc liberty_reader::tokens {text} {
    set text [string map [list \\\r\n " " \\\n " "] $text]
    set tokens {}
    set line 1
    set index 0
    set length [string length $text]
    while {$index < $length} {
        set char [string index $text $index]
        if {$char eq "\n"} {
            incr line
            incr index
        } elseif {[string is space $char]} {
            incr index
        } elseif {[string range $text $index [expr {$index + 1}]] eq "/*"} {
            set end [string first */ $text [expr {$index + 2}]]
            if {$end < 0} {
                verilog::fail "line $line: comment is never closed"
            }
            incr line [regexp -all \n [string range $text $index $end]]
            set index [expr {$end + 2}]
        } elseif {$char eq "\""} {
            set end [string first \" $text [expr {$index + 1}]]
            if {$end < 0} {
                verilog::fail "line $line: string is never closed"
            }
            set value [string range $text [expr {$index + 1}] [expr {$end - 1}]]
            lappend tokens [list string $value $line]
            incr line [regexp -all \n $value]
            set index [expr {$end + 1}]
        } elseif {$char in {( ) \{ \} : ; ,}} {
            lappend tokens [list $char $char $line]
            incr index
        } elseif {[regexp -start $index {\A[^\s()\{\}:;,"]+} $text word]} {
            lappend tokens [list word $word $line]
            incr index [string length $word]
        } else {
            verilog::fail "line $line: unexpected character $char"
        }
    }
    return $tokens
}

# PARSER
# A node is a dict of type (group, simple or complex), name, args, value,
# children and line.
proc liberty_reader::parse {text} {
    variable tokens [tokens $text]
    variable position 0
    set nodes [statements 0]
    if {[llength $nodes] != 1 || [dict get [lindex $nodes 0] name] ne "library"
            || [dict get [lindex $nodes 0] type] ne "group"} {
        verilog::fail "the file is not a single library group"
    }
    return [lindex $nodes 0]
}

proc liberty_reader::peek {} {
    variable tokens
    variable position
    return [lindex $tokens $position]
}

proc liberty_reader::next {what} {
    variable tokens
    variable position
    if {$position >= [llength $tokens]} {
        set last [lindex $tokens end 2]
        verilog::fail "line $last: the file ends where $what was expected"
    }
    set token [lindex $tokens $position]
    incr position
    return $token
}

proc liberty_reader::expect {kind what} {
    lassign [next $what] got value line
    if {$got ne $kind} {
        verilog::fail "line $line: expected $what, found $value"
    }
    return $value
}

proc liberty_reader::statements {nested} {
    set nodes {}
    while 1 {
        set token [peek]
        if {$token eq ""} {
            if {$nested} {
                verilog::fail "the file ends inside a group, a closing brace is missing"
            }
            return $nodes
        }
        lassign $token kind value line
        if {$kind eq "\}"} {
            if {!$nested} {
                verilog::fail "line $line: closing brace with no group open"
            }
            next "a closing brace"
            return $nodes
        }
        if {$kind ne "word"} {
            verilog::fail "line $line: expected a name, found $value"
        }
        next "a name"
        lappend nodes [statement $value $line]
    }
}

proc liberty_reader::statement {name line} {
    lassign [next "a colon or an opening parenthesis after $name"] kind value at
    if {$kind eq ":"} {
        lassign [next "the value of $name"] kind value at
        if {$kind ni {word string}} {
            verilog::fail "line $at: $name has no value"
        }
        optional ";"
        return [dict create type simple name $name args {} value $value children {} line $line]
    }
    if {$kind ne "("} {
        verilog::fail "line $at: expected a colon or an opening parenthesis after $name, found $value"
    }

    set args {}
    if {[lindex [peek] 0] eq ")"} {
        next ")"
    } else {
        while 1 {
            lassign [next "an argument of $name"] kind value at
            if {$kind ni {word string}} {
                verilog::fail "line $at: expected an argument of $name, found $value"
            }
            lappend args $value
            lassign [next "a comma or a closing parenthesis"] kind value at
            if {$kind eq ")"} {
                break
            }
            if {$kind ne ","} {
                verilog::fail "line $at: expected a comma or a closing parenthesis in $name, found $value"
            }
        }
    }

    if {[lindex [peek] 0] eq "\{"} {
        next "an opening brace"
        set children [statements 1]
        return [dict create type group name $name args $args value {} children $children line $line]
    }
    optional ";"
    return [dict create type complex name $name args $args value {} children {} line $line]
}

proc liberty_reader::optional {kind} {
    if {[lindex [peek] 0] eq $kind} {
        next $kind
    }
}

# QUERIES
proc liberty_reader::children {node type name} {
    set found {}
    foreach child [dict get $node children] {
        if {[dict get $child type] eq $type && [dict get $child name] eq $name} {
            lappend found $child
        }
    }
    return $found
}

proc liberty_reader::attribute {node name} {
    set found [children $node simple $name]
    if {[llength $found] == 0} {
        return ""
    }
    return [dict get [lindex $found end] value]
}

proc liberty_reader::group {node name argument} {
    foreach child [children $node group $name] {
        if {[dict get $child args] eq [list $argument]} {
            return $child
        }
    }
    return ""
}

# UNITS
# Factors from the library's units to ns and pF
proc liberty_reader::units {library} {
    set text [attribute $library time_unit]
    if {$text eq ""} {
        verilog::fail "the library has no time_unit"
    }
    if {![regexp {^(1|10|100)(ps|ns|us)$} $text - count unit]} {
        verilog::fail "time_unit \"$text\" is not 1, 10 or 100 of ps, ns or us"
    }
    set time [expr {$count * [dict get {ps 0.001 ns 1.0 us 1000.0} $unit]}]

    set found [children $library complex capacitive_load_unit]
    if {[llength $found] == 0} {
        verilog::fail "the library has no capacitive_load_unit"
    }
    lassign [dict get [lindex $found end] args] count unit
    set unit [string tolower $unit]
    if {![string is double -strict $count] || !($count > 0) || $unit ni {ff pf}} {
        verilog::fail "capacitive_load_unit ([join [dict get [lindex $found end] args] ,]) is not a count of ff or pf"
    }
    set capacitance [expr {$count * [dict get {ff 0.001 pf 1.0} $unit]}]
    return [list $time $capacitance]
}

# TABLES
# Plain decimals only, because Tcl would read 010 as octal and 0x10 as hex.
proc liberty_reader::numbers {text what} {
    set numbers {}
    foreach field [split $text ,] {
        set field [string trim $field]
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $field]} {
            verilog::fail "$what has an entry \"$field\" that is not a number"
        }
        lappend numbers [scan $field %g]
    }
    return $numbers
}

proc liberty_reader::index {table template name what} {
    set found [children $table complex $name]
    if {[llength $found] == 0 && $template ne ""} {
        set found [children $template complex $name]
    }
    if {[llength $found] == 0} {
        verilog::fail "$what has no $name"
    }
    set args [dict get [lindex $found end] args]
    if {[llength $args] != 1} {
        verilog::fail "$what has a $name that is not one quoted list"
    }
    set numbers [numbers [lindex $args 0] "$name of $what"]
    if {[llength $numbers] < 2} {
        verilog::fail "$name of $what has fewer than two points"
    }
    foreach low [lrange $numbers 0 end-1] high [lrange $numbers 1 end] {
        if {!($high > $low)} {
            verilog::fail "$name of $what does not rise: $low then $high"
        }
    }
    return $numbers
}

# Slew and load axes with a row per slew, whichever order the template gives.
# A constraint arc names its own and its two variables, rows on the first.
proc liberty_reader::table {library timing name {arc "the CLK to Q arc"}
        {variables {input_net_transition total_output_net_capacitance}}} {
    set what "$name of $arc"
    set found [children $timing group $name]
    if {[llength $found] == 0} {
        verilog::fail "$arc has no $name table"
    }
    if {[llength $found] > 1} {
        verilog::fail "$arc has [llength $found] $name tables"
    }
    set table [lindex $found 0]
    set template_name [lindex [dict get $table args] 0]
    if {$template_name eq "" || $template_name eq "scalar"} {
        verilog::fail "$what has no template, so its axes are unknown"
    }
    set template [group $library lu_table_template $template_name]
    if {$template eq ""} {
        verilog::fail "$what names a template $template_name that the library lacks"
    }

    set first [attribute $template variable_1]
    set second [attribute $template variable_2]
    set axes [list $first $second]
    if {[lsort $axes] ne [lsort $variables]} {
        verilog::fail "template $template_name has variables $first and $second, not [join $variables { and }]"
    }
    set index_1 [index $table $template index_1 $what]
    set index_2 [index $table $template index_2 $what]

    set found [children $table complex values]
    if {[llength $found] != 1} {
        verilog::fail "$what has [llength $found] values lists"
    }
    set rows {}
    foreach row [dict get [lindex $found 0] args] {
        set numbers [numbers $row "values of $what"]
        if {[llength $numbers] != [llength $index_2]} {
            verilog::fail "values of $what has a row of [llength $numbers] entries for [llength $index_2] in index_2"
        }
        lappend rows $numbers
    }
    if {[llength $rows] != [llength $index_1]} {
        verilog::fail "values of $what has [llength $rows] rows for [llength $index_1] in index_1"
    }

    if {$first eq [lindex $variables 0]} {
        return [list $index_1 $index_2 $rows]
    }
    set columns {}
    for {set column 0} {$column < [llength $index_2]} {incr column} {
        set values {}
        foreach row $rows {
            lappend values [lindex $row $column]
        }
        lappend columns $values
    }
    return [list $index_2 $index_1 $columns]
}

# INTERPOLATION
# Segment of an axis that holds value, and the share of the way along it.
# Scale turns the library's unit into the one that the error message gives.
proc liberty_reader::segment {axis value scale what unit} {
    set low [lindex $axis 0]
    set high [lindex $axis end]
    set slack [expr {1e-9 * ($high - $low)}]
    if {$value < $low - $slack || $value > $high + $slack} {
        verilog::fail [format "%s of %g %s lies outside its index, %g to %g %s" \
            $what [expr {$value * $scale}] $unit [expr {$low * $scale}] [expr {$high * $scale}] $unit]
    }
    set last [expr {[llength $axis] - 2}]
    for {set at 0} {$at < $last} {incr at} {
        if {$value <= [lindex $axis $at+1]} {
            break
        }
    }
    set left [lindex $axis $at]
    set right [lindex $axis $at+1]
    set share [expr {min(1.0, max(0.0, ($value - $left) / ($right - $left)))}]
    return [list $at $share]
}

# Bilinear in slew and load, or in the second axis that a constraint names
proc liberty_reader::interpolate {table slew load units name {second {"Q load" pF}}} {
    lassign $table slews loads rows
    lassign $units time capacitance
    lassign $second label unit
    set scale [expr {$unit eq "pF" ? $capacitance : $time}]
    lassign [segment $slews $slew $time "CLK slew in $name" ns] row across
    lassign [segment $loads $load $scale "$label in $name" $unit] column up
    set v00 [lindex $rows $row $column]
    set v01 [lindex $rows $row $column+1]
    set v10 [lindex $rows $row+1 $column]
    set v11 [lindex $rows $row+1 $column+1]
    expr {(1 - $across) * (1 - $up) * $v00 + (1 - $across) * $up * $v01
        + $across * (1 - $up) * $v10 + $across * $up * $v11}
}

# CELL
proc verilog::read_cell {path cell {toggle 1}} {
    if {![file readable $path]} {
        fail "Liberty $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {liberty_reader::parse $text} library]} {
        fail "Liberty $path: $library"
    }

    if {[catch {
        set units [liberty_reader::units $library]
        lassign $units time_ns capacitance_pf
        set node [liberty_reader::group $library cell $cell]
        if {$node eq ""} {
            fail "there is no cell $cell"
        }
        if {$toggle} {
            check_toggle $node
        }

        set arcs {}
        set pin [liberty_reader::group $node pin Q]
        if {$pin ne ""} {
            foreach timing [liberty_reader::children $pin group timing] {
                if {[liberty_reader::attribute $timing related_pin] eq "CLK"
                        && [liberty_reader::attribute $timing timing_type] eq "rising_edge"} {
                    lappend arcs $timing
                }
            }
        }
        if {[llength $arcs] == 0} {
            fail "cell $cell has no rising_edge arc from CLK to Q"
        }
        if {[llength $arcs] > 1} {
            fail "cell $cell has [llength $arcs] rising_edge arcs from CLK to Q"
        }

        variable slew_ns
        set slew [expr {$slew_ns / $time_ns}]
        set load [expr {[load $cell] / $capacitance_pf}]
        set delays {}
        foreach name {cell_rise cell_fall} {
            set table [liberty_reader::table $library [lindex $arcs 0] $name]
            set delay [expr {[liberty_reader::interpolate $table $slew $load $units $name] * $time_ns}]
            if {!($delay > 0)} {
                fail [format "%s gives %g ns, which is no delay" $name $delay]
            }
            lappend delays $delay
        }
    } message]} {
        fail "Liberty $path: $message"
    }
    return $delays
}

# The model below is a divide-by-2, so the Liberty must describe one.
proc verilog::check_toggle {node} {
    set found [liberty_reader::children $node group ff]
    if {[llength $found] != 1} {
        fail "cell [dict get $node args] has [llength $found] ff groups, not one"
    }
    set ff [lindex $found 0]
    lassign [dict get $ff args] state inverse
    set clock [liberty_reader::attribute $ff clocked_on]
    set next [string map {" " ""} [liberty_reader::attribute $ff next_state]]
    if {$clock ne "CLK" || $next ni [list $inverse !$state $state']} {
        fail "ff ([join [dict get $ff args] {, }]) of cell [dict get $node args] is clocked_on \"$clock\" with next_state \"$next\", not a toggle on CLK"
    }
    set pin [liberty_reader::group $node pin Q]
    set function [expr {$pin eq "" ? "" : [string map {" " ""} [liberty_reader::attribute $pin function]]}]
    if {$function ne $state} {
        fail "pin Q of cell [dict get $node args] has function \"$function\", not $state"
    }
}

# PRESCALER
# Number of ff groups of the cell, which tells a divider from a prescaler
proc verilog::states {path cell} {
    if {![file readable $path]} {
        fail "Liberty $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {liberty_reader::parse $text} library]} {
        fail "Liberty $path: $library"
    }
    set node [liberty_reader::group $library cell $cell]
    if {$node eq ""} {
        fail "Liberty $path: there is no cell $cell"
    }
    list $library $node [llength [liberty_reader::children $node group ff]]
}

# CLK to Q delays, and setup and hold of MC against rising CLK, each the
# larger of its rise and fall constraint at the specification's CLK and MC
# edge
proc verilog::read_prescaler {path cell} {
    variable slew_ns
    lassign [states $path $cell] library node
    if {[catch {
        check_prescaler $node
        lassign [liberty_reader::units $library] time_ns
        set slew [expr {$slew_ns / $time_ns}]
        set pin [liberty_reader::group $node pin MC]
        if {$pin eq ""} {
            fail "cell $cell has no pin MC"
        }
        set constraints {}
        foreach type {setup_rising hold_rising} {
            set arcs {}
            foreach timing [liberty_reader::children $pin group timing] {
                if {[liberty_reader::attribute $timing related_pin] eq "CLK"
                        && [liberty_reader::attribute $timing timing_type] eq $type} {
                    lappend arcs $timing
                }
            }
            if {[llength $arcs] != 1} {
                fail "pin MC of cell $cell has [llength $arcs] $type arcs from CLK, not one"
            }
            set values {}
            foreach name {rise_constraint fall_constraint} {
                set table [liberty_reader::table $library [lindex $arcs 0] $name "the $type arc of MC" \
                    {related_pin_transition constrained_pin_transition}]
                lappend values [liberty_reader::interpolate $table $slew $slew \
                    [liberty_reader::units $library] $name {"MC slew" ns}]
            }
            lappend constraints [expr {[tcl::mathfunc::max {*}$values] * $time_ns}]
        }
    } message]} {
        fail "Liberty $path: $message"
    }
    lassign [read_cell $path $cell 0] rise fall
    lassign $constraints setup hold
    dict create rise $rise fall $fall setup $setup hold $hold
}

# Flip-flop 1 takes !(Q1 | (Q & MC)), with Q the output pin so that OpenSTA
# reads it, and flip-flop 2 takes Q1 and drives Q.
proc verilog::check_prescaler {node} {
    set cell [dict get $node args]
    set found [liberty_reader::children $node group ff]
    if {[llength $found] != 2} {
        fail "cell $cell has [llength $found] ff groups, not two"
    }
    set first ""
    set second ""
    foreach ff $found {
        set state [lindex [dict get $ff args] 0]
        set clock [liberty_reader::attribute $ff clocked_on]
        if {$clock ne "CLK"} {
            fail "ff ([join [dict get $ff args] {, }]) of cell $cell is clocked_on \"$clock\", not CLK"
        }
        set next [string map {" " ""} [liberty_reader::attribute $ff next_state]]
        if {$next in [list "!($state|(Q&MC))" "!($state|(MC&Q))"]} {
            set first $state
        } else {
            lappend second [list $state $next]
        }
    }
    if {$first eq ""} {
        fail "no ff of cell $cell has next_state !(IQ1 | (Q & MC)) in its own state"
    }
    lassign [lindex $second 0] state next
    if {[llength $second] != 1 || $next ne $first} {
        fail "ff ($state) of cell $cell has next_state \"$next\", not $first"
    }
    set pin [liberty_reader::group $node pin Q]
    set function [expr {$pin eq "" ? "" : [string map {" " ""} [liberty_reader::attribute $pin function]]}]
    if {$function ne $state} {
        fail "pin Q of cell $cell has function \"$function\", not $state"
    }
}

proc verilog::prescaler_model {cell liberty figures} {
    variable slew_ns
    variable load_pf
    set point [format "CLK slew %.3f ns, Q load %.3f pF" $slew_ns $load_pf]
    set delays [format "(%.3f, %.3f)" [dict get $figures rise] [dict get $figures fall]]
    set constraints [format "%.3f, %.3f" [dict get $figures setup] [dict get $figures hold]]
    set edge [format "CLK and MC slew %.3f ns" $slew_ns]
    return [string map [list @CELL@ $cell @LIBERTY@ $liberty @POINT@ $point @DELAYS@ $delays \
        @EDGE@ $edge @CONSTRAINTS@ $constraints] {// 2/3 prescaler that divides CLK by 3 while MC is high and by 2 while it is low, written by scripts/verilog.tcl from @LIBERTY@.
`timescale 1ns/1ps

module @CELL@ (CLK, MC, Q);
  input CLK;
  input MC;
  output Q;
  reg Q1;
  reg Q;
  reg notifier;

  // power-up state 00 of the signoff configuration
  initial begin
    Q1 = 1'b0;
    Q = 1'b0;
  end

  always @(posedge CLK) begin
    Q1 <= ~(Q1 | (Q & MC));
    Q <= Q1;
  end

  // cell_rise and cell_fall at @POINT@, setup and hold at @EDGE@
  specify
    (posedge CLK => (Q +: 1'b0)) = @DELAYS@;
    $setuphold(posedge CLK, MC, @CONSTRAINTS@, notifier);
  endspecify
endmodule
}]
}

# MODEL
proc verilog::model {cell liberty rise fall} {
    variable slew_ns
    set point [format "CLK slew %.3f ns, Q load %.3f pF" $slew_ns [load $cell]]
    set delays [format "(%.3f, %.3f)" $rise $fall]
    return [string map [list @CELL@ $cell @LIBERTY@ $liberty @POINT@ $point @DELAYS@ $delays] {// Divide-by-2 whose output toggles on every rising clock edge, written by scripts/verilog.tcl from @LIBERTY@.
`timescale 1ns/1ps

module @CELL@ (CLK, Q);
  input CLK;
  output Q;
  reg Q;

  // power-up state of the signoff configuration
  initial Q = 1'b0;

  always @(posedge CLK)
    Q <= ~Q;

  // cell_rise and cell_fall at @POINT@
  specify
    (posedge CLK => (Q +: 1'b0)) = @DELAYS@;
  endspecify
endmodule
}]
}

# MAIN
proc verilog::main {arguments} {
    if {[llength $arguments] != 3} {
        fail "usage: tclsh scripts/verilog.tcl LIBERTY CELL OUT"
    }
    lassign $arguments liberty cell output

    # A failed run leaves no model, so an old one goes first.
    file delete -force $output
    if {[lindex [states $liberty $cell] 2] == 2} {
        set text [prescaler_model $cell [file tail $liberty] [read_prescaler $liberty $cell]]
    } else {
        lassign [read_cell $liberty $cell] rise fall
        set text [model $cell [file tail $liberty] $rise $fall]
    }

    file mkdir [file dirname $output]
    set partial $output.partial
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {verilog::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
