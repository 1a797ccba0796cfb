* Made-up irt_rbias in klayout-pex's form, for tests/test_dctest_units.py
* (loopstab.break_loop), after src/irtick/cells/schematics/irt_rbias.cdl:
* divider X$1-X$9 (MID = \$4), dummy sampler MPD X$10 / MND X$11 (T = \$9,
* SD = \$10) / MNBD X$12 (the dummy's N1, gate BIAS), amplifier MA1 X$13-X$14
* (two fingers, DA = \$11, TAIL = \$12), MA2 X$15-X$16, MA3 X$17, MA4 X$18,
* tail MT X$19, MOS capacitor MC X$20-X$24 (gate BIAS, both sides VSS).
.SUBCKT irt_rbias BIAS VDD VSS
X$1 VDD \$1 VSS rhigh w=5e-07 l=2e-06 ps=0 b=0 m=1
X$2 \$1 \$2 VSS rhigh w=5e-07 l=2e-06 ps=0 b=0 m=1
X$3 \$2 \$3 VSS rhigh w=5e-07 l=2e-06 ps=0 b=0 m=1
X$4 \$3 \$4 VSS rhigh w=5e-07 l=2e-06 ps=0 b=0 m=1
X$5 \$4 \$5 VSS rhigh w=5e-07 l=2e-06 ps=0 b=0 m=1
X$6 \$5 \$6 VSS rhigh w=5e-07 l=2e-06 ps=0 b=0 m=1
X$7 \$6 \$7 VSS rhigh w=5e-07 l=2e-06 ps=0 b=0 m=1
X$8 \$7 \$8 VSS rhigh w=5e-07 l=2e-06 ps=0 b=0 m=1
X$9 \$8 VSS VSS rhigh w=5e-07 l=2e-06 ps=0 b=0 m=1
X$10 \$9 \$9 VDD VDD sg13_lv_pmos w=1.2e-06 l=1.3e-07 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
X$11 \$9 \$9 \$10 VSS sg13_lv_nmos w=6.4e-07 l=1.3e-07 as=2.176e-13 ad=8.64e-14 ps=1.96e-06 pd=9.1e-07
X$12 \$10 BIAS VSS VSS sg13_lv_nmos w=6.4e-07 l=1.3e-07 as=8.64e-14 ad=2.176e-13 ps=9.1e-07 pd=1.96e-06
X$13 \$11 \$9 \$12 VSS sg13_lv_nmos w=6.4e-07 l=5e-07 as=1.216e-13 ad=1.216e-13 ps=1.02e-06 pd=1.02e-06
X$14 \$12 \$9 \$11 VSS sg13_lv_nmos w=6.4e-07 l=5e-07 as=1.216e-13 ad=2.176e-13 ps=1.02e-06 pd=1.96e-06
X$15 BIAS \$4 \$12 VSS sg13_lv_nmos w=6.4e-07 l=5e-07 as=1.216e-13 ad=1.216e-13 ps=1.02e-06 pd=1.02e-06
X$16 \$12 \$4 BIAS VSS sg13_lv_nmos w=6.4e-07 l=5e-07 as=1.216e-13 ad=1.216e-13 ps=1.02e-06 pd=1.02e-06
X$17 \$11 \$11 VDD VDD sg13_lv_pmos w=1.2e-06 l=5e-07 as=2.28e-13 ad=4.08e-13 ps=1.58e-06 pd=3.08e-06
X$18 VDD \$11 BIAS VDD sg13_lv_pmos w=1.2e-06 l=5e-07 as=4.08e-13 ad=2.28e-13 ps=3.08e-06 pd=1.58e-06
X$19 \$12 \$4 VSS VSS sg13_lv_nmos w=6.4e-07 l=2e-06 as=1.216e-13 ad=1.216e-13 ps=1.02e-06 pd=1.02e-06
X$20 VSS BIAS VSS VSS sg13_lv_nmos w=6.4e-07 l=3e-06 as=2.176e-13 ad=1.216e-13 ps=1.96e-06 pd=1.02e-06
X$21 VSS BIAS VSS VSS sg13_lv_nmos w=6.4e-07 l=3e-06 as=1.216e-13 ad=1.216e-13 ps=1.02e-06 pd=1.02e-06
X$22 VSS BIAS VSS VSS sg13_lv_nmos w=6.4e-07 l=3e-06 as=1.216e-13 ad=1.216e-13 ps=1.02e-06 pd=1.02e-06
X$23 VSS BIAS VSS VSS sg13_lv_nmos w=6.4e-07 l=3e-06 as=1.216e-13 ad=1.216e-13 ps=1.02e-06 pd=1.02e-06
X$24 VSS BIAS VSS VSS sg13_lv_nmos w=6.4e-07 l=3e-06 as=1.216e-13 ad=2.176e-13 ps=1.02e-06 pd=1.96e-06
Cext_1 BIAS VSS 4.02f
Cext_2 BIAS VDD 1.45f
Cext_3 BIAS \$9 0.17f
Cext_4 \$9 \$10 0.09f
.ENDS irt_rbias
