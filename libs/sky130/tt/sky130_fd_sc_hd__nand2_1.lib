/* written by lutrim char --kit sky130 --corner tt at commit 38ba0f4814a6 */
library ("sky130_fd_sc_hd__nand2_1__tt") {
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
  lu_table_template ("del_9x9") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00103352, 0.00213634, 0.00441591, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636" \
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
        cell_rise ("del_9x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103352, 0.00213634, 0.00441591, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636" \
          );
          values ( \
            "0.02879163, 0.03318443, 0.04193362, 0.05936647, 0.09456001, 0.1665727, 0.314914, 0.6212453, 1.254289", \
            "0.03892985, 0.04320762, 0.05193568, 0.06959592, 0.1052367, 0.1776903, 0.3263448, 0.6328616, 1.266004", \
            "0.05262068, 0.05696887, 0.06546307, 0.08293789, 0.1186097, 0.1912986, 0.3402125, 0.6469139, 1.280164", \
            "0.07307671, 0.07936405, 0.09051614, 0.1090448, 0.1444169, 0.2171143, 0.3662678, 0.6732171, 1.306638", \
            "0.1027189, 0.1116967, 0.1274937, 0.1535249, 0.1939762, 0.2662642, 0.4153894, 0.7225573, 1.3562", \
            "0.1456377, 0.1584312, 0.1810285, 0.2181636, 0.2752556, 0.3596486, 0.5082055, 0.8152713, 1.449079", \
            "0.2093024, 0.2270828, 0.2588785, 0.3117115, 0.3932176, 0.5124391, 0.6835349, 0.989749, 1.623293", \
            "0.2529663, 0.2736776, 0.3109575, 0.3734748, 0.4707042, 0.6131089, 0.8157654, 1.128259, 1.7613", \
            "0.3078799, 0.3318462, 0.3752273, 0.4486464, 0.5640882, 0.7342268, 0.9755882, 1.318315, 1.950489" \
          );
        }
        rise_transition ("del_9x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103352, 0.00213634, 0.00441591, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636" \
          );
          values ( \
            "0.02393662, 0.02953354, 0.04110207, 0.06501467, 0.1144363, 0.2165933, 0.4277512, 0.8642224, 1.766429", \
            "0.02402273, 0.02953279, 0.04110518, 0.0650145, 0.1144394, 0.2165931, 0.427752, 0.8642235, 1.766427", \
            "0.02846352, 0.03277887, 0.04259548, 0.06502671, 0.114442, 0.2165963, 0.4277526, 0.8642243, 1.766429", \
            "0.04047822, 0.04477697, 0.05222221, 0.0706382, 0.1152285, 0.2165973, 0.4277553, 0.8642249, 1.766429", \
            "0.05874094, 0.06424105, 0.07437554, 0.09153684, 0.1275882, 0.2185557, 0.4277574, 0.8642282, 1.76643", \
            "0.08588942, 0.09389658, 0.107832, 0.1309102, 0.1680798, 0.2420927, 0.4308306, 0.864229, 1.766429", \
            "0.1250163, 0.1367377, 0.1572344, 0.1903101, 0.2406723, 0.3175801, 0.4725707, 0.8678798, 1.76643", \
            "0.1507553, 0.1647316, 0.1894385, 0.2295377, 0.2898856, 0.3788723, 0.52481, 0.8889729, 1.766429", \
            "0.1822048, 0.1986072, 0.2280353, 0.2764741, 0.3494767, 0.4546009, 0.6104936, 0.9383611, 1.769376" \
          );
        }
        cell_fall ("del_9x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103352, 0.00213634, 0.00441591, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636" \
          );
          values ( \
            "0.02236406, 0.02541071, 0.0315573, 0.04399453, 0.06938381, 0.1216028, 0.2293636, 0.452015, 0.9121962", \
            "0.03021045, 0.03328891, 0.03955089, 0.0521905, 0.07780358, 0.1301925, 0.238063, 0.4607722, 0.9209828", \
            "0.03776032, 0.04198323, 0.04958237, 0.06259976, 0.08828248, 0.140782, 0.2487393, 0.4715063, 0.9317467", \
            "0.04620074, 0.05204139, 0.06252482, 0.08016933, 0.1082956, 0.1607846, 0.2688035, 0.4916277, 0.9519076", \
            "0.05413232, 0.06228988, 0.07687141, 0.1013025, 0.1398958, 0.1987489, 0.3066017, 0.5293951, 0.9896807", \
            "0.05814637, 0.06949854, 0.08981778, 0.1238324, 0.1773727, 0.258097, 0.3781035, 0.6004398, 1.060538", \
            "0.05105708, 0.06671862, 0.09486889, 0.1421651, 0.2167055, 0.3286512, 0.4925934, 0.7345621, 1.193696", \
            "0.03937284, 0.05769321, 0.09066944, 0.1462666, 0.2341371, 0.3661793, 0.5589907, 0.8385439, 1.299435", \
            "0.01876712, 0.04014453, 0.07869217, 0.1438502, 0.2472266, 0.4029692, 0.6301337, 0.957709, 1.444778" \
          );
        }
        fall_transition ("del_9x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103352, 0.00213634, 0.00441591, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636" \
          );
          values ( \
            "0.01723271, 0.02106007, 0.02896259, 0.04528231, 0.07899779, 0.1486728, 0.2926794, 0.5903417, 1.20562", \
            "0.01869721, 0.02199413, 0.02922869, 0.04528126, 0.07900061, 0.1486737, 0.292681, 0.5903424, 1.205619", \
            "0.02492166, 0.02811897, 0.03390126, 0.04750181, 0.07910224, 0.1486767, 0.2926832, 0.5903442, 1.20562", \
            "0.03444393, 0.03848895, 0.04585759, 0.05882658, 0.08527233, 0.1492342, 0.2926831, 0.5903476, 1.205622", \
            "0.04986724, 0.05504945, 0.06452877, 0.08070765, 0.1081888, 0.1618132, 0.2936866, 0.5903507, 1.205626", \
            "0.07330974, 0.08049511, 0.09322567, 0.1145903, 0.1491214, 0.205236, 0.3164809, 0.591394, 1.205626", \
            "0.1087862, 0.1187849, 0.1365327, 0.1658999, 0.2120214, 0.2833252, 0.3967551, 0.6300194, 1.206126", \
            "0.1331551, 0.1449282, 0.1658172, 0.2004677, 0.2545785, 0.3367473, 0.46371, 0.6839472, 1.221593", \
            "0.16365, 0.1774212, 0.2019685, 0.2428282, 0.3065998, 0.402351, 0.5466667, 0.7749055, 1.267849" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_9x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103352, 0.00213634, 0.00441591, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636" \
          );
          values ( \
            "0.03776772, 0.04192643, 0.05037645, 0.06754398, 0.1025925, 0.1745628, 0.3229129, 0.6292719, 1.262342", \
            "0.04826609, 0.05247365, 0.06102628, 0.07836953, 0.1136383, 0.1858084, 0.3343086, 0.6407503, 1.273864", \
            "0.06209612, 0.06625705, 0.07476483, 0.09209628, 0.1274295, 0.1997227, 0.34834, 0.6548768, 1.28804", \
            "0.0868102, 0.09184964, 0.1012118, 0.1184323, 0.1536636, 0.2259812, 0.3747107, 0.6813523, 1.3146", \
            "0.1229478, 0.1300411, 0.1431467, 0.1659561, 0.2035001, 0.2755931, 0.4242825, 0.7310027, 1.364334", \
            "0.1753315, 0.1854217, 0.2041119, 0.2364254, 0.2887407, 0.3693006, 0.5175856, 0.8241615, 1.457512", \
            "0.2517644, 0.2659818, 0.292406, 0.3384539, 0.4129906, 0.5262899, 0.6932799, 0.9991406, 1.632159", \
            "0.3031018, 0.3197864, 0.3509718, 0.4056745, 0.4946333, 0.6298669, 0.8271389, 1.137873, 1.770417", \
            "0.3666532, 0.3861393, 0.4226598, 0.4871799, 0.5929944, 0.7545208, 0.989312, 1.328111, 1.959862" \
          );
        }
        rise_transition ("del_9x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103352, 0.00213634, 0.00441591, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636" \
          );
          values ( \
            "0.03164209, 0.03726838, 0.04888564, 0.07287258, 0.1224132, 0.2247231, 0.4360581, 0.8727151, 1.775107", \
            "0.03164484, 0.03726899, 0.04888654, 0.0728744, 0.1224106, 0.2247202, 0.436059, 0.8727174, 1.775107", \
            "0.03345931, 0.03850715, 0.04930334, 0.07287982, 0.122413, 0.2247193, 0.4360552, 0.8727185, 1.775109", \
            "0.04331107, 0.04732142, 0.05623836, 0.0765072, 0.1227463, 0.2247271, 0.4360582, 0.8727157, 1.77511", \
            "0.06198597, 0.06731228, 0.07708908, 0.09431352, 0.1330757, 0.2260889, 0.4360611, 0.8727149, 1.775111", \
            "0.09043056, 0.09777228, 0.1110788, 0.1336792, 0.1705326, 0.2475509, 0.4386004, 0.8727197, 1.77511", \
            "0.1319207, 0.1427447, 0.1620034, 0.1938292, 0.2434569, 0.3201797, 0.4783529, 0.8759523, 1.775111", \
            "0.1588162, 0.1719448, 0.1953209, 0.2338636, 0.2930058, 0.3815294, 0.5291596, 0.8962486, 1.775111", \
            "0.1908813, 0.2066747, 0.2349614, 0.2817601, 0.3531634, 0.4574322, 0.6132138, 0.9445675, 1.777805" \
          );
        }
        cell_fall ("del_9x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103352, 0.00213634, 0.00441591, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636" \
          );
          values ( \
            "0.02630651, 0.02929615, 0.03536776, 0.04773085, 0.07306535, 0.1252514, 0.2329944, 0.4556368, 0.9158135", \
            "0.03381045, 0.03688035, 0.04308404, 0.05562854, 0.08114328, 0.1334598, 0.241287, 0.4639732, 0.9241721", \
            "0.04107695, 0.04470333, 0.05164044, 0.06455121, 0.09021977, 0.1426764, 0.2505972, 0.4733415, 0.9335696", \
            "0.05057413, 0.05528531, 0.0639637, 0.07942641, 0.1069585, 0.1596942, 0.267817, 0.4906821, 0.9509791", \
            "0.06076919, 0.06740773, 0.07939353, 0.09989297, 0.1336866, 0.1911562, 0.2997973, 0.5229659, 0.9834302", \
            "0.06802744, 0.0775954, 0.09480512, 0.1237394, 0.1696295, 0.2409617, 0.3589621, 0.5830015, 1.043937", \
            "0.06460015, 0.07853393, 0.1034685, 0.1450875, 0.2101497, 0.3075709, 0.4539417, 0.6941198, 1.156521", \
            "0.0547244, 0.07147487, 0.1014299, 0.1513603, 0.2291942, 0.3448692, 0.5143406, 0.7771561, 1.244925", \
            "0.03605032, 0.05607083, 0.09188986, 0.1516296, 0.2447121, 0.3825715, 0.581913, 0.8772303, 1.365051" \
          );
        }
        fall_transition ("del_9x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103352, 0.00213634, 0.00441591, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636" \
          );
          values ( \
            "0.01723765, 0.02106236, 0.02896183, 0.04528333, 0.07899781, 0.1486728, 0.2926795, 0.5903417, 1.20562", \
            "0.01782044, 0.02142264, 0.02905164, 0.04529056, 0.07900091, 0.1486739, 0.2926807, 0.5903423, 1.205619", \
            "0.02140959, 0.02464163, 0.03143192, 0.04645962, 0.07908692, 0.148675, 0.2926831, 0.5903443, 1.20562", \
            "0.02875973, 0.03224777, 0.03915834, 0.05292435, 0.08256346, 0.1491839, 0.2926886, 0.5903468, 1.205622", \
            "0.04179169, 0.04597251, 0.05372167, 0.06839965, 0.09662245, 0.15649, 0.2936653, 0.5903549, 1.205626", \
            "0.0629425, 0.06819697, 0.0779888, 0.09545209, 0.1263335, 0.1840573, 0.3072459, 0.5916558, 1.205622", \
            "0.09709302, 0.1039398, 0.1167421, 0.1391595, 0.1768418, 0.2408639, 0.3589633, 0.6150923, 1.206877", \
            "0.1213638, 0.1292193, 0.143884, 0.1696718, 0.2125192, 0.2828035, 0.405334, 0.6486302, 1.217284", \
            "0.1521061, 0.1610431, 0.1779294, 0.2077637, 0.2570787, 0.3359998, 0.4669208, 0.7087298, 1.245124" \
          );
        }
      }
    }
  }
}
