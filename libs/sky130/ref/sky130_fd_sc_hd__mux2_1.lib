/* written by lutrim char --kit sky130 --corner ref at commit 38ba0f4814a6 */
library ("sky130_fd_sc_hd__mux2_1__ref") {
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
        cell_rise ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.1071443, 0.1274643, 0.2002069, 0.493432, 1.749318", \
            "0.115848, 0.1361626, 0.2088735, 0.5021494, 1.758037", \
            "0.1462069, 0.1663815, 0.2387749, 0.5322438, 1.788467", \
            "0.2148539, 0.2365176, 0.3104469, 0.604462, 1.861241", \
            "0.2539819, 0.2780715, 0.3539167, 0.6485772, 1.90562", \
            "0.2796526, 0.3088816, 0.3902538, 0.6842946, 1.942455" \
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
            "0.03624613, 0.05680361, 0.14727, 0.5557032, 2.327455", \
            "0.03626205, 0.05681328, 0.1472741, 0.5557034, 2.327455", \
            "0.03642829, 0.05700681, 0.1473559, 0.5557068, 2.327456", \
            "0.04300317, 0.06229832, 0.1503343, 0.5560071, 2.327457", \
            "0.0518445, 0.06962163, 0.1530657, 0.5575203, 2.327457", \
            "0.06650089, 0.08410879, 0.1603383, 0.5582301, 2.328515" \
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
            "0.3163919, 0.3392725, 0.3987536, 0.5490969, 1.045258", \
            "0.3224416, 0.3453152, 0.4048038, 0.5551776, 1.051349", \
            "0.3549096, 0.3777398, 0.4371582, 0.5875089, 1.083683", \
            "0.493876, 0.5166793, 0.5760091, 0.7263512, 1.222629", \
            "0.6675133, 0.6908736, 0.7506685, 0.9013332, 1.397772", \
            "0.9416721, 0.9704639, 1.040434, 1.199936, 1.69894" \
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
            "0.05437722, 0.06650022, 0.1043645, 0.2383508, 0.8357116", \
            "0.05437867, 0.06649525, 0.1043609, 0.238347, 0.8357108", \
            "0.05440755, 0.06653135, 0.1043862, 0.2383688, 0.8357109", \
            "0.05446011, 0.06658831, 0.1045707, 0.2384443, 0.8357147", \
            "0.05778591, 0.06915032, 0.105826, 0.2388722, 0.8357537", \
            "0.07565859, 0.08838001, 0.1236526, 0.2492697, 0.8371895" \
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
            "0.1100216, 0.1303497, 0.2031121, 0.4963574, 1.752224", \
            "0.1185307, 0.1388548, 0.211589, 0.5048956, 1.760758", \
            "0.1485817, 0.1687747, 0.2411835, 0.5346814, 1.790888", \
            "0.2173162, 0.2390267, 0.3131378, 0.6073109, 1.864093", \
            "0.2565662, 0.2806844, 0.3566299, 0.6517002, 1.908791", \
            "0.2827816, 0.3117633, 0.3931659, 0.6874595, 1.946044" \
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
            "0.03629886, 0.05683187, 0.1472661, 0.555702, 2.327455", \
            "0.0363155, 0.05684096, 0.1472694, 0.555702, 2.327455", \
            "0.03652893, 0.05701307, 0.1473551, 0.5557038, 2.327456", \
            "0.04312431, 0.06236915, 0.1506016, 0.5560451, 2.327457", \
            "0.05177824, 0.06956775, 0.15323, 0.557895, 2.327457", \
            "0.05809718, 0.08413316, 0.1604082, 0.5586445, 2.328755" \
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
            "0.3283402, 0.3512703, 0.4108353, 0.5612296, 1.05739", \
            "0.3330573, 0.3559717, 0.415538, 0.5659524, 1.062124", \
            "0.363615, 0.3864789, 0.4459578, 0.5963425, 1.092515", \
            "0.5012834, 0.5241396, 0.5835116, 0.7338845, 1.23016", \
            "0.6748144, 0.6981322, 0.7579465, 0.908628, 1.405065", \
            "0.949142, 0.9779441, 1.04796, 1.207692, 1.706893" \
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
            "0.05447273, 0.066596, 0.1044377, 0.2383556, 0.8357344", \
            "0.05447687, 0.06659333, 0.104436, 0.2383516, 0.8357334", \
            "0.05449663, 0.0666247, 0.1044716, 0.2383765, 0.8357334", \
            "0.05457885, 0.0667182, 0.104614, 0.2384592, 0.8357391", \
            "0.05772516, 0.06910945, 0.1057954, 0.2388366, 0.8357719", \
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
            "0.01, 0.0349964, 0.122474, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.1154417, 0.1346932, 0.2062217, 0.4996407, 1.755791", \
            "0.123463, 0.1427125, 0.2142361, 0.5076995, 1.763838", \
            "0.1488837, 0.1680615, 0.2393671, 0.5329276, 1.789274", \
            "0.2119458, 0.2322403, 0.3046834, 0.5987936, 1.855678", \
            "0.2528967, 0.2746697, 0.3482686, 0.6429751, 1.900236", \
            "0.2855121, 0.3106051, 0.3873476, 0.6814853, 1.93991" \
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
            "0.03387818, 0.05458581, 0.1463974, 0.5559913, 2.327726", \
            "0.03388533, 0.0545927, 0.1463977, 0.5559917, 2.327726", \
            "0.03401936, 0.05467739, 0.1464176, 0.5559933, 2.327728", \
            "0.03812098, 0.05825207, 0.1486285, 0.5562914, 2.327737", \
            "0.04339762, 0.06263088, 0.1501913, 0.5575874, 2.327769", \
            "0.05377682, 0.07196741, 0.1543637, 0.5581671, 2.328729" \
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
            "0.3457192, 0.3686558, 0.4283569, 0.5791975, 1.075982", \
            "0.3521658, 0.3751115, 0.4348404, 0.585715, 1.082515", \
            "0.3840699, 0.4069868, 0.4666729, 0.6176361, 1.114624", \
            "0.5089923, 0.5318635, 0.5914614, 0.7424139, 1.239558", \
            "0.6603756, 0.6841289, 0.7445499, 0.895952, 1.393257", \
            "0.9061775, 0.932768, 0.9993259, 1.158651, 1.659587" \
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
            "0.05437684, 0.06649911, 0.1043526, 0.2383437, 0.8357123", \
            "0.05437802, 0.06649425, 0.1043499, 0.2383422, 0.8357117", \
            "0.0544074, 0.06651332, 0.104391, 0.2383653, 0.8357117", \
            "0.05445457, 0.06658951, 0.1045427, 0.2384167, 0.8357168", \
            "0.05808469, 0.06968831, 0.1062037, 0.2389945, 0.8357714", \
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
