set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches divider.tcl]
source [file join $root benches search.tcl]
source [file join $root benches wave.tcl]
foreach name {corners decks arcs pulse leakage liberty constraint presc} {
    source [file join $root char $name.tcl]
}

namespace eval char {
    variable library sn13_dividers
    variable limits [file join $::root signoff dividers.limits.toml]
    variable lef [file join $::root build lef]
    variable work [file join $::root build char]
    variable runs 0
}

# INPUTS
proc char::area {path cell} {
    if {![file isfile $path]} {
        return -code error "LEF $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp "MACRO\\s+$cell\\s.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $text -> width height]
        || ![string is double -strict $width] || ![string is double -strict $height]} {
        return -code error "LEF $path gives no SIZE for $cell"
    }
    expr {$width * $height}
}

# CPU seconds of this process and of the children it has waited for
proc char::cpu {} {
    set channel [open /proc/self/stat r]
    set fields [split [lindex [split [read $channel] )] end]]
    close $channel
    set ticks [exec getconf CLK_TCK]
    set own [expr {[lindex $fields 12] + [lindex $fields 13]}]
    set children [expr {[lindex $fields 14] + [lindex $fields 15]}]
    list [expr {double($own) / $ticks}] [expr {double($children) / $ticks}]
}

# RUNS
proc char::run {folders workers} {
    variable runs
    incr runs [llength $folders]
    divider::run $folders $workers
}

# Coroutines that yield {run folder} and end with {done result}, run in
# lockstep so that each round's runs share the workers
proc char::drive {jobs workers} {
    set waiting {}
    set results {}
    set index 0
    foreach {key command} $jobs {
        set name ::char::job[incr index]
        set reply [coroutine $name {*}$command]
        lassign $reply kind value
        if {$kind eq "run"} {
            dict set waiting $name [list $key $value]
        } else {
            dict set results $key $value
        }
    }
    while {[dict size $waiting]} {
        run [lmap entry [dict values $waiting] {lindex $entry 1}] $workers
        set current $waiting
        set waiting {}
        dict for {name entry} $current {
            set key [lindex $entry 0]
            if {[catch {$name} reply]} {
                return -code error "$key: $reply"
            }
            lassign $reply kind value
            if {$kind eq "run"} {
                dict set waiting $name [list $key $value]
            } else {
                dict set results $key $value
            }
        }
    }
    return $results
}

proc char::stage {name started folders} {
    puts [format "%-28s %4d runs, %6.1f s" $name $folders [expr {([clock milliseconds] - $started) / 1000.0}]]
    flush stdout
}

# CHARACTERISATION
proc char::main {argv} {
    global env
    variable library
    variable limits
    variable lef
    variable work
    variable runs

    # ARGUMENTS
    set workers [divider::cores]
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        switch -- $option {
            -workers {set workers $value}
            -limits {set limits $value}
            -lef {set lef $value}
            -work {set work $value}
            default {return -code error "unknown option $option"}
        }
    }
    if {[llength $argv] < 2} {
        return -code error "usage: tclsh char/char.tcl ?-workers N? ?-limits FILE? ?-lef DIR? ?-work DIR? OUTDIR NETLIST..."
    }
    set argv [lassign $argv out]
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    set corners [corners::read $limits]
    set started [clock milliseconds]

    set cells {}
    foreach netlist $argv {
        set cell [file rootname [file tail $netlist]]
        set prescaler [presc::is $cell]
        lappend cells [dict create name $cell netlist [file normalize $netlist] \
            area [area [file join $lef $cell.lef] $cell] nets [decks::nets $netlist $cell] \
            prescaler $prescaler start [expr {$prescaler ? $presc::start : $divider::start}] \
            mc [expr {$prescaler ? $presc::mc : ""}]]
    }

    # STAGE 1, ARCS AND LEAKAGE STATES
    set folders {}
    set jobs {}
    foreach corner $corners {
        set name [dict get $corner name]
        set vdd [dict get $corner vdd]
        set models [corners::models $corner $env(PDK_ROOT)]
        foreach cell $cells {
            set cellname [dict get $cell name]
            set netlist [dict get $cell netlist]
            set start [dict get $cell start]
            set mc [dict get $cell mc]
            set base [file join $work $name $cellname]
            set i 0
            foreach slew $arcs::slews {
                set j 0
                foreach load [arcs::grid $cellname] {
                    set folder [file join $base arc_${i}_$j]
                    divider::prepare $folder [arcs::deck $models $netlist $cellname $vdd $start $slew $load $mc]
                    lappend folders $folder
                    lappend jobs [list arc $name $cellname $i $j $folder]
                    incr j
                }
                incr i
            }

            # Leakage states start from power-up, as signoff's do.
            set k 0
            foreach run [leakage::runs [dict get $cell prescaler]] {
                lassign $run level samples
                set folder [file join $base leakage_states_$k]
                divider::prepare $folder [leakage::transient $models $netlist $cellname $vdd \
                    [expr {[dict get $cell prescaler] ? $prescaler::start : $divider::start}] \
                    [dict get $cell nets] $level $samples]
                lappend folders $folder
                lappend jobs [list states $name $cellname $k {} $folder]
                incr k
            }
            if {[dict get $cell prescaler]} {
                set folder [file join $base mc]
                divider::prepare $folder [presc::deck $models $netlist $cellname $vdd]
                lappend folders $folder
                lappend jobs [list mc $name $cellname {} {} $folder]
            }
        }
    }
    set before [clock milliseconds]
    run $folders $workers
    stage "arcs and leakage states" $before [llength $folders]

    set points {}
    set states {}
    set inputs {}
    foreach job $jobs {
        lassign $job kind name cellname i j folder
        set corner [corners::find $corners $name]
        set vdd [dict get $corner vdd]
        divider::check $folder
        if {$kind eq "states"} {
            foreach cell $cells {
                if {[dict get $cell name] eq $cellname} {
                    lassign [lindex [leakage::runs [dict get $cell prescaler]] $i] level samples list
                    set found [leakage::states $folder $vdd [dict get $cell nets] $list $level]
                    if {[dict exists $states $name $cellname]} {
                        set found [list {*}[dict get $states $name $cellname] {*}$found]
                    }
                    dict set states $name $cellname $found
                }
            }
            continue
        }
        if {$kind eq "mc"} {
            dict set inputs $name $cellname [presc::measure $folder $vdd]
            continue
        }
        set slew [lindex $arcs::slews $i]
        set load [lindex [arcs::grid $cellname] $j]
        set where "$cellname at $name, [liberty::point $slew $load] (run in $folder)"
        dict set points $name $cellname "$i $j" [arcs::accept $where [arcs::measure $folder $vdd $slew $load]]
    }

    # STAGE 2, LEAKAGE AND PULSE WIDTHS
    set jobs {}
    set folders {}
    foreach corner $corners {
        set name [dict get $corner name]
        set vdd [dict get $corner vdd]
        set models [corners::models $corner $env(PDK_ROOT)]
        foreach cell $cells {
            set cellname [dict get $cell name]
            set netlist [dict get $cell netlist]
            set base [file join $work $name $cellname]
            set folder [file join $base leakage]
            divider::prepare $folder [leakage::deck $models $netlist $cellname $vdd [dict get $states $name $cellname]]
            lappend jobs [list leakage $name $cellname] [list char::once $folder]

            # Pulses start from power-up, as the benches do.
            set start [expr {[dict get $cell prescaler] ? $prescaler::start : $divider::start}]
            foreach side {high low} {
                set k 0
                foreach slew $pulse::slews {
                    foreach mode [pulse::modes [dict get $cell prescaler]] {
                        set label [lindex $mode 0]
                        lappend jobs [list pulse $name $cellname $side $k $label] \
                            [list pulse::search [file join $base pulse_${side}_${k}_$label] $models $netlist \
                                $cellname $vdd $start $side $slew $mode [dict get $cell prescaler]]
                    }
                    incr k
                }
            }
        }
    }
    set before [clock milliseconds]
    set count $runs
    set results [drive $jobs $workers]
    stage "leakage and pulse widths" $before [expr {$runs - $count}]

    # STAGE 3, SETUP AND HOLD OF MC
    set constraints {}
    set before [clock milliseconds]
    set count 0
    foreach corner $corners {
        set name [dict get $corner name]
        set vdd [dict get $corner vdd]
        foreach cell $cells {
            if {![dict get $cell prescaler]} {
                continue
            }
            set cellname [dict get $cell name]
            set folder [file join $work $name $cellname constraint]
            file delete -force $folder
            set includes [list {*}[corners::models $corner $env(PDK_ROOT)] ".include [dict get $cell netlist]"]
            set found [constraint::grid $includes $vdd $folder $presc::slews $workers]
            dict set constraints $name $cellname [presc::constraints $found]
            incr count [llength [glob -nocomplain -type d [file join $folder *]]]
        }
    }
    incr runs $count
    stage "setup and hold of MC" $before $count

    # LIBERTY
    foreach corner $corners {
        set name [dict get $corner name]
        set vdd [dict get $corner vdd]
        set described {}
        foreach cell $cells {
            set cellname [dict get $cell name]
            set list {}
            foreach run [leakage::runs [dict get $cell prescaler]] {
                foreach state [lindex $run 2] {
                    lappend list [lrange $state 1 end]
                }
            }
            set leakage [leakage::measure [file join [dict get $results [list leakage $name $cellname]] run.log] \
                $vdd $list]
            foreach state $leakage {
                if {![dict get $state kept]} {
                    puts "note: $cellname at $name loses state [dict get $state when] at the DC operating point"
                }
            }
            set widths {}
            foreach side {high low} {
                set values {}
                set k 0
                foreach slew $pulse::slews {
                    set widest 0.0
                    foreach mode [pulse::modes [dict get $cell prescaler]] {
                        set found [dict get $results [list pulse $name $cellname $side $k [lindex $mode 0]]]
                        if {[dict get $found bound] ne "exact"} {
                            puts [format "note: %s at %s passes a %s pulse of %.4g ps at slew %g ps, the narrowest tried" \
                                $cellname $name $side [expr {[dict get $found width] * 1e12}] [expr {$slew * 1e12}]]
                        }
                        set widest [expr {max($widest, [dict get $found width])}]
                    }
                    lappend values $widest
                    incr k
                }
                dict set widths $side $values
            }

            set cellpoints [dict get $points $name $cellname]
            set loads [arcs::grid $cellname]

            # The first rising edge leaves the power-up state, while before
            # every later one QB floats above VDD (1.18 V against 1.08 V at ss),
            # and the later edges are slower. The tables hold the third edge.
            set spread 0.0
            set at "every point"
            dict for {key measured} $cellpoints {
                set ratio [expr {1.0 - [dict get $measured first_rise] / [dict get $measured cell_rise]}]
                if {abs($ratio) > abs($spread)} {
                    set spread $ratio
                    set at [liberty::point [lindex $arcs::slews [lindex $key 0]] [lindex $loads [lindex $key 1]]]
                }
            }
            puts [format "note: %s at %s: the first rising edge from its start state is up to %.1f %% faster than the third (%s)" \
                $cellname $name [expr {100 * $spread}] $at]
            set rise {}
            set fall {}
            set falls {}
            dict for {key measured} $cellpoints {
                lappend rise [dict get $measured charge_rise_power] [dict get $measured charge_fall_power]
                lappend fall [dict get $measured charge_fall_edge_low] [dict get $measured charge_fall_edge_high]
            }
            for {set i 0} {$i < [llength $arcs::slews]} {incr i} {
                set sum 0.0
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    set sum [expr {$sum + [dict get $cellpoints "$i $j" clock_fall_power]}]
                }
                lappend falls [expr {$sum / [llength $loads]}]
            }
            set entry [dict create name $cellname area [dict get $cell area] loads $loads points $cellpoints \
                pulse $widths capacitance [dict create rise $rise fall $fall] leakage $leakage \
                clock_fall_power $falls]
            if {[dict get $cell prescaler]} {
                dict set entry mc [dict merge [dict get $inputs $name $cellname] \
                    [dict create slews $presc::slews constraints [dict get $constraints $name $cellname]]]
            }
            lappend described $entry
        }
        set path [file join $out ${library}_$name.lib]
        liberty::write $path [dict create name ${library}_$name corner $name vdd $vdd \
            temp [dict get $corner temp] slews $arcs::slews loads $arcs::loads \
            pulse_slews $pulse::slews cells $described]
        puts "wrote $path"
    }

    lassign [cpu] own children
    puts [format "characterised %d cells at %d corners in %d runs: %.1f s wall, %.1f s CPU (%.1f s in the runs)" \
        [llength $cells] [llength $corners] $runs [expr {([clock milliseconds] - $started) / 1000.0}] \
        [expr {$own + $children}] $children]
}

# A single run as a coroutine job
proc char::once {folder} {
    yield [list run $folder]
    if {[divider::status $folder] ne "0"} {
        return -code error "ngspice failed in $folder, see [file join $folder run.log]"
    }
    return [list done $folder]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
