namespace eval presc {
    variable cells {sn_presc23_x1}

    # State 10 with CLK low, which power-up 00 reaches on its first edge.
    # With MC low Q then toggles on every rising edge, as a divider's does,
    # so arcs run as they do for the x1. Pulse widths start from power-up.
    variable start {QB1 0 Y1 vdd X1 vdd QB2 0 Y2 vdd X2 vdd}
    variable mc 0

    # MC edges for its capacitance and energy, CLK held low in state 00
    variable slew 40e-12
    variable rise 1e-9
    variable fall 3e-9
    variable stop 5e-9
    variable window 1.9e-9
    variable load 1e-15

    # CLK and MC slews of the setup and hold grid
    variable slews {10e-12 150e-12}
}

proc presc::is {cell} {
    variable cells
    expr {$cell in $cells}
}

# MC CAPACITANCE AND ENERGY
proc presc::deck {models netlist cell vdd} {
    variable slew
    variable rise
    variable fall
    variable stop
    variable load
    set ramp [decks::ramp $slew]
    set mc [format "pwl(0 0 %.12g 0 %.12g %s %.12g %s %.12g 0)" \
        [expr {$rise - $ramp / 2}] [expr {$rise + $ramp / 2}] $vdd \
        [expr {$fall - $ramp / 2}] $vdd [expr {$fall + $ramp / 2}]]
    set title [format "%s MC edges, slew %g ps" $cell [expr {$slew * 1e12}]]
    decks::transient $title $models $netlist $cell $vdd 0 $load $prescaler::start $stop {} "" $mc 1
}

# Charge over swing and supply energy beyond the settled current of each MC
# edge, SI units
proc presc::measure {folder vdd} {
    variable slew
    variable rise
    variable fall
    variable window
    set data [wave::read [file join $folder wave.dat] {clk q iclk ivdd imc}]
    set times [dict get $data time]
    set supply [lmap current [dict get $data ivdd] {expr {-$vdd * $current}}]
    set input [lmap current [dict get $data imc] {expr {-$current}}]
    set ramp [decks::ramp $slew]

    set result {}
    foreach edge {rise fall} time [list $rise $fall] sign {1 -1} {
        set from [expr {$time - 0.5 * $ramp}]
        set to [expr {$from + $window}]
        set charge [expr {$sign * [wave::integral $times $input $from $to] / $vdd}]
        set energy [expr {[wave::integral $times $supply $from $to] - [wave::at $times $supply $to] * $window}]
        dict set result capacitance_$edge [liberty::value "MC $edge capacitance" $charge 1]
        dict set result energy_$edge [liberty::value "MC $edge energy" $energy]
    }
    foreach level [dict get $data q] {
        if {$level > 0.1 * $vdd} {
            return -code error "Q left 0 while MC moved with CLK low in state 00 (run in $folder)"
        }
    }
    return $result
}

# SETUP AND HOLD
# Tables of MC against rising CLK as Liberty wants them: by kind and edge,
# rows over CLK slew and columns over MC slew, each the least offset that
# passed, s
proc presc::constraints {found} {
    variable slews
    set tables {}
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            set rows {}
            foreach clock $slews {
                set row {}
                foreach mc $slews {
                    set key [list $kind $edge $clock $mc]
                    if {![dict exists $found $key]} {
                        return -code error "no $kind of MC $edge at CLK slew $clock s, MC slew $mc s"
                    }
                    lappend row [liberty::value "$kind of MC $edge" [dict get $found $key value]]
                }
                lappend rows $row
            }
            dict set tables $kind $edge $rows
        }
    }
    return $tables
}
