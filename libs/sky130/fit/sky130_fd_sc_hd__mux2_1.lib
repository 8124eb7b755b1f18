/* written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner fit at commit a2890a22a9b4 */
library ("sky130_fd_sc_hd__mux2_1__fit") {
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
      "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
    );
  }
  lu_table_template ("del_6x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
    );
  }
  lu_table_template ("del_7x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.122474, 0.428616, 0.696462, 0.964308, 1.5" \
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
        cell_rise ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.1070596, 0.127346, 0.1999653, 0.4926801, 1.746383", \
            "0.1157678, 0.1360487, 0.2086363, 0.501402, 1.755106", \
            "0.146139, 0.16628, 0.2385497, 0.5315093, 1.785548", \
            "0.2148339, 0.2364633, 0.3102682, 0.6037743, 1.858366", \
            "0.2456307, 0.2689493, 0.3440452, 0.6382541, 1.892894", \
            "0.2640749, 0.2893333, 0.3661474, 0.6600196, 1.91531", \
            "0.2798846, 0.309065, 0.3903082, 0.6838365, 1.93981" \
          );
        }
        rise_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.03622133, 0.05676316, 0.1471687, 0.5553244, 2.325894", \
            "0.0362368, 0.05677463, 0.1471731, 0.5553244, 2.325894", \
            "0.03640775, 0.05696512, 0.1472559, 0.5553265, 2.325894", \
            "0.04297899, 0.06226227, 0.1502369, 0.5556353, 2.325896", \
            "0.04938545, 0.06737034, 0.1520925, 0.5568237, 2.325895", \
            "0.05545001, 0.0729254, 0.1544347, 0.5575544, 2.325901", \
            "0.06649917, 0.08408112, 0.160254, 0.5578569, 2.326958" \
          );
        }
        cell_fall ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.3167045, 0.3395822, 0.3990912, 0.5494736, 1.04525", \
            "0.32275, 0.3456189, 0.4051358, 0.5555468, 1.051328", \
            "0.3552266, 0.3780559, 0.4375009, 0.5878892, 1.083672", \
            "0.4943035, 0.517096, 0.5764568, 0.7268335, 1.222721", \
            "0.6199176, 0.6427925, 0.7021792, 0.8526677, 1.348659", \
            "0.7381251, 0.7628808, 0.8247972, 0.9765092, 1.472716", \
            "0.9427789, 0.971534, 1.041503, 1.201002, 1.699614" \
          );
        }
        fall_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.05440927, 0.06654695, 0.1044562, 0.2384236, 0.8350937", \
            "0.05440948, 0.06654134, 0.1044518, 0.2384195, 0.8350929", \
            "0.05444498, 0.06658044, 0.1044795, 0.2384399, 0.8350925", \
            "0.05447427, 0.0666494, 0.1046645, 0.2385093, 0.8350963", \
            "0.05534429, 0.06731469, 0.1050614, 0.2386666, 0.8351064", \
            "0.06234406, 0.07388541, 0.1092628, 0.2400312, 0.8352353", \
            "0.07563472, 0.08839262, 0.123685, 0.249308, 0.8365728" \
          );
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "!A1&!S";
        sdf_cond : "A1 == 1'b0 && S == 1'b0";
        cell_rise ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.1057498, 0.1249724, 0.1963684, 0.4892637, 1.743282", \
            "0.1144968, 0.1337168, 0.2050924, 0.4980216, 1.752042", \
            "0.1450669, 0.1641649, 0.2352267, 0.5282453, 1.782556", \
            "0.2139457, 0.2340997, 0.3061637, 0.5996193, 1.854436", \
            "0.2447315, 0.2660409, 0.3386977, 0.6327751, 1.88762", \
            "0.2632723, 0.2859882, 0.3595973, 0.6531925, 1.908705", \
            "0.2792979, 0.3052051, 0.3815505, 0.6744111, 1.930638" \
          );
        }
        rise_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.03383896, 0.0545397, 0.1462839, 0.5555825, 2.326133", \
            "0.0338417, 0.05454522, 0.1462859, 0.5555827, 2.326133", \
            "0.03394775, 0.05462073, 0.1463074, 0.5555791, 2.326133", \
            "0.03891103, 0.05849016, 0.1485975, 0.5558366, 2.326127", \
            "0.04371643, 0.06218988, 0.1496105, 0.556992, 2.326124", \
            "0.04882414, 0.0663616, 0.1510546, 0.5576787, 2.326124", \
            "0.05824373, 0.07537812, 0.1547987, 0.5578116, 2.327194" \
          );
        }
        cell_fall ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.2707649, 0.2929102, 0.3541481, 0.5147405, 1.018629", \
            "0.2758806, 0.297995, 0.3592401, 0.5198618, 1.023752", \
            "0.308603, 0.3306688, 0.391813, 0.5524209, 1.056296", \
            "0.4487758, 0.4707895, 0.5318125, 0.6924972, 1.196451", \
            "0.5722191, 0.5949462, 0.6565695, 0.817848, 1.321979", \
            "0.6821207, 0.7070842, 0.7727559, 0.9375232, 1.442398", \
            "0.8725557, 0.9012311, 0.9749475, 1.150901, 1.660562" \
          );
        }
        fall_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.05074925, 0.06403487, 0.1087406, 0.2497549, 0.8389717", \
            "0.05075476, 0.06403658, 0.1087527, 0.249755, 0.8389701", \
            "0.05078769, 0.064084, 0.1088293, 0.2498056, 0.838968", \
            "0.05094354, 0.06425693, 0.1091536, 0.2499732, 0.8389729", \
            "0.05482499, 0.06731842, 0.1107263, 0.2506676, 0.8390638", \
            "0.06249919, 0.07547783, 0.1180456, 0.2543131, 0.8395353", \
            "0.07563498, 0.08983607, 0.1339152, 0.2680321, 0.8424202" \
          );
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "A1&!S";
        sdf_cond : "A1 == 1'b1 && S == 1'b0";
        cell_rise ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.1070596, 0.127346, 0.1999653, 0.4926801, 1.746383", \
            "0.1157678, 0.1360487, 0.2086363, 0.501402, 1.755106", \
            "0.146139, 0.16628, 0.2385497, 0.5315093, 1.785548", \
            "0.2148339, 0.2364633, 0.3102682, 0.6037743, 1.858366", \
            "0.2456307, 0.2689493, 0.3440452, 0.6382541, 1.892894", \
            "0.2640749, 0.2893333, 0.3661474, 0.6600196, 1.91531", \
            "0.2798846, 0.309065, 0.3903082, 0.6838365, 1.93981" \
          );
        }
        rise_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.03622133, 0.05676316, 0.1471687, 0.5553244, 2.325894", \
            "0.0362368, 0.05677463, 0.1471731, 0.5553244, 2.325894", \
            "0.03640775, 0.05696512, 0.1472559, 0.5553265, 2.325894", \
            "0.04297899, 0.06226227, 0.1502369, 0.5556353, 2.325896", \
            "0.04938545, 0.06737034, 0.1520925, 0.5568237, 2.325895", \
            "0.05545001, 0.0729254, 0.1544347, 0.5575544, 2.325901", \
            "0.06649917, 0.08408112, 0.160254, 0.5578569, 2.326958" \
          );
        }
        cell_fall ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.3167045, 0.3395822, 0.3990912, 0.5494736, 1.04525", \
            "0.32275, 0.3456189, 0.4051358, 0.5555468, 1.051328", \
            "0.3552266, 0.3780559, 0.4375009, 0.5878892, 1.083672", \
            "0.4943035, 0.517096, 0.5764568, 0.7268335, 1.222721", \
            "0.6199176, 0.6427925, 0.7021792, 0.8526677, 1.348659", \
            "0.7381251, 0.7628808, 0.8247972, 0.9765092, 1.472716", \
            "0.9427789, 0.971534, 1.041503, 1.201002, 1.699614" \
          );
        }
        fall_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.05440927, 0.06654695, 0.1044562, 0.2384236, 0.8350937", \
            "0.05440948, 0.06654134, 0.1044518, 0.2384195, 0.8350929", \
            "0.05444498, 0.06658044, 0.1044795, 0.2384399, 0.8350925", \
            "0.05447427, 0.0666494, 0.1046645, 0.2385093, 0.8350963", \
            "0.05534429, 0.06731469, 0.1050614, 0.2386666, 0.8351064", \
            "0.06234406, 0.07388541, 0.1092628, 0.2400312, 0.8352353", \
            "0.07563472, 0.08839262, 0.123685, 0.249308, 0.8365728" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.1099385, 0.130233, 0.2028721, 0.4956072, 1.74929", \
            "0.1184517, 0.1387422, 0.2113531, 0.5041492, 1.757828", \
            "0.1485145, 0.1686737, 0.2409602, 0.5339473, 1.78797", \
            "0.2172967, 0.2389726, 0.3129597, 0.6066225, 1.861219", \
            "0.2481951, 0.2715269, 0.346729, 0.6413369, 1.895984", \
            "0.2667305, 0.2919998, 0.3688947, 0.6631218, 1.918589", \
            "0.2829162, 0.3119499, 0.3932209, 0.6870012, 1.9434" \
          );
        }
        rise_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.03627448, 0.05679178, 0.1471646, 0.5553232, 2.325894", \
            "0.03629083, 0.05680274, 0.1471686, 0.5553233, 2.325894", \
            "0.03650898, 0.05696842, 0.1472535, 0.5553242, 2.325894", \
            "0.04310488, 0.06232883, 0.1505007, 0.5556699, 2.325895", \
            "0.04931354, 0.06744188, 0.1523167, 0.5571328, 2.325895", \
            "0.05550281, 0.07295372, 0.1546222, 0.5580026, 2.3259", \
            "0.05807562, 0.0840852, 0.160319, 0.5582688, 2.3272" \
          );
        }
        cell_fall ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.3286782, 0.3516059, 0.4111985, 0.5616296, 1.057397", \
            "0.3333869, 0.356298, 0.4158917, 0.5663447, 1.062125", \
            "0.3639553, 0.3868132, 0.4463192, 0.5967419, 1.092523", \
            "0.5017203, 0.5245812, 0.5839728, 0.7343847, 1.230269", \
            "0.6271694, 0.6500312, 0.7094758, 0.859983, 1.355973", \
            "0.7454806, 0.7702339, 0.8322051, 0.9839068, 1.480115", \
            "0.9502871, 0.9790529, 1.049038, 1.20878, 1.707586" \
          );
        }
        fall_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.05450395, 0.0666429, 0.1045294, 0.2384281, 0.8351162", \
            "0.05450766, 0.06664259, 0.1045288, 0.238424, 0.8351151", \
            "0.05453364, 0.06667773, 0.104558, 0.2384481, 0.8351149", \
            "0.05461893, 0.06676087, 0.1046912, 0.2385346, 0.835121", \
            "0.05532515, 0.0673322, 0.1051014, 0.2386616, 0.8351312", \
            "0.06235701, 0.07387581, 0.1092277, 0.2399898, 0.8352606", \
            "0.07566204, 0.08839543, 0.1237501, 0.2496379, 0.8366609" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "!A0&S";
        sdf_cond : "A0 == 1'b0 && S == 1'b1";
        cell_rise ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.1086841, 0.1279029, 0.1993103, 0.4922589, 1.746304", \
            "0.1172542, 0.136471, 0.2078597, 0.5008495, 1.754892", \
            "0.147559, 0.166661, 0.2377348, 0.5308028, 1.785137", \
            "0.2167913, 0.2369647, 0.3091835, 0.6028087, 1.85766", \
            "0.2477871, 0.2690763, 0.3418141, 0.6362926, 1.891171", \
            "0.2664973, 0.2891977, 0.3628453, 0.6568007, 1.912507", \
            "0.2829162, 0.3087476, 0.3850724, 0.6781861, 1.93485" \
          );
        }
        rise_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.03385408, 0.05454719, 0.1462992, 0.5556179, 2.326169", \
            "0.03385853, 0.05455349, 0.1463007, 0.5556181, 2.326169", \
            "0.0339122, 0.05460308, 0.1463186, 0.5556133, 2.326169", \
            "0.03884363, 0.05859953, 0.1488758, 0.5558959, 2.326163", \
            "0.04370028, 0.06220704, 0.1498096, 0.5573138, 2.326157", \
            "0.04863859, 0.06635037, 0.1511579, 0.5581285, 2.326155", \
            "0.05807562, 0.07520979, 0.1547931, 0.5582301, 2.327459" \
          );
        }
        cell_fall ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.2812204, 0.3033848, 0.3646374, 0.5260017, 1.030678", \
            "0.2848153, 0.3069336, 0.3681832, 0.5295798, 1.034263", \
            "0.3158106, 0.337874, 0.3990011, 0.560367, 1.06503", \
            "0.4550233, 0.4770201, 0.5380131, 0.6994653, 1.204203", \
            "0.5784715, 0.6011621, 0.6627214, 0.8247398, 1.329653", \
            "0.6883138, 0.7132774, 0.778947, 0.9445487, 1.450241", \
            "0.8786982, 0.907368, 0.9810638, 1.158038, 1.668925" \
          );
        }
        fall_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.05073854, 0.06400366, 0.1088409, 0.2506945, 0.8393876", \
            "0.0507441, 0.0640067, 0.1088544, 0.2506977, 0.8393862", \
            "0.05078272, 0.06404176, 0.1089298, 0.2507546, 0.839383", \
            "0.05092775, 0.06426034, 0.1092791, 0.2509331, 0.839395", \
            "0.05474829, 0.06719134, 0.1107907, 0.2516448, 0.8394803", \
            "0.06243549, 0.07544512, 0.1182259, 0.255343, 0.8399776", \
            "0.07560671, 0.08980084, 0.1339518, 0.2696058, 0.8430447" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "A0&S";
        sdf_cond : "A0 == 1'b1 && S == 1'b1";
        cell_rise ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.1099385, 0.130233, 0.2028721, 0.4956072, 1.74929", \
            "0.1184517, 0.1387422, 0.2113531, 0.5041492, 1.757828", \
            "0.1485145, 0.1686737, 0.2409602, 0.5339473, 1.78797", \
            "0.2172967, 0.2389726, 0.3129597, 0.6066225, 1.861219", \
            "0.2481951, 0.2715269, 0.346729, 0.6413369, 1.895984", \
            "0.2667305, 0.2919998, 0.3688947, 0.6631218, 1.918589", \
            "0.2827763, 0.3119499, 0.3932209, 0.6870012, 1.9434" \
          );
        }
        rise_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.03627448, 0.05679178, 0.1471646, 0.5553232, 2.325894", \
            "0.03629083, 0.05680274, 0.1471686, 0.5553233, 2.325894", \
            "0.03650898, 0.05696842, 0.1472535, 0.5553242, 2.325894", \
            "0.04310488, 0.06232883, 0.1505007, 0.5556699, 2.325895", \
            "0.04931354, 0.06744188, 0.1523167, 0.5571328, 2.325895", \
            "0.05550281, 0.07295372, 0.1546222, 0.5580026, 2.3259", \
            "0.06643301, 0.0840852, 0.160319, 0.5582688, 2.3272" \
          );
        }
        cell_fall ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.3286782, 0.3516059, 0.4111985, 0.5616296, 1.057397", \
            "0.3333869, 0.356298, 0.4158917, 0.5663447, 1.062125", \
            "0.3639553, 0.3868132, 0.4463192, 0.5967419, 1.092523", \
            "0.5017203, 0.5245812, 0.5839728, 0.7343847, 1.230269", \
            "0.6271694, 0.6500312, 0.7094758, 0.859983, 1.355973", \
            "0.7454806, 0.7702339, 0.8322051, 0.9839068, 1.480115", \
            "0.9502871, 0.9790529, 1.049038, 1.20878, 1.707586" \
          );
        }
        fall_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.05450395, 0.0666429, 0.1045294, 0.2384281, 0.8351162", \
            "0.05450766, 0.06664259, 0.1045288, 0.238424, 0.8351151", \
            "0.05453364, 0.06667773, 0.104558, 0.2384481, 0.8351149", \
            "0.05461893, 0.06676087, 0.1046912, 0.2385346, 0.835121", \
            "0.05532515, 0.0673322, 0.1051014, 0.2386616, 0.8351312", \
            "0.06235701, 0.07387581, 0.1092277, 0.2399898, 0.8352606", \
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
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.1153288, 0.1345477, 0.2059559, 0.4988692, 1.75284", \
            "0.1233561, 0.142573, 0.2139764, 0.5069339, 1.760893", \
            "0.1487991, 0.1679435, 0.239129, 0.5321836, 1.786351", \
            "0.2119041, 0.2321667, 0.3044913, 0.5980961, 1.8528", \
            "0.2643722, 0.2868216, 0.3609433, 0.654925, 1.910423", \
            "0.2856778, 0.3107333, 0.3873595, 0.6809923, 1.937236" \
          );
        }
        rise_transition ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.03385389, 0.05454699, 0.1462988, 0.5556175, 2.326168", \
            "0.03385935, 0.05455417, 0.1462997, 0.5556178, 2.326168", \
            "0.03399553, 0.0546411, 0.1463215, 0.5556193, 2.32617", \
            "0.03809841, 0.05822063, 0.1485321, 0.5559231, 2.32618", \
            "0.04592477, 0.06463274, 0.1509436, 0.5575636, 2.326233", \
            "0.0537468, 0.07194067, 0.1542821, 0.5577947, 2.327175" \
          );
        }
        cell_fall ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.3460947, 0.3690282, 0.4287593, 0.5796429, 1.076041", \
            "0.3525384, 0.3754801, 0.4352403, 0.586157, 1.082564", \
            "0.384439, 0.4073492, 0.4670674, 0.6180761, 1.114673", \
            "0.5093203, 0.5321834, 0.5918135, 0.7428093, 1.239564", \
            "0.7212774, 0.745711, 0.8079837, 0.960853, 1.458045", \
            "0.9066308, 0.933191, 0.9997222, 1.159043, 1.659593" \
          );
        }
        fall_transition ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.05440814, 0.06654595, 0.1044444, 0.2384166, 0.8350941", \
            "0.05440856, 0.0665405, 0.1044433, 0.2384146, 0.8350934", \
            "0.05443054, 0.06656538, 0.1044794, 0.2384368, 0.8350933", \
            "0.0544725, 0.06664634, 0.1046333, 0.23849, 0.8350987", \
            "0.06034629, 0.07242393, 0.1093504, 0.240418, 0.8353064", \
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
