/* written by lutrim char --kit sky130 --corner fit at commit 38ba0f4814a6 */
library ("sky130_fd_sc_hd__nor3_1__fit") {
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
  lu_table_template ("del_9x9") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.000893927, 0.00159821, 0.00285737, 0.00510857, 0.00913339, 0.0163292, 0.0291942, 0.052195" \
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
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00159821, 0.00510857, 0.00913339, 0.0163292, 0.0291942, 0.052195" \
          );
          values ( \
            "0.1616135, 0.1969221, 0.3068164, 0.4307683, 0.6507265, 1.042353, 1.741094", \
            "0.1688171, 0.2040445, 0.314681, 0.4395782, 0.6606562, 1.053309, 1.752825", \
            "0.1814964, 0.2163739, 0.326498, 0.4514124, 0.6729102, 1.066233, 1.766432", \
            "0.2054751, 0.2400637, 0.3495204, 0.4740451, 0.6954311, 1.089139, 1.790059", \
            "0.2486062, 0.2829798, 0.3918867, 0.5159628, 0.7368605, 1.130352, 1.831611", \
            "0.3223899, 0.3596325, 0.4687466, 0.5924564, 0.8128643, 1.205798, 1.906748", \
            "0.4401303, 0.4832057, 0.6060334, 0.7331541, 0.9532923, 1.345777, 2.04615", \
            "0.5237668, 0.5717223, 0.7048366, 0.840363, 1.063705, 1.456145, 2.15633", \
            "0.628768, 0.683756, 0.8313126, 0.9773411, 1.213204, 1.606927, 2.307101" \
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
            "0.1364564, 0.1808206, 0.3221784, 0.4839274, 0.7728389, 1.289111, 2.211939", \
            "0.1364947, 0.1808297, 0.3221944, 0.4839351, 0.7728322, 1.289104, 2.211935", \
            "0.1365134, 0.1808451, 0.322196, 0.4839395, 0.7728434, 1.2891, 2.211927", \
            "0.1365945, 0.1808743, 0.3222061, 0.4839476, 0.772847, 1.289116, 2.211931", \
            "0.1382694, 0.1814913, 0.3222393, 0.4839569, 0.77285, 1.289116, 2.211943", \
            "0.1524482, 0.1925395, 0.3259963, 0.4841867, 0.7728521, 1.289116, 2.211942", \
            "0.1832801, 0.2239163, 0.3495868, 0.4991481, 0.776926, 1.289118, 2.211941", \
            "0.2080004, 0.2488864, 0.3761171, 0.5192674, 0.7889901, 1.291017, 2.211943", \
            "0.2428869, 0.2842862, 0.412091, 0.5551712, 0.8136234, 1.302826, 2.211953" \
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
            "0.02241933, 0.02728708, 0.04192666, 0.05783232, 0.08527109, 0.1330994, 0.2174154", \
            "0.03237491, 0.03692583, 0.05114444, 0.06689338, 0.09423959, 0.14203, 0.2263506", \
            "0.04337533, 0.04871226, 0.06279533, 0.07824697, 0.1054353, 0.15317, 0.2374668", \
            "0.05714709, 0.06437411, 0.08300445, 0.09997601, 0.126728, 0.1742437, 0.2584732", \
            "0.07290861, 0.08279441, 0.1083751, 0.1317102, 0.1654462, 0.214162, 0.2980631", \
            "0.08773711, 0.1014535, 0.1370372, 0.1694603, 0.2162329, 0.2819304, 0.3728885", \
            "0.09395966, 0.1132069, 0.1633238, 0.2089495, 0.2745466, 0.366146, 0.4917081", \
            "0.08884336, 0.1117977, 0.1715702, 0.2259365, 0.3039641, 0.4125887, 0.5609034", \
            "0.07353031, 0.1010119, 0.1725592, 0.2375564, 0.3306352, 0.4598059, 0.6354777" \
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
            "0.02030335, 0.02609769, 0.04356181, 0.06280255, 0.09663871, 0.1568603, 0.2646766", \
            "0.02091784, 0.02599585, 0.04289406, 0.06235511, 0.09639565, 0.1567607, 0.264656", \
            "0.02669151, 0.03055423, 0.04474349, 0.06250558, 0.09612059, 0.1566768, 0.2646381", \
            "0.03738123, 0.04236644, 0.05522176, 0.06969364, 0.09899248, 0.1565482, 0.2646068", \
            "0.05319216, 0.05991238, 0.07733287, 0.09316741, 0.1173563, 0.1662549, 0.2657159", \
            "0.07705902, 0.08646458, 0.1102842, 0.1317297, 0.1626963, 0.2067492, 0.2894146", \
            "0.1142467, 0.1275166, 0.1606747, 0.1900655, 0.2320514, 0.2909385, 0.3728584", \
            "0.140203, 0.1561277, 0.1955038, 0.2301056, 0.2791892, 0.3476429, 0.4423211", \
            "0.1728649, 0.1920763, 0.2391524, 0.2800436, 0.3375804, 0.4173395, 0.5271088" \
          );
        }
      }
      timing () {
        related_pin : "B";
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
            "0.1561495, 0.1914812, 0.2312348, 0.3012713, 0.4250522, 0.644756, 1.036072, 1.734483", \
            "0.1610221, 0.1962411, 0.2361887, 0.3068445, 0.4316912, 0.6526626, 1.045141, 1.744429", \
            "0.1728677, 0.2076858, 0.2473149, 0.3176842, 0.4425245, 0.6639407, 1.05715, 1.757183", \
            "0.196797, 0.2312917, 0.2705991, 0.3405178, 0.4648835, 0.6861298, 1.079719, 1.780516", \
            "0.2420943, 0.2764007, 0.3154855, 0.3850467, 0.5088942, 0.7295361, 1.122799, 1.823881", \
            "0.3212574, 0.3603696, 0.4002047, 0.4696924, 0.593275, 0.8134424, 1.206081, 1.906762", \
            "0.4463731, 0.4945348, 0.5441366, 0.6244006, 0.7521317, 0.9724015, 1.364791, 2.064953", \
            "0.5332642, 0.5892079, 0.6456738, 0.734849, 0.8749066, 1.098179, 1.490804, 2.190925", \
            "0.6409881, 0.7069088, 0.7727392, 0.8747111, 1.030212, 1.269807, 1.663263, 2.36365" \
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
            "0.1364397, 0.1808148, 0.2315817, 0.3221782, 0.4839275, 0.7728389, 1.289111, 2.211939", \
            "0.1364687, 0.1808208, 0.2315833, 0.3221942, 0.4839351, 0.7728323, 1.289104, 2.211935", \
            "0.1364847, 0.1808367, 0.2315961, 0.322196, 0.483939, 0.7728439, 1.2891, 2.211928", \
            "0.1365906, 0.1808774, 0.2316162, 0.3222054, 0.4839475, 0.7728467, 1.289115, 2.211931", \
            "0.1400328, 0.1818558, 0.231901, 0.3222409, 0.4839567, 0.7728559, 1.289118, 2.211943", \
            "0.1607214, 0.1983889, 0.2436644, 0.3276941, 0.4841912, 0.7728539, 1.289116, 2.211942", \
            "0.2055495, 0.244391, 0.2867687, 0.3605351, 0.5038817, 0.7771381, 1.289118, 2.211942", \
            "0.2395581, 0.2795473, 0.323354, 0.3985292, 0.5313538, 0.7922375, 1.290071, 2.211943", \
            "0.2842258, 0.3268045, 0.3724586, 0.4497244, 0.5807702, 0.8246028, 1.303346, 2.211943" \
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
            "0.0239375, 0.02837931, 0.03330258, 0.04187475, 0.05687423, 0.08332253, 0.130272, 0.2139177", \
            "0.03325362, 0.03759444, 0.04247844, 0.05103803, 0.06604762, 0.09251216, 0.139468, 0.2231288", \
            "0.04339712, 0.04860662, 0.05388455, 0.06234469, 0.07729465, 0.1037509, 0.1507078, 0.2343637", \
            "0.05544956, 0.06269174, 0.0700211, 0.0814136, 0.09848582, 0.1249168, 0.1718152, 0.2554394", \
            "0.06813865, 0.07837397, 0.0886932, 0.1046777, 0.1284632, 0.1627021, 0.2116073, 0.2950447", \
            "0.0780783, 0.09261809, 0.1072741, 0.1299324, 0.16345, 0.2113455, 0.2780514, 0.3697483", \
            "0.07679231, 0.09761592, 0.1185858, 0.1509153, 0.1986191, 0.2663104, 0.3597945, 0.4868858", \
            "0.06659623, 0.09163302, 0.11681, 0.1555835, 0.2126703, 0.2934415, 0.4045267, 0.5548521", \
            "0.04501709, 0.07521612, 0.1055494, 0.1521931, 0.2206747, 0.3172871, 0.4496325, 0.627901" \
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
            "0.01828111, 0.02342696, 0.02930174, 0.03980114, 0.05861417, 0.09235018, 0.1527929, 0.2609323", \
            "0.01865763, 0.02345162, 0.02912166, 0.03967243, 0.05857629, 0.09234632, 0.1527896, 0.2609328", \
            "0.0239828, 0.02783174, 0.03255261, 0.04164543, 0.05906121, 0.09233228, 0.1527913, 0.2609312", \
            "0.03386702, 0.03903398, 0.04429679, 0.05243548, 0.06672759, 0.09570282, 0.1529292, 0.2609355", \
            "0.04917221, 0.05613937, 0.06322465, 0.07415209, 0.09048349, 0.1148527, 0.1633477, 0.2623755", \
            "0.07299712, 0.08272459, 0.09237012, 0.1071744, 0.129065, 0.1604982, 0.2049495, 0.2869408", \
            "0.11077, 0.1245153, 0.1379476, 0.1582751, 0.1879385, 0.2301843, 0.2893296, 0.3715207", \
            "0.137393, 0.1538179, 0.1698177, 0.1938007, 0.2285625, 0.2777144, 0.3462511, 0.4410515", \
            "0.1709718, 0.1908037, 0.2099407, 0.2384398, 0.2793403, 0.3367277, 0.4163134, 0.5260059" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_9x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000893927, 0.00159821, 0.00285737, 0.00510857, 0.00913339, 0.0163292, 0.0291942, 0.052195" \
          );
          values ( \
            "0.1164444, 0.1291477, 0.1515936, 0.1911578, 0.2609168, 0.3843303, 0.6036092, 0.9944842, 1.692466", \
            "0.1203464, 0.1329825, 0.1554383, 0.1952477, 0.2656773, 0.390198, 0.610767, 1.002806, 1.701661", \
            "0.1311574, 0.1436242, 0.1658329, 0.2053303, 0.2754934, 0.4000318, 0.6210564, 1.013822, 1.713407", \
            "0.1546749, 0.1669541, 0.1888952, 0.2280194, 0.2976962, 0.4217519, 0.6425989, 1.035732, 1.736048", \
            "0.2020043, 0.2136691, 0.2350761, 0.273713, 0.3428313, 0.4662106, 0.6863668, 1.079127, 1.779696", \
            "0.2851172, 0.2995996, 0.323759, 0.362778, 0.4304732, 0.5529195, 0.7720933, 1.163902, 1.863883", \
            "0.4086796, 0.4283987, 0.4611076, 0.5135857, 0.5948486, 0.7189256, 0.9363881, 1.326636, 2.02524", \
            "0.4922513, 0.5153158, 0.5535637, 0.6147998, 0.7091859, 0.850077, 1.067836, 1.456786, 2.1543", \
            "0.5957299, 0.6226453, 0.6673245, 0.7388789, 0.8489479, 1.012269, 1.249347, 1.636119, 2.332026" \
          );
        }
        rise_transition ("del_9x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000893927, 0.00159821, 0.00285737, 0.00510857, 0.00913339, 0.0163292, 0.0291942, 0.052195" \
          );
          values ( \
            "0.1361484, 0.1521764, 0.1807181, 0.231553, 0.3221745, 0.4839273, 0.7728388, 1.289111, 2.211939", \
            "0.1357995, 0.1519371, 0.1805931, 0.2315167, 0.3221864, 0.4839351, 0.7728321, 1.289104, 2.211936", \
            "0.1352248, 0.1515287, 0.1803857, 0.2314615, 0.3221795, 0.4839387, 0.7728445, 1.2891, 2.211928", \
            "0.1332271, 0.1497489, 0.1793643, 0.2311234, 0.3221439, 0.4839468, 0.7728484, 1.289114, 2.21193", \
            "0.1404921, 0.1548472, 0.1812492, 0.2301575, 0.3213855, 0.483934, 0.7728522, 1.289116, 2.211943", \
            "0.1719226, 0.1836648, 0.2057358, 0.247648, 0.3283512, 0.4833408, 0.7728428, 1.289118, 2.211942", \
            "0.2262258, 0.2413669, 0.2670807, 0.3099019, 0.3774914, 0.5112324, 0.7772381, 1.289114, 2.211942", \
            "0.2650196, 0.281787, 0.3099423, 0.3560738, 0.4304722, 0.5520928, 0.7990037, 1.289633, 2.211943", \
            "0.3124773, 0.3317291, 0.3636505, 0.4150722, 0.4962112, 0.6220174, 0.8470317, 1.307445, 2.211941" \
          );
        }
        cell_fall ("del_9x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000893927, 0.00159821, 0.00285737, 0.00510857, 0.00913339, 0.0163292, 0.0291942, 0.052195" \
          );
          values ( \
            "0.01957307, 0.02105651, 0.02368405, 0.02833533, 0.03658174, 0.05124637, 0.07739216, 0.1240838, 0.2075241", \
            "0.02863916, 0.03019147, 0.03285724, 0.03756185, 0.04587541, 0.06060673, 0.08680704, 0.133535, 0.2169991", \
            "0.03648637, 0.03874426, 0.04245486, 0.04831463, 0.05719465, 0.07192518, 0.098138, 0.1448807, 0.2283549", \
            "0.04518459, 0.04840035, 0.05366502, 0.06195609, 0.07444972, 0.09263716, 0.1193682, 0.16606, 0.2495086", \
            "0.05300612, 0.05760766, 0.06512107, 0.07693483, 0.09463122, 0.1201852, 0.1560358, 0.2058983, 0.2891563", \
            "0.05572772, 0.06232226, 0.07311293, 0.09002831, 0.1153111, 0.1515435, 0.2019106, 0.2706878, 0.3638936", \
            "0.04363778, 0.05321611, 0.06883189, 0.0932034, 0.1295235, 0.1813111, 0.2527644, 0.3493819, 0.4789241", \
            "0.02616974, 0.03776213, 0.056604, 0.08598493, 0.1296539, 0.1917569, 0.277134, 0.3920725, 0.5454036", \
            "-0.004252689, 0.009768898, 0.03258242, 0.06808344, 0.1207298, 0.1953723, 0.2976204, 0.4346856, 0.6166464" \
          );
        }
        fall_transition ("del_9x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000893927, 0.00159821, 0.00285737, 0.00510857, 0.00913339, 0.0163292, 0.0291942, 0.052195" \
          );
          values ( \
            "0.01434657, 0.01619613, 0.01950293, 0.02542042, 0.03600123, 0.05492129, 0.08874794, 0.1492267, 0.2573521", \
            "0.01626575, 0.01777897, 0.02060897, 0.02594199, 0.0360206, 0.05492532, 0.08875095, 0.1492273, 0.2573525", \
            "0.02262608, 0.02413877, 0.02663671, 0.03084362, 0.03928793, 0.05605365, 0.08875543, 0.1492307, 0.2573544", \
            "0.0327139, 0.03468867, 0.03798116, 0.04335007, 0.05164583, 0.06516091, 0.09317757, 0.1495721, 0.2573566", \
            "0.04857725, 0.05124964, 0.05565138, 0.0626779, 0.07361646, 0.08995276, 0.1139337, 0.1611568, 0.2591728", \
            "0.07379355, 0.07739781, 0.08331574, 0.09277965, 0.1073031, 0.1289375, 0.1601898, 0.2044578, 0.2849627", \
            "0.1140958, 0.1191197, 0.1273054, 0.1402126, 0.1598666, 0.1888194, 0.230459, 0.2891836, 0.3711273", \
            "0.1426164, 0.148552, 0.1582828, 0.1735311, 0.1965667, 0.2302845, 0.2784973, 0.3463681, 0.4407886", \
            "0.1787043, 0.1858416, 0.1974428, 0.2155659, 0.242736, 0.2821967, 0.3382537, 0.4168341, 0.5259224" \
          );
        }
      }
    }
  }
}
