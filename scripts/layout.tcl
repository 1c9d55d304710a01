namespace eval layout {}

proc layout::fail {message} {
    puts stderr "error: $message"
    exit 1
}

# PORTS OF THE SCHEMATIC
proc layout::schematic_ports {path cell} {
    if {![file readable $path]} {
        fail "schematic $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[string match -nocase ".subckt *" [string trim $line]]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[lindex $fields 1] eq $cell} {
                return [lrange $fields 2 end]
            }
        }
    }
    fail "schematic $path has no subcircuit $cell"
}

# LAYOUT TEXT
# Magic quietly makes an empty cell from a file it cannot parse, so the text
# is checked here before it is loaded.
proc layout::read_text {path} {
    if {![file readable $path]} {
        fail "layout $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel

    if {[lindex $lines 0] ne "magic"} {
        fail "layout $path does not start with the line magic"
    }
    if {[lsearch -exact $lines "tech ihp-sg13g2"] < 0} {
        fail "layout $path is not drawn in ihp-sg13g2"
    }
    if {[lindex $lines end] ne "<< end >>"} {
        fail "layout $path is cut short, it does not end with << end >>"
    }

    # Magic drops the shapes of a layer name it does not know and goes on.
    set ports {}
    set label ""
    set number 0
    foreach line $lines {
        incr number
        switch -regexp -- $line {
            {^rect -?\d+ -?\d+ -?\d+ -?\d+$} -
            {^(magic|tech ihp-sg13g2|magscale \d+ \d+|timestamp \d+)$} -
            {^string [A-Za-z_]+ .*$} {}
            {^<< [a-z0-9_]+ >>$} {
                set name [lindex $line 1]
                if {$name ni {checkpaint labels properties end} && [tech layers $name] eq ""} {
                    fail "layout $path line $number names an unknown layer $name"
                }
            }
            {^port \d+ [nsew]+ \S+ \S+$} {
                if {$label ne ""} {
                    lappend ports $label
                }
            }
            {^flabel \S+ -?\d+ -?\d+ -?\d+ -?\d+ \d+ \S+ \d+ \d+ \d+ \d+ \S+$} {
                set label [lindex $line end]
                continue
            }
            default {
                fail "layout $path line $number is not understood: [string range $line 0 59]"
            }
        }
        set label ""
    }
    return [lsort -unique $ports]
}

# LOAD AND CHECK
proc layout::open_cell {cell} {
    set mag [file join mag $cell.mag]
    set labelled [read_text $mag]
    set ports [schematic_ports [file join cdl $cell.cdl] $cell]
    foreach port $ports {
        if {$port ni $labelled} {
            fail "layout $mag has no port label for $port"
        }
    }

    addpath mag
    if {[catch {load $cell -silent} message]} {
        fail "layout $mag does not load: $message"
    }
    select top cell
    if {[llength [box values]] != 4 || [lindex [box values] 2] <= [lindex [box values] 0]} {
        fail "layout $mag loaded empty"
    }
    if {[catch {property FIXED_BBOX} box] || [llength $box] != 4} {
        fail "layout $mag has no FIXED_BBOX outline"
    }
    return $ports
}

# WRITE BY RENAME
proc layout::finish {temporary path} {
    if {![file exists $temporary] || [file size $temporary] == 0} {
        file delete -force $temporary
        fail "no output was written for $path"
    }
    file mkdir [file dirname $path]
    file rename -force $temporary $path
}
