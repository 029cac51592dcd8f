/* Committed constraint tables of si_dlxtp_1: entry = base + 0.1 g + 0.01 d + 0.001 l, written by
   tests/cases/characterize/constraint/make_case.py */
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
          index_1 ( \
            "0.0100000, 0.3000000, 1.5000000" \
          );
          index_2 ( \
            "0.0100000, 0.0600000, 0.1500000, 0.3000000, 0.4500000, 0.6000000, 0.8000000, 1.1000000, 1.5000000" \
          );
          index_3 ( \
            "0.0005000, 0.0088289, 0.0180984, 0.0371000" \
          );
          values ( \
            "0.1000, 0.1010, 0.1020, 0.1030", \
            "0.1100, 0.1110, 0.1120, 0.1130", \
            "0.1200, 0.1210, 0.1220, 0.1230", \
            "0.1300, 0.1310, 0.1320, 0.1330", \
            "0.1400, 0.1410, 0.1420, 0.1430", \
            "0.1500, 0.1510, 0.1520, 0.1530", \
            "0.1600, 0.1610, 0.1620, 0.1630", \
            "0.1700, 0.1710, 0.1720, 0.1730", \
            "0.1800, 0.1810, 0.1820, 0.1830", \
            "0.2000, 0.2010, 0.2020, 0.2030", \
            "0.2100, 0.2110, 0.2120, 0.2130", \
            "0.2200, 0.2210, 0.2220, 0.2230", \
            "0.2300, 0.2310, 0.2320, 0.2330", \
            "0.2400, 0.2410, 0.2420, 0.2430", \
            "0.2500, 0.2510, 0.2520, 0.2530", \
            "0.2600, 0.2610, 0.2620, 0.2630", \
            "0.2700, 0.2710, 0.2720, 0.2730", \
            "0.2800, 0.2810, 0.2820, 0.2830", \
            "0.3000, 0.3010, 0.3020, 0.3030", \
            "0.3100, 0.3110, 0.3120, 0.3130", \
            "0.3200, 0.3210, 0.3220, 0.3230", \
            "0.3300, 0.3310, 0.3320, 0.3330", \
            "0.3400, 0.3410, 0.3420, 0.3430", \
            "0.3500, 0.3510, 0.3520, 0.3530", \
            "0.3600, 0.3610, 0.3620, 0.3630", \
            "0.3700, 0.3710, 0.3720, 0.3730", \
            "0.3800, 0.3810, 0.3820, 0.3830" \
          );
        }
        fall_constraint ("constraint_template") {
          index_1 ( \
            "0.0100000, 0.3000000, 1.5000000" \
          );
          index_2 ( \
            "0.0100000, 0.0600000, 0.1500000, 0.3000000, 0.4500000, 0.6000000, 0.8000000, 1.1000000, 1.5000000" \
          );
          index_3 ( \
            "0.0005000, 0.0088289, 0.0180984, 0.0371000" \
          );
          values ( \
            "0.2000, 0.2010, 0.2020, 0.2030", \
            "0.2100, 0.2110, 0.2120, 0.2130", \
            "0.2200, 0.2210, 0.2220, 0.2230", \
            "0.2300, 0.2310, 0.2320, 0.2330", \
            "0.2400, 0.2410, 0.2420, 0.2430", \
            "0.2500, 0.2510, 0.2520, 0.2530", \
            "0.2600, 0.2610, 0.2620, 0.2630", \
            "0.2700, 0.2710, 0.2720, 0.2730", \
            "0.2800, 0.2810, 0.2820, 0.2830", \
            "0.3000, 0.3010, 0.3020, 0.3030", \
            "0.3100, 0.3110, 0.3120, 0.3130", \
            "0.3200, 0.3210, 0.3220, 0.3230", \
            "0.3300, 0.3310, 0.3320, 0.3330", \
            "0.3400, 0.3410, 0.3420, 0.3430", \
            "0.3500, 0.3510, 0.3520, 0.3530", \
            "0.3600, 0.3610, 0.3620, 0.3630", \
            "0.3700, 0.3710, 0.3720, 0.3730", \
            "0.3800, 0.3810, 0.3820, 0.3830", \
            "0.4000, 0.4010, 0.4020, 0.4030", \
            "0.4100, 0.4110, 0.4120, 0.4130", \
            "0.4200, 0.4210, 0.4220, 0.4230", \
            "0.4300, 0.4310, 0.4320, 0.4330", \
            "0.4400, 0.4410, 0.4420, 0.4430", \
            "0.4500, 0.4510, 0.4520, 0.4530", \
            "0.4600, 0.4610, 0.4620, 0.4630", \
            "0.4700, 0.4710, 0.4720, 0.4730", \
            "0.4800, 0.4810, 0.4820, 0.4830" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        related_output_pin : "Q";
        timing_type : hold_falling;
        rise_constraint ("constraint_template") {
          index_1 ( \
            "0.0100000, 0.0600000, 0.1000000, 0.1500000, 0.2000000, 0.3000000, 0.4500000, 0.6000000, 0.8000000, 1.1000000, 1.5000000" \
          );
          index_2 ( \
            "0.0100000, 0.4500000, 1.5000000" \
          );
          index_3 ( \
            "0.0005000, 0.0371000" \
          );
          values ( \
            "-0.1000, -0.0990", \
            "-0.0900, -0.0890", \
            "-0.0800, -0.0790", \
            "0.0000, 0.0010", \
            "0.0100, 0.0110", \
            "0.0200, 0.0210", \
            "0.1000, 0.1010", \
            "0.1100, 0.1110", \
            "0.1200, 0.1210", \
            "0.2000, 0.2010", \
            "0.2100, 0.2110", \
            "0.2200, 0.2210", \
            "0.3000, 0.3010", \
            "0.3100, 0.3110", \
            "0.3200, 0.3210", \
            "0.4000, 0.4010", \
            "0.4100, 0.4110", \
            "0.4200, 0.4210", \
            "0.5000, 0.5010", \
            "0.5100, 0.5110", \
            "0.5200, 0.5210", \
            "0.6000, 0.6010", \
            "0.6100, 0.6110", \
            "0.6200, 0.6210", \
            "0.7000, 0.7010", \
            "0.7100, 0.7110", \
            "0.7200, 0.7210", \
            "0.8000, 0.8010", \
            "0.8100, 0.8110", \
            "0.8200, 0.8210", \
            "0.9000, 0.9010", \
            "0.9100, 0.9110", \
            "0.9200, 0.9210" \
          );
        }
        fall_constraint ("constraint_template") {
          index_1 ( \
            "0.0100000, 0.0600000, 0.1000000, 0.1500000, 0.2000000, 0.3000000, 0.4500000, 0.6000000, 0.8000000, 1.1000000, 1.5000000" \
          );
          index_2 ( \
            "0.0100000, 0.4500000, 1.5000000" \
          );
          index_3 ( \
            "0.0005000, 0.0371000" \
          );
          values ( \
            "-0.2000, -0.1990", \
            "-0.1900, -0.1890", \
            "-0.1800, -0.1790", \
            "-0.1000, -0.0990", \
            "-0.0900, -0.0890", \
            "-0.0800, -0.0790", \
            "0.0000, 0.0010", \
            "0.0100, 0.0110", \
            "0.0200, 0.0210", \
            "0.1000, 0.1010", \
            "0.1100, 0.1110", \
            "0.1200, 0.1210", \
            "0.2000, 0.2010", \
            "0.2100, 0.2110", \
            "0.2200, 0.2210", \
            "0.3000, 0.3010", \
            "0.3100, 0.3110", \
            "0.3200, 0.3210", \
            "0.4000, 0.4010", \
            "0.4100, 0.4110", \
            "0.4200, 0.4210", \
            "0.5000, 0.5010", \
            "0.5100, 0.5110", \
            "0.5200, 0.5210", \
            "0.6000, 0.6010", \
            "0.6100, 0.6110", \
            "0.6200, 0.6210", \
            "0.7000, 0.7010", \
            "0.7100, 0.7110", \
            "0.7200, 0.7210", \
            "0.8000, 0.8010", \
            "0.8100, 0.8110", \
            "0.8200, 0.8210" \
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
          index_1 ( \
            "0.0100000, 0.2000000, 0.4500000, 0.8000000, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0371000" \
          );
          values ( \
            "0.3000, 0.3010", \
            "0.3100, 0.3110", \
            "0.3200, 0.3210", \
            "0.3300, 0.3310", \
            "0.3400, 0.3410" \
          );
        }
        fall_constraint ("constraint_template") {
          index_1 ( \
            "0.0100000, 0.2000000, 0.4500000, 0.8000000, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0371000" \
          );
          values ( \
            "0.0500, 0.0510", \
            "0.0600, 0.0610", \
            "0.0700, 0.0710", \
            "0.0800, 0.0810", \
            "0.0900, 0.0910" \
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
