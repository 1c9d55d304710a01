source [file join [file dirname [file dirname [file normalize [info script]]]] benches prescaler.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches wave.tcl]
source [file join [file dirname [file normalize [info script]]] strike.tcl]

namespace eval upset {
    # clock
    variable period 1e-9
    variable edge 40e-12
    variable first 0.25e-9

    # Strike instants as fractions of a period after a rising edge. The scan
    # of upset/scan.tcl added 6.25 and 12.5 % to the middles of the two
    # phases (doc/upset.md, "Strike-time scan").
    variable instants {0.0625 0.125 0.25 0.75}

    # judged periods after a strike, and the largest move of a Q edge
    variable cycles 4
    variable moved 100e-12

    # Largest time step, from upset/step.tcl (doc/upset.md, "Time step").
    variable step 5e-12

    # charge search, in coulombs
    variable steps 8
    variable lowest 0.1e-15
    variable highest 200e-15
    variable widening 4.0
    variable test_charge 0.1e-15

    # The capacitance run reads the net's largest excursion this long after
    # the strike, by when the test charge has all been delivered.
    variable settle 300e-12

    # cells, their loads as in the divider bench, and their short names
    variable cells [dict create \
        sn_tspcdiv2_x1 {name x1 load 10e-15} \
        sn_tspcdiv2_x2 {name x2 load 20e-15} \
        sn_presc23_x1 {name presc load 10e-15} \
        sn_tspcdiv2_gr {name gr load 10e-15}]
    variable supplies {vdd vss}
    variable inputs {clk mc}

    # coroutines and round folders made so far, for unique names
    variable searches 0
    variable rounds 0
}

# NETS
# Every net of the cell's subcircuit in the netlist but the supplies and the
# input pins, lower case, in the order of first appearance.
proc upset::nets {path cell} {
    variable supplies
    variable inputs
    if {![file isfile $path]} {
        return -code error "netlist $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text

    set inside 0
    set found {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        set keyword [lindex $fields 0]
        if {!$inside} {
            if {$keyword eq ".subckt" && [lindex $fields 1] eq [string tolower $cell]} {
                set inside 1
                set ports [lrange $fields 2 end]
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 2
            break
        }
        switch -glob -- $keyword {
            "" - "\\**" {continue}
            x* - m* {set nodes [lrange $fields 1 4]}
            c* - r* {set nodes [lrange $fields 1 2]}
            default {return -code error "$path: unexpected line in $cell: [string range $line 0 59]"}
        }
        foreach node $nodes {
            if {$node ni $found} {
                lappend found $node
            }
        }
    }
    if {!$inside} {
        return -code error "$path holds no subcircuit $cell"
    }
    if {$inside != 2} {
        return -code error "subcircuit $cell in $path has no .ends"
    }
    foreach port $ports {
        if {$port ni $found} {
            lappend found $port
        }
    }
    lmap net $found {
        if {$net in $supplies || $net in $inputs} continue
        set net
    }
}

# CASES
# A divider toggles from the power-up state (Q at 0) on every rising edge, so
# Q is 1 after the first and 0 after the second. The prescaler runs 00, 10,
# 01, 00 by 3 and 00, 10, 01, 10 by 2 from its power-up state. The state is
# Q1 Q2, and Q carries Q2.
proc upset::cases {cell {instants ""}} {
    if {$instants eq ""} {
        set instants $upset::instants
    }
    if {$cell eq $prescaler::cell} {
        set periods {div2 {1 10 2 01} div3 {1 10 2 01 3 00}}
    } else {
        set periods {div2 {1 1 2 0}}
    }
    set cases {}
    dict for {mode pairs} $periods {
        foreach {number state} $pairs {
            foreach instant $instants {
                set percent [format %g [expr {$instant * 100}]]
                if {$cell eq $prescaler::cell} {
                    set name "$mode, state $state, $percent %"
                } else {
                    set name "Q at $state, $percent %"
                }
                lappend cases [dict create name $name mode $mode period $number state $state instant $instant]
            }
        }
    }
    return $cases
}

# Strike time and the end of the judged window. The window runs for the
# judged periods and then on to the middle of a clock phase, where no Q edge
# lies near its end.
proc upset::timing {case} {
    variable period
    variable first
    variable cycles
    set instant [dict get $case instant]
    set time [expr {$first + ([dict get $case period] - 1 + $instant) * $period}]
    set phase [expr {$instant - floor($instant)}]
    foreach quarter {0.25 0.75 1.25} {
        if {$quarter >= $phase - 1e-9} {
            break
        }
    }
    set end [expr {$time + ($cycles + $quarter - $phase) * $period}]
    dict create time $time end $end
}

# DECKS
# Lines of a deck up to the strike sources, for the cell in a mode
proc upset::bench_lines {title includes cell mode vdd} {
    variable period
    variable edge
    variable first
    variable cells
    set ramp [expr {$edge / 0.6}]
    set lines [list "* $title" {*}$includes ""]
    if {$cell eq $prescaler::cell} {
        set level [expr {[prescaler::mode $mode mc] ? $vdd : 0}]
        lappend lines "xdut clk mc q vdd 0 $cell" "vmc mc 0 $level"
        set start $prescaler::start
    } else {
        lappend lines "xdut clk q vdd 0 $cell"
        set start $divider::start
    }
    lappend lines "vvdd vdd 0 $vdd"
    lappend lines [format "vclk clk 0 pulse(0 %s %.12g %.12g %.12g %.12g %.12g)" $vdd \
        [expr {$first - $ramp / 2}] $ramp $ramp [expr {$period / 2 - $ramp}] $period]
    lappend lines "cload q 0 [dict get $cells $cell load]"
    set conditions {}
    foreach {net level} $start {
        if {$level eq "vdd"} {
            set level $vdd
        }
        lappend conditions "v(xdut.$net)=$level"
    }
    lappend lines ".ic [join $conditions]"
    return $lines
}

# Unstruck run of the cell in a mode, with the nets given saved
proc upset::reference_deck {includes cell mode vdd nets stop} {
    variable step
    set lines [bench_lines "$cell upset reference, $mode" $includes $cell $mode $vdd]
    set saved [list v(clk)]
    foreach net $nets {
        lappend saved "v([node $net])"
    }
    lappend lines "" .control "set wr_singlescale" "set numdgt=12" \
        [format "tran %.12g %.12g 0 %.12g" $step $stop $step] "wrdata reference.dat [join $saved]" .endc .end
    return "[join $lines \n]\n"
}

# Struck runs of the cell in a mode, one after another in one ngspice. Each
# run is a dict of net, direction, charge, time and stop, and writes Q and
# its net to run_N.dat. Every tran starts again from the operating point, so
# only the strike's source changes between runs.
proc upset::batch_deck {includes cell mode vdd runs} {
    variable step
    set lines [bench_lines "$cell upsets, $mode" $includes $cell $mode $vdd]

    # one source for each struck net and direction, each off until its run
    set sources {}
    foreach run $runs {
        set key [list [dict get $run net] [dict get $run direction]]
        if {![dict exists $sources $key]} {
            dict set sources $key a[dict size $sources]
        }
    }
    dict for {key name} $sources {
        lassign $key net direction
        lappend lines [strike::element $name [node $net] $direction 0 0 vdd]
    }

    lappend lines "" .control "set wr_singlescale" "set numdgt=12"
    set index 0
    foreach run $runs {
        set name [dict get $sources [list [dict get $run net] [dict get $run direction]]]
        set time [dict get $run time]
        lappend lines "alter @i$name\[exp\] = [strike::values [strike::amplitude [dict get $run charge]] $time]"
        lappend lines [format "tran %.12g %.12g 0 %.12g" $step [dict get $run stop] $step]
        set saved v(q)
        if {[dict get $run net] ne "q"} {
            lappend saved "v([node [dict get $run net]])"
        }
        lappend lines "wrdata run_$index.dat [join $saved]" "alter @i$name\[exp\] = [strike::values 0 $time]" \
            "destroy all"
        incr index
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

proc upset::node {net} {
    expr {$net eq "q" ? "q" : "xdut.$net"}
}

# RUNS
# Prepare, run and check the folders, each with its deck
proc upset::simulate {decks workers} {
    dict for {folder deck} $decks {
        divider::prepare $folder $deck
    }
    divider::run [dict keys $decks] $workers
    dict for {folder deck} $decks {
        if {[divider::status $folder] ne "0"} {
            set log [file join $folder run.log]
            set tail ""
            if {[file isfile $log]} {
                set channel [open $log r]
                set tail [lrange [split [string trim [read $channel]] \n] end-9 end]
                close $channel
            }
            return -code error "ngspice failed in $folder, see $log\n[join $tail \n]"
        }
    }
}

# VERDICT
# Q edges (direction and time) after from and up to to
proc upset::edges {times values vdd from to} {
    set edges {}
    foreach crossing [wave::crossings $times $values [expr {$vdd / 2.0}]] {
        lassign $crossing direction time
        if {$time > $from && $time <= $to} {
            lappend edges [list $direction $time]
        }
    }
    return $edges
}

# Why two edge lists differ, empty where they do not
proc upset::difference {reference struck {moved ""}} {
    if {$moved eq ""} {
        set moved $upset::moved
    }
    if {[llength $reference] != [llength $struck]} {
        return "[llength $struck] Q edges against [llength $reference] unstruck"
    }
    foreach expected $reference actual $struck {
        lassign $expected direction time
        lassign $actual struck_direction struck_time
        if {$direction != $struck_direction} {
            return [format "a Q edge at %.4f ns goes the other way" [expr {$time * 1e9}]]
        }
        if {abs($struck_time - $time) > $moved} {
            return [format "the Q edge at %.4f ns moved by %.1f ps" [expr {$time * 1e9}] \
                [expr {($struck_time - $time) * 1e12}]]
        }
    }
    return ""
}

# REFERENCE
# Unstruck runs of each cell in each of its modes, with the state of every
# case checked, the direction of every strike and the Q edges of every window
proc upset::references {directory includes vdd cells workers} {
    set decks {}
    set plan {}
    foreach cell [dict keys $cells] {
        set nets [saved $cell [dict get $cells $cell nets]]
        set cases [dict get $cells $cell cases]
        foreach mode [lsort -unique [lmap case $cases {dict get $case mode}]] {
            set stop 0
            foreach case $cases {
                if {[dict get $case mode] eq $mode} {
                    set stop [expr {max($stop, [dict get [timing $case] end])}]
                }
            }
            set folder [file join $directory reference $cell $mode]
            dict set decks $folder [reference_deck $includes $cell $mode $vdd $nets [expr {$stop + 20e-12}]]
            dict set plan $cell $mode $folder
        }
    }
    simulate $decks $workers

    set result {}
    foreach cell [dict keys $cells] {
        set nets [saved $cell [dict get $cells $cell nets]]
        set columns [list clk {*}$nets]
        set waves {}
        dict for {mode folder} [dict get $plan $cell] {
            dict set waves $mode [wave::read [file join $folder reference.dat] $columns]
        }
        set index 0
        foreach case [dict get $cells $cell cases] {
            set wave [dict get $waves [dict get $case mode]]
            set times [dict get $wave time]
            dict with case {}
            set window [timing $case]
            set at [dict get $window time]
            set levels {}
            foreach net $nets {
                dict set levels $net [wave::at $times [dict get $wave $net] $at]
            }

            # State of the period, read before CLK falls, once Q has answered
            # its rising edge
            set middle [expr {$upset::first + ($period - 1 + 0.45) * $upset::period}]
            set q [expr {[wave::at $times [dict get $wave q] $middle] > $vdd / 2.0}]
            if {$cell eq $prescaler::cell} {
                set found "[expr {[wave::at $times [dict get $wave qb1] $middle] < $vdd / 2.0}]$q"
            } else {
                set found $q
            }
            if {$found ne $state} {
                return -code error "$cell, $name: the unstruck run is in state $found, not $state"
            }

            set directions {}
            dict for {net level} $levels {
                dict set directions $net [strike::direction $level $vdd]
            }
            set edges [edges $times [dict get $wave q] $vdd $at [dict get $window end]]
            if {![llength $edges]} {
                return -code error "$cell, $name: Q has no edge in the judged window"
            }
            dict set result $cell $index [dict create directions $directions edges $edges \
                levels $levels time $at end [dict get $window end] wave $wave]
            incr index
        }
    }
    return $result
}

# Nets of the unstruck run: Q, the struck nets, and QB1 of the prescaler,
# which gives its state
proc upset::saved {cell nets} {
    set saved [list q]
    if {$cell eq $prescaler::cell} {
        lappend saved qb1
    }
    foreach net $nets {
        if {$net ni $saved} {
            lappend saved $net
        }
    }
    return $saved
}

# ROUND
# Run the strikes asked, each a list of cell, net, case index and charge,
# batched several to an ngspice by cell and mode. The result is a dict by
# strike of its verdict: upset (0 or 1) and the reason, or with measure set
# only the net's largest excursion from the unstruck run within the settle
# time, from a run that stops there.
proc upset::round {directory includes vdd cells references asked workers {measure 0}} {
    variable rounds
    variable settle
    if {![llength $asked]} {
        return {}
    }
    set folder [file join $directory round[incr rounds]]
    set size [expr {max(1, int(ceil([llength $asked] / (2.0 * $workers))))}]

    # batches by cell and mode
    set groups {}
    foreach strike $asked {
        lassign $strike cell net index charge
        set case [lindex [dict get $cells $cell cases] $index]
        set reference [dict get $references $cell $index]
        set time [dict get $reference time]
        set stop [expr {$measure ? $time + $settle : [dict get $reference end]}]
        set run [dict create net $net charge $charge time $time stop [expr {$stop + 20e-12}] \
            direction [dict get $reference directions $net] strike $strike]
        dict lappend groups [list $cell [dict get $case mode]] $run
    }
    set decks {}
    set placed {}
    dict for {key runs} $groups {
        lassign $key cell mode
        for {set start 0} {$start < [llength $runs]} {incr start $size} {
            set batch [lrange $runs $start [expr {$start + $size - 1}]]
            set path [file join $folder "$cell.$mode.[expr {$start / $size}]"]
            dict set decks $path [batch_deck $includes $cell $mode $vdd $batch]
            set number 0
            foreach run $batch {
                lappend placed [list $path $number $run]
                incr number
            }
        }
    }
    simulate $decks $workers

    set verdicts {}
    foreach entry $placed {
        lassign $entry path number run
        lassign [dict get $run strike] cell net index charge
        dict set verdicts [dict get $run strike] [verdict [file join $path run_$number.dat] \
            [dict get $references $cell $index] $net $vdd $measure]
    }
    return $verdicts
}

# Verdict of one struck run against the unstruck run of its case
proc upset::verdict {path reference net vdd measure} {
    variable settle
    set columns [expr {$net eq "q" ? {q} : [list q $net]}]
    set wave [wave::read $path $columns]
    set times [dict get $wave time]
    set time [dict get $reference time]
    if {$measure} {
        return [dict create excursion [excursion $times [dict get $wave $net] \
            [dict get $reference wave] $net $time [expr {$time + $settle}]]]
    }
    if {[lindex $times end] < [dict get $reference end]} {
        return -code error [format "%s ends at %.4f ns, before the judged window ends" $path \
            [expr {[lindex $times end] * 1e9}]]
    }

    # A strike that never reached its net would pass for a survival.
    set step [excursion $times [dict get $wave $net] [dict get $reference wave] $net $time [expr {$time + $settle}]]
    if {!($step > 1e-4)} {
        return -code error [format "%s: the strike moved net %s by %.3g V only" $path $net $step]
    }
    set reason [difference [dict get $reference edges] \
        [edges $times [dict get $wave q] $vdd $time [dict get $reference end]]]
    dict create upset [expr {$reason ne ""}] reason $reason
}

# Largest distance of a net from its unstruck run between two times, with
# the unstruck run interpolated at the struck run's samples
proc upset::excursion {times values reference net from to} {
    set reference_times [dict get $reference time]
    set reference_values [dict get $reference $net]
    if {$from < [lindex $reference_times 0] || $to > [lindex $reference_times end] ||
            $from < [lindex $times 0] || $to > [lindex $times end]} {
        return -code error [format "%s: %.4f to %.4f ns lies outside a run" $net \
            [expr {$from * 1e9}] [expr {$to * 1e9}]]
    }
    set largest 0.0
    set j 1
    foreach time $times value $values {
        if {$time < $from || $time > $to} {
            continue
        }
        while {[lindex $reference_times $j] < $time} {
            incr j
        }
        set time0 [lindex $reference_times [expr {$j - 1}]]
        set time1 [lindex $reference_times $j]
        set value0 [lindex $reference_values [expr {$j - 1}]]
        set level [expr {$value0 + ([lindex $reference_values $j] - $value0) * ($time - $time0) / ($time1 - $time0)}]
        set largest [expr {max($largest, abs($value - $level))}]
    }
    return $largest
}

# SEARCH
# Qcrit of one net by log bisection over its cases. The bisection runs on a
# set of lead cases, which starts with the case given, or with the first
# that upsets at the top of the bracket. Once it ends, every other case is struck
# at the highest charge that survived; those that upset join the lead and the
# bisection runs again from the same bracket. While a case's upsets grow with
# charge this gives the bisection over all cases at once, because no other
# case upsets at any charge that the lead survived.
proc upset::bisector {count capacitance vdd {first 0}} {
    variable steps
    variable lowest
    variable highest
    variable widening

    set all {}
    for {set index 0} {$index < $count} {incr index} {
        lappend all $index
    }
    set lead [list $first]
    set low [expr {max($lowest, 0.25 * $capacitance * $vdd)}]
    set high [expr {min($highest, 4.0 * $capacitance * $vdd)}]
    if {!($low < $high)} {
        set low [expr {$high / 16.0}]
    }

    # UPPER END
    # The bracket widens on the lead alone, and then comes down again over
    # every case to the lowest top at which one upsets.
    set tops [list $high]
    while {![llength [upsets $lead $high]] && $high < $highest} {
        set high [expr {min($highest, $high * $widening)}]
        lappend tops $high
    }
    set hit [upsets $lead $high]
    if {![llength $hit]} {
        set hit [upsets [others $all $lead] $high]
        if {![llength $hit]} {
            return [dict create bound above charge $highest]
        }
    }
    set lead [list [lindex $hit 0]]
    for {set k [expr {[llength $tops] - 2}]} {$k >= 0} {incr k -1} {
        set hit [upsets $all [lindex $tops $k]]
        if {![llength $hit]} {
            break
        }
        set lead [list [lindex $hit 0]]
        set high [lindex $tops $k]
    }

    # LOWER END AND STEPS
    while 1 {
        while {[llength [upsets $lead $low]]} {
            if {$low <= $lowest} {
                return -code error [format "upsets at %.3g fC, the bottom of the range" [expr {$low * 1e15}]]
            }
            set low [expr {max($lowest, $low / $widening)}]
        }

        set result [search::bisect $low $high $steps [list ::upset::survives $lead]]
        set survived [dict get $result low]
        set hit [upsets [others $all $lead] $survived]
        if {![llength $hit]} {
            break
        }
        set lead [join_cases $lead $hit]
    }

    # the first lead case that upset at the charge found
    set upset [dict get $result high]
    set setting ""
    set key [format %.6e $upset]
    foreach index $lead {
        if {[dict exists $upset::memory [info coroutine] $index $key] &&
                [dict get $upset::memory [info coroutine] $index $key]} {
            set setting $index
            break
        }
    }
    if {$setting eq ""} {
        set setting [lindex [upsets $lead $upset] 0]
    }
    dict create bound exact charge $upset survived $survived case $setting low $low high $high lead $lead
}

proc upset::others {all lead} {
    lmap index $all {if {$index in $lead} continue; set index}
}

# The newest cases lead, because they upset below the charge that the
# others survived.
proc upset::join_cases {lead hit} {
    set joined $hit
    foreach index $lead {
        if {$index ni $joined} {
            lappend joined $index
        }
    }
    return $joined
}

# Whether every lead case survives the charge. A lead case already known to
# upset there decides at once, and the others are struck one at a time, in
# order, up to the first that upsets.
proc upset::survives {lead charge} {
    variable memory
    set name [info coroutine]
    set key [format %.6e $charge]
    foreach index $lead {
        if {[dict exists $memory $name $index $key] && [dict get $memory $name $index $key]} {
            return 0
        }
    }
    foreach index $lead {
        if {[llength [upsets [list $index] $charge]]} {
            return 0
        }
    }
    return 1
}

# Cases among those given that upset at the charge. Strikes not struck yet
# are asked of the round, by yielding them.
proc upset::upsets {cases charge} {
    variable memory
    set name [info coroutine]
    set key [format %.6e $charge]
    set needed {}
    foreach index $cases {
        if {![dict exists $memory $name $index $key]} {
            lappend needed [list $index $charge]
        }
    }
    if {[llength $needed]} {
        set answers [yield [list ask $needed]]
        foreach pair $needed answer $answers {
            dict set memory $name [lindex $pair 0] $key $answer
        }
    }
    lmap index $cases {
        if {![dict get $memory $name $index $key]} continue
        set index
    }
}

# Run the bisections side by side, a round of strikes at a time. Searches is
# a dict by key of the cell, the net, the indices of the cases to search
# over, the capacitance and, if it is given, the case to lead with. The round command is called with the strikes
# asked, each the cell, net, case index and charge, and returns a dict by
# strike with its upset verdict. The result is a dict by key of each
# bisection's result, with the cases that it names as indices of the cell's.
proc upset::searches {searches vdd round {counter ""}} {
    variable memory {}
    if {$counter ne ""} {
        upvar 1 $counter strikes
    }
    set strikes 0
    set waiting {}
    set results {}
    try {
        dict for {key search} $searches {
            set name [namespace current]::search[incr upset::searches]
            set first 0
            if {[dict exists $search first]} {
                set first [expr {max(0, [lsearch -exact [dict get $search cases] [dict get $search first]])}]
            }
            set answer [coroutine $name ::upset::bisector [llength [dict get $search cases]] \
                [dict get $search capacitance] $vdd $first]
            if {[llength [info commands $name]]} {
                dict set waiting $key [list $name $answer]
            } else {
                dict set results $key [cell_cases $answer [dict get $search cases]]
            }
        }
        while {[dict size $waiting]} {
            set asked {}
            set strikes_of {}
            dict for {key entry} $waiting {
                set search [dict get $searches $key]
                set list {}
                foreach pair [lindex $entry 1 1] {
                    lassign $pair index charge
                    set strike [list [dict get $search cell] [dict get $search net] \
                        [lindex [dict get $search cases] $index] $charge]
                    lappend list $strike
                    if {$strike ni $asked} {
                        lappend asked $strike
                    }
                }
                dict set strikes_of $key $list
            }
            set verdicts [{*}$round $asked]
            incr strikes [llength $asked]
            dict for {key entry} $waiting {
                lassign $entry name answer
                set answers {}
                foreach strike [dict get $strikes_of $key] {
                    if {![dict exists $verdicts $strike upset]} {
                        return -code error "the round gave no verdict for [join $strike {, }]"
                    }
                    lappend answers [dict get $verdicts $strike upset]
                }
                if {[catch {$name $answers} answer]} {
                    return -code error "[join $key {, }]: $answer"
                }
                if {[llength [info commands $name]]} {
                    dict set waiting $key [list $name $answer]
                } else {
                    dict set results $key [cell_cases $answer [dict get $searches $key cases]]
                    dict unset waiting $key
                }
            }
        }
    } finally {
        dict for {key entry} $waiting {
            if {[llength [info commands [lindex $entry 0]]]} {
                rename [lindex $entry 0] {}
            }
        }
    }
    return $results
}

# A bisection's result with its cases as the cell's indices
proc upset::cell_cases {result cases} {
    if {[dict exists $result case]} {
        dict set result case [lindex $cases [dict get $result case]]
        dict set result lead [lmap index [dict get $result lead] {lindex $cases $index}]
    }
    return $result
}

# STUDY
# Qcrit of every net of every cell given: cells is a dict by cell of its
# nets and cases. The result holds, by cell and net, the bisection's result
# with the net's capacitance from the test charge and the strikes run. With
# separate set, each case of a net has a bisection of its own, and the
# results go by cell, net and case.
proc upset::study {directory includes vdd cells workers {separate 0}} {
    variable test_charge

    set references [references $directory $includes $vdd $cells $workers]

    # CAPACITANCE
    # A driven net gives back part of the test charge before it peaks, so the
    # case with the largest step, where the net floats or is held weakest,
    # gives the figure. That case also leads the net's bisection.
    set asked {}
    dict for {cell entry} $cells {
        foreach net [dict get $entry nets] {
            for {set index 0} {$index < [llength [dict get $entry cases]]} {incr index} {
                lappend asked [list $cell $net $index $test_charge]
            }
        }
    }
    set verdicts [round $directory $includes $vdd $cells $references $asked $workers 1]
    set capacitances {}
    set leads {}
    foreach strike $asked {
        lassign $strike cell net index
        set excursion [dict get $verdicts $strike excursion]
        if {![dict exists $leads $cell $net] || $excursion > [dict get $leads $cell $net excursion]} {
            dict set leads $cell $net [dict create excursion $excursion case $index]
        }
    }
    dict for {cell entry} $leads {
        dict for {net lead} $entry {
            if {!([dict get $lead excursion] > 0)} {
                return -code error "$cell, $net: the test charge did not move the net"
            }
            dict set capacitances $cell $net [expr {$test_charge / [dict get $lead excursion]}]
        }
    }

    # BISECTIONS
    set searches {}
    dict for {cell entry} $cells {
        set indices {}
        for {set index 0} {$index < [llength [dict get $entry cases]]} {incr index} {
            lappend indices $index
        }
        foreach net [dict get $entry nets] {
            set groups [expr {$separate ? [lmap index $indices {list $index}] : [list $indices]}]
            foreach group $groups {
                set key [expr {$separate ? [list $cell $net [lindex $group 0]] : [list $cell $net]}]
                dict set searches $key [dict create cell $cell net $net cases $group \
                    capacitance [dict get $capacitances $cell $net] first [dict get $leads $cell $net case]]
            }
        }
    }
    set strikes 0
    set found [searches $searches $vdd [list apply {{directory includes vdd cells references workers asked} {
        upset::round $directory $includes $vdd $cells $references $asked $workers
    }} $directory $includes $vdd $cells $references $workers] strikes]

    set results {}
    dict for {key result} $found {
        dict set result capacitance [dict get $capacitances {*}[lrange $key 0 1]]
        dict set results {*}$key $result
    }
    dict create results $results strikes $strikes tests [llength $asked]
}

# Net with the least Qcrit of a cell's results, empty where every net
# survives the range
proc upset::least {results} {
    set least ""
    dict for {net result} $results {
        if {[dict get $result bound] ne "exact"} {
            continue
        }
        if {$least eq "" || [dict get $result charge] < [dict get $results $least charge]} {
            set least $net
        }
    }
    return $least
}

# REPORT
# One net's line, with the charge never printed as a number for a net that
# survives the range
proc upset::line {short net result cases vdd} {
    set capacitance [expr {[dict get $result capacitance] * 1e15}]
    if {[dict get $result bound] eq "above"} {
        return [format "%s %s: survives %.0f fC, C %.3f fF" $short $net [expr {$upset::highest * 1e15}] $capacitance]
    }
    format "%s %s: Qcrit %.3f fC in case %s, C %.3f fF, C VDD/2 %.3f fC" $short $net \
        [expr {[dict get $result charge] * 1e15}] [dict get [lindex $cases [dict get $result case]] name] \
        $capacitance [expr {$capacitance * $vdd / 2}]
}

# CPU seconds of this process and of the runs it has waited for, from
# /proc/self/stat, for the stage times that .ci/run prints
proc upset::cpu {} {
    set channel [open /proc/self/stat r]
    set text [read $channel]
    close $channel
    # fields after the command name, which may hold spaces
    set fields [regexp -all -inline {\S+} [string range $text [expr {[string last ")" $text] + 1}] end]]
    set ticks 0
    foreach index {11 12 13 14} {
        incr ticks [lindex $fields $index]
    }
    expr {$ticks / double([exec getconf CLK_TCK])}
}
