source [file join [file dirname [file normalize [info script]]] verilog.tcl]

# CLK to Q delays of our dividers and the kit divider at the Verilog's grid points
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set corners {
    tt sn13_dividers_tt.lib sg13g2_stdcell_typ_1p20V_25C.lib
    ss sn13_dividers_ss.lib sg13g2_stdcell_slow_1p08V_125C.lib
    ff sn13_dividers_ff.lib sg13g2_stdcell_fast_1p32V_m40C.lib
}

puts [format "CLK slew %.3f ns, Q load %.3f pF" $verilog::slew_ns $verilog::load_pf]
puts "| corner | sn_tspcdiv2_x1 rise | fall | sn_tspcdiv2_gr rise | fall | sg13g2_dfrbp_1 rise | fall |"
puts "|---|---|---|---|---|---|---|"
if {[catch {
    foreach {corner ours theirs} $corners {
        lassign [verilog::read_cell [file join lib $ours] sn_tspcdiv2_x1] rise fall
        lassign [verilog::read_cell [file join lib $ours] sn_tspcdiv2_gr] gr_rise gr_fall
        lassign [verilog::read_cell [file join $kit $theirs] sg13g2_dfrbp_1 0] kit_rise kit_fall
        puts [format "| %s | %.1f ps | %.1f ps | %.1f ps | %.1f ps | %.1f ps | %.1f ps |" $corner \
            [expr {$rise * 1e3}] [expr {$fall * 1e3}] [expr {$gr_rise * 1e3}] [expr {$gr_fall * 1e3}] \
            [expr {$kit_rise * 1e3}] [expr {$kit_fall * 1e3}]]
    }

    # X2 AT ITS OWN LOAD
    puts ""
    puts [format "CLK slew %.3f ns, Q load %.3f pF" $verilog::slew_ns [verilog::load sn_tspcdiv2_x2]]
    puts "| corner | sn_tspcdiv2_x2 rise | fall |"
    puts "|---|---|---|"
    foreach {corner ours theirs} $corners {
        lassign [verilog::read_cell [file join lib $ours] sn_tspcdiv2_x2] rise fall
        puts [format "| %s | %.1f ps | %.1f ps |" $corner [expr {$rise * 1e3}] [expr {$fall * 1e3}]]
    }
} message]} {
    puts stderr "error: $message"
    exit 1
}
