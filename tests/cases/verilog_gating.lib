/* ----------------------------------------------------------------------------
   verilog_gating.lib: a clock gate and a mux for the Verilog writer's tests
   ----------------------------------------------------------------------------
   Made for tests/test_verilog.py, its figures picked so that each table's
   middle entry differs from every other entry. */

library (verilog_gating) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.6");
    index_2 ("0.0005, 0.004, 0.04");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.02, 0.1, 0.4");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.1, 0.4");
  }
  cell (evs_nokit_gate) {
    area : 25.402;
    clock_gating_integrated_cell : "latch_posedge";
    latch (IQ, IQN) {
      enable : "!CK";
      data_in : "EN";
    }
    pin (CK) {
      direction : input;
      capacitance : 0.006;
      clock : true;
      clock_gate_clock_pin : true;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("0.061, 0.111, 0.218");
        }
        fall_constraint (width_3) {
          values ("0.122, 0.154, 0.275");
        }
      }
    }
    pin (EN) {
      direction : input;
      capacitance : 0.003;
      clock_gate_enable_pin : true;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.082, 0.110, 0.199", \
            "0.057, 0.085, 0.169", \
            "0.026, 0.053, 0.121" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.108, 0.135, 0.210", \
            "0.133, 0.159, 0.229", \
            "0.231, 0.252, 0.308" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.059, -0.087, -0.172", \
            "-0.043, -0.070, -0.149", \
            "-0.018, -0.044, -0.109" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.088, -0.114, -0.183", \
            "-0.125, -0.151, -0.217", \
            "-0.226, -0.248, -0.303" \
          );
        }
      }
    }
    pin (GCK) {
      direction : output;
      function : "CK & IQ";
      clock_gate_out_pin : true;
      timing () {
        related_pin : "CK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.080, 0.090, 0.150", \
            "0.120, 0.131, 0.190", \
            "0.300, 0.310, 0.370" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.070, 0.080, 0.140", \
            "0.100, 0.109, 0.170", \
            "0.250, 0.260, 0.330" \
          );
        }
      }
    }
  }
  cell (evs_nokit_mux) {
    area : 18.144;
    pin (A0) {
      direction : input;
      capacitance : 0.009;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.009;
    }
    pin (S) {
      direction : input;
      capacitance : 0.006;
    }
    pin (X) {
      direction : output;
      function : "!((S & A1) | (!S & A0))";
      timing () {
        related_pin : "A0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0.085");
        }
        cell_fall (scalar) {
          values ("0.084");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0.093");
        }
        cell_fall (scalar) {
          values ("0.097");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0.112");
        }
        cell_fall (scalar) {
          values ("0.110");
        }
      }
    }
  }
}
