/* written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner fit at commit a2890a22a9b4 */
library ("sky130_fd_sc_hd__nor3_1__fit") {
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
  lu_table_template ("del_9x8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00159821, 0.00335339, 0.00510857, 0.0107189, 0.0163292, 0.0342621, 0.052195" \
    );
  }
  lu_table_template ("del_10x10") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00104911, 0.00159821, 0.00335339, 0.00510857, 0.0107189, 0.0163292, 0.0252956, 0.0342621, 0.052195" \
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
      capacitance : 0.002532196667;
      rise_capacitance : 0.002531027778;
      fall_capacitance : 0.002533365556;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.002661454444;
      rise_capacitance : 0.002660677778;
      fall_capacitance : 0.002662231111;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("C") {
      direction : "input";
      capacitance : 0.002460970556;
      rise_capacitance : 0.002460246111;
      fall_capacitance : 0.002461695;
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
            "0.1616135, 0.1969221, 0.3068164, 0.4793513, 0.6507265, 1.196403, 1.741094", \
            "0.1688171, 0.2040445, 0.314681, 0.4884648, 0.6606562, 1.2076, 1.752825", \
            "0.1871223, 0.2219053, 0.3318278, 0.505612, 0.6781806, 1.226216, 1.772092", \
            "0.2054751, 0.2400637, 0.3495204, 0.5229375, 0.6954311, 1.243805, 1.790059", \
            "0.2668412, 0.3012093, 0.4099754, 0.5826453, 0.7546772, 1.302694, 1.849249", \
            "0.3223899, 0.3596325, 0.4687466, 0.641085, 0.8128643, 1.360371, 1.906748", \
            "0.4084567, 0.4498488, 0.5690851, 0.7421645, 0.9137499, 1.460755, 2.0068", \
            "0.4870484, 0.5327827, 0.6612471, 0.8425706, 1.014174, 1.561, 2.106855", \
            "0.628768, 0.683756, 0.8313126, 1.031361, 1.213204, 1.761327, 2.307101" \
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
            "0.1364564, 0.1808206, 0.3221784, 0.5476055, 0.7728389, 1.492454, 2.211939", \
            "0.1364947, 0.1808297, 0.3221944, 0.5476074, 0.7728322, 1.492449, 2.211935", \
            "0.1365252, 0.1808492, 0.322202, 0.547616, 0.7728465, 1.492443, 2.211927", \
            "0.1365945, 0.1808743, 0.3222061, 0.5476213, 0.772847, 1.492455, 2.211931", \
            "0.1411108, 0.1831051, 0.3223003, 0.5476289, 0.7728541, 1.49246, 2.211943", \
            "0.1524482, 0.1925395, 0.3259963, 0.5476846, 0.7728521, 1.492461, 2.211942", \
            "0.1747771, 0.2153322, 0.3415851, 0.5545713, 0.7741455, 1.492461, 2.211943", \
            "0.1967717, 0.2375433, 0.3637322, 0.5687162, 0.7828501, 1.492462, 2.211943", \
            "0.2428869, 0.2842862, 0.412091, 0.6104023, 0.8136234, 1.500444, 2.211953" \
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
            "0.02241933, 0.02728708, 0.04192666, 0.06395756, 0.08527109, 0.1517536, 0.2174154", \
            "0.03237491, 0.03692583, 0.05114444, 0.07298734, 0.09423959, 0.1606816, 0.2263506", \
            "0.04715722, 0.05298194, 0.06797289, 0.08926596, 0.1103551, 0.1766949, 0.2423401", \
            "0.05714709, 0.06437411, 0.08300445, 0.105916, 0.126728, 0.1928624, 0.2584732", \
            "0.077624, 0.08848247, 0.1166311, 0.1512278, 0.1793987, 0.2501284, 0.3153912", \
            "0.08773711, 0.1014535, 0.1370372, 0.1807447, 0.2162329, 0.3041197, 0.3728885", \
            "0.09399292, 0.1118266, 0.1581659, 0.2150321, 0.2610991, 0.3746126, 0.4626211", \
            "0.09191268, 0.1132739, 0.1688497, 0.2369702, 0.2920444, 0.4272925, 0.5317549", \
            "0.07353031, 0.1010119, 0.1725592, 0.260085, 0.3306352, 0.5030425, 0.6354777" \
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
            "0.02030335, 0.02609769, 0.04356181, 0.07029208, 0.09663871, 0.1805931, 0.2646766", \
            "0.02091784, 0.02599585, 0.04289406, 0.06990559, 0.09639565, 0.1805217, 0.264656", \
            "0.02941634, 0.0334387, 0.04660203, 0.0705072, 0.09605895, 0.1804405, 0.2646315", \
            "0.03738123, 0.04236644, 0.05522176, 0.07588115, 0.09899248, 0.1803067, 0.2646068", \
            "0.05919879, 0.06663499, 0.08566771, 0.1089829, 0.1281238, 0.1936447, 0.2689572", \
            "0.07705902, 0.08646458, 0.1102842, 0.1391826, 0.1626963, 0.223505, 0.2894146", \
            "0.1043754, 0.1166304, 0.147352, 0.1841602, 0.2138793, 0.2876369, 0.346334", \
            "0.1288169, 0.1435717, 0.1802519, 0.2237307, 0.2586128, 0.3446797, 0.4121134", \
            "0.1728649, 0.1920763, 0.2391524, 0.2940329, 0.3375804, 0.4441911, 0.5271088" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00335339, 0.00510857, 0.0107189, 0.0163292, 0.0342621, 0.052195" \
          );
          values ( \
            "0.1561495, 0.1914812, 0.2467534, 0.3012713, 0.4735727, 0.644756, 1.190032, 1.734483", \
            "0.1610221, 0.1962411, 0.2518301, 0.3068445, 0.4805547, 0.6526626, 1.199373, 1.744429", \
            "0.1783725, 0.2130849, 0.2681279, 0.3228497, 0.4965146, 0.6690191, 1.216915, 1.762678", \
            "0.196797, 0.2312917, 0.286037, 0.3405178, 0.513737, 0.6861298, 1.234354, 1.780516", \
            "0.2617621, 0.2961293, 0.3505226, 0.4046765, 0.5770482, 0.7488774, 1.296568, 1.842978", \
            "0.3212574, 0.3603696, 0.4155675, 0.4696924, 0.641848, 0.8134424, 1.360574, 1.906762", \
            "0.412997, 0.45843, 0.5233923, 0.5829417, 0.75589, 0.9274539, 1.474219, 2.020081", \
            "0.4953047, 0.5477743, 0.6207823, 0.6862101, 0.8699059, 1.041722, 1.588574, 2.134316", \
            "0.6409881, 0.7069088, 0.7966404, 0.8747111, 1.086082, 1.269807, 1.817758, 2.36365" \
          );
        }
        rise_transition ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00335339, 0.00510857, 0.0107189, 0.0163292, 0.0342621, 0.052195" \
          );
          values ( \
            "0.1364397, 0.1808148, 0.2515594, 0.3221782, 0.5476055, 0.7728389, 1.492454, 2.211939", \
            "0.1364687, 0.1808208, 0.2515621, 0.3221942, 0.5476074, 0.7728323, 1.492449, 2.211935", \
            "0.1364972, 0.1808423, 0.2515747, 0.3221995, 0.5476151, 0.7728468, 1.492443, 2.211927", \
            "0.1365906, 0.1808774, 0.2515881, 0.3222054, 0.5476213, 0.7728467, 1.492455, 2.211931", \
            "0.1441284, 0.1848579, 0.2522751, 0.3223391, 0.5476311, 0.7728556, 1.492458, 2.211943", \
            "0.1607214, 0.1983889, 0.2618941, 0.3276941, 0.5476869, 0.7728539, 1.492461, 2.211942", \
            "0.1934209, 0.2321499, 0.2888765, 0.3492722, 0.556316, 0.7737678, 1.49246, 2.211942", \
            "0.2243496, 0.2637427, 0.3240226, 0.3804203, 0.5749802, 0.7844674, 1.492459, 2.211942", \
            "0.2842258, 0.3268045, 0.3898616, 0.4497244, 0.6319601, 0.8246028, 1.49957, 2.211943" \
          );
        }
        cell_fall ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00335339, 0.00510857, 0.0107189, 0.0163292, 0.0342621, 0.052195" \
          );
          values ( \
            "0.0239375, 0.02837931, 0.03521091, 0.04187475, 0.06272752, 0.08332253, 0.1487197, 0.2139177", \
            "0.03325362, 0.03759444, 0.04438039, 0.05103803, 0.0719054, 0.09251216, 0.1579186, 0.2231288", \
            "0.04677369, 0.05250822, 0.06043002, 0.06733087, 0.08806676, 0.1086593, 0.1740601, 0.2392628", \
            "0.05544956, 0.06269174, 0.07269092, 0.0814136, 0.1044167, 0.1249168, 0.1902558, 0.2554394", \
            "0.0716085, 0.08297809, 0.09855784, 0.1120895, 0.1474979, 0.1761194, 0.2473884, 0.31236", \
            "0.0780783, 0.09261809, 0.1126003, 0.1299324, 0.1750543, 0.2113455, 0.3004973, 0.3697483", \
            "0.0788111, 0.09800315, 0.1243405, 0.1471572, 0.2063651, 0.2537511, 0.3693139, 0.4582702", \
            "0.07189399, 0.09509952, 0.1269127, 0.1544178, 0.22567, 0.2825229, 0.4205158, 0.5262398", \
            "0.04501709, 0.07521612, 0.1165514, 0.1521931, 0.2441925, 0.3172871, 0.4936462, 0.627901" \
          );
        }
        fall_transition ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00335339, 0.00510857, 0.0107189, 0.0163292, 0.0342621, 0.052195" \
          );
          values ( \
            "0.01828111, 0.02342696, 0.03161488, 0.03980114, 0.06603837, 0.09235018, 0.1766158, 0.2609323", \
            "0.01865763, 0.02345162, 0.03139417, 0.03967243, 0.06601508, 0.09234632, 0.1766125, 0.2609328", \
            "0.02646099, 0.03067497, 0.03682969, 0.04356457, 0.06707406, 0.09239141, 0.1766169, 0.2609306", \
            "0.03386702, 0.03903398, 0.04618663, 0.05243548, 0.07283205, 0.09570282, 0.1766226, 0.2609355", \
            "0.05506599, 0.06280972, 0.07336163, 0.08248175, 0.1064266, 0.1259438, 0.1908741, 0.265829", \
            "0.07299712, 0.08272459, 0.09586389, 0.1071744, 0.1366456, 0.1604982, 0.2215084, 0.2869408", \
            "0.1006908, 0.1133829, 0.1302776, 0.1446992, 0.1819472, 0.2118899, 0.2860613, 0.3448037", \
            "0.125714, 0.1409553, 0.1611549, 0.178221, 0.2219731, 0.2569475, 0.3432405, 0.4108084", \
            "0.1709718, 0.1908037, 0.2167283, 0.2384398, 0.2933038, 0.3367277, 0.4431261, 0.5260059" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_10x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00104911, 0.00159821, 0.00335339, 0.00510857, 0.0107189, 0.0163292, 0.0252956, 0.0342621, 0.052195" \
          );
          values ( \
            "0.1164444, 0.1341198, 0.1515936, 0.2066099, 0.2609168, 0.432738, 0.6036092, 0.8761034, 1.148323, 1.692466", \
            "0.1203464, 0.1379445, 0.1554383, 0.2108368, 0.2656773, 0.4389563, 0.610767, 0.8841614, 1.156918, 1.701661", \
            "0.1364178, 0.1537181, 0.1709658, 0.2258209, 0.2803837, 0.4536485, 0.625862, 0.899914, 1.173182, 1.718614", \
            "0.1546749, 0.1717915, 0.1888952, 0.2433972, 0.2976962, 0.4705, 0.6425989, 0.9167606, 1.190235, 1.736048", \
            "0.2233662, 0.2394441, 0.2557496, 0.3092696, 0.3629992, 0.5346268, 0.7060478, 0.9796938, 1.25304, 1.799062", \
            "0.2851172, 0.3050958, 0.323759, 0.3774129, 0.4304732, 0.6012017, 0.7720933, 1.045189, 1.318192, 1.863883", \
            "0.37638, 0.401709, 0.4252613, 0.4921085, 0.550418, 0.7196878, 0.8897129, 1.161956, 1.434398, 1.979389", \
            "0.4557942, 0.4856022, 0.5132814, 0.5915853, 0.659437, 0.8396124, 1.008688, 1.280055, 1.551946, 2.096243", \
            "0.5281294, 0.5618191, 0.5931015, 0.6815061, 0.7578987, 0.9586118, 1.128555, 1.398977, 1.670283, 2.213864", \
            "0.5957299, 0.6328387, 0.6673245, 0.7647991, 0.8489479, 1.069125, 1.249347, 1.518529, 1.789206, 2.332026" \
          );
        }
        rise_transition ("del_10x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00104911, 0.00159821, 0.00335339, 0.00510857, 0.0107189, 0.0163292, 0.0252956, 0.0342621, 0.052195" \
          );
          values ( \
            "0.1361484, 0.1584762, 0.1807181, 0.251541, 0.3221745, 0.5476054, 0.7728388, 1.132676, 1.492454, 2.211939", \
            "0.1357995, 0.1582689, 0.1805931, 0.2515212, 0.3221864, 0.5476071, 0.7728321, 1.132668, 1.492449, 2.211936", \
            "0.1348676, 0.1576884, 0.1802427, 0.2514626, 0.3221798, 0.5476158, 0.7728468, 1.132675, 1.492443, 2.211927", \
            "0.1332271, 0.1563275, 0.1793643, 0.2512752, 0.3221439, 0.5476218, 0.7728484, 1.132681, 1.492455, 2.21193", \
            "0.1463766, 0.1655176, 0.1852639, 0.2514755, 0.3207706, 0.5476114, 0.7728499, 1.132685, 1.492461, 2.211943", \
            "0.1719226, 0.1884506, 0.2057358, 0.2649035, 0.3283512, 0.5467374, 0.7728428, 1.132685, 1.492459, 2.211942", \
            "0.2115628, 0.2318301, 0.2511953, 0.305579, 0.3607267, 0.5581277, 0.7733785, 1.132679, 1.49246, 2.211943", \
            "0.2480644, 0.2701879, 0.2910311, 0.3522253, 0.4059904, 0.5859523, 0.7875015, 1.133001, 1.492458, 2.211943", \
            "0.2816389, 0.3059221, 0.3286143, 0.3941341, 0.453008, 0.623964, 0.8131802, 1.143153, 1.492674, 2.211942", \
            "0.3124773, 0.3390173, 0.3636505, 0.4339082, 0.4962112, 0.6687766, 0.8470317, 1.162608, 1.500567, 2.211941" \
          );
        }
        cell_fall ("del_10x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00104911, 0.00159821, 0.00335339, 0.00510857, 0.0107189, 0.0163292, 0.0252956, 0.0342621, 0.052195" \
          );
          values ( \
            "0.01957307, 0.02163776, 0.02368405, 0.03015761, 0.03658174, 0.05701192, 0.07739216, 0.1099376, 0.1424709, 0.2075241", \
            "0.02863916, 0.03078202, 0.03285724, 0.03940167, 0.04587541, 0.06638851, 0.08680704, 0.1193815, 0.1519297, 0.2169991", \
            "0.03900595, 0.04245502, 0.04562689, 0.0544312, 0.06193572, 0.08264679, 0.103069, 0.1356508, 0.1682054, 0.2332812", \
            "0.04518459, 0.04961969, 0.05366502, 0.06492309, 0.07444972, 0.09888776, 0.1193682, 0.151912, 0.1844491, 0.2495086", \
            "0.05462893, 0.06166557, 0.06811594, 0.08588996, 0.100867, 0.1388176, 0.1687504, 0.2081483, 0.2416377, 0.3064817", \
            "0.05572772, 0.06481407, 0.07311293, 0.09604949, 0.1153111, 0.1638532, 0.2019106, 0.2517158, 0.2936117, 0.3638936", \
            "0.04847158, 0.06057789, 0.07163596, 0.1020526, 0.127517, 0.1914558, 0.24128, 0.3061114, 0.3603662, 0.4508836", \
            "0.03463511, 0.04936338, 0.06278443, 0.09965739, 0.1304558, 0.2075542, 0.2674168, 0.3450394, 0.4097868, 0.5174376", \
            "0.01665434, 0.03374847, 0.04932277, 0.09202534, 0.1276339, 0.216541, 0.2853901, 0.374438, 0.4485374, 0.5714305", \
            "-0.004252689, 0.01502339, 0.03258242, 0.08067797, 0.1207298, 0.2205189, 0.2976204, 0.3971528, 0.479817, 0.6166464" \
          );
        }
        fall_transition ("del_10x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00104911, 0.00159821, 0.00335339, 0.00510857, 0.0107189, 0.0163292, 0.0252956, 0.0342621, 0.052195" \
          );
          values ( \
            "0.01434657, 0.01692446, 0.01950293, 0.02775124, 0.03600123, 0.0623742, 0.08874794, 0.1308992, 0.1730508, 0.2573521", \
            "0.01626575, 0.01839194, 0.02060897, 0.02811057, 0.0360206, 0.06237781, 0.08875095, 0.1309013, 0.1730515, 0.2573525", \
            "0.02514004, 0.02738619, 0.02949444, 0.03546833, 0.04166568, 0.06422535, 0.08905196, 0.1309067, 0.1730545, 0.2573561", \
            "0.0327139, 0.0354495, 0.03798116, 0.04528161, 0.05164583, 0.07097691, 0.09317757, 0.1319194, 0.1730633, 0.2573566", \
            "0.05484995, 0.05879706, 0.06250228, 0.07297492, 0.08206088, 0.1059669, 0.1254596, 0.1551709, 0.1887815, 0.2629483", \
            "0.07379355, 0.07872996, 0.08331574, 0.09620455, 0.1073031, 0.1364618, 0.1601898, 0.1921055, 0.220595, 0.2849627", \
            "0.1033345, 0.109708, 0.1155448, 0.1318967, 0.1459143, 0.1823854, 0.21198, 0.2516957, 0.2857675, 0.3442156", \
            "0.1300958, 0.1377091, 0.1446788, 0.1640221, 0.1804718, 0.2230785, 0.2575035, 0.3036217, 0.3431249, 0.4104883", \
            "0.1550359, 0.1637928, 0.1717843, 0.1938422, 0.2125117, 0.2605503, 0.2991961, 0.3508942, 0.3951373, 0.4704516", \
            "0.1787043, 0.1885096, 0.1974428, 0.2220307, 0.242736, 0.2957547, 0.3382537, 0.3949569, 0.4434444, 0.5259224" \
          );
        }
      }
    }
  }
}
