/* written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner tt at commit a2890a22a9b4 */
library ("sky130_fd_sc_hd__dfrtp_1__tt") {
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
      "0.0005, 0.00216227, 0.00935083, 0.040438, 0.174876" \
    );
  }
  lu_table_template ("del_6x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00216227, 0.00575655, 0.00935083, 0.0248944, 0.040438, 0.174876" \
    );
  }
  lu_table_template ("vio_3x3") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.5, 1.5" \
    );
    index_2 ( \
      "0.01, 0.5, 1.5" \
    );
  }
  lu_table_template ("width_3") {
    variable_1 : related_pin_transition;
    index_1 ( \
      "0.01, 0.5, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfrtp_1") {
    area : 25.024;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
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
    pin ("CLK") {
      direction : "input";
      capacitance : 0.002071001111;
      rise_capacitance : 0.002070888889;
      fall_capacitance : 0.002071113333;
      clock : "true";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        rise_constraint ("width_3") {
          index_1 ( \
            "0.01, 0.5, 1.5" \
          );
          values ( \
            "0.162, 0.8333333333, 2.5" \
          );
        }
        fall_constraint ("width_3") {
          index_1 ( \
            "0.01, 0.5, 1.5" \
          );
          values ( \
            "0.196, 0.8333333333, 2.5" \
          );
        }
      }
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.002151561944;
      rise_capacitance : 0.002152298889;
      fall_capacitance : 0.002150825;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("vio_3x3") {
          index_1 ( \
            "0.01, 0.5, 1.5" \
          );
          index_2 ( \
            "0.01, 0.5, 1.5" \
          );
          values ( \
            "0.075, 0.189, 0.266", \
            "0.002, 0.105, 0.168", \
            "-0.004, 0.094, 0.152" \
          );
        }
        fall_constraint ("vio_3x3") {
          index_1 ( \
            "0.01, 0.5, 1.5" \
          );
          index_2 ( \
            "0.01, 0.5, 1.5" \
          );
          values ( \
            "0.112, 0.334, 0.668", \
            "0.01, 0.225, 0.552", \
            "-0.057, 0.155, 0.477" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("vio_3x3") {
          index_1 ( \
            "0.01, 0.5, 1.5" \
          );
          index_2 ( \
            "0.01, 0.5, 1.5" \
          );
          values ( \
            "-0.037, -0.138, -0.188", \
            "0.021, -0.074, -0.121", \
            "0.025, -0.068, -0.114" \
          );
        }
        fall_constraint ("vio_3x3") {
          index_1 ( \
            "0.01, 0.5, 1.5" \
          );
          index_2 ( \
            "0.01, 0.5, 1.5" \
          );
          values ( \
            "-0.028, -0.227, -0.476", \
            "0.076, -0.127, -0.403", \
            "0.138, -0.062, -0.341" \
          );
        }
      }
    }
    pin ("RESET_B") {
      direction : "input";
      capacitance : 0.003765788611;
      rise_capacitance : 0.003765775;
      fall_capacitance : 0.003765802222;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "CLK";
        timing_type : "recovery_rising";
        rise_constraint ("vio_3x3") {
          index_1 ( \
            "0.01, 0.5, 1.5" \
          );
          index_2 ( \
            "0.01, 0.5, 1.5" \
          );
          values ( \
            "-0.205, -0.068, 0.262", \
            "-0.347, -0.224, 0.057", \
            "-0.45, -0.335, -0.081" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "removal_rising";
        rise_constraint ("vio_3x3") {
          index_1 ( \
            "0.01, 0.5, 1.5" \
          );
          index_2 ( \
            "0.01, 0.5, 1.5" \
          );
          values ( \
            "0.289, 0.427, 0.707", \
            "0.415, 0.551, 0.823", \
            "0.512, 0.643, 0.907" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : "min_pulse_width";
        fall_constraint ("width_3") {
          index_1 ( \
            "0.01, 0.5, 1.5" \
          );
          values ( \
            "0.302, 0.8333333333, 2.5" \
          );
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("del_5x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00935083, 0.040438, 0.174876" \
          );
          values ( \
            "0.3002502, 0.3178138, 0.3770383, 0.6085387, 1.598697", \
            "0.3093928, 0.3269572, 0.3861812, 0.6176836, 1.607841", \
            "0.3414327, 0.3589984, 0.4182261, 0.6497317, 1.63989", \
            "0.4174819, 0.4350555, 0.494288, 0.7257956, 1.71596", \
            "0.5238301, 0.541423, 0.6006691, 0.8321708, 1.82236" \
          );
        }
        rise_transition ("del_5x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00935083, 0.040438, 0.174876" \
          );
          values ( \
            "0.0324603, 0.04887785, 0.1190525, 0.4409199, 1.850559", \
            "0.03245612, 0.04887006, 0.1190529, 0.4409197, 1.85056", \
            "0.0324539, 0.04888868, 0.1190576, 0.4409213, 1.850557", \
            "0.03248381, 0.04889761, 0.1190688, 0.4409225, 1.850561", \
            "0.03255718, 0.04897063, 0.1191081, 0.4409288, 1.850561" \
          );
        }
        cell_fall ("del_5x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00935083, 0.040438, 0.174876" \
          );
          values ( \
            "0.3474066, 0.3624921, 0.4032723, 0.51772, 0.951334", \
            "0.3564365, 0.3715249, 0.4123034, 0.5267542, 0.960369", \
            "0.3878349, 0.4029295, 0.443704, 0.5581543, 0.9917686", \
            "0.4612352, 0.476329, 0.5171044, 0.6315563, 1.065171", \
            "0.56183, 0.5769236, 0.6177004, 0.7321545, 1.165771" \
          );
        }
        fall_transition ("del_5x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00935083, 0.040438, 0.174876" \
          );
          values ( \
            "0.03011346, 0.0393389, 0.06974484, 0.1902337, 0.7486528", \
            "0.03010556, 0.03933521, 0.06974472, 0.1902379, 0.7486527", \
            "0.03011974, 0.03933081, 0.06973794, 0.1902391, 0.7486521", \
            "0.03012608, 0.03932948, 0.06973216, 0.1902412, 0.7486527", \
            "0.03012915, 0.03933097, 0.06973255, 0.1902428, 0.7486528" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : "positive_unate";
        timing_type : "clear";
        cell_fall ("del_6x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00575655, 0.00935083, 0.0248944, 0.040438, 0.174876" \
          );
          values ( \
            "0.1636478, 0.1792323, 0.2034962, 0.2231091, 0.2858786, 0.3374197, 0.7724516", \
            "0.1723454, 0.1881064, 0.2125167, 0.2321922, 0.2953516, 0.3469455, 0.7821362", \
            "0.209008, 0.2245326, 0.248764, 0.2684765, 0.33213, 0.3838121, 0.820913", \
            "0.3513408, 0.3674683, 0.3921929, 0.4120562, 0.4757155, 0.5274061, 0.9645318", \
            "0.5424677, 0.5637207, 0.5954135, 0.6194994, 0.6874819, 0.7430947, 1.17878", \
            "0.6915435, 0.7168099, 0.7540375, 0.7821333, 0.8543848, 0.9147499, 1.3501" \
          );
        }
        fall_transition ("del_6x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00575655, 0.00935083, 0.0248944, 0.040438, 0.174876" \
          );
          values ( \
            "0.03106361, 0.04115506, 0.05948604, 0.07476907, 0.1293334, 0.1865045, 0.7488198", \
            "0.03139771, 0.04149851, 0.05977996, 0.075188, 0.1298137, 0.1867965, 0.7487489", \
            "0.03162573, 0.04068878, 0.06022287, 0.07577733, 0.1304339, 0.1871818, 0.748412", \
            "0.03466385, 0.04314894, 0.06185799, 0.07682782, 0.1305396, 0.1871087, 0.7471613", \
            "0.04937112, 0.06158977, 0.08012514, 0.09326805, 0.1378681, 0.2044651, 0.7467565", \
            "0.06078839, 0.07526852, 0.09615373, 0.1083511, 0.1451105, 0.2128056, 0.7474314" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : "positive_unate";
        timing_type : "clear";
        when : "!CLK&!D";
        sdf_cond : "CLK == 1'b0 && D == 1'b0";
        cell_fall ("del_6x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00575655, 0.00935083, 0.0248944, 0.040438, 0.174876" \
          );
          values ( \
            "0.1599031, 0.1758611, 0.2004318, 0.2201519, 0.2837251, 0.3353833, 0.7669484", \
            "0.1695043, 0.1854714, 0.2100587, 0.2297861, 0.2933966, 0.3450625, 0.776627", \
            "0.2082788, 0.224223, 0.248764, 0.2684765, 0.33213, 0.3838121, 0.8153975", \
            "0.3507751, 0.3673207, 0.3921929, 0.4120562, 0.4757155, 0.5274061, 0.9591097", \
            "0.5419684, 0.5637185, 0.595411, 0.6194968, 0.6874818, 0.7394522, 1.171056", \
            "0.691222, 0.7168076, 0.7540349, 0.7821307, 0.8543848, 0.9065727, 1.338374" \
          );
        }
        fall_transition ("del_6x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00575655, 0.00935083, 0.0248944, 0.040438, 0.174876" \
          );
          values ( \
            "0.03184228, 0.04195784, 0.060153, 0.07567638, 0.1303561, 0.187133, 0.7463999", \
            "0.03184531, 0.04198983, 0.06016074, 0.07570759, 0.130385, 0.1871576, 0.7464012", \
            "0.03186944, 0.04202268, 0.06022287, 0.07577733, 0.1304339, 0.1871818, 0.7464011", \
            "0.03501118, 0.04453118, 0.06185799, 0.07682782, 0.1305396, 0.1871087, 0.7464011", \
            "0.05008219, 0.06158918, 0.08012508, 0.09326982, 0.1378698, 0.1902304, 0.7464514", \
            "0.06189032, 0.07526756, 0.09615389, 0.1083533, 0.1451105, 0.1930987, 0.7471473" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : "positive_unate";
        timing_type : "clear";
        when : "!CLK&D";
        sdf_cond : "CLK == 1'b0 && D == 1'b1";
        cell_fall ("del_6x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00575655, 0.00935083, 0.0248944, 0.040438, 0.174876" \
          );
          values ( \
            "0.1636478, 0.1792323, 0.2034962, 0.2231091, 0.2858786, 0.3374197, 0.7690165", \
            "0.1723454, 0.1881064, 0.2125167, 0.2321922, 0.2953516, 0.3469455, 0.7785208", \
            "0.2074553, 0.2233772, 0.2478945, 0.2676026, 0.3312084, 0.3828815, 0.8144675", \
            "0.3507648, 0.3673108, 0.3921835, 0.4120472, 0.4757037, 0.5273935, 0.959097", \
            "0.5419704, 0.5637207, 0.5954135, 0.6194994, 0.6874819, 0.7394524, 1.171055", \
            "0.6912241, 0.7168099, 0.7540375, 0.7821333, 0.8543845, 0.9065717, 1.338373" \
          );
        }
        fall_transition ("del_6x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00575655, 0.00935083, 0.0248944, 0.040438, 0.174876" \
          );
          values ( \
            "0.03106361, 0.04115506, 0.05948604, 0.07476907, 0.1293334, 0.1865045, 0.7463983", \
            "0.03139771, 0.04149851, 0.05977996, 0.075188, 0.1298137, 0.1867965, 0.7463999", \
            "0.03184264, 0.04198125, 0.0601979, 0.07571567, 0.1303713, 0.187139, 0.746401", \
            "0.03501208, 0.04453229, 0.06185912, 0.07682731, 0.1305363, 0.1871059, 0.746401", \
            "0.0500828, 0.06158977, 0.08012514, 0.09326805, 0.1378681, 0.1902294, 0.7464513", \
            "0.06189157, 0.07526852, 0.09615373, 0.1083511, 0.1451066, 0.1930964, 0.7471472" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : "positive_unate";
        timing_type : "clear";
        when : "CLK&!D";
        sdf_cond : "CLK == 1'b1 && D == 1'b0";
        cell_fall ("del_6x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00575655, 0.00935083, 0.0248944, 0.040438, 0.174876" \
          );
          values ( \
            "0.160503, 0.1760538, 0.1993124, 0.2174428, 0.2791603, 0.3332817, 0.7724516", \
            "0.170163, 0.1857122, 0.2089759, 0.2271161, 0.2888555, 0.3429969, 0.7821362", \
            "0.209008, 0.2245326, 0.2477529, 0.2658817, 0.3276753, 0.3819139, 0.820913", \
            "0.3513408, 0.3674683, 0.3910447, 0.4093467, 0.4717627, 0.5266658, 0.9645318", \
            "0.5424677, 0.5636214, 0.5933739, 0.6152083, 0.684537, 0.7430179, 1.17878", \
            "0.6915435, 0.7163804, 0.7512049, 0.7763989, 0.8529612, 0.9147045, 1.3501" \
          );
        }
        fall_transition ("del_6x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00575655, 0.00935083, 0.0248944, 0.040438, 0.174876" \
          );
          values ( \
            "0.03159591, 0.04064054, 0.05625169, 0.0706351, 0.1312308, 0.1963267, 0.7488198", \
            "0.03161524, 0.04065644, 0.05627067, 0.07063769, 0.1312601, 0.196377, 0.7487489", \
            "0.03162573, 0.04068878, 0.05632499, 0.07070133, 0.1314128, 0.1965948, 0.748412", \
            "0.03466385, 0.04314894, 0.05799697, 0.07204808, 0.1330453, 0.1972903, 0.7471613", \
            "0.04937112, 0.0593894, 0.07444371, 0.08785348, 0.1465684, 0.2045071, 0.7467565", \
            "0.06078839, 0.07239319, 0.08896855, 0.1028057, 0.1598788, 0.2128642, 0.7474314" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : "positive_unate";
        timing_type : "clear";
        when : "CLK&D";
        sdf_cond : "CLK == 1'b1 && D == 1'b1";
        cell_fall ("del_6x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00575655, 0.00935083, 0.0248944, 0.040438, 0.174876" \
          );
          values ( \
            "0.1605004, 0.1760514, 0.1993103, 0.2174409, 0.2791654, 0.3333039, 0.7724416", \
            "0.1701607, 0.1857102, 0.2089742, 0.2271147, 0.2888611, 0.3430195, 0.7821264", \
            "0.2090053, 0.2245304, 0.247751, 0.2658804, 0.3276839, 0.3819424, 0.820901", \
            "0.3513374, 0.3674659, 0.3910439, 0.4093483, 0.4717827, 0.5267191, 0.9645152", \
            "0.5424644, 0.563621, 0.593379, 0.6152191, 0.684568, 0.7430947, 1.178756", \
            "0.6915432, 0.7163838, 0.7512142, 0.776415, 0.8529988, 0.9147499, 1.35007" \
          );
        }
        fall_transition ("del_6x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00575655, 0.00935083, 0.0248944, 0.040438, 0.174876" \
          );
          values ( \
            "0.03159636, 0.04064093, 0.05625237, 0.07063738, 0.1312569, 0.196375, 0.7487455", \
            "0.03161553, 0.04065698, 0.05627136, 0.07064015, 0.1312866, 0.196423, 0.7486766", \
            "0.03162625, 0.0406896, 0.05632629, 0.07070523, 0.1314467, 0.196639, 0.7483361", \
            "0.03466523, 0.04315146, 0.05800278, 0.07205951, 0.1331144, 0.1972854, 0.747132", \
            "0.04937631, 0.05939853, 0.07446103, 0.08787853, 0.1466241, 0.2044651, 0.746747", \
            "0.06079688, 0.0724055, 0.0889896, 0.1028332, 0.1598927, 0.2128056, 0.747425" \
          );
        }
      }
    }
  }
}
