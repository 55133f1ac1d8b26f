/* ----------------------------------------------------------------------------
   verilog_combinational.lib: made-up combinational cells for the writer
   ---------------------------------------------------------------------------- */
library (verilog_combinational) {
  cell (evs_nokit_inv) {
    pin (A) {
      direction : input;
      capacitance : 0.01;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0.100");
        }
        cell_fall (scalar) {
          values ("0.200");
        }
      }
    }
  }
}
