/* written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner fit at commit a2890a22a9b4 */
library ("sky130_fd_sc_hd__nor2_1__fit") {
  comment : "card a8fb65c14668a32f";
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
  default_operating_conditions : "fit";
  operating_conditions ("fit") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  lu_table_template ("del_10x10") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00181109, 0.00418559, 0.00656009, 0.0108605, 0.0151609, 0.0237618, 0.0393387, 0.0549156, 0.0860695" \
    );
  }
  lu_table_template ("del_10x11") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00115555, 0.00181109, 0.00299834, 0.00418559, 0.00656009, 0.0108605, 0.0151609, 0.0237618, 0.0549156, 0.0860695" \
    );
  }
  cell ("sky130_fd_sc_hd__nor2_1") {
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
      capacitance : 0.002387494444;
      rise_capacitance : 0.002386518333;
      fall_capacitance : 0.002388470556;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.002450469722;
      rise_capacitance : 0.002450013333;
      fall_capacitance : 0.002450926111;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "!(A|B)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_10x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00181109, 0.00418559, 0.00656009, 0.0108605, 0.0151609, 0.0237618, 0.0393387, 0.0549156, 0.0860695" \
          );
          values ( \
            "0.07796655, 0.1053148, 0.153535, 0.2010885, 0.2865898, 0.3717654, 0.5417548, 0.8491873, 1.156427, 1.770712", \
            "0.08793061, 0.1150051, 0.1633786, 0.2112625, 0.2973052, 0.3828751, 0.5533601, 0.8612469, 1.168719, 1.783238", \
            "0.1077988, 0.1345099, 0.182477, 0.2301924, 0.3162307, 0.4019376, 0.5727548, 0.8810997, 1.188863, 1.803717", \
            "0.1272815, 0.1538537, 0.2016083, 0.249168, 0.335036, 0.4206775, 0.5915251, 0.9000453, 1.207975, 1.823059", \
            "0.188353, 0.2194202, 0.2683214, 0.3157237, 0.4013196, 0.4867509, 0.6573564, 0.9658284, 1.273893, 1.889321", \
            "0.2404817, 0.2768947, 0.3327646, 0.382143, 0.4678144, 0.5532294, 0.7237437, 1.032075, 1.340087, 1.95556", \
            "0.3201241, 0.3662118, 0.4334088, 0.4909551, 0.5837119, 0.6694922, 0.8401848, 1.14853, 1.45649, 2.071916", \
            "0.3905327, 0.4458489, 0.5244126, 0.589762, 0.6924992, 0.7846906, 0.9564954, 1.265125, 1.573158, 2.1886", \
            "0.4552106, 0.5190112, 0.6085471, 0.6816582, 0.7943178, 0.8936853, 1.072496, 1.381641, 1.689855, 2.305412", \
            "0.5160748, 0.5876477, 0.687521, 0.7682272, 0.8907393, 0.9972302, 1.186423, 1.498, 1.806495, 2.422259" \
          );
        }
        rise_transition ("del_10x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00181109, 0.00418559, 0.00656009, 0.0108605, 0.0151609, 0.0237618, 0.0393387, 0.0549156, 0.0860695" \
          );
          values ( \
            "0.06423125, 0.09926824, 0.162604, 0.2258723, 0.3403919, 0.4548843, 0.6838401, 1.098453, 1.513048, 2.342225", \
            "0.06424313, 0.0992732, 0.1626107, 0.225879, 0.3404021, 0.4548896, 0.6838366, 1.098448, 1.513044, 2.342223", \
            "0.06434545, 0.0992958, 0.1626123, 0.2258844, 0.3404064, 0.4548965, 0.6838472, 1.098452, 1.513041, 2.342216", \
            "0.06568849, 0.09950256, 0.1626269, 0.2258907, 0.3404111, 0.4548999, 0.6838492, 1.098455, 1.513049, 2.342217", \
            "0.08154058, 0.1106483, 0.1678324, 0.2277701, 0.3404379, 0.4549001, 0.683854, 1.098461, 1.513049, 2.342225", \
            "0.09799653, 0.1286214, 0.1811851, 0.2373469, 0.3445453, 0.4556416, 0.6838556, 1.098459, 1.513049, 2.342225", \
            "0.1268653, 0.1590827, 0.2132434, 0.2648024, 0.3632612, 0.4679053, 0.6867529, 1.098461, 1.513049, 2.342225", \
            "0.1546101, 0.1889122, 0.2451089, 0.2981118, 0.3911916, 0.4895013, 0.6990183, 1.099768, 1.51305, 2.342225", \
            "0.1808944, 0.2175989, 0.2762749, 0.3306178, 0.4247986, 0.517695, 0.7180764, 1.107588, 1.513641, 2.342226", \
            "0.205687, 0.2449892, 0.3064904, 0.3624662, 0.458199, 0.5507802, 0.7423477, 1.120793, 1.519052, 2.342226" \
          );
        }
        cell_fall ("del_10x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00181109, 0.00418559, 0.00656009, 0.0108605, 0.0151609, 0.0237618, 0.0393387, 0.0549156, 0.0860695" \
          );
          values ( \
            "0.01921165, 0.02463437, 0.0338906, 0.0428542, 0.05880607, 0.07460529, 0.1060377, 0.1627438, 0.2193562, 0.3324844", \
            "0.02858942, 0.03377441, 0.04290685, 0.05185103, 0.06780347, 0.0836071, 0.1150378, 0.1717494, 0.2283691, 0.3414992", \
            "0.04007895, 0.04769824, 0.05883988, 0.06811039, 0.08394688, 0.09972197, 0.1311352, 0.1878339, 0.2444434, 0.3575688", \
            "0.04725105, 0.05686083, 0.07092792, 0.08257212, 0.1002925, 0.1160186, 0.1473623, 0.204019, 0.2606096, 0.3737169", \
            "0.05978949, 0.07471264, 0.09650509, 0.1144914, 0.1416707, 0.1646244, 0.2032266, 0.2611244, 0.3175404, 0.4304834", \
            "0.06361371, 0.08268879, 0.1105478, 0.1334718, 0.1680253, 0.1971119, 0.2458232, 0.3164292, 0.3749386, 0.4875651", \
            "0.06051844, 0.08570777, 0.1223903, 0.1525207, 0.1977564, 0.235691, 0.298954, 0.3901613, 0.464931, 0.5881378", \
            "0.05031468, 0.08079936, 0.1251065, 0.1614186, 0.2157995, 0.2612883, 0.3369293, 0.4455737, 0.5343459, 0.6801162", \
            "0.03566067, 0.07092781, 0.122116, 0.1640061, 0.2265998, 0.2788506, 0.3655498, 0.4897215, 0.5909232, 0.7567065", \
            "0.01784212, 0.05752539, 0.1150756, 0.1621174, 0.2322829, 0.2907511, 0.3875952, 0.525978, 0.6385305, 0.8225486" \
          );
        }
        fall_transition ("del_10x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00181109, 0.00418559, 0.00656009, 0.0108605, 0.0151609, 0.0237618, 0.0393387, 0.0549156, 0.0860695" \
          );
          values ( \
            "0.01418768, 0.02042723, 0.03154774, 0.0426405, 0.06276573, 0.08293177, 0.1233288, 0.1965507, 0.2697937, 0.4162881", \
            "0.01549512, 0.02093152, 0.03145771, 0.04252797, 0.0627383, 0.08292445, 0.1233242, 0.1965485, 0.2697943, 0.4162883", \
            "0.02343744, 0.02905811, 0.03746647, 0.04648863, 0.06431148, 0.08332433, 0.1233237, 0.196551, 0.2697915, 0.4162871", \
            "0.03017128, 0.03707998, 0.0470783, 0.05533601, 0.07073363, 0.08773402, 0.1246157, 0.1965571, 0.2697982, 0.4162904", \
            "0.04934056, 0.05973659, 0.07451455, 0.08666033, 0.1049216, 0.1204109, 0.1489061, 0.2084309, 0.2743208, 0.4163023", \
            "0.06541288, 0.07860365, 0.0971849, 0.1122013, 0.1346929, 0.153699, 0.1857033, 0.236963, 0.2948664, 0.4241271", \
            "0.09027113, 0.107639, 0.1316305, 0.1508141, 0.1793199, 0.2032253, 0.2433534, 0.3020507, 0.3518686, 0.4625005", \
            "0.1126741, 0.133682, 0.1623765, 0.1851114, 0.2186662, 0.2466709, 0.2935104, 0.3617443, 0.4184705, 0.5186283", \
            "0.1334937, 0.1578674, 0.1908405, 0.2167462, 0.2547988, 0.2864125, 0.3391277, 0.4157172, 0.4792041, 0.5853605", \
            "0.1531044, 0.1806575, 0.217651, 0.2465183, 0.2886775, 0.3235727, 0.3816115, 0.465725, 0.5353098, 0.6513753" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115555, 0.00181109, 0.00299834, 0.00418559, 0.00656009, 0.0108605, 0.0151609, 0.0237618, 0.0549156, 0.0860695" \
          );
          values ( \
            "0.06532843, 0.07938641, 0.0931437, 0.1175995, 0.1417068, 0.1893886, 0.2749609, 0.3601413, 0.5300931, 1.144607, 1.758785", \
            "0.07256295, 0.08634633, 0.09999762, 0.1244893, 0.1487654, 0.1968828, 0.2831598, 0.3688484, 0.5394353, 1.15482, 1.769292", \
            "0.09128241, 0.1047439, 0.1181435, 0.1422958, 0.1663441, 0.2142321, 0.3004897, 0.3863424, 0.5573316, 1.173615, 1.78848", \
            "0.1113479, 0.1245561, 0.1377998, 0.1617412, 0.1856295, 0.2332793, 0.3192934, 0.4050552, 0.5760648, 1.192754, 1.807894", \
            "0.1736759, 0.1914807, 0.2073589, 0.2327387, 0.2561523, 0.3032258, 0.3885719, 0.4739084, 0.6444697, 1.261116, 1.876639", \
            "0.2240176, 0.2464254, 0.2663247, 0.2980582, 0.3260181, 0.374807, 0.4595822, 0.5445616, 0.7146701, 1.330713, 1.94619", \
            "0.2993022, 0.3283084, 0.3540154, 0.3948704, 0.4306682, 0.4925874, 0.5854119, 0.6697428, 0.8390741, 1.45394, 2.069027", \
            "0.3657916, 0.4002264, 0.4307691, 0.479291, 0.5217539, 0.5949764, 0.7041145, 0.7959133, 0.9645193, 1.578141, 2.192733", \
            "0.4271779, 0.4662192, 0.5009334, 0.5561508, 0.6044787, 0.6877311, 0.8114424, 0.9150136, 1.09064, 1.702923, 2.316978", \
            "0.4852004, 0.5282582, 0.5666422, 0.6278197, 0.6814151, 0.7737578, 0.9107754, 1.025171, 1.216547, 1.828133, 2.441609" \
          );
        }
        rise_transition ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115555, 0.00181109, 0.00299834, 0.00418559, 0.00656009, 0.0108605, 0.0151609, 0.0237618, 0.0549156, 0.0860695" \
          );
          values ( \
            "0.06420619, 0.08174977, 0.09926479, 0.1309463, 0.1626038, 0.2258728, 0.3403918, 0.4548843, 0.6838402, 1.513048, 2.342225", \
            "0.0641518, 0.08172864, 0.09925955, 0.1309519, 0.1626098, 0.2258784, 0.3404018, 0.4548896, 0.6838366, 1.513044, 2.342223", \
            "0.06388211, 0.08151299, 0.09917053, 0.1309383, 0.1626103, 0.2258844, 0.3404065, 0.4548962, 0.6838474, 1.513041, 2.342216", \
            "0.06793543, 0.0834925, 0.09981138, 0.1307514, 0.1625698, 0.2258865, 0.3404103, 0.4548989, 0.6838493, 1.513049, 2.342217", \
            "0.09456868, 0.1074672, 0.1199384, 0.1446873, 0.1714294, 0.2288231, 0.3403684, 0.4549087, 0.6838523, 1.513051, 2.342226", \
            "0.1173324, 0.1334431, 0.1481665, 0.1713099, 0.1941085, 0.244657, 0.346424, 0.4556504, 0.6838545, 1.513049, 2.342225", \
            "0.1533266, 0.1727127, 0.1901351, 0.2183662, 0.2439134, 0.2891196, 0.3768005, 0.4746241, 0.6871809, 1.513051, 2.342226", \
            "0.1845525, 0.2073929, 0.2275542, 0.2598441, 0.2885426, 0.3396157, 0.4210767, 0.5091951, 0.7060282, 1.51305, 2.342224", \
            "0.2122834, 0.2384082, 0.2613446, 0.2976604, 0.3295743, 0.3855987, 0.4727238, 0.553329, 0.7361407, 1.513144, 2.342224", \
            "0.2375182, 0.2666731, 0.2922363, 0.3324984, 0.3676155, 0.4286053, 0.5220358, 0.6035268, 0.7741985, 1.51955, 2.342226" \
          );
        }
        cell_fall ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115555, 0.00181109, 0.00299834, 0.00418559, 0.00656009, 0.0108605, 0.0151609, 0.0237618, 0.0549156, 0.0860695" \
          );
          values ( \
            "0.01652744, 0.01904243, 0.02150861, 0.02591554, 0.03028346, 0.03896644, 0.05462379, 0.07025013, 0.1014741, 0.2144953, 0.3274945", \
            "0.02491376, 0.02794912, 0.0305669, 0.03503587, 0.0394489, 0.04819202, 0.06391084, 0.07957064, 0.1108287, 0.2238898, 0.3369008", \
            "0.03296166, 0.03775301, 0.04195347, 0.04857991, 0.05435486, 0.06429881, 0.0800659, 0.09572766, 0.1269954, 0.2400747, 0.3530928", \
            "0.03735549, 0.04349109, 0.04887442, 0.0573591, 0.06474146, 0.07737051, 0.09608273, 0.1119892, 0.1432101, 0.2562529, 0.3692629", \
            "0.04227949, 0.05198909, 0.06050344, 0.073916, 0.08551801, 0.1053166, 0.1343724, 0.1584221, 0.1982586, 0.3131415, 0.4260083", \
            "0.0400063, 0.05254325, 0.06353296, 0.08078571, 0.09569429, 0.1210661, 0.1581753, 0.1887664, 0.2392019, 0.3704922, 0.4830506", \
            "0.02791664, 0.04467084, 0.05929806, 0.08218565, 0.1019003, 0.1353514, 0.1841088, 0.2241415, 0.2898435, 0.4591557, 0.5835702", \
            "0.009960339, 0.03036457, 0.04815076, 0.0759039, 0.09978124, 0.1401918, 0.198899, 0.2469644, 0.3256337, 0.527246, 0.6745793", \
            "-0.01164846, 0.01202834, 0.03265093, 0.06482114, 0.09244194, 0.1391284, 0.2067691, 0.2620306, 0.3522736, 0.5826114, 0.7502565", \
            "-0.03580607, -0.009137497, 0.01409063, 0.0503103, 0.08140357, 0.1338753, 0.2097606, 0.2716421, 0.3724993, 0.6290923, 0.8152437" \
          );
        }
        fall_transition ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115555, 0.00181109, 0.00299834, 0.00418559, 0.00656009, 0.0108605, 0.0151609, 0.0237618, 0.0549156, 0.0860695" \
          );
          values ( \
            "0.01051045, 0.01358787, 0.01666618, 0.0222448, 0.02782309, 0.03898477, 0.05919978, 0.0794146, 0.1198464, 0.2662962, 0.412747", \
            "0.01337925, 0.01568193, 0.01818612, 0.02304916, 0.02818502, 0.03898669, 0.05920014, 0.07941571, 0.1198471, 0.2662968, 0.4127475", \
            "0.02155978, 0.0245813, 0.02732689, 0.03175106, 0.03564591, 0.04413016, 0.06141202, 0.08010952, 0.1198512, 0.2662998, 0.4127485", \
            "0.02842809, 0.03213163, 0.03543228, 0.04081711, 0.04559256, 0.05397372, 0.06858809, 0.08517187, 0.1215221, 0.2663031, 0.4127509", \
            "0.04865074, 0.0541147, 0.05894554, 0.066727, 0.07357577, 0.08555322, 0.1037825, 0.1192581, 0.1471898, 0.2712595, 0.4127613", \
            "0.06585211, 0.0727444, 0.07882944, 0.08845489, 0.09693222, 0.1116589, 0.1338748, 0.1527072, 0.1846351, 0.2924756, 0.4210469", \
            "0.09259685, 0.1015744, 0.1094367, 0.1218331, 0.1326177, 0.1512539, 0.1791363, 0.2027116, 0.2424967, 0.3505403, 0.4601664", \
            "0.1167967, 0.1276456, 0.1370671, 0.1517982, 0.1645861, 0.1865053, 0.2191809, 0.2466799, 0.2929648, 0.4174226, 0.5170013", \
            "0.139384, 0.1518838, 0.1627212, 0.1796283, 0.194197, 0.2191027, 0.2560091, 0.2869557, 0.3389318, 0.4782314, 0.5842576", \
            "0.1607588, 0.1748246, 0.1869974, 0.2058937, 0.2221441, 0.2497902, 0.2905858, 0.3246608, 0.3817789, 0.5344479, 0.6502924" \
          );
        }
      }
    }
  }
}
