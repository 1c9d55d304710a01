* stacks, written by tests/cases/spacing/make_gds.py

.SUBCKT stacks A G VSS
MN1 A G N1 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2 N1 G VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN3 A G N2 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN4 N2 G VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
.ENDS
