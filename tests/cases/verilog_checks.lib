/* ----------------------------------------------------------------------------
   verilog_checks.lib: a latch and a divider for the Verilog writer's tests
   ----------------------------------------------------------------------------
   Made for tests/test_verilog.py, its figures picked so that each table's
   middle entry differs from every other entry. Seven-by-seven delay grids,
   pulse widths along one axis, a scalar period and clock power with no
   related pin are the shapes that the writer must read. */

library (verilog_checks) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01, 0.04, 0.1, 0.25, 0.6, 1.2");
    index_2 ("0.0002, 0.0005, 0.002, 0.006, 0.015, 0.04, 0.08");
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
  cell (evs_latch_tg) {
    area : 18.144;
    latch (IQ, IQN) {
      enable : "CK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0057;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.100, 0.101, 0.102", \
            "0.110, 0.111, 0.112", \
            "0.120, 0.121, 0.122" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.200, 0.201, 0.202", \
            "0.210, 0.211, 0.212", \
            "0.220, 0.221, 0.222" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.050, -0.049, -0.048", \
            "-0.040, -0.039, -0.038", \
            "-0.030, -0.029, -0.028" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.060, -0.059, -0.058", \
            "-0.050, -0.049, -0.048", \
            "-0.040, -0.039, -0.038" \
          );
        }
      }
    }
    pin (CK) {
      direction : input;
      capacitance : 0.0024;
      clock : true;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("0.210, 0.230, 0.270");
        }
        fall_constraint (width_3) {
          values ("0.310, 0.330, 0.370");
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.002");
        }
        fall_power (scalar) {
          values ("0.003");
        }
      }
    }
    pin (CKB) {
      direction : input;
      capacitance : 0.0023;
      clock : true;
      internal_power () {
        rise_power (scalar) {
          values ("0.002");
        }
        fall_power (scalar) {
          values ("0.003");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.300, 0.301, 0.302, 0.303, 0.304, 0.305, 0.306", \
            "0.310, 0.311, 0.312, 0.313, 0.314, 0.315, 0.316", \
            "0.320, 0.321, 0.322, 0.323, 0.324, 0.325, 0.326", \
            "0.330, 0.331, 0.332, 0.333, 0.334, 0.335, 0.336", \
            "0.340, 0.341, 0.342, 0.343, 0.344, 0.345, 0.346", \
            "0.350, 0.351, 0.352, 0.353, 0.354, 0.355, 0.356", \
            "0.360, 0.361, 0.362, 0.363, 0.364, 0.365, 0.366" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.020, 0.021, 0.022, 0.023, 0.024, 0.025, 0.026", \
            "0.030, 0.031, 0.032, 0.033, 0.034, 0.035, 0.036", \
            "0.040, 0.041, 0.042, 0.043, 0.044, 0.045, 0.046", \
            "0.050, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
            "0.060, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.070, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076", \
            "0.080, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.400, 0.401, 0.402, 0.403, 0.404, 0.405, 0.406", \
            "0.410, 0.411, 0.412, 0.413, 0.414, 0.415, 0.416", \
            "0.420, 0.421, 0.422, 0.423, 0.424, 0.425, 0.426", \
            "0.430, 0.431, 0.432, 0.433, 0.434, 0.435, 0.436", \
            "0.440, 0.441, 0.442, 0.443, 0.444, 0.445, 0.446", \
            "0.450, 0.451, 0.452, 0.453, 0.454, 0.455, 0.456", \
            "0.460, 0.461, 0.462, 0.463, 0.464, 0.465, 0.466" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.020, 0.021, 0.022, 0.023, 0.024, 0.025, 0.026", \
            "0.030, 0.031, 0.032, 0.033, 0.034, 0.035, 0.036", \
            "0.040, 0.041, 0.042, 0.043, 0.044, 0.045, 0.046", \
            "0.050, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
            "0.060, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.070, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076", \
            "0.080, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          values ( \
            "0.500, 0.501, 0.502, 0.503, 0.504, 0.505, 0.506", \
            "0.510, 0.511, 0.512, 0.513, 0.514, 0.515, 0.516", \
            "0.520, 0.521, 0.522, 0.523, 0.524, 0.525, 0.526", \
            "0.530, 0.531, 0.532, 0.533, 0.534, 0.535, 0.536", \
            "0.540, 0.541, 0.542, 0.543, 0.544, 0.545, 0.546", \
            "0.550, 0.551, 0.552, 0.553, 0.554, 0.555, 0.556", \
            "0.560, 0.561, 0.562, 0.563, 0.564, 0.565, 0.566" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.020, 0.021, 0.022, 0.023, 0.024, 0.025, 0.026", \
            "0.030, 0.031, 0.032, 0.033, 0.034, 0.035, 0.036", \
            "0.040, 0.041, 0.042, 0.043, 0.044, 0.045, 0.046", \
            "0.050, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
            "0.060, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.070, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076", \
            "0.080, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.600, 0.601, 0.602, 0.603, 0.604, 0.605, 0.606", \
            "0.610, 0.611, 0.612, 0.613, 0.614, 0.615, 0.616", \
            "0.620, 0.621, 0.622, 0.623, 0.624, 0.625, 0.626", \
            "0.630, 0.631, 0.632, 0.633, 0.634, 0.635, 0.636", \
            "0.640, 0.641, 0.642, 0.643, 0.644, 0.645, 0.646", \
            "0.650, 0.651, 0.652, 0.653, 0.654, 0.655, 0.656", \
            "0.660, 0.661, 0.662, 0.663, 0.664, 0.665, 0.666" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.020, 0.021, 0.022, 0.023, 0.024, 0.025, 0.026", \
            "0.030, 0.031, 0.032, 0.033, 0.034, 0.035, 0.036", \
            "0.040, 0.041, 0.042, 0.043, 0.044, 0.045, 0.046", \
            "0.050, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
            "0.060, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.070, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076", \
            "0.080, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086" \
          );
        }
      }
    }
  }
  cell (evs_div2_tg) {
    area : 47.174;
    ff (IQ, IQN) {
      clocked_on : "!CK";
      next_state : "IQN";
    }
    pin (CK) {
      direction : input;
      capacitance : 0.0104;
      clock : true;
      min_period : 0.750;
      internal_power () {
        rise_power (scalar) {
          values ("0.002");
        }
        fall_power (scalar) {
          values ("0.003");
        }
      }
    }
    pin (CKB) {
      direction : input;
      capacitance : 0.0123;
      clock : true;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_type : falling_edge;
        cell_rise (delay_7x7) {
          values ( \
            "0.700, 0.701, 0.702, 0.703, 0.704, 0.705, 0.706", \
            "0.710, 0.711, 0.712, 0.713, 0.714, 0.715, 0.716", \
            "0.720, 0.721, 0.722, 0.723, 0.724, 0.725, 0.726", \
            "0.730, 0.731, 0.732, 0.733, 0.734, 0.735, 0.736", \
            "0.740, 0.741, 0.742, 0.743, 0.744, 0.745, 0.746", \
            "0.750, 0.751, 0.752, 0.753, 0.754, 0.755, 0.756", \
            "0.760, 0.761, 0.762, 0.763, 0.764, 0.765, 0.766" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.020, 0.021, 0.022, 0.023, 0.024, 0.025, 0.026", \
            "0.030, 0.031, 0.032, 0.033, 0.034, 0.035, 0.036", \
            "0.040, 0.041, 0.042, 0.043, 0.044, 0.045, 0.046", \
            "0.050, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
            "0.060, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.070, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076", \
            "0.080, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.800, 0.801, 0.802, 0.803, 0.804, 0.805, 0.806", \
            "0.810, 0.811, 0.812, 0.813, 0.814, 0.815, 0.816", \
            "0.820, 0.821, 0.822, 0.823, 0.824, 0.825, 0.826", \
            "0.830, 0.831, 0.832, 0.833, 0.834, 0.835, 0.836", \
            "0.840, 0.841, 0.842, 0.843, 0.844, 0.845, 0.846", \
            "0.850, 0.851, 0.852, 0.853, 0.854, 0.855, 0.856", \
            "0.860, 0.861, 0.862, 0.863, 0.864, 0.865, 0.866" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.020, 0.021, 0.022, 0.023, 0.024, 0.025, 0.026", \
            "0.030, 0.031, 0.032, 0.033, 0.034, 0.035, 0.036", \
            "0.040, 0.041, 0.042, 0.043, 0.044, 0.045, 0.046", \
            "0.050, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
            "0.060, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.070, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076", \
            "0.080, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086" \
          );
        }
      }
    }
    pin (QB) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CK";
        timing_type : falling_edge;
        cell_rise (delay_7x7) {
          values ( \
            "0.900, 0.901, 0.902, 0.903, 0.904, 0.905, 0.906", \
            "0.910, 0.911, 0.912, 0.913, 0.914, 0.915, 0.916", \
            "0.920, 0.921, 0.922, 0.923, 0.924, 0.925, 0.926", \
            "0.930, 0.931, 0.932, 0.933, 0.934, 0.935, 0.936", \
            "0.940, 0.941, 0.942, 0.943, 0.944, 0.945, 0.946", \
            "0.950, 0.951, 0.952, 0.953, 0.954, 0.955, 0.956", \
            "0.960, 0.961, 0.962, 0.963, 0.964, 0.965, 0.966" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.020, 0.021, 0.022, 0.023, 0.024, 0.025, 0.026", \
            "0.030, 0.031, 0.032, 0.033, 0.034, 0.035, 0.036", \
            "0.040, 0.041, 0.042, 0.043, 0.044, 0.045, 0.046", \
            "0.050, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
            "0.060, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.070, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076", \
            "0.080, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "1.000, 1.001, 1.002, 1.003, 1.004, 1.005, 1.006", \
            "1.010, 1.011, 1.012, 1.013, 1.014, 1.015, 1.016", \
            "1.020, 1.021, 1.022, 1.023, 1.024, 1.025, 1.026", \
            "1.030, 1.031, 1.032, 1.033, 1.034, 1.035, 1.036", \
            "1.040, 1.041, 1.042, 1.043, 1.044, 1.045, 1.046", \
            "1.050, 1.051, 1.052, 1.053, 1.054, 1.055, 1.056", \
            "1.060, 1.061, 1.062, 1.063, 1.064, 1.065, 1.066" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.020, 0.021, 0.022, 0.023, 0.024, 0.025, 0.026", \
            "0.030, 0.031, 0.032, 0.033, 0.034, 0.035, 0.036", \
            "0.040, 0.041, 0.042, 0.043, 0.044, 0.045, 0.046", \
            "0.050, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
            "0.060, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.070, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076", \
            "0.080, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086" \
          );
        }
      }
    }
  }
}
