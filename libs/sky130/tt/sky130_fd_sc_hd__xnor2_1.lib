/* written by lutrim char --kit sky130 --corner tt at commit 38ba0f4814a6 */
library ("sky130_fd_sc_hd__xnor2_1__tt") {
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
      capacitance : 0.004470464583;
      rise_capacitance : 0.004487390556;
      fall_capacitance : 0.004453538611;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00453577875;
      rise_capacitance : 0.004519320556;
      fall_capacitance : 0.004552236944;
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
            "0.07707975, 0.08796146, 0.1210306, 0.2274723, 0.5902874", \
            "0.08476382, 0.09561695, 0.1287186, 0.2353251, 0.5982492", \
            "0.1083739, 0.1192203, 0.1524089, 0.2596428, 0.6229881", \
            "0.153632, 0.1654481, 0.1997692, 0.3079387, 0.6721706", \
            "0.1764751, 0.1897228, 0.2256559, 0.3340549, 0.6990067", \
            "0.1848556, 0.2010414, 0.2411011, 0.3506897, 0.7155013" \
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
            "0.02819049, 0.04015779, 0.08245084, 0.23214, 0.7493551", \
            "0.02821866, 0.04019463, 0.08249675, 0.2322344, 0.7495643", \
            "0.0291168, 0.04085789, 0.08268735, 0.2322516, 0.7495736", \
            "0.03440604, 0.04551499, 0.08544568, 0.23319, 0.749685", \
            "0.04117455, 0.0514642, 0.08897409, 0.2339333, 0.7502957", \
            "0.05267014, 0.06306302, 0.09731625, 0.2359831, 0.7508806" \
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
            "0.08710326, 0.09613302, 0.1220154, 0.2006916, 0.4651122", \
            "0.09778821, 0.1068078, 0.1326884, 0.2113787, 0.4758125", \
            "0.1376607, 0.1466099, 0.1724741, 0.2513177, 0.5158883", \
            "0.2513416, 0.2616931, 0.2895248, 0.3696724, 0.6344458", \
            "0.3485692, 0.3609829, 0.392039, 0.4739374, 0.7392827", \
            "0.4889385, 0.5043514, 0.5413228, 0.6276148, 0.8928619" \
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
            "0.02341954, 0.03200381, 0.06056852, 0.16103, 0.5133596", \
            "0.02343849, 0.0320166, 0.06057986, 0.1610339, 0.5133611", \
            "0.02367365, 0.03228997, 0.06069138, 0.1610525, 0.5133645", \
            "0.0307416, 0.0386691, 0.06503797, 0.1626242, 0.5134484", \
            "0.03927719, 0.04707193, 0.0719072, 0.1652898, 0.5143448", \
            "0.05141881, 0.06001182, 0.08441899, 0.1712645, 0.5154476" \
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
            "0.09232947, 0.1117432, 0.1346771, 0.1766205, 0.253597, 0.3954419, 0.6575345, 1.142585", \
            "0.1019829, 0.121593, 0.1447307, 0.1869626, 0.2642566, 0.40636, 0.668638, 1.15381", \
            "0.1360548, 0.1555866, 0.1786852, 0.2209629, 0.2984646, 0.4409369, 0.703628, 1.189152", \
            "0.1754437, 0.1963113, 0.219463, 0.2617101, 0.3391849, 0.4817062, 0.7445556, 1.230298", \
            "0.2364372, 0.2617853, 0.2895696, 0.3364816, 0.4152757, 0.5579307, 0.8209211, 1.306885", \
            "0.3283403, 0.3617674, 0.3974737, 0.4557678, 0.5494001, 0.7002436, 0.9637949, 1.45011", \
            "0.4656114, 0.5113293, 0.5598982, 0.6377886, 0.7582022, 0.9424281, 1.229926, 1.717954" \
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
            "0.07615607, 0.1016141, 0.1322176, 0.1888605, 0.2937227, 0.4878653, 0.8473578, 1.513196", \
            "0.07614904, 0.1016066, 0.1322077, 0.1888625, 0.2937299, 0.4878697, 0.8473591, 1.513197", \
            "0.0769964, 0.1016339, 0.1321668, 0.1888514, 0.2937258, 0.4878674, 0.8473653, 1.513206", \
            "0.08647451, 0.1091209, 0.137224, 0.1908774, 0.2937147, 0.487876, 0.8473598, 1.513208", \
            "0.1096987, 0.1325248, 0.1588713, 0.2072917, 0.302725, 0.4891549, 0.8473577, 1.513207", \
            "0.1511411, 0.1766217, 0.2051347, 0.2548191, 0.342192, 0.5123443, 0.8523719, 1.513206", \
            "0.2164209, 0.2484098, 0.2828007, 0.3397915, 0.4344317, 0.5964537, 0.9030132, 1.525996" \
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
            "0.03638734, 0.04372913, 0.05220262, 0.0674373, 0.09503715, 0.1454984, 0.2384055, 0.4101256", \
            "0.04533135, 0.05275598, 0.06129641, 0.07659814, 0.104242, 0.1547231, 0.2476525, 0.4193808", \
            "0.0675577, 0.076426, 0.08608949, 0.1024101, 0.1303991, 0.1811347, 0.2742303, 0.446068", \
            "0.08434506, 0.09598595, 0.108214, 0.1280766, 0.1600799, 0.2126237, 0.3061329, 0.4782275", \
            "0.1018478, 0.1180602, 0.1350412, 0.1618994, 0.2030349, 0.2657778, 0.3652163, 0.5381167", \
            "0.1129699, 0.1362472, 0.1604825, 0.1986071, 0.2559308, 0.3393893, 0.4610527, 0.6486126", \
            "0.1027517, 0.1365391, 0.1716115, 0.2265378, 0.3084837, 0.425981, 0.5905838, 0.8233428" \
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
            "0.02430089, 0.03332233, 0.04401606, 0.06363683, 0.09978689, 0.1666361, 0.290433, 0.5197733", \
            "0.02440988, 0.03346109, 0.04416023, 0.06376459, 0.09986773, 0.1666614, 0.2904364, 0.5197715", \
            "0.0314132, 0.03968462, 0.04917577, 0.06700269, 0.1012248, 0.1667413, 0.290447, 0.5197767", \
            "0.0430612, 0.05217464, 0.06226022, 0.0798828, 0.1109337, 0.1717619, 0.2911735, 0.5197772", \
            "0.06320635, 0.07444958, 0.08650499, 0.1062191, 0.1388531, 0.1951611, 0.303678, 0.5221401", \
            "0.09620903, 0.1111286, 0.126648, 0.1512654, 0.1895311, 0.2503639, 0.3533097, 0.5494002", \
            "0.1497283, 0.1699206, 0.1907723, 0.223393, 0.2724851, 0.3457532, 0.4589975, 0.648208" \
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
            "0.07603639, 0.08691613, 0.1198393, 0.2258105, 0.5883198", \
            "0.08369559, 0.0945098, 0.1274566, 0.2336862, 0.5962368", \
            "0.1107598, 0.1215836, 0.1546507, 0.2617671, 0.6249464", \
            "0.1552741, 0.1669361, 0.2009782, 0.3095097, 0.6741114", \
            "0.1758372, 0.1890417, 0.2244255, 0.3325536, 0.6985597", \
            "0.1805092, 0.1968119, 0.2363854, 0.3449444, 0.7101018" \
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
            "0.02820623, 0.04018397, 0.08250881, 0.232244, 0.7495765", \
            "0.02822763, 0.04021355, 0.08251873, 0.2322435, 0.7495766", \
            "0.02964482, 0.04124667, 0.08282993, 0.2322608, 0.7495779", \
            "0.03539911, 0.04593144, 0.08583911, 0.2342495, 0.7498924", \
            "0.04306445, 0.05268023, 0.08925204, 0.234536, 0.7514024", \
            "0.05543181, 0.06521659, 0.0978842, 0.2361151, 0.7521182" \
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
            "0.08625026, 0.09374562, 0.1169718, 0.1930302, 0.4559493", \
            "0.09551083, 0.1030469, 0.1263907, 0.2025537, 0.4654934", \
            "0.1342581, 0.1420169, 0.1658104, 0.2422258, 0.50503", \
            "0.2386277, 0.2482348, 0.2749657, 0.3536617, 0.6163292", \
            "0.3267525, 0.3385254, 0.3688123, 0.4496685, 0.7136279", \
            "0.4544956, 0.4692886, 0.5059287, 0.5921068, 0.8558784" \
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
            "0.02923146, 0.03813142, 0.06702077, 0.1673078, 0.5197758", \
            "0.02936385, 0.03822838, 0.06705407, 0.1673115, 0.519774", \
            "0.02998462, 0.03863964, 0.06716775, 0.1673259, 0.5197772", \
            "0.03337195, 0.04191617, 0.06974611, 0.1682004, 0.5198765", \
            "0.03991014, 0.04876183, 0.07512522, 0.1693426, 0.5193496", \
            "0.05037412, 0.06038919, 0.08704969, 0.1748216, 0.5190776" \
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
            "0.08129973, 0.1008623, 0.1238898, 0.1658744, 0.2428421, 0.3846219, 0.6466102, 1.131538", \
            "0.08849753, 0.1083399, 0.1316614, 0.1740935, 0.2515475, 0.3937288, 0.6559991, 1.141105", \
            "0.1240084, 0.1435134, 0.1666144, 0.2089352, 0.2865351, 0.4291311, 0.691914, 1.177454", \
            "0.168431, 0.1892922, 0.2120385, 0.2539874, 0.3312168, 0.4736165, 0.7364433, 1.222187", \
            "0.2340519, 0.2622011, 0.2919263, 0.3395774, 0.4167175, 0.558405, 0.8207814, 1.306425", \
            "0.3280946, 0.3664248, 0.4070521, 0.4719501, 0.5711782, 0.7195581, 0.9805813, 1.465306", \
            "0.3902032, 0.4347748, 0.4821987, 0.558112, 0.6741354, 0.8449664, 1.107982, 1.591696", \
            "0.4662074, 0.5177269, 0.5728054, 0.6614011, 0.797178, 0.9967558, 1.283277, 1.765471" \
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
            "0.07602599, 0.1015532, 0.1321927, 0.1888568, 0.2937234, 0.487866, 0.8473585, 1.513197", \
            "0.07594959, 0.101517, 0.1321721, 0.1888568, 0.2937291, 0.48787, 0.8473591, 1.513197", \
            "0.07759775, 0.1016195, 0.1316486, 0.1887689, 0.2937231, 0.4878673, 0.8473677, 1.513206", \
            "0.09326402, 0.1137862, 0.1399065, 0.1914014, 0.2935058, 0.4878698, 0.8473605, 1.513206", \
            "0.1244622, 0.1487828, 0.1740638, 0.2175272, 0.3065619, 0.4887834, 0.8473571, 1.513207", \
            "0.1714549, 0.203184, 0.235764, 0.2872236, 0.367356, 0.5235169, 0.8524135, 1.513206", \
            "0.2022244, 0.2394216, 0.2772369, 0.3360393, 0.4255426, 0.5708973, 0.8760688, 1.513189", \
            "0.2384274, 0.2822836, 0.326741, 0.3952479, 0.4973496, 0.6494584, 0.9285963, 1.527503" \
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
            "0.02957406, 0.03659756, 0.0448192, 0.05978216, 0.08712875, 0.1373609, 0.2300673, 0.4016223", \
            "0.03847227, 0.04584936, 0.05433856, 0.06957507, 0.09713675, 0.1474971, 0.240271, 0.4118629", \
            "0.05720946, 0.06719684, 0.07762395, 0.09468858, 0.123021, 0.1739055, 0.2670265, 0.4388182", \
            "0.06888039, 0.08256591, 0.09644343, 0.1180432, 0.1514919, 0.2048918, 0.2986549, 0.4708237", \
            "0.0781001, 0.09765422, 0.1172773, 0.1472522, 0.1914047, 0.2563938, 0.3571695, 0.5303999", \
            "0.07663886, 0.1052303, 0.1336398, 0.1765751, 0.2387474, 0.3264119, 0.451041, 0.6402235", \
            "0.06703857, 0.1017976, 0.136152, 0.1878351, 0.2622269, 0.3661972, 0.5104504, 0.7189567", \
            "0.04736231, 0.08966302, 0.131253, 0.1935549, 0.2828261, 0.406813, 0.5765992, 0.8128479" \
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
            "0.01765975, 0.02676947, 0.03759447, 0.05739087, 0.09366932, 0.1605108, 0.2841861, 0.5133605", \
            "0.01804054, 0.02712413, 0.03794714, 0.05770502, 0.09388218, 0.1606054, 0.2842132, 0.513369", \
            "0.02667131, 0.03497096, 0.04444006, 0.06156669, 0.09549178, 0.1608109, 0.2843426, 0.5134192", \
            "0.0387467, 0.04799671, 0.05816153, 0.07560306, 0.1061571, 0.1661657, 0.2851826, 0.5135301", \
            "0.05893141, 0.07074529, 0.08296553, 0.1026625, 0.1349945, 0.1908034, 0.2981921, 0.5160538", \
            "0.09245125, 0.1078382, 0.1236355, 0.1483573, 0.1864922, 0.2468158, 0.3490484, 0.5439039", \
            "0.1169281, 0.1344175, 0.1524963, 0.1807193, 0.2235156, 0.2890021, 0.3947385, 0.5811736", \
            "0.1488427, 0.1685842, 0.1891611, 0.2214871, 0.2702073, 0.342991, 0.4555539, 0.6439397" \
          );
        }
      }
    }
  }
}
