/* written by lutrim char --kit sky130 --corner tt at commit 38ba0f4814a6 */
library ("sky130_fd_sc_hd__mux2_1__tt") {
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
  lu_table_template ("del_7x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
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
      capacitance : 0.001800181111;
      rise_capacitance : 0.001799324167;
      fall_capacitance : 0.001801038056;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("A1") {
      direction : "input";
      capacitance : 0.002187873472;
      rise_capacitance : 0.002187192778;
      fall_capacitance : 0.002188554167;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("S") {
      direction : "input";
      capacitance : 0.003745214028;
      rise_capacitance : 0.003750103333;
      fall_capacitance : 0.003740324722;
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
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.09498596, 0.1115728, 0.1702301, 0.3991572, 1.377849", \
            "0.1038668, 0.1203959, 0.1790264, 0.4079964, 1.386689", \
            "0.1348936, 0.1509662, 0.209361, 0.43851, 1.417474", \
            "0.165646, 0.1820911, 0.2406125, 0.469804, 1.448999", \
            "0.2027732, 0.2201357, 0.2796497, 0.509714, 1.48905", \
            "0.2417416, 0.2614487, 0.3234893, 0.5540174, 1.533933", \
            "0.2699561, 0.2942081, 0.3628228, 0.5941358, 1.57474" \
          );
        }
        rise_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.02920141, 0.04799023, 0.11821, 0.437952, 1.831987", \
            "0.02920492, 0.04800409, 0.1182161, 0.4379522, 1.831987", \
            "0.02936301, 0.04830772, 0.118346, 0.4379551, 1.831988", \
            "0.0314232, 0.04759942, 0.1193948, 0.4379924, 1.831989", \
            "0.035397, 0.05056175, 0.1221236, 0.4386957, 1.83199", \
            "0.04344073, 0.05746828, 0.126674, 0.4401423, 1.832001", \
            "0.05588335, 0.07057278, 0.1375136, 0.441069, 1.833364" \
          );
        }
        cell_fall ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.2580076, 0.2771588, 0.3283323, 0.4598656, 0.8982606", \
            "0.2644508, 0.2835793, 0.3347638, 0.4663156, 0.9047117", \
            "0.2957845, 0.3148974, 0.3660161, 0.4975529, 0.9359462", \
            "0.339827, 0.3589264, 0.4100197, 0.5415523, 0.9799762", \
            "0.4259425, 0.4450199, 0.4960278, 0.6275767, 1.06608", \
            "0.5762706, 0.5973303, 0.6514323, 0.7851762, 1.224042", \
            "0.7926142, 0.8182177, 0.8819704, 1.025563, 1.469441" \
          );
        }
        fall_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.04476496, 0.05582691, 0.09030287, 0.2114304, 0.7498275", \
            "0.04476893, 0.05582109, 0.09030194, 0.211427, 0.7498271", \
            "0.04481585, 0.05585277, 0.09035046, 0.2114552, 0.7498259", \
            "0.04489655, 0.05596064, 0.09046713, 0.2114943, 0.7498287", \
            "0.04497202, 0.05601725, 0.09056953, 0.2115634, 0.7498338", \
            "0.0530666, 0.06382426, 0.09639586, 0.213861, 0.7500435", \
            "0.06914657, 0.08159185, 0.1142636, 0.2263057, 0.7536823" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.09778045, 0.1142571, 0.1729391, 0.401879, 1.380555", \
            "0.1064663, 0.1228665, 0.1815233, 0.410515, 1.389187", \
            "0.1372323, 0.1531859, 0.2115625, 0.4407309, 1.419683", \
            "0.1681624, 0.1846479, 0.2429386, 0.4721549, 1.451347", \
            "0.2054555, 0.2228052, 0.2819992, 0.5122784, 1.491616", \
            "0.2447239, 0.2643837, 0.3258609, 0.5566852, 1.536759", \
            "0.2734055, 0.2975972, 0.3653728, 0.5968698, 1.577926" \
          );
        }
        rise_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.02922467, 0.04803722, 0.1182117, 0.43795, 1.831987", \
            "0.02922709, 0.04804883, 0.1182167, 0.4379502, 1.831987", \
            "0.02935064, 0.04568137, 0.1183555, 0.4379559, 1.831988", \
            "0.03163136, 0.04762382, 0.1194313, 0.4379848, 1.83199", \
            "0.03552224, 0.05069649, 0.1223743, 0.4388145, 1.831988", \
            "0.04323706, 0.05739807, 0.1268212, 0.4405289, 1.832001", \
            "0.05569857, 0.07045998, 0.1376089, 0.4413699, 1.833681" \
          );
        }
        cell_fall ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.2673994, 0.2865852, 0.337815, 0.4693598, 0.9077506", \
            "0.2728184, 0.2919698, 0.3431994, 0.4747682, 0.9131644", \
            "0.3026861, 0.3218079, 0.3729685, 0.5045176, 0.9429105", \
            "0.3461425, 0.3652781, 0.4163963, 0.5479367, 0.9863607", \
            "0.4319041, 0.4509971, 0.5020525, 0.6336023, 1.072105", \
            "0.5822869, 0.6033759, 0.6575913, 0.791377, 1.230254", \
            "0.7987253, 0.8243593, 0.8881395, 1.031949, 1.476399" \
          );
        }
        fall_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.04483112, 0.05589153, 0.09034709, 0.2114222, 0.7498484", \
            "0.04483622, 0.05589133, 0.09034762, 0.2114194, 0.7498478", \
            "0.04486465, 0.05593275, 0.09039534, 0.2114393, 0.7498487", \
            "0.04495314, 0.05600422, 0.09047558, 0.2114874, 0.7498532", \
            "0.04503906, 0.056089, 0.09064383, 0.2115569, 0.7498542", \
            "0.05312337, 0.06392203, 0.09653621, 0.2138808, 0.7500683", \
            "0.06915684, 0.08162023, 0.11437, 0.2266977, 0.754118" \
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
            "0.1036542, 0.1197123, 0.1768308, 0.4057516, 1.384706", \
            "0.1116015, 0.1276585, 0.1847711, 0.413727, 1.392673", \
            "0.1368578, 0.1528566, 0.2097962, 0.4388435, 1.417954", \
            "0.1977455, 0.2151199, 0.2736489, 0.5035496, 1.48306", \
            "0.237681, 0.2568683, 0.3172996, 0.5475427, 1.527726", \
            "0.2708411, 0.293813, 0.3588211, 0.5892787, 1.570341" \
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
            "0.02922449, 0.04558559, 0.1168734, 0.4381621, 1.83224", \
            "0.02922814, 0.045594, 0.1168743, 0.4381624, 1.832241", \
            "0.02940537, 0.04568344, 0.1169151, 0.4381631, 1.832242", \
            "0.0340655, 0.04990295, 0.119503, 0.4388017, 1.832256", \
            "0.04018827, 0.05517878, 0.1220587, 0.4399747, 1.832306", \
            "0.05072063, 0.06592226, 0.1281303, 0.4404783, 1.833554" \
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
            "0.2824263, 0.3016217, 0.3529671, 0.4848845, 0.9237552", \
            "0.2893194, 0.3085066, 0.3598862, 0.491852, 0.9307607", \
            "0.3181251, 0.3372905, 0.3886454, 0.5206944, 0.9597659", \
            "0.4283973, 0.447519, 0.4987688, 0.6308289, 1.070026", \
            "0.5508181, 0.5715448, 0.6258829, 0.7611172, 1.200974", \
            "0.740826, 0.7642285, 0.8243883, 0.9680503, 1.414058" \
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
            "0.04476396, 0.05582529, 0.09029195, 0.2114235, 0.7498249", \
            "0.044767, 0.05582133, 0.09029443, 0.2114217, 0.7498246", \
            "0.04479388, 0.0558662, 0.09034295, 0.2114508, 0.7498254", \
            "0.04498973, 0.05610006, 0.09059155, 0.211539, 0.7498367", \
            "0.0508861, 0.06212734, 0.09631537, 0.2147753, 0.7502074", \
            "0.06052878, 0.07261652, 0.107777, 0.2258704, 0.7547072" \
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
            "0.1732743, 0.1894137, 0.2465421, 0.4755673, 1.45498", \
            "0.1825236, 0.1986579, 0.2557867, 0.4848136, 1.46423", \
            "0.223432, 0.2395556, 0.2966689, 0.5256984, 1.505068", \
            "0.3459157, 0.3620059, 0.4190776, 0.6481733, 1.627567", \
            "0.6103561, 0.626803, 0.6840926, 0.9129792, 1.892096" \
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
            "0.02949116, 0.04582266, 0.1169759, 0.4381341, 1.8322", \
            "0.02949277, 0.04582613, 0.1169758, 0.4381369, 1.832209", \
            "0.02957426, 0.0458916, 0.1169839, 0.4381396, 1.832211", \
            "0.02979586, 0.04607138, 0.1170755, 0.4381494, 1.832212", \
            "0.03098025, 0.04716671, 0.1174849, 0.4376524, 1.831962" \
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
            "0.2784104, 0.2975205, 0.3485816, 0.4800016, 0.918335", \
            "0.2887184, 0.3078569, 0.3589984, 0.49048, 0.9288915", \
            "0.3119896, 0.3311192, 0.3822968, 0.5138281, 0.9522411", \
            "0.3441147, 0.3628825, 0.413654, 0.5449956, 0.9833802", \
            "0.3552711, 0.3743017, 0.4252112, 0.5561143, 0.99231" \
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
            "0.04481298, 0.05587129, 0.09033798, 0.2113858, 0.7497265", \
            "0.04483478, 0.05589035, 0.09036296, 0.2114283, 0.7498388", \
            "0.04486156, 0.05593443, 0.09039305, 0.2114461, 0.7498464", \
            "0.04377596, 0.0549325, 0.08979054, 0.2112682, 0.7498351", \
            "0.04466669, 0.05568416, 0.08994987, 0.2104372, 0.7463355" \
          );
        }
      }
    }
  }
}
