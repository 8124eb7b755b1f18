/* written by lutrim char --kit sky130 --corner ref at commit 38ba0f4814a6 */
library ("sky130_fd_sc_hd__nand2_1__ref") {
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
  lu_table_template ("del_9x8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00103352, 0.00213634, 0.00441591, 0.00912787, 0.0188677, 0.0390004, 0.166636" \
    );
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
      capacitance : 0.002434198611;
      rise_capacitance : 0.002433382778;
      fall_capacitance : 0.002435014444;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.002364834722;
      rise_capacitance : 0.002376031667;
      fall_capacitance : 0.002353637778;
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
            "0.03557748, 0.04120555, 0.05241722, 0.074773, 0.1199281, 0.2123334, 0.402687, 0.7957784, 1.608116", \
            "0.04603788, 0.05154751, 0.06276595, 0.0854356, 0.1311706, 0.224147, 0.4149069, 0.8082388, 1.620704", \
            "0.06074623, 0.06606676, 0.07703121, 0.09950898, 0.1453153, 0.2386098, 0.4297125, 0.8232868, 1.635894", \
            "0.08679368, 0.09344952, 0.1051844, 0.1272348, 0.172739, 0.2660994, 0.4575387, 0.8514493, 1.664285", \
            "0.1262156, 0.1356456, 0.1523001, 0.1798493, 0.2255892, 0.3185349, 0.5100342, 0.904277, 1.71743", \
            "0.1864712, 0.2000829, 0.2240043, 0.2631076, 0.3233905, 0.4183286, 0.609284, 1.003553, 1.81701", \
            "0.2794905, 0.2991492, 0.3337199, 0.3901019, 0.4760995, 0.6019818, 0.7968443, 1.190357, 2.003751", \
            "0.3443218, 0.3678272, 0.4092819, 0.4770354, 0.5802571, 0.7303763, 0.9459249, 1.338623, 2.151638", \
            "0.4263873, 0.454299, 0.5037739, 0.5850355, 0.709056, 0.8887844, 1.143756, 1.542061, 2.354316" \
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
            "0.03005435, 0.03716628, 0.05186724, 0.08225201, 0.1450615, 0.2748884, 0.543242, 1.097942, 2.24453", \
            "0.0300589, 0.03716826, 0.05186968, 0.08225565, 0.1450628, 0.2748883, 0.5432434, 1.097942, 2.244529", \
            "0.03200683, 0.03821181, 0.05189669, 0.08226044, 0.1450677, 0.2748902, 0.5432434, 1.097943, 2.244529", \
            "0.04200416, 0.04669348, 0.05778572, 0.0841076, 0.1450744, 0.2748965, 0.543245, 1.097943, 2.244529", \
            "0.06122154, 0.06704917, 0.0779168, 0.09842571, 0.150485, 0.2749097, 0.5432552, 1.097945, 2.244529", \
            "0.09050682, 0.09851373, 0.1127842, 0.1370566, 0.1794375, 0.2857191, 0.5432535, 1.097945, 2.244529", \
            "0.1352154, 0.1467594, 0.1669037, 0.1999059, 0.2521262, 0.34013, 0.5615368, 1.097943, 2.244529", \
            "0.1651337, 0.179204, 0.2036001, 0.2430412, 0.3039508, 0.3981762, 0.5958489, 1.101343, 2.244529", \
            "0.2015496, 0.2186345, 0.2483504, 0.2960204, 0.3682418, 0.4766071, 0.6593061, 1.125498, 2.244529" \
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
            "0.0234413, 0.02665062, 0.03314712, 0.04634397, 0.07335959, 0.128994, 0.2438499, 0.4811888, 0.9717407", \
            "0.03119004, 0.03445644, 0.04108099, 0.05446678, 0.08166803, 0.1374328, 0.2523718, 0.4897529, 0.9803261", \
            "0.03878573, 0.04317298, 0.05105268, 0.06469477, 0.09197082, 0.1478263, 0.2628295, 0.5002532, 0.9908472", \
            "0.04698904, 0.05306632, 0.0639481, 0.08224155, 0.1115761, 0.1674266, 0.2824736, 0.5199329, 1.010553", \
            "0.054123, 0.06263179, 0.07779975, 0.1031632, 0.1432076, 0.2045662, 0.3194477, 0.5568615, 1.04747", \
            "0.05565342, 0.06767331, 0.08906318, 0.1245906, 0.1802083, 0.2639535, 0.3893335, 0.6262973, 1.116709", \
            "0.04123351, 0.0584137, 0.08885471, 0.1391524, 0.2172291, 0.3335659, 0.5037243, 0.7573233, 1.24679", \
            "0.02215573, 0.04267287, 0.07901935, 0.1390277, 0.2319093, 0.3695999, 0.5697245, 0.8602811, 1.350064", \
            "-0.009990203, 0.0144478, 0.05781675, 0.1294352, 0.2401256, 0.4035363, 0.6396382, 0.9797492, 1.492005" \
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
            "0.01790611, 0.02191984, 0.0302074, 0.04732211, 0.08267774, 0.1557427, 0.3067548, 0.6188973, 1.264107", \
            "0.01920576, 0.02271511, 0.03038077, 0.04732029, 0.0826807, 0.1557434, 0.306756, 0.6188982, 1.264106", \
            "0.02544697, 0.02862253, 0.03478915, 0.04927697, 0.08270374, 0.1557466, 0.3067586, 0.6189001, 1.264107", \
            "0.03521621, 0.03926956, 0.04694367, 0.06021979, 0.08837032, 0.1560948, 0.3067632, 0.6189008, 1.264109", \
            "0.05103776, 0.0563937, 0.06598976, 0.08271902, 0.1109038, 0.1677338, 0.3073674, 0.61891, 1.264112", \
            "0.07588419, 0.0830545, 0.09588869, 0.1175845, 0.1529836, 0.2106869, 0.3284433, 0.6194163, 1.26411", \
            "0.1143968, 0.1244715, 0.142199, 0.1715581, 0.2181228, 0.2909867, 0.4074554, 0.6547291, 1.264181", \
            "0.140975, 0.1529951, 0.1740463, 0.208618, 0.2627897, 0.3461799, 0.4763319, 0.7066376, 1.276696", \
            "0.1740746, 0.1884442, 0.2135916, 0.2545907, 0.3180933, 0.4144422, 0.5617674, 0.7966235, 1.319454" \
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
            "0.0005, 0.00103352, 0.00213634, 0.00441591, 0.00912787, 0.0188677, 0.0390004, 0.166636" \
          );
          values ( \
            "0.04734876, 0.05265452, 0.06345362, 0.08543202, 0.1303623, 0.2226701, 0.4130044, 1.618465", \
            "0.05837967, 0.06374969, 0.07468014, 0.09688463, 0.1420918, 0.2346642, 0.4251858, 1.630807", \
            "0.07305603, 0.07838891, 0.08927894, 0.1114879, 0.156792, 0.2495268, 0.4402144, 1.646019", \
            "0.1014925, 0.1067505, 0.117501, 0.1395684, 0.1847976, 0.2776029, 0.4684506, 1.674524", \
            "0.1476591, 0.155115, 0.1689526, 0.1931224, 0.2380427, 0.330664, 0.5215395, 1.727898", \
            "0.2181767, 0.228815, 0.2484159, 0.2824331, 0.3377689, 0.4309035, 0.6214424, 1.827871", \
            "0.3261624, 0.3414565, 0.36965, 0.4184385, 0.4969868, 0.6167167, 0.8094972, 2.015182", \
            "0.4006063, 0.418943, 0.4528023, 0.5113733, 0.6055116, 0.7480937, 0.9587246, 2.163403", \
            "0.493852, 0.5157519, 0.5563125, 0.6265975, 0.739619, 0.9101469, 1.158332, 2.366418" \
          );
        }
        rise_transition ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103352, 0.00213634, 0.00441591, 0.00912787, 0.0188677, 0.0390004, 0.166636" \
          );
          values ( \
            "0.03989758, 0.04706681, 0.06185612, 0.0923702, 0.1553593, 0.285395, 0.5539832, 2.255745", \
            "0.0399019, 0.04706689, 0.06185764, 0.09237209, 0.155352, 0.2853961, 0.5539842, 2.255745", \
            "0.04012326, 0.04707104, 0.06186193, 0.09237238, 0.1553535, 0.2853899, 0.553985, 2.255748", \
            "0.0463064, 0.05216848, 0.0648997, 0.09308219, 0.1553659, 0.2853921, 0.5539819, 2.255749", \
            "0.06478664, 0.07052797, 0.08092091, 0.104188, 0.1590669, 0.2854066, 0.5539861, 2.255749", \
            "0.09451941, 0.1021137, 0.1160598, 0.1401187, 0.1846179, 0.2943532, 0.5539864, 2.25575", \
            "0.1406242, 0.1514466, 0.170748, 0.2031558, 0.2551608, 0.3453481, 0.5704951, 2.25575", \
            "0.1718276, 0.1849178, 0.2081592, 0.2466096, 0.3070574, 0.4012175, 0.6033494, 2.25575", \
            "0.2098217, 0.2257352, 0.2539266, 0.3001707, 0.3715499, 0.4797179, 0.6649663, 2.25575" \
          );
        }
        cell_fall ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103352, 0.00213634, 0.00441591, 0.00912787, 0.0188677, 0.0390004, 0.166636" \
          );
          values ( \
            "0.02783966, 0.03099307, 0.0374199, 0.05055122, 0.07752012, 0.1331266, 0.2479675, 0.9758467", \
            "0.03548012, 0.03871671, 0.0452701, 0.05855948, 0.08567285, 0.1413775, 0.2562819, 0.9842088", \
            "0.04296598, 0.0467546, 0.05399507, 0.06753803, 0.09479925, 0.1506246, 0.2656039, 0.9935993", \
            "0.05250299, 0.05743948, 0.06655162, 0.08272992, 0.1115531, 0.1676556, 0.2828215, 1.010981", \
            "0.06246822, 0.06937295, 0.08195374, 0.1034414, 0.1388558, 0.1990715, 0.3147527, 1.043367", \
            "0.06868955, 0.07867974, 0.09665468, 0.1269234, 0.175059, 0.2498723, 0.3737067, 1.103725", \
            "0.06140507, 0.07616541, 0.1024848, 0.1462406, 0.2145063, 0.3168033, 0.4703974, 1.215934", \
            "0.04672851, 0.0647921, 0.09686446, 0.1498653, 0.2318671, 0.353411, 0.5315224, 1.303962", \
            "0.01942463, 0.04153223, 0.0807102, 0.1451324, 0.2440882, 0.3893452, 0.5989937, 1.42347" \
          );
        }
        fall_transition ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103352, 0.00213634, 0.00441591, 0.00912787, 0.0188677, 0.0390004, 0.166636" \
          );
          values ( \
            "0.01791549, 0.02192348, 0.03020716, 0.04732269, 0.08267812, 0.1557425, 0.3067549, 1.264107", \
            "0.01837852, 0.02217852, 0.03026696, 0.04732895, 0.08268049, 0.1557438, 0.3067565, 1.264106", \
            "0.02195428, 0.02526028, 0.03247314, 0.04831099, 0.08271706, 0.1557475, 0.3067576, 1.264107", \
            "0.02956669, 0.03312893, 0.04027173, 0.05452116, 0.08585461, 0.1560561, 0.3067642, 1.264109", \
            "0.04298334, 0.04725105, 0.05539876, 0.07045762, 0.09973225, 0.1627921, 0.3073747, 1.26411", \
            "0.0645474, 0.07008449, 0.08029593, 0.09851946, 0.1304766, 0.1901608, 0.3198595, 1.264113", \
            "0.0997813, 0.1070109, 0.120376, 0.1437781, 0.1829585, 0.2490858, 0.3711248, 1.264629", \
            "0.1251757, 0.1335093, 0.1488789, 0.175667, 0.2200802, 0.2928006, 0.4190839, 1.272964", \
            "0.1579031, 0.1674553, 0.1851558, 0.216041, 0.2668613, 0.3483447, 0.4832671, 1.298496" \
          );
        }
      }
    }
  }
}
