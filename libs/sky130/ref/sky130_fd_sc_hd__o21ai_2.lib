/* written by lutrim char --kit sky130 --corner ref at commit 38ba0f4814a6 */
library ("sky130_fd_sc_hd__o21ai_2__ref") {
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
  lu_table_template ("del_7x8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
    );
  }
  lu_table_template ("del_9x8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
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
        cell_rise ("del_7x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.1115747, 0.1278058, 0.1492966, 0.1919583, 0.2770152, 0.4475244, 0.7907448, 1.483201", \
            "0.1211381, 0.1375563, 0.1592988, 0.2024038, 0.2880277, 0.4590255, 0.8025926, 1.495257", \
            "0.159954, 0.1762326, 0.1978606, 0.2409122, 0.3267444, 0.4983531, 0.8427072, 1.536034", \
            "0.2066526, 0.2229134, 0.2444648, 0.2873975, 0.373059, 0.5446092, 0.889175, 1.582914", \
            "0.2848878, 0.3042983, 0.3287686, 0.3740618, 0.4597628, 0.6312294, 0.9757904, 1.669803", \
            "0.409612, 0.4345224, 0.465245, 0.5207689, 0.6187485, 0.7933599, 1.138188, 1.832392", \
            "0.6040065, 0.6387053, 0.6808375, 0.7549061, 0.8795388, 1.086426, 1.441662, 2.136842" \
          );
        }
        rise_transition ("del_7x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.08023899, 0.1012612, 0.1294538, 0.1860827, 0.2999848, 0.5294603, 0.9923823, 1.927011", \
            "0.08024267, 0.1012452, 0.1294361, 0.186077, 0.2999944, 0.5294678, 0.9923817, 1.927009", \
            "0.0803639, 0.1013081, 0.1294679, 0.1860831, 0.2999846, 0.5294634, 0.9923957, 1.927017", \
            "0.08560695, 0.1050512, 0.1316608, 0.1863728, 0.2999885, 0.5294706, 0.9923836, 1.927021", \
            "0.1047226, 0.1236824, 0.1477517, 0.1980134, 0.3043809, 0.5294695, 0.9923852, 1.927022", \
            "0.1406714, 0.1613824, 0.1876888, 0.2375688, 0.3337676, 0.5421868, 0.9924185, 1.927022", \
            "0.2044501, 0.2291283, 0.2594422, 0.31474, 0.4154591, 0.6053264, 1.019289, 1.927089" \
          );
        }
        cell_fall ("del_7x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.03467221, 0.03981084, 0.0464184, 0.05922631, 0.08428659, 0.1340238, 0.2337112, 0.4345697", \
            "0.04328446, 0.04842316, 0.05504416, 0.06787867, 0.09296954, 0.1427183, 0.2424334, 0.4432995", \
            "0.06550279, 0.07195941, 0.07979796, 0.09395634, 0.1196383, 0.1695785, 0.2694203, 0.4703682", \
            "0.08085333, 0.08949069, 0.09983058, 0.1178704, 0.148419, 0.2012576, 0.3014972, 0.5026729", \
            "0.09536039, 0.1074063, 0.121798, 0.1466752, 0.1874953, 0.2525794, 0.3605582, 0.5626026", \
            "0.1006895, 0.1179664, 0.1385552, 0.173973, 0.231397, 0.320133, 0.4550035, 0.6730798", \
            "0.07732703, 0.1027764, 0.1329659, 0.1845797, 0.2674021, 0.3932454, 0.578244, 0.8509396" \
          );
        }
        fall_transition ("del_7x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.01981461, 0.02568319, 0.03353535, 0.04931714, 0.08117951, 0.1456835, 0.2761856, 0.5399903", \
            "0.01970021, 0.02559946, 0.0334819, 0.04929541, 0.08117718, 0.1456795, 0.2761869, 0.5399913", \
            "0.0275444, 0.03286991, 0.03981324, 0.0536608, 0.08313822, 0.1458539, 0.2761869, 0.5399929", \
            "0.0391997, 0.04535465, 0.0530743, 0.06747923, 0.09486704, 0.1518836, 0.2769762, 0.5399979", \
            "0.05816865, 0.06618921, 0.07589087, 0.09320841, 0.12324, 0.1778009, 0.2902333, 0.5416162", \
            "0.08889992, 0.09976717, 0.1128147, 0.1353866, 0.1726074, 0.2338058, 0.3421898, 0.5671095", \
            "0.1394562, 0.1544926, 0.1723446, 0.2028544, 0.2519201, 0.3284144, 0.4505775, 0.666004" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.09445537, 0.1106608, 0.132102, 0.174672, 0.2595658, 0.4298463, 0.7727986, 1.464978", \
            "0.1018377, 0.1182659, 0.1399985, 0.1830607, 0.2685768, 0.4393984, 0.7827299, 1.475137", \
            "0.1141592, 0.1305128, 0.1522202, 0.1953404, 0.2810797, 0.4523045, 0.7960051, 1.488666", \
            "0.1394323, 0.1556572, 0.1772129, 0.2201649, 0.3058543, 0.4772644, 0.8213629, 1.514397", \
            "0.1888917, 0.2047444, 0.2260773, 0.2687166, 0.3540352, 0.525244, 0.8694761, 1.562885", \
            "0.2701599, 0.2912308, 0.3167909, 0.3618229, 0.4463995, 0.6169091, 0.9607382, 1.654208", \
            "0.3924179, 0.4213695, 0.4564333, 0.517845, 0.619615, 0.7910166, 1.133572, 1.82632", \
            "0.4755774, 0.5095858, 0.550833, 0.6230027, 0.7421423, 0.929799, 1.271187, 1.963072", \
            "0.5787579, 0.6186945, 0.6672007, 0.7521594, 0.8921601, 1.111198, 1.460392, 2.150868" \
          );
        }
        rise_transition ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.08023389, 0.1012592, 0.1294536, 0.1860823, 0.2999848, 0.5294602, 0.9923824, 1.927011", \
            "0.08022627, 0.1012383, 0.1294341, 0.1860771, 0.2999941, 0.5294679, 0.9923817, 1.927009", \
            "0.08019862, 0.101229, 0.1294325, 0.18607, 0.2999786, 0.5294764, 0.9923901, 1.92701", \
            "0.08024332, 0.1009496, 0.1293691, 0.1860763, 0.2999815, 0.5294627, 0.9923958, 1.927017", \
            "0.09055343, 0.1085066, 0.1336509, 0.186899, 0.2999817, 0.5294712, 0.9923842, 1.927021", \
            "0.1203495, 0.1393419, 0.161187, 0.2062595, 0.3067428, 0.5294434, 0.9923852, 1.927021", \
            "0.1681196, 0.1920792, 0.2203395, 0.269344, 0.3547417, 0.5485976, 0.9923619, 1.927022", \
            "0.2010259, 0.2289504, 0.2614146, 0.3166816, 0.4080324, 0.5838333, 1.000458, 1.92702", \
            "0.2409351, 0.2738689, 0.3119064, 0.3756485, 0.4785309, 0.6482935, 1.03205, 1.927019" \
          );
        }
        cell_fall ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.02829771, 0.03292656, 0.03902967, 0.05119273, 0.07558686, 0.1247384, 0.2239695, 0.4244608", \
            "0.03676907, 0.04161456, 0.04788797, 0.06022709, 0.08477547, 0.1340333, 0.233331, 0.4338581", \
            "0.04466665, 0.05031227, 0.05712857, 0.06969543, 0.09438601, 0.1437536, 0.2431219, 0.4436914", \
            "0.05415256, 0.06156336, 0.0702218, 0.08522446, 0.1113702, 0.1610045, 0.2605449, 0.4612136", \
            "0.06367409, 0.07396536, 0.08591928, 0.1060132, 0.1384892, 0.1924589, 0.292548, 0.4935156", \
            "0.06896815, 0.08376491, 0.100801, 0.1291214, 0.1736475, 0.2417634, 0.3513127, 0.5533422", \
            "0.05989286, 0.08177889, 0.1066827, 0.1476099, 0.2109429, 0.3049806, 0.4436716, 0.6635558", \
            "0.04361062, 0.07050268, 0.1009126, 0.1505534, 0.2267248, 0.3387106, 0.500683, 0.7437374", \
            "0.01377569, 0.0469086, 0.08425507, 0.1447862, 0.2368924, 0.3709898, 0.5624448, 0.8393603" \
          );
        }
        fall_transition ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.01383814, 0.01961009, 0.02743527, 0.04326422, 0.07523928, 0.1398218, 0.2703037, 0.5339914", \
            "0.01413111, 0.01975027, 0.02749448, 0.04327635, 0.07524209, 0.1398225, 0.2703049, 0.5339924", \
            "0.01721072, 0.02204147, 0.02904567, 0.04391626, 0.07528238, 0.139824, 0.2703071, 0.5339947", \
            "0.02401156, 0.02924307, 0.03607225, 0.04946196, 0.07804296, 0.1401688, 0.2703123, 0.5339978", \
            "0.03611135, 0.04246562, 0.05026785, 0.06453804, 0.09145792, 0.1471291, 0.2712954, 0.5340022", \
            "0.05573389, 0.06411578, 0.07409323, 0.09142846, 0.1211226, 0.1748152, 0.2855698, 0.5358147", \
            "0.08817021, 0.09927795, 0.1124834, 0.1350414, 0.1718585, 0.2322316, 0.3393642, 0.5623229", \
            "0.1119218, 0.1247585, 0.1399659, 0.1658674, 0.207818, 0.2746215, 0.3865913, 0.5992947", \
            "0.1430273, 0.1577546, 0.1752426, 0.2050884, 0.25315, 0.3284005, 0.4491651, 0.663082" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.02875514, 0.03710645, 0.04781877, 0.06860133, 0.1095263, 0.1913, 0.3558045, 0.6879127", \
            "0.03969557, 0.04770855, 0.05835162, 0.07938272, 0.1208503, 0.2031915, 0.3681159, 0.7004822", \
            "0.05468523, 0.06238127, 0.07274063, 0.09354143, 0.1350279, 0.2176463, 0.3829104, 0.7155272", \
            "0.07820103, 0.088959, 0.1009234, 0.1213877, 0.1625236, 0.2451415, 0.4107029, 0.7436574", \
            "0.1140721, 0.129463, 0.1462541, 0.1732099, 0.2154946, 0.2976383, 0.4631887, 0.7964367", \
            "0.168979, 0.1912385, 0.2154528, 0.2538724, 0.3114139, 0.3975911, 0.562523, 0.8956993", \
            "0.254592, 0.2865342, 0.3215717, 0.3769563, 0.4592438, 0.5772403, 0.7503157, 1.082624", \
            "0.3147848, 0.3529557, 0.3948157, 0.4613336, 0.560127, 0.7010317, 0.8993028, 1.231041", \
            "0.3917576, 0.4367702, 0.4866451, 0.5662449, 0.6849342, 0.8538007, 1.089398, 1.434716" \
          );
        }
        rise_transition ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.02807608, 0.03909721, 0.05394136, 0.08371517, 0.1429104, 0.2598239, 0.4927579, 0.9618059", \
            "0.02808953, 0.03911196, 0.05395683, 0.08372891, 0.1429239, 0.2598358, 0.4927662, 0.9618131", \
            "0.03168716, 0.04080335, 0.05431796, 0.0837476, 0.1429401, 0.2598492, 0.4927745, 0.9618203", \
            "0.04421916, 0.05034427, 0.06118467, 0.08642721, 0.1429678, 0.2598746, 0.4927873, 0.9618266", \
            "0.06616544, 0.07376084, 0.08331139, 0.1022023, 0.1501267, 0.2599996, 0.4928184, 0.961842", \
            "0.1025873, 0.1114391, 0.1229612, 0.1439471, 0.1817382, 0.2744213, 0.4930245, 0.9618591", \
            "0.1596022, 0.1711678, 0.1860323, 0.2128398, 0.2579479, 0.3341233, 0.5188085, 0.9619465", \
            "0.197448, 0.2113099, 0.2289203, 0.2602019, 0.3119758, 0.3946124, 0.5582804, 0.9717358", \
            "0.243307, 0.2599174, 0.281045, 0.3182972, 0.3789157, 0.4734237, 0.6279151, 1.005046" \
          );
        }
        cell_fall ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.02529427, 0.0305906, 0.03732292, 0.05025762, 0.0754193, 0.1252239, 0.2249509, 0.4258308", \
            "0.03365109, 0.03876996, 0.04547123, 0.05846862, 0.08374774, 0.1336489, 0.2334624, 0.4343843", \
            "0.04350692, 0.04933192, 0.05610185, 0.06882499, 0.09408537, 0.1440508, 0.2439129, 0.4448842", \
            "0.05503569, 0.06288397, 0.07211083, 0.0878542, 0.1137906, 0.1636676, 0.2635617, 0.4645586", \
            "0.0668971, 0.07763511, 0.0902903, 0.1118872, 0.1467261, 0.2008921, 0.3005578, 0.5014992", \
            "0.07523222, 0.09017714, 0.1077361, 0.13768, 0.1858268, 0.2597429, 0.3705645, 0.5709969", \
            "0.07071614, 0.09175934, 0.1165168, 0.1585798, 0.2258653, 0.3283867, 0.4798947, 0.7022835", \
            "0.05808899, 0.08313278, 0.1125936, 0.1626312, 0.242527, 0.3637879, 0.5420416, 0.8008333", \
            "0.03346584, 0.06328754, 0.09840448, 0.1580385, 0.2531266, 0.3969617, 0.6073278, 0.9106593" \
          );
        }
        fall_transition ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.01981654, 0.02569508, 0.0335451, 0.04931861, 0.08117776, 0.1456836, 0.2761857, 0.5399903", \
            "0.01955596, 0.02524423, 0.03309874, 0.04919676, 0.08116433, 0.1456791, 0.2761868, 0.5399912", \
            "0.02426492, 0.02890965, 0.03557631, 0.04993523, 0.08100197, 0.1456749, 0.2761851, 0.5399931", \
            "0.03229346, 0.0386562, 0.04609154, 0.05880152, 0.085447, 0.1459232, 0.2761855, 0.5399922", \
            "0.04589225, 0.05413097, 0.06353679, 0.07968483, 0.1062677, 0.1573763, 0.2773003, 0.5400014", \
            "0.06680263, 0.07816338, 0.09105473, 0.1122668, 0.1460294, 0.1995762, 0.3007034, 0.5420684", \
            "0.09959143, 0.1156937, 0.1336699, 0.1627869, 0.2077317, 0.2760226, 0.3819301, 0.5854722", \
            "0.1222716, 0.1416336, 0.1631001, 0.1975277, 0.2500843, 0.3286156, 0.4475555, 0.6427973", \
            "0.1506309, 0.1739563, 0.199686, 0.2406779, 0.302548, 0.3936856, 0.5290006, 0.7373556" \
          );
        }
      }
    }
  }
}
