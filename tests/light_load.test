package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches light_load.tcl]

# HELPERS
set cases [file join $root tests cases light_load]
set scratch [file join $root build tests light_load]
file delete -force $scratch
file mkdir $scratch

proc run_named {name} {
    foreach run [light_load::runs] {
        if {[dict get $run name] eq $name} {
            return $run
        }
    }
    error "no run $name"
}

proc deck_lines {name pattern} {
    set deck [light_load::deck [run_named $name] {".include header.spice"} 1.2]
    lsearch -inline -glob [split $deck \n] $pattern
}

# A stand-in for ngspice copies the waveform named by LIGHT_LOAD_WAVE into
# its folder, or writes none when that is empty.
set bin [file join $scratch bin]
file mkdir $bin
set channel [open [file join $bin ngspice] w]
puts $channel "#!/bin/sh\nif \[ -n \"\$LIGHT_LOAD_WAVE\" \]; then cp \"\$LIGHT_LOAD_WAVE\" wave.dat; fi"
close $channel
file attributes [file join $bin ngspice] -permissions 0755

# Exit status and last line of output of the bench, with some variables
# changed or unset
proc bench {name {changes {}} {unset {}}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set variables [dict merge [dict create \
        SIGNOFF_HEADER [file join $::cases header.spice] SIGNOFF_NETLIST [file join $::cases cell.spice] \
        SIGNOFF_DIR $folder SIGNOFF_VDD 1.2 PATH $::bin:$::env(PATH) LIGHT_LOAD_WAVE ""] $changes]
    set arguments {}
    foreach variable $unset {
        dict unset variables $variable
        lappend arguments -u $variable
    }
    dict for {variable value} $variables {
        lappend arguments $variable=$value
    }

    set status 0
    if {[catch {exec env {*}$arguments tclsh [file join $::root benches light_load.tcl] 2>@1} \
            output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    list $status [lindex [split [string trim $output] \n] end]
}

# RUNS
test light_load-1.1 {each mode at each frequency, then the mode-change run} -body {
    lmap run [light_load::runs] {list [dict get $run mode] [dict get $run frequency]}
} -result {{div2 20e6} {div2 200e6} {div2 1e9} {div2 2.5e9} {div3 20e6} {div3 200e6} {div3 1e9} {div3 2.5e9} {change 2.5e9}}

test light_load-1.2 {run names and folders} -body {
    list [lmap run [light_load::runs] {dict get $run name}] \
        [file tail [light_load::folder /tmp [run_named "div3 at 2.5 GHz"]]]
} -result {{{div2 at 20 MHz} {div2 at 200 MHz} {div2 at 1 GHz} {div2 at 2.5 GHz} {div3 at 20 MHz} {div3 at 200 MHz} {div3 at 1 GHz} {div3 at 2.5 GHz} {mode change at 2.5 GHz}} div3_at_2.5_GHz}

test light_load-1.3 {1 fF and a 10 ps step at 20 MHz in a mode deck} -body {
    list [deck_lines "div3 at 20 MHz" cload*] [deck_lines "div3 at 20 MHz" vmc*] \
        [deck_lines "div3 at 20 MHz" .tran*]
} -result {{cload q 0 1e-15} {vmc mc 0 1.2} {.tran 1e-11 1.1e-06 0 1e-11}}

test light_load-1.4 {1 fF and the MC pattern in the mode-change deck} -body {
    list [deck_lines "mode change at 2.5 GHz" cload*] \
        [string match "vmc mc 0 pwl(*)" [deck_lines "mode change at 2.5 GHz" vmc*]]
} -result {{cload q 0 1e-15} 1}

# FAILURE COUNT
test light_load-2.1 {no verdicts, none failing} -body {
    list [light_load::failures {}] [light_load::failures {{pass 1} {pass 1}}]
} -result {0 0}

test light_load-2.2 {a failure after a pass and before one} -body {
    list [light_load::failures {{pass 1} {pass 0}}] [light_load::failures {{pass 0} {pass 1}}] \
        [light_load::failures {{pass 0} {pass 1} {pass 0}}]
} -result {1 1 2}

test light_load-2.3 {verdict without a pass} -body {
    light_load::failures {{pass 1} {reason none}}
} -returnCodes error -result {verdict "reason none" holds no pass or fail}

test light_load-2.4 {garbled verdict} -body {
    light_load::failures {{pass maybe}}
} -returnCodes error -result {verdict "pass maybe" holds no pass or fail}

# WORST LEVELS
test light_load-3.1 {worst levels, worse run first} -body {
    light_load::worst {a b} {{settled_high 0.95 settled_low 0.04} {settled_high 0.97 settled_low 0.02}}
} -result {high {0.95 a} low {0.04 a}}

test light_load-3.2 {worst levels, worse run last} -body {
    light_load::worst {a b c} {{settled_high 0.97 settled_low 0.02} {settled_high "" settled_low ""}
        {settled_high 0.95 settled_low 0.04}}
} -result {high {0.95 c} low {0.04 c}}

# SETTLED LEVELS
# levels.dat is Q on a 1 V supply: a 0.95 dip in the first high interval,
# 0.97 in the second, a 0.04 bump in the first low interval and 0.02 in the
# second, with overshoot, undershoot and kicks at the edges that must be
# left out. levels_swapped.dat swaps the intervals.
test light_load-4.1 {worst interval first} -body {
    light_load::levels [file join $cases levels.dat] 1.0 1e-9 0 6
} -result {high 0.95 low 0.04}

test light_load-4.2 {worst interval last} -body {
    light_load::levels [file join $cases levels_swapped.dat] 1.0 1e-9 0 6
} -result {high 0.95 low 0.04}

test light_load-4.3 {window that ends after the first low interval} -body {
    light_load::levels [file join $cases levels_swapped.dat] 1.0 1e-9 0 3
} -result {high 0.97 low 0.02}

test light_load-4.4 {garbled waveform} -body {
    light_load::levels [file join $cases garbled.dat] 1.0 1e-9 0 6
} -returnCodes error -match glob -result {*garbled.dat line 5 is not a row of numbers: 1.05e-9 0 1.05V}

test light_load-4.5 {missing waveform} -body {
    light_load::levels [file join $cases missing.dat] 1.0 1e-9 0 6
} -returnCodes error -match glob -result {waveform *missing.dat is missing or unreadable}

# BENCH
test light_load-5.1 {missing environment variable} -body {
    bench unset {} SIGNOFF_VDD
} -result {1 {light load bench: SIGNOFF_VDD is not set}}

test light_load-5.2 {missing netlist} -body {
    bench netlist [list SIGNOFF_NETLIST [file join $cases missing.spice]]
} -result [list 1 "light load bench: netlist [file join $cases missing.spice] is missing"]

test light_load-5.3 {no waveform written} -body {
    bench nowave {}
} -match glob -result {1 {light load bench: ngspice wrote no wave.dat in *div2_at_20_MHz, see *run.log}}

test light_load-5.4 {garbled waveform} -body {
    bench garbled [list LIGHT_LOAD_WAVE [file join $cases garbled.dat]]
} -match glob -result {1 {light load bench: *div2_at_20_MHz*wave.dat line 5 is not a row of numbers: 1.05e-9 0 1.05V}}

test light_load-5.5 {judge of the mode-change run on a garbled waveform} -body {
    set folder [file join $scratch judge]
    file mkdir $folder
    file copy -force [file join $cases garbled.dat] [file join $folder wave.dat]
    set channel [open [file join $folder status] w]
    puts $channel 0
    close $channel
    light_load::judge [run_named "mode change at 2.5 GHz"] $folder 1.2
} -returnCodes error -match glob -result {*wave.dat line 5 is not a row of numbers: 1.05e-9 0 1.05V}

cleanupTests
