* gap_extra, written by tests/cases/spacing/make_gds.py

.SUBCKT gap_extra A B C G VSS
MN1 A G VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2 B G VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN3 C G VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
.ENDS
