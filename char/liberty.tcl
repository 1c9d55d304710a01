namespace eval liberty {
    # Liberty units: ns, pF, pJ for internal energy, pW for leakage
    variable time 1e-9
    variable capacitance 1e-12
    variable energy 1e-12
    variable power 1e-12

    variable delay_tables {cell_rise cell_fall rise_transition fall_transition}
    variable power_tables {rise_power fall_power}
}

# CHECKS
proc liberty::point {slew load} {
    format "CLK slew %g ps, load %g fF" [expr {$slew * 1e12}] [expr {$load * 1e15}]
}

# A finite number, positive where asked
proc liberty::value {what number {positive 0}} {
    if {![string is double -strict $number] || [string match -nocase *nan* $number] || [string match -nocase *inf* $number]} {
        return -code error "$what is \"$number\", not a number"
    }
    if {$positive && !($number > 0)} {
        return -code error "$what is $number, not positive"
    }
    return $number
}

proc liberty::require {what dictionary keys} {
    foreach key $keys {
        if {![dict exists $dictionary $key]} {
            return -code error "$what has no $key"
        }
    }
}

proc liberty::number {value} {
    format %.6g $value
}

proc liberty::row {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

# TABLES
# A 2-D table over slews and loads from the measured points, in Liberty
# units. Every point must be there and must have passed its Q sequence.
proc liberty::table {cell corner slews loads points name scale positive} {
    set rows {}
    set i 0
    foreach slew $slews {
        set row {}
        set j 0
        foreach load $loads {
            set where "$cell at $corner, [point $slew $load]"
            if {![dict exists $points "$i $j"]} {
                return -code error "$where: no measurement"
            }
            set measured [dict get $points "$i $j"]
            if {![dict exists $measured sequence pass]} {
                return -code error "$where: no Q sequence verdict"
            }
            if {![dict get $measured sequence pass]} {
                return -code error "$where: Q sequence wrong, [dict get $measured sequence reason]"
            }
            if {![dict exists $measured $name]} {
                return -code error "$where: no $name"
            }
            lappend row [expr {[value "$name at $where" [dict get $measured $name] $positive] / $scale}]
            incr j
        }
        lappend rows $row
        incr i
    }
    return $rows
}

proc liberty::group {indent name template index_1 index_2 rows} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{"]
    lappend lines "$pad  index_1 ([row $index_1]);"
    if {[llength $index_2]} {
        lappend lines "$pad  index_2 ([row $index_2]);"
    }
    lappend lines "$pad  values ( \\"
    set count [llength $rows]
    set k 0
    foreach values $rows {
        incr k
        lappend lines "$pad    [row $values][expr {$k < $count ? ", \\" : " \\"}]"
    }
    lappend lines "$pad  );" "$pad\}"
    return [join $lines \n]
}

# WRITE
# library: name, corner, vdd, temp, slews, loads, pulse_slews and cells.
# Each cell: name, area, points (dict by "i j" of arcs::measure results),
# loads where the cell has a grid of its own,
# pulse (dict of high and low, each a list of widths over pulse_slews),
# capacitance (dict of rise and fall, each a list of charges over swing)
# and leakage (list of dicts with when and power).
proc liberty::text {library} {
    variable time
    variable capacitance

    require library $library {name corner vdd temp slews loads pulse_slews cells}
    set name [dict get $library name]
    set corner [dict get $library corner]
    set slews [lmap slew [dict get $library slews] {value "slew" $slew 1}]
    set loads [lmap load [dict get $library loads] {value "load" $load 1}]
    set pulse_slews [dict get $library pulse_slews]
    set vdd [value "vdd" [dict get $library vdd] 1]
    set temp [value "temp" [dict get $library temp]]
    set slew_index [lmap slew $slews {expr {$slew / $time}}]
    set load_index [lmap load $loads {expr {$load / $capacitance}}]
    set pulse_index [lmap slew $pulse_slews {expr {$slew / $time}}]

    # HEADER
    set lines [list "library ($name) \{"]
    lappend lines "  comment : \"written by char/char.tcl from ngspice runs of the extracted cells\";"
    lappend lines {*}[lmap line {
        "delay_model : table_lookup;"
        "capacitive_load_unit (1,pf);"
        "current_unit : \"1uA\";"
        "leakage_power_unit : \"1pW\";"
        "pulling_resistance_unit : \"1kohm\";"
        "time_unit : \"1ns\";"
        "voltage_unit : \"1V\";"
        "default_cell_leakage_power : 0;"
        "default_fanout_load : 1;"
        "default_inout_pin_cap : 0.006;"
        "default_input_pin_cap : 0.006;"
        "default_leakage_power_density : 0;"
        "default_output_pin_cap : 0;"
        "input_threshold_pct_fall : 50;"
        "input_threshold_pct_rise : 50;"
        "nom_process : 1;"
    } {string cat "  " $line}]
    lappend lines "  default_max_capacitance : [number [lindex $load_index end]];"
    lappend lines "  default_max_transition : [number [lindex $slew_index end]];"
    lappend lines "  nom_temperature : [number $temp];"
    lappend lines "  nom_voltage : [number $vdd];"
    lappend lines {*}[lmap line {
        "output_threshold_pct_fall : 50;"
        "output_threshold_pct_rise : 50;"
        "slew_derate_from_library : 1;"
        "slew_lower_threshold_pct_fall : 20;"
        "slew_lower_threshold_pct_rise : 20;"
        "slew_upper_threshold_pct_fall : 80;"
        "slew_upper_threshold_pct_rise : 80;"
    } {string cat "  " $line}]
    lappend lines "  operating_conditions ($name) \{" \
        "    process : 1;" \
        "    temperature : [number $temp];" \
        "    voltage : [number $vdd];" \
        "  \}" \
        "  default_operating_conditions : $name;"

    # TEMPLATES
    # One pair for each count of loads. A cell's own loads go in its tables.
    set grids [dict create [llength $loads] $load_index]
    foreach cell [dict get $library cells] {
        if {[dict exists $cell loads] && ![dict exists $grids [llength [dict get $cell loads]]]} {
            dict set grids [llength [dict get $cell loads]] \
                [lmap load [dict get $cell loads] {expr {[value "load" $load 1] / $capacitance}}]
        }
    }
    dict for {count index} $grids {
        set size "[llength $slews]x$count"
        lappend lines "  lu_table_template (TIMING_DELAY_$size) \{" \
            "    variable_1 : input_net_transition;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 ([row $slew_index]);" \
            "    index_2 ([row $index]);" \
            "  \}"
        lappend lines "  power_lut_template (POWER_$size) \{" \
            "    variable_1 : input_transition_time;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 ([row $slew_index]);" \
            "    index_2 ([row $index]);" \
            "  \}"
    }
    lappend lines "  lu_table_template (mpw_CONSTRAINT_[llength $pulse_slews]) \{" \
        "    variable_1 : constrained_pin_transition;" \
        "    index_1 ([row $pulse_index]);" \
        "  \}"
    lappend lines "  power_lut_template (passive_POWER_[llength $slews]) \{" \
        "    variable_1 : input_transition_time;" \
        "    index_1 ([row $slew_index]);" \
        "  \}"
    set grids {}
    foreach cell [dict get $library cells] {
        if {[dict exists $cell mc]} {
            set index [lmap slew [dict get $cell mc slews] {expr {[value "MC slew" $slew 1] / $time}}]
            set size [llength $index]x[llength $index]
            if {![dict exists $grids $size]} {
                dict set grids $size $index
                lappend lines "  lu_table_template (CONSTRAINT_$size) \{" \
                    "    variable_1 : related_pin_transition;" \
                    "    variable_2 : constrained_pin_transition;" \
                    "    index_1 ([row $index]);" \
                    "    index_2 ([row $index]);" \
                    "  \}"
            }
        }
    }

    # CELLS
    foreach cell [dict get $library cells] {
        lappend lines {*}[cell $cell $corner $slews $loads $pulse_slews]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

proc liberty::cell {cell corner slews loads pulse_slews} {
    variable time
    variable capacitance
    variable energy
    variable power
    variable delay_tables
    variable power_tables

    require cell $cell {name area points pulse capacitance leakage clock_fall_power}
    set name [dict get $cell name]
    if {[dict exists $cell loads]} {
        set loads [lmap load [dict get $cell loads] {value "load of $name" $load 1}]
    }
    set points [dict get $cell points]
    set size "[llength $slews]x[llength $loads]"
    set slew_index [lmap slew $slews {expr {$slew / $time}}]
    set load_index [lmap load $loads {expr {$load / $capacitance}}]
    set pulse_index [lmap slew $pulse_slews {expr {$slew / $time}}]

    # tables first, so that a bad point stops before anything is written
    foreach table $delay_tables {
        set tables($table) [table $name $corner $slews $loads $points $table $time 1]
    }
    foreach table $power_tables {
        set tables($table) [table $name $corner $slews $loads $points $table $energy 0]
    }

    # LEAKAGE
    set leakage [dict get $cell leakage]
    if {![llength $leakage]} {
        return -code error "$name at $corner: no leakage state"
    }
    set sum 0.0
    set states {}
    foreach state $leakage {
        set when [dict get $state when]
        set value [expr {[value "leakage of $name at $corner when $when" [dict get $state power] 1] / $power}]
        set sum [expr {$sum + $value}]
        lappend states $when $value
    }

    set lines [list "  cell ($name) \{"]
    lappend lines "    area : [number [value "area of $name" [dict get $cell area] 1]];"
    lappend lines "    cell_leakage_power : [number [expr {$sum / [llength $leakage]}]];"
    foreach {when value} $states {
        lappend lines "    leakage_power () \{" \
            "      value : [number $value];" \
            "      when : \"$when\";" \
            "    \}"
    }
    # Flip-flop 1's next state names the output pin, not IQ2, because
    # OpenSTA warns when each of two ff groups names the other's state.
    set prescaler [dict exists $cell mc]
    if {$prescaler} {
        lappend lines "    ff (IQ1,IQN1) \{" \
            "      clocked_on : \"CLK\";" \
            "      next_state : \"!(IQ1 | (Q & MC))\";" \
            "    \}" \
            "    ff (IQ2,IQN2) \{" \
            "      clocked_on : \"CLK\";" \
            "      next_state : \"IQ1\";" \
            "    \}"
        set state IQ2
    } else {
        lappend lines "    ff (IQ,IQN) \{" \
            "      clocked_on : \"CLK\";" \
            "      next_state : \"IQN\";" \
            "    \}"
        set state IQ
    }

    # OUTPUT
    lappend lines "    pin (Q) \{" \
        "      direction : \"output\";" \
        "      function : \"$state\";" \
        "      min_capacitance : [number [lindex $load_index 0]];" \
        "      max_capacitance : [number [lindex $load_index end]];" \
        "      timing () \{" \
        "        related_pin : \"CLK\";" \
        "        sdf_edges : start_edge;" \
        "        timing_sense : non_unate;" \
        "        timing_type : rising_edge;"
    foreach table {cell_rise rise_transition cell_fall fall_transition} {
        lappend lines [group 8 $table TIMING_DELAY_$size $slew_index $load_index $tables($table)]
    }
    lappend lines "      \}" \
        "      internal_power () \{" \
        "        related_pin : \"CLK\";"
    foreach table $power_tables {
        lappend lines [group 8 $table POWER_$size $slew_index $load_index $tables($table)]
    }
    lappend lines "      \}" "    \}"

    # CLOCK
    set charges [dict get $cell capacitance]
    foreach edge {rise fall} {
        set values [lmap charge [dict get $charges $edge] {
            expr {[value "$edge capacitance of $name at $corner" $charge 1] / $capacitance}
        }]
        if {![llength $values]} {
            return -code error "$name at $corner: no $edge capacitance"
        }
        set mean($edge) [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        set least($edge) [tcl::mathfunc::min {*}$values]
        set most($edge) [tcl::mathfunc::max {*}$values]
    }
    lappend lines "    pin (CLK) \{" \
        "      clock : true;" \
        "      direction : \"input\";" \
        "      max_transition : [number [lindex $slew_index end]];" \
        "      capacitance : [number [expr {0.5 * ($mean(rise) + $mean(fall))}]];" \
        "      rise_capacitance : [number $mean(rise)];" \
        "      rise_capacitance_range ([number $least(rise)], [number $most(rise)]);" \
        "      fall_capacitance : [number $mean(fall)];" \
        "      fall_capacitance_range ([number $least(fall)], [number $most(fall)]);"

    # High and low pulse widths go in rise_constraint and fall_constraint.
    set widths [dict get $cell pulse]
    lappend lines "      timing () \{" \
        "        related_pin : \"CLK\";" \
        "        timing_type : min_pulse_width;"
    foreach side {high low} table {rise_constraint fall_constraint} {
        if {![dict exists $widths $side]} {
            return -code error "$name at $corner: no $side pulse width"
        }
        set values [dict get $widths $side]
        if {[llength $values] != [llength $pulse_slews]} {
            return -code error "$name at $corner: [llength $values] $side pulse widths for [llength $pulse_slews] slews"
        }
        set values [lmap width $values {expr {[value "$side pulse width of $name at $corner" $width 1] / $time}}]
        lappend lines [group 8 $table mpw_CONSTRAINT_[llength $pulse_slews] $pulse_index {} [list $values]]
    }
    lappend lines "      \}"

    # Every rising edge toggles Q, so its energy is in Q's tables and the
    # falling edge's is here.
    set falls [dict get $cell clock_fall_power]
    if {[llength $falls] != [llength $slews]} {
        return -code error "$name at $corner: [llength $falls] falling-edge energies for [llength $slews] slews"
    }
    set falls [lmap value $falls {expr {[value "falling-edge energy of $name at $corner" $value] / $energy}}]
    lappend lines "      internal_power () \{" \
        "        rise_power (scalar) \{" \
        "          values (\"0\");" \
        "        \}" \
        [group 8 fall_power passive_POWER_[llength $slews] $slew_index {} [list $falls]] \
        "      \}" \
        "    \}"
    if {$prescaler} {
        lappend lines {*}[mode_pin $name $corner [dict get $cell mc]]
    }
    lappend lines "  \}"
    return $lines
}

# MC of a prescaler: capacitance and energy of each edge, and setup and hold
# against rising CLK over CLK slew by MC slew
proc liberty::mode_pin {name corner mc} {
    variable time
    variable capacitance
    variable energy
    require "MC of $name at $corner" $mc {capacitance_rise capacitance_fall energy_rise energy_fall slews constraints}
    set index [lmap slew [dict get $mc slews] {expr {[value "MC slew" $slew 1] / $time}}]
    set size [llength $index]x[llength $index]
    foreach edge {rise fall} {
        set cap($edge) [expr {[value "MC $edge capacitance of $name at $corner" [dict get $mc capacitance_$edge] 1] / $capacitance}]
        set power($edge) [expr {[value "MC $edge energy of $name at $corner" [dict get $mc energy_$edge]] / $energy}]
    }
    set lines [list "    pin (MC) \{" \
        "      direction : \"input\";" \
        "      capacitance : [number [expr {0.5 * ($cap(rise) + $cap(fall))}]];" \
        "      rise_capacitance : [number $cap(rise)];" \
        "      fall_capacitance : [number $cap(fall)];"]
    foreach kind {setup hold} {
        lappend lines "      timing () \{" \
            "        related_pin : \"CLK\";" \
            "        timing_type : ${kind}_rising;"
        foreach edge {rise fall} {
            if {![dict exists $mc constraints $kind $edge]} {
                return -code error "$name at $corner: no $kind of MC $edge"
            }
            set rows [dict get $mc constraints $kind $edge]
            if {[llength $rows] != [llength $index] || [llength [lsort -unique [lmap row $rows {llength $row}]]] != 1
                    || [llength [lindex $rows 0]] != [llength $index]} {
                return -code error "$name at $corner: the $kind table of MC $edge is not $size"
            }
            set rows [lmap row $rows {lmap value $row {expr {[value "$kind of MC $edge of $name at $corner" $value] / $time}}}]
            lappend lines [group 8 ${edge}_constraint CONSTRAINT_$size $index $index $rows]
        }
        lappend lines "      \}"
    }
    lappend lines "      internal_power () \{" \
        "        rise_power (scalar) \{" \
        "          values (\"[number $power(rise)]\");" \
        "        \}" \
        "        fall_power (scalar) \{" \
        "          values (\"[number $power(fall)]\");" \
        "        \}" \
        "      \}" \
        "    \}"
    return $lines
}

proc liberty::write {path library} {
    set text [text $library]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
