* sn_presc23_x1 schematic

.SUBCKT sn_presc23_x1 CLK MC Q VDD VSS
*.PININFO CLK:I MC:I Q:O VDD:B VSS:B
* FLIP-FLOP 1 STAGE X, X1 = Q1 | (Q2 & MC)
* The clocked PMOS sits next to X1 and X2, so that PX1 and PX2 cannot share
* their charge with them while CLK is high and QB1 falls.
MP1 X1 CLK PX1 VDD sg13_lv_pmos m=1 w=0.70u l=0.13u ng=1
MP2 PX1 QB1 VDD VDD sg13_lv_pmos m=1 w=0.70u l=0.13u ng=1
MP3 PM1 QN VDD VDD sg13_lv_pmos m=1 w=0.70u l=0.13u ng=1
MP4 PX1 MCN PM1 VDD sg13_lv_pmos m=1 w=0.70u l=0.13u ng=1
MN1 X1 QB1 NM1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN2 NM1 QN VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN3 NM1 MCN VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
* FLIP-FLOP 1 STAGE Y
MP5 Y1 CLK VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MN4 Y1 CLK NY1 VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
MN5 NY1 X1 VSS VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
* FLIP-FLOP 1 STAGE QB
MP6 QB1 Y1 VDD VDD sg13_lv_pmos m=1 w=1.20u l=0.13u ng=1
MN6 QB1 CLK NQ1 VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MN7 NQ1 Y1 VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
* FLIP-FLOP 2 STAGE X, D IS QB1
MP7 X2 CLK PX2 VDD sg13_lv_pmos m=1 w=0.70u l=0.13u ng=1
MP8 PX2 QB1 VDD VDD sg13_lv_pmos m=1 w=0.70u l=0.13u ng=1
MN8 X2 QB1 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
* FLIP-FLOP 2 STAGE Y
MP9 Y2 CLK VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MN9 Y2 CLK NY2 VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
MN10 NY2 X2 VSS VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
* FLIP-FLOP 2 STAGE QB, WHICH CARRIES Q2
MP10 QB2 Y2 VDD VDD sg13_lv_pmos m=1 w=1.20u l=0.13u ng=1
MN11 QB2 CLK NQ2 VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MN12 NQ2 Y2 VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
* OUTPUT BUFFER
MP11 QN QB2 VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN13 QN QB2 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP12 Q QN VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN14 Q QN VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
* MC INVERTER
MP13 MCN MC VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN15 MCN MC VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
