namespace eval nodes {
    variable script [file join [file dirname [file normalize [info script]]] spacing.py]
}

# LAYOUT
# Nodes and distances of the struck nets, from upset/spacing.py on the
# cell's GDS. Every struck net must come back with its node.
proc nodes::read {gds cdl cell nets} {
    global env
    variable script
    if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
        return -code error "PYTHON_EXE is not set, it must name a Python that imports klayout.db"
    }
    if {[catch {exec $env(PYTHON_EXE) $script $gds $cdl $cell {*}$nets 2>@1} output]} {
        return -code error "spacing reader failed on $cell: $output"
    }
    parse $output $nets
}

proc nodes::parse {output nets} {
    set found {}
    set members {}
    set distances {}
    set number 0
    foreach line [split $output \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        switch -- [lindex $fields 0] {
            net {
                if {[llength $fields] != 6 || [lindex $fields 2] ne "node" || [lindex $fields 4] ne "diffusion" ||
                        [lindex $fields 5] ni {yes no}} {
                    return -code error "spacing line $number is not a net line: $line"
                }
                dict set found [lindex $fields 1] [dict create node [lindex $fields 3] \
                    diffusion [expr {[lindex $fields 5] eq "yes"}]]
            }
            node {
                if {[llength $fields] < 3} {
                    return -code error "spacing line $number is not a node line: $line"
                }
                dict set members [lindex $fields 1] [lrange $fields 2 end]
            }
            distance {
                if {[llength $fields] != 4 || ![string is double -strict [lindex $fields 3]] ||
                        [lindex $fields 3] < 0} {
                    return -code error "spacing line $number is not a distance line: $line"
                }
                dict set distances [lsort [lrange $fields 1 2]] [lindex $fields 3]
            }
            default {
                return -code error "spacing line $number is not understood: $line"
            }
        }
    }
    foreach net $nets {
        if {![dict exists $found $net]} {
            return -code error "the spacing reader did not find struck net $net"
        }
        if {![dict exists $members [dict get $found $net node]]} {
            return -code error "the spacing reader gave net $net no node line"
        }
    }
    dict create nets $found nodes $members distances $distances
}

# SPACING
# A node is sensitive when its least Qcrit is below twice the cell's least,
# and the two least nodes always are. The spacing is the least distance
# between the diffusions of two sensitive nodes.
proc nodes::spacing {layout results} {
    set least {}
    dict for {net entry} [dict get $layout nets] {
        if {![dict exists $results $net]} {
            return -code error "net $net has no Qcrit"
        }
        set result [dict get $results $net]
        set charge [expr {[dict get $result bound] eq "exact" ? [dict get $result charge] : Inf}]
        set node [dict get $entry node]
        if {![dict exists $least $node] || $charge < [dict get $least $node]} {
            dict set least $node $charge
        }
    }
    set order [lsort -real -stride 2 -index 1 $least]
    if {[llength $order] < 4} {
        return -code error "fewer than two nodes"
    }
    set bottom [lindex $order 1]
    if {$bottom == Inf} {
        return -code error "every net survives 200 fC"
    }
    set sensitive {}
    set index 0
    foreach {node charge} $order {
        if {$index < 2 || $charge < 2 * $bottom} {
            lappend sensitive $node
        }
        incr index
    }

    set diffused {}
    foreach node $sensitive {
        set with 0
        dict for {net entry} [dict get $layout nets] {
            if {[dict get $entry node] eq $node && [dict get $entry diffusion]} {
                set with 1
            }
        }
        if {$with} {
            lappend diffused $node
        }
    }
    set distance ""
    set pair ""
    foreach first $diffused {
        foreach second $diffused {
            if {[string compare $first $second] >= 0} {
                continue
            }
            set key [lsort [list $first $second]]
            if {![dict exists $layout distances $key]} {
                return -code error "no distance between nodes $first and $second"
            }
            set value [dict get $layout distances $key]
            if {$distance eq "" || $value < $distance} {
                set distance $value
                set pair $key
            }
        }
    }
    if {$distance eq ""} {
        return -code error "fewer than two sensitive nodes have diffusion ([join $sensitive {, }])"
    }
    dict create least $least sensitive $sensitive distance $distance pair $pair
}
