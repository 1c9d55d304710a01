* tt, 25 C, for the light load bench tests
.lib cornerMOSlv.lib mos_tt
.temp 25
