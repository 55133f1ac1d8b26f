// ----------------------------------------------------------------------------
// evs_block.v: a routed block that uses every evslice row cell
// ----------------------------------------------------------------------------
// A chain of the three dividers from one clock, and a row of the three
// latches open while the clock is high. Kit cells make the complementary
// clock and buffer the dividers' outputs; a tapered buffer drives the latch
// row's output.

module evs_block (ck, d, q_div, qb_div, q_latch);
  input  ck;
  input  d;
  output q_div;
  output qb_div;
  output q_latch;

  wire ckb;
  wire q_tg, qb_tg, q_c2mos, qb_c2mos, q_dynamic, qb_dynamic;
  wire hop_tg, hop_c2mos, hop_dynamic;

  // complementary clock
  sg13g2_inv_1 u_ckb (.A(ck), .Y(ckb));

  // divide by 8
  evs_div2_tg      u_div_tg      (.CK(ck),      .CKB(ckb),      .Q(q_tg),      .QB(qb_tg));
  evs_div2_c2mos   u_div_c2mos   (.CK(q_tg),    .CKB(qb_tg),    .Q(q_c2mos),   .QB(qb_c2mos));
  evs_div2_dynamic u_div_dynamic (.CK(q_c2mos), .CKB(qb_c2mos), .Q(q_dynamic), .QB(qb_dynamic));

  // latches in a row
  evs_latch_tg      u_latch_tg      (.D(d),         .CK(ck), .CKB(ckb), .QN(hop_tg));
  evs_latch_c2mos   u_latch_c2mos   (.D(hop_tg),    .CK(ck), .CKB(ckb), .Q(hop_c2mos));
  evs_latch_dynamic u_latch_dynamic (.D(hop_c2mos), .CK(ck), .CKB(ckb), .QN(hop_dynamic));

  // outputs
  sg13g2_buf_1 u_q_div   (.A(q_dynamic),   .X(q_div));
  sg13g2_buf_1 u_qb_div  (.A(qb_dynamic),  .X(qb_div));
  evs_clkbuf_taper u_q_latch (.A(hop_dynamic), .Y(q_latch));
endmodule
