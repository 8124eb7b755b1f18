/* written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner fit at commit a2890a22a9b4 */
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
  lu_table_template ("del_6x8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00216227, 0.00575655, 0.00935083, 0.0248944, 0.0326662, 0.040438, 0.174876" \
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
        cell_fall ("del_6x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00575655, 0.00935083, 0.0248944, 0.0326662, 0.040438, 0.174876" \
          );
          values ( \
            "0.1976649, 0.2159081, 0.2441273, 0.2668807, 0.3382357, 0.3677043, 0.3963173, 0.8878882", \
            "0.2069789, 0.2253619, 0.253699, 0.2765074, 0.3482016, 0.3776984, 0.4063192, 0.897739", \
            "0.2442379, 0.2625635, 0.2907019, 0.3135852, 0.3862071, 0.415802, 0.4444537, 0.9384397", \
            "0.3982928, 0.4165119, 0.4447169, 0.4675914, 0.5401768, 0.5697842, 0.5984532, 1.092366", \
            "0.6340671, 0.6569978, 0.6909941, 0.717116, 0.792855, 0.8225733, 0.8519217, 1.346084", \
            "0.8261603, 0.8535443, 0.8936263, 0.9239706, 1.0047, 1.034778, 1.067561, 1.561993" \
          );
        }
        fall_transition ("del_6x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00575655, 0.00935083, 0.0248944, 0.0326662, 0.040438, 0.174876" \
          );
          values ( \
            "0.03680492, 0.04820288, 0.06908505, 0.0860356, 0.1450463, 0.1755371, 0.2077689, 0.8347155", \
            "0.03696879, 0.04844417, 0.06932777, 0.0864098, 0.1454546, 0.1758568, 0.207995, 0.834602", \
            "0.03757853, 0.04783141, 0.07008708, 0.08747337, 0.1466043, 0.1768298, 0.2086884, 0.8342966", \
            "0.03792813, 0.0481743, 0.07038544, 0.08764571, 0.1465349, 0.1767232, 0.2085977, 0.8326103", \
            "0.05225706, 0.06267564, 0.08527836, 0.100562, 0.1517971, 0.1798285, 0.2254066, 0.8314536", \
            "0.0646559, 0.07968576, 0.102097, 0.1166426, 0.1599389, 0.2039223, 0.2348816, 0.8316501" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : "positive_unate";
        timing_type : "clear";
        when : "!CLK&!D";
        sdf_cond : "CLK == 1'b0 && D == 1'b0";
        cell_fall ("del_6x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00575655, 0.00935083, 0.0248944, 0.0326662, 0.040438, 0.174876" \
          );
          values ( \
            "0.1928806, 0.2116946, 0.2403379, 0.2632242, 0.3357397, 0.365319, 0.3939638, 0.8812347", \
            "0.2026265, 0.221454, 0.2501205, 0.2730141, 0.3455747, 0.3751594, 0.4038061, 0.8910764", \
            "0.2432525, 0.2620677, 0.2907019, 0.3135852, 0.3862071, 0.415802, 0.4444537, 0.9317353", \
            "0.3975332, 0.4162095, 0.4447169, 0.4675914, 0.5401768, 0.5697842, 0.5984532, 1.085858", \
            "0.6332861, 0.6568757, 0.6909931, 0.717115, 0.792855, 0.8225733, 0.8512351, 1.338387", \
            "0.8254862, 0.8535428, 0.8936246, 0.9239687, 1.0047, 1.034666, 1.063444, 1.550718" \
          );
        }
        fall_transition ("del_6x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00575655, 0.00935083, 0.0248944, 0.0326662, 0.040438, 0.174876" \
          );
          values ( \
            "0.03784472, 0.0493584, 0.07000335, 0.0873593, 0.1465029, 0.176739, 0.2086238, 0.8306658", \
            "0.03786323, 0.04938499, 0.07002704, 0.0873871, 0.1465356, 0.1767721, 0.20865, 0.8306663", \
            "0.03791006, 0.04944385, 0.07008708, 0.08747337, 0.1466043, 0.1768298, 0.2086884, 0.8306663", \
            "0.0382636, 0.04975026, 0.07038544, 0.08764571, 0.1465349, 0.1767232, 0.2085977, 0.8306651", \
            "0.05303548, 0.06504978, 0.08527829, 0.1005635, 0.1517971, 0.1798285, 0.210462, 0.8306686", \
            "0.06593757, 0.07968526, 0.1020972, 0.1166446, 0.1599389, 0.1851492, 0.2140636, 0.831005" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : "positive_unate";
        timing_type : "clear";
        when : "!CLK&D";
        sdf_cond : "CLK == 1'b0 && D == 1'b1";
        cell_fall ("del_6x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00575655, 0.00935083, 0.0248944, 0.0326662, 0.040438, 0.174876" \
          );
          values ( \
            "0.1976649, 0.2159081, 0.2441273, 0.2668807, 0.3382357, 0.3677043, 0.3963173, 0.8836369", \
            "0.2069789, 0.2253619, 0.253699, 0.2765074, 0.3482016, 0.3776984, 0.4063192, 0.8936228", \
            "0.2427474, 0.2615189, 0.2901184, 0.3129992, 0.3855312, 0.4151158, 0.4437642, 0.931045", \
            "0.3975015, 0.416178, 0.4446852, 0.4675597, 0.5401423, 0.5697493, 0.5984182, 1.085823", \
            "0.6332869, 0.6568766, 0.6909941, 0.717116, 0.7928541, 0.8225716, 0.8512333, 1.338385", \
            "0.8254876, 0.8535443, 0.8936263, 0.9239706, 1.004699, 1.034666, 1.063443, 1.550717" \
          );
        }
        fall_transition ("del_6x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00575655, 0.00935083, 0.0248944, 0.0326662, 0.040438, 0.174876" \
          );
          values ( \
            "0.03680492, 0.04820288, 0.06908505, 0.0860356, 0.1450463, 0.1755371, 0.2077689, 0.8306636", \
            "0.03696879, 0.04844417, 0.06932777, 0.0864098, 0.1454546, 0.1758568, 0.207995, 0.8306643", \
            "0.03781998, 0.04934345, 0.07000967, 0.08736247, 0.1464872, 0.1767236, 0.2086126, 0.830666", \
            "0.03826366, 0.04975038, 0.07038594, 0.08764444, 0.1465317, 0.1767199, 0.2085954, 0.8306652", \
            "0.05303575, 0.06505008, 0.08527836, 0.100562, 0.1517952, 0.1798259, 0.2104601, 0.8306686", \
            "0.0659383, 0.07968576, 0.102097, 0.1166426, 0.1599365, 0.1851475, 0.2140622, 0.8310051" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : "positive_unate";
        timing_type : "clear";
        when : "CLK&!D";
        sdf_cond : "CLK == 1'b1 && D == 1'b0";
        cell_fall ("del_6x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00575655, 0.00935083, 0.0248944, 0.0326662, 0.040438, 0.174876" \
          );
          values ( \
            "0.1936833, 0.2120199, 0.2390996, 0.2600161, 0.3304963, 0.3615306, 0.3916598, 0.8878882", \
            "0.2034907, 0.2218358, 0.2489261, 0.2698556, 0.3403567, 0.3714009, 0.4015413, 0.897739", \
            "0.2442379, 0.2625635, 0.2896198, 0.3105399, 0.3810739, 0.4121466, 0.4423186, 0.9384397", \
            "0.3982928, 0.4165119, 0.443478, 0.4643971, 0.5351858, 0.5664668, 0.5968169, 1.092366", \
            "0.6340671, 0.6569978, 0.689047, 0.7126779, 0.788377, 0.8207141, 0.8518645, 1.346084", \
            "0.8261603, 0.8533217, 0.8907559, 0.9178132, 1.000698, 1.034736, 1.067482, 1.561993" \
          );
        }
        fall_transition ("del_6x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00575655, 0.00935083, 0.0248944, 0.0326662, 0.040438, 0.174876" \
          );
          values ( \
            "0.03754143, 0.04776147, 0.06518641, 0.08110754, 0.1476618, 0.1820239, 0.2188361, 0.8347155", \
            "0.03755852, 0.04779398, 0.06520352, 0.08111608, 0.1476964, 0.1820853, 0.2189327, 0.834602", \
            "0.03757853, 0.04783141, 0.06525542, 0.08117009, 0.1477904, 0.1822627, 0.2191879, 0.8342966", \
            "0.03792813, 0.0481743, 0.06559548, 0.08148995, 0.1484308, 0.1839012, 0.220347, 0.8326103", \
            "0.05225706, 0.06267564, 0.07899137, 0.09374193, 0.1575091, 0.1921875, 0.225421, 0.8314536", \
            "0.0646559, 0.07642109, 0.09379836, 0.1087603, 0.1713226, 0.2039108, 0.2349141, 0.8316501" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : "positive_unate";
        timing_type : "clear";
        when : "CLK&D";
        sdf_cond : "CLK == 1'b1 && D == 1'b1";
        cell_fall ("del_6x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00575655, 0.00935083, 0.0248944, 0.0326662, 0.040438, 0.174876" \
          );
          values ( \
            "0.193679, 0.2120164, 0.2390964, 0.260013, 0.3304992, 0.3615416, 0.3916812, 0.8878762", \
            "0.2034872, 0.2218327, 0.2489233, 0.269853, 0.3403601, 0.3714124, 0.401563, 0.8977278", \
            "0.2442339, 0.2625602, 0.2896168, 0.3105372, 0.381079, 0.4121613, 0.4423445, 0.9384273", \
            "0.3982888, 0.4165086, 0.4434754, 0.4643957, 0.5351986, 0.5664911, 0.5968487, 1.092351", \
            "0.6340609, 0.6569933, 0.6890462, 0.7126811, 0.7884001, 0.8207432, 0.8519217, 1.346066", \
            "0.8261543, 0.8533182, 0.8907581, 0.9178211, 1.000727, 1.034778, 1.067561, 1.561971" \
          );
        }
        fall_transition ("del_6x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00575655, 0.00935083, 0.0248944, 0.0326662, 0.040438, 0.174876" \
          );
          values ( \
            "0.03754193, 0.04776195, 0.06518688, 0.08110919, 0.1476901, 0.1820828, 0.218935, 0.8345967", \
            "0.03755872, 0.04779455, 0.06520409, 0.08111786, 0.1477242, 0.1821447, 0.219026, 0.8344878", \
            "0.0375789, 0.04783237, 0.06525635, 0.08117275, 0.147823, 0.1823364, 0.2192849, 0.8341727", \
            "0.03792885, 0.04817563, 0.06559841, 0.08149688, 0.1484712, 0.184018, 0.2203883, 0.8325322", \
            "0.05225892, 0.06268073, 0.07900259, 0.09375996, 0.1575833, 0.1922323, 0.2254066, 0.8314279", \
            "0.06465935, 0.07642936, 0.09381567, 0.1087864, 0.1714068, 0.2039223, 0.2348816, 0.8316327" \
          );
        }
      }
    }
  }
}
