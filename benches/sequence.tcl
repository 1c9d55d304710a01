source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval sequence {
    # largest offset from a whole number of input cycles
    variable slack 0.25
}

# VERDICT
# Q must rise once for each expected period and once more, fall once after
# each rise, stay high for one input cycle, and rise again after as many input
# cycles as the period asks, each within the slack of a whole cycle. Every
# high level must exceed 90 % of VDD and every low one stay under 10 %, and
# once there Q must not cross back over that line and return inside the
# interval, as the pass rule asks.
proc sequence::judge {path vdd period expected {column 2}} {
    variable slack

    foreach name {vdd period} {
        set $name [wave::positive $name [set $name]]
    }
    if {![llength $expected]} {
        return -code error "expected must hold at least one period"
    }
    foreach cycles $expected {
        if {$cycles ni {2 3}} {
            return -code error "an expected period must be 2 or 3 input cycles, got \"$cycles\""
        }
    }

    set rows [wave::rows $path [expr {$column + 1}] 2]
    set times [wave::column $rows 0]
    set values [wave::column $rows $column]
    set crossings [wave::crossings $times $values [expr {$vdd / 2.0}]]

    set measured {}
    set reason ""
    set rises [expr {[llength $expected] + 1}]
    if {[llength $crossings] != 2 * $rises} {
        set reason [format "%d edges, expected %d" [llength $crossings] [expr {2 * $rises}]]
    } elseif {[lindex $crossings 0 0] != 1} {
        set reason "Q falls before its first rise"
    }

    # PERIODS
    for {set k 0} {$reason eq "" && $k < $rises} {incr k} {
        lassign [lindex $crossings [expr {2 * $k}]] -> rise first
        lassign [lindex $crossings [expr {2 * $k + 1}]] -> fall last
        set high [expr {($fall - $rise) / $period}]
        if {abs($high - 1) > $slack} {
            set reason [format "Q is high for %.2f input cycles at %.3f ns" $high [expr {$rise * 1e9}]]
            break
        }

        set peak [tcl::mathfunc::max {*}[lrange $values $first [expr {$last - 1}]]]
        if {!($peak > 0.9 * $vdd)} {
            set reason [format "high level %.3f of VDD at %.3f ns" [expr {$peak / $vdd}] [expr {$rise * 1e9}]]
            break
        }
        set dip [wave::excursion $times $values $first [expr {$last - 1}] 1 $vdd]
        if {[llength $dip]} {
            set reason [format "dip to %.3f of VDD at %.3f ns inside a high interval" \
                [lindex $dip 0] [expr {[lindex $dip 1] * 1e9}]]
            break
        }

        if {$k == $rises - 1} {
            break
        }
        lassign [lindex $crossings [expr {2 * $k + 2}]] -> next after
        set trough [tcl::mathfunc::min {*}[lrange $values $last [expr {$after - 1}]]]
        if {!($trough < 0.1 * $vdd)} {
            set reason [format "low level %.3f of VDD at %.3f ns" [expr {$trough / $vdd}] [expr {$fall * 1e9}]]
            break
        }
        set spike [wave::excursion $times $values $last [expr {$after - 1}] -1 $vdd]
        if {[llength $spike]} {
            set reason [format "spike to %.3f of VDD at %.3f ns inside a low interval" \
                [lindex $spike 0] [expr {[lindex $spike 1] * 1e9}]]
            break
        }

        set cycles [expr {($next - $rise) / $period}]
        lappend measured [format %.2f $cycles]
        set whole [expr {round($cycles)}]
        if {abs($cycles - $whole) > $slack} {
            set reason [format "period %d lasts %.2f input cycles, not a whole number" [expr {$k + 1}] $cycles]
        } elseif {$whole != [lindex $expected $k]} {
            set reason [format "period %d lasts %d input cycles, expected %d" \
                [expr {$k + 1}] $whole [lindex $expected $k]]
        }
    }

    return [dict create pass [expr {$reason eq ""}] periods $measured reason $reason]
}
