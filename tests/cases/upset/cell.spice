* cell for the net list of the upset study
.subckt sn_tspcdiv2_x1 CLK Q VDD VSS
X0 x qb VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 ny CLK y VSS sg13_lv_nmos w=0.9u
+ l=0.13u
Cw0 CLK qb 1e-16
Cw1 VDD x 2e-17
.ends sn_tspcdiv2_x1
