// ----------------------------------------------------------------------------
// evs_latch_dynamic_x2.v: two evs_latch_dynamic tiles in series on one clock
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module evs_latch_dynamic_x2 (D, CK, CKB, QN);
  input  D;
  input  CK;
  input  CKB;
  output QN;
  reg    hop;
  reg    QN;

  always @(D or CK or CKB or hop) begin
    if (CK && !CKB) begin
      hop = !D;
      QN = !hop;
    end
  end
endmodule
