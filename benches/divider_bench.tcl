source [file join [file dirname [file normalize [info script]]] prescaler.tcl]

set edge 40e-12

# 40 ps edges fit in half a period up to 7.5 GHz.
set low 0.25e9
set high 7.5e9
set steps [search::steps $low $high 1.01]
set energy_frequency 1e9

proc fail {message} {
    divider::stop divider $message
}

set inputs [divider::inputs divider]
set vdd [dict get $inputs vdd]
set directory [dict get $inputs directory]
set netlist [dict get $inputs netlist]
# Signoff starts up to 8 of these at once: 3 corners at 2 temperatures for
# the fmax rows, and tt and ss at their own temperature for the energy rows.
set workers [divider::workers 8]

# CELLS
# The kit flip-flop has no inner nets of ours to set, so its state is left to
# the operating point. Signoff's netlist holds our cells only, so the kit cell
# comes from the project's own extraction unless the netlist already has it.
proc holds {path cell} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $text
}

set header [dict get $inputs includes]
set kit [list {*}$header]
if {![holds $netlist sg13g2_dfrbp_1]} {
    set extracted [file join $divider::root build extracted sg13g2_dfrbp_1.spice]
    if {![file isfile $extracted]} {
        fail "$extracted is missing, run make"
    }
    lappend kit ".include $extracted"
}
lappend kit ".subckt kit_divider CLK Q VDD VSS" \
    "xflop Q qn CLK qn VDD VDD VSS sg13g2_dfrbp_1" \
    ".ends kit_divider"

# The x2 is judged at its own 20 fF load, the others at 10 fF.
set cells [dict create \
    x1 [dict create cell sn_tspcdiv2_x1 load 10e-15 includes $header start $divider::start] \
    x2 [dict create cell sn_tspcdiv2_x2 load 20e-15 includes $header start $divider::start] \
    kitdiv [dict create cell kit_divider load 10e-15 includes $kit start {}]]

# The gr is searched while the netlist holds it.
if {[holds $netlist sn_tspcdiv2_gr]} {
    dict set cells gr [dict create cell sn_tspcdiv2_gr load 10e-15 includes $header start $divider::start]
}

# The prescaler is searched in each mode while the netlist holds it.
if {[holds $netlist $prescaler::cell]} {
    foreach mode {div2 div3} {
        dict set cells presc_$mode [dict create cell $prescaler::cell load 10e-15 includes $header mode $mode]
    }
}

# RUNS
proc folder {name frequency} {
    file join $::directory [format "%s_%.3fMHz" $name [expr {$frequency / 1e6}]]
}

proc deck {name frequency args} {
    set cell [dict get $::cells $name]
    if {[dict exists $cell mode]} {
        return [prescaler::deck [dict get $cell includes] [dict get $cell mode] $::vdd $frequency \
            $::edge [dict get $cell load] "" {*}$args]
    }
    divider::deck [dict get $cell includes] [dict get $cell cell] $::vdd $frequency \
        $::edge [dict get $cell load] "" -start [dict get $cell start] {*}$args
}

proc verdict {name frequency folder} {
    divider::check $folder
    set cell [dict get $::cells $name]
    if {[dict exists $cell mode]} {
        set result [prescaler::judge $folder [dict get $cell mode] $::vdd $frequency]
    } else {
        set result [divider::judge $folder $::vdd $frequency]
    }
    set ghz [format %.4f [expr {$frequency / 1e9}]]
    if {[dict get $result pass]} {
        puts [format "%s at %s GHz passes with %d edges, worst high %.3f and worst low %.3f of VDD" \
            $name $ghz [dict get $result edges] [dict get $result worst_high] [dict get $result worst_low]]
    } else {
        puts "$name at $ghz GHz fails: [dict get $result reason]"
    }
    dict get $result pass
}

proc trial {name frequency} {
    set folder [folder $name $frequency]
    divider::prepare $folder [deck $name $frequency]
    divider::run [list $folder] $::workers
    verdict $name $frequency $folder
}

# Signoff reads every "name = number" line, so verdicts are printed without one.
if {[catch {
    # FMAX
    foreach name [dict keys $cells] {
        set fmax [divider::fmax $name $low $high $steps [list trial $name]]
        puts [format "%s_fmax_ghz = %.4f" $name [expr {$fmax / 1e9}]]
    }

    # ENERGY
    # Only the dividers have an energy row.
    set dividers [lmap name [dict keys $cells] {
        expr {[dict exists $cells $name mode] ? [continue] : $name}
    }]
    set folders {}
    foreach name $dividers {
        set folder [folder ${name}_energy $energy_frequency]
        divider::prepare $folder [deck $name $energy_frequency -supply supply.dat]
        lappend folders $folder
    }
    divider::run $folders $workers

    foreach name $dividers folder $folders {
        if {![verdict $name $energy_frequency $folder]} {
            error "$name fails the pass rule at [expr {$energy_frequency / 1e9}] GHz, so its energy is not stated"
        }
        set energy [divider::energy $folder supply.dat $vdd $energy_frequency]
        puts [format "%s_energy_fj = %.3f" $name [expr {$energy * 1e15}]]
    }
} message]} {
    fail $message
}
