// irt_blk: the irtick test block for the OpenROAD flow, two TDC lines on one clock.
//
// `launch` (sg13g2_dfrbp_1) samples `start` and sends the edge into two lines.
// Line 1: 32 bias-controlled delay stages dly0..dly31 (irt_dly_1 and irt_dly_2);
// three kit buffers seg1..seg3 re-drive the line before dly8, dly16 and dly24.  The
// taps tap0..tap15 (sg13g2_dfrbp_1) sample the output of every second stage on the
// rising edge of clk, each through a sampler smp0..smp15 (irt_sati_1, the
// self-aligned threshold inverter sampler; Y = A), so q0..q15 hold a thermometer
// code of how far the edge travelled.  hot0..hot14 (sg13g2_xor2_1) mark the edge,
// and an OR encoder (sg13g2_or4_1, sg13g2_or2_1) writes its position 1..15 as the
// binary code code3..code0 (0: the edge passed no tap or every tap).
// Line 2: 16 TDC taps ttap0..ttap15 (irt_tdctap_1) chained Y -> A from the launch
// flop's output; each tap's stage delays the edge and its flop samples the stage on
// the rising edge of clk into p0..p15, a thermometer code that thot0..thot14 and a
// second OR encoder write as tcode3..tcode0 in the same way.
// Two replica-bias generators, `rbias` and `rbias1` (irt_rbias), drive the net BIAS
// from two places, their outputs in parallel (each loop holds its own dummy); BIAS
// is wired to the BIAS pin of every stage, sampler and TDC tap and is no port of
// the block.
//
// A gate-level netlist of library cells; the flow takes it as it is
// (SYNTH_NETLIST_FILES).  Which instances sit at fixed positions (forced) is
// stated in irtick.block.design_files.FORCED_GROUPS; the placer places the others.

module irt_blk (clk, rst_n, start, code0, code1, code2, code3, tcode0, tcode1, tcode2, tcode3);
  input clk;
  input rst_n;
  input start;
  output code0, code1, code2, code3;
  output tcode0, tcode1, tcode2, tcode3;

  wire l0, l1, l2, l3, l4, l5, l6, l7, l8, l9, l10, l11, l12, l13, l14, l15, l16, l17, l18, l19, l20, l21, l22, l23, l24, l25, l26, l27, l28, l29, l30, l31, l32;
  wire l8b, l16b, l24b;
  wire s0, s1, s2, s3, s4, s5, s6, s7, s8, s9, s10, s11, s12, s13, s14, s15;
  wire q0, q1, q2, q3, q4, q5, q6, q7, q8, q9, q10, q11, q12, q13, q14, q15;
  wire h0, h1, h2, h3, h4, h5, h6, h7, h8, h9, h10, h11, h12, h13, h14;
  wire c0a, c0b, c1a, c1b, c2a, c2b, c3a, c3b;
  wire t1, t2, t3, t4, t5, t6, t7, t8, t9, t10, t11, t12, t13, t14, t15;
  wire p0, p1, p2, p3, p4, p5, p6, p7, p8, p9, p10, p11, p12, p13, p14, p15;
  wire g0, g1, g2, g3, g4, g5, g6, g7, g8, g9, g10, g11, g12, g13, g14;
  wire d0a, d0b, d1a, d1b, d2a, d2b, d3a, d3b;
  wire BIAS;

  irt_rbias rbias (.BIAS(BIAS));
  irt_rbias rbias1 (.BIAS(BIAS));

  sg13g2_dfrbp_1 launch (.CLK(clk), .D(start), .RESET_B(rst_n), .Q(l0), .Q_N());

  irt_dly_1 dly0 (.A(l0), .BIAS(BIAS), .Y(l1));
  irt_dly_1 dly1 (.A(l1), .BIAS(BIAS), .Y(l2));
  irt_dly_1 dly2 (.A(l2), .BIAS(BIAS), .Y(l3));
  irt_dly_2 dly3 (.A(l3), .BIAS(BIAS), .Y(l4));
  irt_dly_1 dly4 (.A(l4), .BIAS(BIAS), .Y(l5));
  irt_dly_2 dly5 (.A(l5), .BIAS(BIAS), .Y(l6));
  irt_dly_1 dly6 (.A(l6), .BIAS(BIAS), .Y(l7));
  irt_dly_2 dly7 (.A(l7), .BIAS(BIAS), .Y(l8));
  sg13g2_buf_1 seg1 (.A(l8), .X(l8b));
  irt_dly_2 dly8 (.A(l8b), .BIAS(BIAS), .Y(l9));
  irt_dly_2 dly9 (.A(l9), .BIAS(BIAS), .Y(l10));
  irt_dly_2 dly10 (.A(l10), .BIAS(BIAS), .Y(l11));
  irt_dly_1 dly11 (.A(l11), .BIAS(BIAS), .Y(l12));
  irt_dly_1 dly12 (.A(l12), .BIAS(BIAS), .Y(l13));
  irt_dly_2 dly13 (.A(l13), .BIAS(BIAS), .Y(l14));
  irt_dly_1 dly14 (.A(l14), .BIAS(BIAS), .Y(l15));
  irt_dly_2 dly15 (.A(l15), .BIAS(BIAS), .Y(l16));
  sg13g2_buf_1 seg2 (.A(l16), .X(l16b));
  irt_dly_1 dly16 (.A(l16b), .BIAS(BIAS), .Y(l17));
  irt_dly_2 dly17 (.A(l17), .BIAS(BIAS), .Y(l18));
  irt_dly_2 dly18 (.A(l18), .BIAS(BIAS), .Y(l19));
  irt_dly_1 dly19 (.A(l19), .BIAS(BIAS), .Y(l20));
  irt_dly_1 dly20 (.A(l20), .BIAS(BIAS), .Y(l21));
  irt_dly_2 dly21 (.A(l21), .BIAS(BIAS), .Y(l22));
  irt_dly_1 dly22 (.A(l22), .BIAS(BIAS), .Y(l23));
  irt_dly_2 dly23 (.A(l23), .BIAS(BIAS), .Y(l24));
  sg13g2_buf_1 seg3 (.A(l24), .X(l24b));
  irt_dly_1 dly24 (.A(l24b), .BIAS(BIAS), .Y(l25));
  irt_dly_2 dly25 (.A(l25), .BIAS(BIAS), .Y(l26));
  irt_dly_1 dly26 (.A(l26), .BIAS(BIAS), .Y(l27));
  irt_dly_2 dly27 (.A(l27), .BIAS(BIAS), .Y(l28));
  irt_dly_1 dly28 (.A(l28), .BIAS(BIAS), .Y(l29));
  irt_dly_2 dly29 (.A(l29), .BIAS(BIAS), .Y(l30));
  irt_dly_1 dly30 (.A(l30), .BIAS(BIAS), .Y(l31));
  irt_dly_2 dly31 (.A(l31), .BIAS(BIAS), .Y(l32));

  irt_sati_1 smp0 (.A(l2), .BIAS(BIAS), .Y(s0));
  irt_sati_1 smp1 (.A(l4), .BIAS(BIAS), .Y(s1));
  irt_sati_1 smp2 (.A(l6), .BIAS(BIAS), .Y(s2));
  irt_sati_1 smp3 (.A(l8), .BIAS(BIAS), .Y(s3));
  irt_sati_1 smp4 (.A(l10), .BIAS(BIAS), .Y(s4));
  irt_sati_1 smp5 (.A(l12), .BIAS(BIAS), .Y(s5));
  irt_sati_1 smp6 (.A(l14), .BIAS(BIAS), .Y(s6));
  irt_sati_1 smp7 (.A(l16), .BIAS(BIAS), .Y(s7));
  irt_sati_1 smp8 (.A(l18), .BIAS(BIAS), .Y(s8));
  irt_sati_1 smp9 (.A(l20), .BIAS(BIAS), .Y(s9));
  irt_sati_1 smp10 (.A(l22), .BIAS(BIAS), .Y(s10));
  irt_sati_1 smp11 (.A(l24), .BIAS(BIAS), .Y(s11));
  irt_sati_1 smp12 (.A(l26), .BIAS(BIAS), .Y(s12));
  irt_sati_1 smp13 (.A(l28), .BIAS(BIAS), .Y(s13));
  irt_sati_1 smp14 (.A(l30), .BIAS(BIAS), .Y(s14));
  irt_sati_1 smp15 (.A(l32), .BIAS(BIAS), .Y(s15));

  sg13g2_dfrbp_1 tap0 (.CLK(clk), .D(s0), .RESET_B(rst_n), .Q(q0), .Q_N());
  sg13g2_dfrbp_1 tap1 (.CLK(clk), .D(s1), .RESET_B(rst_n), .Q(q1), .Q_N());
  sg13g2_dfrbp_1 tap2 (.CLK(clk), .D(s2), .RESET_B(rst_n), .Q(q2), .Q_N());
  sg13g2_dfrbp_1 tap3 (.CLK(clk), .D(s3), .RESET_B(rst_n), .Q(q3), .Q_N());
  sg13g2_dfrbp_1 tap4 (.CLK(clk), .D(s4), .RESET_B(rst_n), .Q(q4), .Q_N());
  sg13g2_dfrbp_1 tap5 (.CLK(clk), .D(s5), .RESET_B(rst_n), .Q(q5), .Q_N());
  sg13g2_dfrbp_1 tap6 (.CLK(clk), .D(s6), .RESET_B(rst_n), .Q(q6), .Q_N());
  sg13g2_dfrbp_1 tap7 (.CLK(clk), .D(s7), .RESET_B(rst_n), .Q(q7), .Q_N());
  sg13g2_dfrbp_1 tap8 (.CLK(clk), .D(s8), .RESET_B(rst_n), .Q(q8), .Q_N());
  sg13g2_dfrbp_1 tap9 (.CLK(clk), .D(s9), .RESET_B(rst_n), .Q(q9), .Q_N());
  sg13g2_dfrbp_1 tap10 (.CLK(clk), .D(s10), .RESET_B(rst_n), .Q(q10), .Q_N());
  sg13g2_dfrbp_1 tap11 (.CLK(clk), .D(s11), .RESET_B(rst_n), .Q(q11), .Q_N());
  sg13g2_dfrbp_1 tap12 (.CLK(clk), .D(s12), .RESET_B(rst_n), .Q(q12), .Q_N());
  sg13g2_dfrbp_1 tap13 (.CLK(clk), .D(s13), .RESET_B(rst_n), .Q(q13), .Q_N());
  sg13g2_dfrbp_1 tap14 (.CLK(clk), .D(s14), .RESET_B(rst_n), .Q(q14), .Q_N());
  sg13g2_dfrbp_1 tap15 (.CLK(clk), .D(s15), .RESET_B(rst_n), .Q(q15), .Q_N());

  sg13g2_xor2_1 hot0 (.A(q0), .B(q1), .X(h0));
  sg13g2_xor2_1 hot1 (.A(q1), .B(q2), .X(h1));
  sg13g2_xor2_1 hot2 (.A(q2), .B(q3), .X(h2));
  sg13g2_xor2_1 hot3 (.A(q3), .B(q4), .X(h3));
  sg13g2_xor2_1 hot4 (.A(q4), .B(q5), .X(h4));
  sg13g2_xor2_1 hot5 (.A(q5), .B(q6), .X(h5));
  sg13g2_xor2_1 hot6 (.A(q6), .B(q7), .X(h6));
  sg13g2_xor2_1 hot7 (.A(q7), .B(q8), .X(h7));
  sg13g2_xor2_1 hot8 (.A(q8), .B(q9), .X(h8));
  sg13g2_xor2_1 hot9 (.A(q9), .B(q10), .X(h9));
  sg13g2_xor2_1 hot10 (.A(q10), .B(q11), .X(h10));
  sg13g2_xor2_1 hot11 (.A(q11), .B(q12), .X(h11));
  sg13g2_xor2_1 hot12 (.A(q12), .B(q13), .X(h12));
  sg13g2_xor2_1 hot13 (.A(q13), .B(q14), .X(h13));
  sg13g2_xor2_1 hot14 (.A(q14), .B(q15), .X(h14));

  // code0: the edge at a position with bit 0 set
  sg13g2_or4_1 enc0a (.A(h0), .B(h2), .C(h4), .D(h6), .X(c0a));
  sg13g2_or4_1 enc0b (.A(h8), .B(h10), .C(h12), .D(h14), .X(c0b));
  sg13g2_or2_1 enc0 (.A(c0a), .B(c0b), .X(code0));
  // code1: the edge at a position with bit 1 set
  sg13g2_or4_1 enc1a (.A(h1), .B(h2), .C(h5), .D(h6), .X(c1a));
  sg13g2_or4_1 enc1b (.A(h9), .B(h10), .C(h13), .D(h14), .X(c1b));
  sg13g2_or2_1 enc1 (.A(c1a), .B(c1b), .X(code1));
  // code2: the edge at a position with bit 2 set
  sg13g2_or4_1 enc2a (.A(h3), .B(h4), .C(h5), .D(h6), .X(c2a));
  sg13g2_or4_1 enc2b (.A(h11), .B(h12), .C(h13), .D(h14), .X(c2b));
  sg13g2_or2_1 enc2 (.A(c2a), .B(c2b), .X(code2));
  // code3: the edge at a position with bit 3 set
  sg13g2_or4_1 enc3a (.A(h7), .B(h8), .C(h9), .D(h10), .X(c3a));
  sg13g2_or4_1 enc3b (.A(h11), .B(h12), .C(h13), .D(h14), .X(c3b));
  sg13g2_or2_1 enc3 (.A(c3a), .B(c3b), .X(code3));

  // Line 2: the TDC taps, each a stage A -> Y and a flop on clk into Q; ttap15's Y drives nothing.
  irt_tdctap_1 ttap0 (.A(l0), .BIAS(BIAS), .CLK(clk), .Q(p0), .Y(t1));
  irt_tdctap_1 ttap1 (.A(t1), .BIAS(BIAS), .CLK(clk), .Q(p1), .Y(t2));
  irt_tdctap_1 ttap2 (.A(t2), .BIAS(BIAS), .CLK(clk), .Q(p2), .Y(t3));
  irt_tdctap_1 ttap3 (.A(t3), .BIAS(BIAS), .CLK(clk), .Q(p3), .Y(t4));
  irt_tdctap_1 ttap4 (.A(t4), .BIAS(BIAS), .CLK(clk), .Q(p4), .Y(t5));
  irt_tdctap_1 ttap5 (.A(t5), .BIAS(BIAS), .CLK(clk), .Q(p5), .Y(t6));
  irt_tdctap_1 ttap6 (.A(t6), .BIAS(BIAS), .CLK(clk), .Q(p6), .Y(t7));
  irt_tdctap_1 ttap7 (.A(t7), .BIAS(BIAS), .CLK(clk), .Q(p7), .Y(t8));
  irt_tdctap_1 ttap8 (.A(t8), .BIAS(BIAS), .CLK(clk), .Q(p8), .Y(t9));
  irt_tdctap_1 ttap9 (.A(t9), .BIAS(BIAS), .CLK(clk), .Q(p9), .Y(t10));
  irt_tdctap_1 ttap10 (.A(t10), .BIAS(BIAS), .CLK(clk), .Q(p10), .Y(t11));
  irt_tdctap_1 ttap11 (.A(t11), .BIAS(BIAS), .CLK(clk), .Q(p11), .Y(t12));
  irt_tdctap_1 ttap12 (.A(t12), .BIAS(BIAS), .CLK(clk), .Q(p12), .Y(t13));
  irt_tdctap_1 ttap13 (.A(t13), .BIAS(BIAS), .CLK(clk), .Q(p13), .Y(t14));
  irt_tdctap_1 ttap14 (.A(t14), .BIAS(BIAS), .CLK(clk), .Q(p14), .Y(t15));
  irt_tdctap_1 ttap15 (.A(t15), .BIAS(BIAS), .CLK(clk), .Q(p15), .Y());

  sg13g2_xor2_1 thot0 (.A(p0), .B(p1), .X(g0));
  sg13g2_xor2_1 thot1 (.A(p1), .B(p2), .X(g1));
  sg13g2_xor2_1 thot2 (.A(p2), .B(p3), .X(g2));
  sg13g2_xor2_1 thot3 (.A(p3), .B(p4), .X(g3));
  sg13g2_xor2_1 thot4 (.A(p4), .B(p5), .X(g4));
  sg13g2_xor2_1 thot5 (.A(p5), .B(p6), .X(g5));
  sg13g2_xor2_1 thot6 (.A(p6), .B(p7), .X(g6));
  sg13g2_xor2_1 thot7 (.A(p7), .B(p8), .X(g7));
  sg13g2_xor2_1 thot8 (.A(p8), .B(p9), .X(g8));
  sg13g2_xor2_1 thot9 (.A(p9), .B(p10), .X(g9));
  sg13g2_xor2_1 thot10 (.A(p10), .B(p11), .X(g10));
  sg13g2_xor2_1 thot11 (.A(p11), .B(p12), .X(g11));
  sg13g2_xor2_1 thot12 (.A(p12), .B(p13), .X(g12));
  sg13g2_xor2_1 thot13 (.A(p13), .B(p14), .X(g13));
  sg13g2_xor2_1 thot14 (.A(p14), .B(p15), .X(g14));
  // tcode0: the edge at a position with bit 0 set
  sg13g2_or4_1 tenc0a (.A(g0), .B(g2), .C(g4), .D(g6), .X(d0a));
  sg13g2_or4_1 tenc0b (.A(g8), .B(g10), .C(g12), .D(g14), .X(d0b));
  sg13g2_or2_1 tenc0 (.A(d0a), .B(d0b), .X(tcode0));
  // tcode1: the edge at a position with bit 1 set
  sg13g2_or4_1 tenc1a (.A(g1), .B(g2), .C(g5), .D(g6), .X(d1a));
  sg13g2_or4_1 tenc1b (.A(g9), .B(g10), .C(g13), .D(g14), .X(d1b));
  sg13g2_or2_1 tenc1 (.A(d1a), .B(d1b), .X(tcode1));
  // tcode2: the edge at a position with bit 2 set
  sg13g2_or4_1 tenc2a (.A(g3), .B(g4), .C(g5), .D(g6), .X(d2a));
  sg13g2_or4_1 tenc2b (.A(g11), .B(g12), .C(g13), .D(g14), .X(d2b));
  sg13g2_or2_1 tenc2 (.A(d2a), .B(d2b), .X(tcode2));
  // tcode3: the edge at a position with bit 3 set
  sg13g2_or4_1 tenc3a (.A(g7), .B(g8), .C(g9), .D(g10), .X(d3a));
  sg13g2_or4_1 tenc3b (.A(g11), .B(g12), .C(g13), .D(g14), .X(d3b));
  sg13g2_or2_1 tenc3 (.A(d3a), .B(d3b), .X(tcode3));
endmodule
