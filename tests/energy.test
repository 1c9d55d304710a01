package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches energy.tcl]

# HELPERS
set cases [file join $root tests cases energy]

proc energy {name} {
    energy::per_cycle [file join $::cases $name] 1.2 1e-9 4 16
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

# INTEGRAL
test energy-1.1 {constant current gives I V T per cycle} -body {
    near [energy constant.dat] [expr {37.5e-6 * 1.2 * 1e-9}]
} -result 1

test energy-1.2 {ramp cut inside samples at both window ends} -body {
    # I = 10 uA + 2000 A/s t, integrated from 4 to 20 ns
    set charge [expr {10e-6 * 16e-9 + 1000 * (20e-9 ** 2 - 4e-9 ** 2)}]
    near [energy ramp.dat] [expr {$charge * 1.2 / 16}]
} -result 1

test energy-1.3 {missing file} -body {
    energy missing.dat
} -returnCodes error -match glob -result {waveform *missing.dat is missing or unreadable}

test energy-1.4 {garbled line} -body {
    energy garbled.dat
} -returnCodes error -match glob -result {*garbled.dat line 3 is not a row of numbers: 7.77000000e-09  3.75O00000e-05}

test energy-1.5 {waveform ends before the window} -body {
    energy short.dat
} -returnCodes error -match glob -result {*short.dat ends at 19.500 ns, before the window end at 20.000 ns}

test energy-1.6 {waveform begins after the window start} -body {
    energy late.dat
} -returnCodes error -match glob -result {*late.dat begins at 4.500 ns, after the window start at 4.000 ns}

test energy-1.7 {end 0.5 ppm short of the window is taken} -body {
    expr {abs([energy inside.dat] / (37.5e-6 * 1.2 * 1e-9) - 1) < 1e-6}
} -result 1

test energy-1.8 {end 2 ppm short of the window fails} -body {
    energy outside.dat
} -returnCodes error -match glob -result {*outside.dat ends at 20.000 ns, before the window end at 20.000 ns}

test energy-1.9 {row with an extra column} -body {
    energy ragged.dat
} -returnCodes error -match glob -result {*ragged.dat line 2 has 3 columns, earlier rows have 2}

test energy-1.10 {time that does not increase} -body {
    energy backwards.dat
} -returnCodes error -match glob -result {*backwards.dat line 3: time 1.25000000e-08 does not increase}

test energy-1.11 {garbled count} -body {
    energy::per_cycle [file join $cases constant.dat] 1.2 1e-9 4 16.5
} -returnCodes error -result {count must be a positive whole number, got "16.5"}

cleanupTests
