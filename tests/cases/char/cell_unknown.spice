.subckt cell A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
L1 Y VSS 1n
.ends cell
