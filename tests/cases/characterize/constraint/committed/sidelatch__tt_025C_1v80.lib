/* Committed constraint tables of si_dlxtp_1: entry = base + 0.1 g + 0.01 d + 0.001 l */
library ("sidelatch__tt_025C_1v80") {
  time_unit : "1ns";
  capacitive_load_unit ( \
    1, \
    "pf" \
  );
  cell ("si_clkbuf_4") {
    pin ("X") {
      direction : "output";
      max_capacitance : 0.6000000000;
    }
  }
  cell ("si_dlxtp_1") {
    pin ("D") {
      direction : "input";
      timing () {
        related_pin : "GATE";
        related_output_pin : "Q";
        timing_type : setup_falling;
        rise_constraint ("constraint_template") {
          values ( \
            "0.1000, 0.1010, 0.1020", \
            "0.1100, 0.1110, 0.1120", \
            "0.1200, 0.1210, 0.1220", \
            "0.2000, 0.2010, 0.2020", \
            "0.2100, 0.2110, 0.2120", \
            "0.2200, 0.2210, 0.2220", \
            "0.3000, 0.3010, 0.3020", \
            "0.3100, 0.3110, 0.3120", \
            "0.3200, 0.3210, 0.3220" \
          );
        }
        fall_constraint ("constraint_template") {
          values ( \
            "0.2000, 0.2010, 0.2020", \
            "0.2100, 0.2110, 0.2120", \
            "0.2200, 0.2210, 0.2220", \
            "0.3000, 0.3010, 0.3020", \
            "0.3100, 0.3110, 0.3120", \
            "0.3200, 0.3210, 0.3220", \
            "0.4000, 0.4010, 0.4020", \
            "0.4100, 0.4110, 0.4120", \
            "0.4200, 0.4210, 0.4220" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        related_output_pin : "Q";
        timing_type : hold_falling;
        rise_constraint ("constraint_template") {
          values ( \
            "-0.1000, -0.0990, -0.0980", \
            "-0.0900, -0.0890, -0.0880", \
            "-0.0800, -0.0790, -0.0780", \
            "0.0000, 0.0010, 0.0020", \
            "0.0100, 0.0110, 0.0120", \
            "0.0200, 0.0210, 0.0220", \
            "0.1000, 0.1010, 0.1020", \
            "0.1100, 0.1110, 0.1120", \
            "0.1200, 0.1210, 0.1220" \
          );
        }
        fall_constraint ("constraint_template") {
          values ( \
            "-0.2000, -0.1990, -0.1980", \
            "-0.1900, -0.1890, -0.1880", \
            "-0.1800, -0.1790, -0.1780", \
            "-0.1000, -0.0990, -0.0980", \
            "-0.0900, -0.0890, -0.0880", \
            "-0.0800, -0.0790, -0.0780", \
            "0.0000, 0.0010, 0.0020", \
            "0.0100, 0.0110, 0.0120", \
            "0.0200, 0.0210, 0.0220" \
          );
        }
      }
    }
    pin ("GATE") {
      direction : "input";
      clock : "true";
      timing () {
        related_output_pin : "Q";
        timing_type : min_pulse_width;
        rise_constraint ("constraint_template") {
          values ( \
            "0.3000, 0.3010, 0.3020", \
            "0.3100, 0.3110, 0.3120", \
            "0.3200, 0.3210, 0.3220" \
          );
        }
        fall_constraint ("constraint_template") {
          values ( \
            "0.0500, 0.0510, 0.0520", \
            "0.0600, 0.0610, 0.0620", \
            "0.0700, 0.0710, 0.0720" \
          );
        }
      }
    }
    pin ("Q") {
      direction : "output";
      max_capacitance : 0.0371000000;
    }
  }
}
