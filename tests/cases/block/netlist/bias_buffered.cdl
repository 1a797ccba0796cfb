* a small block in write_cdl's form: a kit buffer between irt_rbias's BIAS and the stages

.SUBCKT blk clk q1 start VDD VSS
Xlaunch d0 _unconnected_0 clk start VDD VDD
+ VSS sg13g2_dfrbp_1
Xrbias BIAS VDD VSS irt_rbias
Xbuf bias_buf BIAS VDD VSS sg13g2_buf_1
Xdly0 d0 bias_buf d1 VDD VSS irt_dly_1
Xdly1 d1 bias_buf d2 VDD VSS irt_dly_1
Xcap q1 _unconnected_1 clk d2 VDD VDD
+ VSS sg13g2_dfrbp_1
.ENDS blk
