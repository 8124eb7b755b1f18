/* written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner fit at commit a2890a22a9b4 */
library ("sky130_fd_sc_hd__buf_1__fit") {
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
      capacitance : 0.0021934125;
      rise_capacitance : 0.002193133333;
      fall_capacitance : 0.002193691667;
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
            "0.06246172, 0.08201172, 0.1555063, 0.442703, 1.592647", \
            "0.07108042, 0.09041798, 0.1639394, 0.4514343, 1.601433", \
            "0.09631219, 0.1155498, 0.1889098, 0.4771184, 1.627559", \
            "0.1192154, 0.1384225, 0.2119896, 0.5004861, 1.651322", \
            "0.1318734, 0.15135, 0.2245877, 0.5134721, 1.664483", \
            "0.1440606, 0.1656237, 0.2387431, 0.5272602, 1.678959", \
            "0.1325842, 0.1571461, 0.231381, 0.519184, 1.671255" \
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
            "0.02919906, 0.05397616, 0.1545238, 0.558663, 2.181529", \
            "0.02921155, 0.05398306, 0.1545254, 0.5586633, 2.181529", \
            "0.03025961, 0.0545168, 0.1545389, 0.5586624, 2.181529", \
            "0.0323224, 0.05571994, 0.1554238, 0.5586684, 2.18153", \
            "0.03452858, 0.0569521, 0.1557548, 0.559164, 2.181529", \
            "0.04399704, 0.06316623, 0.1568472, 0.5601759, 2.181727", \
            "0.05297014, 0.07098104, 0.1589553, 0.5603381, 2.182353" \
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
            "0.08127574, 0.09245878, 0.1256909, 0.2403523, 0.6947661", \
            "0.09155454, 0.1026979, 0.135932, 0.2506054, 0.7050221", \
            "0.1339263, 0.1450151, 0.1783602, 0.2931677, 0.7476416", \
            "0.2026814, 0.2148907, 0.2497232, 0.3648741, 0.8193715", \
            "0.2588339, 0.2725822, 0.3094939, 0.426076, 0.8804446", \
            "0.4148232, 0.43287, 0.4773431, 0.5976417, 1.052895", \
            "0.5427568, 0.5639411, 0.6152067, 0.7402474, 1.195793" \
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
            "0.01899473, 0.02809078, 0.06245231, 0.2059207, 0.7967322", \
            "0.0190177, 0.02811391, 0.0624598, 0.2059213, 0.7967324", \
            "0.01930961, 0.02835777, 0.06256289, 0.2059334, 0.7967333", \
            "0.02357653, 0.03191072, 0.06452856, 0.2061145, 0.7967383", \
            "0.0280684, 0.03651736, 0.06807372, 0.2072352, 0.7967402", \
            "0.04053791, 0.05030067, 0.07996238, 0.2116058, 0.7977662", \
            "0.05033923, 0.06127395, 0.09192315, 0.2160048, 0.7991333" \
          );
        }
      }
    }
  }
}
