#!/usr/bin/env tclsh
# Corner header for block runs

set corners {
    typical   {tt 1.20  27 typ  typ  tt}
    slow      {ss 1.08  85 wcs  wcs  ss}
    fast      {ff 1.32 -20 bcs  bcs  ff}
    slow_cold {ss 1.08 -20 wcs  wcs  ss}
    ff_lv_hot {ff 1.08  85 bcs  bcs  ff}
    ss_hv_cold {ss 1.32 -20 wcs wcs  ss}
    tt_rwcs   {tt 1.20  27 wcs  wcs  tt}
    tt_rbcs   {tt 1.20  27 bcs  bcs  tt}
    typical_cold {tt 1.20 -20 typ typ tt}
    typical_hot  {tt 1.20  85 typ typ tt}
    fast_hot     {ff 1.32  85 bcs bcs ff}
}

if {[llength $argv] != 1 || ![dict exists $corners [lindex $argv 0]]} {
    puts stderr "usage: corner_header.tcl CORNER  ([join [dict keys $corners] {, }])"
    exit 2
}
lassign [dict get $corners [lindex $argv 0]] mos vdd temp res cap dio

# Print the model lines
set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
puts "* corner [lindex $argv 0]: $mos, $vdd V, $temp C, passives $res"
puts ".lib $models/cornerMOSlv.lib mos_$mos"
puts ".lib $models/cornerMOShv.lib mos_$mos"
puts ".lib $models/cornerRES.lib res_$res"
puts ".lib $models/cornerCAP.lib cap_$cap"
puts ".lib $models/cornerDIO.lib dio_$dio"
puts ".temp $temp"
puts ".param vdd=$vdd"
