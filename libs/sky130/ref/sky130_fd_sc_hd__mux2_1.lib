/* written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner ref at commit a2890a22a9b4 */
library ("sky130_fd_sc_hd__mux2_1__ref") {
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
      capacitance : 0.001779892639;
      rise_capacitance : 0.001779307222;
      fall_capacitance : 0.001780478056;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("A1") {
      direction : "input";
      capacitance : 0.002167537361;
      rise_capacitance : 0.002167219167;
      fall_capacitance : 0.002167855556;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("S") {
      direction : "input";
      capacitance : 0.003704241667;
      rise_capacitance : 0.003708774722;
      fall_capacitance : 0.003699708611;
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
            "0.1071443, 0.1274643, 0.2002069, 0.493432, 1.749318", \
            "0.115848, 0.1361626, 0.2088735, 0.5021494, 1.758037", \
            "0.1462069, 0.1663815, 0.2387749, 0.5322438, 1.788467", \
            "0.2148539, 0.2365176, 0.3104469, 0.604462, 1.861241", \
            "0.2455969, 0.2689522, 0.344172, 0.6388926, 1.895719", \
            "0.2639806, 0.2892788, 0.3662173, 0.6606025, 1.918078", \
            "0.2796526, 0.3088816, 0.3902538, 0.6842946, 1.942455" \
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
            "0.03624613, 0.05680361, 0.14727, 0.5557032, 2.327455", \
            "0.03626205, 0.05681328, 0.1472741, 0.5557034, 2.327455", \
            "0.03642829, 0.05700681, 0.1473559, 0.5557068, 2.327456", \
            "0.04300317, 0.06229832, 0.1503343, 0.5560071, 2.327457", \
            "0.04940425, 0.06740496, 0.1521842, 0.557201, 2.327458", \
            "0.05545899, 0.07295993, 0.1545272, 0.5579271, 2.327461", \
            "0.06650089, 0.08410879, 0.1603383, 0.5582301, 2.328515" \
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
            "0.3163919, 0.3392725, 0.3987536, 0.5490969, 1.045258", \
            "0.3224416, 0.3453152, 0.4048038, 0.5551776, 1.051349", \
            "0.3549096, 0.3777398, 0.4371582, 0.5875089, 1.083683", \
            "0.493876, 0.5166793, 0.5760091, 0.7263512, 1.222629", \
            "0.6193884, 0.6422576, 0.7016259, 0.8520805, 1.348462", \
            "0.737384, 0.7621608, 0.8240912, 0.975785, 1.472382", \
            "0.9416721, 0.9704639, 1.040434, 1.199936, 1.69894" \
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
            "0.05437722, 0.06650022, 0.1043645, 0.2383508, 0.8357116", \
            "0.05437867, 0.06649525, 0.1043609, 0.238347, 0.8357108", \
            "0.05440755, 0.06653135, 0.1043862, 0.2383688, 0.8357109", \
            "0.05446011, 0.06658831, 0.1045707, 0.2384443, 0.8357147", \
            "0.05531788, 0.06728328, 0.1049753, 0.2385891, 0.8357251", \
            "0.06236827, 0.07388998, 0.1092121, 0.239967, 0.8358535", \
            "0.07565859, 0.08838001, 0.1236526, 0.2492697, 0.8371895" \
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
            "0.1058646, 0.1251203, 0.1966367, 0.4900378, 1.746237", \
            "0.1146082, 0.1338608, 0.2053566, 0.4987923, 1.754993", \
            "0.1451657, 0.1642959, 0.2354792, 0.529003, 1.785495", \
            "0.2140162, 0.2342021, 0.306388, 0.6003493, 1.857348", \
            "0.2447611, 0.2661035, 0.3388806, 0.6334649, 1.890492", \
            "0.2632516, 0.2860031, 0.3597319, 0.6538364, 1.91153", \
            "0.2791609, 0.3051094, 0.3815741, 0.6749435, 1.933353" \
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
            "0.03386333, 0.05457853, 0.146383, 0.5559571, 2.327692", \
            "0.03386872, 0.05458377, 0.1463846, 0.5559573, 2.327692", \
            "0.03397667, 0.05466079, 0.1464056, 0.5559555, 2.327691", \
            "0.0389246, 0.05851911, 0.1486899, 0.5562121, 2.327688", \
            "0.04373247, 0.06222395, 0.1496994, 0.5573669, 2.327684", \
            "0.04884513, 0.06639293, 0.151142, 0.5580505, 2.327683", \
            "0.05826075, 0.07541296, 0.1548795, 0.5581851, 2.32875" \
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
            "0.2705267, 0.2926725, 0.3538976, 0.5144381, 1.018657", \
            "0.275651, 0.297764, 0.3589962, 0.5195662, 1.023787", \
            "0.3083559, 0.3304261, 0.3915562, 0.5521127, 1.056319", \
            "0.4484184, 0.47044, 0.5314471, 0.6920817, 1.196367", \
            "0.5717114, 0.5944563, 0.6560782, 0.8173131, 1.321777", \
            "0.6814142, 0.7063937, 0.7720907, 0.9368397, 1.442047", \
            "0.8715054, 0.9002082, 0.9739354, 1.14989, 1.659888" \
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
            "0.05071109, 0.06398629, 0.1086629, 0.2496539, 0.8395362", \
            "0.0507183, 0.06398891, 0.1086739, 0.2496536, 0.8395347", \
            "0.05075599, 0.06403844, 0.1087505, 0.2497048, 0.8395328", \
            "0.05089945, 0.06419487, 0.109067, 0.2498746, 0.8395367", \
            "0.05482419, 0.06731451, 0.1106803, 0.2505755, 0.8396291", \
            "0.06249017, 0.07545923, 0.1180057, 0.2542377, 0.8401", \
            "0.075631, 0.08978243, 0.1338774, 0.2679704, 0.842979" \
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
            "0.1071443, 0.1274643, 0.2002069, 0.493432, 1.749318", \
            "0.115848, 0.1361626, 0.2088735, 0.5021494, 1.758037", \
            "0.1462069, 0.1663815, 0.2387749, 0.5322438, 1.788467", \
            "0.2148539, 0.2365176, 0.3104469, 0.604462, 1.861241", \
            "0.2455969, 0.2689522, 0.344172, 0.6388926, 1.895719", \
            "0.2639806, 0.2892788, 0.3662173, 0.6606025, 1.918078", \
            "0.2796526, 0.3088816, 0.3902538, 0.6842946, 1.942455" \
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
            "0.03624613, 0.05680361, 0.14727, 0.5557032, 2.327455", \
            "0.03626205, 0.05681328, 0.1472741, 0.5557034, 2.327455", \
            "0.03642829, 0.05700681, 0.1473559, 0.5557068, 2.327456", \
            "0.04300317, 0.06229832, 0.1503343, 0.5560071, 2.327457", \
            "0.04940425, 0.06740496, 0.1521842, 0.557201, 2.327458", \
            "0.05545899, 0.07295993, 0.1545272, 0.5579271, 2.327461", \
            "0.06650089, 0.08410879, 0.1603383, 0.5582301, 2.328515" \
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
            "0.3163919, 0.3392725, 0.3987536, 0.5490969, 1.045258", \
            "0.3224416, 0.3453152, 0.4048038, 0.5551776, 1.051349", \
            "0.3549096, 0.3777398, 0.4371582, 0.5875089, 1.083683", \
            "0.493876, 0.5166793, 0.5760091, 0.7263512, 1.222629", \
            "0.6193884, 0.6422576, 0.7016259, 0.8520805, 1.348462", \
            "0.737384, 0.7621608, 0.8240912, 0.975785, 1.472382", \
            "0.9416721, 0.9704639, 1.040434, 1.199936, 1.69894" \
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
            "0.05437722, 0.06650022, 0.1043645, 0.2383508, 0.8357116", \
            "0.05437867, 0.06649525, 0.1043609, 0.238347, 0.8357108", \
            "0.05440755, 0.06653135, 0.1043862, 0.2383688, 0.8357109", \
            "0.05446011, 0.06658831, 0.1045707, 0.2384443, 0.8357147", \
            "0.05531788, 0.06728328, 0.1049753, 0.2385891, 0.8357251", \
            "0.06236827, 0.07388998, 0.1092121, 0.239967, 0.8358535", \
            "0.07565859, 0.08838001, 0.1236526, 0.2492697, 0.8371895" \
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
            "0.1100216, 0.1303497, 0.2031121, 0.4963574, 1.752224", \
            "0.1185307, 0.1388548, 0.211589, 0.5048956, 1.760758", \
            "0.1485817, 0.1687747, 0.2411835, 0.5346814, 1.790888", \
            "0.2173162, 0.2390267, 0.3131378, 0.6073109, 1.864093", \
            "0.2481617, 0.2715297, 0.3468552, 0.6419739, 1.898809", \
            "0.2666347, 0.291945, 0.368965, 0.6637054, 1.921358", \
            "0.2827816, 0.3117633, 0.3931659, 0.6874595, 1.946044" \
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
            "0.03629886, 0.05683187, 0.1472661, 0.555702, 2.327455", \
            "0.0363155, 0.05684096, 0.1472694, 0.555702, 2.327455", \
            "0.03652893, 0.05701307, 0.1473551, 0.5557038, 2.327456", \
            "0.04312431, 0.06236915, 0.1506016, 0.5560451, 2.327457", \
            "0.04933797, 0.06747821, 0.1524111, 0.557505, 2.327457", \
            "0.05552569, 0.07298877, 0.1547131, 0.5583779, 2.327463", \
            "0.05809718, 0.08413316, 0.1604082, 0.5586445, 2.328755" \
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
            "0.3283402, 0.3512703, 0.4108353, 0.5612296, 1.05739", \
            "0.3330573, 0.3559717, 0.415538, 0.5659524, 1.062124", \
            "0.363615, 0.3864789, 0.4459578, 0.5963425, 1.092515", \
            "0.5012834, 0.5241396, 0.5835116, 0.7338845, 1.23016", \
            "0.6266123, 0.6494901, 0.7089114, 0.85938, 1.35576", \
            "0.7447352, 0.7695081, 0.831489, 0.9831667, 1.479765", \
            "0.949142, 0.9779441, 1.04796, 1.207692, 1.706893" \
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
            "0.05447273, 0.066596, 0.1044377, 0.2383556, 0.8357344", \
            "0.05447687, 0.06659333, 0.104436, 0.2383516, 0.8357334", \
            "0.05449663, 0.0666247, 0.1044716, 0.2383765, 0.8357334", \
            "0.05457885, 0.0667182, 0.104614, 0.2384592, 0.8357391", \
            "0.05532633, 0.0673124, 0.105012, 0.238597, 0.8357493", \
            "0.06235695, 0.07389116, 0.109205, 0.2399422, 0.8358786", \
            "0.07564696, 0.08841404, 0.1236909, 0.2496009, 0.8372758" \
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
            "0.1087984, 0.1280511, 0.1995781, 0.4930325, 1.749257", \
            "0.1173656, 0.1366149, 0.2081238, 0.5016196, 1.757841", \
            "0.1476586, 0.166793, 0.2379865, 0.5315608, 1.788075", \
            "0.2168627, 0.2370687, 0.3094074, 0.6035378, 1.860572", \
            "0.2478178, 0.2691401, 0.3419968, 0.6369811, 1.894043", \
            "0.2664786, 0.2892139, 0.3629801, 0.6574447, 1.915332", \
            "0.2827816, 0.3086535, 0.3850967, 0.6787194, 1.937564" \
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
            "0.03387896, 0.05458471, 0.1463979, 0.5559917, 2.327727", \
            "0.03388432, 0.05459191, 0.1463987, 0.555992, 2.327728", \
            "0.03394605, 0.05464645, 0.146418, 0.5559882, 2.327727", \
            "0.03887072, 0.05863185, 0.1489728, 0.5562632, 2.32772", \
            "0.04372025, 0.06223556, 0.1499024, 0.557681, 2.327717", \
            "0.04865699, 0.06637896, 0.1512479, 0.5585014, 2.327715", \
            "0.05809718, 0.07523842, 0.1548736, 0.5586007, 2.329012" \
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
            "0.2809621, 0.3031265, 0.3643655, 0.5256705, 1.030669", \
            "0.284569, 0.306686, 0.3679211, 0.5292588, 1.034264", \
            "0.3155521, 0.3376146, 0.3987293, 0.5600357, 1.065021", \
            "0.454658, 0.4766549, 0.5376359, 0.6990273, 1.204088", \
            "0.577945, 0.6006547, 0.6622151, 0.824185, 1.329422", \
            "0.6875862, 0.7125704, 0.7782633, 0.943842, 1.449859", \
            "0.8776249, 0.9063207, 0.9800281, 1.156999, 1.668217" \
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
            "0.05070162, 0.06395444, 0.1087619, 0.2505846, 0.8399462", \
            "0.0507064, 0.0639575, 0.1087752, 0.2505874, 0.8399449", \
            "0.05074431, 0.06398948, 0.1088491, 0.2506442, 0.8399419", \
            "0.05089446, 0.06420661, 0.1091995, 0.2508204, 0.8399543", \
            "0.05476036, 0.06719113, 0.1107189, 0.2515367, 0.8400405", \
            "0.06244939, 0.07544216, 0.1181908, 0.2552709, 0.8405354", \
            "0.07555835, 0.08976501, 0.1339293, 0.2695264, 0.8435989" \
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
            "0.1100216, 0.1303497, 0.2031121, 0.4963574, 1.752224", \
            "0.1185307, 0.1388548, 0.211589, 0.5048956, 1.760758", \
            "0.1485817, 0.1687747, 0.2411835, 0.5346814, 1.790888", \
            "0.2173162, 0.2390267, 0.3131378, 0.6073109, 1.864093", \
            "0.2481617, 0.2715297, 0.3468552, 0.6419739, 1.898809", \
            "0.2666347, 0.291945, 0.368965, 0.6637054, 1.921358", \
            "0.2825468, 0.3117633, 0.3931659, 0.6874595, 1.946044" \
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
            "0.03629886, 0.05683187, 0.1472661, 0.555702, 2.327455", \
            "0.0363155, 0.05684096, 0.1472694, 0.555702, 2.327455", \
            "0.03652893, 0.05701307, 0.1473551, 0.5557038, 2.327456", \
            "0.04312431, 0.06236915, 0.1506016, 0.5560451, 2.327457", \
            "0.04933797, 0.06747821, 0.1524111, 0.557505, 2.327457", \
            "0.05552569, 0.07298877, 0.1547131, 0.5583779, 2.327463", \
            "0.06642952, 0.08413316, 0.1604082, 0.5586445, 2.328755" \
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
            "0.3283402, 0.3512703, 0.4108353, 0.5612296, 1.05739", \
            "0.3330573, 0.3559717, 0.415538, 0.5659524, 1.062124", \
            "0.363615, 0.3864789, 0.4459578, 0.5963425, 1.092515", \
            "0.5012834, 0.5241396, 0.5835116, 0.7338845, 1.23016", \
            "0.6266123, 0.6494901, 0.7089114, 0.85938, 1.35576", \
            "0.7447352, 0.7695081, 0.831489, 0.9831667, 1.479765", \
            "0.949142, 0.9779441, 1.04796, 1.207692, 1.706893" \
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
            "0.05447273, 0.066596, 0.1044377, 0.2383556, 0.8357344", \
            "0.05447687, 0.06659333, 0.104436, 0.2383516, 0.8357334", \
            "0.05449663, 0.0666247, 0.1044716, 0.2383765, 0.8357334", \
            "0.05457885, 0.0667182, 0.104614, 0.2384592, 0.8357391", \
            "0.05532633, 0.0673124, 0.105012, 0.238597, 0.8357493", \
            "0.06235695, 0.07389116, 0.109205, 0.2399422, 0.8358786", \
            "0.07564696, 0.08841404, 0.1236909, 0.2496009, 0.8372758" \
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
            "0.1154417, 0.1346932, 0.2062217, 0.4996407, 1.755791", \
            "0.123463, 0.1427125, 0.2142361, 0.5076995, 1.763838", \
            "0.1488837, 0.1680615, 0.2393671, 0.5329276, 1.789274", \
            "0.2119458, 0.2322403, 0.3046834, 0.5987936, 1.855678", \
            "0.2643238, 0.2868053, 0.3610443, 0.6555328, 1.913209", \
            "0.2855121, 0.3106051, 0.3873476, 0.6814853, 1.93991" \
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
            "0.03387818, 0.05458581, 0.1463974, 0.5559913, 2.327726", \
            "0.03388533, 0.0545927, 0.1463977, 0.5559917, 2.327726", \
            "0.03401936, 0.05467739, 0.1464176, 0.5559933, 2.327728", \
            "0.03812098, 0.05825207, 0.1486285, 0.5562914, 2.327737", \
            "0.045941, 0.06465829, 0.1510296, 0.5579319, 2.327789", \
            "0.05377682, 0.07196741, 0.1543637, 0.5581671, 2.328729" \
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
            "0.3457192, 0.3686558, 0.4283569, 0.5791975, 1.075982", \
            "0.3521658, 0.3751115, 0.4348404, 0.585715, 1.082515", \
            "0.3840699, 0.4069868, 0.4666729, 0.6176361, 1.114624", \
            "0.5089923, 0.5318635, 0.5914614, 0.7424139, 1.239558", \
            "0.7209564, 0.7454072, 0.807671, 0.9605084, 1.458089", \
            "0.9061775, 0.932768, 0.9993259, 1.158651, 1.659587" \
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
            "0.05437684, 0.06649911, 0.1043526, 0.2383437, 0.8357123", \
            "0.05437802, 0.06649425, 0.1043499, 0.2383422, 0.8357117", \
            "0.0544074, 0.06651332, 0.104391, 0.2383653, 0.8357117", \
            "0.05445457, 0.06658951, 0.1045427, 0.2384167, 0.8357168", \
            "0.0603571, 0.07241305, 0.1092752, 0.24035, 0.8359247", \
            "0.06768511, 0.08025177, 0.1176605, 0.2485921, 0.8377678" \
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
            "0.2029152, 0.2222872, 0.2938107, 0.5873348, 1.844072", \
            "0.2121698, 0.2315248, 0.30304, 0.5965626, 1.853295", \
            "0.2553157, 0.2746376, 0.3461191, 0.6396497, 1.896322", \
            "0.399979, 0.4192986, 0.4907342, 0.7843235, 2.040997", \
            "0.7483347, 0.7678771, 0.8393114, 1.132528, 2.389288" \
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
            "0.03418651, 0.0548472, 0.146484, 0.5559579, 2.327679", \
            "0.03418751, 0.05484959, 0.1464845, 0.5559618, 2.327692", \
            "0.03427771, 0.05490121, 0.1464948, 0.5559645, 2.327693", \
            "0.03459404, 0.05507441, 0.1465322, 0.5559688, 2.327694", \
            "0.0354749, 0.05595102, 0.1467393, 0.5554206, 2.327693" \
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
            "0.3375419, 0.3603782, 0.4197364, 0.5700031, 1.066229", \
            "0.34765, 0.3705369, 0.4299801, 0.5802827, 1.076531", \
            "0.3706864, 0.3935624, 0.4530477, 0.6034092, 1.099661", \
            "0.4013335, 0.4241682, 0.4835861, 0.6339009, 1.130139", \
            "0.4062984, 0.4289928, 0.4880796, 0.6375777, 1.131047" \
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
            "0.05446757, 0.06659126, 0.1044527, 0.2383568, 0.8357021", \
            "0.05447628, 0.06659413, 0.1044572, 0.2383639, 0.835728", \
            "0.05451259, 0.06663234, 0.1044866, 0.2383857, 0.8357278", \
            "0.05413484, 0.06637043, 0.104365, 0.238346, 0.8357298", \
            "0.05404893, 0.06609392, 0.1037875, 0.2369996, 0.8321664" \
          );
        }
      }
    }
  }
}
