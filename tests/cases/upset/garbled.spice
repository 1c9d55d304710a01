* cell with a line that is no element
.subckt sn_tspcdiv2_x1 CLK Q VDD VSS
X0 x qb VSS VSS sg13_lv_nmos w=0.42u l=0.13u
this line is not spice
.ends sn_tspcdiv2_x1
