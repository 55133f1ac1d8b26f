// ----------------------------------------------------------------------------
// evs_latch_tg.v: T-gate static latch, transparent while CK is high
// ----------------------------------------------------------------------------
// CK and CKB are a complementary pair; the latch holds while CK is low.

`timescale 1ns / 1ps

module evs_latch_tg (D, CK, CKB, QN);
  input  D;
  input  CK;
  input  CKB;
  output QN;
  reg    QN;

  always @(D or CK or CKB)
    if (CK && !CKB)
      QN = !D;
endmodule
