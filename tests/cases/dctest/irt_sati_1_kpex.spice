* Made-up irt_sati_1 in klayout-pex's form, for tests/test_dctest_units.py
* (dctest.probe_netlist).  The first stage MP1/MN1 on the sampler's input A
* drives the unnamed net \$3 (X); MNB sits on BIAS; MP2/MN2 drive Y from X.
.SUBCKT irt_sati_1 A BIAS Y VDD VSS
X$1 \$3 A VDD VDD sg13_lv_pmos w=1.2e-06 l=1.3e-07 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
X$2 \$3 A \$4 VSS sg13_lv_nmos w=6.4e-07 l=1.3e-07 as=2.176e-13 ad=8.64e-14 ps=1.96e-06 pd=9.1e-07
X$3 \$4 BIAS VSS VSS sg13_lv_nmos w=6.4e-07 l=1.3e-07 as=8.64e-14 ad=2.176e-13 ps=9.1e-07 pd=1.96e-06
X$4 VDD \$3 Y VDD sg13_lv_pmos w=1.2e-06 l=1.3e-07 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
X$5 Y \$3 VSS VSS sg13_lv_nmos w=6.4e-07 l=1.3e-07 as=2.176e-13 ad=2.176e-13 ps=1.96e-06 pd=1.96e-06
Cext_1 A \$3 0.21f
Cext_2 \$3 VSS 0.48f
Cext_3 BIAS \$4 0.05f
Cext_4 Y VSS 0.33f
.ENDS irt_sati_1
