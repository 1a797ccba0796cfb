* irt_rbias: replica-bias generator; drives the bias track (BIAS is its output).
* Schematic written as source (not extracted); the layout is checked against it by LVS.
* After the replica biasing scheme of the self-aligned threshold inverter
* ('0.5-um 3.3-V BiCMOS Standard Cells with 32-kilobyte Cache and Ten-Port
* Register File', section III-A): a differential amplifier, a dummy cell and a
* dummy sense amplifier set the gate of N1 so that the inverter's logic
* threshold sits at the middle of the input swing.
*  - dummy cell: nine equal rhigh segments from VDD to VSS; MID, four segments
*    below VDD, is the swing midpoint 5/9 VDD.
*  - dummy sampler: irt_sati_1's input stage (MPD, MND, and MNBD = N1 on BIAS)
*    with its input tied to its output T, so T sits at its logic threshold.
*  - amplifier: NMOS pair MA1 (input T) / MA2 (input MID), PMOS mirror MA3/MA4,
*    tail MT with its gate on MID; its output is BIAS.  T above MID raises
*    BIAS, which strengthens N1 and pulls T down: negative feedback.
*  - MC: NMOS gate capacitor on BIAS, the loop's dominant pole.
.SUBCKT irt_rbias BIAS VDD VSS
*.PININFO BIAS:O VDD:B VSS:B
R1 VDD D1R VSS rhigh w=0.5u l=2u
R2 D1R D2R VSS rhigh w=0.5u l=2u
R3 D2R D3R VSS rhigh w=0.5u l=2u
R4 D3R MID VSS rhigh w=0.5u l=2u
R5 MID D5R VSS rhigh w=0.5u l=2u
R6 D5R D6R VSS rhigh w=0.5u l=2u
R7 D6R D7R VSS rhigh w=0.5u l=2u
R8 D7R D8R VSS rhigh w=0.5u l=2u
R9 D8R VSS VSS rhigh w=0.5u l=2u
MPD T T VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MND T T SD VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNBD SD BIAS VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MA1 DA T TAIL VSS sg13_lv_nmos w=1.28u l=0.5u ng=2 m=1
MA2 BIAS MID TAIL VSS sg13_lv_nmos w=1.28u l=0.5u ng=2 m=1
MA3 DA DA VDD VDD sg13_lv_pmos w=1.2u l=0.5u ng=1 m=1
MA4 BIAS DA VDD VDD sg13_lv_pmos w=1.2u l=0.5u ng=1 m=1
MT TAIL MID VSS VSS sg13_lv_nmos w=0.64u l=2u ng=1 m=1
MC VSS BIAS VSS VSS sg13_lv_nmos w=3.2u l=3u ng=5 m=1
.ENDS
