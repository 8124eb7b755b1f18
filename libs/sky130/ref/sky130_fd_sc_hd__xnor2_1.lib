/* written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner ref at commit a2890a22a9b4 */
library ("sky130_fd_sc_hd__xnor2_1__ref") {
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
  lu_table_template ("del_6x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00171737, 0.00589873, 0.0202606, 0.0695901" \
    );
  }
  lu_table_template ("del_8x8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00171737, 0.00380805, 0.00589873, 0.0130797, 0.0202606, 0.0449254, 0.0695901" \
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
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00589873, 0.0202606, 0.0695901" \
          );
          values ( \
            "0.08749348, 0.100897, 0.142751, 0.2792756, 0.7449408", \
            "0.09529125, 0.1086584, 0.1505327, 0.2872261, 0.7529052", \
            "0.119259, 0.1325091, 0.1743811, 0.3118654, 0.7781035", \
            "0.1661629, 0.1801118, 0.2226059, 0.3610587, 0.8282764", \
            "0.1933105, 0.2088848, 0.2528204, 0.3910712, 0.8594227", \
            "0.1930071, 0.2106333, 0.2568485, 0.3952097, 0.8634443" \
          );
        }
        rise_transition ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00589873, 0.0202606, 0.0695901" \
          );
          values ( \
            "0.03373727, 0.04909642, 0.1035191, 0.2944177, 0.9518798", \
            "0.03375248, 0.0491248, 0.103537, 0.294449, 0.9519557", \
            "0.03430516, 0.04949166, 0.1036186, 0.2944559, 0.9519596", \
            "0.03889301, 0.05326818, 0.1055915, 0.2951762, 0.9519613", \
            "0.0474126, 0.06038529, 0.1092367, 0.2959151, 0.9527378", \
            "0.0561267, 0.06857207, 0.1140239, 0.2967503, 0.9532431" \
          );
        }
        cell_fall ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00589873, 0.0202606, 0.0695901" \
          );
          values ( \
            "0.1038938, 0.1138615, 0.1419686, 0.2260541, 0.5078641", \
            "0.1151813, 0.1251452, 0.1532577, 0.237349, 0.5191581", \
            "0.1578474, 0.1677559, 0.1958508, 0.2800527, 0.5619501", \
            "0.2962804, 0.3073362, 0.3369758, 0.4220932, 0.7041449", \
            "0.4755689, 0.4896531, 0.5243557, 0.6125043, 0.8950543", \
            "0.6224427, 0.6390394, 0.6787889, 0.7709735, 1.053496" \
          );
        }
        fall_transition ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00589873, 0.0202606, 0.0695901" \
          );
          values ( \
            "0.02599143, 0.03491843, 0.06457824, 0.1691282, 0.5382795", \
            "0.02600959, 0.03492968, 0.06458587, 0.1691317, 0.5382815", \
            "0.02621637, 0.03514491, 0.06467545, 0.169148, 0.5382863", \
            "0.03221307, 0.04038863, 0.06819237, 0.1701152, 0.538323", \
            "0.04452338, 0.05285283, 0.07854483, 0.1744077, 0.5392376", \
            "0.05496534, 0.06386797, 0.08930336, 0.1796988, 0.5402468" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_8x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00380805, 0.00589873, 0.0130797, 0.0202606, 0.0449254, 0.0695901" \
          );
          values ( \
            "0.1180215, 0.1431316, 0.1854429, 0.2272944, 0.369862, 0.5117806, 0.99803, 1.483741", \
            "0.1281624, 0.1535288, 0.1962216, 0.2383533, 0.3814113, 0.5235485, 1.010077, 1.495884", \
            "0.1669578, 0.1921999, 0.2348177, 0.2769958, 0.4204505, 0.5629442, 1.050168, 1.536275", \
            "0.233778, 0.2590367, 0.3015834, 0.3436772, 0.4869929, 0.6295023, 1.117005, 1.603393", \
            "0.2939577, 0.3228617, 0.3680444, 0.4102348, 0.5536023, 0.6961028, 1.183662, 1.67016", \
            "0.3879788, 0.4223825, 0.4750118, 0.5228152, 0.6699833, 0.8126767, 1.300405, 1.787008", \
            "0.4723229, 0.5122217, 0.5721675, 0.6256314, 0.7852873, 0.929017, 1.417183, 1.90391", \
            "0.622707, 0.6730196, 0.7472588, 0.8119529, 0.9981864, 1.157572, 1.650474, 2.137669" \
          );
        }
        rise_transition ("del_8x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00380805, 0.00589873, 0.0130797, 0.0202606, 0.0449254, 0.0695901" \
          );
          values ( \
            "0.09552579, 0.1282168, 0.1841594, 0.2399946, 0.4314289, 0.6226182, 1.278642, 1.934264", \
            "0.09550306, 0.1281933, 0.1841594, 0.2400034, 0.4314398, 0.6226247, 1.278643, 1.934265", \
            "0.09546275, 0.128176, 0.1841481, 0.2399864, 0.4314286, 0.6226167, 1.278657, 1.934277", \
            "0.1036428, 0.1335341, 0.1863709, 0.2404117, 0.4314352, 0.6226238, 1.278642, 1.934282", \
            "0.1190295, 0.1471761, 0.1965866, 0.247892, 0.431983, 0.6226225, 1.278642, 1.934281", \
            "0.146395, 0.1763151, 0.2247374, 0.27157, 0.4439615, 0.626351, 1.278639, 1.934282", \
            "0.1733304, 0.2049705, 0.2551509, 0.3027927, 0.4653078, 0.6397619, 1.278633, 1.934282", \
            "0.2243024, 0.2598645, 0.3144873, 0.3648945, 0.525584, 0.6853364, 1.291033, 1.934336" \
          );
        }
        cell_fall ("del_8x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00380805, 0.00589873, 0.0130797, 0.0202606, 0.0449254, 0.0695901" \
          );
          values ( \
            "0.03779703, 0.04565837, 0.05850469, 0.07098035, 0.1128519, 0.154207, 0.2954137, 0.4362989", \
            "0.04674483, 0.05467998, 0.06760606, 0.08012492, 0.1220406, 0.163403, 0.3046236, 0.4455108", \
            "0.06914394, 0.07854835, 0.09284586, 0.1059307, 0.1482329, 0.189761, 0.3311755, 0.4721296", \
            "0.09063679, 0.1042321, 0.1240295, 0.1411972, 0.1909366, 0.2345788, 0.3768498, 0.5180823", \
            "0.1019018, 0.1191306, 0.1441005, 0.1655239, 0.2252918, 0.2748434, 0.4221243, 0.5638079", \
            "0.1096125, 0.1323725, 0.1651628, 0.1931113, 0.2697561, 0.330889, 0.4980092, 0.643029", \
            "0.1084932, 0.1361286, 0.1758497, 0.2095477, 0.3012775, 0.37354, 0.5635648, 0.7196564", \
            "0.09092793, 0.127318, 0.1793314, 0.2231994, 0.3415188, 0.4336158, 0.669245, 0.8515347" \
          );
        }
        fall_transition ("del_8x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00380805, 0.00589873, 0.0130797, 0.0202606, 0.0449254, 0.0695901" \
          );
          values ( \
            "0.02432025, 0.03379507, 0.04976305, 0.06557703, 0.1195924, 0.173512, 0.358666, 0.5437784", \
            "0.02445524, 0.0339659, 0.04994481, 0.06574162, 0.1196763, 0.1735515, 0.3586681, 0.5437762", \
            "0.03112956, 0.03988406, 0.05400979, 0.06856304, 0.1203066, 0.1735922, 0.3586784, 0.54378", \
            "0.04777894, 0.05793091, 0.07332464, 0.08758059, 0.1337167, 0.1817894, 0.3593499, 0.5437882", \
            "0.06293639, 0.07496819, 0.09260297, 0.1082315, 0.1558607, 0.2006364, 0.3667149, 0.5453656", \
            "0.08684628, 0.1017629, 0.1233192, 0.1418151, 0.1949128, 0.2414756, 0.3945239, 0.5607975", \
            "0.1087719, 0.1262193, 0.1511899, 0.1723977, 0.231671, 0.2815149, 0.4345389, 0.5890507", \
            "0.1493444, 0.1710292, 0.2018934, 0.2278462, 0.2987285, 0.3560736, 0.5195837, 0.669067" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00589873, 0.0202606, 0.0695901" \
          );
          values ( \
            "0.08623218, 0.0996302, 0.1413053, 0.2772072, 0.7423524", \
            "0.09386749, 0.1071951, 0.148892, 0.2851078, 0.7502903", \
            "0.1209581, 0.134127, 0.1758207, 0.3131508, 0.7791596", \
            "0.1654866, 0.1792743, 0.2216091, 0.3607418, 0.828024", \
            "0.1866748, 0.2020635, 0.2453543, 0.3834202, 0.8529688", \
            "0.180715, 0.1983009, 0.2437343, 0.3813902, 0.8502832" \
          );
        }
        rise_transition ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00589873, 0.0202606, 0.0695901" \
          );
          values ( \
            "0.03374595, 0.04910989, 0.1035452, 0.2944524, 0.9519595", \
            "0.03376323, 0.04913801, 0.1035509, 0.2944524, 0.9519596", \
            "0.03471395, 0.04972856, 0.1037029, 0.2944597, 0.9519601", \
            "0.03925531, 0.05361306, 0.106137, 0.296207, 0.9519654", \
            "0.0489706, 0.06129619, 0.1093949, 0.2967104, 0.9539631", \
            "0.05849982, 0.07015202, 0.1143176, 0.2972143, 0.9548354" \
          );
        }
        cell_fall ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00589873, 0.0202606, 0.0695901" \
          );
          values ( \
            "0.1011558, 0.1095113, 0.1349121, 0.2164005, 0.4967404", \
            "0.1105471, 0.1189296, 0.1444345, 0.2260485, 0.5064441", \
            "0.15184, 0.1604048, 0.1862636, 0.2680898, 0.5483988", \
            "0.2822213, 0.2924707, 0.320915, 0.404553, 0.6845614", \
            "0.4478033, 0.4611846, 0.4952302, 0.582536, 0.863956", \
            "0.5837398, 0.5996386, 0.6390373, 0.7311827, 1.012353" \
          );
        }
        fall_transition ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00589873, 0.0202606, 0.0695901" \
          );
          values ( \
            "0.03060248, 0.03997992, 0.07010646, 0.1745293, 0.5437847", \
            "0.0307741, 0.04011712, 0.07016754, 0.1745399, 0.543782", \
            "0.03122099, 0.04044665, 0.07023896, 0.1745479, 0.5437866", \
            "0.0354014, 0.04419512, 0.07320152, 0.1755039, 0.5438056", \
            "0.04518159, 0.05487739, 0.08229832, 0.17852, 0.5436418", \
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
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00380805, 0.00589873, 0.0130797, 0.0202606, 0.0449254, 0.0695901" \
          );
          values ( \
            "0.1052818, 0.130589, 0.1730099, 0.2148941, 0.357425, 0.4992737, 0.9853384, 1.470933", \
            "0.1123493, 0.1380042, 0.1810008, 0.2233088, 0.3666219, 0.5088197, 0.99533, 1.481077", \
            "0.150314, 0.1755999, 0.2183232, 0.2605918, 0.4042842, 0.5469172, 1.034307, 1.520437", \
            "0.2214311, 0.2464277, 0.2886437, 0.330572, 0.4736821, 0.6161656, 1.103741, 1.59018", \
            "0.2848663, 0.3153211, 0.3603915, 0.4019407, 0.544418, 0.6865873, 1.173862, 1.660327", \
            "0.3790035, 0.417907, 0.4751156, 0.5246617, 0.6695534, 0.8110982, 1.297501, 1.783733", \
            "0.4612613, 0.5072323, 0.5747869, 0.6331082, 0.7956156, 0.9365681, 1.421907, 1.907739", \
            "0.6062087, 0.6640045, 0.7489891, 0.8222295, 1.02501, 1.187162, 1.672198, 2.156981" \
          );
        }
        rise_transition ("del_8x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00380805, 0.00589873, 0.0130797, 0.0202606, 0.0449254, 0.0695901" \
          );
          values ( \
            "0.09542279, 0.1281727, 0.1841494, 0.2399931, 0.4314299, 0.6226192, 1.278643, 1.934265", \
            "0.0953592, 0.1281343, 0.1841448, 0.2400004, 0.4314397, 0.6226247, 1.278643, 1.934265", \
            "0.09457421, 0.1277817, 0.1840678, 0.2399735, 0.4314291, 0.6226146, 1.278658, 1.934278", \
            "0.1097085, 0.1372828, 0.1875921, 0.2405888, 0.4314205, 0.6226182, 1.278639, 1.934282", \
            "0.1342798, 0.1602093, 0.2046286, 0.2524479, 0.4319147, 0.6226159, 1.278642, 1.934281", \
            "0.1718558, 0.2035522, 0.2499433, 0.2910608, 0.4503792, 0.6272016, 1.278641, 1.93428", \
            "0.2057777, 0.2420781, 0.2942612, 0.3394574, 0.4844604, 0.6480388, 1.278631, 1.934282", \
            "0.2646895, 0.310018, 0.3735754, 0.4272162, 0.577504, 0.7195738, 1.294801, 1.934267" \
          );
        }
        cell_fall ("del_8x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00380805, 0.00589873, 0.0130797, 0.0202606, 0.0449254, 0.0695901" \
          );
          values ( \
            "0.03140535, 0.03882447, 0.05123793, 0.06347777, 0.1049948, 0.1461901, 0.2871425, 0.4279066", \
            "0.04040592, 0.04818269, 0.06093605, 0.07336242, 0.1151241, 0.1563879, 0.2973971, 0.4381767", \
            "0.05956883, 0.07004877, 0.08525848, 0.0987895, 0.1413185, 0.1829216, 0.3243114, 0.4652053", \
            "0.07418246, 0.09003763, 0.1122544, 0.1308709, 0.1827587, 0.2271054, 0.369707, 0.5109765", \
            "0.07952769, 0.09994673, 0.1282926, 0.1518277, 0.215195, 0.2661548, 0.4146245, 0.5564907", \
            "0.07824844, 0.1056155, 0.1432576, 0.1742143, 0.2561932, 0.3197614, 0.4896691, 0.6353003", \
            "0.06905469, 0.1026923, 0.1485895, 0.186083, 0.2845294, 0.3599561, 0.5541016, 0.711367", \
            "0.03702477, 0.08195289, 0.1426108, 0.1917246, 0.3191594, 0.4155874, 0.6572963, 0.8417459" \
          );
        }
        fall_transition ("del_8x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00380805, 0.00589873, 0.0130797, 0.0202606, 0.0449254, 0.0695901" \
          );
          values ( \
            "0.01834229, 0.0278909, 0.04407295, 0.06005785, 0.1143154, 0.1682613, 0.3532808, 0.5382771", \
            "0.0187615, 0.02831519, 0.04450718, 0.06045682, 0.1145452, 0.168387, 0.3533034, 0.5382869", \
            "0.02738537, 0.03596653, 0.04980149, 0.06393028, 0.1153794, 0.1685557, 0.3534075, 0.5383389", \
            "0.04468853, 0.05504942, 0.07050266, 0.08455458, 0.1298864, 0.1773543, 0.354269, 0.5385129", \
            "0.06029544, 0.07262766, 0.09037296, 0.105901, 0.1529664, 0.1972301, 0.3619408, 0.54019", \
            "0.0851337, 0.1003687, 0.1219887, 0.1403815, 0.1928726, 0.2389124, 0.3905103, 0.5560672", \
            "0.1081593, 0.12576, 0.1506736, 0.1717108, 0.2302695, 0.2795464, 0.4313437, 0.5848291", \
            "0.1513957, 0.1727924, 0.2031001, 0.2285781, 0.2983484, 0.3549961, 0.5171726, 0.6658831" \
          );
        }
      }
    }
  }
}
