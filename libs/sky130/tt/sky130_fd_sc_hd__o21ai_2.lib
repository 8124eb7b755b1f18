/* written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner tt at commit a2890a22a9b4 */
library ("sky130_fd_sc_hd__o21ai_2__tt") {
  comment : "card 191ba77dbbe92cb5";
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
  lu_table_template ("del_8x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00204227, 0.00834176, 0.021207, 0.0340723, 0.0866211, 0.13917" \
    );
  }
  lu_table_template ("del_8x9") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
    );
  }
  lu_table_template ("del_10x10") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0603467, 0.0866211, 0.13917" \
    );
  }
  cell ("sky130_fd_sc_hd__o21ai_2") {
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
    pin ("A1") {
      direction : "input";
      capacitance : 0.005137570556;
      rise_capacitance : 0.005169611667;
      fall_capacitance : 0.005105529444;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.00466336;
      rise_capacitance : 0.004694732222;
      fall_capacitance : 0.004631987778;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B1") {
      direction : "input";
      capacitance : 0.004806011481;
      rise_capacitance : 0.004803506111;
      fall_capacitance : 0.004808516852;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "!((A1|A2)&B1)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "A1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_8x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00834176, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.08740409, 0.09995931, 0.1494756, 0.2481798, 0.3461136, 0.744504, 1.142251", \
            "0.09668776, 0.1094051, 0.1594417, 0.2587221, 0.3569097, 0.7556408, 1.153492", \
            "0.1308882, 0.143501, 0.1934286, 0.2930061, 0.3915382, 0.7910599, 1.189243", \
            "0.1841831, 0.1989276, 0.2518439, 0.3513311, 0.4498777, 0.849741, 1.248206", \
            "0.2283114, 0.2454587, 0.3059522, 0.4096221, 0.5082433, 0.9082456, 1.306854", \
            "0.2935688, 0.3149427, 0.3879825, 0.5071108, 0.610209, 1.010706, 1.409489", \
            "0.3494817, 0.3747778, 0.4599451, 0.5942157, 0.7073288, 1.113171, 1.512176", \
            "0.447291, 0.4788966, 0.5851827, 0.7483578, 0.880615, 1.317691, 1.717497" \
          );
        }
        rise_transition ("del_8x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00834176, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.06426934, 0.08059768, 0.1467709, 0.2810817, 0.415081, 0.9615487, 1.507568", \
            "0.06427547, 0.08060439, 0.1467639, 0.2810894, 0.4150871, 0.9615478, 1.507566", \
            "0.0655817, 0.08113386, 0.1467828, 0.2810883, 0.4150861, 0.961559, 1.507573", \
            "0.08130119, 0.09551302, 0.1542718, 0.2821082, 0.4150978, 0.9615488, 1.507575", \
            "0.09788631, 0.1131515, 0.1706012, 0.2907998, 0.4182205, 0.9615493, 1.507574", \
            "0.1266365, 0.1433428, 0.2043748, 0.3177584, 0.4363953, 0.9618224, 1.507575", \
            "0.1533851, 0.171784, 0.2370236, 0.3531496, 0.4646744, 0.9696176, 1.507574", \
            "0.200048, 0.22211, 0.2973938, 0.4226964, 0.5361266, 1.00599, 1.520502" \
          );
        }
        cell_fall ("del_8x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00834176, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.03350906, 0.03832348, 0.05654189, 0.09192479, 0.1267634, 0.2679448, 0.4087411", \
            "0.04209294, 0.04692885, 0.06522807, 0.1006742, 0.1355236, 0.2767475, 0.4175511", \
            "0.06412602, 0.07019197, 0.09108118, 0.1273779, 0.1623721, 0.3037801, 0.4446424", \
            "0.08485076, 0.09377093, 0.1230462, 0.1684823, 0.2071178, 0.3499742, 0.4910625", \
            "0.09580248, 0.1070946, 0.1441292, 0.1998155, 0.2445956, 0.3956527, 0.5371395", \
            "0.1036913, 0.1186117, 0.1673355, 0.2395075, 0.2957082, 0.4703615, 0.6170012", \
            "0.103571, 0.1216357, 0.180513, 0.2672375, 0.33409, 0.5339133, 0.6930599", \
            "0.0903254, 0.1138271, 0.1902355, 0.3021387, 0.3877037, 0.6366763, 0.8228217" \
          );
        }
        fall_transition ("del_8x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00834176, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02013792, 0.02573146, 0.04831241, 0.09429023, 0.1403153, 0.3283633, 0.5164022", \
            "0.02002755, 0.02565413, 0.0482965, 0.0942907, 0.1403098, 0.3283644, 0.5164034", \
            "0.02778909, 0.03301275, 0.05303591, 0.09587191, 0.1406526, 0.3283631, 0.5164043", \
            "0.0442211, 0.0504806, 0.07266678, 0.1127249, 0.1521101, 0.3297402, 0.5164133", \
            "0.05874891, 0.06623805, 0.09186907, 0.1343911, 0.1734045, 0.3387059, 0.5188312", \
            "0.08159307, 0.09106338, 0.1224337, 0.171124, 0.2126499, 0.3686993, 0.5360025", \
            "0.1024649, 0.1136189, 0.1501201, 0.2051356, 0.2502389, 0.4093484, 0.5653038", \
            "0.1407889, 0.1547088, 0.2000392, 0.2667458, 0.3194029, 0.4914363, 0.6454819" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_8x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.07291047, 0.08545577, 0.110389, 0.1348786, 0.1843141, 0.2334159, 0.3312297, 0.729349, 1.126955", \
            "0.08030333, 0.09303791, 0.1183086, 0.1430628, 0.1928898, 0.2422395, 0.3403297, 0.7388143, 1.136528", \
            "0.1155816, 0.1280974, 0.1531127, 0.1777892, 0.2276565, 0.2771479, 0.375551, 0.7747771, 1.172797", \
            "0.174502, 0.1902395, 0.2182238, 0.242926, 0.292296, 0.3414849, 0.4396102, 0.8388297, 1.23704", \
            "0.2205545, 0.2400151, 0.2747698, 0.3050417, 0.3584009, 0.4072477, 0.5049246, 0.903569, 1.301715", \
            "0.2867403, 0.3114656, 0.3557066, 0.3942237, 0.4618681, 0.5200289, 0.620653, 1.017878, 1.415597", \
            "0.3433371, 0.3722091, 0.4241306, 0.4694583, 0.5490878, 0.6174134, 0.7338212, 1.133075, 1.530165", \
            "0.4420156, 0.477325, 0.5412844, 0.5975274, 0.6967727, 0.7820876, 0.9271329, 1.365215, 1.760783" \
          );
        }
        rise_transition ("del_8x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.06426113, 0.08059389, 0.1137602, 0.1467705, 0.2139905, 0.2810815, 0.4150811, 0.9615487, 1.507568", \
            "0.0642446, 0.08059123, 0.1137507, 0.1467633, 0.2139956, 0.2810893, 0.4150872, 0.9615477, 1.507566", \
            "0.06703684, 0.08203356, 0.1137819, 0.1466886, 0.2139947, 0.2810867, 0.415083, 0.9615597, 1.507574", \
            "0.09097808, 0.1054836, 0.1312782, 0.1587611, 0.2187425, 0.2822335, 0.4150914, 0.9615513, 1.507575", \
            "0.1118078, 0.129086, 0.1593825, 0.1848922, 0.2379807, 0.2954019, 0.4187074, 0.9615503, 1.507574", \
            "0.1437324, 0.1650576, 0.2016301, 0.2329074, 0.2877908, 0.3376979, 0.446676, 0.9615271, 1.507575", \
            "0.1707827, 0.1958861, 0.2386238, 0.2745615, 0.3367405, 0.390582, 0.4903236, 0.9706657, 1.507575", \
            "0.2157258, 0.2473742, 0.3010758, 0.3458887, 0.4219435, 0.4861237, 0.5960312, 1.025422, 1.522177" \
          );
        }
        cell_fall ("del_8x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02662658, 0.03102709, 0.03971016, 0.04825811, 0.06558341, 0.08284624, 0.117315, 0.2579311, 0.3985017", \
            "0.03499616, 0.03961604, 0.04855983, 0.05725078, 0.07473412, 0.09208233, 0.1266379, 0.2673618, 0.4079609", \
            "0.05207758, 0.05912663, 0.07124086, 0.08175267, 0.1009678, 0.1186632, 0.1534877, 0.2945622, 0.4352668", \
            "0.0643056, 0.07521629, 0.09365277, 0.1090073, 0.1352171, 0.1576684, 0.1973411, 0.340616, 0.4816191", \
            "0.06801953, 0.08220729, 0.1059722, 0.1256228, 0.1587105, 0.1863434, 0.2331149, 0.3861129, 0.5275831", \
            "0.06505493, 0.08419966, 0.1159813, 0.1420602, 0.1855956, 0.2215336, 0.2809804, 0.4597191, 0.6072353", \
            "0.05540646, 0.07891106, 0.117737, 0.1494093, 0.2020367, 0.245249, 0.3162366, 0.5219167, 0.6825785", \
            "0.02547482, 0.05665746, 0.1076899, 0.1490471, 0.217397, 0.2732124, 0.364335, 0.6217701, 0.8106053" \
          );
        }
        fall_transition ("del_8x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.0133747, 0.01889943, 0.03019234, 0.04148058, 0.06451372, 0.08753369, 0.1335607, 0.3215081, 0.5094446", \
            "0.01372128, 0.01905563, 0.03023133, 0.04149102, 0.06451723, 0.08753657, 0.1335615, 0.3215092, 0.5094455", \
            "0.02333892, 0.02842589, 0.03841711, 0.04802895, 0.06827734, 0.08969649, 0.134095, 0.3215167, 0.5094494", \
            "0.03992087, 0.04647829, 0.05830574, 0.06890661, 0.08903457, 0.1083813, 0.1468955, 0.3231075, 0.5094569", \
            "0.05447329, 0.06246445, 0.07651443, 0.08868274, 0.1106165, 0.1308566, 0.1692721, 0.3326175, 0.5121032", \
            "0.0777408, 0.08767359, 0.1049605, 0.1197684, 0.1455769, 0.1683078, 0.2093854, 0.363827, 0.5299128", \
            "0.09959153, 0.1109904, 0.1309297, 0.14792, 0.1773777, 0.2027881, 0.247508, 0.4052706, 0.5599784", \
            "0.1411332, 0.1545048, 0.1784061, 0.1989972, 0.234683, 0.2651034, 0.3173246, 0.4881169, 0.6413275" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_10x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0603467, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02365249, 0.03017019, 0.04269375, 0.05475353, 0.0788944, 0.1027964, 0.1503684, 0.2472382, 0.3439996, 0.5374342", \
            "0.03420094, 0.04041458, 0.05286886, 0.06507771, 0.0895467, 0.1136867, 0.1615485, 0.2586916, 0.3555803, 0.5491364", \
            "0.05171723, 0.05969545, 0.07249612, 0.08449315, 0.1088806, 0.1330798, 0.1811222, 0.2785363, 0.3755806, 0.5693009", \
            "0.06533044, 0.07548637, 0.09170658, 0.104685, 0.1288419, 0.152955, 0.2009802, 0.2984934, 0.3956301, 0.5894684", \
            "0.1016484, 0.1177144, 0.1432815, 0.1636081, 0.1968622, 0.2240085, 0.2718435, 0.3691453, 0.4663122, 0.6603042", \
            "0.1303147, 0.1508409, 0.1836909, 0.2098332, 0.2524326, 0.2869298, 0.3431732, 0.4406038, 0.5375957, 0.7315006", \
            "0.1731028, 0.1994579, 0.2422881, 0.276675, 0.3328262, 0.3781912, 0.4516049, 0.5662524, 0.663196, 0.856707", \
            "0.2112531, 0.2420765, 0.2926908, 0.333725, 0.4011651, 0.4557602, 0.5440068, 0.6809212, 0.7891709, 0.9824825", \
            "0.2467977, 0.2812936, 0.3383829, 0.3850169, 0.4621648, 0.5248743, 0.6263344, 0.7833682, 0.9068489, 1.10864", \
            "0.2806277, 0.3182987, 0.3809722, 0.4324647, 0.5181601, 0.5881245, 0.7015722, 0.8770954, 1.014705, 1.234871" \
          );
        }
        rise_transition ("del_10x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0603467, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02467982, 0.03368193, 0.05177041, 0.06946014, 0.1046872, 0.1392229, 0.2074174, 0.3456525, 0.4836075, 0.7593581", \
            "0.02547518, 0.03370639, 0.05178483, 0.069475, 0.1047002, 0.1392347, 0.2074262, 0.3456601, 0.4836161, 0.7593676", \
            "0.0347036, 0.04045924, 0.05484696, 0.07064504, 0.1047246, 0.1392569, 0.207443, 0.3456701, 0.4836226, 0.7593724", \
            "0.04643823, 0.05142356, 0.0626401, 0.0763136, 0.1069806, 0.139626, 0.2074565, 0.3456805, 0.4836312, 0.7593773", \
            "0.07888116, 0.0854934, 0.09825877, 0.1099322, 0.1321882, 0.1578602, 0.2153215, 0.3459149, 0.4836522, 0.7593914", \
            "0.1052404, 0.1134344, 0.1287985, 0.1424854, 0.167066, 0.188901, 0.2378743, 0.355392, 0.4851922, 0.7594028", \
            "0.1430038, 0.153765, 0.1737467, 0.1911869, 0.2215983, 0.2477681, 0.2933155, 0.3924194, 0.5076448, 0.7627468", \
            "0.1749535, 0.1877534, 0.2118905, 0.2329193, 0.2691203, 0.2997015, 0.3518579, 0.443856, 0.5467868, 0.7825235", \
            "0.2036296, 0.2180133, 0.2456782, 0.2699752, 0.3117368, 0.3466807, 0.4053311, 0.5029376, 0.5961763, 0.8146185", \
            "0.2302082, 0.2458079, 0.276457, 0.3037162, 0.3507191, 0.3898853, 0.4549346, 0.5612233, 0.6522244, 0.8554362" \
          );
        }
        cell_fall ("del_10x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0603467, 0.0866211, 0.13917" \
          );
          values ( \
            "0.0250994, 0.03007875, 0.03954656, 0.04858486, 0.06650939, 0.0841255, 0.1190169, 0.1897482, 0.26026, 0.4010728", \
            "0.03346965, 0.03830882, 0.04778759, 0.05689399, 0.07493481, 0.09262738, 0.1275959, 0.1984213, 0.2689727, 0.4098197", \
            "0.04692595, 0.05288856, 0.06320579, 0.07211582, 0.09007532, 0.1078001, 0.1428371, 0.2137355, 0.2843294, 0.4252267", \
            "0.05567269, 0.06301993, 0.07580261, 0.08671215, 0.1056108, 0.1232069, 0.1582187, 0.2291374, 0.2997502, 0.4406669", \
            "0.07249318, 0.08356141, 0.1028247, 0.1192129, 0.1475896, 0.1716508, 0.2123751, 0.2835679, 0.354088, 0.4949463", \
            "0.08004842, 0.09389138, 0.1180638, 0.138709, 0.1743537, 0.2045464, 0.2554192, 0.3382394, 0.4089419, 0.5495537", \
            "0.0834501, 0.1012314, 0.1323126, 0.1588807, 0.2048235, 0.2437188, 0.3090959, 0.414918, 0.5010189, 0.6458262", \
            "0.08026302, 0.1011863, 0.1378983, 0.1693839, 0.223874, 0.2700162, 0.3475493, 0.4727466, 0.5742192, 0.740639", \
            "0.07317197, 0.09682115, 0.1383663, 0.1740852, 0.2359995, 0.2884898, 0.3766995, 0.5189974, 0.634094, 0.8222324", \
            "0.06347379, 0.08951332, 0.135366, 0.1748418, 0.2433864, 0.3015774, 0.3994071, 0.5571979, 0.6846679, 0.8926064" \
          );
        }
        fall_transition ("del_10x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0603467, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02014701, 0.02574571, 0.03705328, 0.04831422, 0.0712968, 0.0942903, 0.140315, 0.2343355, 0.3283631, 0.5164023", \
            "0.01994533, 0.02536786, 0.03674863, 0.04820944, 0.07128205, 0.09428855, 0.1403093, 0.2343378, 0.3283646, 0.5164034", \
            "0.0266607, 0.03178244, 0.04086998, 0.05064082, 0.07187115, 0.09421636, 0.1403065, 0.234336, 0.3283624, 0.5164059", \
            "0.03296963, 0.03900754, 0.04951854, 0.05832804, 0.07708943, 0.09740719, 0.1407475, 0.2343345, 0.3283674, 0.5164019", \
            "0.05218467, 0.0607576, 0.07505005, 0.08721328, 0.1083448, 0.1268309, 0.1616198, 0.2421014, 0.3300977, 0.516409", \
            "0.0679838, 0.07882541, 0.09663958, 0.1114504, 0.1366256, 0.1581904, 0.1956315, 0.2666095, 0.3457611, 0.5194113", \
            "0.09171977, 0.1058293, 0.1289358, 0.1478183, 0.1794475, 0.2059033, 0.2507333, 0.3265158, 0.3953318, 0.548724", \
            "0.1125447, 0.1294174, 0.157069, 0.1795271, 0.2168732, 0.247753, 0.2993668, 0.3846999, 0.457383, 0.5967986", \
            "0.1316219, 0.1509492, 0.1825657, 0.20822, 0.250738, 0.2856924, 0.3436295, 0.4379773, 0.5170657, 0.6557184", \
            "0.1495385, 0.1710711, 0.2062531, 0.2348005, 0.2820533, 0.3207862, 0.3846503, 0.4875373, 0.5727908, 0.7190826" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!A1&A2";
        sdf_cond : "A1 == 1'b0 && A2 == 1'b1";
        cell_rise ("del_10x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0603467, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02338376, 0.02990778, 0.04242717, 0.05448213, 0.07861294, 0.102506, 0.1500625, 0.246911, 0.3436564, 0.5370662", \
            "0.03393929, 0.04014824, 0.05260403, 0.06480781, 0.08926689, 0.1133983, 0.1612452, 0.2583656, 0.3552384, 0.5487697", \
            "0.05132444, 0.05937552, 0.07223396, 0.08422852, 0.1086018, 0.1327932, 0.1808197, 0.2782121, 0.3752401, 0.5689343", \
            "0.06480859, 0.07505201, 0.09137865, 0.1044217, 0.1285653, 0.1526672, 0.2006799, 0.29817, 0.39529, 0.5891033", \
            "0.1007121, 0.1170008, 0.1427506, 0.1631735, 0.1965161, 0.2237076, 0.2715485, 0.368825, 0.4659747, 0.6599399", \
            "0.1290916, 0.1498789, 0.1829861, 0.2092569, 0.2519811, 0.2865438, 0.3428555, 0.4402837, 0.5372592, 0.7311377", \
            "0.1714362, 0.1981451, 0.2413076, 0.2758661, 0.3322062, 0.3776666, 0.4511838, 0.5659205, 0.6628619, 0.8563464", \
            "0.2091675, 0.2404115, 0.2914566, 0.3327105, 0.40039, 0.4551138, 0.5434899, 0.6805217, 0.7888263, 0.9821226", \
            "0.2443122, 0.279321, 0.3369115, 0.3838088, 0.4612454, 0.5241044, 0.6257246, 0.7829046, 0.9064528, 1.108282", \
            "0.277768, 0.3160285, 0.3792783, 0.4310759, 0.5170954, 0.5872346, 0.7008742, 0.876569, 1.014259, 1.234504" \
          );
        }
        rise_transition ("del_10x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0603467, 0.0866211, 0.13917" \
          );
          values ( \
            "0.01786262, 0.02595247, 0.0424755, 0.05899593, 0.09273345, 0.1264683, 0.1939358, 0.331724, 0.4695102, 0.7450831", \
            "0.01864855, 0.02596755, 0.0424758, 0.05899755, 0.09273449, 0.1264694, 0.1939382, 0.3317243, 0.4695111, 0.7450851", \
            "0.02764966, 0.03272154, 0.04553672, 0.06014403, 0.09273722, 0.12647, 0.1939411, 0.3317282, 0.4695133, 0.7450858", \
            "0.03551752, 0.04218479, 0.05331777, 0.06578888, 0.0949836, 0.1268295, 0.1939483, 0.3317307, 0.4695159, 0.7450869", \
            "0.05813504, 0.0682013, 0.08411886, 0.09726608, 0.1201126, 0.1450075, 0.2017537, 0.3319441, 0.4695171, 0.7450885", \
            "0.07601945, 0.08914663, 0.1095671, 0.1257504, 0.1529805, 0.1759936, 0.2242649, 0.3413854, 0.4710403, 0.7450929", \
            "0.101749, 0.1192978, 0.1467411, 0.1681709, 0.20292, 0.2314177, 0.2795883, 0.3783642, 0.4934543, 0.7484154", \
            "0.1237787, 0.1447762, 0.1782207, 0.2044035, 0.2463296, 0.2800493, 0.335647, 0.4297638, 0.532563, 0.7681723", \
            "0.1438233, 0.1676063, 0.2060992, 0.2365048, 0.2851961, 0.3239994, 0.3868749, 0.4883833, 0.5819315, 0.8002428", \
            "0.1626415, 0.1887168, 0.23152, 0.2657155, 0.3207064, 0.3643446, 0.4343628, 0.5452433, 0.6379302, 0.8410425" \
          );
        }
        cell_fall ("del_10x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0603467, 0.0866211, 0.13917" \
          );
          values ( \
            "0.01825772, 0.02275017, 0.03154519, 0.04014452, 0.05751675, 0.07480052, 0.1092887, 0.1796246, 0.2499253, 0.3905011", \
            "0.02589851, 0.03069152, 0.03957947, 0.04831619, 0.06587175, 0.08326, 0.1178576, 0.1882884, 0.2586322, 0.3992452", \
            "0.03396432, 0.04137343, 0.05347148, 0.06334408, 0.08095533, 0.09839308, 0.1330752, 0.2036005, 0.2739905, 0.4146512", \
            "0.03852847, 0.04787849, 0.06310416, 0.07548728, 0.09619206, 0.1137924, 0.1484539, 0.2189983, 0.2894085, 0.4300941", \
            "0.04450512, 0.05891956, 0.08230866, 0.1012397, 0.1327133, 0.1586341, 0.2015342, 0.2734547, 0.343757, 0.4843761", \
            "0.04384715, 0.06203398, 0.09160179, 0.1155568, 0.1552666, 0.1878926, 0.2416687, 0.3274172, 0.3986447, 0.5389977", \
            "0.03599783, 0.05934465, 0.09745024, 0.1283835, 0.1797309, 0.2219001, 0.2911754, 0.400958, 0.4891147, 0.6353134", \
            "0.02373904, 0.05122495, 0.09620798, 0.1328474, 0.1937862, 0.243865, 0.3261075, 0.456118, 0.5601107, 0.729251", \
            "0.008912266, 0.03995381, 0.09082538, 0.1323466, 0.2015679, 0.2585431, 0.352162, 0.5000145, 0.618025, 0.8093274", \
            "-0.007602777, 0.02655064, 0.08263539, 0.128492, 0.2050781, 0.2682224, 0.3720754, 0.5360673, 0.6668165, 0.8783118" \
          );
        }
        fall_transition ("del_10x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0603467, 0.0866211, 0.13917" \
          );
          values ( \
            "0.01321352, 0.0188175, 0.03017013, 0.04147421, 0.06451302, 0.08753386, 0.1335607, 0.2275376, 0.3215081, 0.5094446", \
            "0.01539228, 0.01997873, 0.03031656, 0.04138982, 0.06450769, 0.08753572, 0.1335615, 0.2275385, 0.3215092, 0.5094456", \
            "0.02297165, 0.02843492, 0.03762147, 0.04636051, 0.06635177, 0.08795305, 0.1335595, 0.2275424, 0.3215123, 0.5094479", \
            "0.02954197, 0.03586983, 0.04667635, 0.05597246, 0.07326917, 0.09255352, 0.1347088, 0.2275468, 0.3215137, 0.5094493", \
            "0.04857095, 0.0578675, 0.07281301, 0.08508569, 0.1063559, 0.1248532, 0.1586449, 0.237058, 0.3239671, 0.5094558", \
            "0.06414593, 0.07582003, 0.09451031, 0.1095641, 0.1349159, 0.1564636, 0.1938464, 0.2633782, 0.3411057, 0.5131859", \
            "0.08758323, 0.1027132, 0.1267952, 0.1460697, 0.1779634, 0.2044546, 0.2492153, 0.3247885, 0.3927506, 0.544125", \
            "0.1084743, 0.1263367, 0.1549268, 0.1778149, 0.2154895, 0.2464402, 0.2980258, 0.3831574, 0.4556598, 0.5935871", \
            "0.1278127, 0.1480367, 0.1805175, 0.2065459, 0.249394, 0.2844512, 0.3423707, 0.4365236, 0.5154472, 0.6535269", \
            "0.1461404, 0.1684366, 0.20434, 0.2332119, 0.2807478, 0.3195829, 0.3834334, 0.4861636, 0.5712571, 0.7173199" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "A1&!A2";
        sdf_cond : "A1 == 1'b1 && A2 == 1'b0";
        cell_rise ("del_10x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0603467, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02365249, 0.03017019, 0.04269375, 0.05475353, 0.0788944, 0.1027964, 0.1503684, 0.2472382, 0.3439996, 0.5374342", \
            "0.03420094, 0.04041458, 0.05286886, 0.06507771, 0.0895467, 0.1136867, 0.1615485, 0.2586916, 0.3555803, 0.5491364", \
            "0.05171723, 0.05969545, 0.07249612, 0.08449315, 0.1088806, 0.1330798, 0.1811222, 0.2785363, 0.3755806, 0.5693009", \
            "0.06533044, 0.07548637, 0.09170658, 0.104685, 0.1288419, 0.152955, 0.2009802, 0.2984934, 0.3956301, 0.5894684", \
            "0.1016484, 0.1177144, 0.1432815, 0.1636081, 0.1968622, 0.2240085, 0.2718435, 0.3691453, 0.4663122, 0.6603042", \
            "0.1303147, 0.1508409, 0.1836909, 0.2098332, 0.2524326, 0.2869298, 0.3431732, 0.4406038, 0.5375957, 0.7315006", \
            "0.1731028, 0.1994579, 0.2422881, 0.276675, 0.3328262, 0.3781912, 0.4516049, 0.5662524, 0.663196, 0.856707", \
            "0.2112531, 0.2420765, 0.2926908, 0.333725, 0.4011651, 0.4557602, 0.5440068, 0.6809212, 0.7891709, 0.9824825", \
            "0.2467977, 0.2812936, 0.3383829, 0.3850169, 0.4621648, 0.5248743, 0.6263344, 0.7833682, 0.9068489, 1.10864", \
            "0.2806277, 0.3182987, 0.3809722, 0.4324647, 0.5181601, 0.5881245, 0.7015722, 0.8770954, 1.014705, 1.234871" \
          );
        }
        rise_transition ("del_10x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0603467, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02467982, 0.03368193, 0.05177041, 0.06946014, 0.1046872, 0.1392229, 0.2074174, 0.3456525, 0.4836075, 0.7593581", \
            "0.02547518, 0.03370639, 0.05178483, 0.069475, 0.1047002, 0.1392347, 0.2074262, 0.3456601, 0.4836161, 0.7593676", \
            "0.0347036, 0.04045924, 0.05484696, 0.07064504, 0.1047246, 0.1392569, 0.207443, 0.3456701, 0.4836226, 0.7593724", \
            "0.04643823, 0.05142356, 0.0626401, 0.0763136, 0.1069806, 0.139626, 0.2074565, 0.3456805, 0.4836312, 0.7593773", \
            "0.07888116, 0.0854934, 0.09825877, 0.1099322, 0.1321882, 0.1578602, 0.2153215, 0.3459149, 0.4836522, 0.7593914", \
            "0.1052404, 0.1134344, 0.1287985, 0.1424854, 0.167066, 0.188901, 0.2378743, 0.355392, 0.4851922, 0.7594028", \
            "0.1430038, 0.153765, 0.1737467, 0.1911869, 0.2215983, 0.2477681, 0.2933155, 0.3924194, 0.5076448, 0.7627468", \
            "0.1749535, 0.1877534, 0.2118905, 0.2329193, 0.2691203, 0.2997015, 0.3518579, 0.443856, 0.5467868, 0.7825235", \
            "0.2036296, 0.2180133, 0.2456782, 0.2699752, 0.3117368, 0.3466807, 0.4053311, 0.5029376, 0.5961763, 0.8146185", \
            "0.2302082, 0.2458079, 0.276457, 0.3037162, 0.3507191, 0.3898853, 0.4549346, 0.5612233, 0.6522244, 0.8554362" \
          );
        }
        cell_fall ("del_10x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0603467, 0.0866211, 0.13917" \
          );
          values ( \
            "0.0250994, 0.03007875, 0.03954656, 0.04858486, 0.06650939, 0.0841255, 0.1190169, 0.1897482, 0.26026, 0.4010728", \
            "0.03346965, 0.03830882, 0.04778759, 0.05689399, 0.07493481, 0.09262738, 0.1275959, 0.1984213, 0.2689727, 0.4098197", \
            "0.04692595, 0.05288856, 0.06320579, 0.07211582, 0.09007532, 0.1078001, 0.1428371, 0.2137355, 0.2843294, 0.4252267", \
            "0.05567269, 0.06301993, 0.07580261, 0.08671215, 0.1056108, 0.1232069, 0.1582187, 0.2291374, 0.2997502, 0.4406669", \
            "0.07249318, 0.08356141, 0.1028247, 0.1192129, 0.1475896, 0.1716508, 0.2123751, 0.2835679, 0.354088, 0.4949463", \
            "0.08004842, 0.09389138, 0.1180638, 0.138709, 0.1743537, 0.2045464, 0.2554192, 0.3382394, 0.4089419, 0.5495537", \
            "0.0834501, 0.1012314, 0.1323126, 0.1588807, 0.2048235, 0.2437188, 0.3090959, 0.414918, 0.5010189, 0.6458262", \
            "0.08026302, 0.1011863, 0.1378983, 0.1693839, 0.223874, 0.2700162, 0.3475493, 0.4727466, 0.5742192, 0.740639", \
            "0.07317197, 0.09682115, 0.1383663, 0.1740852, 0.2359995, 0.2884898, 0.3766995, 0.5189974, 0.634094, 0.8222324", \
            "0.06347379, 0.08951332, 0.135366, 0.1748418, 0.2433864, 0.3015774, 0.3994071, 0.5571979, 0.6846679, 0.8926064" \
          );
        }
        fall_transition ("del_10x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0603467, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02014701, 0.02574571, 0.03705328, 0.04831422, 0.0712968, 0.0942903, 0.140315, 0.2343355, 0.3283631, 0.5164023", \
            "0.01994533, 0.02536786, 0.03674863, 0.04820944, 0.07128205, 0.09428855, 0.1403093, 0.2343378, 0.3283646, 0.5164034", \
            "0.0266607, 0.03178244, 0.04086998, 0.05064082, 0.07187115, 0.09421636, 0.1403065, 0.234336, 0.3283624, 0.5164059", \
            "0.03296963, 0.03900754, 0.04951854, 0.05832804, 0.07708943, 0.09740719, 0.1407475, 0.2343345, 0.3283674, 0.5164019", \
            "0.05218467, 0.0607576, 0.07505005, 0.08721328, 0.1083448, 0.1268309, 0.1616198, 0.2421014, 0.3300977, 0.516409", \
            "0.0679838, 0.07882541, 0.09663958, 0.1114504, 0.1366256, 0.1581904, 0.1956315, 0.2666095, 0.3457611, 0.5194113", \
            "0.09171977, 0.1058293, 0.1289358, 0.1478183, 0.1794475, 0.2059033, 0.2507333, 0.3265158, 0.3953318, 0.548724", \
            "0.1125447, 0.1294174, 0.157069, 0.1795271, 0.2168732, 0.247753, 0.2993668, 0.3846999, 0.457383, 0.5967986", \
            "0.1316219, 0.1509492, 0.1825657, 0.20822, 0.250738, 0.2856924, 0.3436295, 0.4379773, 0.5170657, 0.6557184", \
            "0.1495385, 0.1710711, 0.2062531, 0.2348005, 0.2820533, 0.3207862, 0.3846503, 0.4875373, 0.5727908, 0.7190826" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "A1&A2";
        sdf_cond : "A1 == 1'b1 && A2 == 1'b1";
        cell_rise ("del_10x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0603467, 0.0866211, 0.13917" \
          );
          values ( \
            "0.0231185, 0.02958935, 0.04207305, 0.05412186, 0.07825374, 0.102148, 0.1497058, 0.2465571, 0.3433042, 0.5367158", \
            "0.03374055, 0.03986348, 0.05220094, 0.06434364, 0.08875398, 0.112873, 0.1607205, 0.2578531, 0.3547334, 0.5482729", \
            "0.05114872, 0.0591723, 0.07197695, 0.0838898, 0.1081494, 0.1322835, 0.1802634, 0.2776405, 0.3746737, 0.5683808", \
            "0.06464371, 0.07487225, 0.09116028, 0.104179, 0.1282077, 0.1522341, 0.2001596, 0.2975947, 0.3947057, 0.5885255", \
            "0.1005947, 0.1168698, 0.1425973, 0.1629985, 0.1962992, 0.2234597, 0.2712081, 0.3683484, 0.4654341, 0.6593553", \
            "0.1290525, 0.1498153, 0.1828897, 0.2091353, 0.2518211, 0.2863528, 0.3426159, 0.4399194, 0.5368051, 0.7305936", \
            "0.1716095, 0.1982506, 0.241342, 0.2758591, 0.3321434, 0.3775646, 0.4510264, 0.5656902, 0.6625483, 0.855906", \
            "0.2096202, 0.2407406, 0.2916603, 0.3328459, 0.4004418, 0.455112, 0.5434167, 0.6803604, 0.7886095, 0.9817819", \
            "0.2451045, 0.2799217, 0.3373187, 0.3841133, 0.4614305, 0.5242177, 0.6257441, 0.7828153, 0.9062976, 1.108028", \
            "0.2789496, 0.3169422, 0.3799208, 0.4315757, 0.5174327, 0.5874767, 0.7009969, 0.8765578, 1.014168, 1.234319" \
          );
        }
        rise_transition ("del_10x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0603467, 0.0866211, 0.13917" \
          );
          values ( \
            "0.01783612, 0.02592704, 0.04245082, 0.0589719, 0.09270939, 0.1264446, 0.1939123, 0.3317006, 0.4694868, 0.7450598", \
            "0.01871484, 0.02598629, 0.04245329, 0.05897285, 0.09271014, 0.1264449, 0.1939145, 0.3317006, 0.4694879, 0.7450619", \
            "0.02777886, 0.03285779, 0.04564656, 0.06021346, 0.0927139, 0.1264491, 0.1939185, 0.3317045, 0.469491, 0.745062", \
            "0.03563374, 0.04231744, 0.05347447, 0.06592674, 0.09507342, 0.126854, 0.1939247, 0.3317084, 0.4694936, 0.7450651", \
            "0.05817653, 0.06827036, 0.08422971, 0.09741218, 0.120284, 0.1451742, 0.2018655, 0.3319392, 0.4694926, 0.7450672", \
            "0.075948, 0.08912408, 0.1096017, 0.1258248, 0.1531057, 0.1761505, 0.2244256, 0.3414899, 0.4710686, 0.7450686", \
            "0.1014342, 0.1190598, 0.1466045, 0.1681009, 0.2029304, 0.2314784, 0.2797125, 0.3785083, 0.4935757, 0.7484489", \
            "0.1232139, 0.1443025, 0.1778806, 0.2041526, 0.2461966, 0.2799905, 0.3356793, 0.4298838, 0.5326955, 0.7682687", \
            "0.1430072, 0.1668632, 0.2055225, 0.2360554, 0.2849021, 0.3238, 0.3867985, 0.4884372, 0.5820395, 0.8003605", \
            "0.1615636, 0.1877251, 0.2306905, 0.2650446, 0.3202244, 0.3639856, 0.4341606, 0.5452108, 0.6379852, 0.8411519" \
          );
        }
        cell_fall ("del_10x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0603467, 0.0866211, 0.13917" \
          );
          values ( \
            "0.0156547, 0.01917222, 0.02606093, 0.03280002, 0.04641724, 0.05996646, 0.08700266, 0.1421461, 0.1972607, 0.3074699", \
            "0.02332844, 0.02763357, 0.03474148, 0.04157488, 0.0553221, 0.06894686, 0.09606452, 0.1512759, 0.2064224, 0.3166607", \
            "0.03054395, 0.03721717, 0.04800897, 0.05672557, 0.07128495, 0.08492666, 0.1120882, 0.1673576, 0.2225337, 0.3328022", \
            "0.03452496, 0.04300235, 0.05669688, 0.0677619, 0.08606381, 0.1011237, 0.1282634, 0.1835214, 0.2387021, 0.3489799", \
            "0.0391021, 0.05232349, 0.07362794, 0.09077176, 0.1190847, 0.1422513, 0.1802438, 0.2406549, 0.2956825, 0.4058424", \
            "0.03745603, 0.05424756, 0.08135243, 0.1031715, 0.139156, 0.168547, 0.2166487, 0.2925004, 0.3531478, 0.4630552", \
            "0.02820962, 0.04992239, 0.08510179, 0.1134973, 0.1603476, 0.1986052, 0.261106, 0.3592887, 0.4373874, 0.5636124", \
            "0.01470033, 0.0404117, 0.08217163, 0.1159584, 0.1718174, 0.2174729, 0.2920398, 0.4090041, 0.5018061, 0.6513028", \
            "-0.001290269, 0.02784888, 0.07528568, 0.1137277, 0.1774137, 0.2295407, 0.3147224, 0.4482596, 0.5540759, 0.7241864", \
            "-0.01893002, 0.0132365, 0.06569457, 0.1082985, 0.1789822, 0.2369205, 0.3316774, 0.480243, 0.5978799, 0.7867397" \
          );
        }
        fall_transition ("del_10x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0603467, 0.0866211, 0.13917" \
          );
          values ( \
            "0.009750144, 0.01407271, 0.02288235, 0.03168335, 0.04964663, 0.06760307, 0.103511, 0.1768383, 0.250162, 0.3968083", \
            "0.01310196, 0.01624102, 0.02370874, 0.0318814, 0.0496471, 0.06760365, 0.1035114, 0.1768386, 0.2501637, 0.3968094", \
            "0.02052376, 0.02503178, 0.03257424, 0.03887436, 0.05326057, 0.06920641, 0.1035553, 0.1768423, 0.2501641, 0.3968105", \
            "0.0269194, 0.03241698, 0.04138529, 0.04887862, 0.06195021, 0.07573861, 0.106704, 0.1768488, 0.2501706, 0.3968129", \
            "0.04523869, 0.05352069, 0.0666618, 0.07732709, 0.09527545, 0.1104567, 0.1365392, 0.1928322, 0.2569754, 0.3969594", \
            "0.06028255, 0.07079309, 0.08743422, 0.1007139, 0.1227537, 0.1410785, 0.1721036, 0.2248124, 0.2805153, 0.4072343", \
            "0.08313595, 0.09683854, 0.1184555, 0.1356454, 0.1638456, 0.186995, 0.2254502, 0.2883333, 0.3411253, 0.4492322", \
            "0.1036185, 0.1198963, 0.1456679, 0.1661845, 0.1997096, 0.2270528, 0.2720594, 0.3445675, 0.4045105, 0.5081577", \
            "0.1226356, 0.1411595, 0.1705654, 0.1939713, 0.2322332, 0.2633609, 0.3143179, 0.3956567, 0.4621468, 0.574085", \
            "0.1407041, 0.1611748, 0.1938277, 0.2198436, 0.2624244, 0.2970003, 0.3534805, 0.4429995, 0.5156219, 0.6368033" \
          );
        }
      }
    }
  }
}
