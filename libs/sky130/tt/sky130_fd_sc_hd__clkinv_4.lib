/* written by lutrim char --kit sky130 --corner tt at commit 38ba0f4814a6 */
library ("sky130_fd_sc_hd__clkinv_4__tt") {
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
  lu_table_template ("del_9x9") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00314513, 0.00788811, 0.0197837, 0.031331, 0.0496182, 0.124444, 0.312111, 0.782786" \
    );
  }
  cell ("sky130_fd_sc_hd__clkinv_4") {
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
      capacitance : 0.01107614167;
      rise_capacitance : 0.01107202778;
      fall_capacitance : 0.01108025556;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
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
            "0.0005, 0.00314513, 0.00788811, 0.0197837, 0.031331, 0.0496182, 0.124444, 0.312111, 0.782786" \
          );
          values ( \
            "0.01598733, 0.0197844, 0.02613457, 0.04122868, 0.05557485, 0.07813786, 0.1700646, 0.400296, 0.9775792", \
            "0.02691225, 0.03088042, 0.03705595, 0.05223012, 0.06670373, 0.08940522, 0.1815493, 0.4118971, 0.9892327", \
            "0.03660941, 0.04246387, 0.0506528, 0.06614184, 0.08058631, 0.1033182, 0.1955969, 0.4260505, 1.003442", \
            "0.05036067, 0.0588136, 0.07050081, 0.09158284, 0.1070485, 0.1296882, 0.2219888, 0.4525603, 1.030032", \
            "0.06961383, 0.0818819, 0.09881578, 0.1290886, 0.1510279, 0.1788402, 0.2716662, 0.5022545, 1.07981", \
            "0.0969729, 0.1144135, 0.1388427, 0.1826852, 0.214288, 0.2539408, 0.3652531, 0.595513, 1.173042", \
            "0.1372079, 0.1613059, 0.1956853, 0.2585648, 0.3042802, 0.3615881, 0.5200108, 0.7707018, 1.347752", \
            "0.1646473, 0.1926973, 0.2330456, 0.3076959, 0.3624517, 0.431353, 0.6215089, 0.9095001, 1.486032", \
            "0.1989771, 0.2314495, 0.2785086, 0.3665515, 0.4317829, 0.5143688, 0.7429518, 1.086016, 1.675471" \
          );
        }
        rise_transition ("del_9x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00314513, 0.00788811, 0.0197837, 0.031331, 0.0496182, 0.124444, 0.312111, 0.782786" \
          );
          values ( \
            "0.009852699, 0.01448251, 0.02278408, 0.0435906, 0.06378198, 0.09575219, 0.2265563, 0.5546081, 1.37737", \
            "0.01281537, 0.01612208, 0.02321279, 0.04359318, 0.06378248, 0.09575462, 0.2265563, 0.5546093, 1.377369", \
            "0.01898091, 0.02291948, 0.02813687, 0.04513176, 0.06396213, 0.09575939, 0.2265589, 0.5546096, 1.377371", \
            "0.02800974, 0.03289916, 0.04021499, 0.05459708, 0.07007753, 0.09801931, 0.226566, 0.5546122, 1.37737", \
            "0.04199568, 0.04912033, 0.05887285, 0.0773248, 0.09157926, 0.113641, 0.2282479, 0.5546183, 1.377373", \
            "0.06260838, 0.07311268, 0.08741799, 0.1128573, 0.1316441, 0.1563668, 0.2508591, 0.5546971, 1.377371", \
            "0.09332662, 0.1085011, 0.1297163, 0.1670066, 0.1935061, 0.2269229, 0.3258847, 0.5811809, 1.377373", \
            "0.1144441, 0.1323201, 0.1577879, 0.2032075, 0.2353542, 0.2752926, 0.3892289, 0.6233701, 1.378115", \
            "0.1410708, 0.1618891, 0.1920668, 0.2470061, 0.2862099, 0.3345608, 0.4683236, 0.6985677, 1.39683" \
          );
        }
        cell_fall ("del_9x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00314513, 0.00788811, 0.0197837, 0.031331, 0.0496182, 0.124444, 0.312111, 0.782786" \
          );
          values ( \
            "0.0174573, 0.02147941, 0.02821775, 0.04413151, 0.05918477, 0.08281746, 0.1789979, 0.4197995, 1.023558", \
            "0.02506679, 0.02956268, 0.03628629, 0.05251537, 0.06781253, 0.09167766, 0.1881894, 0.4291564, 1.032986", \
            "0.03111, 0.03734252, 0.04634366, 0.06340549, 0.07873253, 0.1026974, 0.1994494, 0.4405762, 1.044482", \
            "0.03795753, 0.04663248, 0.05909425, 0.08238425, 0.09982729, 0.1238, 0.2206695, 0.4619816, 1.066001", \
            "0.04442033, 0.05658555, 0.073961, 0.1063846, 0.1305759, 0.1617588, 0.2608261, 0.5021804, 1.106309", \
            "0.0479311, 0.06486291, 0.08916984, 0.1344445, 0.1681781, 0.211528, 0.3364179, 0.5778634, 1.181891", \
            "0.04345004, 0.06671159, 0.1003413, 0.1633558, 0.2104623, 0.2709685, 0.4445732, 0.7208749, 1.323835", \
            "0.03547647, 0.06260348, 0.1019176, 0.1759494, 0.2314994, 0.3029723, 0.5079819, 0.8310073, 1.436467", \
            "0.02134788, 0.05283693, 0.09863581, 0.1852992, 0.2506237, 0.3349082, 0.5770849, 0.9577382, 1.591175" \
          );
        }
        fall_transition ("del_9x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00314513, 0.00788811, 0.0197837, 0.031331, 0.0496182, 0.124444, 0.312111, 0.782786" \
          );
          values ( \
            "0.009051802, 0.01351531, 0.02153068, 0.04164462, 0.06117308, 0.09210116, 0.218654, 0.5360562, 1.332116", \
            "0.0118145, 0.01512046, 0.02201881, 0.04164785, 0.06117388, 0.09210262, 0.218655, 0.5360568, 1.332115", \
            "0.01730908, 0.02152068, 0.02747501, 0.04364271, 0.0616023, 0.0921032, 0.2186569, 0.536059, 1.332115", \
            "0.02563298, 0.03136746, 0.0394456, 0.05490203, 0.06938391, 0.09561897, 0.2186654, 0.5360613, 1.332117", \
            "0.03828571, 0.04625884, 0.05742735, 0.0780987, 0.09386542, 0.1153528, 0.2223466, 0.5360631, 1.332117", \
            "0.05721073, 0.06849442, 0.08418873, 0.1126521, 0.1338275, 0.1613766, 0.2529772, 0.537515, 1.332118", \
            "0.08624142, 0.1019316, 0.1240048, 0.1640042, 0.1933205, 0.2308432, 0.3408821, 0.5784783, 1.332117", \
            "0.1065212, 0.1248548, 0.150852, 0.1982808, 0.2330454, 0.2772959, 0.4051323, 0.6340495, 1.338023", \
            "0.1322406, 0.1535221, 0.1839688, 0.2400745, 0.2813333, 0.3337544, 0.483456, 0.7283273, 1.371972" \
          );
        }
      }
    }
  }
}
