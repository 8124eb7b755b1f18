/* written by lutrim char --kit sky130 --corner tt at commit 38ba0f4814a6 */
library ("sky130_fd_sc_hd__nor3_1__tt") {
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
      "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00159821, 0.00510857, 0.00913339, 0.0163292, 0.0291942, 0.052195" \
    );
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
      capacitance : 0.002586558333;
      rise_capacitance : 0.00258586;
      fall_capacitance : 0.002587256667;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.002715504167;
      rise_capacitance : 0.002714342222;
      fall_capacitance : 0.002716666111;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("C") {
      direction : "input";
      capacitance : 0.002510853889;
      rise_capacitance : 0.002510129444;
      fall_capacitance : 0.002511578333;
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
        cell_rise ("del_8x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00510857, 0.00913339, 0.0163292, 0.0291942, 0.052195" \
          );
          values ( \
            "0.1277783, 0.154718, 0.2385176, 0.3329891, 0.5006165, 0.7990586, 1.331532", \
            "0.1351832, 0.1620751, 0.2464502, 0.3416617, 0.5101593, 0.8093901, 1.342459", \
            "0.1463721, 0.1730017, 0.2570159, 0.3522573, 0.5210889, 0.8208538, 1.354456", \
            "0.1668464, 0.1932555, 0.2767616, 0.3717203, 0.5404942, 0.8405675, 1.374742", \
            "0.2027019, 0.2292502, 0.3123511, 0.4069612, 0.5753656, 0.8752951, 1.409739", \
            "0.256615, 0.2874411, 0.3764854, 0.47094, 0.638981, 0.9384942, 1.472716", \
            "0.3390017, 0.3763489, 0.4797521, 0.5846979, 0.756648, 1.055912, 1.589741", \
            "0.4622557, 0.5117367, 0.6412093, 0.7653813, 0.9611692, 1.275377, 1.809231" \
          );
        }
        rise_transition ("del_8x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00510857, 0.00913339, 0.0163292, 0.0291942, 0.052195" \
          );
          values ( \
            "0.1102518, 0.1446987, 0.2545201, 0.3801749, 0.604628, 1.00572, 1.722667", \
            "0.1103037, 0.1447223, 0.2545192, 0.3801824, 0.6046234, 1.005713, 1.722662", \
            "0.1103442, 0.1447471, 0.2545322, 0.3801811, 0.604631, 1.005716, 1.722656", \
            "0.1106613, 0.1448652, 0.2545447, 0.3801981, 0.6046353, 1.005719, 1.722661", \
            "0.1167892, 0.1488711, 0.2549392, 0.3802218, 0.6046486, 1.005728, 1.722662", \
            "0.1362557, 0.1666403, 0.2657753, 0.385066, 0.6048096, 1.005727, 1.722663", \
            "0.1717397, 0.2030274, 0.3014406, 0.4120094, 0.6202719, 1.008524, 1.722665", \
            "0.2384833, 0.2712754, 0.3718341, 0.4837802, 0.680491, 1.044526, 1.731989" \
          );
        }
        cell_fall ("del_8x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00510857, 0.00913339, 0.0163292, 0.0291942, 0.052195" \
          );
          values ( \
            "0.02107726, 0.02544754, 0.03852655, 0.05268249, 0.0770487, 0.1194764, 0.1942017", \
            "0.03131441, 0.03535007, 0.04800241, 0.06201106, 0.08630074, 0.1286944, 0.2034275", \
            "0.04241219, 0.04729454, 0.06002434, 0.07372222, 0.09785689, 0.1402017, 0.2149146", \
            "0.05645765, 0.06308949, 0.08028201, 0.09594643, 0.1198407, 0.161961, 0.2366097", \
            "0.07292294, 0.08207534, 0.1057993, 0.1274542, 0.1587625, 0.2031886, 0.2774875", \
            "0.08954936, 0.1021919, 0.1353266, 0.1655942, 0.2092697, 0.270505, 0.3547516", \
            "0.1001637, 0.1178019, 0.1642669, 0.2068895, 0.2684109, 0.3543082, 0.4716913", \
            "0.09082658, 0.1155242, 0.1809021, 0.2411757, 0.328263, 0.4497011, 0.6148663" \
          );
        }
        fall_transition ("del_8x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00510857, 0.00913339, 0.0163292, 0.0291942, 0.052195" \
          );
          values ( \
            "0.01920616, 0.02444581, 0.04019796, 0.05752696, 0.08798216, 0.1421567, 0.2390959", \
            "0.02000895, 0.02453136, 0.03953492, 0.05709231, 0.08775882, 0.142069, 0.2390803", \
            "0.02604572, 0.02947033, 0.04190415, 0.05761274, 0.08747573, 0.1419889, 0.2390636", \
            "0.036663, 0.04124866, 0.0530963, 0.06567448, 0.09135595, 0.1422107, 0.2390339", \
            "0.05280906, 0.05894335, 0.07483604, 0.08950899, 0.1112723, 0.1538009, 0.2412745", \
            "0.07713233, 0.0857663, 0.107698, 0.1274502, 0.156039, 0.1968136, 0.268372", \
            "0.1146705, 0.1269863, 0.1578253, 0.1851514, 0.2240923, 0.2786229, 0.3546568", \
            "0.172733, 0.1906145, 0.2347999, 0.2733641, 0.3274894, 0.4020529, 0.504151" \
          );
        }
      }
      timing () {
        related_pin : "B";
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
            "0.1222842, 0.149238, 0.2329564, 0.3272956, 0.4947251, 0.7929273, 1.325145", \
            "0.1278851, 0.1547628, 0.2390953, 0.3342544, 0.5026557, 0.8017353, 1.334613", \
            "0.1386473, 0.1652248, 0.2491215, 0.3442889, 0.5130374, 0.8126944, 1.346149", \
            "0.1596577, 0.1859945, 0.2693025, 0.3641178, 0.5327486, 0.8326926, 1.366732", \
            "0.1986584, 0.225429, 0.3084134, 0.402863, 0.5710626, 0.8707885, 1.405055", \
            "0.2569612, 0.2903514, 0.3823813, 0.4768587, 0.6448061, 0.9441382, 1.478162", \
            "0.3459479, 0.3894388, 0.5028954, 0.6119554, 0.7841825, 1.083543, 1.617293", \
            "0.4054779, 0.4560487, 0.5860317, 0.7069279, 0.8933757, 1.194212, 1.728032", \
            "0.4796983, 0.5380554, 0.6882255, 0.8253646, 1.030654, 1.345722, 1.879943" \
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
            "0.1102285, 0.1446895, 0.2545196, 0.3801748, 0.604628, 1.00572, 1.722667", \
            "0.110269, 0.1447074, 0.2545183, 0.3801824, 0.6046235, 1.005713, 1.722662", \
            "0.1103097, 0.1447319, 0.2545303, 0.3801808, 0.6046315, 1.005716, 1.722656", \
            "0.1108386, 0.1449379, 0.2545525, 0.3801951, 0.6046348, 1.005718, 1.722661", \
            "0.1208079, 0.1516274, 0.2551375, 0.380228, 0.6046466, 1.005728, 1.722663", \
            "0.1491125, 0.1772205, 0.2705895, 0.3867931, 0.6047665, 1.005725, 1.722664", \
            "0.1957952, 0.2272478, 0.3211496, 0.4231233, 0.6239575, 1.007998, 1.722663", \
            "0.2295767, 0.2635225, 0.3611651, 0.4649134, 0.6522426, 1.021195, 1.722672", \
            "0.2700317, 0.3079219, 0.4134648, 0.5215297, 0.7035595, 1.051903, 1.730646" \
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
            "0.02239417, 0.02634321, 0.03832666, 0.05163283, 0.07507899, 0.116675, 0.1907527", \
            "0.03193684, 0.0357931, 0.04774867, 0.06107759, 0.08454913, 0.1261577, 0.200254", \
            "0.04206382, 0.04687402, 0.05939453, 0.07266358, 0.09613319, 0.1377481, 0.2118436", \
            "0.05421941, 0.06097431, 0.07838005, 0.09420881, 0.1179665, 0.1595228, 0.2335884", \
            "0.06750078, 0.07706487, 0.1016732, 0.1238702, 0.1557768, 0.2005965, 0.2744655", \
            "0.07912114, 0.09263487, 0.1275653, 0.1590601, 0.2039823, 0.2663339, 0.3515178", \
            "0.08228746, 0.1014431, 0.1510465, 0.1958176, 0.2595538, 0.3474672, 0.4665242", \
            "0.07646339, 0.09929327, 0.1584393, 0.2118335, 0.2878419, 0.3925213, 0.5337939", \
            "0.06180479, 0.08899996, 0.1595489, 0.2232726, 0.3139532, 0.4387362, 0.6067052" \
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
            "0.01698094, 0.02161725, 0.03636839, 0.05329937, 0.08364079, 0.1379741, 0.235159", \
            "0.01760402, 0.02185288, 0.03623976, 0.05326883, 0.08363864, 0.1379706, 0.2351596", \
            "0.02320016, 0.02667604, 0.03875258, 0.0541123, 0.08362428, 0.1379744, 0.2351588", \
            "0.03305796, 0.0378461, 0.05024922, 0.06267034, 0.08799722, 0.1384823, 0.2351599", \
            "0.04853705, 0.05507686, 0.07154456, 0.08662498, 0.1086887, 0.1507364, 0.237775", \
            "0.07251337, 0.08154541, 0.104178, 0.12441, 0.1534654, 0.1946894, 0.2656856", \
            "0.1097167, 0.1226509, 0.1544183, 0.1822263, 0.2215673, 0.2764459, 0.3528222", \
            "0.1355397, 0.1510629, 0.1889877, 0.2218479, 0.2679926, 0.3318513, 0.4199498", \
            "0.1677752, 0.1865275, 0.2319561, 0.2710008, 0.3254045, 0.4000979, 0.5023071" \
          );
        }
      }
      timing () {
        related_pin : "C";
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
            "0.0891009, 0.1159513, 0.146151, 0.1993611, 0.2934431, 0.4605657, 0.7584398, 1.290335", \
            "0.09376179, 0.1205484, 0.1509326, 0.2046567, 0.2996034, 0.4677266, 0.7664936, 1.299054", \
            "0.1041407, 0.1305426, 0.1606597, 0.2141641, 0.3091122, 0.4775786, 0.7769099, 1.310027", \
            "0.1263427, 0.1521399, 0.1818734, 0.2349207, 0.3294347, 0.4977302, 0.7973137, 1.330985", \
            "0.1697395, 0.195743, 0.2243729, 0.2767533, 0.3705542, 0.5381577, 0.8373576, 1.371152", \
            "0.2333309, 0.2682533, 0.3034666, 0.3584638, 0.4506998, 0.6171559, 0.9152856, 1.448394", \
            "0.3244089, 0.3714221, 0.4187282, 0.4920263, 0.6018178, 0.7689143, 1.065061, 1.596432", \
            "0.3849751, 0.4391518, 0.4938961, 0.5788485, 0.7057378, 0.8905151, 1.185138, 1.715042", \
            "0.4598286, 0.5217272, 0.5847053, 0.6829099, 0.8298649, 1.042873, 1.350898, 1.878683" \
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
            "0.1097955, 0.1445248, 0.1840757, 0.2545105, 0.3801747, 0.604628, 1.00572, 1.722667", \
            "0.1092679, 0.1443162, 0.1839976, 0.254498, 0.3801817, 0.6046235, 1.005713, 1.722662", \
            "0.1082161, 0.1438506, 0.1838402, 0.2544836, 0.3801797, 0.6046314, 1.005716, 1.722656", \
            "0.1089741, 0.1425866, 0.1826493, 0.2542776, 0.3801877, 0.604636, 1.005719, 1.722662", \
            "0.1233874, 0.1523804, 0.1876559, 0.2542363, 0.3798683, 0.6046464, 1.005726, 1.722664", \
            "0.156314, 0.1878697, 0.217601, 0.2748881, 0.386895, 0.604058, 1.005727, 1.722664", \
            "0.204306, 0.2419367, 0.2804089, 0.3419244, 0.4383325, 0.6288527, 1.007015, 1.722664", \
            "0.2367422, 0.2793067, 0.3222906, 0.3897795, 0.4935293, 0.6691783, 1.02403, 1.722643", \
            "0.2751201, 0.3239472, 0.3729984, 0.4490581, 0.5644307, 0.7396158, 1.067892, 1.730383" \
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
            "0.01807618, 0.02174486, 0.02588433, 0.03320821, 0.04621151, 0.069375, 0.1107242, 0.184606", \
            "0.02728099, 0.03117933, 0.03536977, 0.04276109, 0.05583875, 0.07906653, 0.1204606, 0.1943717", \
            "0.03502827, 0.04062145, 0.04610691, 0.05441186, 0.06749206, 0.09073205, 0.1321433, 0.2060685", \
            "0.04375739, 0.05174348, 0.05954323, 0.07128542, 0.08828651, 0.1126163, 0.1539756, 0.2278756", \
            "0.05197511, 0.06340273, 0.07456178, 0.09131692, 0.1153777, 0.1489666, 0.19508, 0.268782", \
            "0.05616773, 0.07251539, 0.08847305, 0.1123976, 0.1467069, 0.1942408, 0.2587787, 0.3456892", \
            "0.04852124, 0.07187727, 0.09466436, 0.1288147, 0.1777684, 0.2454229, 0.3366665, 0.4583424", \
            "0.03554904, 0.06349394, 0.09071684, 0.1315259, 0.1900076, 0.2707844, 0.3795387, 0.5240286", \
            "0.01224618, 0.04565828, 0.07822116, 0.1270073, 0.196882, 0.29335, 0.423096, 0.5950058" \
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
            "0.0128972, 0.01753228, 0.02284735, 0.03235321, 0.04935398, 0.07974874, 0.1340934, 0.2312518", \
            "0.01510729, 0.01888732, 0.02357358, 0.03248328, 0.04935832, 0.07975322, 0.1340947, 0.2312525", \
            "0.02138245, 0.02513361, 0.02889106, 0.0361951, 0.05091456, 0.07980246, 0.1340992, 0.2312556", \
            "0.03124153, 0.03613463, 0.04110551, 0.04883324, 0.06081457, 0.08521721, 0.1349145, 0.2312573", \
            "0.04675915, 0.05341058, 0.05995204, 0.0701475, 0.08533724, 0.1074071, 0.1482833, 0.2343564", \
            "0.0710447, 0.0802534, 0.0892823, 0.1030037, 0.1232117, 0.152289, 0.1935646, 0.2633955", \
            "0.1092672, 0.1222083, 0.1348129, 0.1538189, 0.1814124, 0.2205616, 0.275331, 0.3516838", \
            "0.1360742, 0.1514927, 0.1664676, 0.1889192, 0.2214145, 0.2671962, 0.3308096, 0.4187976", \
            "0.1699825, 0.1883915, 0.2061909, 0.2328337, 0.2711864, 0.3249696, 0.3992215, 0.5011825" \
          );
        }
      }
    }
  }
}
