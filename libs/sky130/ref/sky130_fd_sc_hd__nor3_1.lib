/* written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner ref at commit a2890a22a9b4 */
library ("sky130_fd_sc_hd__nor3_1__ref") {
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
  lu_table_template ("del_9x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00159821, 0.00510857, 0.0107189, 0.0163292, 0.0342621, 0.052195" \
    );
  }
  lu_table_template ("del_9x8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00159821, 0.00335339, 0.00510857, 0.0107189, 0.0163292, 0.0342621, 0.052195" \
    );
  }
  lu_table_template ("del_10x10") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00104911, 0.00159821, 0.00335339, 0.00510857, 0.0107189, 0.0163292, 0.0252956, 0.0342621, 0.052195" \
    );
  }
  cell ("sky130_fd_sc_hd__nor3_1") {
    area : 5.0048;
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
      capacitance : 0.0025331725;
      rise_capacitance : 0.002531983333;
      fall_capacitance : 0.002534361667;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.002662391667;
      rise_capacitance : 0.002661638889;
      fall_capacitance : 0.002663144444;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("C") {
      direction : "input";
      capacitance : 0.002462093333;
      rise_capacitance : 0.002461383333;
      fall_capacitance : 0.002462803333;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "!(A|B|C)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_9x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00510857, 0.0107189, 0.0163292, 0.0342621, 0.052195" \
          );
          values ( \
            "0.1612613, 0.1964674, 0.3060396, 0.4780733, 0.6489534, 1.193056, 1.736177", \
            "0.1684682, 0.2035925, 0.3139068, 0.4871872, 0.6588817, 1.204248, 1.747902", \
            "0.1867693, 0.221451, 0.3310525, 0.5043324, 0.6764037, 1.222861, 1.767163", \
            "0.2051195, 0.2396071, 0.3487432, 0.5216586, 0.6936543, 1.240449, 1.785129", \
            "0.2664902, 0.3007602, 0.4092074, 0.5813758, 0.7529098, 1.299349, 1.84433", \
            "0.3220146, 0.3591864, 0.468004, 0.639841, 0.8111246, 1.357054, 1.901858", \
            "0.40804, 0.4493744, 0.5683692, 0.7409867, 0.9120766, 1.457506, 2.00198", \
            "0.4865816, 0.5322689, 0.6605345, 0.8414613, 1.012574, 1.557827, 2.10211", \
            "0.6282388, 0.6831645, 0.8305514, 1.030267, 1.211711, 1.758308, 2.302513" \
          );
        }
        rise_transition ("del_9x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00510857, 0.0107189, 0.0163292, 0.0342621, 0.052195" \
          );
          values ( \
            "0.1360722, 0.1802997, 0.3212245, 0.5459624, 0.7705075, 1.487924, 2.205211", \
            "0.136111, 0.1803088, 0.3212403, 0.5459644, 0.7705011, 1.487918, 2.205207", \
            "0.1361433, 0.1803324, 0.3212466, 0.5459731, 0.7705153, 1.487913, 2.205198", \
            "0.1362195, 0.1803593, 0.3212523, 0.5459806, 0.7705157, 1.487925, 2.205202", \
            "0.1407838, 0.182617, 0.3213391, 0.5459885, 0.7705213, 1.487929, 2.205214", \
            "0.1522032, 0.1921217, 0.3250908, 0.5460395, 0.7705244, 1.48793, 2.205213", \
            "0.1745988, 0.2150162, 0.3407793, 0.5530128, 0.771847, 1.48793, 2.205213", \
            "0.1966123, 0.2372771, 0.3630549, 0.567242, 0.7806319, 1.487931, 2.205214", \
            "0.2425662, 0.2839561, 0.4114953, 0.6091652, 0.8116023, 1.496024, 2.205226" \
          );
        }
        cell_fall ("del_9x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00510857, 0.0107189, 0.0163292, 0.0342621, 0.052195" \
          );
          values ( \
            "0.02245772, 0.02733241, 0.04199129, 0.06405004, 0.08538982, 0.1519553, 0.217697", \
            "0.03240816, 0.03696559, 0.05120311, 0.07307386, 0.09435297, 0.1608777, 0.2266265", \
            "0.04719575, 0.05302288, 0.0680218, 0.08934287, 0.1104591, 0.1768818, 0.2426071", \
            "0.05718605, 0.06441706, 0.08305738, 0.1059837, 0.1268226, 0.1930405, 0.2587311", \
            "0.07765187, 0.08851354, 0.1166782, 0.1512959, 0.1794846, 0.2502745, 0.3156175", \
            "0.08774049, 0.1014625, 0.1370644, 0.1807979, 0.2163091, 0.304258, 0.3730832", \
            "0.09394113, 0.1117799, 0.1581421, 0.2150417, 0.2611387, 0.3747304, 0.4628025", \
            "0.09179445, 0.1131601, 0.1687614, 0.2369203, 0.2920305, 0.4273734, 0.5319118", \
            "0.07326751, 0.1007473, 0.1723192, 0.2598898, 0.3304859, 0.5030175, 0.6355513" \
          );
        }
        fall_transition ("del_9x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00510857, 0.0107189, 0.0163292, 0.0342621, 0.052195" \
          );
          values ( \
            "0.02032531, 0.02612679, 0.04361031, 0.07036933, 0.09674313, 0.1807793, 0.2649419", \
            "0.0209287, 0.02601739, 0.04294208, 0.06998378, 0.09650129, 0.1807083, 0.2649221", \
            "0.02942416, 0.03344751, 0.04663538, 0.07057803, 0.09616452, 0.1806285, 0.2648985", \
            "0.03739079, 0.04237977, 0.0552478, 0.07594594, 0.09908574, 0.1804941, 0.2648728", \
            "0.05923218, 0.06667531, 0.08572084, 0.1090514, 0.1282074, 0.193812, 0.2692106", \
            "0.07711483, 0.08652941, 0.1103624, 0.1392769, 0.1628022, 0.2236616, 0.2896511", \
            "0.1044581, 0.1167225, 0.1474629, 0.1842926, 0.2140267, 0.2878228, 0.3465564", \
            "0.1289129, 0.1436754, 0.1803825, 0.2238898, 0.2587933, 0.3449056, 0.4123723", \
            "0.1729598, 0.1921898, 0.2392992, 0.294233, 0.3378104, 0.4444912, 0.5274519" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00335339, 0.00510857, 0.0107189, 0.0163292, 0.0342621, 0.052195" \
          );
          values ( \
            "0.1557805, 0.1910105, 0.2461238, 0.3004842, 0.4722892, 0.6429793, 1.186683, 1.729563", \
            "0.1606651, 0.1957828, 0.2512122, 0.3060683, 0.4792793, 0.6508921, 1.196027, 1.73951", \
            "0.1780103, 0.212622, 0.2675065, 0.3220709, 0.4952367, 0.6672455, 1.213564, 1.757753", \
            "0.1964302, 0.2308256, 0.2854116, 0.3397356, 0.5124574, 0.6843543, 1.231001, 1.775588", \
            "0.2613905, 0.2956629, 0.3498991, 0.403896, 0.5757715, 0.7471059, 1.293221, 1.838055", \
            "0.3208186, 0.359869, 0.4149428, 0.4689149, 0.640573, 0.8116741, 1.35723, 1.901843", \
            "0.4124734, 0.4578364, 0.5226848, 0.582128, 0.7546165, 0.9256874, 1.470877, 2.015164", \
            "0.4947121, 0.5470932, 0.6199862, 0.6853036, 0.8686299, 1.039954, 1.585231, 2.129399", \
            "0.6403178, 0.7060935, 0.7956602, 0.8736063, 1.08463, 1.268014, 1.814408, 2.358728" \
          );
        }
        rise_transition ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00335339, 0.00510857, 0.0107189, 0.0163292, 0.0342621, 0.052195" \
          );
          values ( \
            "0.1360551, 0.1802939, 0.2508216, 0.3212242, 0.5459625, 0.7705075, 1.487924, 2.205211", \
            "0.136085, 0.1802996, 0.2508243, 0.32124, 0.5459643, 0.7705011, 1.487918, 2.205207", \
            "0.1361137, 0.180319, 0.2508393, 0.3212476, 0.5459728, 0.7705148, 1.487913, 2.205198", \
            "0.1362111, 0.1803542, 0.2508481, 0.3212528, 0.5459806, 0.7705154, 1.487925, 2.205202", \
            "0.1438176, 0.1843888, 0.2515644, 0.3213811, 0.5459871, 0.770519, 1.487929, 2.205215", \
            "0.1604498, 0.1979927, 0.2612401, 0.3268156, 0.54604, 0.770524, 1.48793, 2.205213", \
            "0.1931029, 0.2317309, 0.288313, 0.3484883, 0.5547725, 0.7714897, 1.487928, 2.205215", \
            "0.2239058, 0.2632576, 0.3234215, 0.3796888, 0.5735296, 0.7822679, 1.48793, 2.205214", \
            "0.2834169, 0.3260108, 0.38903, 0.4488292, 0.6306258, 0.8225752, 1.495172, 2.205214" \
          );
        }
        cell_fall ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00335339, 0.00510857, 0.0107189, 0.0163292, 0.0342621, 0.052195" \
          );
          values ( \
            "0.02397519, 0.02842238, 0.03526262, 0.04193501, 0.06281424, 0.08343464, 0.1489103, 0.2141857", \
            "0.03328388, 0.03763078, 0.04442596, 0.05109245, 0.07198668, 0.09261895, 0.158104, 0.2233916", \
            "0.04680517, 0.05254312, 0.06047014, 0.0673753, 0.08813828, 0.1087567, 0.1742364, 0.2395165", \
            "0.05548079, 0.06272586, 0.0727317, 0.08145982, 0.1044789, 0.1250046, 0.190423, 0.2556841", \
            "0.07162114, 0.08299534, 0.09858326, 0.1121237, 0.1475551, 0.1761957, 0.2475236, 0.3125732", \
            "0.07805989, 0.09260545, 0.1125974, 0.1299394, 0.17509, 0.2114054, 0.3006211, 0.3699297", \
            "0.07872344, 0.09792178, 0.1242701, 0.1470994, 0.2063445, 0.2537638, 0.3694114, 0.4584344", \
            "0.07172522, 0.09493764, 0.1267621, 0.1542826, 0.2255797, 0.2824729, 0.4205695, 0.5263744", \
            "0.04467627, 0.07487647, 0.1162219, 0.1518815, 0.2439383, 0.3170871, 0.4935834, 0.6279441" \
          );
        }
        fall_transition ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00335339, 0.00510857, 0.0107189, 0.0163292, 0.0342621, 0.052195" \
          );
          values ( \
            "0.01829959, 0.02345284, 0.0316512, 0.03984681, 0.06611082, 0.09244723, 0.1767906, 0.2611853", \
            "0.01867178, 0.02347529, 0.03143077, 0.03971903, 0.06608827, 0.09244336, 0.1767873, 0.261186", \
            "0.02647624, 0.03069177, 0.03686005, 0.04360215, 0.06714236, 0.09248637, 0.176792, 0.261185", \
            "0.03388917, 0.03905864, 0.0462171, 0.05246775, 0.0728937, 0.09578913, 0.176798, 0.2611901", \
            "0.05511009, 0.06285771, 0.07341376, 0.08253646, 0.1064947, 0.1260207, 0.1910277, 0.2660673", \
            "0.07305644, 0.08278746, 0.09593149, 0.107248, 0.1367334, 0.1605979, 0.2216537, 0.2871628", \
            "0.1007556, 0.1134597, 0.1303667, 0.1448, 0.1820686, 0.2120279, 0.2862386, 0.3450159", \
            "0.1257769, 0.1410315, 0.1612517, 0.1783307, 0.2221196, 0.257118, 0.3434562, 0.4110597", \
            "0.17101, 0.1908626, 0.2168208, 0.2385596, 0.2934799, 0.3369477, 0.4434155, 0.5263428" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_10x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00104911, 0.00159821, 0.00335339, 0.00510857, 0.0107189, 0.0163292, 0.0252956, 0.0342621, 0.052195" \
          );
          values ( \
            "0.1161989, 0.1338237, 0.1512469, 0.2061049, 0.2602548, 0.431579, 0.6019565, 0.8736616, 1.145094, 1.687662", \
            "0.1201216, 0.1376697, 0.1551135, 0.2103526, 0.2650348, 0.4378126, 0.6091259, 0.881729, 1.153696, 1.696863", \
            "0.1361956, 0.1534475, 0.1706473, 0.2253468, 0.2797531, 0.4525179, 0.6242333, 0.8974923, 1.169969, 1.713823", \
            "0.154447, 0.1715156, 0.1885729, 0.2429221, 0.2970665, 0.4693749, 0.640977, 0.9143456, 1.187028, 1.731262", \
            "0.2230936, 0.2391498, 0.255404, 0.3087724, 0.362353, 0.5334979, 0.7044295, 0.9772881, 1.249846, 1.794289", \
            "0.2847412, 0.3046928, 0.3233305, 0.3768951, 0.4298025, 0.6000577, 0.7704667, 1.042783, 1.315001, 1.859119", \
            "0.3758895, 0.4011718, 0.42468, 0.4914256, 0.5496593, 0.7185072, 0.8880596, 1.159536, 1.431201, 1.974629", \
            "0.4552444, 0.4849872, 0.5126059, 0.5907636, 0.6585063, 0.83839, 1.006998, 1.277609, 1.548731, 2.091477", \
            "0.5275566, 0.5611625, 0.5923693, 0.6805857, 0.7568388, 0.9572483, 1.126823, 1.396498, 1.667043, 2.209084", \
            "0.5951603, 0.6321691, 0.6665655, 0.7638089, 0.847783, 1.06759, 1.247566, 1.516012, 1.785936, 2.327226" \
          );
        }
        rise_transition ("del_10x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00104911, 0.00159821, 0.00335339, 0.00510857, 0.0107189, 0.0163292, 0.0252956, 0.0342621, 0.052195" \
          );
          values ( \
            "0.1357604, 0.158021, 0.1801954, 0.2508027, 0.3212206, 0.5459624, 0.7705075, 1.129245, 1.487924, 2.205211", \
            "0.1354098, 0.1578122, 0.1800705, 0.2507821, 0.3212324, 0.5459644, 0.7705009, 1.129237, 1.487918, 2.205207", \
            "0.134474, 0.1572269, 0.1797182, 0.2507211, 0.3212243, 0.5459724, 0.7705147, 1.129244, 1.487913, 2.205199", \
            "0.1328437, 0.1558693, 0.1788295, 0.2505327, 0.3211904, 0.5459801, 0.770517, 1.129249, 1.487925, 2.205202", \
            "0.14604, 0.1651079, 0.184776, 0.2507658, 0.3198323, 0.5459679, 0.7705241, 1.129252, 1.48793, 2.205214", \
            "0.1715826, 0.1880387, 0.2052575, 0.2642318, 0.3274652, 0.5450864, 0.7705164, 1.129254, 1.487927, 2.205214", \
            "0.2109841, 0.2312289, 0.2505512, 0.3048696, 0.3598415, 0.5565711, 0.7710873, 1.129246, 1.487929, 2.205215", \
            "0.247266, 0.2693709, 0.2902199, 0.3513174, 0.4050599, 0.5844325, 0.7852982, 1.129615, 1.487927, 2.205215", \
            "0.2806361, 0.3048831, 0.3275709, 0.3930303, 0.4518559, 0.6224312, 0.8110161, 1.139861, 1.488183, 2.205214", \
            "0.3112653, 0.337773, 0.3623777, 0.4326078, 0.4948381, 0.6671844, 0.8448684, 1.159376, 1.496185, 2.205213" \
          );
        }
        cell_fall ("del_10x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00104911, 0.00159821, 0.00335339, 0.00510857, 0.0107189, 0.0163292, 0.0252956, 0.0342621, 0.052195" \
          );
          values ( \
            "0.01959611, 0.02166352, 0.02371237, 0.03019393, 0.03662588, 0.05708052, 0.07748515, 0.1100693, 0.1426414, 0.2077721", \
            "0.02865627, 0.03080063, 0.03287867, 0.03943181, 0.04591361, 0.0664519, 0.08689496, 0.1195083, 0.1520954, 0.2172424", \
            "0.03901794, 0.04246954, 0.04564378, 0.05445543, 0.06196589, 0.08270036, 0.1031474, 0.1357685, 0.168362, 0.2335155", \
            "0.04518836, 0.04962643, 0.05367484, 0.06494157, 0.07447588, 0.09893336, 0.1194371, 0.1520202, 0.1845965, 0.2497338", \
            "0.054593, 0.06163398, 0.06808966, 0.08587658, 0.1008654, 0.1388463, 0.168803, 0.208232, 0.2417525, 0.3066748", \
            "0.05564254, 0.06473346, 0.07303936, 0.09599417, 0.1152701, 0.1638521, 0.2019403, 0.2517856, 0.2937154, 0.3640549", \
            "0.04828736, 0.06040073, 0.07146644, 0.1019073, 0.1273951, 0.1913862, 0.2412523, 0.3061374, 0.3604364, 0.4510269", \
            "0.03434684, 0.04908501, 0.06251251, 0.09941711, 0.1302405, 0.207404, 0.2673183, 0.3450069, 0.409808, 0.517547", \
            "0.01625971, 0.03336078, 0.04894465, 0.09168135, 0.1273186, 0.2163035, 0.285213, 0.3743373, 0.4484997, 0.5714947", \
            "-0.004755315, 0.01453044, 0.03210206, 0.08022655, 0.1203101, 0.2201862, 0.2973579, 0.3969775, 0.479713, 0.6166576" \
          );
        }
        fall_transition ("del_10x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00104911, 0.00159821, 0.00335339, 0.00510857, 0.0107189, 0.0163292, 0.0252956, 0.0342621, 0.052195" \
          );
          values ( \
            "0.01436004, 0.01694057, 0.01952171, 0.02777707, 0.03603539, 0.06243357, 0.08883169, 0.1310233, 0.1732143, 0.2575954", \
            "0.01627283, 0.01840244, 0.02062238, 0.02813447, 0.03605328, 0.06243624, 0.08883553, 0.1310246, 0.1732153, 0.2575956", \
            "0.02514684, 0.0273947, 0.02950466, 0.03548633, 0.0416903, 0.06427652, 0.08913279, 0.1310313, 0.1732195, 0.2575985", \
            "0.03272347, 0.03546172, 0.03799479, 0.04530101, 0.05166973, 0.07102469, 0.09325105, 0.132037, 0.173228, 0.2576021", \
            "0.05486948, 0.05882076, 0.06252846, 0.0730101, 0.08210215, 0.106024, 0.1255306, 0.1552754, 0.1889264, 0.2631784", \
            "0.07382143, 0.07875966, 0.08335146, 0.09625296, 0.1073624, 0.1365388, 0.1602818, 0.1922179, 0.2207331, 0.2851779", \
            "0.1033508, 0.109734, 0.1155864, 0.131956, 0.145993, 0.1824932, 0.2121094, 0.251847, 0.2859381, 0.3444235", \
            "0.1300843, 0.1377163, 0.1447011, 0.1640834, 0.180561, 0.2232111, 0.2576636, 0.3038124, 0.3433366, 0.4107375", \
            "0.1549879, 0.1637651, 0.1717797, 0.1938884, 0.2125944, 0.2607015, 0.2993856, 0.3511199, 0.3953889, 0.4707442", \
            "0.1786106, 0.1884423, 0.1974067, 0.2220568, 0.2428062, 0.2959183, 0.3384615, 0.3952124, 0.4437296, 0.5262557" \
          );
        }
      }
    }
  }
}
