// irt_blk: the irtick test block for the OpenROAD flow (a small TDC tap line).
//
// A launch flop sends `start` into a line of eight irt_dly_1 stages; a capture
// flop samples the output of every stage on the same clock edge, so q1..q8
// hold a thermometer code of how far the edge travelled in one clock period.
// BIAS comes from a top-level pin and feeds every stage's bias track.
//
// This is a gate-level netlist of library cells (kit sg13g2_stdcell and
// irtick's irt_dly_1); the flow takes it as it is (SYNTH_NETLIST_FILES).
// Instance names dly0..dly7 are read by place.tcl, which abuts dly0..dly3 in
// one row and dly4..dly5 in a mirrored row so that their bias tracks join.

module irt_blk (clk, rst_n, start, BIAS, q1, q2, q3, q4, q5, q6, q7, q8);
  input clk;
  input rst_n;
  input start;
  input BIAS;
  output q1, q2, q3, q4, q5, q6, q7, q8;

  wire d0, d1, d2, d3, d4, d5, d6, d7, d8;

  sg13g2_dfrbp_1 launch (.CLK(clk), .D(start), .RESET_B(rst_n), .Q(d0), .Q_N());

  irt_dly_1 dly0 (.A(d0), .BIAS(BIAS), .Y(d1));
  irt_dly_1 dly1 (.A(d1), .BIAS(BIAS), .Y(d2));
  irt_dly_1 dly2 (.A(d2), .BIAS(BIAS), .Y(d3));
  irt_dly_1 dly3 (.A(d3), .BIAS(BIAS), .Y(d4));
  irt_dly_1 dly4 (.A(d4), .BIAS(BIAS), .Y(d5));
  irt_dly_1 dly5 (.A(d5), .BIAS(BIAS), .Y(d6));
  irt_dly_1 dly6 (.A(d6), .BIAS(BIAS), .Y(d7));
  irt_dly_1 dly7 (.A(d7), .BIAS(BIAS), .Y(d8));

  sg13g2_dfrbp_1 cap1 (.CLK(clk), .D(d1), .RESET_B(rst_n), .Q(q1), .Q_N());
  sg13g2_dfrbp_1 cap2 (.CLK(clk), .D(d2), .RESET_B(rst_n), .Q(q2), .Q_N());
  sg13g2_dfrbp_1 cap3 (.CLK(clk), .D(d3), .RESET_B(rst_n), .Q(q3), .Q_N());
  sg13g2_dfrbp_1 cap4 (.CLK(clk), .D(d4), .RESET_B(rst_n), .Q(q4), .Q_N());
  sg13g2_dfrbp_1 cap5 (.CLK(clk), .D(d5), .RESET_B(rst_n), .Q(q5), .Q_N());
  sg13g2_dfrbp_1 cap6 (.CLK(clk), .D(d6), .RESET_B(rst_n), .Q(q6), .Q_N());
  sg13g2_dfrbp_1 cap7 (.CLK(clk), .D(d7), .RESET_B(rst_n), .Q(q7), .Q_N());
  sg13g2_dfrbp_1 cap8 (.CLK(clk), .D(d8), .RESET_B(rst_n), .Q(q8), .Q_N());
endmodule
