/* written by lutrim char --kit sky130 --corner fit at commit 38ba0f4814a6 */
library ("sky130_fd_sc_hd__xnor2_1__fit") {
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
      capacitance : 0.004369602361;
      rise_capacitance : 0.004386878056;
      fall_capacitance : 0.004352326667;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.004467908333;
      rise_capacitance : 0.004451971111;
      fall_capacitance : 0.004483845556;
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
            "0.08740039, 0.1007797, 0.1425602, 0.2788491, 0.7437047", \
            "0.09520663, 0.1085499, 0.1503506, 0.2868075, 0.7516788", \
            "0.1192, 0.1324271, 0.1742245, 0.3114707, 0.7768983", \
            "0.1661749, 0.1801009, 0.2225227, 0.3607334, 0.82714", \
            "0.1891636, 0.2041624, 0.2475, 0.3855393, 0.85287", \
            "0.1934408, 0.2110419, 0.2571838, 0.3953084, 0.8627284" \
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
            "0.0337118, 0.04906031, 0.1034449, 0.2942122, 0.9512319", \
            "0.0337271, 0.04908768, 0.1034622, 0.2942452, 0.9513125", \
            "0.03427711, 0.04945425, 0.1035476, 0.2942538, 0.951316", \
            "0.03887356, 0.05323806, 0.1055207, 0.2949733, 0.951321", \
            "0.04476744, 0.05806398, 0.1079444, 0.2955422, 0.9518981", \
            "0.05610138, 0.0685393, 0.1139627, 0.2965582, 0.9526052" \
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
            "0.1037252, 0.1136906, 0.1417921, 0.2258315, 0.5074218", \
            "0.1150222, 0.1249842, 0.1530902, 0.2371345, 0.518724", \
            "0.15772, 0.1676262, 0.1957164, 0.2798714, 0.5615488", \
            "0.2962406, 0.3072921, 0.3369245, 0.4220006, 0.7038325", \
            "0.4260312, 0.4392869, 0.4723744, 0.5594753, 0.8416612", \
            "0.6226777, 0.6392913, 0.6790524, 0.7712103, 1.053517" \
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
            "0.02599139, 0.03491826, 0.06457306, 0.169047, 0.5379384", \
            "0.0260031, 0.03492637, 0.06457959, 0.1690499, 0.5379403", \
            "0.02622294, 0.03514469, 0.06466724, 0.1690653, 0.5379439", \
            "0.03221284, 0.04039186, 0.06818365, 0.170041, 0.5379834", \
            "0.04109255, 0.04931566, 0.07522163, 0.1729947, 0.5385607", \
            "0.05500143, 0.06392775, 0.08936366, 0.1796481, 0.5399139" \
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
            "0.1181516, 0.1433035, 0.1730794, 0.227609, 0.3278148, 0.5125784, 0.854082, 1.486194", \
            "0.1282954, 0.1537045, 0.1837571, 0.2386728, 0.3392681, 0.5243525, 0.8660863, 1.498344", \
            "0.1670996, 0.1923835, 0.2223652, 0.2773214, 0.3781899, 0.5637551, 0.9060364, 1.538742", \
            "0.2137807, 0.2389965, 0.2689225, 0.3237771, 0.4245458, 0.6101273, 0.9525758, 1.585578", \
            "0.2941238, 0.3230435, 0.3552883, 0.4105368, 0.5113365, 0.6968895, 1.03939, 1.672603", \
            "0.4224044, 0.4589742, 0.4985967, 0.5645631, 0.6730764, 0.8592322, 1.201986, 1.835401", \
            "0.6231567, 0.673518, 0.7268029, 0.8124905, 0.9469833, 1.158317, 1.505734, 2.140015" \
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
            "0.09570911, 0.1284683, 0.1677773, 0.2404793, 0.3749772, 0.6239016, 1.084757, 1.938286", \
            "0.09568776, 0.1284456, 0.1677695, 0.2404885, 0.3749894, 0.6239081, 1.08476, 1.938287", \
            "0.09564507, 0.1284278, 0.1677573, 0.2404681, 0.3749772, 0.6239001, 1.084771, 1.938299", \
            "0.1000995, 0.130866, 0.1685618, 0.2404504, 0.3749873, 0.623907, 1.084756, 1.938302", \
            "0.1190911, 0.147315, 0.1817981, 0.2483119, 0.3767753, 0.6239016, 1.084755, 1.938303", \
            "0.1571508, 0.1877165, 0.2224731, 0.2837774, 0.4002358, 0.6318951, 1.084753, 1.938305", \
            "0.2246445, 0.2601555, 0.2989712, 0.365148, 0.4790493, 0.6862954, 1.106195, 1.938348" \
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
            "0.0377577, 0.04561232, 0.05466256, 0.07091404, 0.1003291, 0.1540777, 0.2530366, 0.4359515", \
            "0.04671265, 0.05464109, 0.06375256, 0.08006628, 0.1095184, 0.1632819, 0.262253, 0.4451713", \
            "0.06912801, 0.07852928, 0.08871017, 0.1058972, 0.1356559, 0.1896643, 0.2887944, 0.4718142", \
            "0.08558838, 0.09794632, 0.1109363, 0.1318946, 0.1655045, 0.2210164, 0.3205817, 0.503868", \
            "0.1019304, 0.1191526, 0.1371022, 0.165527, 0.2089164, 0.2748131, 0.3794282, 0.5635741", \
            "0.1101265, 0.1348429, 0.1604687, 0.2006919, 0.2611011, 0.3490137, 0.4768078, 0.6737581", \
            "0.09127488, 0.1276547, 0.1651409, 0.2234903, 0.3100581, 0.433784, 0.6070217, 0.8515277" \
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
            "0.02429619, 0.03376246, 0.04497151, 0.06552692, 0.1033871, 0.1733989, 0.303103, 0.5434268", \
            "0.02443095, 0.03393363, 0.04515596, 0.06569305, 0.1034921, 0.173439, 0.3031087, 0.5434244", \
            "0.03110654, 0.03985947, 0.04974148, 0.06852161, 0.1045518, 0.1734804, 0.3031171, 0.5434299", \
            "0.04284047, 0.05238515, 0.06297758, 0.08128615, 0.113787, 0.1778196, 0.3035575, 0.5434408", \
            "0.06287025, 0.074905, 0.08751431, 0.108173, 0.1420861, 0.2005563, 0.3149224, 0.5450225", \
            "0.09557393, 0.1115075, 0.1280302, 0.1540592, 0.1941812, 0.2573121, 0.3639733, 0.5703526", \
            "0.1492309, 0.1709163, 0.1931728, 0.2277028, 0.279358, 0.3558971, 0.4732118, 0.6688306" \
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
            "0.08613727, 0.0995111, 0.141112, 0.276777, 0.7411141", \
            "0.09377916, 0.1070829, 0.1487058, 0.2846847, 0.7490584", \
            "0.120885, 0.1340311, 0.1756507, 0.312741, 0.7779399", \
            "0.1654854, 0.1792499, 0.2215113, 0.3604004, 0.826874", \
            "0.1843439, 0.1991098, 0.2418986, 0.3799474, 0.8483053", \
            "0.1811703, 0.1987185, 0.2440813, 0.3814986, 0.8495761" \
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
            "0.03372201, 0.04907476, 0.1034718, 0.2942492, 0.951317", \
            "0.03373798, 0.04910255, 0.1034769, 0.2942492, 0.9513169", \
            "0.0346941, 0.04969827, 0.1036295, 0.2942545, 0.9513188", \
            "0.03923372, 0.05358211, 0.1060701, 0.2960047, 0.9513261", \
            "0.04594291, 0.05865574, 0.1081592, 0.2964985, 0.9528802", \
            "0.05848933, 0.07007469, 0.1142668, 0.2970211, 0.9541933" \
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
            "0.1009318, 0.1092871, 0.1346867, 0.2161379, 0.4962704", \
            "0.1103419, 0.1187235, 0.1442283, 0.2258035, 0.5059904", \
            "0.1516844, 0.1602512, 0.1861069, 0.2678908, 0.5479869", \
            "0.2821736, 0.292424, 0.3208619, 0.4044619, 0.6842516", \
            "0.4020855, 0.4145869, 0.446878, 0.5329408, 0.8137512", \
            "0.5839426, 0.599867, 0.6392968, 0.7314352, 1.012389" \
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
            "0.0306057, 0.03998061, 0.07009343, 0.1744336, 0.5434334", \
            "0.03078082, 0.04011497, 0.07015112, 0.1744437, 0.5434309", \
            "0.03120207, 0.04044057, 0.07021751, 0.1744524, 0.5434345", \
            "0.03539922, 0.04419029, 0.07318372, 0.1754163, 0.5434575", \
            "0.04223517, 0.05157749, 0.07913916, 0.1773185, 0.5433057", \
            "0.0543724, 0.06494946, 0.09304766, 0.1838717, 0.5437408" \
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
            "0.1054027, 0.1307527, 0.1606167, 0.2152018, 0.3153912, 0.5000672, 0.841434, 1.473386", \
            "0.1124609, 0.1381599, 0.1684437, 0.223613, 0.3244224, 0.5096121, 0.8513465, 1.483532", \
            "0.150443, 0.1757705, 0.2058258, 0.2609039, 0.3619528, 0.5477191, 0.8901506, 1.522904", \
            "0.1999035, 0.2249335, 0.254726, 0.3094637, 0.4101812, 0.5958078, 0.9383647, 1.571458", \
            "0.2851422, 0.3156313, 0.3480068, 0.4023349, 0.5024061, 0.6874494, 1.029696, 1.662844", \
            "0.4129165, 0.4547452, 0.4989277, 0.5694394, 0.6775525, 0.8613191, 1.202508, 1.83504", \
            "0.4995779, 0.5487888, 0.6007226, 0.6834403, 0.8095982, 0.9998728, 1.34006, 1.971847", \
            "0.606794, 0.6647092, 0.7258543, 0.8231737, 0.9711197, 1.188393, 1.529153, 2.159723" \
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
            "0.09560423, 0.128423, 0.1677609, 0.2404778, 0.3749784, 0.6239027, 1.084758, 1.938287", \
            "0.09554016, 0.1283841, 0.1677485, 0.2404853, 0.3749893, 0.6239081, 1.08476, 1.938287", \
            "0.09474475, 0.1280304, 0.1676328, 0.2404567, 0.3749726, 0.6239008, 1.084774, 1.938299", \
            "0.10353, 0.132518, 0.1690822, 0.2400567, 0.3749765, 0.6239048, 1.084753, 1.938303", \
            "0.1345051, 0.1604443, 0.1912584, 0.2528979, 0.3772158, 0.6238927, 1.084755, 1.938303", \
            "0.1860434, 0.2195434, 0.2545133, 0.3102553, 0.4148775, 0.6349835, 1.084749, 1.938305", \
            "0.2219488, 0.2605418, 0.300147, 0.3628498, 0.4623012, 0.663834, 1.089055, 1.938302", \
            "0.2656102, 0.3109294, 0.3568005, 0.4281126, 0.5371737, 0.7207558, 1.115363, 1.938292" \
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
            "0.03137544, 0.03878635, 0.04750404, 0.06341875, 0.09254927, 0.146071, 0.2448294, 0.4275692", \
            "0.04038712, 0.04815533, 0.0571338, 0.07331518, 0.1026516, 0.1562821, 0.2550887, 0.4378525", \
            "0.05957626, 0.07005046, 0.08094515, 0.09877601, 0.1287205, 0.1828473, 0.2819723, 0.4649123", \
            "0.07113064, 0.08545614, 0.09999033, 0.1226258, 0.1575818, 0.2137472, 0.3135346, 0.4968496", \
            "0.07962247, 0.1000255, 0.1205233, 0.1518717, 0.1981279, 0.2661501, 0.371847, 0.55628", \
            "0.07560561, 0.1054753, 0.1351481, 0.1800084, 0.2450423, 0.3369372, 0.4675347, 0.6659031", \
            "0.06290229, 0.09942968, 0.1354654, 0.1895904, 0.2674563, 0.3763886, 0.5277455, 0.7460932", \
            "0.03756261, 0.08244605, 0.1264561, 0.1921197, 0.2858394, 0.4158094, 0.5939583, 0.8417628" \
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
            "0.01832573, 0.02786804, 0.03923023, 0.06002078, 0.09808914, 0.1681639, 0.2977741, 0.5379358", \
            "0.01874642, 0.02829646, 0.03967085, 0.06042385, 0.09836815, 0.168292, 0.2978098, 0.537946", \
            "0.02737523, 0.03595587, 0.04573826, 0.06390497, 0.09969402, 0.1684606, 0.2979493, 0.5379977", \
            "0.03957506, 0.0493947, 0.05991796, 0.07793142, 0.1098086, 0.1731588, 0.2984824, 0.5381061", \
            "0.06025825, 0.07258701, 0.08533681, 0.1058582, 0.1393794, 0.1971636, 0.3104045, 0.539855", \
            "0.09430544, 0.1104825, 0.127063, 0.1529304, 0.1926108, 0.2550215, 0.3607589, 0.565821", \
            "0.1190863, 0.1377042, 0.1567089, 0.1862517, 0.2308982, 0.2987786, 0.4079432, 0.6022799", \
            "0.1513763, 0.1727316, 0.1945813, 0.2284619, 0.2792725, 0.354825, 0.4711134, 0.6656505" \
          );
        }
      }
    }
  }
}
