# Header for ff at 125 C, with the lines signoff writes in a bench's header.spice
proc fast_hot_header {path vdd} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set channel [open $path w]
    puts $channel [join [list \
        "* ff temp=125" \
        ".lib $models/cornerMOSlv.lib mos_ff" \
        ".lib $models/cornerMOShv.lib mos_ff" \
        ".lib $models/cornerRES.lib res_bcs" \
        ".lib $models/cornerCAP.lib cap_bcs" \
        ".lib $models/cornerHBT.lib hbt_typ" \
        ".lib $models/cornerDIO.lib dio_ff" \
        ".include $models/sg13g2_bondpad.lib" \
        ".option seed=1 " \
        ".temp 125" \
        ".param vdd=$vdd"] \n]
    close $channel
}

# Fresh folder with its header, once the netlist is built
proc fast_hot_folder {folder netlist vdd} {
    if {![file isfile $netlist]} {
        puts stderr "$netlist is missing; run make first"
        exit 1
    }
    file delete -force $folder
    file mkdir $folder
    set header [file join $folder header.spice]
    fast_hot_header $header $vdd
    return $header
}
