// ----------------------------------------------------------------------------
// evs_div2_c2mos.v: divide-by-2 of two evs_latch_c2mos slices
// ----------------------------------------------------------------------------
// CK and CKB are a complementary pair. Q toggles after each falling edge of
// CK; QB is its inverse. The divider has no reset and powers up with Q low.

`timescale 1ns / 1ps

module evs_div2_c2mos (CK, CKB, Q, QB);
  input  CK;
  input  CKB;
  output Q;
  output QB;
  reg    Q;

  initial Q = 1'b0;

  always @(posedge CKB)
    Q = !Q;

  assign QB = !Q;
endmodule
