/* written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner ref at commit a2890a22a9b4 */
library ("sky130_fd_sc_hd__nor2_1__ref") {
  comment : "card bf3162eee7d877ab";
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
  default_operating_conditions : "ref";
  operating_conditions ("ref") {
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
      capacitance : 0.002388445;
      rise_capacitance : 0.002387468889;
      fall_capacitance : 0.002389421111;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.002451571389;
      rise_capacitance : 0.002451113889;
      fall_capacitance : 0.002452028889;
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
            "0.0779012, 0.1052037, 0.1533423, 0.2008153, 0.2861717, 0.3712026, 0.5409033, 0.8478136, 1.154531, 1.767771", \
            "0.08786007, 0.1148892, 0.1631812, 0.2109843, 0.2968816, 0.3823064, 0.5525024, 0.8598664, 1.166816, 1.78029", \
            "0.107722, 0.1343878, 0.1822738, 0.2299083, 0.3158011, 0.4013628, 0.5718907, 0.8797125, 1.186953, 1.800761", \
            "0.1272044, 0.1537315, 0.2014055, 0.2488843, 0.3346069, 0.4201034, 0.5906613, 0.8986587, 1.206065, 1.820104", \
            "0.1882466, 0.2192919, 0.2681286, 0.3154513, 0.4009022, 0.486189, 0.656505, 0.9644539, 1.271995, 1.886377", \
            "0.2403232, 0.2767318, 0.332563, 0.3818829, 0.46741, 0.5526805, 0.7229056, 1.030714, 1.338203, 1.95263", \
            "0.3198867, 0.3659617, 0.4331469, 0.4906611, 0.5833236, 0.6689671, 0.8393715, 1.147194, 1.45463, 2.069011", \
            "0.3902483, 0.4455198, 0.5240666, 0.5894, 0.6920751, 0.7841697, 0.9557052, 1.263814, 1.571323, 2.185719", \
            "0.4549029, 0.5186213, 0.6081111, 0.6812105, 0.793831, 0.8931291, 1.071728, 1.380352, 1.688045, 2.302556", \
            "0.5157563, 0.5872038, 0.6870003, 0.7676848, 0.8901722, 0.9966148, 1.185638, 1.496734, 1.804708, 2.419428" \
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
            "0.06410684, 0.09907018, 0.1622735, 0.2254102, 0.3396912, 0.453945, 0.6824243, 1.096174, 1.509906, 2.337357", \
            "0.06412007, 0.09907543, 0.1622797, 0.2254164, 0.3397013, 0.4539505, 0.6824209, 1.096169, 1.509902, 2.337355", \
            "0.06422483, 0.09909645, 0.1622845, 0.225422, 0.3397064, 0.4539564, 0.6824316, 1.096174, 1.509899, 2.337349", \
            "0.06558402, 0.09931148, 0.162292, 0.2254265, 0.3397078, 0.45396, 0.6824321, 1.096177, 1.509907, 2.337349", \
            "0.08150263, 0.1105272, 0.167538, 0.2273311, 0.3397338, 0.4539678, 0.6824395, 1.09618, 1.509908, 2.337358", \
            "0.09799201, 0.1285451, 0.1809523, 0.2369575, 0.3438737, 0.4547194, 0.6824375, 1.096182, 1.509908, 2.337358", \
            "0.1267994, 0.1590121, 0.2131007, 0.2645341, 0.3626994, 0.4670616, 0.6853767, 1.096178, 1.509909, 2.337358", \
            "0.1543934, 0.1887627, 0.2449598, 0.2978904, 0.3907314, 0.4887616, 0.6977208, 1.097512, 1.509909, 2.337356", \
            "0.1805044, 0.2173071, 0.2760566, 0.3303812, 0.4244115, 0.5170484, 0.7168683, 1.1054, 1.510517, 2.337358", \
            "0.2051106, 0.2445327, 0.3061709, 0.3621765, 0.457833, 0.550233, 0.7412512, 1.118689, 1.515982, 2.337358" \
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
            "0.01924255, 0.02467175, 0.03393975, 0.04291489, 0.058887, 0.0747058, 0.1061762, 0.16295, 0.2196294, 0.3328915", \
            "0.02861472, 0.03380508, 0.04294995, 0.05190597, 0.06787888, 0.08370217, 0.115171, 0.17195, 0.2286372, 0.3419012", \
            "0.04010667, 0.04772967, 0.05887884, 0.06815569, 0.08401269, 0.09980762, 0.1312592, 0.1880258, 0.2447025, 0.3579618", \
            "0.04727821, 0.05689245, 0.07096694, 0.08261939, 0.1003512, 0.116095, 0.1474772, 0.2042017, 0.2608597, 0.3741011", \
            "0.05979934, 0.07472768, 0.09653078, 0.1145266, 0.1417232, 0.1646916, 0.2033203, 0.2612751, 0.317759, 0.4308359", \
            "0.06359164, 0.08267296, 0.1105448, 0.1334812, 0.1680558, 0.1971616, 0.2459062, 0.316564, 0.3751254, 0.4878862", \
            "0.06042375, 0.08561928, 0.1223193, 0.1524663, 0.1977303, 0.2356906, 0.2989986, 0.3902735, 0.4650997, 0.5884039", \
            "0.05014091, 0.08062895, 0.1249539, 0.1612852, 0.2157018, 0.2612227, 0.3369193, 0.4456457, 0.5344853, 0.6803683", \
            "0.0354034, 0.07067043, 0.1218743, 0.1637857, 0.2264219, 0.2787097, 0.3654751, 0.4897425, 0.5910224, 0.7569348", \
            "0.01749785, 0.05717733, 0.1147398, 0.161805, 0.2320185, 0.290528, 0.387448, 0.5259396, 0.638581, 0.8227437" \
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
            "0.01420082, 0.02044944, 0.03158445, 0.04268893, 0.06283443, 0.08301987, 0.1234544, 0.196744, 0.2700552, 0.4166863", \
            "0.01550165, 0.02095136, 0.03149431, 0.04257882, 0.06280793, 0.08301262, 0.1234493, 0.1967411, 0.2700555, 0.4166867", \
            "0.02345248, 0.02907648, 0.03749455, 0.0465283, 0.06437651, 0.08340855, 0.1234502, 0.1967436, 0.2700543, 0.416684", \
            "0.03019271, 0.03710494, 0.04710939, 0.05537099, 0.07079039, 0.08781495, 0.1247367, 0.1967514, 0.27006, 0.4166881", \
            "0.04938097, 0.05978108, 0.07456547, 0.08671668, 0.1049874, 0.1204848, 0.1490108, 0.2086047, 0.2745678, 0.4167014", \
            "0.06546644, 0.0786643, 0.0972524, 0.1122762, 0.13478, 0.153796, 0.1858181, 0.2371268, 0.295098, 0.4245028", \
            "0.09033178, 0.1077103, 0.1317172, 0.1509134, 0.1794369, 0.2033562, 0.2435075, 0.3022352, 0.3520887, 0.462849", \
            "0.1127277, 0.13375, 0.162476, 0.185229, 0.2188106, 0.246834, 0.2937013, 0.3619723, 0.4187286, 0.5189735", \
            "0.1335328, 0.1579347, 0.1909394, 0.2168684, 0.2549594, 0.2865985, 0.3393516, 0.4159833, 0.4795049, 0.5857193", \
            "0.1531331, 0.1807103, 0.2177437, 0.2466485, 0.2888493, 0.3237799, 0.3818648, 0.4660279, 0.5356528, 0.6517786" \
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
            "0.06527196, 0.07930674, 0.09304082, 0.1174551, 0.1415211, 0.1891214, 0.2745476, 0.3595827, 0.5292446, 1.142711, 1.755841", \
            "0.07250866, 0.08627023, 0.09989897, 0.1243495, 0.1485845, 0.1966201, 0.2827496, 0.3682918, 0.5385875, 1.152922, 1.766346", \
            "0.09121637, 0.1046573, 0.118036, 0.1421491, 0.1661578, 0.2139654, 0.3000764, 0.3857828, 0.5564803, 1.171712, 1.785528", \
            "0.1112679, 0.1244563, 0.137679, 0.1615836, 0.1854331, 0.2330036, 0.318873, 0.4044892, 0.5752077, 1.190846, 1.804936", \
            "0.1734998, 0.1912919, 0.2071594, 0.2325362, 0.255912, 0.3029097, 0.3881169, 0.4733116, 0.6435859, 1.259184, 1.873659", \
            "0.2237747, 0.2461563, 0.2660384, 0.2977469, 0.3256918, 0.3744464, 0.4590872, 0.543928, 0.7137536, 1.328755, 1.943185", \
            "0.2989983, 0.3279504, 0.3536194, 0.3944237, 0.4301859, 0.4920573, 0.5848377, 0.6690344, 0.8380905, 1.451928, 2.065973", \
            "0.3654685, 0.3998224, 0.430305, 0.4787493, 0.5211529, 0.5943005, 0.7033538, 0.7951049, 0.9634614, 1.576068, 2.189625", \
            "0.4268637, 0.4658042, 0.5004347, 0.5555428, 0.6037924, 0.6869333, 0.8105253, 0.9140227, 1.089503, 1.700786, 2.313812", \
            "0.4849183, 0.5278503, 0.5661325, 0.6271705, 0.6806645, 0.7728597, 0.9097179, 1.024017, 1.215282, 1.825927, 2.438382" \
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
            "0.06408066, 0.08158799, 0.09906562, 0.1306816, 0.1622731, 0.2254102, 0.3396912, 0.453945, 0.6824243, 1.509906, 2.337357", \
            "0.06402557, 0.08156658, 0.09906092, 0.1306864, 0.1622797, 0.2254165, 0.339701, 0.4539505, 0.6824208, 1.509902, 2.337355", \
            "0.0637593, 0.08135052, 0.0989721, 0.1306747, 0.1622808, 0.2254212, 0.3397063, 0.4539569, 0.6824317, 1.509899, 2.337349", \
            "0.06782309, 0.08333813, 0.09962153, 0.1304903, 0.162243, 0.22542, 0.3397105, 0.4539609, 0.6824317, 1.509907, 2.337349", \
            "0.09441356, 0.1073071, 0.1197616, 0.1444553, 0.1711356, 0.2283787, 0.3396702, 0.4539657, 0.682437, 1.509909, 2.337358", \
            "0.1170993, 0.1331974, 0.1479207, 0.1710599, 0.1938137, 0.2442352, 0.3457616, 0.4547415, 0.6824397, 1.509909, 2.337357", \
            "0.1528794, 0.172284, 0.1896972, 0.2179273, 0.243491, 0.2886767, 0.3761678, 0.4737618, 0.6858134, 1.509908, 2.337357", \
            "0.1838975, 0.2067394, 0.226923, 0.2592231, 0.2879369, 0.3390258, 0.4204128, 0.5083293, 0.7047123, 1.509909, 2.337358", \
            "0.2114368, 0.2375494, 0.2605053, 0.2968397, 0.3287634, 0.3848265, 0.471951, 0.5524439, 0.7348512, 1.510019, 2.337358", \
            "0.2364988, 0.2656333, 0.2911856, 0.3314733, 0.3666098, 0.4276335, 0.5210983, 0.6025739, 0.772901, 1.516513, 2.337358" \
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
            "0.01654609, 0.01906457, 0.02153399, 0.0259465, 0.03031983, 0.03901332, 0.05468957, 0.07033456, 0.1015957, 0.2147515, 0.3278852", \
            "0.02492706, 0.0279652, 0.03058484, 0.03505991, 0.03947872, 0.04823283, 0.06397083, 0.07964952, 0.1109449, 0.2241409, 0.3372864", \
            "0.03296871, 0.03776316, 0.04196675, 0.04859876, 0.05437841, 0.06433048, 0.08011567, 0.09579663, 0.1271022, 0.2403167, 0.3534694", \
            "0.0373545, 0.04349352, 0.04888053, 0.05737143, 0.06475981, 0.07739842, 0.09612568, 0.1120484, 0.1433073, 0.2564856, 0.3696304", \
            "0.04223643, 0.05195231, 0.06047267, 0.07389464, 0.08550479, 0.1053185, 0.1343971, 0.1584658, 0.1983339, 0.3133425, 0.4263441", \
            "0.03990823, 0.05245593, 0.06345319, 0.08071991, 0.09563966, 0.1210309, 0.1581692, 0.1887851, 0.2392613, 0.3706612, 0.4833547", \
            "0.02771608, 0.04448052, 0.0591194, 0.08202501, 0.101755, 0.135235, 0.1840334, 0.2240992, 0.2898552, 0.4593043, 0.5838188", \
            "0.009650863, 0.03006696, 0.04786275, 0.07564041, 0.09953875, 0.1399838, 0.1987422, 0.2468478, 0.325584, 0.5273621, 0.6748134", \
            "-0.0120684, 0.0116212, 0.03225557, 0.06444693, 0.09209302, 0.1388188, 0.2065215, 0.2618318, 0.3521531, 0.5826834, 0.7504641", \
            "-0.03632995, -0.009655678, 0.01358644, 0.04982794, 0.08094393, 0.1334631, 0.2094159, 0.2713527, 0.3723013, 0.6291123, 0.8154164" \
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
            "0.01052076, 0.0136007, 0.01668171, 0.02226603, 0.02784987, 0.03902205, 0.05925549, 0.07948983, 0.1199597, 0.2665481, 0.4131372", \
            "0.0133832, 0.0156897, 0.01819787, 0.0230663, 0.02820911, 0.03902294, 0.0592569, 0.07949139, 0.1199608, 0.2665483, 0.4131378", \
            "0.02156455, 0.02458914, 0.02733745, 0.03176433, 0.03566212, 0.04415891, 0.06146073, 0.08018185, 0.1199634, 0.2665512, 0.4131394", \
            "0.02843432, 0.03214098, 0.03544463, 0.04083429, 0.04561315, 0.05399966, 0.06863129, 0.08523663, 0.1216274, 0.2665534, 0.4131403", \
            "0.04866152, 0.05413373, 0.05896989, 0.06675694, 0.07361052, 0.08559773, 0.1038392, 0.119324, 0.1472838, 0.2714957, 0.4131525", \
            "0.06586365, 0.0727645, 0.07886041, 0.08849331, 0.0969789, 0.1117195, 0.133951, 0.1527946, 0.1847413, 0.2926981, 0.4214138", \
            "0.09258977, 0.101584, 0.1094591, 0.1218775, 0.1326822, 0.1513363, 0.1792411, 0.2028344, 0.2426432, 0.3507546, 0.4605079", \
            "0.1167506, 0.127633, 0.1370718, 0.1518334, 0.1646473, 0.1866026, 0.2193104, 0.2468332, 0.293148, 0.4176758, 0.5173415", \
            "0.1392945, 0.1518283, 0.1627026, 0.1796462, 0.1942453, 0.2192012, 0.2561519, 0.2871333, 0.3391503, 0.4785287, 0.5846121", \
            "0.1606066, 0.1747277, 0.1869271, 0.2058783, 0.2221742, 0.2498827, 0.2907389, 0.3248584, 0.3820253, 0.5347884, 0.6506952" \
          );
        }
      }
    }
  }
}
