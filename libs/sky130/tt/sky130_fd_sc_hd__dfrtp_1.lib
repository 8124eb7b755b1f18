/* written by LUTRIM_JOBS=5 lutrim char --kit sky130 --corner tt at commit f80c2d34710c */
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
  lu_table_template ("del_6x6") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00216227, 0.00575655, 0.00935083, 0.040438, 0.174876" \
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
        cell_fall ("del_6x6") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00575655, 0.00935083, 0.040438, 0.174876" \
          );
          values ( \
            "0.1636478, 0.1792323, 0.2034962, 0.2231091, 0.3374197, 0.7690165", \
            "0.1723454, 0.1881064, 0.2125167, 0.2321922, 0.3469455, 0.7785208", \
            "0.2074553, 0.2233772, 0.2478945, 0.2676026, 0.3828815, 0.8144675", \
            "0.3507648, 0.3673108, 0.3921835, 0.4120472, 0.5273935, 0.959097", \
            "0.5419704, 0.5637207, 0.5954135, 0.6194994, 0.7394524, 1.171055", \
            "0.6912241, 0.7168099, 0.7540375, 0.7821333, 0.9065717, 1.338373" \
          );
        }
        fall_transition ("del_6x6") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00216227, 0.00575655, 0.00935083, 0.040438, 0.174876" \
          );
          values ( \
            "0.03106361, 0.04115506, 0.05948604, 0.07476907, 0.1865045, 0.7463983", \
            "0.03139771, 0.04149851, 0.05977996, 0.075188, 0.1867965, 0.7463999", \
            "0.03184264, 0.04198125, 0.0601979, 0.07571567, 0.187139, 0.746401", \
            "0.03501208, 0.04453229, 0.06185912, 0.07682731, 0.1871059, 0.746401", \
            "0.0500828, 0.06158977, 0.08012514, 0.09326805, 0.1902294, 0.7464513", \
            "0.06189157, 0.07526852, 0.09615373, 0.1083511, 0.1930964, 0.7471472" \
          );
        }
      }
    }
  }
}
