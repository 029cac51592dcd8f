/* si_dlxtp_1 setup, hold and width tables on a 2 by 3 by 4 grid, written for tests/test_constraint_interpolation.py */
library ("sidelatch__tt_025C_1v80") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit ( \
    1, \
    "pf" \
  );
  lu_table_template ("constraint_template_si_dlxtp_1") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    variable_3 : "related_out_total_output_net_capacitance";
    index_1 ( \
      "0.0100000000, 1.5000000000" \
    );
    index_2 ( \
      "0.0100000000, 0.2000000000, 1.5000000000" \
    );
    index_3 ( \
      "0.0005000000, 0.0020000000, 0.0100000000, 0.0400000000" \
    );
  }
  lu_table_template ("width_template_si_dlxtp_1") {
    variable_1 : "related_pin_transition";
    variable_2 : "related_out_total_output_net_capacitance";
    index_1 ( \
      "0.0100000000, 1.5000000000" \
    );
    index_2 ( \
      "0.0005000000, 0.0020000000, 0.0100000000, 0.0400000000" \
    );
  }
  cell ("si_dlxtp_1") {
    pin ("D") {
      direction : "input";
      timing () {
        related_pin : "GATE";
        related_output_pin : "Q";
        timing_type : "setup_falling";
        rise_constraint ("constraint_template_si_dlxtp_1") {
          index_1 ( \
            "0.0100000000, 1.5000000000" \
          );
          index_2 ( \
            "0.0100000000, 0.2000000000, 1.5000000000" \
          );
          index_3 ( \
            "0.0005000000, 0.0020000000, 0.0100000000, 0.0400000000" \
          );
          values ( \
            "0.020, 0.030, 0.060, 0.150", \
            "0.050, 0.062, 0.090, 0.180", \
            "0.200, 0.215, 0.250, 0.340", \
            "-0.100, -0.090, -0.050, 0.040", \
            "-0.060, -0.046, -0.010, 0.080", \
            "0.080, 0.100, 0.140, 0.230" \
          );
        }
        fall_constraint ("constraint_template_si_dlxtp_1") {
          index_1 ( \
            "0.0100000000, 1.5000000000" \
          );
          index_2 ( \
            "0.0100000000, 0.2000000000, 1.5000000000" \
          );
          index_3 ( \
            "0.0005000000, 0.0020000000, 0.0100000000, 0.0400000000" \
          );
          values ( \
            "0.060, 0.070, 0.100, 0.210", \
            "0.120, 0.135, 0.160, 0.270", \
            "0.270, 0.300, 0.330, 0.450", \
            "0.130, 0.128, 0.120, 0.090", \
            "0.140, 0.142, 0.141, 0.140", \
            "0.210, 0.226, 0.250, 0.290" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        related_output_pin : "Q";
        timing_type : "hold_falling";
        rise_constraint ("constraint_template_si_dlxtp_1") {
          index_1 ( \
            "0.0100000000, 1.5000000000" \
          );
          index_2 ( \
            "0.0100000000, 0.2000000000, 1.5000000000" \
          );
          index_3 ( \
            "0.0005000000, 0.0020000000, 0.0100000000, 0.0400000000" \
          );
          values ( \
            "-0.003, -0.012, -0.060, -0.150", \
            "-0.066, -0.077, -0.120, -0.212", \
            "-0.230, -0.251, -0.300, -0.395", \
            "0.217, 0.212, 0.180, 0.117", \
            "0.164, 0.158, 0.120, 0.057", \
            "0.004, -0.011, -0.060, -0.137" \
          );
        }
        fall_constraint ("constraint_template_si_dlxtp_1") {
          index_1 ( \
            "0.0100000000, 1.5000000000" \
          );
          index_2 ( \
            "0.0100000000, 0.2000000000, 1.5000000000" \
          );
          index_3 ( \
            "0.0005000000, 0.0020000000, 0.0100000000, 0.0400000000" \
          );
          values ( \
            "-0.052, -0.066, -0.110, -0.198", \
            "-0.115, -0.131, -0.180, -0.263", \
            "-0.264, -0.294, -0.330, -0.450", \
            "0.071, 0.050, 0.010, -0.043", \
            "0.009, -0.013, -0.060, -0.106", \
            "-0.138, -0.166, -0.210, -0.277" \
          );
        }
      }
    }
    pin ("GATE") {
      direction : "input";
      timing () {
        related_pin : "GATE";
        related_output_pin : "Q";
        timing_type : "min_pulse_width";
        rise_constraint ("width_template_si_dlxtp_1") {
          index_1 ( \
            "0.0100000000, 1.5000000000" \
          );
          index_2 ( \
            "0.0005000000, 0.0020000000, 0.0100000000, 0.0400000000" \
          );
          values ( \
            "0.104, 0.118, 0.180, 0.252", \
            "0.338, 0.347, 0.370, 0.391" \
          );
        }
        fall_constraint ("width_template_si_dlxtp_1") {
          index_1 ( \
            "0.0100000000, 1.5000000000" \
          );
          index_2 ( \
            "0.0005000000, 0.0020000000, 0.0100000000, 0.0400000000" \
          );
          values ( \
            "0.133, 0.134, 0.134, 0.132", \
            "0.691, 0.691, 0.691, 0.691" \
          );
        }
      }
    }
  }
}
