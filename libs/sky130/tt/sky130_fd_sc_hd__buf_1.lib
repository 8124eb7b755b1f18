/* written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner tt at commit a2890a22a9b4 */
library ("sky130_fd_sc_hd__buf_1__tt") {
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
  lu_table_template ("del_7x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00200783, 0.00806272, 0.0323771, 0.130015" \
    );
  }
  cell ("sky130_fd_sc_hd__buf_1") {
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
      capacitance : 0.002232703056;
      rise_capacitance : 0.002232805;
      fall_capacitance : 0.002232601111;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("X") {
      direction : "output";
      function : "A";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00200783, 0.00806272, 0.0323771, 0.130015" \
          );
          values ( \
            "0.05366874, 0.06919667, 0.1269844, 0.3527083, 1.256699", \
            "0.06249891, 0.07783752, 0.1356787, 0.3616678, 1.265715", \
            "0.087349, 0.1027048, 0.1605453, 0.3870942, 1.29149", \
            "0.1100468, 0.1256662, 0.1835909, 0.4105447, 1.315219", \
            "0.1229383, 0.1391371, 0.1969714, 0.4242248, 1.328999", \
            "0.1384635, 0.1577211, 0.2165635, 0.4432393, 1.348735", \
            "0.1336199, 0.1561595, 0.2176144, 0.4438421, 1.34961" \
          );
        }
        rise_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00200783, 0.00806272, 0.0323771, 0.130015" \
          );
          values ( \
            "0.02386551, 0.04338199, 0.1231417, 0.4441524, 1.733197", \
            "0.02388755, 0.04339708, 0.1231419, 0.4441525, 1.733197", \
            "0.02521865, 0.04423492, 0.1232327, 0.4441553, 1.733197", \
            "0.02813278, 0.04589727, 0.1242096, 0.44431, 1.733197", \
            "0.03113281, 0.04771265, 0.1245047, 0.4448154, 1.733199", \
            "0.04132889, 0.05594228, 0.1266238, 0.4455564, 1.733632", \
            "0.04996169, 0.06470467, 0.1301621, 0.445925, 1.734186" \
          );
        }
        cell_fall ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00200783, 0.00806272, 0.0323771, 0.130015" \
          );
          values ( \
            "0.06835633, 0.07814048, 0.1074751, 0.2095492, 0.6144455", \
            "0.07827862, 0.0880232, 0.1173677, 0.2194629, 0.6243638", \
            "0.1177248, 0.1274806, 0.1570059, 0.2592784, 0.6642479", \
            "0.17356, 0.1847679, 0.2164373, 0.3196416, 0.7245739", \
            "0.2165679, 0.2292695, 0.2628809, 0.3677086, 0.7725718", \
            "0.3296685, 0.3463014, 0.3869372, 0.4950352, 0.9013522", \
            "0.4192341, 0.4385479, 0.4850768, 0.5974134, 1.003456" \
          );
        }
        fall_transition ("del_7x5") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00200783, 0.00806272, 0.0323771, 0.130015" \
          );
          values ( \
            "0.01643848, 0.02468197, 0.05594396, 0.1862662, 0.7211634", \
            "0.01646711, 0.02471598, 0.05595498, 0.1862668, 0.7211636", \
            "0.01719386, 0.0252292, 0.05614346, 0.1862871, 0.7211665", \
            "0.02233411, 0.02992395, 0.05948152, 0.1868333, 0.7211704", \
            "0.02669796, 0.0342176, 0.0626178, 0.1885118, 0.7211719", \
            "0.03807847, 0.04713417, 0.07390514, 0.1924019, 0.7228991", \
            "0.04636782, 0.0566089, 0.08422877, 0.1965188, 0.7242827" \
          );
        }
      }
    }
  }
}
