/* =============================================================================
   known_values.lib    si_clkbuf_4 tables of known values
   =============================================================================
   cell_rise  0.1 + 1.25 load + 0.2 slew     rise_power 0.025 + 0.001 slew + 0.0001 load
   cell_fall  0.11 + 1.3 load + 0.2 slew     fall_power 0.031 + 0.001 slew + 0.0001 load */
library ("sidelatch__tt_025C_1v80") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  capacitive_load_unit (1, "pf");
  nom_voltage : 1.8;
  lu_table_template ("delay_template_drive4") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
    index_2 ("0.0005, 0.008, 0.02, 0.048, 0.12, 0.28, 0.6");
  }
  power_lut_template ("power_template_drive4") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
    index_2 ("0.0005, 0.008, 0.02, 0.048, 0.12, 0.28, 0.6");
  }
  cell ("si_clkbuf_4") {
    leakage_power () {
      value : 2.1;
      when : "!A";
    }
    leakage_power () {
      value : 0.54;
      when : "A";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0025;
    }
    pin ("X") {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        cell_rise ("delay_template_drive4") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.008, 0.02, 0.048, 0.12, 0.28, 0.6");
          values ( \
            "0.102625, 0.112, 0.127, 0.162, 0.252, 0.452, 0.852", \
            "0.106625, 0.116, 0.131, 0.166, 0.256, 0.456, 0.856", \
            "0.120625, 0.13, 0.145, 0.18, 0.27, 0.47, 0.87", \
            "0.140625, 0.15, 0.165, 0.2, 0.29, 0.49, 0.89", \
            "0.180625, 0.19, 0.205, 0.24, 0.33, 0.53, 0.93", \
            "0.260625, 0.27, 0.285, 0.32, 0.41, 0.61, 1.01", \
            "0.400625, 0.41, 0.425, 0.46, 0.55, 0.75, 1.15");
        }
        cell_fall ("delay_template_drive4") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.008, 0.02, 0.048, 0.12, 0.28, 0.6");
          values ( \
            "0.11265, 0.1224, 0.138, 0.1744, 0.268, 0.476, 0.892", \
            "0.11665, 0.1264, 0.142, 0.1784, 0.272, 0.48, 0.896", \
            "0.13065, 0.1404, 0.156, 0.1924, 0.286, 0.494, 0.91", \
            "0.15065, 0.1604, 0.176, 0.2124, 0.306, 0.514, 0.93", \
            "0.19065, 0.2004, 0.216, 0.2524, 0.346, 0.554, 0.97", \
            "0.27065, 0.2804, 0.296, 0.3324, 0.426, 0.634, 1.05", \
            "0.41065, 0.4204, 0.436, 0.4724, 0.566, 0.774, 1.19");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_template_drive4") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.008, 0.02, 0.048, 0.12, 0.28, 0.6");
          values ( \
            "0.02501, 0.025011, 0.025012, 0.025015, 0.025022, 0.025038, 0.02507", \
            "0.02503, 0.025031, 0.025032, 0.025035, 0.025042, 0.025058, 0.02509", \
            "0.0251, 0.025101, 0.025102, 0.025105, 0.025112, 0.025128, 0.02516", \
            "0.0252, 0.025201, 0.025202, 0.025205, 0.025212, 0.025228, 0.02526", \
            "0.0254, 0.025401, 0.025402, 0.025405, 0.025412, 0.025428, 0.02546", \
            "0.0258, 0.025801, 0.025802, 0.025805, 0.025812, 0.025828, 0.02586", \
            "0.0265, 0.026501, 0.026502, 0.026505, 0.026512, 0.026528, 0.02656");
        }
        fall_power ("power_template_drive4") {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.008, 0.02, 0.048, 0.12, 0.28, 0.6");
          values ( \
            "0.03101, 0.031011, 0.031012, 0.031015, 0.031022, 0.031038, 0.03107", \
            "0.03103, 0.031031, 0.031032, 0.031035, 0.031042, 0.031058, 0.03109", \
            "0.0311, 0.031101, 0.031102, 0.031105, 0.031112, 0.031128, 0.03116", \
            "0.0312, 0.031201, 0.031202, 0.031205, 0.031212, 0.031228, 0.03126", \
            "0.0314, 0.031401, 0.031402, 0.031405, 0.031412, 0.031428, 0.03146", \
            "0.0318, 0.031801, 0.031802, 0.031805, 0.031812, 0.031828, 0.03186", \
            "0.0325, 0.032501, 0.032502, 0.032505, 0.032512, 0.032528, 0.03256");
        }
      }
    }
  }
}
