.subckt sn_presc23_x1 CLK MC Q VDD VSS
.ends sn_presc23_x1
