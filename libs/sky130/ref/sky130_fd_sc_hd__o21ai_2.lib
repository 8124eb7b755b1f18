/* written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner ref at commit a2890a22a9b4 */
library ("sky130_fd_sc_hd__o21ai_2__ref") {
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
  lu_table_template ("del_8x8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.021207, 0.0340723, 0.0866211, 0.13917" \
    );
  }
  lu_table_template ("del_10x9") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
    );
  }
  lu_table_template ("del_10x11") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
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
      capacitance : 0.005029983611;
      rise_capacitance : 0.005063053889;
      fall_capacitance : 0.004996913333;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.004566058056;
      rise_capacitance : 0.004597716667;
      fall_capacitance : 0.004534399444;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B1") {
      direction : "input";
      capacitance : 0.004708546759;
      rise_capacitance : 0.00470579463;
      fall_capacitance : 0.004711298889;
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
        cell_rise ("del_8x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.1115747, 0.1278058, 0.1601466, 0.1919583, 0.3201891, 0.4475244, 0.9657381, 1.483201", \
            "0.1211381, 0.1375563, 0.1702683, 0.2024038, 0.3313739, 0.4590255, 0.9776671, 1.495257", \
            "0.159954, 0.1762326, 0.2087971, 0.2409122, 0.3702523, 0.4983531, 1.018023, 1.536034", \
            "0.226288, 0.2431148, 0.2755877, 0.3076118, 0.4366859, 0.5647432, 1.08478, 1.603161", \
            "0.2848878, 0.3042983, 0.3406987, 0.3740618, 0.5032075, 0.6312294, 1.151282, 1.669803", \
            "0.3764217, 0.3997956, 0.4426399, 0.4814479, 0.6193824, 0.7476339, 1.267841, 1.786466", \
            "0.458313, 0.4856068, 0.5350328, 0.5789845, 0.7314875, 0.8637583, 1.384501, 1.903241", \
            "0.6040065, 0.6387053, 0.7007349, 0.7549061, 0.9357984, 1.086426, 1.61762, 2.136842" \
          );
        }
        rise_transition ("del_8x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.08023899, 0.1012612, 0.1437907, 0.1860827, 0.3580067, 0.5294603, 1.22854, 1.927011", \
            "0.08024267, 0.1012452, 0.1437729, 0.186077, 0.3580169, 0.5294678, 1.228539, 1.927009", \
            "0.0803639, 0.1013081, 0.1437984, 0.1860831, 0.3580074, 0.5294634, 1.228552, 1.927017", \
            "0.08963221, 0.1085136, 0.1479014, 0.1880958, 0.358023, 0.5294704, 1.228538, 1.927022", \
            "0.1047226, 0.1236824, 0.1602563, 0.1980134, 0.3602241, 0.5294695, 1.22854, 1.927022", \
            "0.1305391, 0.1507519, 0.1892109, 0.2257316, 0.3758834, 0.5365113, 1.22854, 1.927022", \
            "0.1560589, 0.177665, 0.2180877, 0.2557916, 0.4007547, 0.5533118, 1.228557, 1.927021", \
            "0.2044501, 0.2291283, 0.2740126, 0.31474, 0.4642602, 0.6053264, 1.242831, 1.927089" \
          );
        }
        cell_fall ("del_8x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.03467221, 0.03981084, 0.04970401, 0.05922631, 0.09691167, 0.1340238, 0.2844864, 0.4345697", \
            "0.04328446, 0.04842316, 0.05833711, 0.06787867, 0.1056032, 0.1427183, 0.2932117, 0.4432995", \
            "0.06550279, 0.07195941, 0.08353719, 0.09395634, 0.1323357, 0.1695785, 0.3202306, 0.4703682", \
            "0.08544365, 0.09495857, 0.1116378, 0.1260425, 0.1739225, 0.2144695, 0.3663091, 0.5166745", \
            "0.09536039, 0.1074063, 0.1285204, 0.1466752, 0.2054982, 0.2525794, 0.4118156, 0.5626026", \
            "0.1010207, 0.116942, 0.1447261, 0.1685243, 0.2446905, 0.3039389, 0.4873175, 0.6421162", \
            "0.09809842, 0.1174283, 0.1511342, 0.1798937, 0.271372, 0.3418084, 0.551977, 0.718907", \
            "0.07732703, 0.1027764, 0.1470053, 0.1845797, 0.3030519, 0.3932454, 0.6554058, 0.8509396" \
          );
        }
        fall_transition ("del_8x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.01981461, 0.02568319, 0.03752915, 0.04931714, 0.09746022, 0.1456835, 0.3428234, 0.5399903", \
            "0.01970021, 0.02559946, 0.03748411, 0.04929541, 0.09745909, 0.1456795, 0.3428245, 0.5399913", \
            "0.0275444, 0.03286991, 0.04334226, 0.0536608, 0.09870726, 0.1458539, 0.3428263, 0.5399929", \
            "0.04384667, 0.05038724, 0.0625994, 0.07364924, 0.1151064, 0.1565909, 0.3437239, 0.5400008", \
            "0.05816865, 0.06618921, 0.0805491, 0.09320841, 0.1374169, 0.1778009, 0.3517417, 0.5416162", \
            "0.08063381, 0.09074463, 0.1086495, 0.1240894, 0.1751928, 0.2182602, 0.3808757, 0.557212", \
            "0.1012334, 0.1131882, 0.1341445, 0.1520589, 0.2100664, 0.2570882, 0.4217707, 0.5856511", \
            "0.1394562, 0.1544926, 0.1806513, 0.2028544, 0.273264, 0.3284144, 0.5067043, 0.666004" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_10x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.09445537, 0.1106608, 0.1429288, 0.174672, 0.2388606, 0.3026715, 0.4298463, 0.9477012, 1.464978", \
            "0.1018377, 0.1182659, 0.1509588, 0.1830607, 0.2477571, 0.3118741, 0.4393984, 0.9577213, 1.475137", \
            "0.1198948, 0.1362051, 0.1688376, 0.2009741, 0.2658461, 0.3301693, 0.458042, 0.9769941, 1.494629", \
            "0.1394323, 0.1556572, 0.1881173, 0.2201649, 0.2849673, 0.3493041, 0.4772644, 0.9965861, 1.514397", \
            "0.2094995, 0.2265485, 0.2584874, 0.2902036, 0.3545691, 0.4186579, 0.5464215, 1.065941, 1.584081", \
            "0.2701599, 0.2912308, 0.3288864, 0.3618229, 0.4257188, 0.4895114, 0.6169091, 1.136036, 1.654208", \
            "0.3603632, 0.3872819, 0.4352976, 0.4770771, 0.5505984, 0.6149544, 0.7416452, 1.259684, 1.777601", \
            "0.4392946, 0.4710934, 0.5278595, 0.5771952, 0.6636628, 0.7379529, 0.8673984, 1.384132, 1.901609", \
            "0.5113293, 0.547458, 0.6119272, 0.6679474, 0.7659717, 0.8499312, 0.9929916, 1.509125, 2.026062", \
            "0.5787579, 0.6186945, 0.6900883, 0.7521594, 0.8607025, 0.9535184, 1.111198, 1.634543, 2.150868" \
          );
        }
        rise_transition ("del_10x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.08023389, 0.1012592, 0.1437904, 0.1860823, 0.2721456, 0.3580067, 0.5294602, 1.22854, 1.927011", \
            "0.08022627, 0.1012383, 0.1437721, 0.1860771, 0.2721545, 0.3580171, 0.5294679, 1.228539, 1.927009", \
            "0.08016068, 0.1012148, 0.1437687, 0.186074, 0.2721406, 0.358005, 0.5294731, 1.228548, 1.92701", \
            "0.08024332, 0.1009496, 0.1437416, 0.1860763, 0.2721436, 0.358005, 0.5294627, 1.228552, 1.927017", \
            "0.09748429, 0.1144976, 0.151086, 0.1896016, 0.2722422, 0.3580066, 0.5294624, 1.22854, 1.927022", \
            "0.1203495, 0.1393419, 0.172189, 0.2062595, 0.2812896, 0.3611414, 0.5294434, 1.22854, 1.927021", \
            "0.1553421, 0.1779409, 0.2172398, 0.2513594, 0.3159253, 0.3864706, 0.5395601, 1.228541, 1.92702", \
            "0.1867458, 0.2128784, 0.2576704, 0.2959068, 0.3631957, 0.4264728, 0.5664441, 1.228533, 1.927023", \
            "0.2150291, 0.244652, 0.2948572, 0.3371559, 0.4108429, 0.4747547, 0.6037732, 1.233298, 1.927022", \
            "0.2409351, 0.2738689, 0.3293323, 0.3756485, 0.4553704, 0.5240804, 0.6482935, 1.247897, 1.927019" \
          );
        }
        cell_fall ("del_10x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02829771, 0.03292656, 0.04211588, 0.05119273, 0.06962612, 0.08801103, 0.1247384, 0.2746166, 0.4244608", \
            "0.03676907, 0.04161456, 0.05103297, 0.06022709, 0.07878892, 0.09724071, 0.1340333, 0.2839931, 0.4338581", \
            "0.04732674, 0.05338123, 0.06407162, 0.07363306, 0.09237763, 0.1109247, 0.1478203, 0.2979083, 0.4478115", \
            "0.05415256, 0.06156336, 0.07425693, 0.08522446, 0.10527, 0.1239752, 0.1610045, 0.3112619, 0.4612136", \
            "0.06596137, 0.07739027, 0.09668815, 0.1127968, 0.1402578, 0.1637483, 0.2052299, 0.3572568, 0.507499", \
            "0.06896815, 0.08376491, 0.1085744, 0.1291214, 0.1637839, 0.1927539, 0.2417634, 0.4026181, 0.5533422", \
            "0.0641036, 0.08407709, 0.1172557, 0.1444801, 0.1900097, 0.2276466, 0.2899903, 0.4772458, 0.6326815", \
            "0.05166951, 0.07633461, 0.1170023, 0.1501582, 0.2052288, 0.250468, 0.3248717, 0.5406371, 0.7089435", \
            "0.03440954, 0.06345848, 0.1110673, 0.1496748, 0.2134856, 0.2656591, 0.3510445, 0.5947423, 0.7775133", \
            "0.01377569, 0.0469086, 0.1010594, 0.1447862, 0.2167748, 0.275396, 0.3709898, 0.641254, 0.8393603" \
          );
        }
        fall_transition ("del_10x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.01383814, 0.01961009, 0.03143317, 0.04326422, 0.06741591, 0.09155525, 0.1398218, 0.3369124, 0.5339914", \
            "0.01413111, 0.01975027, 0.03147363, 0.04327635, 0.06741856, 0.09155683, 0.1398225, 0.3369138, 0.5339924", \
            "0.0187234, 0.0237339, 0.0339262, 0.04478854, 0.06787577, 0.09162129, 0.1398288, 0.3369166, 0.5339948", \
            "0.02401156, 0.02924307, 0.03952783, 0.04946196, 0.07084358, 0.09338086, 0.1401688, 0.3369168, 0.5339978", \
            "0.04088582, 0.04778664, 0.06012354, 0.0710952, 0.09184132, 0.1118371, 0.1523075, 0.3380042, 0.5340046", \
            "0.05573389, 0.06411578, 0.07876273, 0.09142846, 0.1142414, 0.1350359, 0.1748152, 0.3466228, 0.5358147", \
            "0.07937122, 0.08977623, 0.1079085, 0.1233639, 0.15033, 0.173895, 0.2163771, 0.3770092, 0.5521041", \
            "0.101384, 0.1134996, 0.1344917, 0.1523074, 0.1830937, 0.2095567, 0.2559314, 0.4188943, 0.5813533", \
            "0.1225136, 0.1360215, 0.1594824, 0.1793612, 0.213575, 0.2427616, 0.2931567, 0.4621615, 0.6196102", \
            "0.1430273, 0.1577546, 0.1833644, 0.2050884, 0.24241, 0.2741018, 0.3284005, 0.5048286, 0.663082" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02875514, 0.03299469, 0.03710645, 0.04523799, 0.05314283, 0.06860133, 0.09956777, 0.130241, 0.1913, 0.439715, 0.6879127", \
            "0.03969557, 0.04371676, 0.04770855, 0.05576397, 0.06371523, 0.07938272, 0.1107792, 0.1417605, 0.2031915, 0.4521269, 0.7004822", \
            "0.06062107, 0.06509901, 0.06897031, 0.07671152, 0.0844551, 0.09990647, 0.1312401, 0.1623216, 0.2239941, 0.4734988, 0.7220703", \
            "0.07820103, 0.0838582, 0.088959, 0.09819038, 0.1061509, 0.1213877, 0.1524627, 0.1834587, 0.2451415, 0.4949243, 0.7436574", \
            "0.1277891, 0.136878, 0.1449497, 0.1594553, 0.1720243, 0.193538, 0.2289135, 0.2595078, 0.3207606, 0.5704969, 0.8194825", \
            "0.168979, 0.180751, 0.1912385, 0.2099788, 0.2261976, 0.2538724, 0.2988832, 0.3354834, 0.3975911, 0.6467408, 0.8956993", \
            "0.2318227, 0.247392, 0.2613009, 0.2862845, 0.3078446, 0.3445226, 0.4039294, 0.4517818, 0.5294827, 0.7811043, 1.029728", \
            "0.288406, 0.3069821, 0.3238862, 0.3539069, 0.3800754, 0.4244291, 0.4962383, 0.5539052, 0.6470191, 0.9161948, 1.164347", \
            "0.3411815, 0.3625615, 0.3817691, 0.4164058, 0.4464852, 0.4976757, 0.5805488, 0.6470477, 0.7541218, 1.051736, 1.299374", \
            "0.3917576, 0.4153917, 0.4367702, 0.475304, 0.5088943, 0.5662449, 0.6592271, 0.7338429, 0.8538007, 1.184921, 1.434716" \
          );
        }
        rise_transition ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02807608, 0.03359094, 0.03909721, 0.05031626, 0.0614924, 0.08371517, 0.1285376, 0.1726979, 0.2598239, 0.6113004, 0.9618059", \
            "0.02808953, 0.03360052, 0.03911196, 0.05032708, 0.06150649, 0.08372891, 0.1285514, 0.1727104, 0.2598358, 0.6113131, 0.9618131", \
            "0.03409969, 0.03817903, 0.04252403, 0.05214692, 0.06231934, 0.0837505, 0.1285724, 0.172734, 0.2598541, 0.6113221, 0.9618217", \
            "0.04421916, 0.04694634, 0.05034427, 0.05840825, 0.06724804, 0.08642721, 0.1286982, 0.1727536, 0.2598746, 0.6113321, 0.9618266", \
            "0.07503886, 0.07897365, 0.08296392, 0.09067715, 0.09789898, 0.111304, 0.1442719, 0.1813261, 0.2614819, 0.6113633, 0.9618462", \
            "0.1025873, 0.1069815, 0.1114391, 0.1202153, 0.1285507, 0.1439471, 0.1720602, 0.2033299, 0.2744213, 0.6113832, 0.9618591", \
            "0.1447613, 0.1501344, 0.1554797, 0.1660802, 0.1761108, 0.1945833, 0.2275435, 0.2564553, 0.3145953, 0.6176468, 0.9618892", \
            "0.1810557, 0.1874941, 0.1938887, 0.2063942, 0.2181169, 0.2395557, 0.2773225, 0.3100162, 0.3669192, 0.6401567, 0.9654654", \
            "0.2134828, 0.2209658, 0.2283036, 0.2426781, 0.256105, 0.2804614, 0.3229226, 0.3592983, 0.4219097, 0.6734559, 0.9807731", \
            "0.243307, 0.2516628, 0.2599174, 0.2760515, 0.2910893, 0.3182972, 0.3653669, 0.4053167, 0.4734237, 0.7144101, 1.005046" \
          );
        }
        cell_fall ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02529427, 0.02798993, 0.0305906, 0.03570553, 0.04065134, 0.05025762, 0.06932174, 0.08806996, 0.1252239, 0.2757346, 0.4258308", \
            "0.03365109, 0.03622712, 0.03876996, 0.04385262, 0.04881012, 0.05846862, 0.07762726, 0.09643695, 0.1336489, 0.2842628, 0.4343843", \
            "0.04675914, 0.0500483, 0.05310763, 0.0588204, 0.06400586, 0.07344259, 0.09250352, 0.1113334, 0.148599, 0.2992976, 0.4494569", \
            "0.05503569, 0.05910767, 0.06288397, 0.06996815, 0.0763933, 0.0878542, 0.1077262, 0.1264352, 0.1636676, 0.3143895, 0.4645586", \
            "0.06994935, 0.07608066, 0.0818096, 0.09251866, 0.1022036, 0.1194714, 0.1491988, 0.1743669, 0.216913, 0.3675295, 0.5176291", \
            "0.07523222, 0.08292385, 0.09017714, 0.1036521, 0.1159034, 0.13768, 0.1750966, 0.2066542, 0.2597429, 0.4211426, 0.5709969", \
            "0.07363599, 0.08370874, 0.09311618, 0.1106938, 0.126627, 0.154932, 0.2034031, 0.244166, 0.3124303, 0.5123879, 0.6650533", \
            "0.06445998, 0.07650082, 0.08776603, 0.1088382, 0.1278938, 0.161771, 0.2196612, 0.2682402, 0.3493474, 0.5854029, 0.7587668", \
            "0.05059286, 0.06440291, 0.07730157, 0.1014559, 0.123319, 0.162163, 0.2284571, 0.2839988, 0.3765547, 0.6447021, 0.8404824", \
            "0.03346584, 0.04888019, 0.06328754, 0.09024563, 0.1146621, 0.1580385, 0.2320242, 0.2939327, 0.3969617, 0.6943953, 0.9106593" \
          );
        }
        fall_transition ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.01981654, 0.02276809, 0.02569508, 0.03162972, 0.03753565, 0.04931861, 0.07337702, 0.09745918, 0.1456836, 0.3428234, 0.5399903", \
            "0.01955596, 0.02239047, 0.02524423, 0.03114098, 0.03721948, 0.04919676, 0.07335534, 0.09745545, 0.1456791, 0.3428241, 0.5399912", \
            "0.0261593, 0.02899773, 0.0314918, 0.036164, 0.04104658, 0.0513459, 0.07376541, 0.09731918, 0.1456726, 0.3428236, 0.5399942", \
            "0.03229346, 0.03559419, 0.0386562, 0.04435262, 0.0495998, 0.05880152, 0.0786407, 0.1001077, 0.1459232, 0.3428273, 0.5399922", \
            "0.05102728, 0.05573427, 0.06013954, 0.06807242, 0.07512221, 0.08780907, 0.1098014, 0.1288909, 0.1656029, 0.3440007, 0.540001", \
            "0.06680263, 0.0727408, 0.07816338, 0.08809013, 0.09687682, 0.1122668, 0.1384771, 0.1607888, 0.1995762, 0.3583267, 0.5420684", \
            "0.09089998, 0.09870121, 0.1057592, 0.1185946, 0.1298732, 0.1494561, 0.1821473, 0.209461, 0.2557946, 0.4061357, 0.5690561", \
            "0.1123479, 0.1217596, 0.1303041, 0.1456799, 0.1591616, 0.1823503, 0.2207368, 0.2524966, 0.3056414, 0.4684578, 0.6152747", \
            "0.1320914, 0.1430043, 0.1528324, 0.1705521, 0.1860084, 0.2125019, 0.2560628, 0.2918298, 0.351226, 0.5296547, 0.673261", \
            "0.1506309, 0.1629013, 0.1739563, 0.1938441, 0.211135, 0.2406779, 0.2890299, 0.3285089, 0.3936856, 0.5868695, 0.7373556" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!A1&A2";
        sdf_cond : "A1 == 1'b0 && A2 == 1'b1";
        cell_rise ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02865225, 0.03289747, 0.03701259, 0.04514708, 0.05305396, 0.06851232, 0.09947003, 0.1301272, 0.1911518, 0.4395739, 0.6877618", \
            "0.03959816, 0.04362408, 0.04761832, 0.05567772, 0.06363029, 0.07929611, 0.110683, 0.1416484, 0.2030472, 0.4519877, 0.700333", \
            "0.06049434, 0.06500376, 0.06887165, 0.07662213, 0.08437082, 0.09982279, 0.1311442, 0.1622074, 0.2238547, 0.4733613, 0.7219219", \
            "0.07801108, 0.08371797, 0.088849, 0.0980982, 0.1060673, 0.1212917, 0.1523687, 0.1833483, 0.2450042, 0.494788, 0.7435099", \
            "0.1275705, 0.1366453, 0.1447799, 0.1592984, 0.1718989, 0.1934318, 0.2288115, 0.2594042, 0.3206395, 0.5703638, 0.8193376", \
            "0.1686082, 0.1804034, 0.1909485, 0.209759, 0.2260225, 0.2536878, 0.2987366, 0.3353464, 0.3974686, 0.6466104, 0.8955557", \
            "0.2312019, 0.246859, 0.260878, 0.2859118, 0.3075452, 0.3442781, 0.4037281, 0.4516219, 0.5293509, 0.7809774, 1.029587", \
            "0.2875457, 0.3063391, 0.3232248, 0.3534494, 0.3796361, 0.4241041, 0.495984, 0.553702, 0.6468667, 0.9160699, 1.164208", \
            "0.3402639, 0.3617247, 0.3810581, 0.4157854, 0.4459388, 0.4972621, 0.5802524, 0.6468136, 0.7539469, 1.051613, 1.299237", \
            "0.3905904, 0.4143821, 0.4358688, 0.4745731, 0.5082752, 0.5657659, 0.6588918, 0.7335785, 0.853602, 1.184789, 1.434579" \
          );
        }
        rise_transition ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02233529, 0.02747601, 0.03261631, 0.0431144, 0.05361242, 0.07460601, 0.1174802, 0.1603496, 0.2460936, 0.5963122, 0.9465316", \
            "0.02233703, 0.0274744, 0.03261663, 0.0431159, 0.05361439, 0.07460682, 0.1174806, 0.1603527, 0.2460947, 0.5963134, 0.9465325", \
            "0.02833978, 0.03203567, 0.03603816, 0.04492145, 0.05440775, 0.07461463, 0.117486, 0.1603565, 0.2460977, 0.5963147, 0.9465325", \
            "0.03700219, 0.04070405, 0.04381189, 0.0511604, 0.05931548, 0.07727042, 0.1175987, 0.1603553, 0.2461017, 0.5963188, 0.9465324", \
            "0.06094243, 0.06628925, 0.07118698, 0.08010395, 0.08805249, 0.1020288, 0.1331159, 0.1688803, 0.2476623, 0.5963244, 0.9465381", \
            "0.08088081, 0.08769328, 0.09381463, 0.104872, 0.1146106, 0.1316131, 0.160778, 0.1908064, 0.2605294, 0.5963185, 0.9465355", \
            "0.1105809, 0.1197551, 0.1279064, 0.1424251, 0.1549795, 0.1765106, 0.2124845, 0.2428893, 0.3006064, 0.6025351, 0.9465399", \
            "0.1362016, 0.1474563, 0.1574717, 0.1751879, 0.1904017, 0.2161969, 0.2584307, 0.2934201, 0.3527891, 0.6249985, 0.9500886", \
            "0.1592823, 0.1723812, 0.1840402, 0.2047119, 0.2224243, 0.2522503, 0.3004917, 0.3398947, 0.4057406, 0.6582531, 0.9653687", \
            "0.1806166, 0.1953511, 0.2085153, 0.2319079, 0.2519378, 0.2856086, 0.3396318, 0.3832691, 0.4553557, 0.6991671, 0.9896128" \
          );
        }
        cell_fall ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.01917139, 0.0215581, 0.02389619, 0.02857804, 0.03318968, 0.04231292, 0.06078777, 0.07919103, 0.1159355, 0.2658316, 0.4156803", \
            "0.0267801, 0.02940922, 0.03173466, 0.03647115, 0.04115982, 0.0504114, 0.06904141, 0.08752814, 0.1243558, 0.2743561, 0.424232", \
            "0.03471178, 0.03875141, 0.04242159, 0.04909259, 0.0549769, 0.06522774, 0.08385812, 0.1023921, 0.1392889, 0.2893934, 0.4393039", \
            "0.03901128, 0.04411955, 0.04875074, 0.05715612, 0.06456985, 0.07741482, 0.09890794, 0.1174738, 0.154355, 0.3044838, 0.454409", \
            "0.04343573, 0.05138051, 0.05858538, 0.07158079, 0.08299913, 0.1026847, 0.1353169, 0.1622226, 0.2067833, 0.3576352, 0.5074829", \
            "0.04034112, 0.05056178, 0.05977913, 0.07640074, 0.09094245, 0.11596, 0.1572487, 0.1911238, 0.2469135, 0.4112779, 0.5608648", \
            "0.0266817, 0.04016646, 0.05234001, 0.07421585, 0.0933132, 0.1260701, 0.179862, 0.2237644, 0.2957031, 0.5012476, 0.6549608", \
            "0.007307055, 0.02354987, 0.0381791, 0.06451496, 0.08747174, 0.1268151, 0.1912628, 0.2436986, 0.3293183, 0.5722147, 0.7480802", \
            "-0.01546051, 0.003156909, 0.01996255, 0.05021383, 0.07658796, 0.1217826, 0.1957281, 0.2557672, 0.3535797, 0.629686, 0.8283842", \
            "-0.04054642, -0.01978829, -0.001049384, 0.03272954, 0.06220739, 0.1127145, 0.1953171, 0.2623205, 0.371289, 0.677711, 0.8972684" \
          );
        }
        fall_transition ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.01363856, 0.01657696, 0.01950498, 0.02546226, 0.03140132, 0.04325421, 0.06741516, 0.09155582, 0.1398219, 0.3369125, 0.5339915", \
            "0.01565754, 0.01803492, 0.02052309, 0.02587951, 0.03147448, 0.04319193, 0.06740972, 0.09155668, 0.1398226, 0.3369138, 0.5339924", \
            "0.02337837, 0.02633077, 0.02905238, 0.03416856, 0.03847009, 0.04778063, 0.06898516, 0.09183142, 0.1398249, 0.3369157, 0.5339939", \
            "0.0300706, 0.03351806, 0.03663481, 0.04243856, 0.04772573, 0.05723366, 0.07558219, 0.09606032, 0.1406739, 0.3369198, 0.5339964", \
            "0.0499984, 0.05492153, 0.05936817, 0.06741262, 0.0746003, 0.08719955, 0.1090364, 0.1280816, 0.1634888, 0.3387132, 0.5340046", \
            "0.06666493, 0.07286054, 0.07838445, 0.08840147, 0.09719255, 0.1124766, 0.138433, 0.1605467, 0.1989814, 0.3545315, 0.5367002", \
            "0.09216316, 0.1002541, 0.1074765, 0.1203744, 0.1315862, 0.1508951, 0.1831104, 0.2100821, 0.2559014, 0.4045052, 0.5653427", \
            "0.1148534, 0.1245943, 0.1332682, 0.1486799, 0.162027, 0.1848611, 0.222559, 0.2538063, 0.3063232, 0.4680355, 0.6129793", \
            "0.1357532, 0.146965, 0.1569268, 0.1746401, 0.1899388, 0.2159651, 0.2586679, 0.2938085, 0.3523898, 0.5295286, 0.6721444", \
            "0.1553788, 0.1679437, 0.1790901, 0.1989328, 0.2160079, 0.245003, 0.2923465, 0.3310898, 0.3953252, 0.5869865, 0.7369018" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "A1&!A2";
        sdf_cond : "A1 == 1'b1 && A2 == 1'b0";
        cell_rise ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02875514, 0.03299469, 0.03710645, 0.04523799, 0.05314283, 0.06860133, 0.09956777, 0.130241, 0.1913, 0.439715, 0.6879127", \
            "0.03969557, 0.04371676, 0.04770855, 0.05576397, 0.06371523, 0.07938272, 0.1107792, 0.1417605, 0.2031915, 0.4521269, 0.7004822", \
            "0.06062107, 0.06509901, 0.06897031, 0.07671152, 0.0844551, 0.09990647, 0.1312401, 0.1623216, 0.2239941, 0.4734988, 0.7220703", \
            "0.07820103, 0.0838582, 0.088959, 0.09819038, 0.1061509, 0.1213877, 0.1524627, 0.1834587, 0.2451415, 0.4949243, 0.7436574", \
            "0.1277891, 0.136878, 0.1449497, 0.1594553, 0.1720243, 0.193538, 0.2289135, 0.2595078, 0.3207606, 0.5704969, 0.8194825", \
            "0.168979, 0.180751, 0.1912385, 0.2099788, 0.2261976, 0.2538724, 0.2988832, 0.3354834, 0.3975911, 0.6467408, 0.8956993", \
            "0.2318227, 0.247392, 0.2613009, 0.2862845, 0.3078446, 0.3445226, 0.4039294, 0.4517818, 0.5294827, 0.7811043, 1.029728", \
            "0.288406, 0.3069821, 0.3238862, 0.3539069, 0.3800754, 0.4244291, 0.4962383, 0.5539052, 0.6470191, 0.9161948, 1.164347", \
            "0.3411815, 0.3625615, 0.3817691, 0.4164058, 0.4464852, 0.4976757, 0.5805488, 0.6470477, 0.7541218, 1.051736, 1.299374", \
            "0.3917576, 0.4153917, 0.4367702, 0.475304, 0.5088943, 0.5662449, 0.6592271, 0.7338429, 0.8538007, 1.184921, 1.434716" \
          );
        }
        rise_transition ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02807608, 0.03359094, 0.03909721, 0.05031626, 0.0614924, 0.08371517, 0.1285376, 0.1726979, 0.2598239, 0.6113004, 0.9618059", \
            "0.02808953, 0.03360052, 0.03911196, 0.05032708, 0.06150649, 0.08372891, 0.1285514, 0.1727104, 0.2598358, 0.6113131, 0.9618131", \
            "0.03409969, 0.03817903, 0.04252403, 0.05214692, 0.06231934, 0.0837505, 0.1285724, 0.172734, 0.2598541, 0.6113221, 0.9618217", \
            "0.04421916, 0.04694634, 0.05034427, 0.05840825, 0.06724804, 0.08642721, 0.1286982, 0.1727536, 0.2598746, 0.6113321, 0.9618266", \
            "0.07503886, 0.07897365, 0.08296392, 0.09067715, 0.09789898, 0.111304, 0.1442719, 0.1813261, 0.2614819, 0.6113633, 0.9618462", \
            "0.1025873, 0.1069815, 0.1114391, 0.1202153, 0.1285507, 0.1439471, 0.1720602, 0.2033299, 0.2744213, 0.6113832, 0.9618591", \
            "0.1447613, 0.1501344, 0.1554797, 0.1660802, 0.1761108, 0.1945833, 0.2275435, 0.2564553, 0.3145953, 0.6176468, 0.9618892", \
            "0.1810557, 0.1874941, 0.1938887, 0.2063942, 0.2181169, 0.2395557, 0.2773225, 0.3100162, 0.3669192, 0.6401567, 0.9654654", \
            "0.2134828, 0.2209658, 0.2283036, 0.2426781, 0.256105, 0.2804614, 0.3229226, 0.3592983, 0.4219097, 0.6734559, 0.9807731", \
            "0.243307, 0.2516628, 0.2599174, 0.2760515, 0.2910893, 0.3182972, 0.3653669, 0.4053167, 0.4734237, 0.7144101, 1.005046" \
          );
        }
        cell_fall ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02529427, 0.02798993, 0.0305906, 0.03570553, 0.04065134, 0.05025762, 0.06932174, 0.08806996, 0.1252239, 0.2757346, 0.4258308", \
            "0.03365109, 0.03622712, 0.03876996, 0.04385262, 0.04881012, 0.05846862, 0.07762726, 0.09643695, 0.1336489, 0.2842628, 0.4343843", \
            "0.04675914, 0.0500483, 0.05310763, 0.0588204, 0.06400586, 0.07344259, 0.09250352, 0.1113334, 0.148599, 0.2992976, 0.4494569", \
            "0.05503569, 0.05910767, 0.06288397, 0.06996815, 0.0763933, 0.0878542, 0.1077262, 0.1264352, 0.1636676, 0.3143895, 0.4645586", \
            "0.06994935, 0.07608066, 0.0818096, 0.09251866, 0.1022036, 0.1194714, 0.1491988, 0.1743669, 0.216913, 0.3675295, 0.5176291", \
            "0.07523222, 0.08292385, 0.09017714, 0.1036521, 0.1159034, 0.13768, 0.1750966, 0.2066542, 0.2597429, 0.4211426, 0.5709969", \
            "0.07363599, 0.08370874, 0.09311618, 0.1106938, 0.126627, 0.154932, 0.2034031, 0.244166, 0.3124303, 0.5123879, 0.6650533", \
            "0.06445998, 0.07650082, 0.08776603, 0.1088382, 0.1278938, 0.161771, 0.2196612, 0.2682402, 0.3493474, 0.5854029, 0.7587668", \
            "0.05059286, 0.06440291, 0.07730157, 0.1014559, 0.123319, 0.162163, 0.2284571, 0.2839988, 0.3765547, 0.6447021, 0.8404824", \
            "0.03346584, 0.04888019, 0.06328754, 0.09024563, 0.1146621, 0.1580385, 0.2320242, 0.2939327, 0.3969617, 0.6943953, 0.9106593" \
          );
        }
        fall_transition ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.01981654, 0.02276809, 0.02569508, 0.03162972, 0.03753565, 0.04931861, 0.07337702, 0.09745918, 0.1456836, 0.3428234, 0.5399903", \
            "0.01955596, 0.02239047, 0.02524423, 0.03114098, 0.03721948, 0.04919676, 0.07335534, 0.09745545, 0.1456791, 0.3428241, 0.5399912", \
            "0.0261593, 0.02899773, 0.0314918, 0.036164, 0.04104658, 0.0513459, 0.07376541, 0.09731918, 0.1456726, 0.3428236, 0.5399942", \
            "0.03229346, 0.03559419, 0.0386562, 0.04435262, 0.0495998, 0.05880152, 0.0786407, 0.1001077, 0.1459232, 0.3428273, 0.5399922", \
            "0.05102728, 0.05573427, 0.06013954, 0.06807242, 0.07512221, 0.08780907, 0.1098014, 0.1288909, 0.1656029, 0.3440007, 0.540001", \
            "0.06680263, 0.0727408, 0.07816338, 0.08809013, 0.09687682, 0.1122668, 0.1384771, 0.1607888, 0.1995762, 0.3583267, 0.5420684", \
            "0.09089998, 0.09870121, 0.1057592, 0.1185946, 0.1298732, 0.1494561, 0.1821473, 0.209461, 0.2557946, 0.4061357, 0.5690561", \
            "0.1123479, 0.1217596, 0.1303041, 0.1456799, 0.1591616, 0.1823503, 0.2207368, 0.2524966, 0.3056414, 0.4684578, 0.6152747", \
            "0.1320914, 0.1430043, 0.1528324, 0.1705521, 0.1860084, 0.2125019, 0.2560628, 0.2918298, 0.351226, 0.5296547, 0.673261", \
            "0.1506309, 0.1629013, 0.1739563, 0.1938441, 0.211135, 0.2406779, 0.2890299, 0.3285089, 0.3936856, 0.5868695, 0.7373556" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "A1&A2";
        sdf_cond : "A1 == 1'b1 && A2 == 1'b1";
        cell_rise ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02832272, 0.0325233, 0.03660842, 0.0447082, 0.05259906, 0.06804729, 0.09900447, 0.1296629, 0.1906897, 0.4391187, 0.687309", \
            "0.03936174, 0.04332974, 0.04726831, 0.05523802, 0.06312431, 0.07870694, 0.1100268, 0.1409748, 0.2023725, 0.4513367, 0.6996926", \
            "0.06033589, 0.06482613, 0.06868159, 0.0763678, 0.08405655, 0.09940128, 0.1305761, 0.1615601, 0.2231437, 0.4726333, 0.7212098", \
            "0.07786342, 0.08355921, 0.08867617, 0.09790209, 0.1058542, 0.1209937, 0.1519266, 0.1828021, 0.2443416, 0.4940392, 0.7427668", \
            "0.1274293, 0.1365022, 0.144632, 0.159144, 0.1717344, 0.193246, 0.2285844, 0.2591072, 0.3202071, 0.5696718, 0.8185867", \
            "0.1684787, 0.1802726, 0.1908158, 0.2096207, 0.2258796, 0.2535289, 0.2985482, 0.3351307, 0.3971748, 0.6460267, 0.8948558", \
            "0.231107, 0.2467616, 0.2607788, 0.2858069, 0.3074351, 0.3441558, 0.4035816, 0.4514544, 0.5291462, 0.7805584, 1.029011", \
            "0.2875129, 0.3062966, 0.3231748, 0.3533888, 0.3795671, 0.4240198, 0.4958748, 0.5535709, 0.6467003, 0.9157618, 1.163744", \
            "0.3403165, 0.3617562, 0.3810745, 0.4157809, 0.4459199, 0.4972221, 0.5801811, 0.6467188, 0.7538154, 1.051378, 1.298863", \
            "0.3907479, 0.4145051, 0.435966, 0.4746365, 0.5083162, 0.5657765, 0.6588627, 0.7335214, 0.8535037, 1.184591, 1.434274" \
          );
        }
        rise_transition ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02230459, 0.02744478, 0.03258488, 0.04308276, 0.05358057, 0.07457468, 0.1174491, 0.1603187, 0.246063, 0.5962818, 0.9465012", \
            "0.02230789, 0.02744828, 0.03258877, 0.04308547, 0.05358017, 0.07457618, 0.1174502, 0.1603218, 0.2460638, 0.5962831, 0.9465021", \
            "0.02843453, 0.03212111, 0.03613248, 0.04498736, 0.05445077, 0.07457815, 0.1174503, 0.160323, 0.2460686, 0.596284, 0.9465017", \
            "0.03708562, 0.04081149, 0.04393483, 0.05126464, 0.05942902, 0.07735178, 0.1176058, 0.1603258, 0.2460671, 0.5962882, 0.9465032", \
            "0.06100085, 0.06636824, 0.07127122, 0.08020561, 0.08816354, 0.1021655, 0.133249, 0.1689871, 0.247694, 0.5962944, 0.9465058", \
            "0.08090688, 0.08773855, 0.0938601, 0.1049374, 0.114696, 0.1317208, 0.160919, 0.1909394, 0.260639, 0.5962882, 0.9465072", \
            "0.1105229, 0.1197173, 0.1278872, 0.1424343, 0.1550043, 0.176569, 0.2125832, 0.2430165, 0.3007459, 0.60259, 0.9465091", \
            "0.1360369, 0.1473234, 0.1573635, 0.1751181, 0.1903601, 0.2161946, 0.2584797, 0.2935019, 0.3529161, 0.6251041, 0.9501133", \
            "0.1589944, 0.1721353, 0.1838264, 0.2045488, 0.2223, 0.2521777, 0.3004838, 0.3399287, 0.4058272, 0.658377, 0.9654428", \
            "0.1802066, 0.1949861, 0.208185, 0.231644, 0.2517222, 0.2854586, 0.3395633, 0.383251, 0.4554007, 0.6992895, 0.9897121" \
          );
        }
        cell_fall ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.01659294, 0.01850426, 0.02037554, 0.02412325, 0.02781566, 0.03512206, 0.04992112, 0.06466394, 0.09409972, 0.2141901, 0.3342416", \
            "0.02425945, 0.02662825, 0.02877328, 0.03260677, 0.03635502, 0.04375331, 0.05866557, 0.0734702, 0.1029694, 0.2231364, 0.3432093", \
            "0.03138062, 0.03504983, 0.0383747, 0.0443923, 0.04968029, 0.058814, 0.07427118, 0.08909615, 0.1186331, 0.2388648, 0.3589593", \
            "0.03510757, 0.03977979, 0.04400231, 0.05164187, 0.05835237, 0.06991924, 0.08911522, 0.1049266, 0.1344222, 0.2546431, 0.3747417", \
            "0.03822446, 0.04555328, 0.05219846, 0.06413792, 0.07457727, 0.09255479, 0.122163, 0.1464033, 0.186254, 0.3102087, 0.430191", \
            "0.03424671, 0.04374151, 0.05228666, 0.06764711, 0.0810442, 0.1039945, 0.1416876, 0.1724368, 0.2227857, 0.3662677, 0.4859546", \
            "0.01948554, 0.03212858, 0.04345971, 0.06381025, 0.08150961, 0.1117512, 0.1611542, 0.2012776, 0.2666915, 0.4514308, 0.5842288", \
            "-0.0007451669, 0.01451611, 0.02823272, 0.05283354, 0.07421189, 0.1106844, 0.1701216, 0.2182437, 0.2964365, 0.5160594, 0.6730185", \
            "-0.02428844, -0.006717609, 0.009093488, 0.03745867, 0.06210573, 0.1041582, 0.1725699, 0.2278417, 0.3174579, 0.5680682, 0.746421", \
            "-0.05008271, -0.03042819, -0.01272885, 0.01903641, 0.04666286, 0.09378976, 0.1704277, 0.2322685, 0.332353, 0.6112671, 0.8091003" \
          );
        }
        fall_transition ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.01033924, 0.01264809, 0.01495558, 0.01967176, 0.02438353, 0.03380504, 0.0530361, 0.07226206, 0.1107095, 0.2677301, 0.4247466", \
            "0.01343313, 0.01509325, 0.01689675, 0.02084795, 0.02504368, 0.0338975, 0.0530379, 0.07226377, 0.1107101, 0.2677318, 0.4247477", \
            "0.02112419, 0.02354338, 0.02581567, 0.02996598, 0.03369643, 0.04043567, 0.05618735, 0.07351419, 0.1107171, 0.2677314, 0.4247497", \
            "0.02770026, 0.03066371, 0.03331726, 0.03831527, 0.04271815, 0.05057244, 0.06443195, 0.0795575, 0.1132794, 0.2677347, 0.4247533", \
            "0.04673521, 0.05115006, 0.05518321, 0.06237765, 0.0687511, 0.0797421, 0.0985164, 0.1143527, 0.1417545, 0.2731337, 0.4247583", \
            "0.06284913, 0.06844402, 0.07346243, 0.0824937, 0.09036343, 0.1039908, 0.1268193, 0.1459187, 0.1782926, 0.2950043, 0.432973", \
            "0.08761634, 0.09499609, 0.1015705, 0.1132639, 0.1233863, 0.140742, 0.169533, 0.193379, 0.2333002, 0.3539253, 0.4720911", \
            "0.1098096, 0.1187395, 0.1266538, 0.1406776, 0.1527738, 0.1733806, 0.2072428, 0.235114, 0.2815111, 0.4193217, 0.5289214", \
            "0.130333, 0.1406552, 0.1497722, 0.1659469, 0.1798224, 0.2033836, 0.2418345, 0.2733209, 0.3254534, 0.4788603, 0.5953374", \
            "0.1496872, 0.1612591, 0.1715259, 0.1896519, 0.2052059, 0.2314994, 0.2742149, 0.3090195, 0.366396, 0.5340894, 0.6602281" \
          );
        }
      }
    }
  }
}
