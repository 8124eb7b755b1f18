/* written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner tt at commit a2890a22a9b4 */
library ("sky130_fd_sc_hd__mux2_1__tt") {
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
  lu_table_template ("del_5x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
    );
  }
  lu_table_template ("del_6x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
    );
  }
  lu_table_template ("del_7x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
    );
  }
  cell ("sky130_fd_sc_hd__mux2_1") {
    area : 11.2608;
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
    pin ("A0") {
      direction : "input";
      capacitance : 0.001800181111;
      rise_capacitance : 0.001799324167;
      fall_capacitance : 0.001801038056;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("A1") {
      direction : "input";
      capacitance : 0.002187873472;
      rise_capacitance : 0.002187192778;
      fall_capacitance : 0.002188554167;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("S") {
      direction : "input";
      capacitance : 0.003745214028;
      rise_capacitance : 0.003750103333;
      fall_capacitance : 0.003740324722;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("X") {
      direction : "output";
      function : "(A0&!S)|(A1&S)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "A0";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.09498596, 0.1115728, 0.1702301, 0.3991572, 1.377849", \
            "0.1038668, 0.1203959, 0.1790264, 0.4079964, 1.386689", \
            "0.1348936, 0.1509662, 0.209361, 0.43851, 1.417474", \
            "0.1760033, 0.1926288, 0.2515133, 0.4807876, 1.46004", \
            "0.2027732, 0.2201357, 0.2796497, 0.509714, 1.48905", \
            "0.2520168, 0.2728473, 0.336257, 0.5668174, 1.547019", \
            "0.2699561, 0.2942081, 0.3628228, 0.5941358, 1.57474" \
          );
        }
        rise_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.02920141, 0.04799023, 0.11821, 0.437952, 1.831987", \
            "0.02920492, 0.04800409, 0.1182161, 0.4379522, 1.831987", \
            "0.02936301, 0.04830772, 0.118346, 0.4379551, 1.831988", \
            "0.03236293, 0.0481749, 0.1201404, 0.4380194, 1.831988", \
            "0.035397, 0.05056175, 0.1221236, 0.4386957, 1.83199", \
            "0.04652024, 0.06068197, 0.1289612, 0.4404904, 1.832335", \
            "0.05588335, 0.07057278, 0.1375136, 0.441069, 1.833364" \
          );
        }
        cell_fall ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.2580076, 0.2771588, 0.3283323, 0.4598656, 0.8982606", \
            "0.2644508, 0.2835793, 0.3347638, 0.4663156, 0.9047117", \
            "0.2957845, 0.3148974, 0.3660161, 0.4975529, 0.9359462", \
            "0.3596318, 0.3787295, 0.4297996, 0.5613312, 0.9997739", \
            "0.4259425, 0.4450199, 0.4960278, 0.6275767, 1.06608", \
            "0.6322639, 0.6545424, 0.7109065, 0.8472249, 1.286707", \
            "0.7926142, 0.8182177, 0.8819704, 1.025563, 1.469441" \
          );
        }
        fall_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.04476496, 0.05582691, 0.09030287, 0.2114304, 0.7498275", \
            "0.04476893, 0.05582109, 0.09030194, 0.211427, 0.7498271", \
            "0.04481585, 0.05585277, 0.09035046, 0.2114552, 0.7498259", \
            "0.0448805, 0.05594898, 0.09046444, 0.2115144, 0.7498311", \
            "0.04497202, 0.05601725, 0.09056953, 0.2115634, 0.7498338", \
            "0.05726309, 0.06837702, 0.1005749, 0.2169514, 0.7503824", \
            "0.06914657, 0.08159185, 0.1142636, 0.2263057, 0.7536823" \
          );
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "!A1&!S";
        sdf_cond : "A1 == 1'b0 && S == 1'b0";
        cell_rise ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.09498596, 0.1110462, 0.1681567, 0.3970659, 1.376052", \
            "0.1038668, 0.1199244, 0.1770168, 0.4059548, 1.384942", \
            "0.1348936, 0.1508432, 0.2076736, 0.4366977, 1.415921", \
            "0.1760033, 0.1926288, 0.2503427, 0.4793693, 1.458865", \
            "0.2027732, 0.2201357, 0.278351, 0.5080572, 1.487632", \
            "0.2520168, 0.2728473, 0.3340635, 0.5636841, 1.544154", \
            "0.2699561, 0.2942081, 0.3597942, 0.5892843, 1.570224" \
          );
        }
        rise_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.02920141, 0.04557278, 0.1168636, 0.4381312, 1.832209", \
            "0.02920492, 0.04557906, 0.1168657, 0.4381314, 1.832209", \
            "0.02936301, 0.04570981, 0.1169048, 0.4381307, 1.832209", \
            "0.03236293, 0.0481749, 0.1182419, 0.4381402, 1.832207", \
            "0.035397, 0.05056175, 0.1195743, 0.4387354, 1.832204", \
            "0.04652024, 0.06068197, 0.1238257, 0.4402637, 1.832538", \
            "0.05588335, 0.07057278, 0.1294997, 0.4403963, 1.833573" \
          );
        }
        cell_fall ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.2224662, 0.2417903, 0.2968314, 0.4374682, 0.8825793", \
            "0.2281796, 0.2474741, 0.3025225, 0.4431803, 0.8882876", \
            "0.2597358, 0.2789949, 0.3339656, 0.4746022, 0.9196887", \
            "0.3242445, 0.3434879, 0.3983835, 0.5390434, 0.9841744", \
            "0.3905558, 0.409788, 0.4646899, 0.605486, 1.050681", \
            "0.5816789, 0.6047993, 0.667503, 0.8166643, 1.264261", \
            "0.7293601, 0.7555819, 0.8262639, 0.9863191, 1.440483" \
          );
        }
        fall_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.04316726, 0.05608432, 0.09657559, 0.2211578, 0.7529132", \
            "0.04317145, 0.05608663, 0.09658992, 0.2211589, 0.7529127", \
            "0.04322825, 0.05614175, 0.0966831, 0.2212043, 0.7529112", \
            "0.0432887, 0.05627165, 0.09689024, 0.2212874, 0.7529152", \
            "0.04393561, 0.05674795, 0.09730291, 0.2214705, 0.7529353", \
            "0.05860203, 0.07205243, 0.1121281, 0.2307686, 0.7543065", \
            "0.07034404, 0.08517679, 0.128443, 0.2439481, 0.7592295" \
          );
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "A1&!S";
        sdf_cond : "A1 == 1'b1 && S == 1'b0";
        cell_rise ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.09437768, 0.1115728, 0.1702301, 0.3991572, 1.377849", \
            "0.103208, 0.1203959, 0.1790264, 0.4079964, 1.386689", \
            "0.1338896, 0.1509662, 0.209361, 0.43851, 1.417474", \
            "0.1738631, 0.1919109, 0.2515133, 0.4807876, 1.46004", \
            "0.1998519, 0.2190241, 0.2796497, 0.509714, 1.48905", \
            "0.2466811, 0.2705558, 0.336257, 0.5668174, 1.547019", \
            "0.2628934, 0.2907433, 0.3628228, 0.5941358, 1.57474" \
          );
        }
        rise_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.03172698, 0.04799023, 0.11821, 0.437952, 1.831987", \
            "0.0317339, 0.04800409, 0.1182161, 0.4379522, 1.831987", \
            "0.03210068, 0.04830772, 0.118346, 0.4379551, 1.831988", \
            "0.03640504, 0.05171802, 0.1201404, 0.4380194, 1.831988", \
            "0.0407935, 0.05527759, 0.1221236, 0.4386957, 1.83199", \
            "0.05477109, 0.06870719, 0.1289612, 0.4404904, 1.832335", \
            "0.06536785, 0.08086112, 0.1375136, 0.441069, 1.833364" \
          );
        }
        cell_fall ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.2580076, 0.2771588, 0.3283323, 0.4598656, 0.8982606", \
            "0.2644508, 0.2835793, 0.3347638, 0.4663156, 0.9047117", \
            "0.2957845, 0.3148974, 0.3660161, 0.4975529, 0.9359462", \
            "0.3596318, 0.3787295, 0.4297996, 0.5613312, 0.9997739", \
            "0.4259425, 0.4450199, 0.4960278, 0.6275767, 1.06608", \
            "0.6322639, 0.6545424, 0.7109065, 0.8472249, 1.286707", \
            "0.7926142, 0.8182177, 0.8819704, 1.025563, 1.469441" \
          );
        }
        fall_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.04476496, 0.05582691, 0.09030287, 0.2114304, 0.7498275", \
            "0.04476893, 0.05582109, 0.09030194, 0.211427, 0.7498271", \
            "0.04481585, 0.05585277, 0.09035046, 0.2114552, 0.7498259", \
            "0.0448805, 0.05594898, 0.09046444, 0.2115144, 0.7498311", \
            "0.04497202, 0.05601725, 0.09056953, 0.2115634, 0.7498338", \
            "0.05726309, 0.06837702, 0.1005749, 0.2169514, 0.7503824", \
            "0.06914657, 0.08159185, 0.1142636, 0.2263057, 0.7536823" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.09778045, 0.1142571, 0.1729391, 0.401879, 1.380555", \
            "0.1064663, 0.1228665, 0.1815233, 0.410515, 1.389187", \
            "0.1372323, 0.1531859, 0.2115625, 0.4407309, 1.419683", \
            "0.1785561, 0.1952086, 0.2538983, 0.483199, 1.462452", \
            "0.2054555, 0.2228052, 0.2819992, 0.5122784, 1.491616", \
            "0.2550999, 0.2758735, 0.3386587, 0.5694775, 1.549939", \
            "0.2734055, 0.2975972, 0.3653728, 0.5968698, 1.577926" \
          );
        }
        rise_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.02922467, 0.04803722, 0.1182117, 0.43795, 1.831987", \
            "0.02922709, 0.04804883, 0.1182167, 0.4379502, 1.831987", \
            "0.02935064, 0.04568137, 0.1183555, 0.4379559, 1.831988", \
            "0.0324162, 0.04833264, 0.1203199, 0.4380326, 1.83199", \
            "0.03552224, 0.05069649, 0.1223743, 0.4388145, 1.831988", \
            "0.04651012, 0.06050002, 0.1291277, 0.4408985, 1.832406", \
            "0.05569857, 0.07045998, 0.1376089, 0.4413699, 1.833681" \
          );
        }
        cell_fall ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.2673994, 0.2865852, 0.337815, 0.4693598, 0.9077506", \
            "0.2728184, 0.2919698, 0.3431994, 0.4747682, 0.9131644", \
            "0.3026861, 0.3218079, 0.3729685, 0.5045176, 0.9429105", \
            "0.3658402, 0.3849413, 0.4360528, 0.5675873, 1.006029", \
            "0.4319041, 0.4509971, 0.5020525, 0.6336023, 1.072105", \
            "0.6383143, 0.6605953, 0.7170387, 0.8535955, 1.293129", \
            "0.7987253, 0.8243593, 0.8881395, 1.031949, 1.476399" \
          );
        }
        fall_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.04483112, 0.05589153, 0.09034709, 0.2114222, 0.7498484", \
            "0.04483622, 0.05589133, 0.09034762, 0.2114194, 0.7498478", \
            "0.04486465, 0.05593275, 0.09039534, 0.2114393, 0.7498487", \
            "0.04487898, 0.05603469, 0.09047817, 0.2114908, 0.7498559", \
            "0.04503906, 0.056089, 0.09064383, 0.2115569, 0.7498542", \
            "0.05729797, 0.0684062, 0.100704, 0.2171531, 0.7504236", \
            "0.06915684, 0.08162023, 0.11437, 0.2266977, 0.754118" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "!A0&S";
        sdf_cond : "A0 == 1'b0 && S == 1'b1";
        cell_rise ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.09778045, 0.1138393, 0.1709574, 0.39991, 1.378921", \
            "0.1064663, 0.1225231, 0.179625, 0.4086124, 1.387621", \
            "0.1372323, 0.1531859, 0.2100274, 0.4390901, 1.418335", \
            "0.1785561, 0.1952086, 0.2530397, 0.4821024, 1.461632", \
            "0.2054555, 0.2228052, 0.2811176, 0.5110378, 1.490646", \
            "0.2550999, 0.2758735, 0.337095, 0.5669699, 1.547709", \
            "0.2734055, 0.2975972, 0.363099, 0.5927634, 1.574165" \
          );
        }
        rise_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.02922467, 0.04558519, 0.1168739, 0.4381625, 1.832242", \
            "0.02922709, 0.04559246, 0.1168755, 0.4381627, 1.832242", \
            "0.02935064, 0.04568137, 0.1169043, 0.43816, 1.832242", \
            "0.0324162, 0.04833264, 0.1183552, 0.4381735, 1.832239", \
            "0.03552224, 0.05069649, 0.1197881, 0.4388735, 1.832236", \
            "0.04651012, 0.06050002, 0.1238205, 0.4406879, 1.832627", \
            "0.05569857, 0.07045998, 0.1294861, 0.4406883, 1.833903" \
          );
        }
        cell_fall ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.2306439, 0.2499763, 0.3051322, 0.4465542, 0.8923229", \
            "0.2351897, 0.2544788, 0.3096301, 0.45107, 0.8968376", \
            "0.2654306, 0.2846844, 0.3397371, 0.4811518, 0.9268907", \
            "0.3294265, 0.3486571, 0.4036363, 0.5450731, 0.9908607", \
            "0.3956498, 0.4148635, 0.4698366, 0.6114059, 1.057254", \
            "0.5866525, 0.6097718, 0.6725656, 0.8229253, 1.27133", \
            "0.7342096, 0.7604334, 0.8311501, 0.9924933, 1.448139" \
          );
        }
        fall_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.04314286, 0.05603819, 0.09689406, 0.2219876, 0.753251", \
            "0.04314894, 0.05604035, 0.09690832, 0.2219865, 0.7532498", \
            "0.04320127, 0.05609614, 0.09701118, 0.2220419, 0.7532466", \
            "0.04325477, 0.05623005, 0.09722934, 0.2221396, 0.7532578", \
            "0.04385453, 0.05666066, 0.0976215, 0.2222987, 0.7532722", \
            "0.0585934, 0.0720321, 0.1126133, 0.2320729, 0.7547209", \
            "0.07035554, 0.08516553, 0.1288939, 0.2455625, 0.7601746" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "A0&S";
        sdf_cond : "A0 == 1'b1 && S == 1'b1";
        cell_rise ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.09704638, 0.1142571, 0.1729391, 0.401879, 1.380555", \
            "0.1056609, 0.1228665, 0.1815233, 0.410515, 1.389187", \
            "0.1360484, 0.1531487, 0.2115625, 0.4407309, 1.419683", \
            "0.1760225, 0.1941418, 0.2538983, 0.483199, 1.462452", \
            "0.2020166, 0.2212431, 0.2819992, 0.5122784, 1.491616", \
            "0.2490227, 0.2729074, 0.3386587, 0.5694775, 1.549939", \
            "0.2653777, 0.2932516, 0.3653728, 0.5968698, 1.577926" \
          );
        }
        rise_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.03180618, 0.04803722, 0.1182117, 0.43795, 1.831987", \
            "0.03181255, 0.04804883, 0.1182167, 0.4379502, 1.831987", \
            "0.03217075, 0.04836257, 0.1183555, 0.4379559, 1.831988", \
            "0.03639777, 0.05193803, 0.1203199, 0.4380326, 1.83199", \
            "0.04072245, 0.05546088, 0.1223743, 0.4388145, 1.831988", \
            "0.05469768, 0.06880601, 0.1291277, 0.4408985, 1.832406", \
            "0.0655839, 0.08100835, 0.1376089, 0.4413699, 1.833681" \
          );
        }
        cell_fall ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.2673994, 0.2865852, 0.337815, 0.4693598, 0.9077506", \
            "0.2728184, 0.2919698, 0.3431994, 0.4747682, 0.9131644", \
            "0.3026861, 0.3218079, 0.3729685, 0.5045176, 0.9429105", \
            "0.3658402, 0.3849413, 0.4360528, 0.5675873, 1.006029", \
            "0.4319041, 0.4509971, 0.5020525, 0.6336023, 1.072105", \
            "0.6383143, 0.6605953, 0.7170387, 0.8535955, 1.293129", \
            "0.7987253, 0.8243593, 0.8881395, 1.031949, 1.476399" \
          );
        }
        fall_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.04483112, 0.05589153, 0.09034709, 0.2114222, 0.7498484", \
            "0.04483622, 0.05589133, 0.09034762, 0.2114194, 0.7498478", \
            "0.04486465, 0.05593275, 0.09039534, 0.2114393, 0.7498487", \
            "0.04487898, 0.05603469, 0.09047817, 0.2114908, 0.7498559", \
            "0.04503906, 0.056089, 0.09064383, 0.2115569, 0.7498542", \
            "0.05729797, 0.0684062, 0.100704, 0.2171531, 0.7504236", \
            "0.06915684, 0.08162023, 0.11437, 0.2266977, 0.754118" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.1036542, 0.1197123, 0.1768308, 0.4057516, 1.384706", \
            "0.1116015, 0.1276585, 0.1847711, 0.413727, 1.392673", \
            "0.1368578, 0.1528566, 0.2097962, 0.4388435, 1.417954", \
            "0.1977455, 0.2151199, 0.2736489, 0.5035496, 1.48306", \
            "0.2489788, 0.2690275, 0.3304111, 0.5606196, 1.54112", \
            "0.2708411, 0.293813, 0.3588211, 0.5892787, 1.570341" \
          );
        }
        rise_transition ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.02922449, 0.04558559, 0.1168734, 0.4381621, 1.83224", \
            "0.02922814, 0.045594, 0.1168743, 0.4381624, 1.832241", \
            "0.02940537, 0.04568344, 0.1169151, 0.4381631, 1.832242", \
            "0.0340655, 0.04990295, 0.119503, 0.4388017, 1.832256", \
            "0.04268094, 0.05773152, 0.1233447, 0.4402071, 1.832617", \
            "0.05072063, 0.06592226, 0.1281303, 0.4404783, 1.833554" \
          );
        }
        cell_fall ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.2824263, 0.3016217, 0.3529671, 0.4848845, 0.9237552", \
            "0.2893194, 0.3085066, 0.3598862, 0.491852, 0.9307607", \
            "0.3181251, 0.3372905, 0.3886454, 0.5206944, 0.9597659", \
            "0.4283973, 0.447519, 0.4987688, 0.6308289, 1.070026", \
            "0.5984312, 0.6198, 0.6755421, 0.8131321, 1.254104", \
            "0.740826, 0.7642285, 0.8243883, 0.9680503, 1.414058" \
          );
        }
        fall_transition ("del_6x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.04476396, 0.05582529, 0.09029195, 0.2114235, 0.7498249", \
            "0.044767, 0.05582133, 0.09029443, 0.2114217, 0.7498246", \
            "0.04479388, 0.0558662, 0.09034295, 0.2114508, 0.7498254", \
            "0.04498973, 0.05610006, 0.09059155, 0.211539, 0.7498367", \
            "0.05313549, 0.06457511, 0.09905287, 0.2178282, 0.7507556", \
            "0.06052878, 0.07261652, 0.107777, 0.2258704, 0.7547072" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_5x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.1732743, 0.1894137, 0.2465421, 0.4755673, 1.45498", \
            "0.1825236, 0.1986579, 0.2557867, 0.4848136, 1.46423", \
            "0.223432, 0.2395556, 0.2966689, 0.5256984, 1.505068", \
            "0.3459157, 0.3620059, 0.4190776, 0.6481733, 1.627567", \
            "0.6103561, 0.626803, 0.6840926, 0.9129792, 1.892096" \
          );
        }
        rise_transition ("del_5x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.02949116, 0.04582266, 0.1169759, 0.4381341, 1.8322", \
            "0.02949277, 0.04582613, 0.1169758, 0.4381369, 1.832209", \
            "0.02957426, 0.0458916, 0.1169839, 0.4381396, 1.832211", \
            "0.02979586, 0.04607138, 0.1170755, 0.4381494, 1.832212", \
            "0.03098025, 0.04716671, 0.1174849, 0.4376524, 1.831962" \
          );
        }
        cell_fall ("del_5x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.2784104, 0.2975205, 0.3485816, 0.4800016, 0.918335", \
            "0.2887184, 0.3078569, 0.3589984, 0.49048, 0.9288915", \
            "0.3119896, 0.3311192, 0.3822968, 0.5138281, 0.9522411", \
            "0.3441147, 0.3628825, 0.413654, 0.5449956, 0.9833802", \
            "0.3552711, 0.3743017, 0.4252112, 0.5561143, 0.99231" \
          );
        }
        fall_transition ("del_5x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00215659, 0.00930175, 0.0401201, 0.173045" \
          );
          values ( \
            "0.04481298, 0.05587129, 0.09033798, 0.2113858, 0.7497265", \
            "0.04483478, 0.05589035, 0.09036296, 0.2114283, 0.7498388", \
            "0.04486156, 0.05593443, 0.09039305, 0.2114461, 0.7498464", \
            "0.04377596, 0.0549325, 0.08979054, 0.2112682, 0.7498351", \
            "0.04466669, 0.05568416, 0.08994987, 0.2104372, 0.7463355" \
          );
        }
      }
    }
  }
}
