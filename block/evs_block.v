// ----------------------------------------------------------------------------
// evs_block.v: a routed block that uses every evslice row cell
// ----------------------------------------------------------------------------
// The clock arrives as a complementary pair, as the ring gives it on the
// die. Each phase passes one evs_clkbuf_taper, so CK and CKB of the latch
// row and the first divider see the same stages. The taper inverts, so
// ck_n makes CK and ck makes CKB.

module evs_block (ck, ck_n, d, q_div, qb_div, q_latch);
  input  ck;
  input  ck_n;
  input  d;
  output q_div;
  output qb_div;
  output q_latch;

  wire ck_row, ckb_row;
  wire q_tg, qb_tg, q_c2mos, qb_c2mos, q_dynamic, qb_dynamic;
  wire hop_tg, hop_c2mos, hop_dynamic;

  // clock drivers
  evs_clkbuf_taper u_ck_taper  (.A(ck_n), .Y(ck_row));
  evs_clkbuf_taper u_ckb_taper (.A(ck),   .Y(ckb_row));

  // divide by 8
  evs_div2_tg      u_div_tg      (.CK(ck_row),  .CKB(ckb_row),  .Q(q_tg),      .QB(qb_tg));
  evs_div2_c2mos   u_div_c2mos   (.CK(q_tg),    .CKB(qb_tg),    .Q(q_c2mos),   .QB(qb_c2mos));
  evs_div2_dynamic u_div_dynamic (.CK(q_c2mos), .CKB(qb_c2mos), .Q(q_dynamic), .QB(qb_dynamic));

  // latches in a row
  evs_latch_tg      u_latch_tg      (.D(d),         .CK(ck_row), .CKB(ckb_row), .QN(hop_tg));
  evs_latch_c2mos   u_latch_c2mos   (.D(hop_tg),    .CK(ck_row), .CKB(ckb_row), .Q(hop_c2mos));
  evs_latch_dynamic u_latch_dynamic (.D(hop_c2mos), .CK(ck_row), .CKB(ckb_row), .QN(hop_dynamic));

  // outputs
  sg13g2_buf_1 u_q_div   (.A(q_dynamic),   .X(q_div));
  sg13g2_buf_1 u_qb_div  (.A(qb_dynamic),  .X(qb_div));
  sg13g2_buf_1 u_q_latch (.A(hop_dynamic), .X(q_latch));
endmodule
