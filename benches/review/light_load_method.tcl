source [file join [file dirname [file dirname [file normalize [info script]]]] light_load.tcl]

lassign $argv folder name
set source [file join $folder $name deck.sp]
if {[llength $argv] != 2 || ![file isfile $source]} {
    puts stderr "usage: tclsh benches/review/light_load_method.tcl FOLDER RUN, where FOLDER holds the light_load bench's runs of one corner and temperature"
    exit 1
}
set run ""
foreach candidate [light_load::runs] {
    if {[file tail [light_load::folder $folder $candidate]] eq $name} {
        set run $candidate
    }
}
if {$run eq ""} {
    puts stderr "$name is not a run of the light_load bench"
    exit 1
}

set channel [open $source r]
set deck [read $channel]
close $channel
if {![regexp -line {^vvdd vdd 0 (\S+)$} $deck -> vdd]} {
    puts stderr "$source has no VDD source"
    exit 1
}
if {![regexp -line {^\.tran \S+ (\S+) } $deck -> stop]} {
    puts stderr "$source has no .tran line"
    exit 1
}

# VARIANTS
# The bench's deck, which keeps the default trapezoidal method, the same deck
# with Gear's method, and trapezoidal with a fixed step of 5 ps.
set trapezoidal $deck
set gear [join [linsert [split $deck \n] 1 ".options method=gear"] \n]
set fine [regsub -line {^\.tran .*$} $trapezoidal [format ".tran 5e-12 %.12g 0 5e-12" $stop]]
set work [file join $divider::root build review light_load_method [file tail [file normalize $folder]] $name]
set folders {}
foreach {method text} [list trapezoidal $trapezoidal gear $gear "trapezoidal 5 ps" $fine] {
    set path [file join $work [string map {" " _} $method]]
    divider::prepare $path $text
    lappend folders $method $path
}
divider::run [dict values $folders] 2

# LEVELS
dict for {method path} $folders {
    set result [light_load::judge $run $path $vdd]
    puts [format "%s, %s: %s, settled high at least %.4f and settled low at most %.4f of VDD" \
        $name $method [expr {[dict get $result pass] ? "passes" : "fails: [dict get $result reason]"}] \
        [dict get $result settled_high] [dict get $result settled_low]]
}
