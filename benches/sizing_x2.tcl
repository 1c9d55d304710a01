source [file join [file dirname [file normalize [info script]]] divider.tcl]

set cell sn_tspcdiv2_x2
set cdl [file join $divider::root cdl $cell.cdl]
set sweep [file join $divider::root build sizing_x2]
set edge 40e-12
set load 20e-15
set low 1e9
set high 6e9
set steps [search::steps $low $high 1.01]

# CANDIDATES
# Widths of the stage QB devices, the rest as in the schematic
set candidates {
    {x1 core} {MN4 0.6u MN5 0.6u MP4 1.2u}
    {wider pull-down} {MN4 0.7u MN5 0.7u MP4 1.2u}
    {pull-down 0.8} {MN4 0.8u MN5 0.8u MP4 1.2u}
    {wider pull-down and pull-up} {MN4 0.7u MN5 0.7u MP4 1.4u}
}

# SEARCHES
# One search for each candidate and temperature, side by side, each
# a coroutine that yields the frequency it wants judged.
proc searcher {name} {
    list done [divider::fmax $name $::low $::high $::steps ::ask]
}

proc ask {frequency} {
    yield [list ask $frequency]
}

set started [clock milliseconds]
set waiting {}
set found {}
set index 0
foreach {name widths} $candidates {
    set text [divider::subcircuit $cdl $cell $widths]
    foreach temp {125 -40} {
        set key [list $name $temp]
        dict set decks $key [list [list ".lib cornerMOSlv.lib mos_ss" $text] $temp]
        set coroutine ::search[incr index]
        dict set waiting $key [list $coroutine [lindex [coroutine $coroutine searcher $name] 1]]
    }
}
set round 0
while {[dict size $waiting]} {
    incr round
    set folders {}
    dict for {key entry} $waiting {
        lassign [dict get $decks $key] includes temp
        set folder [file join $sweep [string map {" " _} [join $key _]] round$round]
        divider::prepare $folder [divider::deck $includes $cell 1.08 [lindex $entry 1] $edge $load $temp]
        lappend folders $folder
    }
    divider::run $folders 2
    set current $waiting
    set waiting {}
    foreach {key entry} $current folder $folders {
        lassign $entry coroutine frequency
        divider::check $folder
        set answer [$coroutine [dict get [divider::judge $folder 1.08 $frequency] pass]]
        if {[lindex $answer 0] eq "done"} {
            dict set found $key [lindex $answer 1]
        } else {
            dict set waiting $key [list $coroutine [lindex $answer 1]]
        }
    }
}

# TABLE
puts "| candidate | MN4, MN5 (um) | MP4 (um) | ss, 125 C (GHz) | ss, -40 C (GHz) |"
puts "|---|---|---|---|---|"
foreach {name widths} $candidates {
    puts [format "| %s | %s | %s | %.3f | %.3f |" $name [string trimright [dict get $widths MN4] u] \
        [string trimright [dict get $widths MP4] u] \
        [expr {[dict get $found [list $name 125]] / 1e9}] [expr {[dict get $found [list $name -40]] / 1e9}]]
}
puts [format "%d rounds in %.1f s" $round [expr {([clock milliseconds] - $started) / 1000.0}]]
