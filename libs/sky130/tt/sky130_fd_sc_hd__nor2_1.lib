/* written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner tt at commit a2890a22a9b4 */
library ("sky130_fd_sc_hd__nor2_1__tt") {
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
  lu_table_template ("del_9x10") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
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
      capacitance : 0.002441288333;
      rise_capacitance : 0.002439993889;
      fall_capacitance : 0.002442582778;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.002499934167;
      rise_capacitance : 0.002499103889;
      fall_capacitance : 0.002500764444;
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
        cell_rise ("del_9x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00181109, 0.00418559, 0.00656009, 0.0108605, 0.0151609, 0.0237618, 0.0393387, 0.0549156, 0.0860695" \
          );
          values ( \
            "0.06220727, 0.08321026, 0.1202161, 0.1567045, 0.2223093, 0.2876607, 0.4180853, 0.6539638, 0.8896951, 1.361009", \
            "0.0717102, 0.09251015, 0.1296473, 0.166396, 0.2324182, 0.2980751, 0.4288857, 0.6651171, 0.9010297, 1.372528", \
            "0.08918313, 0.1097037, 0.1465281, 0.1831503, 0.2491769, 0.3149427, 0.4460074, 0.6825903, 0.9187266, 1.390481", \
            "0.1059242, 0.1266225, 0.1632998, 0.1998066, 0.2657078, 0.3314304, 0.4625234, 0.6992421, 0.9355038, 1.407434", \
            "0.1516043, 0.1787383, 0.22082, 0.2581263, 0.3239131, 0.3895191, 0.520477, 0.7571993, 0.9935845, 1.465789", \
            "0.1884932, 0.2215608, 0.2705627, 0.3131128, 0.3821412, 0.4478353, 0.578819, 0.8155063, 1.051884, 1.524155", \
            "0.2418821, 0.284616, 0.3456793, 0.3965588, 0.4765998, 0.5484109, 0.6809881, 0.9178786, 1.154298, 1.62661", \
            "0.2882272, 0.3389381, 0.4110079, 0.4699781, 0.5605108, 0.6399883, 0.782352, 1.020291, 1.256881, 1.729299", \
            "0.3721749, 0.4349187, 0.5249005, 0.5982566, 0.7086583, 0.8029094, 0.9668486, 1.224172, 1.461922, 1.934879" \
          );
        }
        rise_transition ("del_9x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00181109, 0.00418559, 0.00656009, 0.0108605, 0.0151609, 0.0237618, 0.0393387, 0.0549156, 0.0860695" \
          );
          values ( \
            "0.05179177, 0.07911892, 0.1285241, 0.1778851, 0.2672238, 0.3565422, 0.5351542, 0.8586027, 1.182036, 1.828893", \
            "0.05181543, 0.07912737, 0.1285348, 0.1778898, 0.2672306, 0.3565476, 0.535152, 0.8585974, 1.182032, 1.82889", \
            "0.05240076, 0.0792397, 0.1285443, 0.177898, 0.2672385, 0.3565566, 0.5351619, 0.8586035, 1.182033, 1.828886", \
            "0.05638965, 0.08133747, 0.1287326, 0.1779149, 0.2672408, 0.3565609, 0.5351672, 0.8586073, 1.182038, 1.828889", \
            "0.07595952, 0.0994449, 0.1406269, 0.1851172, 0.2695502, 0.3567311, 0.5351655, 0.8586111, 1.182044, 1.828894", \
            "0.09473958, 0.1191409, 0.1609167, 0.2012044, 0.2801521, 0.3633036, 0.5360513, 0.8586095, 1.182042, 1.828895", \
            "0.1256135, 0.1523047, 0.1963124, 0.2378693, 0.3105954, 0.3867723, 0.5493671, 0.8605381, 1.182044, 1.828894", \
            "0.1529146, 0.1825598, 0.2299179, 0.2733371, 0.3479637, 0.4202444, 0.5729564, 0.8719971, 1.184972, 1.828894", \
            "0.1989434, 0.23461, 0.2899977, 0.3386971, 0.4188944, 0.49432, 0.6395889, 0.9155329, 1.211905, 1.833802" \
          );
        }
        cell_fall ("del_9x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00181109, 0.00418559, 0.00656009, 0.0108605, 0.0151609, 0.0237618, 0.0393387, 0.0549156, 0.0860695" \
          );
          values ( \
            "0.01811144, 0.02293443, 0.03115599, 0.0391107, 0.0532584, 0.06726374, 0.09511413, 0.1453417, 0.1954745, 0.2956422", \
            "0.02766803, 0.03234049, 0.04045056, 0.04839597, 0.06255332, 0.07656728, 0.1044219, 0.1546557, 0.2047979, 0.3049692", \
            "0.03924372, 0.04627962, 0.05659096, 0.06517028, 0.07921502, 0.09320219, 0.1210423, 0.1712667, 0.2213992, 0.3215671", \
            "0.04665625, 0.05557676, 0.06861566, 0.07943982, 0.0958752, 0.1100282, 0.1377934, 0.1879751, 0.2380873, 0.3382372", \
            "0.06041462, 0.0742802, 0.09461767, 0.1114473, 0.1368605, 0.1582936, 0.1942201, 0.2469376, 0.2968664, 0.3968399", \
            "0.06597224, 0.0835709, 0.1095375, 0.1310224, 0.1634172, 0.190689, 0.2362441, 0.3020686, 0.356135, 0.4557829", \
            "0.06662831, 0.08961865, 0.1235907, 0.1517448, 0.1941745, 0.2298302, 0.2892602, 0.3747249, 0.444553, 0.5592093", \
            "0.06096561, 0.08851745, 0.1292051, 0.1629443, 0.2138409, 0.2565776, 0.3277486, 0.42984, 0.5130326, 0.6491764", \
            "0.03948339, 0.07454681, 0.1265118, 0.1696592, 0.2348092, 0.289533, 0.3805881, 0.5109357, 0.6168316, 0.7894756" \
          );
        }
        fall_transition ("del_9x10") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00181109, 0.00418559, 0.00656009, 0.0108605, 0.0151609, 0.0237618, 0.0393387, 0.0549156, 0.0860695" \
          );
          values ( \
            "0.01327704, 0.01890133, 0.02892386, 0.03891358, 0.05702343, 0.07516002, 0.1114776, 0.1772874, 0.2431084, 0.3747514", \
            "0.01488108, 0.01967777, 0.02900086, 0.03880337, 0.05700009, 0.07515486, 0.1114736, 0.1772841, 0.2431088, 0.374752", \
            "0.02299481, 0.02810251, 0.03569408, 0.04353622, 0.05917649, 0.07594884, 0.1114737, 0.1772887, 0.2431071, 0.3747512", \
            "0.02977327, 0.03610063, 0.04532755, 0.05294125, 0.06627997, 0.08111793, 0.1135316, 0.1772903, 0.243111, 0.3747553", \
            "0.04926793, 0.05881774, 0.0725194, 0.08365186, 0.1004978, 0.1148101, 0.1401692, 0.1918532, 0.2496659, 0.3750169", \
            "0.0652771, 0.07762069, 0.09490936, 0.1088062, 0.1296622, 0.1472026, 0.1768943, 0.2225652, 0.2727012, 0.3858743", \
            "0.08972641, 0.1060277, 0.128617, 0.1466478, 0.173304, 0.1955673, 0.2328324, 0.2873506, 0.33307, 0.4285466", \
            "0.1113411, 0.1311207, 0.1583325, 0.1799212, 0.2116167, 0.2379209, 0.2816544, 0.3451137, 0.3978646, 0.4881956", \
            "0.1497919, 0.1756469, 0.2109393, 0.2386598, 0.2791019, 0.3123631, 0.3672394, 0.4460334, 0.5108926, 0.6189408" \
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
            "0.05117107, 0.06199609, 0.07257861, 0.09137288, 0.1098854, 0.1464875, 0.2121588, 0.277519, 0.4079192, 0.879411, 1.350642", \
            "0.05851702, 0.06910145, 0.07958874, 0.09840378, 0.1170486, 0.1539928, 0.2202107, 0.2859663, 0.4168602, 0.8890212, 1.360478", \
            "0.07623082, 0.0864766, 0.09672399, 0.1152262, 0.1336657, 0.1704054, 0.2365939, 0.3024713, 0.433669, 0.9065188, 1.378275", \
            "0.09435054, 0.1051358, 0.1151383, 0.1334067, 0.1516811, 0.188185, 0.2541418, 0.3199307, 0.45113, 0.9242739, 1.396238", \
            "0.1416595, 0.1580589, 0.1726786, 0.1960411, 0.2166904, 0.2532734, 0.3185062, 0.3838441, 0.5145671, 0.9875376, 1.459751", \
            "0.1783598, 0.1989096, 0.2171976, 0.2464098, 0.2721028, 0.31672, 0.3844756, 0.449402, 0.5795956, 1.051856, 1.523954", \
            "0.2319323, 0.2579623, 0.2812794, 0.3186048, 0.3514661, 0.4083957, 0.4935507, 0.5652757, 0.694949, 1.165751, 1.63734", \
            "0.278879, 0.3090289, 0.3362015, 0.3799461, 0.4186092, 0.4857109, 0.5859986, 0.670128, 0.8113696, 1.28065, 1.751588", \
            "0.3222434, 0.3557114, 0.3860108, 0.4350385, 0.4785691, 0.5543744, 0.6678738, 0.7630072, 0.9221933, 1.396204, 1.866422", \
            "0.3633521, 0.3996083, 0.4325461, 0.4860606, 0.5337734, 0.6171832, 0.74245, 0.8475165, 1.023055, 1.512249, 1.981703" \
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
            "0.05175318, 0.0654461, 0.07911202, 0.1038279, 0.1285236, 0.1778851, 0.2672238, 0.3565423, 0.5351543, 1.182036, 1.828893", \
            "0.05164117, 0.06539738, 0.07909509, 0.1038324, 0.1285335, 0.1778902, 0.2672306, 0.3565477, 0.5351521, 1.182032, 1.82889", \
            "0.05354489, 0.06601475, 0.07899104, 0.1037307, 0.1285146, 0.177896, 0.2672405, 0.3565569, 0.5351626, 1.182032, 1.828886", \
            "0.06062419, 0.07149779, 0.08312653, 0.1054194, 0.1288159, 0.1778698, 0.267242, 0.3565594, 0.5351668, 1.182038, 1.828888", \
            "0.08740229, 0.1003112, 0.1121359, 0.1295426, 0.148181, 0.188944, 0.2700479, 0.3565818, 0.5351711, 1.182044, 1.828894", \
            "0.1084908, 0.1235951, 0.1370976, 0.1591798, 0.1791968, 0.2144721, 0.2865125, 0.3656154, 0.5356683, 1.182042, 1.828895", \
            "0.1393693, 0.1582929, 0.1751004, 0.2019025, 0.2256472, 0.2676984, 0.3332551, 0.4019997, 0.5547283, 1.182043, 1.828893", \
            "0.1650612, 0.1873928, 0.2072007, 0.2386239, 0.2661842, 0.314166, 0.3877142, 0.4521259, 0.5909158, 1.184035, 1.828895", \
            "0.1876528, 0.2128438, 0.2352924, 0.2709863, 0.302165, 0.355977, 0.4370991, 0.5071685, 0.6373346, 1.198121, 1.828895", \
            "0.2083275, 0.2358953, 0.2606059, 0.3000947, 0.3346574, 0.3940758, 0.4827378, 0.5582456, 0.6899398, 1.222376, 1.832403" \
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
            "0.01534249, 0.01759617, 0.0197998, 0.02372544, 0.02760864, 0.03531649, 0.04919685, 0.06304098, 0.09069446, 0.1907702, 0.2908194", \
            "0.02374192, 0.02658041, 0.0290835, 0.03307386, 0.03700439, 0.04477711, 0.05872682, 0.07261072, 0.1003064, 0.2004318, 0.3004961", \
            "0.03174145, 0.03623949, 0.04019649, 0.04642863, 0.0518484, 0.06114522, 0.07536164, 0.08924839, 0.1169566, 0.2171089, 0.3171836", \
            "0.03622209, 0.04200854, 0.04710209, 0.05511262, 0.06206044, 0.07393316, 0.09142902, 0.1060167, 0.1336782, 0.2337941, 0.3338617", \
            "0.04218009, 0.05129693, 0.05933331, 0.07199807, 0.08298601, 0.1016872, 0.1290899, 0.1516873, 0.188969, 0.2925025, 0.3924198", \
            "0.04155534, 0.05324835, 0.06354264, 0.07977218, 0.09383147, 0.117818, 0.1529089, 0.1817762, 0.2292036, 0.3516381, 0.4513109", \
            "0.03340901, 0.04877862, 0.06231039, 0.08360065, 0.1020837, 0.1335748, 0.1796421, 0.217503, 0.2795288, 0.438441, 0.5544435", \
            "0.02032782, 0.03878559, 0.05500781, 0.08057593, 0.1027541, 0.1405693, 0.1958693, 0.2412957, 0.3156664, 0.5054845, 0.6433353", \
            "0.004278282, 0.02542865, 0.04403253, 0.07336274, 0.0988086, 0.1422038, 0.2056717, 0.2577924, 0.3430952, 0.5603713, 0.7176277", \
            "-0.01380649, 0.00975698, 0.03051538, 0.06324833, 0.0916561, 0.1401078, 0.2109864, 0.2691997, 0.3644487, 0.606754, 0.7817254" \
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
            "0.009454077, 0.01221791, 0.01498348, 0.01999393, 0.02500645, 0.03503497, 0.05319919, 0.07136353, 0.1076941, 0.2392899, 0.370887", \
            "0.01266058, 0.01463106, 0.01679475, 0.02104493, 0.02556356, 0.03508908, 0.05320073, 0.0713651, 0.1076954, 0.2392906, 0.3708875", \
            "0.02058318, 0.02339324, 0.02591832, 0.03003657, 0.03365356, 0.0409366, 0.05602758, 0.07249541, 0.1077005, 0.2392942, 0.3708886", \
            "0.02736248, 0.03076904, 0.03388088, 0.03886666, 0.04329573, 0.05109143, 0.06389428, 0.0782744, 0.1101747, 0.239299, 0.3708915", \
            "0.04688482, 0.0521822, 0.05681017, 0.06419298, 0.07059262, 0.08177149, 0.09864729, 0.1130508, 0.1381131, 0.2463205, 0.3712206", \
            "0.06321677, 0.06997922, 0.07586772, 0.08517176, 0.09322955, 0.1071428, 0.1279016, 0.1454227, 0.175137, 0.2699782, 0.3825063", \
            "0.08833568, 0.09717306, 0.1048747, 0.1169608, 0.1274531, 0.1453597, 0.1718366, 0.1939698, 0.2311188, 0.3313224, 0.4258708", \
            "0.1109451, 0.1215402, 0.1307849, 0.1452384, 0.1577468, 0.1790699, 0.2104766, 0.2365605, 0.280063, 0.3960952, 0.486193", \
            "0.1319879, 0.1441577, 0.1547479, 0.1713187, 0.1856367, 0.210005, 0.2457554, 0.2753861, 0.3245909, 0.4547734, 0.5536443", \
            "0.151957, 0.1655251, 0.1773677, 0.1958522, 0.2118183, 0.2389601, 0.2787032, 0.3115726, 0.3659932, 0.5091342, 0.617132" \
          );
        }
      }
    }
  }
}
