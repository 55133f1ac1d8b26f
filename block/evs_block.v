// ----------------------------------------------------------------------------
// evs_block.v: a routed block that uses every evslice row cell
// ----------------------------------------------------------------------------
// The clock arrives as a complementary pair, as the ring gives it on the
// die. Each phase passes one evs_clkmux2 and one evs_clkbuf_taper, so CK
// and CKB of the latch row and the first divider see the same stages. Mux
// and taper both invert, so ck makes CK and ck_n makes CKB. With sel high
// the muxes park the pair with CK low and CKB high, the latches closed.
// The last divided clock is gated by evs_clkgate for a kit flip-flop.

module evs_block (ck, ck_n, sel, d, en, q_div, qb_div, q_latch, q_gated);
  input  ck;
  input  ck_n;
  input  sel;
  input  d;
  input  en;
  output q_div;
  output qb_div;
  output q_latch;
  output q_gated;

  wire park_low, park_high, ck_mux, ckb_mux, ck_row, ckb_row;
  wire q_tg, qb_tg, q_c2mos, qb_c2mos, q_dynamic, qb_dynamic;
  wire hop_tg, hop_c2mos, hop_dynamic;
  wire gck, high, q_flop;

  // clock select: the ring's pair, or parked levels when sel is high
  sg13g2_tielo u_park_low  (.L_LO(park_low));
  sg13g2_tiehi u_park_high (.L_HI(park_high));
  evs_clkmux2  u_ck_mux    (.A0(ck),   .A1(park_low),  .S(sel), .X(ck_mux));
  evs_clkmux2  u_ckb_mux   (.A0(ck_n), .A1(park_high), .S(sel), .X(ckb_mux));

  // clock drivers
  evs_clkbuf_taper u_ck_taper  (.A(ck_mux),  .Y(ck_row));
  evs_clkbuf_taper u_ckb_taper (.A(ckb_mux), .Y(ckb_row));

  // divide by 8
  evs_div2_tg      u_div_tg      (.CK(ck_row),  .CKB(ckb_row),  .Q(q_tg),      .QB(qb_tg));
  evs_div2_c2mos   u_div_c2mos   (.CK(q_tg),    .CKB(qb_tg),    .Q(q_c2mos),   .QB(qb_c2mos));
  evs_div2_dynamic u_div_dynamic (.CK(q_c2mos), .CKB(qb_c2mos), .Q(q_dynamic), .QB(qb_dynamic));

  // latches in a row
  evs_latch_tg      u_latch_tg      (.D(d),         .CK(ck_row), .CKB(ckb_row), .QN(hop_tg));
  evs_latch_c2mos   u_latch_c2mos   (.D(hop_tg),    .CK(ck_row), .CKB(ckb_row), .Q(hop_c2mos));
  evs_latch_dynamic u_latch_dynamic (.D(hop_c2mos), .CK(ck_row), .CKB(ckb_row), .QN(hop_dynamic));

  // gated divided clock and the flip-flop it clocks
  evs_clkgate     u_clkgate (.CK(q_dynamic), .EN(en), .GCK(gck));
  sg13g2_tiehi    u_high    (.L_HI(high));
  sg13g2_dfrbpq_1 u_flop    (.CLK(gck), .D(d), .RESET_B(high), .Q(q_flop));

  // outputs
  sg13g2_buf_1 u_q_div   (.A(q_dynamic),   .X(q_div));
  sg13g2_buf_1 u_qb_div  (.A(qb_dynamic),  .X(qb_div));
  sg13g2_buf_1 u_q_latch (.A(hop_dynamic), .X(q_latch));
  sg13g2_buf_1 u_q_gated (.A(q_flop),      .X(q_gated));
endmodule
