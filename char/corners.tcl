namespace eval corners {
    variable keys {name process vdd temp res cap hbt}
}

# READ
# The [[corner]] tables of a signoff limits file. Only the keys of a corner
# are read, and a line inside a corner that is not one of them is an error.
proc corners::read {path} {
    variable keys
    if {![file isfile $path] || ![file readable $path]} {
        return -code error "limits file $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set result {}
    set corner ""
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {^\s*#.*$} $line "" line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> table]} {
            if {$corner ne ""} {
                lappend result [finish $path $corner]
            }
            set corner [expr {$table eq "corner" ? [dict create line $number] : ""}]
            continue
        }
        if {$corner eq ""} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+?)\s*(#.*)?$} $line -> key value]} {
            return -code error "$path line $number is not a key and value: $line"
        }
        if {$key ni $keys} {
            return -code error "$path line $number: unknown corner key $key"
        }
        if {[regexp {^"([^"]*)"$} $value -> string]} {
            set value $string
        } elseif {![string is double -strict $value]} {
            return -code error "$path line $number: $key has no plain value: $value"
        }
        dict set corner $key $value
    }
    if {$corner ne ""} {
        lappend result [finish $path $corner]
    }
    if {![llength $result]} {
        return -code error "$path holds no \[\[corner\]\]"
    }
    return $result
}

proc corners::finish {path corner} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            return -code error "$path: the corner at line [dict get $corner line] has no $key"
        }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            return -code error "$path: $key of corner [dict get $corner name] is not a number"
        }
    }
    if {!([dict get $corner vdd] > 0)} {
        return -code error "$path: vdd of corner [dict get $corner name] is not positive"
    }
    foreach key {res cap hbt} {
        if {![dict exists $corner $key]} {
            dict set corner $key typ
        }
    }
    dict unset corner line
    return $corner
}

proc corners::find {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    return -code error "no corner named $name"
}

# MODELS
# The lines that signoff writes ahead of a bench's netlist
proc corners::models {corner pdk_root} {
    set models [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]
    set process [dict get $corner process]
    return [list \
        ".lib [file join $models cornerMOSlv.lib] mos_$process" \
        ".lib [file join $models cornerMOShv.lib] mos_$process" \
        ".lib [file join $models cornerRES.lib] res_[dict get $corner res]" \
        ".lib [file join $models cornerCAP.lib] cap_[dict get $corner cap]" \
        ".lib [file join $models cornerHBT.lib] hbt_[dict get $corner hbt]" \
        ".lib [file join $models cornerDIO.lib] dio_$process" \
        ".include [file join $models sg13g2_bondpad.lib]" \
        ".option seed=1" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]"]
}
