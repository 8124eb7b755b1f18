/* written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner ref at commit a2890a22a9b4 */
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
        cell_fall ("del_6x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00575655, 0.00935083, 0.0248944, 0.0326662, 0.040438, 0.174876" \
          );
          values ( \
            "0.1979592, 0.2162157, 0.2444409, 0.2671968, 0.3385636, 0.3680486, 0.3966853, 0.8887417", \
            "0.2072661, 0.2256644, 0.2540075, 0.2768165, 0.3485239, 0.3780378, 0.4066822, 0.8985821", \
            "0.24448, 0.2628234, 0.2909692, 0.3138527, 0.3864906, 0.416102, 0.4447769, 0.939251", \
            "0.3984239, 0.4166605, 0.4448759, 0.4677514, 0.5403506, 0.5699749, 0.5986674, 1.09307", \
            "0.6339941, 0.6569611, 0.6909875, 0.7171188, 0.7928838, 0.822618, 0.8519935, 1.346642", \
            "0.8258265, 0.8532708, 0.8933929, 0.9237539, 1.004526, 1.03464, 1.067454, 1.562362" \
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
            "0.03684201, 0.04822641, 0.06908488, 0.08602284, 0.1450636, 0.1755944, 0.2078739, 0.8353744", \
            "0.03700383, 0.04846491, 0.06932903, 0.0864005, 0.1454751, 0.1759198, 0.2080954, 0.8352634", \
            "0.03762111, 0.04785955, 0.07009536, 0.08746455, 0.14663, 0.1768903, 0.2087943, 0.8349617", \
            "0.03796208, 0.04819787, 0.07038705, 0.08763813, 0.146559, 0.1767849, 0.2087005, 0.8333142", \
            "0.05232402, 0.06273932, 0.08531368, 0.1005854, 0.1518334, 0.179896, 0.225443, 0.8321955", \
            "0.0647355, 0.07978496, 0.1021642, 0.1166972, 0.1599924, 0.2039785, 0.2349382, 0.8323955" \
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
            "0.1931611, 0.2119929, 0.2406465, 0.2635337, 0.3360659, 0.3656622, 0.3943303, 0.8821691", \
            "0.2028942, 0.221744, 0.2504176, 0.2733136, 0.3458908, 0.3754919, 0.4041618, 0.8919997", \
            "0.2434873, 0.2623254, 0.2909692, 0.3138527, 0.3864906, 0.416102, 0.4447769, 0.9326263", \
            "0.397665, 0.4163598, 0.4448759, 0.4677514, 0.5403506, 0.5699749, 0.5986674, 1.08664", \
            "0.6332134, 0.6568443, 0.6909867, 0.7171178, 0.7928838, 0.822618, 0.8513024, 1.339022", \
            "0.8251543, 0.8532692, 0.8933912, 0.9237522, 1.004526, 1.034511, 1.063311, 1.551147" \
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
            "0.03788922, 0.04938886, 0.07000226, 0.08735475, 0.1465262, 0.1768024, 0.2087297, 0.8314349", \
            "0.03790267, 0.04941765, 0.07003353, 0.08738071, 0.1465608, 0.1768325, 0.2087553, 0.8314346", \
            "0.03794984, 0.04947475, 0.07009536, 0.08746455, 0.14663, 0.1768903, 0.2087943, 0.8314343", \
            "0.03830745, 0.04978077, 0.07038705, 0.08763813, 0.146559, 0.1767849, 0.2087005, 0.831434", \
            "0.05311231, 0.06511879, 0.08531367, 0.1005869, 0.1518334, 0.179896, 0.2105689, 0.8314376", \
            "0.06603623, 0.07978445, 0.1021645, 0.1166991, 0.1599924, 0.1852277, 0.2141754, 0.8317712" \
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
            "0.1979592, 0.2162157, 0.2444409, 0.2671968, 0.3385636, 0.3680486, 0.3966853, 0.8845736", \
            "0.2072661, 0.2256644, 0.2540075, 0.2768165, 0.3485239, 0.3780378, 0.4066822, 0.8945543", \
            "0.2429922, 0.2617817, 0.2903908, 0.3132722, 0.3858206, 0.4154222, 0.4440938, 0.9319426", \
            "0.3976337, 0.4163287, 0.4448447, 0.4677203, 0.5403168, 0.5699407, 0.5986329, 1.086606", \
            "0.6332142, 0.6568451, 0.6909875, 0.7171188, 0.7928827, 0.8226165, 0.8513007, 1.339021", \
            "0.8251558, 0.8532708, 0.8933929, 0.9237539, 1.004525, 1.03451, 1.06331, 1.551146" \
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
            "0.03684201, 0.04822641, 0.06908488, 0.08602284, 0.1450636, 0.1755944, 0.2078739, 0.8314314", \
            "0.03700383, 0.04846491, 0.06932903, 0.0864005, 0.1454751, 0.1759198, 0.2080954, 0.8314334", \
            "0.03786319, 0.04937303, 0.07000876, 0.08735738, 0.1465102, 0.1767871, 0.2087183, 0.8314345", \
            "0.03830757, 0.04978101, 0.0703876, 0.08763662, 0.1465558, 0.1767819, 0.2086983, 0.8314341", \
            "0.05311256, 0.06511905, 0.08531368, 0.1005854, 0.1518305, 0.1798937, 0.2105671, 0.8314376", \
            "0.06603696, 0.07978496, 0.1021642, 0.1166972, 0.1599906, 0.1852257, 0.2141737, 0.8317712" \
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
            "0.1939667, 0.2123195, 0.2394129, 0.260334, 0.3308287, 0.3618776, 0.3920273, 0.8887417", \
            "0.2037655, 0.2221283, 0.2492285, 0.2701641, 0.3406785, 0.3717374, 0.401898, 0.8985821", \
            "0.24448, 0.2628234, 0.2898899, 0.310816, 0.3813638, 0.4124514, 0.4426434, 0.939251", \
            "0.3984239, 0.4166605, 0.4436398, 0.4645629, 0.535368, 0.5666638, 0.5970307, 1.09307", \
            "0.6339941, 0.6569611, 0.6890403, 0.7126856, 0.7884152, 0.8207631, 0.8519366, 1.346642", \
            "0.8258265, 0.8530426, 0.8905208, 0.917602, 1.000541, 1.034599, 1.067375, 1.562362" \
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
            "0.03757165, 0.04779509, 0.06519843, 0.08110946, 0.1476777, 0.1820737, 0.2189438, 0.8353744", \
            "0.03760016, 0.04782074, 0.0652156, 0.0811173, 0.1477106, 0.1821385, 0.2190384, 0.8352634", \
            "0.03762111, 0.04785955, 0.06526898, 0.08116868, 0.1478054, 0.1823187, 0.2192886, 0.8349617", \
            "0.03796208, 0.04819787, 0.06560464, 0.08149058, 0.1484461, 0.1839708, 0.2204109, 0.8333142", \
            "0.05232402, 0.06273932, 0.0790372, 0.09377745, 0.1575469, 0.1922276, 0.2254577, 0.8321955", \
            "0.0647355, 0.07650817, 0.09387232, 0.1088296, 0.1714005, 0.2039679, 0.2349706, 0.8323955" \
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
            "0.1939628, 0.212316, 0.2394096, 0.260331, 0.3308316, 0.3618887, 0.3920486, 0.8887301", \
            "0.203762, 0.2221253, 0.2492256, 0.2701614, 0.340682, 0.3717491, 0.4019196, 0.8985713", \
            "0.2444761, 0.26282, 0.2898869, 0.3108133, 0.3813689, 0.4124661, 0.442669, 0.9392388", \
            "0.3984199, 0.4166572, 0.4436373, 0.4645615, 0.5353808, 0.5666878, 0.597062, 1.093056", \
            "0.633988, 0.6569567, 0.6890396, 0.7126889, 0.7884382, 0.820792, 0.8519935, 1.346624", \
            "0.8258206, 0.8530393, 0.8905231, 0.9176099, 1.000571, 1.03464, 1.067454, 1.562341" \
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
            "0.03757193, 0.04779553, 0.06519891, 0.08111119, 0.1477061, 0.1821333, 0.2190392, 0.8352582", \
            "0.03760042, 0.04782136, 0.06521615, 0.08111911, 0.147738, 0.1821978, 0.2191288, 0.8351522", \
            "0.03762153, 0.04786043, 0.06526997, 0.08117133, 0.1478374, 0.1823923, 0.2193818, 0.8348416", \
            "0.03796281, 0.04819922, 0.06560761, 0.08149756, 0.148486, 0.1840854, 0.2204498, 0.8332392", \
            "0.05232589, 0.06274441, 0.0790484, 0.09379537, 0.1576206, 0.1922705, 0.225443, 0.8321709", \
            "0.06473894, 0.07651643, 0.09388954, 0.1088555, 0.1714836, 0.2039785, 0.2349382, 0.8323788" \
          );
        }
      }
    }
  }
}
