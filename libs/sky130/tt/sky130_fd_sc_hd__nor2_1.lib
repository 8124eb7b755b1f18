/* written by lutrim char --kit sky130 --corner tt at commit 38ba0f4814a6 */
library ("sky130_fd_sc_hd__nor2_1__tt") {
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
  default_operating_conditions : "tt";
  operating_conditions ("tt") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  lu_table_template ("del_9x8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00181109, 0.00344687, 0.00656009, 0.0124852, 0.0237618, 0.0452235, 0.0860695" \
    );
  }
  lu_table_template ("del_9x9") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.000951601, 0.00181109, 0.00344687, 0.00656009, 0.0124852, 0.0237618, 0.0452235, 0.0860695" \
    );
  }
  cell ("sky130_fd_sc_hd__nor2_1") {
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
      capacitance : 0.002441288333;
      rise_capacitance : 0.002439993889;
      fall_capacitance : 0.002442582778;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.002499934167;
      rise_capacitance : 0.002499103889;
      fall_capacitance : 0.002500764444;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "!(A|B)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00181109, 0.00344687, 0.00656009, 0.0124852, 0.0237618, 0.0452235, 0.0860695" \
          );
          values ( \
            "0.06220727, 0.08321026, 0.1087849, 0.1567045, 0.2470178, 0.4180853, 0.743031, 1.361009", \
            "0.0717102, 0.09251015, 0.118146, 0.166396, 0.2572542, 0.4288857, 0.7542651, 1.372528", \
            "0.08395298, 0.1045251, 0.1299783, 0.1780973, 0.2690273, 0.4409405, 0.7666683, 1.385215", \
            "0.1059242, 0.1266225, 0.1519134, 0.1998066, 0.2905557, 0.4625234, 0.7885367, 1.407434", \
            "0.1389227, 0.164303, 0.1923801, 0.2404598, 0.3310341, 0.5028343, 0.8289156, 1.448111", \
            "0.1884932, 0.2215608, 0.2562529, 0.3131128, 0.4069879, 0.578819, 0.9048335, 1.524155", \
            "0.2606808, 0.3067477, 0.3535499, 0.4264163, 0.539698, 0.7211107, 1.047551, 1.666987", \
            "0.3097547, 0.3638536, 0.4188705, 0.5036082, 0.6317113, 0.8301905, 1.16036, 1.780094", \
            "0.3721749, 0.4349187, 0.4991861, 0.5982566, 0.7456735, 0.9668486, 1.314377, 1.934879" \
          );
        }
        rise_transition ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00181109, 0.00344687, 0.00656009, 0.0124852, 0.0237618, 0.0452235, 0.0860695" \
          );
          values ( \
            "0.05179177, 0.07911892, 0.1131612, 0.1778851, 0.3009701, 0.5351542, 0.9807938, 1.828893", \
            "0.05181543, 0.07912737, 0.1131712, 0.1778898, 0.3009767, 0.535152, 0.9807887, 1.82889", \
            "0.0520063, 0.07916386, 0.1131784, 0.1778964, 0.3009853, 0.5351593, 0.9807897, 1.828885", \
            "0.05638965, 0.08133747, 0.1136538, 0.1779149, 0.3009883, 0.5351672, 0.9807971, 1.828889", \
            "0.07020261, 0.0927888, 0.122112, 0.1816717, 0.3010688, 0.5351742, 0.9808032, 1.828895", \
            "0.09473958, 0.1191409, 0.148091, 0.2012044, 0.3111855, 0.5360513, 0.9808026, 1.828895", \
            "0.1367664, 0.1645929, 0.1961699, 0.2520059, 0.3525864, 0.5576329, 0.9832185, 1.828896", \
            "0.1651972, 0.1964043, 0.2310041, 0.2902229, 0.3937687, 0.5873771, 0.9959152, 1.828896", \
            "0.1989434, 0.23461, 0.2737037, 0.3386971, 0.4477594, 0.6395889, 1.025784, 1.833802" \
          );
        }
        cell_fall ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00181109, 0.00344687, 0.00656009, 0.0124852, 0.0237618, 0.0452235, 0.0860695" \
          );
          values ( \
            "0.01811144, 0.02293443, 0.02863938, 0.0391107, 0.05856041, 0.09511413, 0.1642879, 0.2956422", \
            "0.02766803, 0.03234049, 0.03794788, 0.04839597, 0.06785897, 0.1044219, 0.1736069, 0.3049692", \
            "0.03636165, 0.04274532, 0.04940725, 0.06003529, 0.07943056, 0.1159838, 0.1851622, 0.3165207", \
            "0.04665625, 0.05557676, 0.06487079, 0.07943982, 0.1013786, 0.1377934, 0.206912, 0.3382372", \
            "0.05748633, 0.06999063, 0.08308672, 0.103577, 0.1342164, 0.1785558, 0.2478657, 0.3790258", \
            "0.06597224, 0.0835709, 0.1020522, 0.1310224, 0.1741971, 0.2362441, 0.3235327, 0.4557829", \
            "0.06497468, 0.08984592, 0.115973, 0.1570015, 0.2181704, 0.3057213, 0.4279489, 0.5967697", \
            "0.05669114, 0.08623354, 0.1173407, 0.1661875, 0.239051, 0.3432646, 0.4883543, 0.6878838", \
            "0.03948339, 0.07454681, 0.1115222, 0.1696592, 0.2564608, 0.3805881, 0.5531032, 0.7894756" \
          );
        }
        fall_transition ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00181109, 0.00344687, 0.00656009, 0.0124852, 0.0237618, 0.0452235, 0.0860695" \
          );
          values ( \
            "0.01327704, 0.01890133, 0.02581248, 0.03891358, 0.06387253, 0.1114776, 0.2021535, 0.3747514", \
            "0.01488108, 0.01967777, 0.02604208, 0.03880337, 0.06386002, 0.1114736, 0.2021534, 0.374752", \
            "0.02071141, 0.02542989, 0.03055947, 0.04139952, 0.06432448, 0.1114758, 0.202153, 0.3747495", \
            "0.02977327, 0.03610063, 0.04265107, 0.05294125, 0.07174022, 0.1135316, 0.2021622, 0.3747553", \
            "0.04388661, 0.05254383, 0.06140278, 0.07519067, 0.095856, 0.1300558, 0.2074118, 0.3747615", \
            "0.0652771, 0.07762069, 0.0900055, 0.1088062, 0.1365687, 0.1768943, 0.2408106, 0.3858743", \
            "0.09848889, 0.1161933, 0.1337534, 0.1601609, 0.1983456, 0.2526845, 0.3300443, 0.4504756", \
            "0.1213329, 0.142708, 0.1637801, 0.1952402, 0.2403771, 0.30404, 0.3936892, 0.5214479", \
            "0.1497919, 0.1756469, 0.2010229, 0.2386598, 0.2923083, 0.3672394, 0.471747, 0.6189408" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_9x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000951601, 0.00181109, 0.00344687, 0.00656009, 0.0124852, 0.0237618, 0.0452235, 0.0860695" \
          );
          values ( \
            "0.05117107, 0.0586594, 0.07257861, 0.09839153, 0.1464875, 0.236874, 0.4079192, 0.7327797, 1.350642", \
            "0.05851702, 0.06582063, 0.07958874, 0.1054648, 0.1539928, 0.2450916, 0.4168602, 0.7422657, 1.360478", \
            "0.07066041, 0.0777865, 0.09130662, 0.1168898, 0.1652091, 0.2563742, 0.4284826, 0.7543069, 1.372851", \
            "0.09435054, 0.1020596, 0.1151383, 0.140309, 0.188185, 0.2790152, 0.45113, 0.7772785, 1.396238", \
            "0.1288964, 0.1393821, 0.1571474, 0.1858748, 0.2332854, 0.3234566, 0.4950799, 0.8211502, 1.440397", \
            "0.1783598, 0.1927862, 0.2171976, 0.2564601, 0.31672, 0.4089836, 0.5795956, 0.9049266, 1.523954", \
            "0.2509587, 0.2704364, 0.3036741, 0.3574899, 0.4401077, 0.561815, 0.74065, 1.064344, 1.682198", \
            "0.3006517, 0.3229822, 0.3613133, 0.4238776, 0.5205155, 0.6630102, 0.8676025, 1.191555, 1.808283", \
            "0.3633521, 0.3887341, 0.4325461, 0.5046711, 0.6171832, 0.7840019, 1.023055, 1.36664, 1.981703" \
          );
        }
        rise_transition ("del_9x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000951601, 0.00181109, 0.00344687, 0.00656009, 0.0124852, 0.0237618, 0.0452235, 0.0860695" \
          );
          values ( \
            "0.05175318, 0.06118917, 0.07911202, 0.1131603, 0.1778851, 0.3009702, 0.5351543, 0.9807938, 1.828893", \
            "0.05164117, 0.06112795, 0.07909509, 0.1131669, 0.1778902, 0.3009766, 0.5351521, 0.9807887, 1.82889", \
            "0.05211046, 0.06102384, 0.07893745, 0.1131477, 0.1778945, 0.3009847, 0.53516, 0.9807902, 1.828885", \
            "0.06062419, 0.06803969, 0.08312653, 0.1141505, 0.1778698, 0.3009907, 0.5351668, 0.9807978, 1.828888", \
            "0.08053691, 0.08916689, 0.1022918, 0.1278974, 0.1833703, 0.300908, 0.5351683, 0.9807986, 1.828895", \
            "0.1084908, 0.119111, 0.1370976, 0.1669478, 0.2144721, 0.315749, 0.5356683, 0.9808024, 1.828895", \
            "0.1499675, 0.1642405, 0.1882852, 0.2268392, 0.286582, 0.3789846, 0.56741, 0.9824397, 1.828895", \
            "0.1765238, 0.1932453, 0.2214863, 0.2665993, 0.3353449, 0.438914, 0.61285, 0.9999083, 1.828894", \
            "0.2083275, 0.22765, 0.2606059, 0.3136505, 0.3940758, 0.5123953, 0.6899398, 1.044955, 1.832403" \
          );
        }
        cell_fall ("del_9x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000951601, 0.00181109, 0.00344687, 0.00656009, 0.0124852, 0.0237618, 0.0452235, 0.0860695" \
          );
          values ( \
            "0.01534249, 0.01690238, 0.0197998, 0.02519607, 0.03531649, 0.05442971, 0.09069446, 0.1596416, 0.2908194", \
            "0.02374192, 0.02573919, 0.0290835, 0.03456416, 0.04477711, 0.06397713, 0.1003064, 0.1692942, 0.3004961", \
            "0.02984262, 0.03269351, 0.03745487, 0.04498819, 0.05634344, 0.07555086, 0.111902, 0.1809107, 0.3121263", \
            "0.03622209, 0.04031154, 0.04710209, 0.05783637, 0.07393316, 0.09719664, 0.1336782, 0.202656, 0.3338617", \
            "0.04136458, 0.04714944, 0.0568375, 0.07212868, 0.09499541, 0.1278228, 0.1739024, 0.2435523, 0.3746229", \
            "0.04155534, 0.04979706, 0.06354264, 0.08530342, 0.117818, 0.1643803, 0.2292036, 0.3185494, 0.4513109", \
            "0.02871249, 0.04041952, 0.05998313, 0.0908842, 0.1371188, 0.203261, 0.2950348, 0.4204783, 0.591567", \
            "0.01269609, 0.02664251, 0.04995328, 0.08679792, 0.1419242, 0.2207745, 0.3301107, 0.4791783, 0.681542", \
            "-0.01380649, 0.002778946, 0.03051538, 0.07439948, 0.1401078, 0.2341254, 0.3644487, 0.5418296, 0.7817254" \
          );
        }
        fall_transition ("del_9x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000951601, 0.00181109, 0.00344687, 0.00656009, 0.0124852, 0.0237618, 0.0452235, 0.0860695" \
          );
          values ( \
            "0.009454077, 0.01135486, 0.01498348, 0.02188801, 0.03503497, 0.06006121, 0.1076941, 0.1983495, 0.370887", \
            "0.01266058, 0.01398594, 0.01679475, 0.0227254, 0.03508908, 0.06006218, 0.1076954, 0.1983503, 0.3708875", \
            "0.01833637, 0.02016563, 0.02327515, 0.02834494, 0.03848734, 0.06083501, 0.1076995, 0.1983532, 0.3708882", \
            "0.02736248, 0.02980625, 0.03388088, 0.04059413, 0.05109143, 0.06915829, 0.1101747, 0.1983551, 0.3708915", \
            "0.04147412, 0.04478721, 0.05047345, 0.05945678, 0.07325969, 0.09405561, 0.127638, 0.2040878, 0.3708994", \
            "0.06321677, 0.06797896, 0.07586772, 0.0883081, 0.1071428, 0.1348381, 0.175137, 0.2384488, 0.3825063", \
            "0.09744733, 0.1042044, 0.1153366, 0.1328583, 0.1590476, 0.1969238, 0.2510121, 0.3282883, 0.4480855", \
            "0.1215088, 0.1295203, 0.1428121, 0.1636174, 0.1946552, 0.2393018, 0.3025159, 0.3919337, 0.519706", \
            "0.151957, 0.1615162, 0.1773677, 0.2021407, 0.2389601, 0.291742, 0.3659932, 0.4700715, 0.617132" \
          );
        }
      }
    }
  }
}
