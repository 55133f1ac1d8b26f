/* ----------------------------------------------------------------------------
   compare_clock_cells.lib: made-up clock mux and clock gate figures
   ----------------------------------------------------------------------------
   Test input for tests/test_compare.py, not a characterisation. Every
   value is made up, and every table holds one value at all its points, so
   that the figure at the middle point is that value. */

library (compare_clock_cells) {
  lu_table_template (case_delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15");
    index_2 ("0.002, 0.01");
  }
  lu_table_template (case_constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.05, 0.15");
    index_2 ("0.05, 0.15");
  }
  lu_table_template (case_width_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.05, 0.15");
  }
  power_lut_template (case_energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15");
    index_2 ("0.002, 0.01");
  }
  cell (evs_clkmux2) {
    area : 18.144;
    cell_leakage_power : 150;
    pin (A0) {
      direction : input;
      capacitance : 0.002;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.002;
    }
    pin (S) {
      direction : input;
      capacitance : 0.003;
    }
    pin (X) {
      direction : output;
      function : "!((S & A1) | (!S & A0))";
      timing () {
        related_pin : "A0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (case_delay_2x2) {
          values ("0.060, 0.060", "0.060, 0.060");
        }
        cell_fall (case_delay_2x2) {
          values ("0.050, 0.050", "0.050, 0.050");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (case_delay_2x2) {
          values ("0.064, 0.064", "0.064, 0.064");
        }
        cell_fall (case_delay_2x2) {
          values ("0.048, 0.048", "0.048, 0.048");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (case_delay_2x2) {
          values ("0.090, 0.090", "0.090, 0.090");
        }
        cell_fall (case_delay_2x2) {
          values ("0.080, 0.080", "0.080, 0.080");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (case_energy_2x2) {
          values ("0.002, 0.002", "0.002, 0.002");
        }
        fall_power (case_energy_2x2) {
          values ("0.003, 0.003", "0.003, 0.003");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (case_energy_2x2) {
          values ("0.004, 0.004", "0.004, 0.004");
        }
        fall_power (case_energy_2x2) {
          values ("0.005, 0.005", "0.005, 0.005");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (case_energy_2x2) {
          values ("0.006, 0.006", "0.006, 0.006");
        }
        fall_power (case_energy_2x2) {
          values ("0.007, 0.007", "0.007, 0.007");
        }
      }
    }
  }
  cell (evs_clkgate) {
    area : 25.4016;
    cell_leakage_power : 200;
    clock_gating_integrated_cell : "latch_posedge";
    pin (CK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      capacitance : 0.002;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (case_width_2) {
          values ("0.050, 0.050");
        }
        fall_constraint (case_width_2) {
          values ("0.050, 0.050");
        }
      }
    }
    pin (EN) {
      direction : input;
      clock_gate_enable_pin : true;
      capacitance : 0.002;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (case_constraint_2x2) {
          values ("0.040, 0.040", "0.040, 0.040");
        }
        fall_constraint (case_constraint_2x2) {
          values ("0.045, 0.045", "0.045, 0.045");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (case_constraint_2x2) {
          values ("-0.020, -0.020", "-0.020, -0.020");
        }
        fall_constraint (case_constraint_2x2) {
          values ("-0.030, -0.030", "-0.030, -0.030");
        }
      }
    }
    pin (GCK) {
      direction : output;
      clock_gate_out_pin : true;
      state_function : "CK & IQ";
      timing () {
        related_pin : "CK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (case_delay_2x2) {
          values ("0.070, 0.070", "0.070, 0.070");
        }
        cell_fall (case_delay_2x2) {
          values ("0.065, 0.065", "0.065, 0.065");
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (case_energy_2x2) {
          values ("0.008, 0.008", "0.008, 0.008");
        }
        fall_power (case_energy_2x2) {
          values ("0.010, 0.010", "0.010, 0.010");
        }
      }
    }
    latch (IQ, IQN) {
      enable : "!CK";
      data_in : "EN";
    }
  }
}
