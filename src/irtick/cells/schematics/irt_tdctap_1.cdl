* irt_tdctap_1: TDC tap, drive 1: one bias-controlled delay stage A->Y and a
* flop that samples the stage on the rising edge of CLK into Q.
* Schematic written as source (not extracted); the layout is checked against it by LVS.
* Delay stage: MNI/MPI on A form an inverter whose pull-down runs through MNS,
* gated by BIAS (irt_dly_1's starved stage), to N1.  Two inverters read N1: MNY/MPY
* drive Y (the next tap's A), MND/MPD drive the flop's input D, so the load on Y
* does not reach D.  A to Y and A to D do not invert.
* Flop: a true single-phase clock (TSPC) flop, positive edge.
*   stage 1 (MP1A, MP1B, MN1): X1 = not D while CLK is low; MP1B (CLK) sits next to X1
*   stage 2 (MP2, MN2A, MN2B): X2 precharged high while CLK is low, X2 = not X1 once CLK is high
*   stage 3 (MP3, MN3A, MN3B): QB = not X2 while CLK is high, held while CLK is low
*   MNQ/MPQ: Q = not QB.
* Bulk of every NMOS is VSS, of every PMOS VDD.
.SUBCKT irt_tdctap_1 A BIAS CLK Q Y VDD VSS
*.PININFO A:I BIAS:I CLK:I Q:O Y:O VDD:B VSS:B
MNS X0 BIAS VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNI N1 A X0 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPI N1 A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MNY Y N1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPY Y N1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MND D N1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPD D N1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP1A M1 D VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP1B X1 CLK M1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MN1 X1 D VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP2 X2 CLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MN2A X2 X1 M2 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN2B M2 CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP3 QB X2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MN3A QB X2 M3 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN3B M3 CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPQ Q QB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MNQ Q QB VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.ENDS
