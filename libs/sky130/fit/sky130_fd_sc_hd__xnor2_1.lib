/* written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner fit at commit a2890a22a9b4 */
library ("sky130_fd_sc_hd__xnor2_1__fit") {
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
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00589873, 0.0202606, 0.0695901" \
          );
          values ( \
            "0.08740039, 0.1007797, 0.1425602, 0.2788491, 0.7437047", \
            "0.09520663, 0.1085499, 0.1503506, 0.2868075, 0.7516788", \
            "0.1192, 0.1324271, 0.1742245, 0.3114707, 0.7768983", \
            "0.1661749, 0.1801009, 0.2225227, 0.3607334, 0.82714", \
            "0.1935113, 0.2090593, 0.2529234, 0.3909345, 0.8584727", \
            "0.1934408, 0.2110419, 0.2571838, 0.3953084, 0.8627284" \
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
            "0.0337118, 0.04906031, 0.1034449, 0.2942122, 0.9512319", \
            "0.0337271, 0.04908768, 0.1034622, 0.2942452, 0.9513125", \
            "0.03427711, 0.04945425, 0.1035476, 0.2942538, 0.951316", \
            "0.03887356, 0.05323806, 0.1055207, 0.2949733, 0.951321", \
            "0.04738951, 0.06036957, 0.1091707, 0.2957176, 0.9520991", \
            "0.05610138, 0.0685393, 0.1139627, 0.2965582, 0.9526052" \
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
            "0.1037252, 0.1136906, 0.1417921, 0.2258315, 0.5074218", \
            "0.1150222, 0.1249842, 0.1530902, 0.2371345, 0.518724", \
            "0.15772, 0.1676262, 0.1957164, 0.2798714, 0.5615488", \
            "0.2962406, 0.3072921, 0.3369245, 0.4220006, 0.7038325", \
            "0.4756918, 0.4897769, 0.524477, 0.6125821, 0.8949186", \
            "0.6226777, 0.6392913, 0.6790524, 0.7712103, 1.053517" \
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
            "0.02599139, 0.03491826, 0.06457306, 0.169047, 0.5379384", \
            "0.0260031, 0.03492637, 0.06457959, 0.1690499, 0.5379403", \
            "0.02622294, 0.03514469, 0.06466724, 0.1690653, 0.5379439", \
            "0.03221284, 0.04039186, 0.06818365, 0.170041, 0.5379834", \
            "0.0445309, 0.05289038, 0.07854662, 0.1743387, 0.5389028", \
            "0.05500143, 0.06392775, 0.08936366, 0.1796481, 0.5399139" \
          );
        }
      }
      timing () {
        related_pin : "A";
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
            "0.1181516, 0.1433035, 0.1856864, 0.227609, 0.3704187, 0.5125784, 0.9996551, 1.486194", \
            "0.1282954, 0.1537045, 0.1964699, 0.2386728, 0.381974, 0.5243525, 1.011709, 1.498344", \
            "0.1670996, 0.1923835, 0.2350712, 0.2773214, 0.4210193, 0.5637551, 1.051807, 1.538742", \
            "0.2339107, 0.2592092, 0.3018292, 0.3439923, 0.4875509, 0.6303021, 1.118634, 1.60585", \
            "0.2941238, 0.3230435, 0.3682789, 0.4105368, 0.5541477, 0.6968895, 1.185276, 1.672603", \
            "0.3882159, 0.4226332, 0.4752856, 0.5231283, 0.6705048, 0.8134393, 1.301995, 1.789427", \
            "0.4726419, 0.5125574, 0.5725166, 0.6260015, 0.7858017, 0.9297559, 1.41875, 1.906304", \
            "0.6231567, 0.673518, 0.7477843, 0.8124905, 0.998793, 1.158317, 1.651993, 2.140015" \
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
            "0.09570911, 0.1284683, 0.1845275, 0.2404793, 0.4323131, 0.6239016, 1.281295, 1.938286", \
            "0.09568776, 0.1284456, 0.1845272, 0.2404885, 0.432324, 0.6239081, 1.281296, 1.938287", \
            "0.09564507, 0.1284278, 0.1845135, 0.2404681, 0.4323105, 0.6239001, 1.28131, 1.938299", \
            "0.1037742, 0.1337342, 0.1867158, 0.240882, 0.4323125, 0.6239022, 1.281294, 1.938304", \
            "0.1190911, 0.147315, 0.1968707, 0.2483119, 0.4328562, 0.6239016, 1.281292, 1.938303", \
            "0.1464357, 0.1763915, 0.2249229, 0.2718902, 0.4447545, 0.6275957, 1.281295, 1.938304", \
            "0.1734181, 0.2050642, 0.255311, 0.3030363, 0.4659973, 0.6409232, 1.281289, 1.938304", \
            "0.2246445, 0.2601555, 0.3147235, 0.365148, 0.5260906, 0.6862954, 1.293571, 1.938348" \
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
            "0.0377577, 0.04561232, 0.0584481, 0.07091404, 0.1127539, 0.1540777, 0.2951759, 0.4359515", \
            "0.04671265, 0.05464109, 0.06755692, 0.08006628, 0.1219506, 0.1632819, 0.3043938, 0.4451713", \
            "0.06912801, 0.07852928, 0.09282048, 0.1058972, 0.1481677, 0.1896643, 0.3309699, 0.4718142", \
            "0.0906375, 0.1042292, 0.1240181, 0.1411805, 0.1909043, 0.2345212, 0.376684, 0.5178065", \
            "0.1019304, 0.1191526, 0.1441121, 0.165527, 0.2252761, 0.2748131, 0.422, 0.5635741", \
            "0.1097063, 0.1324565, 0.1652333, 0.1931683, 0.2697796, 0.3308903, 0.4979495, 0.6428691", \
            "0.1086671, 0.1362897, 0.1759931, 0.2096737, 0.3013574, 0.3735856, 0.5635458, 0.7195638", \
            "0.09127488, 0.1276547, 0.1796461, 0.2234903, 0.3417421, 0.433784, 0.6692989, 0.8515277" \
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
            "0.02429619, 0.03376246, 0.04972171, 0.06552692, 0.119512, 0.1733989, 0.3584348, 0.5434268", \
            "0.02443095, 0.03393363, 0.04990463, 0.06569305, 0.1195968, 0.173439, 0.358437, 0.5434244", \
            "0.03110654, 0.03985947, 0.05397858, 0.06852161, 0.1202271, 0.1734804, 0.3584473, 0.5434299", \
            "0.04773462, 0.05788576, 0.07328558, 0.08754114, 0.1336575, 0.1816969, 0.3591191, 0.5434356", \
            "0.06287025, 0.074905, 0.09254307, 0.108173, 0.1558022, 0.2005563, 0.3665097, 0.5450225", \
            "0.08675962, 0.1016732, 0.1232296, 0.1417287, 0.1948272, 0.2413888, 0.3943543, 0.5604978", \
            "0.1086709, 0.1261136, 0.1510814, 0.1722867, 0.2315564, 0.2813994, 0.4343839, 0.5887857", \
            "0.1492309, 0.1709163, 0.2017573, 0.2277028, 0.2985615, 0.3558971, 0.519396, 0.6688306" \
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
            "0.08613727, 0.0995111, 0.141112, 0.276777, 0.7411141", \
            "0.09377916, 0.1070829, 0.1487058, 0.2846847, 0.7490584", \
            "0.120885, 0.1340311, 0.1756507, 0.312741, 0.7779399", \
            "0.1654854, 0.1792499, 0.2215113, 0.3604004, 0.826874", \
            "0.1868745, 0.2022366, 0.2454552, 0.3832797, 0.852015", \
            "0.1811703, 0.1987185, 0.2440813, 0.3814986, 0.8495761" \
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
            "0.03372201, 0.04907476, 0.1034718, 0.2942492, 0.951317", \
            "0.03373798, 0.04910255, 0.1034769, 0.2942492, 0.9513169", \
            "0.0346941, 0.04969827, 0.1036295, 0.2942545, 0.9513188", \
            "0.03923372, 0.05358211, 0.1060701, 0.2960047, 0.9513261", \
            "0.04894567, 0.06125357, 0.1093353, 0.2965089, 0.9533244", \
            "0.05848933, 0.07007469, 0.1142668, 0.2970211, 0.9541933" \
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
            "0.1009318, 0.1092871, 0.1346867, 0.2161379, 0.4962704", \
            "0.1103419, 0.1187235, 0.1442283, 0.2258035, 0.5059904", \
            "0.1516844, 0.1602512, 0.1861069, 0.2678908, 0.5479869", \
            "0.2821736, 0.292424, 0.3208619, 0.4044619, 0.6842516", \
            "0.4479179, 0.4613112, 0.4953655, 0.5826346, 0.8638389", \
            "0.5839426, 0.599867, 0.6392968, 0.7314352, 1.012389" \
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
            "0.0306057, 0.03998061, 0.07009343, 0.1744336, 0.5434334", \
            "0.03078082, 0.04011497, 0.07015112, 0.1744437, 0.5434309", \
            "0.03120207, 0.04044057, 0.07021751, 0.1744524, 0.5434345", \
            "0.03539922, 0.04419029, 0.07318372, 0.1754163, 0.5434575", \
            "0.04523648, 0.05491832, 0.08231853, 0.1784556, 0.5433094", \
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
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00171737, 0.00380805, 0.00589873, 0.0130797, 0.0202606, 0.0449254, 0.0695901" \
          );
          values ( \
            "0.1054027, 0.1307527, 0.1732459, 0.2152018, 0.3579761, 0.5000672, 0.9869621, 1.473386", \
            "0.1124609, 0.1381599, 0.1812303, 0.223613, 0.3671707, 0.5096121, 0.9969542, 1.483532", \
            "0.150443, 0.1757705, 0.2185651, 0.2609039, 0.4048418, 0.5477191, 1.035943, 1.522904", \
            "0.221629, 0.2466476, 0.2889259, 0.330923, 0.4742701, 0.6169945, 1.105401, 1.592671", \
            "0.2851422, 0.3156313, 0.3607174, 0.4023349, 0.5450429, 0.6874494, 1.17555, 1.662844", \
            "0.3794178, 0.4183681, 0.4756167, 0.5251973, 0.6702512, 0.8120264, 1.299243, 1.786299", \
            "0.4617594, 0.5078014, 0.5754286, 0.6337995, 0.7964058, 0.9375693, 1.42371, 1.910359", \
            "0.606794, 0.6647092, 0.7498229, 0.8231737, 1.026142, 1.188393, 1.674135, 2.159723" \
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
            "0.09560423, 0.128423, 0.1845172, 0.2404778, 0.4323143, 0.6239027, 1.281296, 1.938287", \
            "0.09554016, 0.1283841, 0.1845131, 0.2404853, 0.4323241, 0.6239081, 1.281296, 1.938287", \
            "0.09474475, 0.1280304, 0.1844377, 0.2404567, 0.4323121, 0.6239008, 1.281312, 1.938299", \
            "0.1098523, 0.137507, 0.1879235, 0.2410591, 0.4323113, 0.6239055, 1.281295, 1.938304", \
            "0.1345051, 0.1604443, 0.2049664, 0.2528979, 0.4327784, 0.6238927, 1.281293, 1.938303", \
            "0.1721965, 0.2039182, 0.2503415, 0.2915037, 0.4511828, 0.6284235, 1.281292, 1.938302", \
            "0.2063142, 0.2426392, 0.2948185, 0.3400077, 0.4852636, 0.64922, 1.281287, 1.938304", \
            "0.2656102, 0.3109294, 0.3744888, 0.4281126, 0.5783975, 0.7207558, 1.297319, 1.938292" \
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
            "0.03137544, 0.03878635, 0.05118852, 0.06341875, 0.1049055, 0.146071, 0.2869152, 0.4275692", \
            "0.04038712, 0.04815533, 0.06089781, 0.07331518, 0.1150482, 0.1562821, 0.2971831, 0.4378525", \
            "0.05957626, 0.07005046, 0.08525279, 0.09877601, 0.1412743, 0.1828473, 0.3241287, 0.4649123", \
            "0.07422829, 0.09007292, 0.1122766, 0.1308837, 0.182751, 0.2270718, 0.3695651, 0.5107246", \
            "0.07962247, 0.1000255, 0.1283511, 0.1518717, 0.2152087, 0.2661501, 0.4145236, 0.55628", \
            "0.07844176, 0.1057838, 0.1433947, 0.1743294, 0.2562578, 0.3197948, 0.4896332, 0.6351629", \
            "0.06936041, 0.1029625, 0.1488195, 0.1862829, 0.2846594, 0.3600417, 0.5541075, 0.711297", \
            "0.03756261, 0.08244605, 0.1430473, 0.1921197, 0.3194498, 0.4158094, 0.6573817, 0.8417628" \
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
            "0.01832573, 0.02786804, 0.04404271, 0.06002078, 0.1142505, 0.1681639, 0.3530625, 0.5379358", \
            "0.01874642, 0.02829646, 0.04448084, 0.06042385, 0.1144836, 0.168292, 0.3530859, 0.537946", \
            "0.02737523, 0.03595587, 0.0497852, 0.06390497, 0.1153204, 0.1684606, 0.3531905, 0.5379977", \
            "0.0446581, 0.05502084, 0.07047778, 0.08452912, 0.1298435, 0.177275, 0.3540547, 0.5381729", \
            "0.06025825, 0.07258701, 0.09033307, 0.1058582, 0.1529199, 0.1971636, 0.3617503, 0.539855", \
            "0.0850807, 0.1003053, 0.1219214, 0.1403126, 0.1927981, 0.2388337, 0.3903511, 0.5557747", \
            "0.1080942, 0.1256942, 0.150586, 0.1716164, 0.230163, 0.2794388, 0.4311955, 0.5845728", \
            "0.1513763, 0.1727316, 0.2030058, 0.2284619, 0.2981883, 0.354825, 0.5169889, 0.6656505" \
          );
        }
      }
    }
  }
}
