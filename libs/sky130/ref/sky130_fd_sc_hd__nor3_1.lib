/* written by lutrim char --kit sky130 --corner ref at commit 38ba0f4814a6 */
library ("sky130_fd_sc_hd__nor3_1__ref") {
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
      "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00159821, 0.00510857, 0.00913339, 0.0163292, 0.0291942, 0.052195" \
    );
  }
  lu_table_template ("del_9x8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00159821, 0.00285737, 0.00510857, 0.00913339, 0.0163292, 0.0291942, 0.052195" \
    );
  }
  lu_table_template ("del_9x9") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.000893927, 0.00159821, 0.00285737, 0.00510857, 0.00913339, 0.0163292, 0.0291942, 0.052195" \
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
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00510857, 0.00913339, 0.0163292, 0.0291942, 0.052195" \
          );
          values ( \
            "0.1612613, 0.1964674, 0.3060396, 0.4296309, 0.6489534, 1.03945, 1.736177", \
            "0.1684682, 0.2035925, 0.3139068, 0.4384423, 0.6588817, 1.050402, 1.747902", \
            "0.181145, 0.2159197, 0.3257229, 0.4502754, 0.6711337, 1.063323, 1.761505", \
            "0.2051195, 0.2396071, 0.3487432, 0.4729077, 0.6936543, 1.086228, 1.785129", \
            "0.2482519, 0.282526, 0.3911136, 0.5148285, 0.7350886, 1.127447, 1.826687", \
            "0.3220146, 0.3591864, 0.468004, 0.5913535, 0.8111246, 1.202927, 1.901858", \
            "0.4396934, 0.4827173, 0.6053226, 0.7321429, 0.9516473, 1.343002, 2.041359", \
            "0.5232794, 0.5711873, 0.7041165, 0.8393728, 1.062141, 1.453454, 2.151624", \
            "0.6282388, 0.6831645, 0.8305514, 0.9763488, 1.211711, 1.604352, 2.302513" \
          );
        }
        rise_transition ("del_9x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00510857, 0.00913339, 0.0163292, 0.0291942, 0.052195" \
          );
          values ( \
            "0.1360722, 0.1802997, 0.3212245, 0.482479, 0.7705075, 1.285202, 2.205211", \
            "0.136111, 0.1803088, 0.3212403, 0.4824868, 0.7705011, 1.285195, 2.205207", \
            "0.1361332, 0.1803274, 0.3212419, 0.4824908, 0.7705119, 1.285191, 2.205199", \
            "0.1362195, 0.1803593, 0.3212523, 0.4824999, 0.7705157, 1.285206, 2.205202", \
            "0.1379338, 0.1809789, 0.321281, 0.4825087, 0.7705239, 1.285207, 2.205213", \
            "0.1522032, 0.1921217, 0.3250908, 0.482751, 0.7705244, 1.285208, 2.205213", \
            "0.1831155, 0.2236371, 0.3488326, 0.4978343, 0.7746501, 1.28521, 2.205214", \
            "0.2078351, 0.2486183, 0.3754654, 0.5180747, 0.786811, 1.287156, 2.205212", \
            "0.2425662, 0.2839561, 0.4114953, 0.5541336, 0.8116023, 1.299071, 2.205226" \
          );
        }
        cell_fall ("del_9x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00510857, 0.00913339, 0.0163292, 0.0291942, 0.052195" \
          );
          values ( \
            "0.02245772, 0.02733241, 0.04199129, 0.05791708, 0.08538982, 0.1332783, 0.217697", \
            "0.03240816, 0.03696559, 0.05120311, 0.06697216, 0.09435297, 0.1422032, 0.2266265", \
            "0.04341195, 0.04875161, 0.06284715, 0.078319, 0.1055421, 0.1533366, 0.2377365", \
            "0.05718605, 0.06441706, 0.08305738, 0.1000386, 0.1268226, 0.1743986, 0.2587311", \
            "0.0729403, 0.08283048, 0.1084249, 0.1317735, 0.1655335, 0.2142947, 0.2982988", \
            "0.08774049, 0.1014625, 0.1370644, 0.1695073, 0.2163091, 0.282052, 0.3730832", \
            "0.09388123, 0.1131351, 0.1632751, 0.2089273, 0.2745666, 0.366229, 0.4918818", \
            "0.08869344, 0.1116487, 0.1714452, 0.2258419, 0.3039201, 0.4126204, 0.5610432", \
            "0.07326751, 0.1007473, 0.1723192, 0.2373491, 0.3304859, 0.459749, 0.6355513" \
          );
        }
        fall_transition ("del_9x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00510857, 0.00913339, 0.0163292, 0.0291942, 0.052195" \
          );
          values ( \
            "0.02032531, 0.02612679, 0.04361031, 0.0628717, 0.09674313, 0.1570236, 0.2649419", \
            "0.0209287, 0.02601739, 0.04294208, 0.06242554, 0.09650129, 0.1569248, 0.2649221", \
            "0.02669163, 0.03056218, 0.04478032, 0.06257026, 0.0962262, 0.1568427, 0.2649044", \
            "0.03739079, 0.04237977, 0.0552478, 0.06974918, 0.09908574, 0.1567116, 0.2648728", \
            "0.05321734, 0.05994807, 0.07737808, 0.09322354, 0.1174389, 0.1664026, 0.2659735", \
            "0.07711483, 0.08652941, 0.1103624, 0.1318195, 0.1628022, 0.2068862, 0.2896511", \
            "0.114338, 0.1276125, 0.1607949, 0.1902033, 0.2322134, 0.2911308, 0.3730913", \
            "0.1403027, 0.156236, 0.1956402, 0.2302682, 0.2793845, 0.3478767, 0.4426033", \
            "0.1729598, 0.1921898, 0.2392992, 0.2802322, 0.3378104, 0.417622, 0.5274519" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00285737, 0.00510857, 0.00913339, 0.0163292, 0.0291942, 0.052195" \
          );
          values ( \
            "0.1557805, 0.1910105, 0.2306495, 0.3004842, 0.4239089, 0.6429793, 1.033167, 1.729563", \
            "0.1606651, 0.1957828, 0.2356157, 0.3060683, 0.4305561, 0.6508921, 1.04224, 1.73951", \
            "0.1725077, 0.2072254, 0.24674, 0.316907, 0.4413886, 0.6621682, 1.054246, 1.752261", \
            "0.1964302, 0.2308256, 0.2700194, 0.3397356, 0.4637446, 0.6843543, 1.076811, 1.775588", \
            "0.2417259, 0.2759337, 0.3149049, 0.384265, 0.5077566, 0.7277636, 1.119895, 1.818956", \
            "0.3208186, 0.359869, 0.3996236, 0.4689149, 0.5921407, 0.8116741, 1.203182, 1.901843", \
            "0.4458172, 0.4939064, 0.5434279, 0.6235432, 0.7509963, 0.9706335, 1.361894, 2.060036", \
            "0.5326431, 0.5884888, 0.644863, 0.7338959, 0.8736911, 1.096408, 1.487906, 2.186008", \
            "0.6403178, 0.7060935, 0.7717988, 0.8736063, 1.028859, 1.268014, 1.660358, 2.358728" \
          );
        }
        rise_transition ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00285737, 0.00510857, 0.00913339, 0.0163292, 0.0291942, 0.052195" \
          );
          values ( \
            "0.1360551, 0.1802939, 0.230905, 0.3212242, 0.4824791, 0.7705075, 1.285202, 2.205211", \
            "0.136085, 0.1802996, 0.230906, 0.32124, 0.4824868, 0.7705011, 1.285195, 2.205207", \
            "0.1361014, 0.1803154, 0.2309213, 0.3212417, 0.4824913, 0.7705126, 1.285191, 2.205199", \
            "0.1362111, 0.1803542, 0.2309365, 0.3212528, 0.4825, 0.7705154, 1.285206, 2.205202", \
            "0.1397138, 0.181359, 0.2312271, 0.3212917, 0.4825038, 0.7705206, 1.285209, 2.205215", \
            "0.1604498, 0.1979927, 0.2430793, 0.3268156, 0.4827601, 0.770524, 1.285207, 2.205213", \
            "0.2051998, 0.2439719, 0.2862743, 0.3597552, 0.502579, 0.7748847, 1.285209, 2.205213", \
            "0.2390331, 0.2789958, 0.3227504, 0.3978077, 0.5301315, 0.7900851, 1.28622, 2.205213", \
            "0.2834169, 0.3260108, 0.3716506, 0.4488292, 0.579613, 0.8225752, 1.299618, 2.205214" \
          );
        }
        cell_fall ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00285737, 0.00510857, 0.00913339, 0.0163292, 0.0291942, 0.052195" \
          );
          values ( \
            "0.02397519, 0.02842238, 0.03335185, 0.04193501, 0.05695359, 0.08343464, 0.1304406, 0.2141857", \
            "0.03328388, 0.03763078, 0.04252144, 0.05109245, 0.06612146, 0.09261895, 0.1396314, 0.2233916", \
            "0.04342799, 0.04864099, 0.05392265, 0.06239199, 0.07736166, 0.1038512, 0.1508649, 0.2346202", \
            "0.05548079, 0.06272586, 0.07006043, 0.08145982, 0.09854313, 0.1250046, 0.1719603, 0.2556841", \
            "0.06815795, 0.07839822, 0.0887231, 0.1047174, 0.1285178, 0.1627799, 0.2117297, 0.2952674", \
            "0.07805989, 0.09260545, 0.1072684, 0.1299394, 0.1634778, 0.2114054, 0.2781595, 0.3699297", \
            "0.07667346, 0.09750235, 0.1184804, 0.150828, 0.1985611, 0.2662999, 0.3598527, 0.4870403", \
            "0.06638523, 0.09142682, 0.1166126, 0.1554061, 0.2125275, 0.2933575, 0.4045263, 0.5549672", \
            "0.04467627, 0.07487647, 0.105217, 0.1518815, 0.2204035, 0.3170871, 0.4495348, 0.6279441" \
          );
        }
        fall_transition ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00285737, 0.00510857, 0.00913339, 0.0163292, 0.0291942, 0.052195" \
          );
          values ( \
            "0.01829959, 0.02345284, 0.02933496, 0.03984681, 0.05867873, 0.09244723, 0.1529457, 0.2611853", \
            "0.01867178, 0.02347529, 0.02915369, 0.03971903, 0.05864193, 0.09244336, 0.1529424, 0.261186", \
            "0.02399394, 0.02785042, 0.03258076, 0.0416846, 0.05912209, 0.09242876, 0.152943, 0.2611833", \
            "0.03388917, 0.03905864, 0.04432475, 0.05246775, 0.06678299, 0.09578913, 0.1530799, 0.2611901", \
            "0.0492109, 0.05618005, 0.06326806, 0.07420035, 0.0905435, 0.1149279, 0.163482, 0.2626178", \
            "0.07305644, 0.08278746, 0.09243707, 0.107248, 0.1291498, 0.1605979, 0.2050761, 0.2871628", \
            "0.110842, 0.1245956, 0.1380357, 0.1583808, 0.1880656, 0.2303353, 0.2895115, 0.3717454", \
            "0.1374568, 0.1538916, 0.1699086, 0.1939157, 0.2287079, 0.2778989, 0.3464742, 0.4413263", \
            "0.17101, 0.1908626, 0.2100229, 0.2385596, 0.2795084, 0.3369477, 0.4165874, 0.5263428" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_9x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000893927, 0.00159821, 0.00285737, 0.00510857, 0.00913339, 0.0163292, 0.0291942, 0.052195" \
          );
          values ( \
            "0.1161989, 0.1288658, 0.1512469, 0.1906973, 0.2602548, 0.3833113, 0.6019565, 0.9917, 1.687662", \
            "0.1201216, 0.1327217, 0.1551135, 0.1948086, 0.2650348, 0.3891954, 0.6091259, 1.00003, 1.696863", \
            "0.1309358, 0.1433682, 0.1655141, 0.2048992, 0.2748608, 0.3990396, 0.6194248, 1.011053, 1.708613", \
            "0.154447, 0.1666922, 0.1885729, 0.2275868, 0.2970665, 0.4207673, 0.640977, 1.032972, 1.731262", \
            "0.2017652, 0.2133894, 0.2347349, 0.2732654, 0.3421931, 0.465223, 0.6847487, 1.076377, 1.774921", \
            "0.2847412, 0.2992015, 0.3233305, 0.3623106, 0.4298025, 0.5519115, 0.7704667, 1.161155, 1.859119", \
            "0.40816, 0.4278366, 0.460484, 0.5128724, 0.5940162, 0.7178602, 0.9347222, 1.32387, 2.020479", \
            "0.4916851, 0.514694, 0.5528543, 0.6139675, 0.7081858, 0.8488723, 1.066126, 1.453993, 2.149528", \
            "0.5951603, 0.6220004, 0.6665655, 0.7379457, 0.847783, 1.010819, 1.247566, 1.633275, 2.327226" \
          );
        }
        rise_transition ("del_9x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000893927, 0.00159821, 0.00285737, 0.00510857, 0.00913339, 0.0163292, 0.0291942, 0.052195" \
          );
          values ( \
            "0.1357604, 0.1517403, 0.1801954, 0.2308757, 0.3212206, 0.4824789, 0.7705075, 1.285202, 2.205211", \
            "0.1354098, 0.1514991, 0.1800705, 0.2308388, 0.3212324, 0.4824869, 0.7705009, 1.285195, 2.205207", \
            "0.134832, 0.15109, 0.1798615, 0.2307823, 0.3212246, 0.4824906, 0.7705132, 1.285191, 2.205199", \
            "0.1328437, 0.1493035, 0.1788295, 0.2304401, 0.3211904, 0.4824981, 0.770517, 1.285206, 2.205202", \
            "0.1401412, 0.1544469, 0.1807701, 0.2295057, 0.3204196, 0.4824868, 0.7705234, 1.285207, 2.205214", \
            "0.1715826, 0.1832712, 0.2052575, 0.2470441, 0.3274652, 0.4819158, 0.7705164, 1.285209, 2.205214", \
            "0.2255792, 0.2407055, 0.2663643, 0.3091326, 0.37659, 0.5098959, 0.7749922, 1.285205, 2.205213", \
            "0.2641089, 0.2808823, 0.3090123, 0.3551005, 0.4294154, 0.550738, 0.7968233, 1.285773, 2.205214", \
            "0.3112653, 0.3304963, 0.3623777, 0.4137875, 0.4948381, 0.6205421, 0.8448684, 1.30372, 2.205213" \
          );
        }
        cell_fall ("del_9x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000893927, 0.00159821, 0.00285737, 0.00510857, 0.00913339, 0.0163292, 0.0291942, 0.052195" \
          );
          values ( \
            "0.01959611, 0.02108139, 0.02371237, 0.02836937, 0.03662588, 0.05130812, 0.07748515, 0.1242325, 0.2077721", \
            "0.02865627, 0.03020922, 0.03287867, 0.03758965, 0.04591361, 0.06066304, 0.08689496, 0.1336788, 0.2172424", \
            "0.03650019, 0.03875998, 0.04247371, 0.04833807, 0.05722566, 0.07197464, 0.09821936, 0.145018, 0.2285919", \
            "0.04518836, 0.04840636, 0.05367484, 0.06197228, 0.07447588, 0.09267779, 0.1194371, 0.1661854, 0.2497338", \
            "0.0529837, 0.05758836, 0.0651067, 0.07692945, 0.09463969, 0.1202144, 0.156094, 0.2060009, 0.2893596", \
            "0.05564254, 0.06224105, 0.07303936, 0.08996706, 0.1152701, 0.1515324, 0.2019403, 0.2707725, 0.3640549", \
            "0.04340991, 0.05299548, 0.06862248, 0.09301394, 0.1293661, 0.1811967, 0.2527102, 0.349408, 0.4790549", \
            "0.0258272, 0.0374265, 0.05628025, 0.08568415, 0.1293901, 0.1915455, 0.2769971, 0.3920339, 0.5454917", \
            "-0.004755315, 0.009273715, 0.03210206, 0.06762562, 0.1203101, 0.1950173, 0.2973579, 0.4345427, 0.6166576" \
          );
        }
        fall_transition ("del_9x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000893927, 0.00159821, 0.00285737, 0.00510857, 0.00913339, 0.0163292, 0.0291942, 0.052195" \
          );
          values ( \
            "0.01436004, 0.01621145, 0.01952171, 0.02544418, 0.03603539, 0.05497308, 0.08883169, 0.1493677, 0.2575954", \
            "0.01627283, 0.01778874, 0.02062238, 0.02596236, 0.03605328, 0.05497689, 0.08883553, 0.1493687, 0.2575956", \
            "0.02263243, 0.02414709, 0.02664563, 0.0308596, 0.03931375, 0.05609957, 0.08883841, 0.1493707, 0.2575969", \
            "0.03272347, 0.03469966, 0.03799479, 0.04336862, 0.05166973, 0.0652024, 0.09325105, 0.1497103, 0.2576021", \
            "0.04859658, 0.05126979, 0.0556748, 0.06270578, 0.07365342, 0.0899996, 0.1139996, 0.1612816, 0.2594064", \
            "0.07382143, 0.0774289, 0.08335146, 0.0928253, 0.1073624, 0.1290106, 0.1602818, 0.2045752, 0.2851779", \
            "0.1141005, 0.1191351, 0.1273399, 0.1402726, 0.1599527, 0.1889334, 0.2306008, 0.28936, 0.3713501", \
            "0.1425861, 0.1485352, 0.1582963, 0.1735794, 0.1966563, 0.2304156, 0.2786699, 0.3465865, 0.4410592", \
            "0.1786106, 0.1857695, 0.1974067, 0.2155787, 0.2428062, 0.2823381, 0.3384615, 0.4171027, 0.5262557" \
          );
        }
      }
    }
  }
}
