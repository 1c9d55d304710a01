* sn_tspcdiv2_gr schematic

.SUBCKT sn_tspcdiv2_gr CLK Q VDD VSS
*.PININFO CLK:I Q:O VDD:B VSS:B
* STAGE X, D IS QB
MP1 PX CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP2 X QB PX VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MN1 X QB VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
* STAGE Y
MP3 Y CLK VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MN3 Y CLK NY VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
MN2 NY X VSS VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
* STAGE QB
MP4 QB Y VDD VDD sg13_lv_pmos m=1 w=1.20u l=0.13u ng=1
MN4 QB CLK NQ VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MN5 NQ Y VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
* OUTPUT INVERTER
MP6 Q QB VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN6 Q QB VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
