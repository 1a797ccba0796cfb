* irt_dly_1: bias-controlled non-inverting delay stage, drive 1.
* Schematic written as source (not extracted); the layout is checked against it by LVS.
* Stages 1 and 2 are inverters whose pull-down runs through an NMOS gated by
* BIAS; stages 3 and 4 restore the edges.  Bulk of every NMOS is VSS, of every
* PMOS VDD.
.SUBCKT irt_dly_1 A BIAS Y VDD VSS
*.PININFO A:I BIAS:I Y:O VDD:B VSS:B
MNS1 X1 BIAS VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNI1 N1 A X1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP1 N1 A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MNS2 X2 BIAS VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNI2 N2 N1 X2 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP2 N2 N1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MN3 N3 N2 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP3 N3 N2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MN4 Y N3 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP4 Y N3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
.ENDS
