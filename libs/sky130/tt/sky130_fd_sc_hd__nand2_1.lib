/* written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner tt at commit a2890a22a9b4 */
library ("sky130_fd_sc_hd__nand2_1__tt") {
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
  lu_table_template ("del_9x11") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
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
      capacitance : 0.002483227778;
      rise_capacitance : 0.002482278333;
      fall_capacitance : 0.002484177222;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.002414065278;
      rise_capacitance : 0.002426258889;
      fall_capacitance : 0.002401871667;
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
        cell_rise ("del_9x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131817, 0.00213634, 0.00388422, 0.00563211, 0.00912787, 0.016596, 0.0240641, 0.0390004, 0.102818, 0.166636" \
          );
          values ( \
            "0.02879163, 0.03547747, 0.04193362, 0.05534426, 0.06851063, 0.09456001, 0.1498083, 0.2048892, 0.314914, 0.7846456, 1.254289", \
            "0.03892985, 0.04547401, 0.05193568, 0.06551241, 0.07887516, 0.1052367, 0.1608557, 0.2161277, 0.3263448, 0.7963025, 1.266004", \
            "0.05786347, 0.06526745, 0.07154937, 0.08487563, 0.09815327, 0.1245417, 0.1803732, 0.235823, 0.3462621, 0.8165334, 1.286326", \
            "0.07307671, 0.08244527, 0.09051614, 0.1050533, 0.1181796, 0.1444169, 0.2002083, 0.2557113, 0.3662678, 0.8367681, 1.306638", \
            "0.1137428, 0.12858, 0.1412763, 0.1640421, 0.1831028, 0.2148503, 0.2710498, 0.3263697, 0.4368993, 0.9077429, 1.377799", \
            "0.1456377, 0.1646825, 0.1810285, 0.2103261, 0.2347697, 0.2752556, 0.342306, 0.3979604, 0.5082055, 0.9789436, 1.449079", \
            "0.1925839, 0.2172836, 0.2386626, 0.2771972, 0.3094359, 0.3627697, 0.4504041, 0.5197366, 0.6338958, 1.103967, 1.574054", \
            "0.233842, 0.2629218, 0.2882646, 0.3342642, 0.3729526, 0.4371315, 0.5425127, 0.6254858, 0.758352, 1.229429, 1.699305", \
            "0.3078799, 0.3437338, 0.3752273, 0.4329651, 0.4820323, 0.5640882, 0.6995576, 0.806099, 0.9755882, 1.4813, 1.950489" \
          );
        }
        rise_transition ("del_9x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131817, 0.00213634, 0.00388422, 0.00563211, 0.00912787, 0.016596, 0.0240641, 0.0390004, 0.102818, 0.166636" \
          );
          values ( \
            "0.02393662, 0.03251946, 0.04110207, 0.05943743, 0.07777166, 0.1144363, 0.1927667, 0.2710952, 0.4277512, 1.097088, 1.766429", \
            "0.02402273, 0.03252311, 0.04110518, 0.0594388, 0.07777248, 0.1144394, 0.192767, 0.2710951, 0.427752, 1.097087, 1.766427", \
            "0.03122327, 0.03739556, 0.04431379, 0.06051522, 0.07789411, 0.1144451, 0.1927707, 0.2710994, 0.4277532, 1.097089, 1.766429", \
            "0.04047822, 0.04665877, 0.05222221, 0.06608208, 0.08154541, 0.1152285, 0.1927743, 0.2711016, 0.4277553, 1.097088, 1.766429", \
            "0.06560502, 0.0748038, 0.08284112, 0.09749222, 0.1101528, 0.1356654, 0.2006742, 0.2730625, 0.4277621, 1.097092, 1.766428", \
            "0.08588942, 0.09773322, 0.107832, 0.1260232, 0.1414653, 0.1680798, 0.2232568, 0.2876442, 0.4308306, 1.097089, 1.766429", \
            "0.1149478, 0.1309381, 0.1445286, 0.1684874, 0.1883829, 0.2215732, 0.2786929, 0.3321859, 0.4572948, 1.097089, 1.766429", \
            "0.1395942, 0.1589629, 0.175493, 0.204795, 0.2289042, 0.268483, 0.3346202, 0.3893053, 0.4998894, 1.099792, 1.76643", \
            "0.1822048, 0.2067295, 0.2280353, 0.2662889, 0.2979261, 0.3494767, 0.4331048, 0.499678, 0.6104936, 1.139889, 1.769376" \
          );
        }
        cell_fall ("del_9x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131817, 0.00213634, 0.00388422, 0.00563211, 0.00912787, 0.016596, 0.0240641, 0.0390004, 0.102818, 0.166636" \
          );
          values ( \
            "0.02236406, 0.02701231, 0.0315573, 0.04111066, 0.05056983, 0.06938381, 0.1094342, 0.149426, 0.2293636, 0.5707931, 0.9121962", \
            "0.03021045, 0.03491791, 0.03955089, 0.04926694, 0.0588432, 0.07780358, 0.117999, 0.1580585, 0.238063, 0.5795624, 0.9209828", \
            "0.0401815, 0.04712259, 0.05317529, 0.06424956, 0.07388501, 0.09289739, 0.1331989, 0.1733248, 0.2533994, 0.5949921, 0.9364365", \
            "0.04620074, 0.05492364, 0.06252482, 0.07639507, 0.08821139, 0.1082956, 0.1485653, 0.1887019, 0.2688035, 0.6104453, 0.9519076", \
            "0.05595891, 0.06937036, 0.08101652, 0.1022137, 0.1201744, 0.1504247, 0.2015133, 0.2432335, 0.3231557, 0.6646951, 1.006151", \
            "0.05814637, 0.07509908, 0.08981778, 0.1165853, 0.1392704, 0.1773727, 0.2414211, 0.2930691, 0.3781035, 0.7191756, 1.060538", \
            "0.0541926, 0.07597754, 0.09495191, 0.1295326, 0.15886, 0.2081023, 0.2906256, 0.3568644, 0.4645842, 0.8150228, 1.156025", \
            "0.04506531, 0.07074373, 0.09316612, 0.1341051, 0.1688859, 0.2273505, 0.3253194, 0.4038152, 0.5310614, 0.91148, 1.251905", \
            "0.01876712, 0.05072682, 0.07869217, 0.1299168, 0.1735885, 0.2472266, 0.3708944, 0.4699496, 0.6301337, 1.097418, 1.444778" \
          );
        }
        fall_transition ("del_9x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131817, 0.00213634, 0.00388422, 0.00563211, 0.00912787, 0.016596, 0.0240641, 0.0390004, 0.102818, 0.166636" \
          );
          values ( \
            "0.01723271, 0.02309922, 0.02896259, 0.04147683, 0.05398701, 0.07899779, 0.1324232, 0.1858426, 0.2926794, 0.7491492, 1.20562", \
            "0.01869721, 0.02381313, 0.02922869, 0.04146987, 0.05398854, 0.07900061, 0.1324241, 0.1858434, 0.292681, 0.749149, 1.205619", \
            "0.0272135, 0.03247795, 0.03683837, 0.04643845, 0.05699971, 0.07984987, 0.1324303, 0.1858479, 0.292683, 0.7491515, 1.20562", \
            "0.03444393, 0.04048973, 0.04585759, 0.05611977, 0.06516041, 0.08527233, 0.1336631, 0.1858487, 0.2926831, 0.7491523, 1.205622", \
            "0.05587616, 0.06430238, 0.07175707, 0.08549111, 0.09739241, 0.1184058, 0.1578285, 0.2008799, 0.2967167, 0.7491559, 1.205625", \
            "0.07330974, 0.08403453, 0.09322567, 0.1100072, 0.1243857, 0.1491214, 0.1931575, 0.2318629, 0.3164809, 0.7491581, 1.205626", \
            "0.09945492, 0.1132915, 0.125211, 0.1466798, 0.1648448, 0.1955029, 0.2485085, 0.2931831, 0.3716515, 0.760024, 1.205623", \
            "0.1225146, 0.1389156, 0.1530461, 0.1785501, 0.200027, 0.2360526, 0.297252, 0.3478953, 0.434446, 0.7918859, 1.212269", \
            "0.16365, 0.1841876, 0.2019685, 0.2341404, 0.2612743, 0.3065998, 0.3825351, 0.4440703, 0.5466667, 0.891504, 1.267849" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_9x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131817, 0.00213634, 0.00388422, 0.00563211, 0.00912787, 0.016596, 0.0240641, 0.0390004, 0.102818, 0.166636" \
          );
          values ( \
            "0.03776772, 0.04412305, 0.05037645, 0.06356133, 0.07662417, 0.1025925, 0.1578012, 0.2128784, 0.3229129, 0.7926819, 1.262342", \
            "0.04826609, 0.05469637, 0.06102628, 0.07435069, 0.0875226, 0.1136383, 0.169013, 0.2241826, 0.3343086, 0.8041781, 1.273864", \
            "0.0682685, 0.074593, 0.08086746, 0.09415264, 0.1073279, 0.1334939, 0.1889883, 0.2442393, 0.354467, 0.8244912, 1.294218", \
            "0.0868102, 0.09437529, 0.1012118, 0.1144357, 0.1275519, 0.1536636, 0.2091518, 0.2644298, 0.3747107, 0.844834, 1.3146", \
            "0.1364324, 0.1482763, 0.1588219, 0.1786154, 0.1957637, 0.2251912, 0.2805406, 0.3357046, 0.4459403, 0.9161709, 1.386008", \
            "0.1753315, 0.1904883, 0.2041119, 0.2294604, 0.2513728, 0.2887407, 0.3524593, 0.4075572, 0.5175856, 0.9876676, 1.457512", \
            "0.2318786, 0.2516954, 0.2695382, 0.3029094, 0.3318014, 0.3809052, 0.4639899, 0.5309582, 0.6435744, 1.113073, 1.582812", \
            "0.2807055, 0.3042485, 0.3255173, 0.3654911, 0.4001722, 0.4592566, 0.559067, 0.6391273, 0.7688897, 1.238798, 1.708318", \
            "0.3666532, 0.3960008, 0.4226598, 0.4731764, 0.5173402, 0.5929944, 0.7212362, 0.8239461, 0.989312, 1.490983, 1.959862" \
          );
        }
        rise_transition ("del_9x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131817, 0.00213634, 0.00388422, 0.00563211, 0.00912787, 0.016596, 0.0240641, 0.0390004, 0.102818, 0.166636" \
          );
          values ( \
            "0.03164209, 0.04026879, 0.04888564, 0.06727997, 0.08566319, 0.1224132, 0.2008677, 0.2792818, 0.4360581, 1.105643, 1.775107", \
            "0.03164484, 0.04027209, 0.04888654, 0.06728044, 0.08566349, 0.1224106, 0.2008622, 0.2792826, 0.436059, 1.105645, 1.775107", \
            "0.0352436, 0.04264633, 0.0503525, 0.06761122, 0.08567085, 0.1224126, 0.2008661, 0.2792777, 0.436055, 1.105646, 1.775109", \
            "0.04331107, 0.04952619, 0.05623836, 0.07160774, 0.08798486, 0.1227463, 0.2008716, 0.2792841, 0.4360582, 1.105647, 1.77511", \
            "0.06914013, 0.0779402, 0.08566219, 0.1001102, 0.1128431, 0.140279, 0.2073404, 0.280718, 0.4360665, 1.105646, 1.775109", \
            "0.09043056, 0.1014719, 0.1110788, 0.1288067, 0.1441054, 0.1705326, 0.2282161, 0.2940106, 0.4386004, 1.105644, 1.77511", \
            "0.1212617, 0.1360337, 0.1488459, 0.171925, 0.1913698, 0.2242348, 0.2812374, 0.3364947, 0.4636086, 1.105647, 1.775109", \
            "0.1472101, 0.165315, 0.1809321, 0.2089882, 0.2324544, 0.2714516, 0.3372645, 0.3919065, 0.504862, 1.108042, 1.77511", \
            "0.1908813, 0.2144749, 0.2349614, 0.2718724, 0.3026226, 0.3531634, 0.4360225, 0.5024037, 0.6132138, 1.146993, 1.777805" \
          );
        }
        cell_fall ("del_9x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131817, 0.00213634, 0.00388422, 0.00563211, 0.00912787, 0.016596, 0.0240641, 0.0390004, 0.102818, 0.166636" \
          );
          values ( \
            "0.02630651, 0.03087402, 0.03536776, 0.04485906, 0.05428532, 0.07306535, 0.1130872, 0.1530673, 0.2329944, 0.574413, 0.9158135", \
            "0.03381045, 0.03849546, 0.04308404, 0.05272306, 0.06224662, 0.08114328, 0.1212768, 0.1613085, 0.241287, 0.5827586, 0.9241721", \
            "0.04367274, 0.04949886, 0.05485131, 0.06538767, 0.0750904, 0.09413347, 0.1344377, 0.1745547, 0.254617, 0.5961907, 0.9376298", \
            "0.05057413, 0.05763865, 0.0639637, 0.07601533, 0.08693104, 0.1069585, 0.147445, 0.1876574, 0.267817, 0.609507, 0.9509791", \
            "0.06347371, 0.07448788, 0.08415221, 0.1019092, 0.1171655, 0.1434285, 0.1907628, 0.2330043, 0.3136439, 0.6559089, 0.9975331", \
            "0.06802744, 0.08232531, 0.09480512, 0.1175614, 0.1369167, 0.1696295, 0.2258461, 0.2736037, 0.3589621, 0.7020873, 1.043937", \
            "0.06691028, 0.08603921, 0.1026652, 0.1328408, 0.158339, 0.2010498, 0.2727138, 0.3309267, 0.4295395, 0.7823915, 1.124815", \
            "0.05967698, 0.08287421, 0.1030093, 0.1395049, 0.1702734, 0.2216498, 0.3072176, 0.3757746, 0.4885528, 0.862059, 1.205295", \
            "0.03605032, 0.06593987, 0.09188986, 0.1389333, 0.1785913, 0.2447121, 0.354329, 0.4413967, 0.581913, 1.011532, 1.365051" \
          );
        }
        fall_transition ("del_9x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131817, 0.00213634, 0.00388422, 0.00563211, 0.00912787, 0.016596, 0.0240641, 0.0390004, 0.102818, 0.166636" \
          );
          values ( \
            "0.01723765, 0.02310237, 0.02896183, 0.04147768, 0.05398627, 0.07899781, 0.132423, 0.1858425, 0.2926795, 0.7491493, 1.20562", \
            "0.01782044, 0.02336769, 0.02905164, 0.04148883, 0.05399035, 0.07900091, 0.1324245, 0.1858436, 0.2926807, 0.749149, 1.205619", \
            "0.02308237, 0.0282072, 0.03308542, 0.04407897, 0.05564135, 0.0795554, 0.1324297, 0.1858485, 0.2926843, 0.749151, 1.20562", \
            "0.02875973, 0.03405068, 0.03915834, 0.04980908, 0.06023738, 0.08256346, 0.1333205, 0.1858801, 0.2926886, 0.749153, 1.205622", \
            "0.04704573, 0.05367666, 0.05963873, 0.07156492, 0.08257172, 0.1035906, 0.1476395, 0.1949112, 0.2955568, 0.7491556, 1.205622", \
            "0.0629425, 0.0708206, 0.0779888, 0.09158796, 0.1038355, 0.1263335, 0.1708519, 0.214185, 0.3072459, 0.7491588, 1.205622", \
            "0.08790905, 0.09765002, 0.1063881, 0.1229224, 0.1374796, 0.1632965, 0.2114181, 0.2559356, 0.3422912, 0.7569519, 1.205673", \
            "0.1106747, 0.1218647, 0.1319851, 0.1510371, 0.1677388, 0.1968819, 0.2496298, 0.2965849, 0.3846018, 0.7760394, 1.211439", \
            "0.1521061, 0.1656123, 0.1779294, 0.2012939, 0.2217377, 0.2570787, 0.3191846, 0.3722813, 0.4669208, 0.8384835, 1.245124" \
          );
        }
      }
    }
  }
}
