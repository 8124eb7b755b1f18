/* written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner tt at commit a2890a22a9b4 */
library ("sky130_fd_sc_hd__xnor2_1__tt") {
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
  lu_table_template ("del_7x8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00171737, 0.00380805, 0.00589873, 0.0130797, 0.0202606, 0.0449254, 0.0695901" \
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
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00589873, 0.0202606, 0.0695901" \
          );
          values ( \
            "0.07707975, 0.08796146, 0.1210306, 0.2274723, 0.5902874", \
            "0.08476382, 0.09561695, 0.1287186, 0.2353251, 0.5982492", \
            "0.1083739, 0.1192203, 0.1524089, 0.2596428, 0.6229881", \
            "0.153632, 0.1654481, 0.1997692, 0.3079387, 0.6721706", \
            "0.1812627, 0.1951992, 0.2319843, 0.3405699, 0.7055078", \
            "0.1848556, 0.2010414, 0.2411011, 0.3506897, 0.7155013" \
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
            "0.02819049, 0.04015779, 0.08245084, 0.23214, 0.7493551", \
            "0.02821866, 0.04019463, 0.08249675, 0.2322344, 0.7495643", \
            "0.0291168, 0.04085789, 0.08268735, 0.2322516, 0.7495736", \
            "0.03440604, 0.04551499, 0.08544568, 0.23319, 0.749685", \
            "0.0439782, 0.05424752, 0.09076641, 0.2343094, 0.7504844", \
            "0.05267014, 0.06306302, 0.09731625, 0.2359831, 0.7508806" \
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
            "0.08710326, 0.09613302, 0.1220154, 0.2006916, 0.4651122", \
            "0.09778821, 0.1068078, 0.1326884, 0.2113787, 0.4758125", \
            "0.1376607, 0.1466099, 0.1724741, 0.2513177, 0.5158883", \
            "0.2513416, 0.2616931, 0.2895248, 0.3696724, 0.6344458", \
            "0.384557, 0.3978128, 0.4302963, 0.5131075, 0.7784801", \
            "0.4889385, 0.5043514, 0.5413228, 0.6276148, 0.8928619" \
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
            "0.02341954, 0.03200381, 0.06056852, 0.16103, 0.5133596", \
            "0.02343849, 0.0320166, 0.06057986, 0.1610339, 0.5133611", \
            "0.02367365, 0.03228997, 0.06069138, 0.1610525, 0.5133645", \
            "0.0307416, 0.0386691, 0.06503797, 0.1626242, 0.5134484", \
            "0.04245466, 0.05046445, 0.07489369, 0.1665818, 0.5146985", \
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
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00380805, 0.00589873, 0.0130797, 0.0202606, 0.0449254, 0.0695901" \
          );
          values ( \
            "0.09232947, 0.1117432, 0.1443824, 0.1766205, 0.2863106, 0.3954419, 0.7692452, 1.142585", \
            "0.1019829, 0.121593, 0.1545084, 0.1869626, 0.2970527, 0.40636, 0.7803893, 1.15381", \
            "0.1360548, 0.1555866, 0.1884686, 0.2209629, 0.3313552, 0.4409369, 0.8154934, 1.189152", \
            "0.1907275, 0.2126903, 0.2469378, 0.2794188, 0.3898063, 0.4994428, 0.8742681, 1.248137", \
            "0.2364372, 0.2617853, 0.3008059, 0.3364816, 0.4482154, 0.5579307, 0.9329002, 1.306885", \
            "0.3630257, 0.3997128, 0.4541223, 0.5018445, 0.6406816, 0.7607425, 1.138108, 1.51247", \
            "0.4656114, 0.5113293, 0.579014, 0.6377886, 0.8038822, 0.9424281, 1.342864, 1.717954" \
          );
        }
        rise_transition ("del_7x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00380805, 0.00589873, 0.0130797, 0.0202606, 0.0449254, 0.0695901" \
          );
          values ( \
            "0.07615607, 0.1016141, 0.1452631, 0.1888605, 0.3384355, 0.4878653, 1.000675, 1.513196", \
            "0.07614904, 0.1016066, 0.1452543, 0.1888625, 0.338442, 0.4878697, 1.000677, 1.513197", \
            "0.0769964, 0.1016339, 0.145227, 0.1888514, 0.338438, 0.4878674, 1.000686, 1.513206", \
            "0.09209174, 0.1139237, 0.1530493, 0.1936237, 0.338472, 0.4878691, 1.000675, 1.513208", \
            "0.1096987, 0.1325248, 0.169704, 0.2072917, 0.3448212, 0.4891549, 1.000674, 1.513207", \
            "0.1677681, 0.1946834, 0.2365406, 0.2755157, 0.4008359, 0.5283399, 1.007513, 1.513206", \
            "0.2164209, 0.2484098, 0.2965459, 0.3397915, 0.4726684, 0.5964537, 1.042015, 1.525996" \
          );
        }
        cell_fall ("del_7x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00380805, 0.00589873, 0.0130797, 0.0202606, 0.0449254, 0.0695901" \
          );
          values ( \
            "0.03638734, 0.04372913, 0.05574965, 0.0674373, 0.106704, 0.1454984, 0.2779664, 0.4101256", \
            "0.04533135, 0.05275598, 0.06486398, 0.07659814, 0.1159145, 0.1547231, 0.2872166, 0.4193808", \
            "0.0675577, 0.076426, 0.08998758, 0.1024101, 0.1421533, 0.1811347, 0.3138318, 0.446068", \
            "0.08965635, 0.1024385, 0.1210814, 0.1373464, 0.1846503, 0.2261299, 0.3597046, 0.4922063", \
            "0.1018478, 0.1180602, 0.1416501, 0.1618994, 0.2185729, 0.2657778, 0.405192, 0.5381167", \
            "0.1131513, 0.139125, 0.1766124, 0.2085381, 0.295563, 0.3641534, 0.5449165, 0.6936901", \
            "0.1027517, 0.1365391, 0.185225, 0.2265378, 0.3385456, 0.425981, 0.6497797, 0.8233428" \
          );
        }
        fall_transition ("del_7x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00380805, 0.00589873, 0.0130797, 0.0202606, 0.0449254, 0.0695901" \
          );
          values ( \
            "0.02430089, 0.03332233, 0.04854875, 0.06363683, 0.1151849, 0.1666361, 0.3432381, 0.5197733", \
            "0.02440988, 0.03346109, 0.04869019, 0.06376459, 0.1152485, 0.1666614, 0.3432378, 0.5197715", \
            "0.0314132, 0.03968462, 0.0531947, 0.06700269, 0.1161368, 0.1667413, 0.3432439, 0.5197767", \
            "0.04793202, 0.05751798, 0.072319, 0.08604688, 0.1302086, 0.1758306, 0.3443443, 0.5197795", \
            "0.06320635, 0.07444958, 0.0912388, 0.1062191, 0.1520973, 0.1951611, 0.3526489, 0.5221401", \
            "0.1094057, 0.125674, 0.1491613, 0.1692077, 0.2256763, 0.2736533, 0.4214296, 0.5682857", \
            "0.1497283, 0.1699206, 0.1988795, 0.223393, 0.2908054, 0.3457532, 0.5037256, 0.648208" \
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
            "0.07603639, 0.08691613, 0.1198393, 0.2258105, 0.5883198", \
            "0.08369559, 0.0945098, 0.1274566, 0.2336862, 0.5962368", \
            "0.1107598, 0.1215836, 0.1546507, 0.2617671, 0.6249464", \
            "0.1552741, 0.1669361, 0.2009782, 0.3095097, 0.6741114", \
            "0.179676, 0.1936437, 0.2298509, 0.3379487, 0.7037356", \
            "0.1805092, 0.1968119, 0.2363854, 0.3449444, 0.7101018" \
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
            "0.02820623, 0.04018397, 0.08250881, 0.232244, 0.7495765", \
            "0.02822763, 0.04021355, 0.08251873, 0.2322435, 0.7495766", \
            "0.02964482, 0.04124667, 0.08282993, 0.2322608, 0.7495779", \
            "0.03539911, 0.04593144, 0.08583911, 0.2342495, 0.7498924", \
            "0.04624612, 0.05575826, 0.09103003, 0.2347829, 0.751767", \
            "0.05543181, 0.06521659, 0.0978842, 0.2361151, 0.7521182" \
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
            "0.08625026, 0.09374562, 0.1169718, 0.1930302, 0.4559493", \
            "0.09551083, 0.1030469, 0.1263907, 0.2025537, 0.4654934", \
            "0.1342581, 0.1420169, 0.1658104, 0.2422258, 0.50503", \
            "0.2386277, 0.2482348, 0.2749657, 0.3536617, 0.6163292", \
            "0.3593989, 0.3719797, 0.4038635, 0.4858429, 0.7498113", \
            "0.4544956, 0.4692886, 0.5059287, 0.5921068, 0.8558784" \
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
            "0.02923146, 0.03813142, 0.06702077, 0.1673078, 0.5197758", \
            "0.02936385, 0.03822838, 0.06705407, 0.1673115, 0.519774", \
            "0.02998462, 0.03863964, 0.06716775, 0.1673259, 0.5197772", \
            "0.03337195, 0.04191617, 0.06974611, 0.1682004, 0.5198765", \
            "0.04255764, 0.0516294, 0.07787892, 0.1703394, 0.5193836", \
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
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00380805, 0.00589873, 0.0130797, 0.0202606, 0.0449254, 0.0695901" \
          );
          values ( \
            "0.08129973, 0.1008623, 0.1336092, 0.1658744, 0.2755419, 0.3846219, 0.7582859, 1.131538", \
            "0.08849753, 0.1083399, 0.1414983, 0.1740935, 0.2843768, 0.3937288, 0.7677361, 1.141105", \
            "0.1240084, 0.1435134, 0.1764042, 0.2089352, 0.3194615, 0.4291311, 0.8037922, 1.177454", \
            "0.1853848, 0.2081099, 0.2417578, 0.2739034, 0.3837563, 0.4932112, 0.8678955, 1.241737", \
            "0.2340519, 0.2622011, 0.3036233, 0.3395774, 0.449343, 0.558405, 0.9326422, 1.306425", \
            "0.3037907, 0.3395991, 0.3923368, 0.4379493, 0.5651667, 0.6738432, 1.046915, 1.420311", \
            "0.3631911, 0.4051291, 0.4671556, 0.5208349, 0.6701854, 0.7900613, 1.162051, 1.534874", \
            "0.4662074, 0.5177269, 0.5945551, 0.6614011, 0.8477695, 0.9967558, 1.394046, 1.765471" \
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
            "0.07602599, 0.1015532, 0.1452465, 0.1888568, 0.338436, 0.487866, 1.000676, 1.513197", \
            "0.07594959, 0.101517, 0.1452298, 0.1888568, 0.3384422, 0.48787, 1.000676, 1.513197", \
            "0.07759775, 0.1016195, 0.1448899, 0.1887689, 0.3384357, 0.4878673, 1.000688, 1.513206", \
            "0.101907, 0.1216202, 0.1573814, 0.1956688, 0.3382659, 0.4878656, 1.000678, 1.513205", \
            "0.1244622, 0.1487828, 0.1837628, 0.2175272, 0.3469744, 0.4887834, 1.000675, 1.513207", \
            "0.1592128, 0.1889389, 0.2315674, 0.2684026, 0.3828982, 0.5100539, 1.000649, 1.513206", \
            "0.1889629, 0.2237673, 0.2729978, 0.3147806, 0.4324951, 0.5481395, 1.007882, 1.513205", \
            "0.2384274, 0.2822836, 0.3438382, 0.3952479, 0.5354142, 0.6494584, 1.059297, 1.527503" \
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
            "0.02957406, 0.03659756, 0.04828705, 0.05978216, 0.09872513, 0.1373609, 0.2695766, 0.4016223", \
            "0.03847227, 0.04584936, 0.05788831, 0.06957507, 0.1087783, 0.1474971, 0.2797932, 0.4118629", \
            "0.05720946, 0.06719684, 0.08175025, 0.09468858, 0.1348255, 0.1739055, 0.3066187, 0.4388182", \
            "0.07210095, 0.08725965, 0.1084561, 0.1262171, 0.1758062, 0.2181108, 0.3521521, 0.4847291", \
            "0.0781001, 0.09765422, 0.1247834, 0.1472522, 0.207697, 0.2563938, 0.397251, 0.5303999", \
            "0.07859664, 0.1048043, 0.1408395, 0.1704518, 0.2487155, 0.3093092, 0.4715175, 0.6095637", \
            "0.07199035, 0.104059, 0.1478781, 0.1837082, 0.2777166, 0.3496333, 0.5347402, 0.6848269", \
            "0.04736231, 0.08966302, 0.1469707, 0.1935549, 0.3148834, 0.406813, 0.6370049, 0.8128479" \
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
            "0.01765975, 0.02676947, 0.04217547, 0.05739087, 0.1090806, 0.1605108, 0.3369453, 0.5133605", \
            "0.01804054, 0.02712413, 0.04252313, 0.05770502, 0.1092571, 0.1606054, 0.3369637, 0.513369", \
            "0.02667131, 0.03497096, 0.0482554, 0.06156669, 0.1103366, 0.1608109, 0.3370662, 0.5134192", \
            "0.04368292, 0.05356067, 0.06838391, 0.08199148, 0.1256034, 0.1704795, 0.3383366, 0.5135882", \
            "0.05893141, 0.07074529, 0.08775626, 0.1026625, 0.1481196, 0.1908034, 0.3469595, 0.5160538", \
            "0.0833674, 0.09786081, 0.1184837, 0.1360896, 0.186649, 0.2311894, 0.3764524, 0.5334778", \
            "0.106088, 0.1227126, 0.1464226, 0.1665117, 0.2227412, 0.2703595, 0.4171842, 0.5631031", \
            "0.1488427, 0.1685842, 0.1971655, 0.2214871, 0.2884164, 0.342991, 0.5000556, 0.6439397" \
          );
        }
      }
    }
  }
}
