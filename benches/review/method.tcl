set benches [file dirname [file dirname [file normalize [info script]]]]
source [file join $benches hold.tcl]
source [file join $benches prescaler.tcl]
foreach name {corners decks arcs presc} {
    source [file join $divider::root char $name.tcl]
}

if {[llength $argv]} {
    puts stderr "usage: tclsh benches/review/method.tcl, with no arguments, after make layout"
    exit 1
}
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set folder [file join $divider::root build review method]
set workers 2
set runs 0
set started [clock milliseconds]

# Change past which the two methods differ: 2 % of a delay, slew or energy,
# 0.02 of VDD in a level. A search differs past its own resolution.
set tolerance 0.02

# CORNERS
set corners [corners::read [file join $divider::root signoff dividers.limits.toml]]
set tt [corners::find $corners tt]
set ss [corners::find $corners ss]
set ff_hot [dict replace [corners::find $corners ff] temp 125]

proc includes {corner cell} {
    set netlist [file join $divider::root build extracted $cell.spice]
    if {![file isfile $netlist]} {
        return -code error "$netlist is missing, run make layout"
    }
    list {*}[corners::models $corner $::env(PDK_ROOT)] ".include $netlist"
}

# METHODS
# Gear's method is one options line under the title. A fine run caps the
# step at a fifth of the deck's own largest step and at 5 ps.
set methods {trapezoidal gear}
set fine_methods {trapezoidal_fine gear_fine}

proc variant {deck method} {
    if {$method ni {trapezoidal gear trapezoidal_fine gear_fine}} {
        return -code error "unknown method \"$method\""
    }
    if {[string match *_fine $method]} {
        if {![regexp -line {^\.tran (\S+) (\S+) 0 (\S+)$} $deck line first stop largest]} {
            return -code error "deck has no .tran line to refine"
        }
        set step [expr {min(5e-12, $largest / 5)}]
        set tran [format ".tran %.12g %.12g 0 %.12g" [expr {min($first, $step)}] $stop $step]
        set deck [string map [list $line $tran] $deck]
    }
    if {[string match gear* $method]} {
        set lines [split $deck \n]
        set deck [join [linsert $lines 1 ".options method=gear"] \n]
    }
    return $deck
}

proc simulate {decks} {
    set folders {}
    dict for {path deck} $decks {
        divider::prepare $path $deck
        lappend folders $path
    }
    incr ::runs [llength $folders]
    divider::run $folders $::workers
    foreach path $folders {
        divider::check $path
    }
}

# SEARCHES
# Each search is keyed by case and method and runs beside the others through
# hold::search, with the bracket and steps of its bench.
set searches [dict create \
    x1_fmax [dict create kind fmax cell sn_tspcdiv2_x1 corner $ss load 10e-15 \
        low 0.25e9 high 7.5e9 resolution 1.01] \
    presc_div3_fmax [dict create kind fmax cell $prescaler::cell mode div3 corner $ss load 10e-15 \
        low 0.25e9 high 7.5e9 resolution 1.01] \
    x1_hold [dict create kind hold cell sn_tspcdiv2_x1 corner $ff_hot load 10e-15 \
        low $hold::shortest high $hold::window resolution $hold::resolution phase low state 1]]

proc trials {asked} {
    global searches folder
    set decks {}
    set settings {}
    foreach pair $asked {
        lassign $pair key value
        lassign $key name method
        set case [dict get $searches $name]
        set cell [dict get $case cell]
        set vdd [dict get $case corner vdd]
        set includes [includes [dict get $case corner] $cell]
        dict incr ::trial $key
        set path [file join $folder $name $method [format run%02d [dict get $::trial $key]]]
        if {[dict get $case kind] eq "hold"} {
            set schedule [hold::schedule [dict get $case phase] [dict get $case state] $value]
            set deck [hold::deck $includes $cell $vdd $schedule {} [dict get $case load]]
            lappend settings [list hold $path $vdd $schedule]
        } elseif {[dict exists $case mode]} {
            set deck [prescaler::deck $includes [dict get $case mode] $vdd $value 40e-12 [dict get $case load]]
            lappend settings [list mode $path $vdd $value [dict get $case mode]]
        } else {
            set deck [divider::deck $includes $cell $vdd $value 40e-12 [dict get $case load]]
            lappend settings [list divider $path $vdd $value]
        }
        dict set decks $path [variant $deck $method]
    }
    simulate $decks

    lmap setting $settings {
        lassign $setting kind path vdd value mode
        switch -- $kind {
            hold {hold::judge $path $vdd $value}
            mode {prescaler::judge $path $mode $vdd $value}
            divider {divider::judge $path $vdd $value}
        }
    }
}

proc search {names methods} {
    global searches
    set found {}
    foreach bracket {fmax hold} {
        set keys {}
        foreach name $names {
            if {[dict get $searches $name kind] ne $bracket} {
                continue
            }
            foreach method $methods {
                lappend keys [list $name $method]
            }
        }
        if {![llength $keys]} {
            continue
        }
        set case [dict get $searches [lindex $keys 0 0]]
        set low [dict get $case low]
        set high [dict get $case high]
        set steps [search::steps $low $high [dict get $case resolution]]
        set found [dict merge $found [hold::search $keys $low $high $steps ::trials]]
    }
    return $found
}

# SINGLE RUNS
# Each returns its figures by name, or a reason where its Q sequence is wrong.
set singles [dict create \
    x1_slow_clock [dict create kind slow cell sn_tspcdiv2_x1 corner $ff_hot] \
    x1_arcs [dict create kind arcs cell sn_tspcdiv2_x1 corner $tt start $divider::start mc ""] \
    presc_arcs [dict create kind arcs cell $prescaler::cell corner $tt start $presc::start mc $presc::mc] \
    x1_energy [dict create kind energy cell sn_tspcdiv2_x1 corner $tt]]

proc single_deck {case} {
    set cell [dict get $case cell]
    set corner [dict get $case corner]
    set vdd [dict get $corner vdd]
    set includes [includes $corner $cell]
    switch -- [dict get $case kind] {
        slow {
            return [divider::deck $includes $cell $vdd 20e6 150e-12 10e-15]
        }
        arcs {
            set netlist [lindex $includes end 1]
            return [arcs::deck [lrange $includes 0 end-1] $netlist $cell $vdd [dict get $case start] \
                [lindex $arcs::slews 0] [lindex $arcs::loads 0] [dict get $case mc]]
        }
        energy {
            return [divider::deck $includes $cell $vdd 1e9 40e-12 10e-15 "" -supply supply.dat]
        }
    }
}

proc single_read {case path} {
    set vdd [dict get $case corner vdd]
    switch -- [dict get $case kind] {
        slow {
            set result [divider::judge $path $vdd 20e6]
            return [dict create pass [dict get $result pass] reason [dict get $result reason] \
                worst_high [dict get $result worst_high] worst_low [dict get $result worst_low]]
        }
        arcs {
            set slew [lindex $arcs::slews 0]
            set result [arcs::measure $path $vdd $slew [lindex $arcs::loads 0]]
            set sequence [dict get $result sequence]
            if {![dict get $sequence pass]} {
                return [dict create pass 0 reason [dict get $sequence reason]]
            }
            set figures [dict create pass 1 reason ""]
            foreach name {cell_rise rise_transition cell_fall fall_transition} {
                dict set figures $name [dict get $result $name]
            }
            return $figures
        }
        energy {
            set result [divider::judge $path $vdd 1e9]
            if {![dict get $result pass]} {
                return [dict create pass 0 reason [dict get $result reason]]
            }
            return [dict create pass 1 reason "" energy [divider::energy $path supply.dat $vdd 1e9]]
        }
    }
}

proc single {names methods} {
    global singles folder
    set decks {}
    set paths {}
    foreach name $names {
        set deck [single_deck [dict get $singles $name]]
        foreach method $methods {
            set path [file join $folder $name $method]
            dict set decks $path [variant $deck $method]
            dict set paths [list $name $method] $path
        }
    }
    simulate $decks
    set found {}
    dict for {key path} $paths {
        dict set found $key [single_read [dict get $singles [lindex $key 0]] $path]
    }
    return $found
}

# COMPARISON
# Figures of a case as label, key, scale and format. A search's key is its
# value, and verdict stands for the pass rule's verdict.
proc figures {name} {
    global searches singles
    if {[dict exists $searches $name]} {
        if {[dict get $searches $name kind] eq "hold"} {
            return {{"hold (ns)" value 1e9 %.4g}}
        }
        return {{"fmax (GHz)" value 1e-9 %.4g}}
    }
    dict get {
        slow {{verdict verdict 1 ""} {"worst high (of VDD)" worst_high 1 %.4f}
            {"worst low (of VDD)" worst_low 1 %.4f}}
        arcs {{"CLK to Q rise (ps)" cell_rise 1e12 %.2f} {"Q rise slew (ps)" rise_transition 1e12 %.2f}
            {"CLK to Q fall (ps)" cell_fall 1e12 %.2f} {"Q fall slew (ps)" fall_transition 1e12 %.2f}}
        energy {{"energy per cycle (fJ)" energy 1e15 %.2f}}
    } [dict get $singles $name kind]
}

# Text and value of one figure of one method. The value is empty where
# there is no number, because the Q sequence was wrong.
proc reading {name found method figure} {
    lassign $figure label key scale digits
    set result [dict get $found [list $name $method]]
    if {[dict exists $result bound]} {
        set value [expr {[dict get $result value] * $scale}]
        set text [format $digits $value]
        if {[dict get $result bound] eq "lower"} {
            set text "at least $text"
        }
        return [list $text $value]
    }
    if {$key eq "verdict"} {
        return [list [expr {[dict get $result pass] ? "passes" : "fails, [dict get $result reason]"}] ""]
    }
    if {![dict exists $result $key]} {
        return [list "wrong Q sequence, [dict get $result reason]" ""]
    }
    set value [expr {[dict get $result $key] * $scale}]
    list [format $digits $value] $value
}

# Change from trapezoidal to Gear, and whether it is past the limits
proc change {name found figure} {
    global searches tolerance
    set results [lmap method {trapezoidal gear} {dict get $found [list $name $method]}]
    set values [lmap method {trapezoidal gear} {lindex [reading $name $found $method $figure] 1}]
    lassign $values first second
    if {[dict exists $searches $name]} {
        set bounds [lmap result $results {dict get $result bound}]
        set differs [expr {max($first, $second) / min($first, $second) > [dict get $searches $name resolution]
            || [lindex $bounds 0] ne [lindex $bounds 1]}]
        return [list [format "%+.2f %%" [expr {100 * ($second / $first - 1)}]] $differs]
    }
    set verdicts [lmap result $results {dict get $result pass}]
    set flips [expr {[lindex $verdicts 0] != [lindex $verdicts 1]}]
    if {$first eq "" || $second eq ""} {
        return [list "" $flips]
    }
    if {[lindex $figure 1] in {worst_high worst_low}} {
        set step [expr {$second - $first}]
        return [list [format "%+.4f" $step] [expr {$flips || abs($step) > $tolerance}]]
    }
    set ratio [expr {$second / $first - 1}]
    list [format "%+.2f %%" [expr {100 * $ratio}]] [expr {$flips || abs($ratio) > $tolerance}]
}

# Method whose figure lies nearer the fine trapezoidal one
proc nearer {name found figure} {
    lassign [lmap method {trapezoidal gear trapezoidal_fine} {
        lindex [reading $name $found $method $figure] 1
    }] trapezoidal gear fine
    if {$trapezoidal eq "" || $gear eq "" || $fine eq ""} {
        return ""
    }
    set off_trapezoidal [expr {abs($trapezoidal - $fine)}]
    set off_gear [expr {abs($gear - $fine)}]
    if {$off_trapezoidal == $off_gear} {
        return both
    }
    expr {$off_gear < $off_trapezoidal ? "Gear" : "trapezoidal"}
}

# RUNS
set titles [dict create \
    x1_fmax "x1 fmax, ss, 125 C, 10 fF" \
    presc_div3_fmax "prescaler by 3 fmax, ss, 125 C, 10 fF" \
    x1_slow_clock "x1 at 20 MHz, 150 ps edges, ff, 125 C" \
    x1_hold "x1 hold, CLK low with Q at 1, ff, 125 C" \
    x1_arcs "x1 arc, tt, 10 ps, 1 fF" \
    presc_arcs "prescaler arc, tt, 10 ps, 1 fF" \
    x1_energy "x1 energy, tt, 1 GHz"]

if {[catch {
    file delete -force $folder
    set trial {}
    set found [search [dict keys $searches] $methods]
    set found [dict merge $found [single [dict keys $singles] $methods]]
    puts "$runs runs with both methods"
    flush stdout

    # FINE RERUNS
    set rerun {}
    dict for {name title} $titles {
        foreach figure [figures $name] {
            if {[lindex [change $name $found $figure] 1] && $name ni $rerun} {
                lappend rerun $name
            }
        }
    }
    set fine_searches [lmap name $rerun {expr {[dict exists $searches $name] ? $name : [continue]}}]
    set fine_singles [lmap name $rerun {expr {[dict exists $singles $name] ? $name : [continue]}}]
    if {[llength $fine_searches]} {
        set found [dict merge $found [search $fine_searches $fine_methods]]
    }
    if {[llength $fine_singles]} {
        set found [dict merge $found [single $fine_singles $fine_methods]]
    }

    # TABLE
    set lines {}
    lappend lines "" "| case | figure | trapezoidal | Gear | Gear less trapezoidal | trapezoidal, fine step | Gear, fine step | nearer the fine trapezoidal |" \
        "|---|---|---|---|---|---|---|---|"
    dict for {name title} $titles {
        foreach figure [figures $name] {
            set cells [list $title [lindex $figure 0]]
            foreach method $methods {
                lappend cells [lindex [reading $name $found $method $figure] 0]
            }
            lassign [change $name $found $figure] text differs
            lappend cells [expr {$differs ? "$text (differs)" : $text}]
            if {$name in $rerun} {
                foreach method $fine_methods {
                    lappend cells [lindex [reading $name $found $method $figure] 0]
                }
                lappend cells [nearer $name $found $figure]
            } else {
                lappend cells "" "" ""
            }
            lappend lines "| [join $cells " | "] |"
        }
    }
    puts [join $lines \n]
    puts ""
    puts [format "%d ngspice runs, at most %d at once, %.1f s" $runs $workers \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
} message]} {
    puts stderr "method review: $message"
    exit 1
}
