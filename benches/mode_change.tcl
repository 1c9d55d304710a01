source [file join [file dirname [file normalize [info script]]] prescaler.tcl]
source [file join [file dirname [file normalize [info script]]] sequence.tcl]

# Output periods in input cycles. The mode changes on consecutive periods,
# both ways, as a swallow counter asks.
set modes {3 3 2 2 3 2 3 3 2 2 2 3}
set frequency 2.5e9
set edge 40e-12
set load 10e-15

proc fail {message} {
    puts stderr "mode change bench: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set vdd $env(SIGNOFF_VDD)
set netlist [file normalize $env(SIGNOFF_NETLIST)]
if {![file isfile $netlist]} {
    fail "netlist $netlist is missing"
}

# The header sets models and temperature, so the deck gives no .temp.
set includes [list ".include [file normalize $env(SIGNOFF_HEADER)]" ".include $netlist"]
set period [expr {1.0 / $frequency}]
set folder [file join [file normalize $env(SIGNOFF_DIR)] mode_change]

if {[catch {
    set pattern [prescaler::pattern $modes $vdd $period $edge]
    set count [expr {[dict get $pattern cycles] - $divider::settle}]
    set deck [divider::deck $includes $prescaler::cell $vdd $frequency $edge $load "" \
        -start $prescaler::start -mc [dict get $pattern mc] -count $count]
    divider::prepare $folder $deck
    divider::run [list $folder] 1
    divider::check $folder
    set result [sequence::judge [file join $folder wave.dat] $vdd $period $modes]
} message]} {
    fail $message
}

# Signoff reads every "name = number" line, so the sequences are printed without one.
puts "asked periods: $modes"
puts "Q periods: [dict get $result periods]"
if {![dict get $result pass]} {
    puts "wrong sequence: [dict get $result reason]"
}
puts "presc_mode_failures = [expr {![dict get $result pass]}]"
