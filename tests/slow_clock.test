package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases light_load]
set scratch [file join $root build tests slow_clock]
file delete -force $scratch
file mkdir $scratch

# HELPERS
# A stand-in for ngspice copies the waveform named by SLOW_CLOCK_WAVE into
# its folder, or writes none when that is empty.
set bin [file join $scratch bin]
file mkdir $bin
set channel [open [file join $bin ngspice] w]
puts $channel "#!/bin/sh\nif \[ -n \"\$SLOW_CLOCK_WAVE\" \]; then cp \"\$SLOW_CLOCK_WAVE\" wave.dat; fi"
close $channel
file attributes [file join $bin ngspice] -permissions 0755

# Exit status and last line of output of the bench, with some variables
# changed or unset
proc bench {name {changes {}} {unset {}}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set variables [dict merge [dict create \
        SIGNOFF_HEADER [file join $::cases header.spice] SIGNOFF_NETLIST [file join $::cases cell.spice] \
        SIGNOFF_DIR $folder SIGNOFF_VDD 1.2 PATH $::bin:$::env(PATH) SLOW_CLOCK_WAVE ""] $changes]
    set arguments {}
    foreach variable $unset {
        dict unset variables $variable
        lappend arguments -u $variable
    }
    dict for {variable value} $variables {
        lappend arguments $variable=$value
    }
    set status 0
    if {[catch {exec env {*}$arguments tclsh [file join $::root benches slow_clock.tcl] 2>@1} \
            output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    list $status [lindex [split [string trim $output] \n] end]
}

proc deck_line {name pattern} {
    set channel [open [file join $::scratch nowave $name deck.sp] r]
    set deck [read $channel]
    close $channel
    lsearch -inline -glob [split $deck \n] $pattern
}

# BENCH
test slow_clock-1.1 {missing environment variable} -body {
    bench unset {} SIGNOFF_HEADER
} -result {1 {slow clock bench: SIGNOFF_HEADER is not set}}

test slow_clock-1.2 {missing netlist} -body {
    bench netlist [list SIGNOFF_NETLIST [file join $cases missing.spice]]
} -result [list 1 "slow clock bench: netlist [file join $cases missing.spice] is missing"]

test slow_clock-1.3 {no waveform written} -body {
    bench nowave {}
} -match glob -result {1 {slow clock bench: ngspice wrote no wave.dat in *sn_tspcdiv2_x1_at_20_MHz, see *run.log}}

test slow_clock-1.4 {garbled waveform} -body {
    bench garbled [list SLOW_CLOCK_WAVE [file join $cases garbled.dat]]
} -match glob -result {1 {slow clock bench: *sn_tspcdiv2_x1_at_20_MHz*wave.dat line 5 is not a row of numbers: 1.05e-9 0 1.05V}}

# RUNS
test slow_clock-2.1 {every cell and mode at every frequency} -body {
    lsort [glob -tails -directory [file join $scratch nowave] -type d *]
} -result [lsort {sn_tspcdiv2_x1_at_20_MHz sn_tspcdiv2_x1_at_200_MHz sn_tspcdiv2_x1_at_1_GHz sn_tspcdiv2_x1_at_2_GHz
    sn_tspcdiv2_x2_at_20_MHz sn_tspcdiv2_x2_at_200_MHz sn_tspcdiv2_x2_at_1_GHz sn_tspcdiv2_x2_at_2_GHz
    sn_tspcdiv2_gr_at_20_MHz sn_tspcdiv2_gr_at_200_MHz sn_tspcdiv2_gr_at_1_GHz sn_tspcdiv2_gr_at_2_GHz
    sn_presc23_x1_div2_at_20_MHz sn_presc23_x1_div2_at_200_MHz sn_presc23_x1_div2_at_1_GHz sn_presc23_x1_div2_at_2_GHz
    sn_presc23_x1_div3_at_20_MHz sn_presc23_x1_div3_at_200_MHz sn_presc23_x1_div3_at_1_GHz sn_presc23_x1_div3_at_2_GHz}]

test slow_clock-2.2 {loads, MC level and 150 ps edges} -body {
    list [deck_line sn_tspcdiv2_x1_at_20_MHz cload*] [deck_line sn_tspcdiv2_x2_at_20_MHz cload*] \
        [deck_line sn_presc23_x1_div3_at_20_MHz vmc*] [deck_line sn_presc23_x1_div2_at_20_MHz vmc*] \
        [deck_line sn_tspcdiv2_x1_at_20_MHz vclk*]
} -result {{cload q 0 10e-15} {cload q 0 20e-15} {vmc mc 0 1.2} {vmc mc 0 0} {vclk clk 0 pulse(0 1.2 2.4875e-08 2.5e-10 2.5e-10 2.475e-08 5e-08)}}

test slow_clock-2.3 {a 10 ps step at 20 MHz} -body {
    deck_line sn_tspcdiv2_x1_at_20_MHz .tran*
} -result {.tran 1e-11 1e-06 0 1e-11}

cleanupTests
