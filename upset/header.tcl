# HEADER
# Models and temperature of a corner for the scripts that run outside
# signoff, with the lines that signoff writes in a bench's header.spice
namespace eval header {
    variable corners {
        tt {vdd 1.2 temp 25 mos mos_tt res res_typ cap cap_typ}
        ss {vdd 1.08 temp 125 mos mos_ss res res_wcs cap cap_wcs}
    }
}

proc header::write {path corner} {
    global env
    variable corners
    if {![dict exists $corners $corner]} {
        return -code error "unknown corner \"$corner\", expected [join [dict keys $corners] { or }]"
    }
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    dict with corners $corner {}
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join [list \
        "* $corner temp=$temp" \
        ".lib $models/cornerMOSlv.lib $mos" \
        ".lib $models/cornerMOShv.lib $mos" \
        ".lib $models/cornerRES.lib $res" \
        ".lib $models/cornerCAP.lib $cap" \
        ".lib $models/cornerHBT.lib hbt_typ" \
        ".lib $models/cornerDIO.lib dio_[string range $mos 4 end]" \
        ".include $models/sg13g2_bondpad.lib" \
        ".option seed=1 " \
        ".temp $temp" \
        ".param vdd=$vdd"] \n]
    close $channel
    dict get $corners $corner vdd
}
