package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches divider.tcl]

# HELPERS
set cases [file join $root tests cases]
set scratch [file join $root build tests divider_bench]
file mkdir $scratch
set extracted [file join $root build extracted]

proc below {boundary value} {
    expr {$value <= $boundary}
}

proc bench {name header netlist vdd} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    exec env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$folder \
        SIGNOFF_VDD=$vdd tclsh [file join $::root benches divider_bench.tcl]
}

# SEARCH STEP
test divider_bench-1.1 {low end fails} -body {
    divider::fmax x1 0.25e9 7.5e9 9 {below 0.2499e9}
} -returnCodes error -result {x1 fails the pass rule at 0.25 GHz, the low end of the bracket}

test divider_bench-1.2 {low end just passes} -body {
    divider::fmax x1 0.25e9 7.5e9 9 {below 0.2501e9}
} -result 0.25e9

test divider_bench-1.3 {high end passes, a lower bound} -body {
    divider::fmax x1 0.25e9 7.5e9 9 {below 8e9}
} -output "x1 still divides at 7.5 GHz, the high end of the bracket, so its fmax is a lower bound\n" -result 7.5e9

test divider_bench-1.4 {high end just fails} -body {
    set value [divider::fmax x1 0.25e9 7.5e9 9 {below 7.499e9}]
    expr {$value <= 7.499e9 && $value > 7.499e9 / 1.01}
} -output "" -result 1

test divider_bench-1.5 {other errors of the test pass through} -body {
    divider::fmax x1 0.25e9 7.5e9 9 {error "ngspice failed"}
} -returnCodes error -result {ngspice failed}

test divider_bench-1.6 {bench on a cell that fails at the low end} -body {
    bench stuck [file join $cases divider_bench header.spice] \
        [file join $cases divider_bench stuck.spice] 1.2
} -returnCodes error -match glob -result {x1 at 0.2500 GHz fails: 0 edges, expected 16*divider bench: x1 fails the pass rule at 0.25 GHz, the low end of the bracket*}

# MEASURED CELLS
# The bench runs once at tt and 25 C on the netlists that make extracts,
# joined into one file as signoff joins them. When they are missing, every
# case below fails on the bench's message.
set header [file join $cases divider_bench header.spice]
set figures {}
set joined [file join $scratch cells.spice]
if {[catch {
    set text ""
    foreach cell {sn_tspcdiv2_x1 sn_tspcdiv2_x2} {
        set channel [open [file join $extracted $cell.spice] r]
        append text [read $channel] \n
        close $channel
    }
    set channel [open $joined w]
    puts -nonewline $channel $text
    close $channel
    bench tt $header $joined 1.2
} output]} {
    set bench_error $output
} else {
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
}

proc figure {name} {
    if {[info exists ::bench_error]} {
        return -code error "the bench failed: $::bench_error"
    }
    if {![dict exists $::figures $name]} {
        return -code error "the bench printed no $name"
    }
    dict get $::figures $name
}

test divider_bench-2.1 {six figures printed} -body {
    lmap name {x1_fmax_ghz x1_energy_fj x2_fmax_ghz x2_energy_fj kitdiv_fmax_ghz kitdiv_energy_fj} {
        string is double -strict [figure $name]
    }
} -result {1 1 1 1 1 1}

test divider_bench-2.3 {the x2 runs at 20 fF, the others at 10 fF} -body {
    figure x2_fmax_ghz
    lmap name {x1 x2 kitdiv} {
        set channel [open [file join $scratch tt ${name}_energy_1000.000MHz deck.sp] r]
        set line [lindex [regexp -inline -line {^cload.*$} [read $channel]] 0]
        close $channel
        set line
    }
} -result {{cload q 0 10e-15} {cload q 0 20e-15} {cload q 0 10e-15}}

# Hand estimate of the energy per input cycle from VDD. Q, QB, X and Y each
# rise and fall once in two input cycles, and a node that does so draws C VDD^2
# from the supply whichever rail its capacitance returns to, so the estimate is
# VDD^2 / 2 times the sum of these capacitances:
# - the 10 fF load on Q
# - every wiring capacitor of the extracted netlist on the node, counted in full
#   on both nodes when both switch
# - gate capacitance W (L + 2 lov) Cox of every transistor whose gate is on the
#   node, with toxo and lov (less the 9 nm that pre_layout=0 takes off) from the
#   kit's sg13g2_moslv_parm.lib
# - junction capacitance ad cjorbot + pd cjorsti of every drain or source on
#   the node, at zero bias
# The stack nodes PX, NY and NQ swing only part of the way once in two cycles
# and are counted as full swings. CLK is left out because its charge comes from
# the clock source. Both capacitance terms are upper values (no depletion, zero
# bias), and short-circuit current is left out, which pulls the other way.
proc estimate {path vdd load} {
    set epsilon [expr {3.9 * 8.854e-12}]
    set oxide [dict create sg13_lv_nmos [expr {$epsilon / 2.2404e-9}] sg13_lv_pmos [expr {$epsilon / 1.9704e-9}]]
    set overlap {sg13_lv_nmos 2.0423e-8 sg13_lv_pmos 1.6404e-8}
    set bottom {sg13_lv_nmos 0.97636e-3 sg13_lv_pmos 0.86306e-3}
    set sidewall {sg13_lv_nmos 2.5279e-11 sg13_lv_pmos 3.1915e-11}
    set switching {Q qb x y px ny nq}

    set channel [open $path r]
    set text [read $channel]
    close $channel

    array set sum [list Q $load]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set parts {}
        switch -glob -- [lindex $fields 0] {
            Cw* {
                lassign $fields - first second value
                lappend parts $first $value $second $value
            }
            X* {
                lassign $fields - drain gate source - model
                set size {}
                foreach pair [lrange $fields 6 end] {
                    lassign [split $pair =] key value
                    dict set size $key [string map {f e-15 p e-12 u e-6} $value]
                }
                dict with size {
                    lappend parts \
                        $gate [expr {$w * ($l + 2 * [dict get $overlap $model]) * [dict get $oxide $model]}] \
                        $drain [expr {$ad * [dict get $bottom $model] + $pd * [dict get $sidewall $model]}] \
                        $source [expr {$as * [dict get $bottom $model] + $ps * [dict get $sidewall $model]}]
                }
            }
        }
        foreach {node value} $parts {
            set sum($node) [expr {[info exists sum($node)] ? $sum($node) + $value : $value}]
        }
    }

    set total 0.0
    foreach node $switching {
        if {![info exists sum($node)]} {
            return -code error "$path has no node $node"
        }
        set total [expr {$total + $sum($node)}]
    }
    expr {$total * $vdd ** 2 / 2}
}

test divider_bench-2.2 {x1 energy against the hand estimate} -body {
    set hand [estimate [file join $extracted sn_tspcdiv2_x1.spice] 1.2 10e-15]
    set ratio [expr {[figure x1_energy_fj] * 1e-15 / $hand}]
    puts [format "x1 energy at tt: %s fJ simulated, %.2f fJ estimated by hand" \
        [figure x1_energy_fj] [expr {$hand * 1e15}]]
    if {$ratio < 0.7 || $ratio > 1.4} {
        error [format "simulated %s fJ is %.2f times the estimate of %.2f fJ" \
            [figure x1_energy_fj] $ratio [expr {$hand * 1e15}]]
    }
    return ok
} -result ok

# The plain deck, with the kit flip-flop wrapped here again
proc fixed {name cell includes start frequency {load 10e-15}} {
    set folder [file join $::scratch fixed_$name]
    divider::simulate $folder [divider::deck $includes $cell 1.2 $frequency 40e-12 $load "" -start $start]
    dict get [divider::judge $folder 1.2 $frequency] pass
}

set x1 [list ".include $header" ".include [file join $extracted sn_tspcdiv2_x1.spice]"]
set x2 [list ".include $header" ".include [file join $extracted sn_tspcdiv2_x2.spice]"]
set kit [list ".include $header" ".include [file join $extracted sg13g2_dfrbp_1.spice]" \
    ".subckt kit_flop_divider CLK Q VDD VSS" \
    "xflop Q qn CLK qn VDD VDD VSS sg13g2_dfrbp_1" \
    ".ends kit_flop_divider"]

test divider_bench-3.1 {kit divider passes 2 % below its fmax} -body {
    fixed kit_below kit_flop_divider $kit {} [expr {[figure kitdiv_fmax_ghz] * 1e9 / 1.02}]
} -result 1

test divider_bench-3.2 {kit divider fails 2 % above its fmax} -body {
    fixed kit_above kit_flop_divider $kit {} [expr {[figure kitdiv_fmax_ghz] * 1e9 * 1.02}]
} -result 0

test divider_bench-3.3 {x1 passes 2 % below its fmax} -body {
    fixed x1_below sn_tspcdiv2_x1 $x1 $divider::start [expr {[figure x1_fmax_ghz] * 1e9 / 1.02}]
} -result 1

test divider_bench-3.4 {x1 fails 2 % above its fmax} -body {
    fixed x1_above sn_tspcdiv2_x1 $x1 $divider::start [expr {[figure x1_fmax_ghz] * 1e9 * 1.02}]
} -result 0

test divider_bench-3.5 {x2 passes 2 % below its fmax at 20 fF} -body {
    fixed x2_below sn_tspcdiv2_x2 $x2 $divider::start [expr {[figure x2_fmax_ghz] * 1e9 / 1.02}] 20e-15
} -result 1

test divider_bench-3.6 {x2 fails 2 % above its fmax at 20 fF} -body {
    fixed x2_above sn_tspcdiv2_x2 $x2 $divider::start [expr {[figure x2_fmax_ghz] * 1e9 * 1.02}] 20e-15
} -result 0

cleanupTests
