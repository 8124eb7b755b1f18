/* written by LUTRIM_JOBS=5 lutrim char --kit sky130 --corner ref at commit f80c2d34710c */
library ("sky130_fd_sc_hd__dfrtp_1__ref") {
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
      capacitance : 0.002039988056;
      rise_capacitance : 0.002039962778;
      fall_capacitance : 0.002040013333;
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
      capacitance : 0.002131455;
      rise_capacitance : 0.002132197222;
      fall_capacitance : 0.002130712778;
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
            "0.086, 0.201, 0.275", \
            "0.008, 0.114, 0.174", \
            "0.015, 0.114, 0.169" \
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
            "0.14, 0.382, 0.798", \
            "0.042, 0.279, 0.686", \
            "-0.018, 0.219, 0.619" \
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
            "0.018, -0.077, -0.118", \
            "0.01, -0.082, -0.123" \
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
            "0.067, -0.162, -0.512", \
            "0.125, -0.104, -0.458" \
          );
        }
      }
    }
    pin ("RESET_B") {
      direction : "input";
      capacitance : 0.003725846111;
      rise_capacitance : 0.003725843889;
      fall_capacitance : 0.003725848333;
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
            "-0.244, -0.116, 0.192", \
            "-0.387, -0.269, -0.001", \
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
            "0.351, 0.502, 0.854", \
            "0.476, 0.627, 0.973", \
            "0.566, 0.714, 1.053" \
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
            "0.350243, 0.3709758, 0.4443274, 0.740718, 2.011367", \
            "0.3591675, 0.379901, 0.4532524, 0.7496471, 2.020296", \
            "0.3905175, 0.4112533, 0.4846059, 0.7810036, 2.051655", \
            "0.4679762, 0.488717, 0.5620716, 0.8584696, 2.129127", \
            "0.5698247, 0.5905805, 0.6639444, 0.9603299, 2.23101" \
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
            "0.03709526, 0.05770273, 0.148199, 0.5593953, 2.351072", \
            "0.03709294, 0.05770091, 0.1482001, 0.5593951, 2.351072", \
            "0.03709805, 0.05770991, 0.1482048, 0.559395, 2.351071", \
            "0.03712505, 0.05773478, 0.1482119, 0.559398, 2.351073", \
            "0.03716325, 0.05777178, 0.1482363, 0.5594016, 2.351073" \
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
            "0.4091123, 0.4267735, 0.4739299, 0.6042696, 1.094623", \
            "0.4179334, 0.4355947, 0.4827512, 0.6130932, 1.103446", \
            "0.4485443, 0.4662069, 0.5133645, 0.6437055, 1.134059", \
            "0.5228229, 0.5404876, 0.5876431, 0.7179862, 1.208341", \
            "0.6181894, 0.6358515, 0.6830104, 0.8133543, 1.303709" \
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
            "0.03546919, 0.04592417, 0.07988943, 0.2130832, 0.8339916", \
            "0.03546913, 0.0459238, 0.07988971, 0.2130862, 0.8339917", \
            "0.03546674, 0.04592597, 0.07989435, 0.2130855, 0.8339915", \
            "0.03547927, 0.04593787, 0.0798962, 0.2130875, 0.8339912", \
            "0.03546687, 0.04592837, 0.0798951, 0.2130889, 0.8339921" \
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
            "0.1979592, 0.2162157, 0.2671968, 0.3966853, 0.8845736", \
            "0.2072661, 0.2256644, 0.2768165, 0.4066822, 0.8945543", \
            "0.2429922, 0.2617817, 0.3132722, 0.4440938, 0.9319426", \
            "0.3976337, 0.4163287, 0.4677203, 0.5986329, 1.086606", \
            "0.8251558, 0.8532708, 0.9237539, 1.06331, 1.551146" \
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
            "0.03684201, 0.04822641, 0.08602284, 0.2078739, 0.8314314", \
            "0.03700383, 0.04846491, 0.0864005, 0.2080954, 0.8314334", \
            "0.03786319, 0.04937303, 0.08735738, 0.2087183, 0.8314345", \
            "0.03830757, 0.04978101, 0.08763662, 0.2086983, 0.8314341", \
            "0.06603696, 0.07978496, 0.1166972, 0.2141737, 0.8317712" \
          );
        }
      }
    }
  }
}
