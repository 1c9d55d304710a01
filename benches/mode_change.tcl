source [file join [file dirname [file normalize [info script]]] prescaler.tcl]

set frequency 2.5e9
set edge 40e-12
set load 10e-15

proc fail {message} {
    divider::stop "mode change" $message
}

set inputs [divider::inputs "mode change"]
set vdd [dict get $inputs vdd]
set includes [dict get $inputs includes]
set folder [file join [dict get $inputs directory] mode_change]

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
