source [file join [file dirname [file normalize [info script]]] prescaler.tcl]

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
set folder [file join [file normalize $env(SIGNOFF_DIR)] mode_change]

if {[catch {
    set deck [prescaler::change_deck $includes $prescaler::periods $vdd $frequency $edge $load]
    divider::prepare $folder $deck
    divider::run [list $folder] 1
    divider::check $folder
    set result [prescaler::change_judge $folder $prescaler::periods $vdd $frequency]
} message]} {
    fail $message
}

# Signoff reads every "name = number" line, so the sequences are printed without one.
puts "asked periods: $prescaler::periods"
puts "Q periods: [dict get $result periods]"
if {![dict get $result pass]} {
    puts "wrong sequence: [dict get $result reason]"
}
puts "presc_mode_failures = [expr {![dict get $result pass]}]"
