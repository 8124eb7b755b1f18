/* written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner tt at commit a2890a22a9b4 */
library ("sky130_fd_sc_hd__nor3_1__tt") {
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
  lu_table_template ("del_10x9") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00159821, 0.00335339, 0.00510857, 0.0107189, 0.0163292, 0.0252956, 0.0342621, 0.052195" \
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
        cell_rise ("del_9x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00510857, 0.0107189, 0.0163292, 0.0342621, 0.052195" \
          );
          values ( \
            "0.1277783, 0.154718, 0.2385176, 0.3700142, 0.5006165, 0.9164525, 1.331532", \
            "0.1351832, 0.1620751, 0.2464502, 0.3789243, 0.5101593, 0.9269692, 1.342459", \
            "0.1512257, 0.1777858, 0.2616477, 0.3941512, 0.5256876, 0.943364, 1.359361", \
            "0.1668464, 0.1932555, 0.2767616, 0.4089982, 0.5404942, 0.9584429, 1.374742", \
            "0.2164386, 0.244287, 0.3274786, 0.4591357, 0.5902838, 1.007988, 1.424526", \
            "0.256615, 0.2874411, 0.3764854, 0.50802, 0.638981, 1.056306, 1.472716", \
            "0.3174297, 0.3528992, 0.4523288, 0.5924971, 0.7234999, 1.140508, 1.556684", \
            "0.3703187, 0.4105959, 0.520123, 0.6702944, 0.807536, 1.224698, 1.640759", \
            "0.4622557, 0.5117367, 0.6412093, 0.8106619, 0.9611692, 1.393158, 1.809231" \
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
            "0.1102518, 0.1446987, 0.2545201, 0.4296445, 0.604628, 1.163698, 1.722667", \
            "0.1103037, 0.1447223, 0.2545192, 0.4296507, 0.6046234, 1.163692, 1.722662", \
            "0.1103773, 0.1447605, 0.2545378, 0.4296518, 0.6046296, 1.163694, 1.722655", \
            "0.1106613, 0.1448652, 0.2545447, 0.4296664, 0.6046353, 1.163697, 1.722661", \
            "0.1208641, 0.1522582, 0.2565008, 0.4296968, 0.6046456, 1.163699, 1.722663", \
            "0.1362557, 0.1666403, 0.2657753, 0.4329137, 0.6048096, 1.163701, 1.722663", \
            "0.1614714, 0.1927055, 0.2904577, 0.4486198, 0.6142954, 1.163712, 1.722662", \
            "0.1876511, 0.2190964, 0.3176708, 0.4717073, 0.6313732, 1.168129, 1.722666", \
            "0.2384833, 0.2712754, 0.3718341, 0.5274671, 0.680491, 1.193211, 1.731989" \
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
            "0.02107726, 0.02544754, 0.03852655, 0.0581264, 0.0770487, 0.1360132, 0.1942017", \
            "0.03131441, 0.03535007, 0.04800241, 0.06742714, 0.08630074, 0.1452299, 0.2034275", \
            "0.04624342, 0.0515887, 0.06537201, 0.08422312, 0.1029351, 0.161772, 0.2199486", \
            "0.05645765, 0.06308949, 0.08028201, 0.1014183, 0.1198407, 0.1784664, 0.2366097", \
            "0.07801959, 0.0880593, 0.1141911, 0.1463846, 0.1725817, 0.2376104, 0.2953798", \
            "0.08954936, 0.1021919, 0.1353266, 0.1761272, 0.2092697, 0.2911384, 0.3547516", \
            "0.09883095, 0.1152, 0.1582347, 0.2114408, 0.2546157, 0.3608787, 0.4429989", \
            "0.1004088, 0.1198954, 0.1712459, 0.2349013, 0.2865775, 0.4135336, 0.5113317", \
            "0.09082658, 0.1155242, 0.1809021, 0.2621998, 0.328263, 0.490378, 0.6148663" \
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
            "0.01920616, 0.02444581, 0.04019796, 0.06426977, 0.08798216, 0.1634988, 0.2390959", \
            "0.02000895, 0.02453136, 0.03953492, 0.06389799, 0.08775882, 0.1634368, 0.2390803", \
            "0.02874444, 0.03247236, 0.04394981, 0.06502375, 0.08765716, 0.1633612, 0.2390602", \
            "0.036663, 0.04124866, 0.0530963, 0.07107606, 0.09135595, 0.1632616, 0.2390339", \
            "0.05892699, 0.06568967, 0.08314948, 0.104695, 0.1224066, 0.1793238, 0.2454266", \
            "0.07713233, 0.0857663, 0.107698, 0.1343371, 0.156039, 0.2113108, 0.268372", \
            "0.1047153, 0.1161063, 0.1446251, 0.1787453, 0.2062341, 0.2745191, 0.3286199", \
            "0.1292051, 0.1429363, 0.1771617, 0.2177306, 0.2501597, 0.3299973, 0.3925742", \
            "0.172733, 0.1906145, 0.2347999, 0.2865489, 0.3274894, 0.4270573, 0.504151" \
          );
        }
      }
      timing () {
        related_pin : "B";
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
            "0.1222842, 0.149238, 0.2329564, 0.3642724, 0.4947251, 0.9102509, 1.325145", \
            "0.1278851, 0.1547628, 0.2390953, 0.3714954, 0.5026557, 0.9192647, 1.334613", \
            "0.1435039, 0.1700013, 0.2537185, 0.3861051, 0.5175743, 0.9351114, 1.351005", \
            "0.1596577, 0.1859945, 0.2693025, 0.4013546, 0.5327486, 0.9505318, 1.366732", \
            "0.2132394, 0.2423656, 0.3256177, 0.4570917, 0.5880884, 1.005523, 1.421925", \
            "0.2569612, 0.2903514, 0.3823813, 0.5139245, 0.6448061, 1.061894, 1.478162", \
            "0.3228365, 0.3635083, 0.4709666, 0.6137256, 0.7447857, 1.161768, 1.577848", \
            "0.3795136, 0.4270638, 0.5497498, 0.7071234, 0.844922, 1.262221, 1.678265", \
            "0.4796983, 0.5380554, 0.6882255, 0.8737956, 1.030654, 1.463644, 1.879943" \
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
            "0.1102285, 0.1446895, 0.2545196, 0.4296444, 0.604628, 1.163698, 1.722667", \
            "0.110269, 0.1447074, 0.2545183, 0.4296506, 0.6046235, 1.163692, 1.722662", \
            "0.1103568, 0.1447522, 0.2545375, 0.4296521, 0.6046293, 1.163694, 1.722656", \
            "0.1108386, 0.1449379, 0.2545525, 0.4296634, 0.6046348, 1.163696, 1.722661", \
            "0.126694, 0.1564491, 0.2577159, 0.4297038, 0.6046499, 1.163702, 1.722665", \
            "0.1491125, 0.1772205, 0.2705895, 0.4338858, 0.6047665, 1.163702, 1.722664", \
            "0.1828554, 0.2136577, 0.3048871, 0.4546474, 0.6163477, 1.163704, 1.722664", \
            "0.2148748, 0.2476168, 0.3432619, 0.4858211, 0.6383815, 1.167491, 1.722663", \
            "0.2700317, 0.3079219, 0.4134648, 0.5625701, 0.7035595, 1.197213, 1.730646" \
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
            "0.02239417, 0.02634321, 0.03832666, 0.05682315, 0.07507899, 0.1330146, 0.1907527", \
            "0.03193684, 0.0357931, 0.04774867, 0.06627526, 0.08454913, 0.1425013, 0.200254", \
            "0.04546162, 0.05075863, 0.06449195, 0.0829299, 0.1011944, 0.1591487, 0.2168977", \
            "0.05421941, 0.06097431, 0.07838005, 0.09972397, 0.1179665, 0.1758582, 0.2335884", \
            "0.07128182, 0.08187863, 0.1091525, 0.1422939, 0.1690098, 0.2348354, 0.2923418", \
            "0.07912114, 0.09263487, 0.1275653, 0.1699538, 0.2039823, 0.2872456, 0.3515178", \
            "0.08292434, 0.1006183, 0.1464611, 0.2021116, 0.2467056, 0.3551875, 0.4383429", \
            "0.07973309, 0.100957, 0.1559706, 0.2228066, 0.2763372, 0.406237, 0.505414", \
            "0.06180479, 0.08899996, 0.1595489, 0.2452835, 0.3139532, 0.4802461, 0.6067052" \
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
            "0.01698094, 0.02161725, 0.03636839, 0.05997932, 0.08364079, 0.1593852, 0.235159", \
            "0.01760402, 0.02185288, 0.03623976, 0.05996082, 0.08363864, 0.1593816, 0.2351596", \
            "0.0256718, 0.02952024, 0.0408782, 0.06153508, 0.08391326, 0.1593872, 0.2351603", \
            "0.03305796, 0.0378461, 0.05024922, 0.06797832, 0.08799722, 0.1594423, 0.2351599", \
            "0.05449717, 0.06168574, 0.07974205, 0.101868, 0.119972, 0.1764196, 0.2421151", \
            "0.07251337, 0.08154541, 0.104178, 0.1314084, 0.1534654, 0.2091299, 0.2656856", \
            "0.09987514, 0.1117671, 0.1411698, 0.1758866, 0.203665, 0.2724496, 0.3268053", \
            "0.1242474, 0.1386298, 0.1738806, 0.2150385, 0.2477284, 0.3279338, 0.3907032", \
            "0.1677752, 0.1865275, 0.2319561, 0.2842745, 0.3254045, 0.4251412, 0.5023071" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_10x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00335339, 0.00510857, 0.0107189, 0.0163292, 0.0252956, 0.0342621, 0.052195" \
          );
          values ( \
            "0.0891009, 0.1159513, 0.1579406, 0.1993611, 0.3303385, 0.4605657, 0.6682265, 0.8756731, 1.290335", \
            "0.09376179, 0.1205484, 0.1628262, 0.2046567, 0.3367738, 0.4677266, 0.6760789, 0.8839352, 1.299054", \
            "0.1091097, 0.1353741, 0.1771783, 0.218775, 0.3508555, 0.4821095, 0.6909678, 0.8992193, 1.314863", \
            "0.1263427, 0.1521399, 0.1935769, 0.2349207, 0.366581, 0.4977302, 0.7066526, 0.9150519, 1.330985", \
            "0.1862106, 0.2146365, 0.2548198, 0.2954374, 0.425837, 0.5562918, 0.764687, 0.9729186, 1.388934", \
            "0.2333309, 0.2682533, 0.3163231, 0.3584638, 0.4873308, 0.6171559, 0.8249178, 1.032763, 1.448394", \
            "0.3008563, 0.344871, 0.4052213, 0.4577285, 0.5970625, 0.7257532, 0.9324349, 1.139576, 1.554341", \
            "0.3585929, 0.4097512, 0.4801082, 0.5412956, 0.702582, 0.8358306, 1.041409, 1.247822, 1.661661", \
            "0.4109173, 0.4679053, 0.5466788, 0.6153345, 0.7960685, 0.9440112, 1.151324, 1.356983, 1.769848", \
            "0.4598286, 0.5217272, 0.607718, 0.6829099, 0.8810802, 1.042873, 1.261977, 1.466836, 1.878683" \
          );
        }
        rise_transition ("del_10x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00335339, 0.00510857, 0.0107189, 0.0163292, 0.0252956, 0.0342621, 0.052195" \
          );
          values ( \
            "0.1097955, 0.1445248, 0.1996144, 0.2545105, 0.4296444, 0.604628, 0.8841859, 1.163698, 1.722667", \
            "0.1092679, 0.1443162, 0.1995622, 0.254498, 0.4296506, 0.6046235, 0.8841784, 1.163692, 1.722662", \
            "0.1075012, 0.1434978, 0.1993705, 0.2544635, 0.429651, 0.6046292, 0.884186, 1.163693, 1.722656", \
            "0.1089741, 0.1425866, 0.1986343, 0.2542776, 0.4296635, 0.604636, 0.8841854, 1.163697, 1.722662", \
            "0.1318665, 0.1594075, 0.2067508, 0.2571016, 0.4292218, 0.6046389, 0.8841982, 1.163699, 1.722664", \
            "0.156314, 0.1878697, 0.2298349, 0.2748881, 0.4333196, 0.604058, 0.8841948, 1.163702, 1.722664", \
            "0.1915856, 0.227442, 0.2781053, 0.3219602, 0.4623245, 0.6180616, 0.8849586, 1.163686, 1.722664", \
            "0.2227013, 0.2630894, 0.3190551, 0.3687613, 0.5060518, 0.6495089, 0.9000768, 1.166548, 1.722664", \
            "0.2502818, 0.2950188, 0.3565314, 0.4104714, 0.5566986, 0.6913832, 0.927669, 1.182186, 1.722755", \
            "0.2751201, 0.3239472, 0.3908204, 0.4490581, 0.6056096, 0.7396158, 0.9639165, 1.207562, 1.730383" \
          );
        }
        cell_fall ("del_10x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00335339, 0.00510857, 0.0107189, 0.0163292, 0.0252956, 0.0342621, 0.052195" \
          );
          values ( \
            "0.01807618, 0.02174486, 0.02750407, 0.03320821, 0.05132078, 0.069375, 0.0981974, 0.1270055, 0.184606", \
            "0.02728099, 0.03117933, 0.0370067, 0.04276109, 0.06096727, 0.07906653, 0.1079248, 0.1367512, 0.1943717", \
            "0.03754144, 0.04375228, 0.0520021, 0.05900967, 0.07770972, 0.09581148, 0.1246803, 0.1535148, 0.2111452", \
            "0.04375739, 0.05174348, 0.06233487, 0.07128542, 0.09411287, 0.1126163, 0.1414451, 0.1702613, 0.2278756", \
            "0.05386151, 0.06657515, 0.0834151, 0.09758467, 0.1333706, 0.161458, 0.1982722, 0.2292712, 0.2866652", \
            "0.05616773, 0.07251539, 0.09417516, 0.1123976, 0.1583422, 0.1942408, 0.2410212, 0.2802194, 0.3456892", \
            "0.05194724, 0.07349481, 0.1020363, 0.126047, 0.1865632, 0.2337159, 0.2949143, 0.3459573, 0.4307733", \
            "0.04190103, 0.06786518, 0.1021997, 0.1310928, 0.2038817, 0.2605573, 0.3339969, 0.3950996, 0.496337", \
            "0.0283071, 0.05817435, 0.09766477, 0.1308874, 0.2145358, 0.2796567, 0.3639607, 0.4340213, 0.5498804", \
            "0.01224618, 0.04565828, 0.0898412, 0.1270073, 0.2205462, 0.29335, 0.3875641, 0.4657959, 0.5950058" \
          );
        }
        fall_transition ("del_10x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00335339, 0.00510857, 0.0107189, 0.0163292, 0.0252956, 0.0342621, 0.052195" \
          );
          values ( \
            "0.0128972, 0.01753228, 0.02494156, 0.03235321, 0.05605154, 0.07974874, 0.1176248, 0.1555009, 0.2312518", \
            "0.01510729, 0.01888732, 0.02548662, 0.03248328, 0.05605495, 0.07975322, 0.117628, 0.155502, 0.2312525", \
            "0.02384074, 0.02788945, 0.03342631, 0.03876368, 0.05847722, 0.08037905, 0.1176351, 0.1555082, 0.2312558", \
            "0.03124153, 0.03613463, 0.04293087, 0.04883324, 0.06584425, 0.08521721, 0.1193163, 0.1556823, 0.2312573", \
            "0.05280279, 0.06006426, 0.06994506, 0.07837897, 0.1005653, 0.1187675, 0.1448989, 0.1740052, 0.2389829", \
            "0.0710447, 0.0802534, 0.09251428, 0.1030037, 0.1301978, 0.152289, 0.1820101, 0.2078354, 0.2633955", \
            "0.09906886, 0.1110521, 0.1269272, 0.1403591, 0.1748907, 0.2026001, 0.2396033, 0.2713126, 0.3256822", \
            "0.1243104, 0.1386403, 0.1575746, 0.1735561, 0.2143423, 0.246832, 0.2899945, 0.3268217, 0.3895625", \
            "0.1477563, 0.1642132, 0.1858865, 0.2041048, 0.2504777, 0.2872454, 0.3359105, 0.3772732, 0.4474752", \
            "0.1699825, 0.1883915, 0.2125421, 0.2328337, 0.2842872, 0.3249696, 0.378648, 0.4241714, 0.5011825" \
          );
        }
      }
    }
  }
}
