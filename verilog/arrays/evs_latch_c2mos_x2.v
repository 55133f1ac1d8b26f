// ----------------------------------------------------------------------------
// evs_latch_c2mos_x2.v: two evs_latch_c2mos tiles in series on one clock
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module evs_latch_c2mos_x2 (D, CK, CKB, Q);
  input  D;
  input  CK;
  input  CKB;
  output Q;
  reg    hop;
  reg    Q;

  always @(D or CK or CKB or hop) begin
    if (CK && !CKB) begin
      hop = D;
      Q = hop;
    end
  end
endmodule
