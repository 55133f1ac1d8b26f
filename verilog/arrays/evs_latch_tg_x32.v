// ----------------------------------------------------------------------------
// evs_latch_tg_x32.v: 16-stage shift register of evs_latch_tg pairs
// ----------------------------------------------------------------------------
// CKB is taken as the complement of CK and is not read.

`timescale 1ns / 1ps

module evs_latch_tg_x32 (D, CK, CKB, QN);
  input  D;
  input  CK;
  input  CKB;
  output QN;
  reg    [15:0] master;
  reg    [15:0] slave;
  integer k;

  assign QN = slave[15];

  // masters transparent while CK is high, slaves while CK is low; an unknown CK makes a differing node unknown
  always @(D or CK or master or slave) begin
    for (k = 0; k < 16; k = k + 1) begin
      if (CK === 1'b1)
        master[k] = !(k == 0 ? D : slave[k - 1]);
      else if (CK === 1'b0)
        slave[k] = !master[k];
      else begin
        if (master[k] !== !(k == 0 ? D : slave[k - 1]))
          master[k] = 1'bx;
        if (slave[k] !== !master[k])
          slave[k] = 1'bx;
      end
    end
  end
endmodule
