/* written by lutrim char --kit sky130 --corner fit at commit 38ba0f4814a6 */
library ("sky130_fd_sc_hd__mux2_1__fit") {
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
      "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
    );
  }
  lu_table_template ("del_6x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.122474, 0.428616, 0.801825, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
    );
  }
  cell ("sky130_fd_sc_hd__mux2_1") {
    area : 11.2608;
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
    pin ("A0") {
      direction : "input";
      capacitance : 0.001779399583;
      rise_capacitance : 0.001778825833;
      fall_capacitance : 0.001779973333;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("A1") {
      direction : "input";
      capacitance : 0.002167047917;
      rise_capacitance : 0.002166751944;
      fall_capacitance : 0.002167343889;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("S") {
      direction : "input";
      capacitance : 0.003703314722;
      rise_capacitance : 0.003707870278;
      fall_capacitance : 0.003698759167;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("X") {
      direction : "output";
      function : "(A0&!S)|(A1&S)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "A0";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.1070596, 0.127346, 0.1999653, 0.4926801, 1.746383", \
            "0.1157678, 0.1360487, 0.2086363, 0.501402, 1.755106", \
            "0.146139, 0.16628, 0.2385497, 0.5315093, 1.785548", \
            "0.2148339, 0.2364633, 0.3102682, 0.6037743, 1.858366", \
            "0.25404, 0.2780907, 0.3538116, 0.6479593, 1.902816", \
            "0.2798846, 0.309065, 0.3903082, 0.6838365, 1.93981" \
          );
        }
        rise_transition ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.03622133, 0.05676316, 0.1471687, 0.5553244, 2.325894", \
            "0.0362368, 0.05677463, 0.1471731, 0.5553244, 2.325894", \
            "0.03640775, 0.05696512, 0.1472559, 0.5553265, 2.325894", \
            "0.04297899, 0.06226227, 0.1502369, 0.5556353, 2.325896", \
            "0.05182344, 0.06958559, 0.1529727, 0.5571464, 2.325896", \
            "0.06649917, 0.08408112, 0.160254, 0.5578569, 2.326958" \
          );
        }
        cell_fall ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.3167045, 0.3395822, 0.3990912, 0.5494736, 1.04525", \
            "0.32275, 0.3456189, 0.4051358, 0.5555468, 1.051328", \
            "0.3552266, 0.3780559, 0.4375009, 0.5878892, 1.083672", \
            "0.4943035, 0.517096, 0.5764568, 0.7268335, 1.222721", \
            "0.6681262, 0.6914547, 0.751267, 0.9019686, 1.398018", \
            "0.9427789, 0.971534, 1.041503, 1.201002, 1.699614" \
          );
        }
        fall_transition ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.05440927, 0.06654695, 0.1044562, 0.2384236, 0.8350937", \
            "0.05440948, 0.06654134, 0.1044518, 0.2384195, 0.8350929", \
            "0.05444498, 0.06658044, 0.1044795, 0.2384399, 0.8350925", \
            "0.05447427, 0.0666494, 0.1046645, 0.2385093, 0.8350963", \
            "0.05775108, 0.06917001, 0.1058978, 0.2389356, 0.8351354", \
            "0.07563472, 0.08839262, 0.123685, 0.249308, 0.8365728" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.1099385, 0.130233, 0.2028721, 0.4956072, 1.74929", \
            "0.1184517, 0.1387422, 0.2113531, 0.5041492, 1.757828", \
            "0.1485145, 0.1686737, 0.2409602, 0.5339473, 1.78797", \
            "0.2172967, 0.2389726, 0.3129597, 0.6066225, 1.861219", \
            "0.2566274, 0.2807079, 0.3565295, 0.6510812, 1.905989", \
            "0.2829162, 0.3119499, 0.3932209, 0.6870012, 1.9434" \
          );
        }
        rise_transition ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.03627448, 0.05679178, 0.1471646, 0.5553232, 2.325894", \
            "0.03629083, 0.05680274, 0.1471686, 0.5553233, 2.325894", \
            "0.03650898, 0.05696842, 0.1472535, 0.5553242, 2.325894", \
            "0.04310488, 0.06232883, 0.1505007, 0.5556699, 2.325895", \
            "0.05175704, 0.06953458, 0.1531341, 0.5575188, 2.325896", \
            "0.05807562, 0.0840852, 0.160319, 0.5582688, 2.3272" \
          );
        }
        cell_fall ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.3286782, 0.3516059, 0.4111985, 0.5616296, 1.057397", \
            "0.3333869, 0.356298, 0.4158917, 0.5663447, 1.062125", \
            "0.3639553, 0.3868132, 0.4463192, 0.5967419, 1.092523", \
            "0.5017203, 0.5245812, 0.5839728, 0.7343847, 1.230269", \
            "0.6754483, 0.698738, 0.7585653, 0.9092802, 1.405327", \
            "0.9502871, 0.9790529, 1.049038, 1.20878, 1.707586" \
          );
        }
        fall_transition ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.05450395, 0.0666429, 0.1045294, 0.2384281, 0.8351162", \
            "0.05450766, 0.06664259, 0.1045288, 0.238424, 0.8351151", \
            "0.05453364, 0.06667773, 0.104558, 0.2384481, 0.8351149", \
            "0.05461893, 0.06676087, 0.1046912, 0.2385346, 0.835121", \
            "0.05772021, 0.06909276, 0.1058689, 0.2389158, 0.8351534", \
            "0.07566204, 0.08839543, 0.1237501, 0.2496379, 0.8366609" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.1153288, 0.1345477, 0.2059559, 0.4988692, 1.75284", \
            "0.1233561, 0.142573, 0.2139764, 0.5069339, 1.760893", \
            "0.1487991, 0.1679435, 0.239129, 0.5321836, 1.786351", \
            "0.2119041, 0.2321667, 0.3044913, 0.5980961, 1.8528", \
            "0.2529144, 0.2746554, 0.348137, 0.6423366, 1.897418", \
            "0.2856778, 0.3107333, 0.3873595, 0.6809923, 1.937236" \
          );
        }
        rise_transition ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.03385389, 0.05454699, 0.1462988, 0.5556175, 2.326168", \
            "0.03385935, 0.05455417, 0.1462997, 0.5556178, 2.326168", \
            "0.03399553, 0.0546411, 0.1463215, 0.5556193, 2.32617", \
            "0.03809841, 0.05822063, 0.1485321, 0.5559231, 2.32618", \
            "0.0433812, 0.06260278, 0.1500991, 0.5572174, 2.326212", \
            "0.0537468, 0.07194067, 0.1542821, 0.5577947, 2.327175" \
          );
        }
        cell_fall ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.3460947, 0.3690282, 0.4287593, 0.5796429, 1.076041", \
            "0.3525384, 0.3754801, 0.4352403, 0.586157, 1.082564", \
            "0.384439, 0.4073492, 0.4670674, 0.6180761, 1.114673", \
            "0.5093203, 0.5321834, 0.5918135, 0.7428093, 1.239564", \
            "0.6606861, 0.6844248, 0.7448635, 0.8963028, 1.393219", \
            "0.9066308, 0.933191, 0.9997222, 1.159043, 1.659593" \
          );
        }
        fall_transition ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.05440814, 0.06654595, 0.1044444, 0.2384166, 0.8350941", \
            "0.05440856, 0.0665405, 0.1044433, 0.2384146, 0.8350934", \
            "0.05443054, 0.06656538, 0.1044794, 0.2384368, 0.8350933", \
            "0.0544725, 0.06664634, 0.1046333, 0.23849, 0.8350987", \
            "0.05810065, 0.06969864, 0.106288, 0.2390627, 0.8351537", \
            "0.06764647, 0.08021014, 0.1176769, 0.2486288, 0.8371588" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_5x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.2027098, 0.2220515, 0.293457, 0.5864767, 1.841034", \
            "0.2119767, 0.2313013, 0.3026979, 0.5957157, 1.850269", \
            "0.2551586, 0.2744497, 0.345812, 0.6388373, 1.89333", \
            "0.3999338, 0.4192229, 0.4905396, 0.7836237, 2.038118", \
            "0.7487897, 0.7683014, 0.839617, 1.13233, 2.386909" \
          );
        }
        rise_transition ("del_5x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.03416631, 0.05481269, 0.1463867, 0.5555832, 2.326119", \
            "0.03416975, 0.0548143, 0.1463875, 0.5555873, 2.326133", \
            "0.03424813, 0.05486357, 0.1463953, 0.5555881, 2.326134", \
            "0.03457645, 0.05504428, 0.1464302, 0.5555907, 2.326135", \
            "0.03552441, 0.05591932, 0.1466411, 0.5550456, 2.326133" \
          );
        }
        cell_fall ("del_5x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.3378193, 0.3606506, 0.4200342, 0.5703377, 1.066173", \
            "0.3479356, 0.3708192, 0.4302878, 0.5806287, 1.076488", \
            "0.3709717, 0.3938465, 0.4533562, 0.6037563, 1.099618", \
            "0.401658, 0.4244961, 0.4839393, 0.6342905, 1.13014", \
            "0.4068813, 0.4295616, 0.4886731, 0.6382079, 1.131277" \
          );
        }
        fall_transition ("del_5x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.0544991, 0.06663774, 0.1045445, 0.2384281, 0.835081", \
            "0.05450845, 0.0666431, 0.104549, 0.2384359, 0.8351094", \
            "0.05454615, 0.06667815, 0.1045767, 0.2384598, 0.8351098", \
            "0.05417783, 0.06641709, 0.1044625, 0.2384237, 0.8351114", \
            "0.05405473, 0.06615817, 0.1038598, 0.2370624, 0.8315283" \
          );
        }
      }
    }
  }
}
