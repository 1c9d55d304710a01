package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches divider.tcl]

# HELPERS
set cdl [file join $root cdl sn_tspcdiv2_x1.cdl]
set scratch [file join $root build tests divider]
file mkdir $scratch

proc x1 {process vdd frequency edge temp} {
    set includes [list ".lib cornerMOSlv.lib mos_$process" \
        [divider::subcircuit $::cdl sn_tspcdiv2_x1]]
    divider::deck $includes sn_tspcdiv2_x1 $vdd $frequency $edge 10e-15 $temp
}

proc line {text start} {
    foreach line [split $text \n] {
        if {[string match $start* $line]} {
            return $line
        }
    }
}

# SCHEMATIC
test divider-1.1 {M lines become X lines} -body {
    set text [divider::subcircuit $cdl sn_tspcdiv2_x1]
    list [regexp -line {^M} $text] [line $text XMP1] [line $text .ENDS]
} -result {0 {XMP1 PX CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1} .ENDS}

test divider-1.2 {width override} -body {
    set text [divider::subcircuit $cdl sn_tspcdiv2_x1 {MP1 0.8u MN4 0.5u}]
    list [line $text XMP1] [line $text XMP2] [line $text XMN4]
} -result {{XMP1 PX CLK VDD VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1} {XMP2 X QB PX VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1} {XMN4 QB CLK NQ VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1}}

test divider-1.3 {override of a missing device} -body {
    divider::subcircuit $cdl sn_tspcdiv2_x1 {MP9 0.8u}
} -returnCodes error -match glob -result {subcircuit sn_tspcdiv2_x1 in * has no device MP9}

test divider-1.4 {CDL without the subcircuit} -body {
    set path [file join $scratch other.cdl]
    set channel [open $path w]
    puts $channel ".SUBCKT other A Y VDD VSS\nMN1 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n.ENDS"
    close $channel
    divider::subcircuit $path sn_tspcdiv2_x1
} -returnCodes error -match glob -result {*other.cdl holds no subcircuit sn_tspcdiv2_x1}

# DECK
test divider-2.1 {40 ps edge at 1 GHz} -body {
    set deck [x1 tt 1.2 1e9 40e-12 25]
    list [line $deck vclk] [line $deck .tran] [line $deck .ic] [line $deck .temp]
} -result {{vclk clk 0 pulse(0 1.2 4.66666666667e-10 6.66666666667e-11 6.66666666667e-11 4.33333333333e-10 1e-09)} {.tran 1e-11 2e-08 0 1e-11} {.ic v(xdut.QB)=1.2 v(xdut.Y)=1.2 v(xdut.X)=0} {.temp 25}}

test divider-2.2 {no .temp when the header sets it} -body {
    line [x1 ss 1.08 1e9 40e-12 ""] .temp
} -result {}

test divider-2.3 {ramp longer than half a period} -body {
    x1 tt 1.2 10e9 40e-12 25
} -returnCodes error -result {a 6.66667e-11 s ramp does not fit in half of a 1e-10 s period}

test divider-2.4 {150 ps edge at 2 GHz, a triangle} -body {
    line [x1 ss 1.08 2e9 150e-12 ""] vclk
} -result {vclk clk 0 pulse(0 1.08 1.25e-10 2.5e-10 2.5e-10 1e-15 5e-10)}

test divider-2.5 {empty start leaves the state to the operating point} -body {
    set deck [divider::deck {} kit_divider 1.2 1e9 40e-12 10e-15 "" -start {}]
    list [line $deck .ic] [line $deck xdut]
} -result {{} {xdut clk q vdd 0 kit_divider}}

test divider-2.6 {start of other nets} -body {
    line [divider::deck {} other 1.08 1e9 40e-12 10e-15 "" -start {S vdd T 0.5}] .ic
} -result {.ic v(xdut.S)=1.08 v(xdut.T)=0.5}

test divider-2.7 {supply current written on request} -body {
    set deck [divider::deck {} other 1.2 1e9 40e-12 10e-15 "" -supply supply.dat]
    list [line $deck wrdata] [line $deck "wrdata supply"] [line $deck .ic]
} -result {{wrdata wave.dat v(clk) v(q)} {wrdata supply.dat -i(vvdd)} {.ic v(xdut.QB)=1.2 v(xdut.Y)=1.2 v(xdut.X)=0}}

test divider-2.8 {unknown option} -body {
    divider::deck {} other 1.2 1e9 40e-12 10e-15 "" -state {}
} -returnCodes error -result {unknown option "-state", expected -start, -supply, -mc or -count}

test divider-2.9 {start with a net and no level} -body {
    divider::deck {} other 1.2 1e9 40e-12 10e-15 "" -start {QB vdd Y}
} -returnCodes error -result {-start must hold net and level pairs, got "QB vdd Y"}

test divider-2.10 {option without a value} -body {
    divider::deck {} other 1.2 1e9 40e-12 10e-15 "" -start
} -returnCodes error -result {options must come in pairs, got "-start"}

test divider-2.11 {MC source for a prescaler} -body {
    set deck [divider::deck {} other 1.2 1e9 40e-12 10e-15 "" -mc 1.2]
    list [line $deck xdut] [line $deck vmc]
} -result {{xdut clk mc q vdd 0 other} {vmc mc 0 1.2}}

test divider-2.12 {judged cycles set the stop time} -body {
    line [divider::deck {} other 1.2 1e9 40e-12 10e-15 "" -count 18] .tran
} -result {.tran 1e-11 2.2e-08 0 1e-11}

test divider-2.13 {no judged cycles} -body {
    divider::deck {} other 1.2 1e9 40e-12 10e-15 "" -count 0
} -returnCodes error -result {-count must be a positive whole number, got "0"}

test divider-2.14 {judged cycles of one deck leave the next at 16} -body {
    divider::deck {} other 1.2 1e9 40e-12 10e-15 "" -count 18
    line [divider::deck {} other 1.2 1e9 40e-12 10e-15 ""] .tran
} -result {.tran 1e-11 2e-08 0 1e-11}

test divider-2.15 {largest step of 10 ps below 1 GHz} -body {
    list [line [divider::deck {} other 1.2 20e6 150e-12 10e-15 ""] .tran] \
        [line [divider::deck {} other 1.2 0.9e9 40e-12 10e-15 ""] .tran]
} -result {{.tran 1e-11 1e-06 0 1e-11} {.tran 1e-11 2.22222222222e-08 0 1e-11}}

test divider-2.16 {a hundredth of a period above 1 GHz} -body {
    line [divider::deck {} other 1.2 1.1e9 40e-12 10e-15 ""] .tran
} -result {.tran 9.09090909091e-12 1.81818181818e-08 0 9.09090909091e-12}

# RUNS
test divider-3.1 {ngspice fails on a missing model} -body {
    set deck [string map {mos_tt mos_none} [x1 tt 1.2 1e9 40e-12 25]]
    divider::simulate [file join $scratch missing_model] $deck
} -returnCodes error -match glob -result {ngspice failed in *missing_model, see *missing_model/run.log*mos_none*}

test divider-3.2 {no waveform written} -body {
    set deck [string map {"wrdata wave.dat v(clk) v(q)" ""} [x1 tt 1.2 1e9 40e-12 25]]
    divider::simulate [file join $scratch no_wave] $deck
} -returnCodes error -match glob -result {ngspice wrote no wave.dat in *no_wave, see *no_wave/run.log*}

test divider-3.3 {x1 at tt and 1 GHz passes} -body {
    set folder [file join $scratch tt_1ghz]
    divider::simulate $folder [x1 tt 1.2 1e9 40e-12 25]
    set result [divider::judge $folder 1.2 1e9]
    list [dict get $result pass] [dict get $result edges]
} -result {1 16}

test divider-3.4 {x1 at ss and 20 GHz fails} -body {
    set folder [file join $scratch ss_20ghz]
    divider::simulate $folder [x1 ss 1.08 20e9 10e-12 125]
    dict get [divider::judge $folder 1.08 20e9] pass
} -result 0

test divider-3.5 {window at 5.3 GHz ends on time} -body {
    # A stop time written with six digits ends 1.3 ppm short here.
    set folder [file join $scratch tt_5p3ghz]
    divider::simulate $folder [x1 tt 1.2 5.3e9 40e-12 25]
    dict exists [divider::judge $folder 1.2 5.3e9] pass
} -result 1

test divider-3.6 {stop time in twelve digits} -body {
    lindex [line [x1 tt 1.2 6.7e9 40e-12 25] .tran] 2
} -result 2.98507462687e-09

test divider-3.7 {workers below one} -body {
    divider::run [list [file join $scratch tt_1ghz]] 0
} -returnCodes error -result {workers must be a whole number of at least 1, got "0"}

test divider-3.8 {workers share the cores} -body {
    list [expr {[divider::workers 1] == [divider::cores]}] [divider::workers 100000]
} -result {1 1}

# SIGNOFF BENCH
test divider-4.1 {slow_clock with a missing netlist} -body {
    set folder [file join $scratch slow_clock]
    file delete -force $folder
    file mkdir $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel ".lib cornerMOSlv.lib mos_tt\n.temp 25"
    close $channel
    exec env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=[file join $folder missing.spice] \
        SIGNOFF_DIR=$folder SIGNOFF_VDD=1.2 tclsh [file join $root benches slow_clock.tcl]
} -returnCodes error -match glob -result {slow clock bench: netlist *missing.spice is missing}

cleanupTests
