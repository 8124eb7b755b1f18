/* written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner ref at commit a2890a22a9b4 */
library ("sky130_fd_sc_hd__buf_1__ref") {
  comment : "card bf3162eee7d877ab";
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
  default_operating_conditions : "ref";
  operating_conditions ("ref") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  lu_table_template ("del_7x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00200783, 0.00806272, 0.0323771, 0.130015" \
    );
  }
  cell ("sky130_fd_sc_hd__buf_1") {
    area : 3.7536;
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
    pin ("A") {
      direction : "input";
      capacitance : 0.002194277222;
      rise_capacitance : 0.002194007778;
      fall_capacitance : 0.002194546667;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("X") {
      direction : "output";
      function : "A";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00200783, 0.00806272, 0.0323771, 0.130015" \
          );
          values ( \
            "0.06254916, 0.08213417, 0.1557547, 0.4434367, 1.595322", \
            "0.07116142, 0.0905335, 0.1641805, 0.4521608, 1.604101", \
            "0.09637865, 0.1156483, 0.1891345, 0.4778314, 1.630214", \
            "0.1192496, 0.1384903, 0.212182, 0.5011661, 1.653946", \
            "0.1318665, 0.1513753, 0.2247376, 0.5141099, 1.667066", \
            "0.1438671, 0.1654622, 0.2387036, 0.5277095, 1.681352", \
            "0.1321675, 0.1567697, 0.2311217, 0.5194115, 1.673427" \
          );
        }
        rise_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00200783, 0.00806272, 0.0323771, 0.130015" \
          );
          values ( \
            "0.02922207, 0.05401625, 0.1546299, 0.5590279, 2.182932", \
            "0.02923621, 0.0540242, 0.154631, 0.559028, 2.182932", \
            "0.03028504, 0.05455192, 0.1546469, 0.5590292, 2.182932", \
            "0.03233818, 0.05575891, 0.1555287, 0.5590355, 2.182932", \
            "0.03454871, 0.05698574, 0.1558604, 0.5595284, 2.182933", \
            "0.04400999, 0.06319812, 0.1569441, 0.5605366, 2.183127", \
            "0.05302294, 0.07102769, 0.1590363, 0.5606968, 2.183751" \
          );
        }
        cell_fall ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00200783, 0.00806272, 0.0323771, 0.130015" \
          );
          values ( \
            "0.08141681, 0.09260512, 0.1258514, 0.2406205, 0.6955647", \
            "0.09168318, 0.102831, 0.1360791, 0.2508627, 0.7058073", \
            "0.1340205, 0.1451118, 0.1784696, 0.2933874, 0.7483895", \
            "0.2027394, 0.2149495, 0.2497888, 0.3650506, 0.820076", \
            "0.2588406, 0.2725929, 0.3095224, 0.4262044, 0.8811007", \
            "0.4146676, 0.4327093, 0.4771862, 0.5975842, 1.053354", \
            "0.5424946, 0.5636716, 0.6149056, 0.7400235, 1.196086" \
          );
        }
        fall_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00200783, 0.00806272, 0.0323771, 0.130015" \
          );
          values ( \
            "0.01899706, 0.02809251, 0.06246253, 0.206083, 0.7974477", \
            "0.01902289, 0.0281172, 0.06247004, 0.2060837, 0.7974479", \
            "0.01930392, 0.02836372, 0.06257193, 0.2060957, 0.7974506", \
            "0.02358714, 0.03191429, 0.06453124, 0.2062755, 0.797451", \
            "0.02807052, 0.03651821, 0.06808721, 0.2073901, 0.7974554", \
            "0.04052929, 0.05026581, 0.07994548, 0.2117489, 0.7984733", \
            "0.05029255, 0.06121129, 0.09186205, 0.2161278, 0.7998404" \
          );
        }
      }
    }
  }
}
