/* written by lutrim char --kit sky130 --corner ref at commit 38ba0f4814a6 */
library ("sky130_fd_sc_hd__xnor2_1__ref") {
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
  lu_table_template ("del_6x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.122474, 0.428616, 0.801825, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00171737, 0.00589873, 0.0202606, 0.0695901" \
    );
  }
  lu_table_template ("del_7x8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00171737, 0.00318281, 0.00589873, 0.0109321, 0.0202606, 0.0375491, 0.0695901" \
    );
  }
  lu_table_template ("del_8x8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00171737, 0.00318281, 0.00589873, 0.0109321, 0.0202606, 0.0375491, 0.0695901" \
    );
  }
  cell ("sky130_fd_sc_hd__xnor2_1") {
    area : 8.7584;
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
      capacitance : 0.004371641944;
      rise_capacitance : 0.004388768056;
      fall_capacitance : 0.004354515833;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.004469287083;
      rise_capacitance : 0.004453303889;
      fall_capacitance : 0.004485270278;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "!(A^B)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00589873, 0.0202606, 0.0695901" \
          );
          values ( \
            "0.08749348, 0.100897, 0.142751, 0.2792756, 0.7449408", \
            "0.09529125, 0.1086584, 0.1505327, 0.2872261, 0.7529052", \
            "0.119259, 0.1325091, 0.1743811, 0.3118654, 0.7781035", \
            "0.1661629, 0.1801118, 0.2226059, 0.3610587, 0.8282764", \
            "0.1890264, 0.2040504, 0.2474595, 0.3857394, 0.8538829", \
            "0.1930071, 0.2106333, 0.2568485, 0.3952097, 0.8634443" \
          );
        }
        rise_transition ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00589873, 0.0202606, 0.0695901" \
          );
          values ( \
            "0.03373727, 0.04909642, 0.1035191, 0.2944177, 0.9518798", \
            "0.03375248, 0.0491248, 0.103537, 0.294449, 0.9519557", \
            "0.03430516, 0.04949166, 0.1036186, 0.2944559, 0.9519596", \
            "0.03889301, 0.05326818, 0.1055915, 0.2951762, 0.9519613", \
            "0.04478639, 0.05809773, 0.1080094, 0.2957416, 0.9525388", \
            "0.0561267, 0.06857207, 0.1140239, 0.2967503, 0.9532431" \
          );
        }
        cell_fall ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00589873, 0.0202606, 0.0695901" \
          );
          values ( \
            "0.1038938, 0.1138615, 0.1419686, 0.2260541, 0.5078641", \
            "0.1151813, 0.1251452, 0.1532577, 0.237349, 0.5191581", \
            "0.1578474, 0.1677559, 0.1958508, 0.2800527, 0.5619501", \
            "0.2962804, 0.3073362, 0.3369758, 0.4220932, 0.7041449", \
            "0.425954, 0.4392113, 0.4723054, 0.5594506, 0.8418512", \
            "0.6224427, 0.6390394, 0.6787889, 0.7709735, 1.053496" \
          );
        }
        fall_transition ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00589873, 0.0202606, 0.0695901" \
          );
          values ( \
            "0.02599143, 0.03491843, 0.06457824, 0.1691282, 0.5382795", \
            "0.02600959, 0.03492968, 0.06458587, 0.1691317, 0.5382815", \
            "0.02621637, 0.03514491, 0.06467545, 0.169148, 0.5382863", \
            "0.03221307, 0.04038863, 0.06819237, 0.1701152, 0.538323", \
            "0.04107216, 0.04930781, 0.07523254, 0.1730663, 0.5388965", \
            "0.05496534, 0.06386797, 0.08930336, 0.1796988, 0.5402468" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_7x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00318281, 0.00589873, 0.0109321, 0.0202606, 0.0375491, 0.0695901" \
          );
          values ( \
            "0.1180215, 0.1431316, 0.1728568, 0.2272944, 0.3273303, 0.5117806, 0.8527043, 1.483741", \
            "0.1281624, 0.1535288, 0.183531, 0.2383533, 0.3387779, 0.5235485, 0.8647018, 1.495884", \
            "0.1669578, 0.1921999, 0.2221322, 0.2769958, 0.3776938, 0.5629442, 0.9046446, 1.536275", \
            "0.2136503, 0.2388229, 0.2686979, 0.3234593, 0.4240567, 0.6093236, 0.9511917, 1.583118", \
            "0.2939577, 0.3228617, 0.3550643, 0.4102348, 0.5108641, 0.6961028, 1.038022, 1.67016", \
            "0.4221254, 0.4586994, 0.4983038, 0.5642324, 0.6726312, 0.8584791, 1.200653, 1.832992", \
            "0.622707, 0.6730196, 0.7262896, 0.8119529, 0.946405, 1.157572, 1.504462, 2.137669" \
          );
        }
        rise_transition ("del_7x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00318281, 0.00589873, 0.0109321, 0.0202606, 0.0375491, 0.0695901" \
          );
          values ( \
            "0.09552579, 0.1282168, 0.1674435, 0.2399946, 0.3742126, 0.6226182, 1.082513, 1.934264", \
            "0.09550306, 0.1281933, 0.1674367, 0.2400034, 0.3742241, 0.6226247, 1.082516, 1.934265", \
            "0.09546275, 0.128176, 0.1674196, 0.2399864, 0.3742081, 0.6226167, 1.082527, 1.934277", \
            "0.09994036, 0.1306431, 0.1682523, 0.2399712, 0.3742214, 0.6226235, 1.082512, 1.93428", \
            "0.1190295, 0.1471761, 0.1815618, 0.247892, 0.3760305, 0.6226225, 1.082514, 1.934281", \
            "0.1571003, 0.1876418, 0.2223321, 0.2835061, 0.399627, 0.6306826, 1.08251, 1.934282", \
            "0.2243024, 0.2598645, 0.298725, 0.3648945, 0.4786488, 0.6853364, 1.104116, 1.934336" \
          );
        }
        cell_fall ("del_7x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00318281, 0.00589873, 0.0109321, 0.0202606, 0.0375491, 0.0695901" \
          );
          values ( \
            "0.03779703, 0.04565837, 0.05471608, 0.07098035, 0.1004174, 0.154207, 0.2532418, 0.4362989", \
            "0.04674483, 0.05467998, 0.06379871, 0.08012492, 0.109599, 0.163403, 0.2624503, 0.4455108", \
            "0.06914394, 0.07854835, 0.0887337, 0.1059307, 0.1357117, 0.189761, 0.2889673, 0.4721296", \
            "0.08559415, 0.0979564, 0.1109512, 0.1319147, 0.1655374, 0.2210859, 0.3207272, 0.504156", \
            "0.1019018, 0.1191306, 0.1370879, 0.1655239, 0.2089275, 0.2748434, 0.3795199, 0.5638079", \
            "0.1100035, 0.1347301, 0.160367, 0.2006091, 0.261047, 0.3489967, 0.4768307, 0.6738886", \
            "0.09092793, 0.127318, 0.1648186, 0.2231994, 0.3098166, 0.4336158, 0.6069417, 0.8515347" \
          );
        }
        fall_transition ("del_7x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00318281, 0.00589873, 0.0109321, 0.0202606, 0.0375491, 0.0695901" \
          );
          values ( \
            "0.02432025, 0.03379507, 0.04501101, 0.06557703, 0.1034581, 0.173512, 0.3032984, 0.5437784", \
            "0.02445524, 0.0339659, 0.04519411, 0.06574162, 0.1035622, 0.1735515, 0.3033038, 0.5437762", \
            "0.03112956, 0.03988406, 0.0497702, 0.06856304, 0.1046203, 0.1735922, 0.3033143, 0.54378", \
            "0.04287711, 0.05242011, 0.06301303, 0.08132337, 0.1138417, 0.1779185, 0.3037502, 0.5437925", \
            "0.06293639, 0.07496819, 0.0875754, 0.1082315, 0.1421416, 0.2006364, 0.3150881, 0.5453656", \
            "0.09567404, 0.1116069, 0.1281295, 0.1541594, 0.194278, 0.2574093, 0.3641041, 0.5706382", \
            "0.1493444, 0.1710292, 0.1933055, 0.2278462, 0.2795198, 0.3560736, 0.4733953, 0.669067" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00589873, 0.0202606, 0.0695901" \
          );
          values ( \
            "0.08623218, 0.0996302, 0.1413053, 0.2772072, 0.7423524", \
            "0.09386749, 0.1071951, 0.148892, 0.2851078, 0.7502903", \
            "0.1209581, 0.134127, 0.1758207, 0.3131508, 0.7791596", \
            "0.1654866, 0.1792743, 0.2216091, 0.3607418, 0.828024", \
            "0.184212, 0.1990034, 0.2418647, 0.3801558, 0.8493249", \
            "0.180715, 0.1983009, 0.2437343, 0.3813902, 0.8502832" \
          );
        }
        rise_transition ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00589873, 0.0202606, 0.0695901" \
          );
          values ( \
            "0.03374595, 0.04910989, 0.1035452, 0.2944524, 0.9519595", \
            "0.03376323, 0.04913801, 0.1035509, 0.2944524, 0.9519596", \
            "0.03471395, 0.04972856, 0.1037029, 0.2944597, 0.9519601", \
            "0.03925531, 0.05361306, 0.106137, 0.296207, 0.9519654", \
            "0.04596495, 0.0586891, 0.1082244, 0.2967009, 0.9535181", \
            "0.05849982, 0.07015202, 0.1143176, 0.2972143, 0.9548354" \
          );
        }
        cell_fall ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00589873, 0.0202606, 0.0695901" \
          );
          values ( \
            "0.1011558, 0.1095113, 0.1349121, 0.2164005, 0.4967404", \
            "0.1105471, 0.1189296, 0.1444345, 0.2260485, 0.5064441", \
            "0.15184, 0.1604048, 0.1862636, 0.2680898, 0.5483988", \
            "0.2822213, 0.2924707, 0.320915, 0.404553, 0.6845614", \
            "0.4020101, 0.4145075, 0.4467958, 0.5328982, 0.8139241", \
            "0.5837398, 0.5996386, 0.6390373, 0.7311827, 1.012353" \
          );
        }
        fall_transition ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00589873, 0.0202606, 0.0695901" \
          );
          values ( \
            "0.03060248, 0.03997992, 0.07010646, 0.1745293, 0.5437847", \
            "0.0307741, 0.04011712, 0.07016754, 0.1745399, 0.543782", \
            "0.03122099, 0.04044665, 0.07023896, 0.1745479, 0.5437866", \
            "0.0354014, 0.04419512, 0.07320152, 0.1755039, 0.5438056", \
            "0.04220655, 0.0515588, 0.07913119, 0.1773902, 0.5436455", \
            "0.05426001, 0.06486276, 0.09296511, 0.1839048, 0.5440619" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_8x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00318281, 0.00589873, 0.0109321, 0.0202606, 0.0375491, 0.0695901" \
          );
          values ( \
            "0.1052818, 0.130589, 0.1604021, 0.2148941, 0.3149125, 0.4992737, 0.8400584, 1.470933", \
            "0.1123493, 0.1380042, 0.1682359, 0.2233088, 0.323947, 0.5088197, 0.8499708, 1.481077", \
            "0.150314, 0.1755999, 0.2056064, 0.2605918, 0.3614683, 0.5469172, 0.8887633, 1.520437", \
            "0.1997415, 0.2247322, 0.254478, 0.3091268, 0.4096758, 0.5949878, 0.9369612, 1.568974", \
            "0.2848663, 0.3153211, 0.3476815, 0.4019407, 0.5018513, 0.6865873, 1.028255, 1.660327", \
            "0.4124625, 0.4542505, 0.4983764, 0.5688435, 0.6768911, 0.8603629, 1.200987, 1.832452", \
            "0.4990428, 0.5481901, 0.6000483, 0.6826817, 0.8087387, 0.9988339, 1.338467, 1.969198", \
            "0.6062087, 0.6640045, 0.7250534, 0.8222295, 0.9700304, 1.187162, 1.527453, 2.156981" \
          );
        }
        rise_transition ("del_8x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00318281, 0.00589873, 0.0109321, 0.0202606, 0.0375491, 0.0695901" \
          );
          values ( \
            "0.09542279, 0.1281727, 0.1674282, 0.2399931, 0.3742136, 0.6226192, 1.082514, 1.934265", \
            "0.0953592, 0.1281343, 0.1674154, 0.2400004, 0.3742241, 0.6226247, 1.082516, 1.934265", \
            "0.09457421, 0.1277817, 0.1673046, 0.2399735, 0.374212, 0.6226146, 1.08253, 1.934278", \
            "0.1033689, 0.1323012, 0.1687684, 0.2395773, 0.3742133, 0.6226242, 1.082511, 1.934281", \
            "0.1342798, 0.1602093, 0.190958, 0.2524479, 0.3764842, 0.6226159, 1.082514, 1.934281", \
            "0.1855917, 0.2191086, 0.2540607, 0.3097741, 0.4141846, 0.6337755, 1.082507, 1.934282", \
            "0.2213095, 0.2599153, 0.299497, 0.3622068, 0.4615728, 0.6626643, 1.086889, 1.93428", \
            "0.2646895, 0.310018, 0.3558909, 0.4272162, 0.5362708, 0.7195738, 1.113274, 1.934267" \
          );
        }
        cell_fall ("del_8x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00318281, 0.00589873, 0.0109321, 0.0202606, 0.0375491, 0.0695901" \
          );
          values ( \
            "0.03140535, 0.03882447, 0.04755023, 0.06347777, 0.0926296, 0.1461901, 0.245024, 0.4279066", \
            "0.04040592, 0.04818269, 0.05716912, 0.07336242, 0.1027189, 0.1563879, 0.2552699, 0.4381767", \
            "0.05956883, 0.07004877, 0.08094867, 0.0987895, 0.1287557, 0.1829216, 0.2821222, 0.4652053", \
            "0.07109669, 0.08543196, 0.09997456, 0.1226207, 0.1575908, 0.2137933, 0.3136563, 0.4971137", \
            "0.07952769, 0.09994673, 0.1204604, 0.1518277, 0.1981072, 0.2661548, 0.371915, 0.5564907", \
            "0.07536994, 0.1052684, 0.1349669, 0.1798619, 0.2449396, 0.3368848, 0.4675323, 0.6660113", \
            "0.06254775, 0.0991066, 0.135175, 0.1893457, 0.267269, 0.3762723, 0.5277025, 0.7461369", \
            "0.03702477, 0.08195289, 0.1260034, 0.1917246, 0.2855222, 0.4155874, 0.5938427, 0.8417459" \
          );
        }
        fall_transition ("del_8x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00318281, 0.00589873, 0.0109321, 0.0202606, 0.0375491, 0.0695901" \
          );
          values ( \
            "0.01834229, 0.0278909, 0.03925777, 0.06005785, 0.09814497, 0.1682613, 0.2979555, 0.5382771", \
            "0.0187615, 0.02831519, 0.0396957, 0.06045682, 0.09842045, 0.168387, 0.2979902, 0.5382869", \
            "0.02738537, 0.03596653, 0.04575197, 0.06393028, 0.09974202, 0.1685557, 0.298129, 0.5383389", \
            "0.03959663, 0.04941628, 0.0599374, 0.07795245, 0.1098454, 0.1732436, 0.2986633, 0.5384434", \
            "0.06029544, 0.07262766, 0.08537628, 0.105901, 0.1394231, 0.1972301, 0.3105555, 0.54019", \
            "0.09436213, 0.1105435, 0.1271377, 0.1530096, 0.1926985, 0.2551114, 0.360882, 0.5660961", \
            "0.1191449, 0.1377734, 0.1567987, 0.186357, 0.231012, 0.2989011, 0.4080805, 0.6025261", \
            "0.1513957, 0.1727924, 0.1946648, 0.2285781, 0.279421, 0.3549961, 0.4712912, 0.6658831" \
          );
        }
      }
    }
  }
}
