* two-stage test cell
.subckt cell A Y VDD VSS
X0 mid A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 mid A VDD VDD sg13_lv_pmos
+ w=0.64u l=0.13u
X2 Y mid VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X3 Y mid VDD VDD sg13_lv_pmos w=0.64u l=0.13u
Cw0 A mid 1e-16
Cw1 inner VSS 2e-16
.ends cell
