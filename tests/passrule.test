package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] benches passrule.tcl]

# HELPERS
set made {}

# Edge times of a clean divide-by-2 on a 1 ns input period
set edges {}
for {set k 1} {$k < 20} {incr k} {
    lappend edges [expr {$k * 1e-9 + 0.1e-9}]
}

# Time and level pairs, levels alternating from low and given as fractions of VDD
proc divider {edges {high 1.0} {low 0.0}} {
    set steps [list 0.0 $low]
    foreach edge $edges {
        lappend steps $edge [expr {[llength $steps] % 4 ? $high : $low}]
    }
    return $steps
}

# Level after edge k, the one at k ns
proc level {steps k value} {
    lset steps [expr {2 * $k + 1}] $value
    return $steps
}

# Rows as wrdata writes them (time, VDD, Q), each edge a 20 ps ramp with a midpoint
proc table {steps {stop 20e-9}} {
    set rows [list [list 0.0 [lindex $steps 1]]]
    set previous [lindex $steps 1]
    foreach {time value} [lrange $steps 2 end] {
        if {$time + 20e-12 >= $stop} {
            break
        }
        lappend rows [list $time $previous] \
            [list [expr {$time + 10e-12}] [expr {($previous + $value) / 2.0}]] \
            [list [expr {$time + 20e-12}] $value]
        set previous $value
    }
    lappend rows [list $stop $previous]

    set text ""
    foreach row $rows {
        lassign $row time value
        append text [format "% e % e % e\n" $time 1.2 [expr {$value * 1.2}]]
    }
    return $text
}

proc write {text} {
    set channel [file tempfile path passrule]
    puts -nonewline $channel $text
    close $channel
    lappend ::made $path
    return $path
}

proc wave {steps {stop 20e-9}} {
    write [table $steps $stop]
}

# Table with one line replaced, or inserted before it when inserting
proc edit {steps line text {insert 0}} {
    set lines [split [table $steps] \n]
    if {$insert} {
        set lines [linsert $lines $line $text]
    } else {
        lset lines $line $text
    }
    write [join $lines \n]
}

# Window of 16 input periods after 2 of settling, 16 edges expected
proc judge {path {expected 16} {settle 2} {count 16} {column 2}} {
    passrule::judge $path 1.2 1e-9 $settle $count $expected $column
}

# Verdict with levels rounded for comparison
proc verdict {result} {
    foreach key {worst_high worst_low} {
        if {[dict get $result $key] ne ""} {
            dict set result $key [format %.3f [dict get $result $key]]
        }
    }
    lmap key {pass edges worst_high worst_low reason} {dict get $result $key}
}

# EDGES AND LEVELS
test passrule-1.1 {clean divide-by-2} -body {
    verdict [judge [wave [divider $edges]]]
} -result {1 16 1.000 0.000 {}}

test passrule-1.2 {high at 89 % fails} -body {
    verdict [judge [wave [divider $edges 0.89]]]
} -result {0 16 0.890 0.000 {high level 0.890 of VDD at 3.12 ns}}

test passrule-1.3 {high at 91 % passes} -body {
    verdict [judge [wave [divider $edges 0.91]]]
} -result {1 16 0.910 0.000 {}}

test passrule-1.4 {low at 11 % fails} -body {
    verdict [judge [wave [divider $edges 1.0 0.11]]]
} -result {0 16 1.000 0.110 {low level 0.110 of VDD at 2.12 ns}}

test passrule-1.5 {low at 9 % passes} -body {
    verdict [judge [wave [divider $edges 1.0 0.09]]]
} -result {1 16 1.000 0.090 {}}

test passrule-1.6 {missing edge} -body {
    set fewer [lreplace $edges 8 8]
    verdict [judge [wave [divider $fewer]]]
} -result {0 15 1.000 0.000 {15 edges, expected 16}}

test passrule-1.7 {extra edge} -body {
    set more [lsort -real [linsert $edges end 10.5e-9]]
    verdict [judge [wave [divider $more]]]
} -result {0 17 1.000 0.000 {17 edges, expected 16}}

test passrule-1.8 {settle of zero} -body {
    verdict [judge [wave [divider $edges]] 15 0]
} -result {1 15 1.000 0.000 {}}

# ONE INTERVAL AMONG MANY
test passrule-2.1 {weak high early} -body {
    verdict [judge [wave [level [divider $edges 0.97 0.03] 3 0.89]]]
} -result {0 16 0.890 0.030 {high level 0.890 of VDD at 3.12 ns}}

test passrule-2.2 {weak high late} -body {
    verdict [judge [wave [level [divider $edges 0.97 0.03] 15 0.89]]]
} -result {0 16 0.890 0.030 {high level 0.890 of VDD at 15.12 ns}}

test passrule-2.3 {weak low early} -body {
    verdict [judge [wave [level [divider $edges 0.97 0.03] 4 0.11]]]
} -result {0 16 0.970 0.110 {low level 0.110 of VDD at 4.12 ns}}

test passrule-2.4 {weak low late} -body {
    verdict [judge [wave [level [divider $edges 0.97 0.03] 16 0.11]]]
} -result {0 16 0.970 0.110 {low level 0.110 of VDD at 16.12 ns}}

test passrule-2.5 {worst of several passing levels} -body {
    set steps [divider $edges 0.97 0.03]
    foreach {k value} {5 0.95 9 0.91 13 0.93 6 0.05 12 0.09 14 0.07} {
        set steps [level $steps $k $value]
    }
    verdict [judge [wave $steps]]
} -result {1 16 0.910 0.090 {}}

test passrule-2.6 {levels outside the window ignored} -body {
    set steps [divider $edges 0.97 0.03]
    set steps [level [level $steps 1 0.7] 17 0.7]
    verdict [judge [wave $steps]]
} -result {1 16 0.970 0.030 {}}

# SENSE AND GLITCHES
test passrule-3.1 {inverted sense} -body {
    verdict [judge [wave [divider $edges 0.0 1.0]]]
} -result {1 16 1.000 0.000 {}}

test passrule-3.2 {inverted sense, weak low} -body {
    verdict [judge [wave [divider $edges 0.11 1.0]]]
} -result {0 16 1.000 0.110 {low level 0.110 of VDD at 3.12 ns}}

test passrule-3.3 {spike above VDD/2 in a low interval} -body {
    set steps [lsort -stride 2 -index 0 -real [concat [divider $edges] {10.5e-9 0.6 10.6e-9 0.0}]]
    verdict [judge [wave $steps]]
} -result {0 18 0.600 0.000 {18 edges, expected 16}}

test passrule-3.4 {spike judged as a high interval} -body {
    set steps [lsort -stride 2 -index 0 -real [concat [divider $edges] {10.5e-9 0.6 10.6e-9 0.0}]]
    verdict [judge [wave $steps] 18]
} -result {0 18 0.600 0.000 {high level 0.600 of VDD at 10.52 ns}}

test passrule-3.5 {touching VDD/2 is no edge} -body {
    # still 16 edges, but the spike now fails the stricter rule
    set steps [lsort -stride 2 -index 0 -real [concat [divider $edges] {10.5e-9 0.5 10.6e-9 0.0}]]
    verdict [judge [wave $steps]]
} -result {0 16 1.000 0.000 {spike to 0.500 of VDD at 10.52 ns inside a low interval}}

test passrule-3.6 {dipping to VDD/2 is no edge} -body {
    set steps [lsort -stride 2 -index 0 -real [concat [divider $edges] {11.5e-9 0.5 11.6e-9 1.0}]]
    verdict [judge [wave $steps]]
} -result {0 16 1.000 0.000 {dip to 0.500 of VDD at 11.52 ns inside a high interval}}

# SPIKES INSIDE AN INTERVAL
# Odd edges rise at k + 0.1 ns, so 10.5 ns lies in a low interval and 11.5 ns
# in a high one.
proc spiked {pairs} {
    lsort -stride 2 -index 0 -real [concat [divider $::edges] $pairs]
}

proc strict {result} {
    set levels {}
    foreach key {worst_dip worst_spike} {
        set level [dict get $result $key]
        if {$level ne ""} {
            set level [format %.3f $level]
        }
        lappend levels $level
    }
    list [dict get $result pass] {*}$levels [dict get $result reason]
}

test passrule-5.1 {spike to 11 % inside a low interval fails} -body {
    strict [judge [wave [spiked {10.5e-9 0.11 10.6e-9 0.0}]]]
} -result {0 {} 0.110 {spike to 0.110 of VDD at 10.52 ns inside a low interval}}

test passrule-5.2 {spike to 9 % inside a low interval passes} -body {
    strict [judge [wave [spiked {10.5e-9 0.09 10.6e-9 0.0}]]]
} -result {1 {} {} {}}

test passrule-5.3 {dip to 89 % inside a high interval fails} -body {
    strict [judge [wave [spiked {11.5e-9 0.89 11.6e-9 1.0}]]]
} -result {0 0.890 {} {dip to 0.890 of VDD at 11.52 ns inside a high interval}}

test passrule-5.4 {dip to 91 % inside a high interval passes} -body {
    strict [judge [wave [spiked {11.5e-9 0.91 11.6e-9 1.0}]]]
} -result {1 {} {} {}}

test passrule-5.5 {two spikes, the larger first} -body {
    strict [judge [wave [spiked {10.5e-9 0.2 10.6e-9 0.0 12.5e-9 0.15 12.6e-9 0.0}]]]
} -result {0 {} 0.200 {spike to 0.200 of VDD at 10.52 ns inside a low interval}}

test passrule-5.6 {two spikes, the larger second} -body {
    strict [judge [wave [spiked {10.5e-9 0.15 10.6e-9 0.0 12.5e-9 0.2 12.6e-9 0.0}]]]
} -result {0 {} 0.200 {spike to 0.200 of VDD at 12.52 ns inside a low interval}}

test passrule-5.7 {two dips, the deeper first} -body {
    strict [judge [wave [spiked {11.5e-9 0.7 11.6e-9 1.0 13.5e-9 0.8 13.6e-9 1.0}]]]
} -result {0 0.700 {} {dip to 0.700 of VDD at 11.52 ns inside a high interval}}

test passrule-5.8 {two dips, the deeper second} -body {
    strict [judge [wave [spiked {11.5e-9 0.8 11.6e-9 1.0 13.5e-9 0.7 13.6e-9 1.0}]]]
} -result {0 0.700 {} {dip to 0.700 of VDD at 13.52 ns inside a high interval}}

test passrule-5.9 {a sag that lasts until the next fall is no dip} -body {
    # Q falls to 85 % and stays there until it crosses VDD/2.
    strict [judge [wave [spiked {11.5e-9 0.85 12.05e-9 0.85}]]]
} -result {1 {} {} {}}

test passrule-5.10 {a dip and a spike, the high interval reported first} -body {
    strict [judge [wave [spiked {10.5e-9 0.3 10.6e-9 0.0 11.5e-9 0.7 11.6e-9 1.0}]]]
} -result {0 0.700 0.300 {dip to 0.700 of VDD at 11.52 ns inside a high interval}}

# HELD LEVEL
proc held {path from to level} {
    set rows [wave::rows $path 3]
    set result [passrule::held [wave::column $rows 0] [wave::column $rows 2] 1.2 $from $to $level]
    list [dict get $result pass] [format %.3f [dict get $result level]] [dict get $result reason]
}

test passrule-6.1 {Q held high and held low} -body {
    set path [wave [divider $edges]]
    list [held $path 11.3e-9 12.05e-9 1] [held $path 12.3e-9 13.05e-9 0]
} -result {{1 1.000 {}} {1 0.000 {}}}

test passrule-6.2 {dip to 89 % fails, to 91 % passes} -body {
    list [held [wave [spiked {11.5e-9 0.89 11.6e-9 1.0}]] 11.3e-9 12.05e-9 1] \
        [held [wave [spiked {11.5e-9 0.91 11.6e-9 1.0}]] 11.3e-9 12.05e-9 1]
} -result {{0 1.000 {dip to 0.890 of VDD at 11.52 ns}} {1 1.000 {}}}

test passrule-6.3 {spike to 11 % fails, to 9 % passes} -body {
    list [held [wave [spiked {10.5e-9 0.11 10.6e-9 0.0}]] 10.3e-9 11.05e-9 0] \
        [held [wave [spiked {10.5e-9 0.09 10.6e-9 0.0}]] 10.3e-9 11.05e-9 0]
} -result {{0 0.000 {spike to 0.110 of VDD at 10.52 ns}} {1 0.000 {}}}

test passrule-6.4 {a sag still open at the end of the interval fails} -body {
    # Q falls to 85 % and stays there until the edge after the interval.
    held [wave [spiked {11.5e-9 0.85 12.05e-9 0.85}]] 11.3e-9 12.0e-9 1
} -result {0 1.000 {dip to 0.850 of VDD at 11.52 ns}}

test passrule-6.5 {a high level that never reaches 90 %} -body {
    held [wave [divider $edges 0.89]] 11.3e-9 12.05e-9 1
} -result {0 0.890 {high level 0.890 of VDD at 11.30 ns}}

test passrule-6.6 {Q at the other level} -body {
    held [wave [divider $edges]] 11.3e-9 12.05e-9 0
} -result {0 1.000 {low level 1.000 of VDD at 11.30 ns}}

test passrule-6.7 {garbled interval and level, an interval past the waveform} -body {
    set path [wave [divider $edges]]
    lmap arguments [list [list $path 12e-9 11e-9 1] [list $path 11e-9 12e-9 high] \
            [list $path 11e-9 25e-9 1]] {
        catch {held {*}$arguments} message
        set message
    }
} -result {{the interval must end after it begins, got 1.2e-8 to 1.1e-8} {level must be 0 or 1, got "high"} {time 25.0000 ns lies outside the waveform}}

# BAD FILES
test passrule-4.1 {missing file} -body {
    judge /nonexistent/passrule.dat
} -returnCodes error -result {waveform /nonexistent/passrule.dat is missing or unreadable}

test passrule-4.2 {empty file} -body {
    judge [write ""]
} -returnCodes error -match glob -result {* holds no data rows}

test passrule-4.3 {blank lines only} -body {
    judge [write "\n  \n\n"]
} -returnCodes error -match glob -result {* holds no data rows}

test passrule-4.4 {garbled row} -body {
    judge [edit [divider $edges] 5 "1.0e-9 0.5 abc"]
} -returnCodes error -match glob -result {* line 6 is not a row of numbers: 1.0e-9 0.5 abc}

test passrule-4.5 {simulator warning between rows} -body {
    judge [edit [divider $edges] 20 "Warning: singular matrix:  check node q" 1]
} -returnCodes error -match glob -result {* line 21 is not a row of numbers: Warning: singular matrix*}

test passrule-4.6 {truncated number} -body {
    judge [edit [divider $edges] end-1 " 2.000000e-08  1.200000e+00  0.000000e-"]
} -returnCodes error -match glob -result {* is not a row of numbers: 2.000000e-08*}

test passrule-4.7 {not a number} -body {
    judge [edit [divider $edges] 30 " 1.000000e-08  1.200000e+00  nan"]
} -returnCodes error -match glob -result {* line 31 is not a row of numbers:*nan}

test passrule-4.8 {short row} -body {
    judge [edit [divider $edges] 30 " 1.000000e-08  1.200000e+00"]
} -returnCodes error -match glob -result {* line 31 has 2 columns, earlier rows have 3}

test passrule-4.9 {too few columns for Q} -body {
    judge [wave [divider $edges]] 16 2 16 3
} -returnCodes error -match glob -result {* line 1 has 3 columns, fewer than 4}

test passrule-4.10 {time not increasing} -body {
    judge [edit [divider $edges] 30 " 1.000000e-09  1.200000e+00  0.000000e+00"]
} -returnCodes error -match glob -result {* line 31: time 1.000000e-09 does not increase}

test passrule-4.11 {data end before the window} -body {
    judge [wave [divider $edges] 15e-9]
} -returnCodes error -match glob -result {* ends at 15.000 ns, before the window end at 18.000 ns}

test passrule-4.12 {data begin after the window} -body {
    set lines [lrange [split [table [divider $edges]] \n] 7 end]
    judge [write [join $lines \n]]
} -returnCodes error -match glob -result {* begins at 3.100 ns, after the window start at 2.000 ns}

# BAD ARGUMENTS
foreach {number arguments message} {
    1 {0 1e-9 2 16 16} {vdd must be a positive number, got "0"}
    2 {1.2 -1e-9 2 16 16} {period must be a positive number, got "-1e-9"}
    3 {1.2 1e-9 -1 16 16} {settle must be zero or a positive number, got "-1"}
    4 {1.2 1e-9 2 many 16} {count must be a positive number, got "many"}
    5 {1.2 1e-9 2 16 0} {expected must be a positive whole number, got "0"}
    6 {1.2 1e-9 2 16 2.5} {expected must be a positive whole number, got "2.5"}
    7 {nan 1e-9 2 16 16} {vdd must be a positive number, got "nan"}
} {
    test passrule-5.$number "bad argument, $message" -body {
        passrule::judge [wave [divider $edges]] {*}$arguments
    } -returnCodes error -result $message
}

file delete {*}$made
cleanupTests
