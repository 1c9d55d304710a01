* tt, 25 C, for the divider bench tests
.lib cornerMOSlv.lib mos_tt
.temp 25
