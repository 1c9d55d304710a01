source [file join [file dirname [file normalize [info script]]] study.tcl]
source [file join [file dirname [file normalize [info script]]] nodes.tcl]

proc fail {message} {
    divider::stop upset $message
}

set inputs [divider::inputs upset {PYTHON_EXE SIGNOFF_CORNER}]
set vdd [dict get $inputs vdd]
set netlist [dict get $inputs netlist]
set directory [dict get $inputs directory]
set includes [dict get $inputs includes]
set workers [divider::workers 1]

# CELLS
# Every known cell that the netlist holds is struck.
set cells {}
foreach cell [dict keys $upset::cells] {
    if {[catch {upset::nets $netlist $cell} nets]} {
        if {[string match "*holds no subcircuit*" $nets]} {
            continue
        }
        fail $nets
    }
    dict set cells $cell [dict create nets $nets cases [upset::cases $cell]]
}
if {![dict size $cells]} {
    fail "netlist $netlist holds none of [join [dict keys $upset::cells] {, }]"
}

# STUDY
set start [clock milliseconds]
if {[catch {upset::study [file join $directory study] $includes $vdd $cells $workers} study]} {
    fail $study
}
set results [dict get $study results]

# NODES AND SPACING
set spacings {}
dict for {cell entry} $cells {
    set gds [file join $divider::root build gds $cell.gds]
    set cdl [file join $divider::root cdl $cell.cdl]
    if {[catch {nodes::read $gds $cdl $cell [dict get $entry nets]} layout]} {
        fail $layout
    }
    if {[catch {nodes::spacing $layout [dict get $results $cell]} spacing]} {
        fail "$cell: $spacing"
    }
    dict set spacings $cell [dict merge $layout $spacing]
}
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

# REPORT
# Signoff judges every "name = number" line, so only the figures have one.
dict for {cell entry} $cells {
    set short [dict get $upset::cells $cell name]
    set cases [dict get $entry cases]
    foreach net [dict get $entry nets] {
        puts [upset::line $short $net [dict get $results $cell $net] $cases $vdd]
    }
    set spacing [dict get $spacings $cell]
    puts "$short sensitive nodes: [join [dict get $spacing sensitive] {, }]"
    set least [upset::least [dict get $results $cell]]
    if {$least eq ""} {
        fail "$cell: every net survives 200 fC, so there is no least Qcrit"
    }
    puts [format "%s_qcrit_min_fc = %.4g" $short [expr {[dict get $results $cell $least charge] * 1e15}]]
    puts [format "%s_spacing_um = %.4f" $short [dict get $spacing distance]]
}
set cpu [upset::cpu]
puts [format "upset study at %s: %d strikes and %d test charges, %.0f s wall, %.0f s CPU" \
    $env(SIGNOFF_CORNER) [dict get $study strikes] [dict get $study tests] $seconds $cpu]

# results for doc/upset.md
set channel [open [file join $directory upset.dict] w]
puts $channel [list vdd $vdd cells $cells results $results spacings $spacings \
    strikes [dict get $study strikes] tests [dict get $study tests] seconds $seconds cpu $cpu step $upset::step]
close $channel
