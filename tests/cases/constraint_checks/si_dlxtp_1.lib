/* si_dlxtp_1 constraint, width and load groups of the synthetic tt results in tests/cases/characterize/liberty, written by sidelatch.characterize.liberty and trimmed to the groups these tests read */
library ("sidelatch__tt_025C_1v80") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  capacitive_load_unit ( \
    1, \
    "pf" \
  );
  lu_table_template ("delay_template_si_dlxtp_1") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ( \
      "0.0100000000, 0.0300000000, 0.1000000000, 0.2000000000, 0.4000000000, 0.8000000000, 1.5000000000" \
    );
    index_2 ( \
      "0.0005000000, 0.0010250000, 0.0021011000, 0.0043070000, 0.0088289000, 0.0180984000, 0.0371000000" \
    );
  }
  lu_table_template ("constraint_template_si_dlxtp_1") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    variable_3 : "related_out_total_output_net_capacitance";
    index_1 ( \
      "0.0100000000, 0.2000000000, 1.5000000000" \
    );
    index_2 ( \
      "0.0100000000, 0.2000000000, 1.5000000000" \
    );
    index_3 ( \
      "0.0005000000, 0.0043070000, 0.0371000000" \
    );
  }
  lu_table_template ("width_template_si_dlxtp_1") {
    variable_1 : "related_pin_transition";
    variable_2 : "related_out_total_output_net_capacitance";
    index_1 ( \
      "0.0100000000, 0.2000000000, 1.5000000000" \
    );
    index_2 ( \
      "0.0005000000, 0.0043070000, 0.0371000000" \
    );
  }
  cell ("si_dlxtp_1") {
    area : 19.1808;
    pin ("D") {
      direction : "input";
      timing () {
        related_pin : "GATE";
        related_output_pin : "Q";
        timing_type : "setup_falling";
        rise_constraint ("constraint_template_si_dlxtp_1") {
          index_1 ( \
            "0.0100000000, 0.2000000000, 1.5000000000" \
          );
          index_2 ( \
            "0.0100000000, 0.2000000000, 1.5000000000" \
          );
          index_3 ( \
            "0.0005000000, 0.0043070000, 0.0371000000" \
          );
          values ( \
            "0.0584520000, 0.0657005000, 0.1281384000", \
            "0.1230520000, 0.1303005000, 0.1927384000", \
            "0.5650520000, 0.5723005000, 0.6347384000", \
            "0.0983900000, 0.1059279000, 0.1708580000", \
            "0.1629900000, 0.1705279000, 0.2354580000", \
            "0.6049900000, 0.6125279000, 0.6774580000", \
            "0.3716500000, 0.3811675000, 0.4631500000", \
            "0.4362500000, 0.4457675000, 0.5277500000", \
            "0.8782500000, 0.8877675000, 0.9697500000" \
          );
        }
        fall_constraint ("constraint_template_si_dlxtp_1") {
          index_1 ( \
            "0.0100000000, 0.2000000000, 1.5000000000" \
          );
          index_2 ( \
            "0.0100000000, 0.2000000000, 1.5000000000" \
          );
          index_3 ( \
            "0.0005000000, 0.0043070000, 0.0371000000" \
          );
          values ( \
            "0.0525015000, 0.0586041000, 0.1111713000", \
            "0.1076015000, 0.1137041000, 0.1662713000", \
            "0.4846015000, 0.4907041000, 0.5432713000", \
            "0.0867300000, 0.0930496000, 0.1474860000", \
            "0.1418300000, 0.1481496000, 0.2025860000", \
            "0.5188300000, 0.5251496000, 0.5795860000", \
            "0.3209250000, 0.3287294000, 0.3959550000", \
            "0.3760250000, 0.3838294000, 0.4510550000", \
            "0.7530250000, 0.7608293000, 0.8280550000" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        related_output_pin : "Q";
        timing_type : "hold_falling";
        rise_constraint ("constraint_template_si_dlxtp_1") {
          index_1 ( \
            "0.0100000000, 0.2000000000, 1.5000000000" \
          );
          index_2 ( \
            "0.0100000000, 0.2000000000, 1.5000000000" \
          );
          index_3 ( \
            "0.0005000000, 0.0043070000, 0.0371000000" \
          );
          values ( \
            "-0.0254510000, -0.0304077000, -0.0731042000", \
            "-0.0501510000, -0.0551077000, -0.0978042000", \
            "-0.2191510000, -0.2241077000, -0.2668042000", \
            "-0.0159700000, -0.0210714000, -0.0650140000", \
            "-0.0406700000, -0.0457714000, -0.0897140000", \
            "-0.2096700000, -0.2147714000, -0.2587140000", \
            "0.0489000000, 0.0428088000, -0.0096600000", \
            "0.0242000000, 0.0181088000, -0.0343600000", \
            "-0.1448000000, -0.1508912000, -0.2033600000" \
          );
        }
        fall_constraint ("constraint_template_si_dlxtp_1") {
          index_1 ( \
            "0.0100000000, 0.2000000000, 1.5000000000" \
          );
          index_2 ( \
            "0.0100000000, 0.2000000000, 1.5000000000" \
          );
          index_3 ( \
            "0.0005000000, 0.0043070000, 0.0371000000" \
          );
          values ( \
            "-0.0190505000, -0.0232420000, -0.0593471000", \
            "-0.0399505000, -0.0441420000, -0.0802471000", \
            "-0.1829505000, -0.1871420000, -0.2232471000", \
            "-0.0076600000, -0.0119238000, -0.0486520000", \
            "-0.0285600000, -0.0328238000, -0.0695520000", \
            "-0.1715600000, -0.1758238000, -0.2125520000", \
            "0.0702750000, 0.0655162000, 0.0245250000", \
            "0.0493750000, 0.0446162000, 0.0036250000", \
            "-0.0936250000, -0.0983838000, -0.1393750000" \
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
            "0.0100000000, 0.2000000000, 1.5000000000" \
          );
          index_2 ( \
            "0.0005000000, 0.0043070000, 0.0371000000" \
          );
          values ( \
            "0.1231030000, 0.1322626000, 0.2111626000", \
            "0.1402600000, 0.1498536000, 0.2324920000", \
            "0.2576500000, 0.2702131000, 0.3784300000" \
          );
        }
        fall_constraint ("width_template_si_dlxtp_1") {
          index_1 ( \
            "0.0100000000, 0.2000000000, 1.5000000000" \
          );
          index_2 ( \
            "0.0005000000, 0.0043070000, 0.0371000000" \
          );
          values ( \
            "0.1051510000, 0.1085849000, 0.1381642000", \
            "0.1184700000, 0.1220486000, 0.1528740000", \
            "0.2096000000, 0.2141684000, 0.2535200000" \
          );
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.0371;
      timing () {
        related_pin : "D";
        cell_rise ("delay_template_si_dlxtp_1") {
          index_1 ( \
            "0.0100000000, 0.0300000000, 0.1000000000, 0.2000000000, 0.4000000000, 0.8000000000, 1.5000000000" \
          );
          index_2 ( \
            "0.0005000000, 0.0010250000, 0.0021011000, 0.0043070000, 0.0088289000, 0.0180984000, 0.0371000000" \
          );
          values ( \
            "0.1752550000, 0.1778275000, 0.1831004000, 0.1939093000, 0.2160666000, 0.2614872000, 0.3545950000", \
            "0.1788950000, 0.1814675000, 0.1867404000, 0.1975493000, 0.2197066000, 0.2651272000, 0.3582350000", \
            "0.1919500000, 0.1945225000, 0.1997954000, 0.2106043000, 0.2327616000, 0.2781822000, 0.3712900000", \
            "0.2114500000, 0.2140225000, 0.2192954000, 0.2301043000, 0.2522616000, 0.2976822000, 0.3907900000", \
            "0.2534500000, 0.2560225000, 0.2612954000, 0.2721043000, 0.2942616000, 0.3396822000, 0.4327900000", \
            "0.3494500000, 0.3520225000, 0.3572954000, 0.3681043000, 0.3902616000, 0.4356822000, 0.5287900000", \
            "0.5559500000, 0.5585225000, 0.5637954000, 0.5746043000, 0.5967616000, 0.6421822000, 0.7352900000" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : "rising_edge";
        cell_rise ("delay_template_si_dlxtp_1") {
          index_1 ( \
            "0.0100000000, 0.0300000000, 0.1000000000, 0.2000000000, 0.4000000000, 0.8000000000, 1.5000000000" \
          );
          index_2 ( \
            "0.0005000000, 0.0010250000, 0.0021011000, 0.0043070000, 0.0088289000, 0.0180984000, 0.0371000000" \
          );
          values ( \
            "0.2398050000, 0.2423250000, 0.2474903000, 0.2580786000, 0.2797837000, 0.3242773000, 0.4154850000", \
            "0.2426450000, 0.2451650000, 0.2503303000, 0.2609186000, 0.2826237000, 0.3271173000, 0.4183250000", \
            "0.2529000000, 0.2554200000, 0.2605853000, 0.2711736000, 0.2928787000, 0.3373723000, 0.4285800000", \
            "0.2684000000, 0.2709200000, 0.2760853000, 0.2866736000, 0.3083787000, 0.3528723000, 0.4440800000", \
            "0.3024000000, 0.3049200000, 0.3100853000, 0.3206736000, 0.3423787000, 0.3868723000, 0.4780800000", \
            "0.3824000000, 0.3849200000, 0.3900853000, 0.4006736000, 0.4223787000, 0.4668723000, 0.5580800000", \
            "0.5609000000, 0.5634200000, 0.5685853000, 0.5791736000, 0.6008787000, 0.6453723000, 0.7365800000" \
          );
        }
      }
    }
  }
}
