* a small block in write_cdl's form: two irt_rbias drive BIAS in parallel,
* which reaches only the stages' BIAS pins; BIAS is no port

.SUBCKT blk clk q1 start VDD VSS
Xlaunch d0 _unconnected_0 clk start VDD VDD
+ VSS sg13g2_dfrbp_1
Xrbias BIAS VDD VSS irt_rbias
Xrbias1 BIAS VDD VSS irt_rbias
Xdly0 d0 BIAS d1 VDD VSS irt_dly_1
Xdly1 d1 BIAS d2 VDD VSS irt_dly_1
Xcap q1 _unconnected_1 clk d2 VDD VDD
+ VSS sg13g2_dfrbp_1
.ENDS blk
