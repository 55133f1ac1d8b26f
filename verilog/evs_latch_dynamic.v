// ----------------------------------------------------------------------------
// evs_latch_dynamic.v: T-gate and inverter dynamic latch, transparent while CK is high
// ----------------------------------------------------------------------------
// CK and CKB are a complementary pair; the latch holds on a gate node while
// CK is low, for as long as its leakage allows.

`timescale 1ns / 1ps

module evs_latch_dynamic (D, CK, CKB, QN);
  input  D;
  input  CK;
  input  CKB;
  output QN;
  reg    QN;

  always @(D or CK or CKB)
    if (CK && !CKB)
      QN = !D;
endmodule
