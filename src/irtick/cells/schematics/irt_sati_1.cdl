* irt_sati_1: self-aligned threshold inverter sampler, drive 1.
* Schematic written as source (not extracted); the layout is checked against it by LVS.
* The input stage is the three-MOSFET inverter of the self-aligned threshold
* inverter: MP1 and MN1 on A, with MNB (the paper's N1) in series under MN1,
* its gate on BIAS, which sets the stage's logic threshold.  The devices are
* those of irt_dly_1's first (starved) stage.  The output stage is a plain
* inverter that restores full CMOS levels at Y.  A to Y does not invert.
* Bulk of every NMOS is VSS, of every PMOS VDD.
.SUBCKT irt_sati_1 A BIAS Y VDD VSS
*.PININFO A:I BIAS:I Y:O VDD:B VSS:B
MP1 X A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MN1 X A S1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNB S1 BIAS VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP2 Y X VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MN2 Y X VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.ENDS
