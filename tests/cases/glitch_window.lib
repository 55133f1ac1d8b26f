/* ----------------------------------------------------------------------------
   glitch_window.lib: a clock gate's setup and hold for the glitch check
   ----------------------------------------------------------------------------
   Made for tests/test_glitch.py at tt. The entries nearest the sweep's
   18 ps slews are the middle of index_1 and the first of index_2; every
   other entry is far from them, so a wrong pick or swapped axes shows. */

library (glitch_window) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (constraint_3x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.005, 0.02, 0.2");
    index_2 ("0.015, 0.1");
  }
  cell (evs_clkgate) {
    area : 25.4016;
    clock_gating_integrated_cell : "latch_posedge";
    pin (CK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
    }
    pin (EN) {
      direction : input;
      clock_gate_enable_pin : true;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x2) {
          values ("0.300, 0.310", "0.090, 0.320", "0.330, 0.340");
        }
        fall_constraint (constraint_3x2) {
          values ("0.400, 0.410", "0.120, 0.420", "0.430, 0.440");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x2) {
          values ("0.200, 0.210", "-0.040, 0.220", "0.230, 0.240");
        }
        fall_constraint (constraint_3x2) {
          values ("0.250, 0.260", "0.010, 0.270", "0.280, 0.290");
        }
      }
    }
    pin (GCK) {
      direction : output;
      clock_gate_out_pin : true;
      function : "CK & IQ";
    }
  }
}
