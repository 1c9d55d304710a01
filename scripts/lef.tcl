source [file join [file dirname [info script]] layout.tcl]

set cell $env(CELL)
set output [file normalize $env(OUT)]

# A failed build leaves no view, so an old one goes first.
file delete -force $output
layout::open_cell $cell

# Magic adds .lef to a name that has no extension of its own.
set temporary [file join [file dirname $output] partial.$cell.lef]
file mkdir [file dirname $output]
file delete -force $temporary
if {[catch {lef write $temporary -pinonly} message]} {
    file delete -force $temporary
    layout::fail "lef write failed for $cell: $message"
}
layout::finish $temporary $output
quit -noprompt
