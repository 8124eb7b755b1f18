/* written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner ref at commit a2890a22a9b4 */
library ("sky130_fd_sc_hd__nand2_1__ref") {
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
  lu_table_template ("del_10x11") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00131817, 0.00213634, 0.00388422, 0.00563211, 0.00912787, 0.016596, 0.0240641, 0.0390004, 0.102818, 0.166636" \
    );
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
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
      capacitance : 0.002434198611;
      rise_capacitance : 0.002433382778;
      fall_capacitance : 0.002435014444;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.002364834722;
      rise_capacitance : 0.002376031667;
      fall_capacitance : 0.002353637778;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "!(A&B)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131817, 0.00213634, 0.00388422, 0.00563211, 0.00912787, 0.016596, 0.0240641, 0.0390004, 0.102818, 0.166636" \
          );
          values ( \
            "0.03557748, 0.04414324, 0.05241722, 0.06961353, 0.08650312, 0.1199281, 0.1908214, 0.2615013, 0.402687, 1.005458, 1.608116", \
            "0.04603788, 0.0544643, 0.06276595, 0.08019564, 0.09734338, 0.1311706, 0.2025439, 0.2734721, 0.4149069, 1.017971, 1.620704", \
            "0.06735179, 0.07541583, 0.08347861, 0.1006468, 0.1177178, 0.1516081, 0.2232773, 0.2944428, 0.4361715, 1.039649, 1.642502", \
            "0.08679368, 0.09672008, 0.1051844, 0.1220849, 0.1390012, 0.172739, 0.2443926, 0.3156439, 0.4575387, 1.061328, 1.664285", \
            "0.1413756, 0.1570087, 0.1703774, 0.1943871, 0.2145646, 0.2488902, 0.3199892, 0.3910864, 0.5330328, 1.137363, 1.740589", \
            "0.1864712, 0.2067195, 0.2240043, 0.254857, 0.280606, 0.3233905, 0.3968089, 0.4675993, 0.609284, 1.213638, 1.81701", \
            "0.2548284, 0.2817793, 0.3047738, 0.3457399, 0.3797738, 0.4359524, 0.5285612, 0.6026431, 0.7437295, 1.347552, 1.950976", \
            "0.3158621, 0.3483957, 0.3762142, 0.425815, 0.4669964, 0.53479, 0.6458701, 0.7336446, 0.8789277, 1.481909, 2.085208", \
            "0.3725739, 0.4099251, 0.4419477, 0.4991834, 0.5467473, 0.6249801, 0.7527645, 0.8532661, 1.014379, 1.616601, 2.219664", \
            "0.4263873, 0.4679887, 0.5037739, 0.5678932, 0.621251, 0.709056, 0.8522477, 0.9645344, 1.143756, 1.751564, 2.354316" \
          );
        }
        rise_transition ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131817, 0.00213634, 0.00388422, 0.00563211, 0.00912787, 0.016596, 0.0240641, 0.0390004, 0.102818, 0.166636" \
          );
          values ( \
            "0.03005435, 0.04096064, 0.05186724, 0.07516703, 0.09846351, 0.1450615, 0.244608, 0.3441529, 0.543242, 1.393884, 2.24453", \
            "0.0300589, 0.04095999, 0.05186968, 0.07516814, 0.0984676, 0.1450628, 0.2446076, 0.3441529, 0.5432434, 1.393882, 2.244529", \
            "0.03387727, 0.04294492, 0.05273444, 0.075174, 0.09847051, 0.1450696, 0.2446123, 0.3441551, 0.5432436, 1.393884, 2.244529", \
            "0.04200416, 0.04942485, 0.05778572, 0.07769663, 0.09923057, 0.1450744, 0.244617, 0.3441596, 0.543245, 1.393884, 2.244529", \
            "0.06848335, 0.078058, 0.08658771, 0.1022019, 0.1183981, 0.1556374, 0.246195, 0.3441674, 0.5432491, 1.393884, 2.244529", \
            "0.09050682, 0.1024534, 0.1127842, 0.1318086, 0.1483852, 0.1794375, 0.2591583, 0.3490123, 0.5432535, 1.393882, 2.244529", \
            "0.1235196, 0.1392787, 0.1526871, 0.1767856, 0.1972367, 0.2322945, 0.2993765, 0.3770713, 0.5528125, 1.393884, 2.244529", \
            "0.1521503, 0.1713891, 0.187625, 0.2165033, 0.2406492, 0.281292, 0.3516778, 0.4193251, 0.5788745, 1.393885, 2.24453", \
            "0.1778584, 0.2003113, 0.2192343, 0.2526244, 0.2802868, 0.3262682, 0.4044921, 0.4701915, 0.6153995, 1.394495, 2.24453", \
            "0.2015496, 0.2269227, 0.2483504, 0.2860334, 0.3170693, 0.3682418, 0.4539873, 0.5246766, 0.6593061, 1.402649, 2.244529" \
          );
        }
        cell_fall ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131817, 0.00213634, 0.00388422, 0.00563211, 0.00912787, 0.016596, 0.0240641, 0.0390004, 0.102818, 0.166636" \
          );
          values ( \
            "0.0234413, 0.02834113, 0.03314712, 0.0432802, 0.05333484, 0.07335959, 0.1160272, 0.1586463, 0.2438499, 0.6078052, 0.9717407", \
            "0.03119004, 0.03618105, 0.04108099, 0.05136756, 0.06152365, 0.08166803, 0.1244467, 0.167118, 0.2523718, 0.6163781, 0.9803261", \
            "0.04117471, 0.04837831, 0.05465415, 0.06613108, 0.07629665, 0.09649727, 0.1393656, 0.182088, 0.2673929, 0.6314666, 0.9954312", \
            "0.04698904, 0.05606341, 0.0639481, 0.07833174, 0.09059372, 0.1115761, 0.1544212, 0.1971506, 0.2824736, 0.6465769, 1.010553", \
            "0.05547668, 0.06950833, 0.08165142, 0.1036766, 0.1223256, 0.1536966, 0.2067378, 0.2504873, 0.3356332, 0.6996093, 1.063565", \
            "0.05565342, 0.07358191, 0.08906318, 0.117036, 0.1406476, 0.1802083, 0.2466414, 0.3002867, 0.3893335, 0.7528508, 1.116709", \
            "0.04671949, 0.07033294, 0.09066577, 0.1272952, 0.1580649, 0.2094182, 0.2951277, 0.3638473, 0.4757176, 0.8464876, 1.209993", \
            "0.03130476, 0.05972956, 0.08418182, 0.1281619, 0.1650486, 0.2264475, 0.328502, 0.4099846, 0.5420358, 0.9407033, 1.303644", \
            "0.0119947, 0.04463425, 0.07271614, 0.1232369, 0.1655801, 0.2359372, 0.3525465, 0.445392, 0.5953794, 1.03545, 1.397651", \
            "-0.009990203, 0.02644159, 0.05781675, 0.1142706, 0.1615799, 0.2401256, 0.3700619, 0.4732806, 0.6396382, 1.125058, 1.492005" \
          );
        }
        fall_transition ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131817, 0.00213634, 0.00388422, 0.00563211, 0.00912787, 0.016596, 0.0240641, 0.0390004, 0.102818, 0.166636" \
          );
          values ( \
            "0.01790611, 0.02405908, 0.0302074, 0.04333145, 0.05644938, 0.08267774, 0.1387025, 0.1947207, 0.3067548, 0.7854303, 1.264107", \
            "0.01920576, 0.02464749, 0.03038077, 0.04332647, 0.05645181, 0.0826807, 0.1387032, 0.1947214, 0.306756, 0.7854301, 1.264106", \
            "0.02780633, 0.03322911, 0.03764736, 0.04788907, 0.05913741, 0.08332443, 0.1387052, 0.1947243, 0.3067591, 0.7854325, 1.264107", \
            "0.03521621, 0.04138712, 0.04694367, 0.05741456, 0.06695478, 0.08837032, 0.1396253, 0.1947312, 0.3067632, 0.7854352, 1.264109", \
            "0.05727929, 0.06589768, 0.07351874, 0.0875406, 0.09983534, 0.1214354, 0.1626453, 0.2084258, 0.309977, 0.7854396, 1.26411", \
            "0.07588419, 0.08660397, 0.09588869, 0.1129375, 0.1276043, 0.1529836, 0.1982697, 0.238521, 0.3284433, 0.7854377, 1.26411", \
            "0.104183, 0.1180695, 0.129956, 0.1514752, 0.1697657, 0.2009346, 0.2551587, 0.3010656, 0.3822512, 0.7941068, 1.264113", \
            "0.1293448, 0.1459648, 0.1601214, 0.1855668, 0.2070296, 0.2432812, 0.3055212, 0.3573706, 0.4462367, 0.8236671, 1.268651", \
            "0.1524257, 0.1715346, 0.1877545, 0.2167787, 0.2411275, 0.281986, 0.3515233, 0.4088813, 0.5059883, 0.866895, 1.288301", \
            "0.1740746, 0.1954501, 0.2135916, 0.2459307, 0.2729529, 0.3180933, 0.3943872, 0.4568727, 0.5617674, 0.919747, 1.319454" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131817, 0.00213634, 0.00388422, 0.00563211, 0.00912787, 0.016596, 0.0240641, 0.0390004, 0.102818, 0.166636" \
          );
          values ( \
            "0.04734876, 0.05545941, 0.06345362, 0.0803305, 0.09706777, 0.1303623, 0.2011683, 0.2718252, 0.4130044, 1.015795, 1.618465", \
            "0.05837967, 0.06658871, 0.07468014, 0.09173691, 0.1086124, 0.1420918, 0.2131197, 0.2838931, 0.4251858, 1.028105, 1.630807", \
            "0.07959846, 0.08772937, 0.09577736, 0.1128074, 0.1297036, 0.1632628, 0.2344521, 0.3053385, 0.4467713, 1.049893, 1.652649", \
            "0.1014925, 0.1095314, 0.117501, 0.1344389, 0.1512786, 0.1847976, 0.2560057, 0.3269386, 0.4684506, 1.071717, 1.674524", \
            "0.1654135, 0.1778923, 0.1889857, 0.2098921, 0.2281276, 0.2614093, 0.3323426, 0.403204, 0.5447346, 1.148226, 1.751155", \
            "0.2181767, 0.2341253, 0.2484159, 0.2751028, 0.2982047, 0.3377689, 0.4094119, 0.4800774, 0.6214424, 1.224891, 1.827871", \
            "0.2976476, 0.3188009, 0.3377111, 0.3729738, 0.4033982, 0.455139, 0.54302, 0.6153654, 0.7562938, 1.359312, 1.962266", \
            "0.3680141, 0.3935677, 0.416459, 0.4590822, 0.495829, 0.5581471, 0.6633791, 0.748156, 0.8916737, 1.494017, 2.096835", \
            "0.4328384, 0.4622579, 0.4886462, 0.5378402, 0.5802376, 0.652089, 0.7730335, 0.8700196, 1.027391, 1.628952, 2.231556", \
            "0.493852, 0.5267613, 0.5563125, 0.6114622, 0.6590245, 0.739619, 0.8750657, 0.9833587, 1.158332, 1.76409, 2.366418" \
          );
        }
        rise_transition ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131817, 0.00213634, 0.00388422, 0.00563211, 0.00912787, 0.016596, 0.0240641, 0.0390004, 0.102818, 0.166636" \
          );
          values ( \
            "0.03989758, 0.05088657, 0.06185612, 0.08525685, 0.1086357, 0.1553593, 0.2550755, 0.354736, 0.5539832, 1.404943, 2.255745", \
            "0.0399019, 0.05089008, 0.06185764, 0.08525829, 0.1086359, 0.155352, 0.2550749, 0.3547374, 0.5539842, 1.404945, 2.255745", \
            "0.04105037, 0.0513037, 0.06186528, 0.08526612, 0.1086432, 0.1553562, 0.2550704, 0.3547326, 0.5539805, 1.404946, 2.255748", \
            "0.0463064, 0.05537554, 0.0648997, 0.08634675, 0.1088005, 0.1553659, 0.255077, 0.3547345, 0.5539819, 1.404947, 2.255749", \
            "0.0721193, 0.08139466, 0.0897651, 0.1061608, 0.1240786, 0.16339, 0.2560084, 0.3547419, 0.5539864, 1.404942, 2.25575", \
            "0.09451941, 0.105979, 0.1160598, 0.1349236, 0.1513155, 0.1846179, 0.2672618, 0.3585362, 0.5539864, 1.404944, 2.25575", \
            "0.1285081, 0.1433631, 0.1563232, 0.179997, 0.2003056, 0.2353046, 0.3047494, 0.3844753, 0.5623194, 1.404943, 2.255751", \
            "0.1582513, 0.1762812, 0.1918607, 0.2200231, 0.2438857, 0.2843528, 0.3547524, 0.424823, 0.5870237, 1.404945, 2.255751", \
            "0.1851136, 0.2060856, 0.224132, 0.2565399, 0.2837609, 0.3294443, 0.4075618, 0.4739936, 0.6222571, 1.405387, 2.255751", \
            "0.2098217, 0.2335563, 0.2539266, 0.2904183, 0.3208698, 0.3715499, 0.4571051, 0.527803, 0.6649663, 1.412992, 2.25575" \
          );
        }
        cell_fall ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131817, 0.00213634, 0.00388422, 0.00563211, 0.00912787, 0.016596, 0.0240641, 0.0390004, 0.102818, 0.166636" \
          );
          values ( \
            "0.02783966, 0.03266083, 0.0374199, 0.04749787, 0.05752415, 0.07752012, 0.1201632, 0.1627729, 0.2479675, 0.6119135, 0.9758467", \
            "0.03548012, 0.04042192, 0.0452701, 0.05547808, 0.06558451, 0.08567285, 0.1283999, 0.1710487, 0.2562819, 0.6202663, 0.9842088", \
            "0.04559311, 0.05169453, 0.05728413, 0.06825527, 0.07849189, 0.09872498, 0.1416029, 0.1843237, 0.2696249, 0.6336914, 0.9976538", \
            "0.05250299, 0.05991559, 0.06655162, 0.07916559, 0.090572, 0.1115531, 0.1546181, 0.1974303, 0.2828215, 0.64699, 1.010981", \
            "0.06497971, 0.07647751, 0.0865857, 0.1051902, 0.1211991, 0.1487542, 0.1983012, 0.2426748, 0.3285624, 0.6933018, 1.057439", \
            "0.06868955, 0.08361838, 0.09665468, 0.1204675, 0.1407381, 0.175059, 0.2340411, 0.2840383, 0.3737067, 0.7393545, 1.103725", \
            "0.06506462, 0.08520944, 0.1026809, 0.1343279, 0.1610572, 0.2058372, 0.2810845, 0.3422324, 0.4455497, 0.8193611, 1.184346", \
            "0.05400168, 0.07879359, 0.1001938, 0.1387803, 0.1711781, 0.2251583, 0.3150145, 0.387066, 0.5055083, 0.8986394, 1.26451", \
            "0.03832819, 0.06735361, 0.09234512, 0.1372626, 0.1748553, 0.2372119, 0.3403934, 0.4225447, 0.556009, 0.9767098, 1.344217", \
            "0.01942463, 0.0523756, 0.0807102, 0.1315236, 0.1739331, 0.2440882, 0.3596383, 0.4512124, 0.5989937, 1.049728, 1.42347" \
          );
        }
        fall_transition ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131817, 0.00213634, 0.00388422, 0.00563211, 0.00912787, 0.016596, 0.0240641, 0.0390004, 0.102818, 0.166636" \
          );
          values ( \
            "0.01791549, 0.02406185, 0.03020716, 0.04333141, 0.05644989, 0.08267812, 0.1387024, 0.1947206, 0.3067549, 0.7854303, 1.264107", \
            "0.01837852, 0.0242351, 0.03026696, 0.04334138, 0.05645259, 0.08268049, 0.1387037, 0.194722, 0.3067565, 0.7854303, 1.264106", \
            "0.02368092, 0.0289496, 0.03404227, 0.04568377, 0.05786347, 0.0830667, 0.1387064, 0.1947235, 0.3067584, 0.7854327, 1.264107", \
            "0.02956669, 0.03501126, 0.04027173, 0.05128454, 0.06227128, 0.08585461, 0.1393456, 0.1947321, 0.3067642, 0.785435, 1.264109", \
            "0.04830796, 0.05512533, 0.0615402, 0.07382587, 0.0852154, 0.1069214, 0.1530243, 0.2028448, 0.3089549, 0.7854402, 1.264112", \
            "0.0645474, 0.07282143, 0.08029593, 0.09451431, 0.1072545, 0.1304766, 0.1764681, 0.2216863, 0.3198595, 0.7854374, 1.264113", \
            "0.09027462, 0.1004683, 0.1096468, 0.1268735, 0.1420569, 0.1688565, 0.2186104, 0.2645068, 0.354166, 0.791422, 1.264112", \
            "0.1139745, 0.1257498, 0.1363314, 0.1561645, 0.173512, 0.2038008, 0.258378, 0.3067939, 0.3975864, 0.8090241, 1.268046", \
            "0.1363843, 0.1495527, 0.1613565, 0.183476, 0.2027773, 0.2362398, 0.2957088, 0.3472409, 0.4409138, 0.8359069, 1.279841", \
            "0.1579031, 0.1722526, 0.1851558, 0.2093567, 0.2304375, 0.2668613, 0.3309721, 0.3857768, 0.4832671, 0.8698776, 1.298496" \
          );
        }
      }
    }
  }
}
