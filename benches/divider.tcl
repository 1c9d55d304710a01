namespace eval divider {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # power-up state, as in signoff/dividers.toml
    variable start {QB vdd Y vdd X 0}

    # window in input cycles
    variable settle 4
    variable count 16

    # Largest time step. A hundredth of a period was too coarse below 1 GHz:
    # at 20 MHz, ff and 125 C, a 500 ps step held the x1's Q at 0.81 of VDD
    # where 2 ps gives 0.914 (doc/dividers.md, "Integration method").
    variable largest_step 10e-12
}

source [file join $divider::root benches passrule.tcl]
source [file join $divider::root benches energy.tcl]
source [file join $divider::root benches search.tcl]

# SCHEMATIC
# The kit's transistors are subcircuits, so every M line becomes an X line.
proc divider::subcircuit {path cell {widths {}}} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text

    set lines {}
    set inside 0
    set used {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {!$inside} {
            if {$keyword eq ".subckt" && [string equal -nocase [lindex $fields 1] $cell]} {
                set inside 1
                lappend lines $line
            }
            continue
        }

        if {[string match m* $keyword]} {
            set device [lindex $fields 0]
            dict for {name width} $widths {
                if {[string equal -nocase $name $device]} {
                    if {![regsub -nocase {\mw=\S+} $line "w=$width" line]} {
                        return -code error "$device in $path has no width to override"
                    }
                    lappend used $name
                }
            }
            set line X$line
        }
        lappend lines $line

        if {$keyword eq ".ends"} {
            break
        }
    }

    if {!$inside} {
        return -code error "$path holds no subcircuit $cell"
    }
    if {$keyword ne ".ends"} {
        return -code error "subcircuit $cell in $path has no .ends"
    }
    foreach name [dict keys $widths] {
        if {$name ni $used} {
            return -code error "subcircuit $cell in $path has no device $name"
        }
    }
    return [join $lines \n]
}

# DECK
# Options: -start with net and level pairs for .ic, empty to leave the state
# to the operating point, -supply with a file for the current drawn from VDD,
# -mc with the source of a prescaler's MC (a level or a pwl), and -count with
# the judged cycles.
proc divider::deck {includes cell vdd frequency edge load {temp ""} args} {
    variable settle
    variable count

    set options [dict create -start $divider::start -supply "" -mc "" -count $count]
    if {[llength $args] % 2} {
        return -code error "options must come in pairs, got \"$args\""
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            return -code error "unknown option \"$option\", expected -start, -supply, -mc or -count"
        }
        dict set options $option $value
    }
    set start [dict get $options -start]
    set supply [dict get $options -supply]
    set mc [dict get $options -mc]
    set cycles [dict get $options -count]
    if {![regexp {^[1-9]\d*$} $cycles]} {
        return -code error "-count must be a positive whole number, got \"$cycles\""
    }
    if {[llength $start] % 2} {
        return -code error "-start must hold net and level pairs, got \"$start\""
    }

    set period [expr {1.0 / $frequency}]
    set ramp [expr {$edge / 0.6}]
    if {$ramp > $period / 2 * (1 + 1e-9)} {
        return -code error [format "a %g s ramp does not fit in half of a %g s period" $ramp $period]
    }

    # 50 % point of the first rising edge at half a period
    set delay [expr {($period - $ramp) / 2}]

    # ngspice reads a pulse width of zero as the whole run, so a triangular
    # clock keeps a flat top of 1 fs.
    set width [expr {max(1e-15, $period / 2 - $ramp)}]
    set stop [expr {($settle + $cycles) * $period}]
    set step [expr {min($period / 100, $divider::largest_step)}]

    set lines [list "* $cell divider, [format %g $frequency] Hz"]
    lappend lines {*}$includes ""
    if {$mc eq ""} {
        lappend lines "xdut clk q vdd 0 $cell"
    } else {
        lappend lines "xdut clk mc q vdd 0 $cell" "vmc mc 0 $mc"
    }
    lappend lines "vvdd vdd 0 $vdd"
    lappend lines [format "vclk clk 0 pulse(0 %s %.12g %.12g %.12g %.12g %.12g)" \
        $vdd $delay $ramp $ramp $width $period]
    lappend lines "cload q 0 $load"
    if {$temp ne ""} {
        lappend lines ".temp $temp"
    }

    set conditions {}
    foreach {net level} $start {
        if {$level eq "vdd"} {
            set level $vdd
        }
        lappend conditions "v(xdut.$net)=$level"
    }
    if {[llength $conditions]} {
        lappend lines ".ic [join $conditions]"
    }
    lappend lines [format ".tran %.12g %.12g 0 %.12g" $step $stop $step]

    # Nine digits of time repeat at fine steps past 1 us.
    lappend lines "" .control "set wr_singlescale" "set numdgt=12" run "wrdata wave.dat v(clk) v(q)"
    if {$supply ne ""} {
        # ngspice counts a source's current negative while it delivers.
        lappend lines "wrdata $supply -i(vvdd)"
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# Frequency in words, for run names
proc divider::label {frequency} {
    if {$frequency >= 1e9} {
        return [format "%g GHz" [expr {$frequency / 1e9}]]
    }
    format "%g MHz" [expr {$frequency / 1e6}]
}

# SIGNOFF INPUTS
# The variables that signoff sets for a command bench, with the includes of
# its decks. A missing variable or netlist stops the bench with its name.
proc divider::inputs {bench {extra {}}} {
    global env
    foreach name [list SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD {*}$extra] {
        if {![info exists env($name)]} {
            stop $bench "$name is not set"
        }
    }
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    if {![file isfile $netlist]} {
        stop $bench "netlist $netlist is missing"
    }
    # The header sets models and temperature, so the decks give no .temp.
    dict create vdd $env(SIGNOFF_VDD) netlist $netlist directory [file normalize $env(SIGNOFF_DIR)] \
        includes [list ".include [file normalize $env(SIGNOFF_HEADER)]" ".include $netlist"]
}

proc divider::stop {bench message} {
    puts stderr "$bench bench: $message"
    exit 1
}

# RUNS
proc divider::prepare {folder deck} {
    global env

    file delete -force $folder
    file mkdir $folder

    set channel [open [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] r]
    set init [read $channel]
    close $channel

    # OMP_NUM_THREADS does not reach ngspice, only this setting does.
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel $init
    puts $channel "set num_threads=1"
    close $channel

    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
}

# OMP_NUM_THREADS=1, which signoff sets, makes nproc print 1.
proc divider::cores {} {
    exec env -u OMP_NUM_THREADS nproc
}

# Signoff starts a bench once for each corner and temperature, all at
# once, so each of them takes its share of the cores and never less than one.
proc divider::workers {instances} {
    expr {max(1, [cores] / $instances)}
}

# Run ngspice in each prepared folder, at most workers runs at once.
proc divider::run {folders {workers ""}} {
    if {![llength $folders]} {
        return
    }
    if {$workers eq ""} {
        set workers [cores]
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        return -code error "workers must be a whole number of at least 1, got \"$workers\""
    }
    set script {
        cd "$1" || exit 1
        PDK=ihp-sg13g2 ngspice -b deck.sp > run.log 2>&1
        echo $? > status
    }
    set paths {}
    foreach folder $folders {
        lappend paths [file normalize $folder]
    }
    exec xargs -0 -n 1 -P $workers sh -c $script sh << [join $paths \0]
}

# Exit status that a run wrote, empty where it wrote none
proc divider::status {folder} {
    set path [file join $folder status]
    if {![file isfile $path]} {
        return ""
    }
    set channel [open $path r]
    set status [string trim [read $channel]]
    close $channel
    return $status
}

proc divider::check {folder} {
    set log [file join $folder run.log]
    if {[status $folder] ne "0"} {
        set problem "ngspice failed in $folder, see $log"
    } elseif {![file isfile [file join $folder wave.dat]]} {
        set problem "ngspice wrote no wave.dat in $folder, see $log"
    } else {
        return
    }

    set tail {}
    if {[file isfile $log]} {
        set channel [open $log r]
        foreach line [split [read $channel] \n] {
            if {[string trim $line] ne ""} {
                lappend tail $line
            }
        }
        close $channel
    }
    return -code error "$problem\n[join [lrange $tail end-9 end] \n]"
}

proc divider::simulate {folder deck} {
    prepare $folder $deck
    run [list $folder]
    check $folder
}

# VERDICT
proc divider::judge {folder vdd frequency} {
    variable settle
    variable count
    passrule::judge [file join $folder wave.dat] $vdd [expr {1.0 / $frequency}] $settle $count $count
}

# Energy per input cycle from VDD over the judged window, from a run whose
# deck was written with -supply file
proc divider::energy {folder file vdd frequency} {
    variable settle
    variable count
    energy::per_cycle [file join $folder $file] $vdd [expr {1.0 / $frequency}] $settle $count
}

# FMAX
# Highest frequency at which test passes, by log bisection over low to high.
# The deck refuses a clock whose ramp does not fit in half a period, so a
# cell that still divides at the high end has only a lower bound.
proc divider::fmax {name low high steps test} {
    if {[catch {search::bisect $low $high $steps $test} result options]} {
        if {[dict get $options -errorcode] eq {SEARCH LOW}} {
            return -code error [format "%s fails the pass rule at %g GHz, the low end of the bracket" \
                $name [expr {$low / 1e9}]]
        }
        return -options $options $result
    }
    if {[dict get $result bound] eq "lower"} {
        puts [format "%s still divides at %g GHz, the high end of the bracket, so its fmax is a lower bound" \
            $name [expr {$high / 1e9}]]
    }
    dict get $result value
}
