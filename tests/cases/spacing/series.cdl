* series, written by tests/cases/spacing/make_gds.py

.SUBCKT series Y Z GA GB GC VSS
MN1 Y GA NY VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2 NY GB VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN3 Z GC VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
.ENDS
