/* written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner fit at commit a2890a22a9b4 */
library ("sky130_fd_sc_hd__nand2_1__fit") {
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
  lu_table_template ("del_10x11") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00131817, 0.00213634, 0.00388422, 0.00563211, 0.00912787, 0.016596, 0.0240641, 0.0390004, 0.102818, 0.166636" \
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
      capacitance : 0.002433132222;
      rise_capacitance : 0.002432338333;
      fall_capacitance : 0.002433926111;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.002363858889;
      rise_capacitance : 0.002375192222;
      fall_capacitance : 0.002352525556;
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
        cell_rise ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131817, 0.00213634, 0.00388422, 0.00563211, 0.00912787, 0.016596, 0.0240641, 0.0390004, 0.102818, 0.166636" \
          );
          values ( \
            "0.03551276, 0.04406228, 0.05232155, 0.06948776, 0.08634794, 0.1197148, 0.1904849, 0.261042, 0.4019823, 1.003705, 1.605315", \
            "0.04598753, 0.05439744, 0.06268403, 0.08008235, 0.09719962, 0.1309678, 0.2022168, 0.2730216, 0.4142105, 1.016226, 1.617911", \
            "0.06732115, 0.07536916, 0.08341649, 0.1005526, 0.1175935, 0.1514229, 0.2229671, 0.2940087, 0.4354907, 1.037919, 1.639723", \
            "0.08677617, 0.09668785, 0.1051409, 0.1220086, 0.1388946, 0.1725713, 0.2440997, 0.3152254, 0.4568734, 1.059612, 1.661521", \
            "0.1414183, 0.1570347, 0.1703865, 0.1943636, 0.2145125, 0.248783, 0.3197539, 0.3907255, 0.5324214, 1.135699, 1.737876", \
            "0.1865656, 0.2068026, 0.224073, 0.2548904, 0.2806065, 0.3233317, 0.3966318, 0.4672951, 0.6087295, 1.212027, 1.814348", \
            "0.2549789, 0.2819399, 0.3049323, 0.3458744, 0.3798757, 0.4359878, 0.5284699, 0.6024395, 0.7432722, 1.346034, 1.948406", \
            "0.3160365, 0.3486063, 0.3764372, 0.4260351, 0.4671943, 0.5349262, 0.6458688, 0.7335214, 0.878571, 1.480485, 2.08273", \
            "0.3727474, 0.410159, 0.4422162, 0.4994766, 0.5470311, 0.6252145, 0.7528611, 0.8532303, 1.014115, 1.615272, 2.217277", \
            "0.4265392, 0.4682287, 0.5040683, 0.5682407, 0.6216106, 0.7093834, 0.8524446, 0.9645936, 1.143568, 1.750332, 2.352023" \
          );
        }
        rise_transition ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131817, 0.00213634, 0.00388422, 0.00563211, 0.00912787, 0.016596, 0.0240641, 0.0390004, 0.102818, 0.166636" \
          );
          values ( \
            "0.03002855, 0.04092797, 0.05182679, 0.07511156, 0.0983921, 0.1449588, 0.244439, 0.3439177, 0.5428738, 1.392948, 2.243027", \
            "0.03003332, 0.04092849, 0.05182947, 0.0751118, 0.09839665, 0.1449606, 0.2444388, 0.3439177, 0.5428753, 1.392947, 2.243026", \
            "0.03385974, 0.04291894, 0.05270057, 0.07511949, 0.09839768, 0.1449671, 0.2444419, 0.3439204, 0.5428749, 1.392949, 2.243026", \
            "0.04199184, 0.04940576, 0.05775688, 0.07765214, 0.09916586, 0.1449731, 0.2444489, 0.3439227, 0.5428768, 1.392948, 2.243026", \
            "0.06850034, 0.07805563, 0.08657272, 0.1021746, 0.1183548, 0.1555587, 0.2460381, 0.3439304, 0.5428839, 1.392948, 2.243027", \
            "0.09059852, 0.1025065, 0.1128116, 0.1317932, 0.1483501, 0.1793742, 0.2590225, 0.3487955, 0.5428867, 1.392949, 2.243027", \
            "0.1237936, 0.1394864, 0.1528461, 0.1768609, 0.1972567, 0.2322513, 0.2992703, 0.376892, 0.5524831, 1.392949, 2.243027", \
            "0.1526077, 0.1717794, 0.187951, 0.2167207, 0.2407789, 0.2813071, 0.3515897, 0.4191768, 0.5785753, 1.392949, 2.243025", \
            "0.1785086, 0.2008926, 0.2197481, 0.2530029, 0.2805583, 0.3263828, 0.4044287, 0.4700648, 0.6151329, 1.393575, 2.243025", \
            "0.2023803, 0.2276925, 0.2490561, 0.286597, 0.317504, 0.3684802, 0.453982, 0.5245607, 0.6590684, 1.40177, 2.243027" \
          );
        }
        cell_fall ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131817, 0.00213634, 0.00388422, 0.00563211, 0.00912787, 0.016596, 0.0240641, 0.0390004, 0.102818, 0.166636" \
          );
          values ( \
            "0.02341912, 0.02831427, 0.03311593, 0.04324036, 0.0532868, 0.07329545, 0.1159291, 0.1585144, 0.2436505, 0.6073177, 0.9709652", \
            "0.03117468, 0.03616071, 0.04105599, 0.05133347, 0.06148081, 0.08160851, 0.1243527, 0.1669899, 0.2521761, 0.6158941, 0.979554", \
            "0.04116229, 0.04836217, 0.05463424, 0.06610533, 0.07626201, 0.09644533, 0.1392786, 0.1819666, 0.2672036, 0.6309885, 0.9946649", \
            "0.04698301, 0.05605317, 0.06393328, 0.07830857, 0.09056317, 0.1115317, 0.1543412, 0.1970359, 0.2822904, 0.6461046, 1.009793", \
            "0.05550654, 0.06953058, 0.0816673, 0.1036796, 0.1223172, 0.1536687, 0.2066765, 0.2503966, 0.335473, 0.6991582, 1.062825", \
            "0.05573493, 0.07365231, 0.08912319, 0.1170772, 0.1406734, 0.1802084, 0.2465982, 0.3002088, 0.3891968, 0.7524213, 1.11599", \
            "0.04691494, 0.07050655, 0.0908224, 0.1274208, 0.1581677, 0.2094844, 0.2951344, 0.3638073, 0.4756044, 0.8460969, 1.209312", \
            "0.03161667, 0.06001551, 0.08444562, 0.1283899, 0.1652436, 0.2265942, 0.3285726, 0.4099977, 0.5419585, 0.9403522, 1.303001", \
            "0.01242563, 0.04504355, 0.07309826, 0.1235731, 0.165876, 0.2361733, 0.3526915, 0.4454682, 0.5953498, 1.035139, 1.397047", \
            "-0.009438934, 0.0269713, 0.05831599, 0.1147205, 0.1619876, 0.2404608, 0.3702889, 0.4734278, 0.6396643, 1.124762, 1.491441" \
          );
        }
        fall_transition ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131817, 0.00213634, 0.00388422, 0.00563211, 0.00912787, 0.016596, 0.0240641, 0.0390004, 0.102818, 0.166636" \
          );
          values ( \
            "0.01789486, 0.02404301, 0.03018744, 0.04330308, 0.05641239, 0.08262288, 0.1386103, 0.1945913, 0.306551, 0.7849078, 1.263266", \
            "0.01919686, 0.02463459, 0.03036201, 0.04329844, 0.05641458, 0.08262611, 0.1386115, 0.1945925, 0.3065525, 0.7849077, 1.263265", \
            "0.0277996, 0.03321732, 0.03763259, 0.04786629, 0.05910453, 0.08327362, 0.1386143, 0.194596, 0.3065557, 0.7849099, 1.263266", \
            "0.03521236, 0.04137673, 0.04692913, 0.05739165, 0.06692231, 0.08832013, 0.1395363, 0.1946029, 0.306558, 0.7849122, 1.263268", \
            "0.05727232, 0.06588316, 0.07349867, 0.08750989, 0.09979513, 0.1213776, 0.1625581, 0.2083067, 0.309782, 0.7849179, 1.263271", \
            "0.07587032, 0.08657986, 0.09585764, 0.1128949, 0.127551, 0.1529132, 0.1981729, 0.2383981, 0.3282534, 0.784917, 1.26327", \
            "0.1041815, 0.1180445, 0.1299108, 0.1514122, 0.1696872, 0.2008371, 0.25503, 0.3009117, 0.382045, 0.7936049, 1.26327", \
            "0.1293682, 0.1459537, 0.1600821, 0.1854935, 0.2069361, 0.2431581, 0.3053624, 0.3571821, 0.4459995, 0.8231716, 1.26783", \
            "0.1525015, 0.1715594, 0.1877438, 0.2167073, 0.2410256, 0.2818419, 0.3513347, 0.4086608, 0.5057177, 0.8663921, 1.287495", \
            "0.1742054, 0.1955177, 0.213607, 0.2458784, 0.2728514, 0.3179398, 0.3941717, 0.456622, 0.561462, 0.9192324, 1.31865" \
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
            "0.0005, 0.00131817, 0.00213634, 0.00388422, 0.00563211, 0.00912787, 0.016596, 0.0240641, 0.0390004, 0.102818, 0.166636" \
          );
          values ( \
            "0.04725989, 0.05535664, 0.06333725, 0.08018523, 0.09689321, 0.1301305, 0.2008138, 0.2713478, 0.4122819, 1.014025, 1.615647", \
            "0.058301, 0.06649666, 0.07457395, 0.09160123, 0.1084477, 0.1418693, 0.2127742, 0.2834246, 0.4244721, 1.026343, 1.627998", \
            "0.07953818, 0.08765424, 0.09568789, 0.1126883, 0.1295551, 0.1630559, 0.2341215, 0.3048848, 0.4460722, 1.048146, 1.649854", \
            "0.1014458, 0.1094736, 0.1174293, 0.134337, 0.1511464, 0.1846064, 0.2556907, 0.3265004, 0.467766, 1.069984, 1.671743", \
            "0.1654203, 0.1778845, 0.1889632, 0.2098414, 0.228052, 0.2612756, 0.3320821, 0.4028187, 0.5441024, 1.146544, 1.748424", \
            "0.2182372, 0.2341722, 0.2484494, 0.2751037, 0.2981753, 0.3376852, 0.409209, 0.4797475, 0.6208635, 1.22326, 1.825191", \
            "0.2977968, 0.3189431, 0.3378398, 0.3730731, 0.4034654, 0.455143, 0.5429036, 0.6151358, 0.7558122, 1.357771, 1.959675", \
            "0.3682239, 0.393783, 0.4166679, 0.4592767, 0.4959962, 0.558249, 0.6633485, 0.7480082, 0.8912904, 1.492569, 2.094335", \
            "0.4330877, 0.4625266, 0.4889258, 0.538116, 0.5804956, 0.6522909, 0.7730982, 0.869956, 1.027107, 1.627599, 2.229148", \
            "0.4941201, 0.5270633, 0.5566448, 0.6118114, 0.659364, 0.7399153, 0.8752289, 0.9833872, 1.158121, 1.762832, 2.364103" \
          );
        }
        rise_transition ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131817, 0.00213634, 0.00388422, 0.00563211, 0.00912787, 0.016596, 0.0240641, 0.0390004, 0.102818, 0.166636" \
          );
          values ( \
            "0.03985756, 0.05083838, 0.0617999, 0.08518591, 0.1085479, 0.1552409, 0.2548903, 0.3544843, 0.5535987, 1.403992, 2.254227", \
            "0.03986058, 0.05084229, 0.06180286, 0.08518582, 0.1085482, 0.1552329, 0.2548899, 0.3544854, 0.5535997, 1.403993, 2.254227", \
            "0.04101714, 0.05126213, 0.061813, 0.08519308, 0.1085555, 0.1552381, 0.2548846, 0.3544808, 0.5535956, 1.403995, 2.25423", \
            "0.04628068, 0.05533884, 0.06485718, 0.08628316, 0.1087171, 0.1552472, 0.2548903, 0.3544839, 0.5535971, 1.403996, 2.25423", \
            "0.07210352, 0.08136977, 0.08973473, 0.1061184, 0.1240184, 0.1632927, 0.2558359, 0.3544879, 0.5536034, 1.403993, 2.254232", \
            "0.09454993, 0.1059852, 0.1160493, 0.1348873, 0.1512681, 0.1845366, 0.2671085, 0.3583008, 0.553603, 1.403993, 2.254232", \
            "0.1286669, 0.1434785, 0.1564045, 0.1800245, 0.2002914, 0.2352419, 0.3046256, 0.3842781, 0.5619719, 1.403993, 2.254231", \
            "0.1585667, 0.1765505, 0.1920823, 0.2201593, 0.2439584, 0.2843332, 0.3546513, 0.4246543, 0.5867065, 1.403992, 2.254231", \
            "0.1855959, 0.2065187, 0.2245148, 0.2568205, 0.2839563, 0.3295061, 0.4074769, 0.4738509, 0.6219729, 1.404449, 2.254231", \
            "0.2104741, 0.2341643, 0.2544755, 0.2908568, 0.3212037, 0.3717222, 0.4570685, 0.5276708, 0.664711, 1.412094, 2.254232" \
          );
        }
        cell_fall ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131817, 0.00213634, 0.00388422, 0.00563211, 0.00912787, 0.016596, 0.0240641, 0.0390004, 0.102818, 0.166636" \
          );
          values ( \
            "0.02781856, 0.03263531, 0.03739033, 0.04745995, 0.05747809, 0.07745804, 0.1200672, 0.1626431, 0.2477702, 0.6114282, 0.9750734", \
            "0.03546769, 0.04040491, 0.04524881, 0.05544796, 0.0655459, 0.08561784, 0.1283107, 0.1709256, 0.2560912, 0.6197873, 0.9834418", \
            "0.04558828, 0.05168722, 0.05727411, 0.06823843, 0.0784666, 0.09868308, 0.1415263, 0.1842131, 0.2694463, 0.6332245, 0.9968988", \
            "0.05250471, 0.05991394, 0.06654735, 0.07915692, 0.09055761, 0.1115242, 0.1545544, 0.1973322, 0.2826554, 0.6465351, 1.010238", \
            "0.06501542, 0.07650682, 0.08660954, 0.1052046, 0.1212064, 0.1487514, 0.1982779, 0.2426208, 0.3284398, 0.6928893, 1.056738", \
            "0.06877188, 0.08369088, 0.09671835, 0.1205166, 0.140776, 0.1750804, 0.2340401, 0.2840179, 0.3736284, 0.7389853, 1.103066", \
            "0.06524581, 0.08537522, 0.102833, 0.134457, 0.1611684, 0.2059198, 0.2811264, 0.3422488, 0.4455285, 0.8190677, 1.183763", \
            "0.05429991, 0.07906749, 0.1004484, 0.139004, 0.1713761, 0.2253164, 0.3151153, 0.3871288, 0.5055237, 0.8984229, 1.264002", \
            "0.03873673, 0.06774031, 0.09271041, 0.137589, 0.1751518, 0.2374567, 0.3405642, 0.4226658, 0.5560642, 0.976567, 1.343786", \
            "0.01995386, 0.05288344, 0.08119129, 0.1319614, 0.1743316, 0.2444272, 0.3598886, 0.4514013, 0.5990985, 1.049644, 1.423116" \
          );
        }
        fall_transition ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131817, 0.00213634, 0.00388422, 0.00563211, 0.00912787, 0.016596, 0.0240641, 0.0390004, 0.102818, 0.166636" \
          );
          values ( \
            "0.01790407, 0.02404651, 0.03018778, 0.0433025, 0.05641236, 0.0826232, 0.1386104, 0.1945914, 0.306551, 0.7849078, 1.263266", \
            "0.0183683, 0.02422053, 0.03024809, 0.04331303, 0.05641486, 0.0826253, 0.1386114, 0.1945925, 0.3065523, 0.7849078, 1.263265", \
            "0.02367529, 0.02894154, 0.03402929, 0.04566231, 0.05783136, 0.08301263, 0.1386131, 0.1945942, 0.3065553, 0.7849095, 1.263266", \
            "0.02956035, 0.03500348, 0.0402619, 0.05126813, 0.06224725, 0.08580846, 0.1392547, 0.1946041, 0.3065595, 0.7849126, 1.263268", \
            "0.04829156, 0.05510947, 0.06152146, 0.07380456, 0.08519183, 0.1068895, 0.1529594, 0.2027361, 0.3087586, 0.7849167, 1.263272", \
            "0.06452541, 0.07279443, 0.08026262, 0.09447791, 0.107217, 0.1304348, 0.1764121, 0.2215993, 0.3196924, 0.7849123, 1.263271", \
            "0.09024241, 0.1004325, 0.1096014, 0.1268158, 0.1419978, 0.1687861, 0.2185344, 0.2644206, 0.3540293, 0.7909243, 1.263269", \
            "0.1139498, 0.1257072, 0.1362789, 0.1560931, 0.1734323, 0.2037098, 0.2582753, 0.306683, 0.3974509, 0.8085731, 1.267226", \
            "0.1363834, 0.1495185, 0.1613131, 0.1834021, 0.2026843, 0.236125, 0.2955752, 0.3470997, 0.4407593, 0.8354974, 1.279058", \
            "0.1579272, 0.1722507, 0.1851192, 0.2092773, 0.2303353, 0.2667329, 0.3308133, 0.3856092, 0.4830853, 0.869498, 1.297764" \
          );
        }
      }
    }
  }
}
