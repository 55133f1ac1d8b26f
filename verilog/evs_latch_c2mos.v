// ----------------------------------------------------------------------------
// evs_latch_c2mos.v: tristate (C2MOS) static latch, transparent while CK is high
// ----------------------------------------------------------------------------
// CK and CKB are a complementary pair; the latch holds while CK is low.

`timescale 1ns / 1ps

module evs_latch_c2mos (D, CK, CKB, Q);
  input  D;
  input  CK;
  input  CKB;
  output Q;
  reg    Q;

  always @(D or CK or CKB)
    if (CK && !CKB)
      Q = D;
endmodule
