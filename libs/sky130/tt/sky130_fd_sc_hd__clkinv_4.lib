/* written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner tt at commit a2890a22a9b4 */
library ("sky130_fd_sc_hd__clkinv_4__tt") {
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
  lu_table_template ("del_10x11") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0787352, 0.122474, 0.19901, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00314513, 0.00730476, 0.0114644, 0.0197837, 0.0459488, 0.0721139, 0.124444, 0.289029, 0.453615, 0.782786" \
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
        cell_rise ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.19901, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00314513, 0.00730476, 0.0114644, 0.0197837, 0.0459488, 0.0721139, 0.124444, 0.289029, 0.453615, 0.782786" \
          );
          values ( \
            "0.01598733, 0.0197844, 0.0253726, 0.03074307, 0.04122868, 0.07361839, 0.1058063, 0.1700646, 0.3719835, 0.5738569, 0.9775792", \
            "0.02691225, 0.03088042, 0.03630034, 0.04166002, 0.05223012, 0.08486276, 0.1171754, 0.1815493, 0.3835781, 0.5854848, 0.9892327", \
            "0.04018616, 0.0466932, 0.05476497, 0.06140066, 0.07228878, 0.1048717, 0.1372475, 0.2017266, 0.403888, 0.605842, 1.009629", \
            "0.05036067, 0.0588136, 0.06921335, 0.07770739, 0.09158284, 0.1251431, 0.1574907, 0.2219888, 0.424226, 0.6262142, 1.030032", \
            "0.06470334, 0.07598255, 0.08986595, 0.10114, 0.1194343, 0.1607094, 0.1931768, 0.2576038, 0.459871, 0.6618955, 1.065751", \
            "0.07668027, 0.09030076, 0.1071545, 0.1208262, 0.1429898, 0.1925207, 0.2290681, 0.2933864, 0.4955872, 0.6976207, 1.101497", \
            "0.0969729, 0.1144135, 0.1361642, 0.1539141, 0.1826852, 0.2466873, 0.2933147, 0.3652531, 0.5671845, 0.7691721, 1.173042", \
            "0.1266784, 0.14913, 0.1775283, 0.2009302, 0.2391289, 0.3243308, 0.386033, 0.4800344, 0.6928812, 0.8946564, 1.29839", \
            "0.1526443, 0.179024, 0.2126284, 0.2405524, 0.2864484, 0.3895538, 0.4642694, 0.5775838, 0.8189412, 1.020434, 1.423925", \
            "0.1989771, 0.2314495, 0.2732593, 0.308324, 0.3665515, 0.4992521, 0.5961513, 0.7429518, 1.051615, 1.27261, 1.675471" \
          );
        }
        rise_transition ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.19901, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00314513, 0.00730476, 0.0114644, 0.0197837, 0.0459488, 0.0721139, 0.124444, 0.289029, 0.453615, 0.782786" \
          );
          values ( \
            "0.009852699, 0.01448251, 0.0217619, 0.02904011, 0.0435906, 0.08933777, 0.1350779, 0.2265563, 0.5142599, 0.801963, 1.37737", \
            "0.01281537, 0.01612208, 0.02228902, 0.0290521, 0.04359318, 0.08933881, 0.1350805, 0.2265563, 0.5142606, 0.8019649, 1.377369", \
            "0.02119696, 0.02533559, 0.03044739, 0.03528847, 0.0468159, 0.08934585, 0.1350846, 0.2265608, 0.5142615, 0.8019654, 1.377371", \
            "0.02800974, 0.03289916, 0.03946872, 0.0450333, 0.05459708, 0.09220016, 0.135317, 0.226566, 0.5142655, 0.8019661, 1.37737", \
            "0.03844982, 0.04483326, 0.05295317, 0.05979611, 0.07132096, 0.103281, 0.1413844, 0.2269804, 0.5142667, 0.8019681, 1.377372", \
            "0.04721649, 0.05523127, 0.06494202, 0.07287815, 0.08620525, 0.1185563, 0.1523477, 0.2316021, 0.5142713, 0.801973, 1.37737", \
            "0.06260838, 0.07311268, 0.08587162, 0.0961246, 0.1128573, 0.1517133, 0.1825934, 0.2508591, 0.514839, 0.801972, 1.377371", \
            "0.08528862, 0.09929567, 0.116606, 0.130557, 0.1528744, 0.2025431, 0.2400542, 0.3022408, 0.5335211, 0.8037319, 1.377372", \
            "0.105165, 0.1219448, 0.1430018, 0.1601096, 0.1874969, 0.2474153, 0.291341, 0.3614614, 0.5694717, 0.8204126, 1.377372", \
            "0.1410708, 0.1618891, 0.188707, 0.2109491, 0.2470061, 0.325777, 0.3819243, 0.4683236, 0.6704316, 0.8881039, 1.39683" \
          );
        }
        cell_fall ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.19901, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00314513, 0.00730476, 0.0114644, 0.0197837, 0.0459488, 0.0721139, 0.124444, 0.289029, 0.453615, 0.782786" \
          );
          values ( \
            "0.0174573, 0.02147941, 0.02741007, 0.03309037, 0.04413151, 0.07808528, 0.1117756, 0.1789979, 0.3901881, 0.6013214, 1.023558", \
            "0.02506679, 0.02956268, 0.03546886, 0.04124457, 0.05251537, 0.08690952, 0.1207932, 0.1881894, 0.3995358, 0.6107147, 1.032986", \
            "0.03307126, 0.03993963, 0.04873052, 0.05609388, 0.06829503, 0.1027675, 0.1367961, 0.2043705, 0.4159183, 0.6271647, 1.049488", \
            "0.03795753, 0.04663248, 0.05770076, 0.06696552, 0.08238425, 0.1190152, 0.1530332, 0.2206695, 0.4323387, 0.6436342, 1.066001", \
            "0.04310372, 0.05437976, 0.06870861, 0.08067219, 0.1005645, 0.1466528, 0.1818881, 0.2494338, 0.461159, 0.6725045, 1.094921", \
            "0.04593161, 0.05933125, 0.07641102, 0.0906541, 0.1143009, 0.1689748, 0.2101025, 0.278468, 0.4900898, 0.7014421, 1.12388", \
            "0.0479311, 0.06486291, 0.08646559, 0.1045092, 0.1344445, 0.2035276, 0.2553586, 0.3364179, 0.5482351, 0.7594896, 1.181891", \
            "0.04554556, 0.06724733, 0.09504547, 0.1183411, 0.1570909, 0.246576, 0.3135762, 0.4180575, 0.6508005, 0.8615851, 1.283691", \
            "0.03938221, 0.06485739, 0.09762653, 0.125152, 0.1710619, 0.2774317, 0.3571142, 0.4812013, 0.7524785, 0.9642933, 1.385849", \
            "0.02134788, 0.05283693, 0.09351182, 0.127823, 0.1852992, 0.319346, 0.4201288, 0.5770849, 0.9190062, 1.168519, 1.591175" \
          );
        }
        fall_transition ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.19901, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00314513, 0.00730476, 0.0114644, 0.0197837, 0.0459488, 0.0721139, 0.124444, 0.289029, 0.453615, 0.782786" \
          );
          values ( \
            "0.009051802, 0.01351531, 0.02054443, 0.02757703, 0.04164462, 0.08589513, 0.1301492, 0.218654, 0.4970172, 0.775384, 1.332116", \
            "0.0118145, 0.01512046, 0.02112763, 0.02766696, 0.04164785, 0.08589552, 0.1301487, 0.218655, 0.4970182, 0.7753832, 1.332115", \
            "0.0193935, 0.02399137, 0.02989565, 0.03479388, 0.04565317, 0.08609426, 0.1301505, 0.2186582, 0.4970204, 0.7753862, 1.332115", \
            "0.02563298, 0.03136746, 0.03858492, 0.04466988, 0.05490203, 0.09011646, 0.1309308, 0.2186654, 0.4970215, 0.775387, 1.332117", \
            "0.03500105, 0.04239796, 0.0516145, 0.05930058, 0.07209276, 0.1040862, 0.1395227, 0.2201079, 0.4970292, 0.7753926, 1.33212", \
            "0.04311161, 0.05192773, 0.06289905, 0.07190584, 0.08687906, 0.1224087, 0.153626, 0.2273552, 0.4970292, 0.7753913, 1.332119", \
            "0.05721073, 0.06849442, 0.08245407, 0.0938774, 0.1126521, 0.1562423, 0.1899442, 0.2529772, 0.4998354, 0.7753899, 1.332118", \
            "0.07853874, 0.09317316, 0.1113502, 0.1262624, 0.1506308, 0.2062854, 0.2483508, 0.3158999, 0.5288654, 0.7819351, 1.33212", \
            "0.09760242, 0.1148372, 0.1364712, 0.154264, 0.1833954, 0.249497, 0.2989075, 0.3771902, 0.5767546, 0.8090048, 1.333141", \
            "0.1322406, 0.1535221, 0.1805824, 0.2030547, 0.2400745, 0.3241226, 0.3863329, 0.483456, 0.7024593, 0.9005739, 1.371972" \
          );
        }
      }
    }
  }
}
