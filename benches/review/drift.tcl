source [file join [file dirname [file dirname [file normalize [info script]]]] hold.tcl]
source [file join [file dirname [file normalize [info script]]] fast_hot.tcl]

set cell sn_tspcdiv2_x1
set root $divider::root
set folder [file join $root build review drift]
set netlist [file join $root build extracted $cell.spice]
set vdd 1.32
set nodes {x y qb px ny nq}

# Nodes left floating with CLK stopped, by phase and Q. With CLK high and Q
# at 0, nq hangs on qb through MN4, which passes a high level only to about
# a threshold below VDD, so it is counted as floating.
set floating {
    {high 0} {px y ny nq}
    {high 1} {x px y ny}
    {low 0} {qb ny}
    {low 1} {qb}
}

# HEADER
set header [fast_hot_folder $folder $netlist $vdd]
set includes [list ".include $header" ".include $netlist"]

# Two decimals, with no minus sign on a level that rounds to zero
proc volts {value} {
    string map {-0.00 0.00} [format %.2f $value]
}

# RUNS
# One stop of the whole window in each phase and state
set runs {}
foreach phase $hold::phases {
    foreach state $hold::states {
        set run [file join $folder ${phase}_q$state]
        set schedule [hold::schedule $phase $state $hold::window]
        divider::prepare $run [hold::deck $includes $cell $vdd $schedule $nodes]
        lappend runs [list $phase $state $run $schedule]
    }
}
divider::run [lmap run $runs {lindex $run 2}] 2

# TABLES
# Levels are taken half a period after the edge that stopped the clock, once
# the cell has answered it, and times are counted from that edge. The window
# ends a ramp before the restart, while CLK is still flat.
set times "| CLK | Q | [join $nodes { | }] |\n|---|---|[string repeat ---| [llength $nodes]]\n"
set levels $times
foreach run $runs {
    lassign $run phase state path schedule
    divider::check $path
    set wave [file join $path wave.dat]
    set start [dict get $schedule start]
    set reference [expr {$start + $hold::period / 2}]
    set until [expr {[dict get $schedule restart] - $hold::edge / 0.6}]
    set columns [lmap node $nodes {expr {[lsearch $nodes $node] + 3}}]
    set drifts [hold::drift $wave $vdd $reference $until $columns]
    set rows [wave::rows $wave [expr {[llength $nodes] + 3}]]

    set time_row "| $phase | $state |"
    set level_row "| $phase | $state |"
    foreach node $nodes column $columns drift $drifts {
        if {$node ni [dict get $floating [list $phase $state]]} {
            append time_row " driven |"
        } elseif {$drift eq ""} {
            append time_row [format " over %.4g ns |" [expr {$hold::window * 1e9}]]
        } else {
            append time_row [format " %.3g ns |" [expr {($drift - $start) * 1e9}]]
        }
        set ends [lmap time [list $reference $until] {hold::sample $rows $column $time}]
        append level_row " [join [lmap value $ends {volts $value}] { to }] |"
    }
    append times $time_row\n
    append levels $level_row\n
}

puts [format "Time within 10 %% of VDD of the level at the stop, %s, ff, %.2f V, 125 C\n" $cell $vdd]
puts $times
puts "Levels in V at the stop and at the end of the window\n"
puts $levels
