/* written by LUTRIM_JOBS=5 lutrim char --kit sky130 --corner fit at commit f80c2d34710c */
library ("sky130_fd_sc_hd__dfrtp_1__fit") {
  comment : "card a8fb65c14668a32f";
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  default_operating_conditions : "fit";
  operating_conditions ("fit") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  lu_table_template ("del_5x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00216227, 0.00935083, 0.040438, 0.174876" \
    );
  }
  lu_table_template ("vio_3x3") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.5, 1.5" \
    );
    index_2 ( \
      "0.01, 0.5, 1.5" \
    );
  }
  lu_table_template ("width_3") {
    variable_1 : related_pin_transition;
    index_1 ( \
      "0.01, 0.5, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfrtp_1") {
    area : 25.024;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.002039269722;
      rise_capacitance : 0.002039242222;
      fall_capacitance : 0.002039297222;
      clock : "true";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        rise_constraint ("width_3") {
          index_1 ( \
            "0.01, 0.5, 1.5" \
          );
          values ( \
            "0.191, 0.8333333333, 2.5" \
          );
        }
        fall_constraint ("width_3") {
          index_1 ( \
            "0.01, 0.5, 1.5" \
          );
          values ( \
            "0.233, 0.8333333333, 2.5" \
          );
        }
      }
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0021309725;
      rise_capacitance : 0.002131715;
      fall_capacitance : 0.00213023;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("vio_3x3") {
          index_1 ( \
            "0.01, 0.5, 1.5" \
          );
          index_2 ( \
            "0.01, 0.5, 1.5" \
          );
          values ( \
            "0.085, 0.201, 0.275", \
            "0.008, 0.113, 0.174", \
            "0.014, 0.113, 0.169" \
          );
        }
        fall_constraint ("vio_3x3") {
          index_1 ( \
            "0.01, 0.5, 1.5" \
          );
          index_2 ( \
            "0.01, 0.5, 1.5" \
          );
          values ( \
            "0.14, 0.382, 0.799", \
            "0.042, 0.279, 0.687", \
            "-0.018, 0.219, 0.62" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("vio_3x3") {
          index_1 ( \
            "0.01, 0.5, 1.5" \
          );
          index_2 ( \
            "0.01, 0.5, 1.5" \
          );
          values ( \
            "-0.038, -0.14, -0.185", \
            "0.019, -0.077, -0.118", \
            "0.011, -0.082, -0.122" \
          );
        }
        fall_constraint ("vio_3x3") {
          index_1 ( \
            "0.01, 0.5, 1.5" \
          );
          index_2 ( \
            "0.01, 0.5, 1.5" \
          );
          values ( \
            "-0.036, -0.261, -0.576", \
            "0.067, -0.163, -0.512", \
            "0.126, -0.104, -0.458" \
          );
        }
      }
    }
    pin ("RESET_B") {
      direction : "input";
      capacitance : 0.0037248425;
      rise_capacitance : 0.003724845556;
      fall_capacitance : 0.003724839444;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "CLK";
        timing_type : "recovery_rising";
        rise_constraint ("vio_3x3") {
          index_1 ( \
            "0.01, 0.5, 1.5" \
          );
          index_2 ( \
            "0.01, 0.5, 1.5" \
          );
          values ( \
            "-0.244, -0.116, 0.193", \
            "-0.387, -0.269, 0", \
            "-0.485, -0.373, -0.127" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "removal_rising";
        rise_constraint ("vio_3x3") {
          index_1 ( \
            "0.01, 0.5, 1.5" \
          );
          index_2 ( \
            "0.01, 0.5, 1.5" \
          );
          values ( \
            "0.351, 0.502, 0.855", \
            "0.476, 0.627, 0.974", \
            "0.567, 0.715, 1.054" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : "min_pulse_width";
        fall_constraint ("width_3") {
          index_1 ( \
            "0.01, 0.5, 1.5" \
          );
          values ( \
            "0.375, 0.8333333333, 2.5" \
          );
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("del_5x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00935083, 0.040438, 0.174876" \
          );
          values ( \
            "0.3501559, 0.370857, 0.4440884, 0.7399688, 2.008409", \
            "0.3590858, 0.3797876, 0.453019, 0.7489038, 2.017343", \
            "0.3904439, 0.4111478, 0.4843808, 0.7802679, 2.04871", \
            "0.4679371, 0.4886462, 0.5618813, 0.8577683, 2.126217", \
            "0.5700531, 0.590777, 0.6640201, 0.9598956, 2.228367" \
          );
        }
        rise_transition ("del_5x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00935083, 0.040438, 0.174876" \
          );
          values ( \
            "0.0370811, 0.05767557, 0.1481034, 0.5590196, 2.349495", \
            "0.03707922, 0.05767331, 0.1481048, 0.5590196, 2.349495", \
            "0.03707766, 0.05767575, 0.1481108, 0.5590182, 2.349494", \
            "0.03710757, 0.05770295, 0.1481188, 0.5590198, 2.349496", \
            "0.03713759, 0.05773853, 0.1481424, 0.5590246, 2.349495" \
          );
        }
        cell_fall ("del_5x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00935083, 0.040438, 0.174876" \
          );
          values ( \
            "0.4085731, 0.4262218, 0.4733623, 0.6036604, 1.093483", \
            "0.4174, 0.435049, 0.4821894, 0.6124897, 1.102313", \
            "0.4480302, 0.4656798, 0.5128192, 0.6431193, 1.132943", \
            "0.5223628, 0.5400122, 0.5871476, 0.7174508, 1.207276", \
            "0.6179934, 0.6356416, 0.6827828, 0.8130856, 1.302912" \
          );
        }
        fall_transition ("del_5x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00935083, 0.040438, 0.174876" \
          );
          values ( \
            "0.03543758, 0.04590702, 0.07989623, 0.21302, 0.8332474", \
            "0.03543769, 0.04590728, 0.07989632, 0.2130228, 0.8332476", \
            "0.03544384, 0.04591136, 0.07989706, 0.2130215, 0.8332476", \
            "0.03544453, 0.04590922, 0.07988792, 0.2130255, 0.8332477", \
            "0.03544023, 0.04590822, 0.0798961, 0.2130255, 0.8332487" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : "positive_unate";
        timing_type : "clear";
        cell_fall ("del_5x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00935083, 0.040438, 0.174876" \
          );
          values ( \
            "0.1976649, 0.2159081, 0.2668807, 0.3963173, 0.8836369", \
            "0.2069789, 0.2253619, 0.2765074, 0.4063192, 0.8936228", \
            "0.2427474, 0.2615189, 0.3129992, 0.4437642, 0.931045", \
            "0.3975015, 0.416178, 0.4675597, 0.5984182, 1.085823", \
            "0.8254876, 0.8535443, 0.9239706, 1.063443, 1.550717" \
          );
        }
        fall_transition ("del_5x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00935083, 0.040438, 0.174876" \
          );
          values ( \
            "0.03680492, 0.04820288, 0.0860356, 0.2077689, 0.8306636", \
            "0.03696879, 0.04844417, 0.0864098, 0.207995, 0.8306643", \
            "0.03781998, 0.04934345, 0.08736247, 0.2086126, 0.830666", \
            "0.03826366, 0.04975038, 0.08764444, 0.2085954, 0.8306652", \
            "0.0659383, 0.07968576, 0.1166426, 0.2140622, 0.8310051" \
          );
        }
      }
    }
  }
}
