source [file join [file dirname [file dirname [file normalize [info script]]]] divider.tcl]

lassign $argv bench
set script [file join $divider::root benches $bench.tcl]
if {![file isfile $script]} {
    puts stderr "usage: tclsh benches/review/prescaler_corners.tcl divider_bench|retention|mode_change"
    exit 1
}
set temperatures [dict get {divider_bench {-40 125} retention {125} mode_change {-40 125}} $bench]
set corners {tt {tt typ 1.2} ss {ss wcs 1.08} ff {ff bcs 1.32}}
set folder [file join $divider::root build review prescaler $bench]

# NETLIST
# Signoff runs no bench on the prescaler before it is in [library] cells, so
# the benches run here on the extracted dividers and prescaler together.
set netlist [file join $folder netlist.spice]
file mkdir $folder
set channel [open $netlist w]
foreach cell {sn_tspcdiv2_x1 sn_tspcdiv2_x2 sn_presc23_x1} {
    set path [file join $divider::root build extracted $cell.spice]
    if {![file isfile $path]} {
        puts stderr "$path is missing, run make and signoff extract"
        exit 1
    }
    set source [open $path r]
    puts $channel [read $source]
    close $source
}
close $channel

# RUNS
set jobs {}
dict for {corner settings} $corners {
    lassign $settings process models vdd
    foreach temp $temperatures {
        set directory [file join $folder ${corner}_$temp]
        file mkdir $directory
        # model lines as signoff writes them in a bench's header
        set lines [list "* $corner temp=$temp"]
        foreach {library section} [list MOSlv mos_$process MOShv mos_$process RES res_$models \
                CAP cap_$models HBT hbt_$models DIO dio_$process] {
            lappend lines ".lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/corner$library.lib $section"
        }
        lappend lines ".include $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib" \
            ".option seed=1" ".temp $temp" ".param vdd=$vdd"
        set channel [open [file join $directory header.spice] w]
        puts $channel [join $lines \n]
        close $channel
        lappend jobs [list $corner $temp $directory $vdd]
    }
}

# Two benches at a time, or one for retention, which runs two ngspice itself
set together [expr {$bench eq "retention" ? 1 : 2}]
for {set k 0} {$k < [llength $jobs]} {incr k $together} {
    set pair [lrange $jobs $k [expr {$k + $together - 1}]]
    set commands {}
    foreach job $pair {
        lassign $job corner temp directory vdd
        lappend commands [format {env OMP_NUM_THREADS=1 SIGNOFF_HEADER=%s SIGNOFF_NETLIST=%s SIGNOFF_DIR=%s SIGNOFF_VDD=%s SIGNOFF_CORNER=%s SIGNOFF_TEMP=%s tclsh %s > %s 2>&1 &} \
            [file join $directory header.spice] $netlist $directory $vdd $corner $temp $script \
            [file join $directory bench.log]]
    }
    exec sh -c "[join $commands { }] wait"
    foreach job $pair {
        lassign $job corner temp directory
        set channel [open [file join $directory bench.log] r]
        foreach line [split [read $channel] \n] {
            if {[regexp {^\S+ = \S+$} $line]} {
                puts "$corner $temp C: $line"
            }
        }
        close $channel
    }
}
