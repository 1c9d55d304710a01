* sn_tspcdiv2_x1 stuck low, for the divider bench tests
.subckt sn_tspcdiv2_x1 CLK Q VDD VSS
rq Q VSS 1k
rqb qb VDD 1k
ry y VDD 1k
rx x VSS 1k
.ends sn_tspcdiv2_x1
