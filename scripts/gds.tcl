source [file join [file dirname [info script]] layout.tcl]

set cell $env(CELL)
set output [file normalize $env(OUT)]

# A failed build leaves no view, so an old one goes first.
file delete -force $output
layout::open_cell $cell

set temporary $output.partial
file mkdir [file dirname $output]
file delete -force $temporary
if {[catch {gds write $temporary} message]} {
    file delete -force $temporary
    layout::fail "gds write failed for $cell: $message"
}
layout::finish $temporary $output
quit -noprompt
