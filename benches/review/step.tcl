set benches [file dirname [file dirname [file normalize [info script]]]]
source [file join $benches divider.tcl]
source [file join $divider::root char corners.tcl]

if {[llength $argv] > 1} {
    puts stderr "usage: tclsh benches/review/step.tcl ?CELL?, after make layout (default sn_tspcdiv2_x1)"
    exit 1
}
set cell [expr {[llength $argv] ? [lindex $argv 0] : "sn_tspcdiv2_x1"}]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set netlist [file join $divider::root build extracted $cell.spice]
if {![file isfile $netlist]} {
    puts stderr "$netlist is missing, run make layout"
    exit 1
}

# CASE
# The slow-clock point that moved with the integration method: 20 MHz,
# 150 ps CLK edges, 10 fF on Q, ff, 1.32 V and 125 C.
set frequency 20e6
set edge 150e-12
set load 10e-15
set corner [dict replace [corners::find [corners::read [file join $divider::root signoff dividers.limits.toml]] ff] temp 125]
set vdd [dict get $corner vdd]
set includes [list {*}[corners::models $corner $env(PDK_ROOT)] ".include $netlist"]

# Method and largest step of each run. 500 ps is a hundredth of the period,
# the divider decks' step before the 10 ps limit.
set runs {
    trapezoidal 500e-12 gear 500e-12 trapezoidal 50e-12 gear 50e-12
    trapezoidal 10e-12 gear 10e-12 trapezoidal 5e-12 trapezoidal 2e-12
}

# Gear's method is one options line under the title.
proc variant {deck method} {
    if {$method ne "gear"} {
        return $deck
    }
    join [linsert [split $deck \n] 1 ".options method=gear"] \n
}

set folders {}
foreach {method step} $runs {
    set divider::largest_step $step
    set folder [file join $divider::root build review step $cell [format "%s_%gps" $method [expr {$step * 1e12}]]]
    divider::prepare $folder [variant [divider::deck $includes $cell $vdd $frequency $edge $load] $method]
    lappend folders $folder
}
if {[catch {divider::run $folders 2} message]} {
    puts stderr $message
    exit 1
}

# LEVELS
# Q 1 ns before the rising CLK edge that ends the last judged high interval,
# which is the lowest it holds, and the pass rule's verdict.
set period [expr {1.0 / $frequency}]
puts "| method | largest step (ps) | Q 1 ns before the edge (of VDD) | pass rule |"
puts "|---|---|---|---|"
foreach {method step} $runs folder $folders {
    if {[catch {
        divider::check $folder
        set result [divider::judge $folder $vdd $frequency]
        set data [wave::read [file join $folder wave.dat] {clk q}]
        set rises [lmap crossing [wave::crossings [dict get $data time] [dict get $data q] [expr {$vdd / 2.0}]] {
            expr {[lindex $crossing 0] > 0 ? [lindex $crossing 1] : [continue]}
        }]
        set before [expr {[lindex $rises end-1] + $period - 1e-9}]
        set level [expr {[wave::at [dict get $data time] [dict get $data q] $before] / $vdd}]
    } message]} {
        puts stderr "$folder: $message"
        exit 1
    }
    set verdict [expr {[dict get $result pass] ? "passes" : "fails, [dict get $result reason]"}]
    puts [format "| %s | %g | %.4f | %s |" $method [expr {$step * 1e12}] $level $verdict]
}
