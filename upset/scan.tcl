source [file join [file dirname [file normalize [info script]]] study.tcl]
source [file join [file dirname [file normalize [info script]]] header.tcl]

# Qcrit of each cell's least net at 16 instants over one period, in each
# state, each case with a bisection of its own, at tt. The table goes to
# upset/scan.csv for doc/upset.md.
set nets {sn_tspcdiv2_x1 x sn_tspcdiv2_x2 x sn_presc23_x1 x1}
set count 16

set root $divider::root
set folder [file join $root build review upset_scan]
set workers [expr {[llength $argv] ? [lindex $argv 0] : [divider::cores]}]

set instants {}
for {set k 0} {$k < $count} {incr k} {
    lappend instants [expr {double($k) / $count}]
}

file delete -force $folder
set header [file join $folder header.spice]
set vdd [header::write $header tt]
set includes [list ".include $header"]
set cells {}
foreach {cell net} $nets {
    set netlist [file join $root build extracted $cell.spice]
    if {![file isfile $netlist]} {
        puts stderr "$netlist is missing; run make first"
        exit 1
    }
    lappend includes ".include $netlist"
    dict set cells $cell [dict create nets [list $net] cases [upset::cases $cell $instants]]
}

set start [clock milliseconds]
set study [upset::study $folder $includes $vdd $cells $workers 1]
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

# TABLE
set lines [list "# written by upset/scan.tcl at tt: Qcrit in fC of each case, a bisection each ([dict get $study strikes] strikes, [format %.0f $seconds] s on $workers workers)" \
    "cell,net,mode,state,instant,qcrit_fc"]
dict for {cell entry} [dict get $study results] {
    set cases [dict get $cells $cell cases]
    dict for {net results} $entry {
        foreach index [lsort -integer [dict keys $results]] {
            set result [dict get $results $index]
            set case [lindex $cases $index]
            set charge [expr {[dict get $result bound] eq "exact" ? [format %.4f [expr {[dict get $result charge] * 1e15}]] : "above 200"}]
            lappend lines [format "%s,%s,%s,%s,%.4f,%s" $cell $net [dict get $case mode] \
                [dict get $case state] [dict get $case instant] $charge]
        }
    }
}
set channel [open [file join $root upset scan.csv] w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
