/* written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner ref at commit a2890a22a9b4 */
library ("sky130_fd_sc_hd__clkinv_4__ref") {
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
  lu_table_template ("del_10x12") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00182256, 0.00314513, 0.00730476, 0.0114644, 0.0197837, 0.0459488, 0.0721139, 0.124444, 0.289029, 0.453615, 0.782786" \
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
      capacitance : 0.01078239167;
      rise_capacitance : 0.0107776;
      fall_capacitance : 0.01078718333;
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
        cell_rise ("del_10x12") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00182256, 0.00314513, 0.00730476, 0.0114644, 0.0197837, 0.0459488, 0.0721139, 0.124444, 0.289029, 0.453615, 0.782786" \
          );
          values ( \
            "0.01916931, 0.02165034, 0.02403731, 0.03118754, 0.03806489, 0.05150699, 0.09305914, 0.1343622, 0.2168188, 0.4759254, 0.7349742, 1.253041", \
            "0.03117175, 0.03344356, 0.03569808, 0.04270297, 0.04959623, 0.06316685, 0.1050405, 0.146504, 0.2291104, 0.4883595, 0.7474515, 1.265551", \
            "0.04891673, 0.05252239, 0.05573928, 0.06424682, 0.07111882, 0.08452211, 0.126394, 0.1679572, 0.2507096, 0.5101389, 0.7692948, 1.287447", \
            "0.06321612, 0.06788696, 0.07201227, 0.0828953, 0.09181153, 0.1063821, 0.1480556, 0.1896011, 0.272402, 0.5319462, 0.7911523, 1.309348", \
            "0.1033499, 0.1109504, 0.1177107, 0.1352741, 0.1495234, 0.1726317, 0.2247624, 0.266226, 0.3488546, 0.6084579, 0.8677548, 1.386053", \
            "0.1363614, 0.1463525, 0.1552029, 0.1782179, 0.1968218, 0.2268264, 0.2937105, 0.3428941, 0.4258364, 0.6852064, 0.9444967, 1.462831", \
            "0.1864885, 0.1998516, 0.2117243, 0.2426958, 0.2677145, 0.3079692, 0.396914, 0.4614428, 0.5605655, 0.8199269, 1.079052, 1.59732", \
            "0.231421, 0.2475579, 0.2619174, 0.2995625, 0.3300468, 0.3791358, 0.4872643, 0.5652344, 0.6840177, 0.9550585, 1.213891, 1.731972", \
            "0.2733433, 0.2918418, 0.3083514, 0.3518001, 0.3871091, 0.4440636, 0.5695011, 0.65966, 0.7963293, 1.090498, 1.348973, 1.866772", \
            "0.3132617, 0.3338297, 0.3522479, 0.4008638, 0.4405164, 0.504626, 0.6459697, 0.7474075, 0.9006725, 1.225716, 1.484262, 2.001714" \
          );
        }
        rise_transition ("del_10x12") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00182256, 0.00314513, 0.00730476, 0.0114644, 0.0197837, 0.0459488, 0.0721139, 0.124444, 0.289029, 0.453615, 0.782786" \
          );
          values ( \
            "0.01217149, 0.01511114, 0.01805188, 0.02730092, 0.03654701, 0.05503423, 0.1131669, 0.1712971, 0.2875531, 0.6531861, 1.018821, 1.750089", \
            "0.01345385, 0.01584879, 0.01839992, 0.02730318, 0.03655028, 0.05503583, 0.1131699, 0.1712979, 0.2875527, 0.6531875, 1.018822, 1.750088", \
            "0.02180217, 0.02425386, 0.02601958, 0.03221934, 0.0395617, 0.05591774, 0.113176, 0.1713027, 0.287557, 0.6531874, 1.018822, 1.750089", \
            "0.0286468, 0.03145501, 0.03404631, 0.04104196, 0.04687344, 0.06080794, 0.1135174, 0.1713098, 0.2875608, 0.653188, 1.018823, 1.750088", \
            "0.04916315, 0.05332572, 0.05698997, 0.06699826, 0.07533701, 0.0896813, 0.1301798, 0.1787947, 0.2879548, 0.653195, 1.018823, 1.750089", \
            "0.0663404, 0.07178038, 0.07657709, 0.08919764, 0.09954725, 0.1169126, 0.1587513, 0.1996345, 0.2974564, 0.6531922, 1.018825, 1.750088", \
            "0.09240589, 0.09978311, 0.1062377, 0.1230802, 0.1366797, 0.1588679, 0.2105229, 0.2511074, 0.3324526, 0.6568998, 1.018823, 1.75009", \
            "0.1152764, 0.1243417, 0.1323474, 0.1530295, 0.1695868, 0.1962826, 0.2568612, 0.3032513, 0.3807575, 0.6759149, 1.020533, 1.75009", \
            "0.13616, 0.1467264, 0.1560772, 0.1803085, 0.1996809, 0.2306207, 0.2996255, 0.3515104, 0.4354915, 0.7060589, 1.032876, 1.750088", \
            "0.1556707, 0.1675979, 0.1781658, 0.2056757, 0.2276421, 0.2626336, 0.3397464, 0.3968619, 0.488099, 0.744158, 1.054387, 1.750432" \
          );
        }
        cell_fall ("del_10x12") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00182256, 0.00314513, 0.00730476, 0.0114644, 0.0197837, 0.0459488, 0.0721139, 0.124444, 0.289029, 0.453615, 0.782786" \
          );
          values ( \
            "0.01901182, 0.02127841, 0.02346661, 0.03003294, 0.03634514, 0.04866935, 0.08675464, 0.1246183, 0.2002141, 0.4377867, 0.675314, 1.150344", \
            "0.02651902, 0.02907923, 0.03124671, 0.03788639, 0.04434417, 0.05692872, 0.09542479, 0.1334519, 0.2091914, 0.4468872, 0.68445, 1.159507", \
            "0.03438813, 0.03826004, 0.04177185, 0.05120665, 0.05909385, 0.07222296, 0.1108898, 0.1490661, 0.224966, 0.4628295, 0.7004455, 1.175544", \
            "0.03896441, 0.04385323, 0.0482623, 0.06013271, 0.07005663, 0.08656188, 0.1266556, 0.1648535, 0.2408271, 0.4787995, 0.7164565, 1.191589", \
            "0.04517038, 0.0528137, 0.05964379, 0.07799254, 0.09322415, 0.1184715, 0.1768798, 0.2209022, 0.2969306, 0.5349135, 0.7726224, 1.247813", \
            "0.04443951, 0.05422348, 0.06300781, 0.08643826, 0.1058412, 0.1378644, 0.2116082, 0.2669703, 0.3537666, 0.5913456, 0.8289822, 1.304145", \
            "0.03551289, 0.04844481, 0.06004156, 0.09087081, 0.1163118, 0.1581572, 0.2538846, 0.3253705, 0.4369736, 0.6907889, 0.928034, 1.402954", \
            "0.02131866, 0.03688391, 0.05084838, 0.08794667, 0.1185241, 0.1687229, 0.2831019, 0.36818, 0.5005825, 0.7908948, 1.027614, 1.502064", \
            "0.004019086, 0.02187657, 0.03790547, 0.08052894, 0.1156553, 0.1732739, 0.3042653, 0.4014174, 0.5522338, 0.8817673, 1.127691, 1.601466", \
            "-0.01536183, 0.004530927, 0.02241939, 0.06999515, 0.1092467, 0.1736373, 0.3197918, 0.4279649, 0.5955521, 0.9606883, 1.228, 1.701156" \
          );
        }
        fall_transition ("del_10x12") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00182256, 0.00314513, 0.00730476, 0.0114644, 0.0197837, 0.0459488, 0.0721139, 0.124444, 0.289029, 0.453615, 0.782786" \
          );
          values ( \
            "0.01001601, 0.0124878, 0.01496177, 0.02274534, 0.03053443, 0.04611256, 0.09511349, 0.1441155, 0.2421172, 0.5503496, 0.8585855, 1.475055", \
            "0.01234595, 0.01419196, 0.01618602, 0.0230652, 0.03053893, 0.04611421, 0.09511432, 0.1441151, 0.242119, 0.5503502, 0.858585, 1.475055", \
            "0.02024523, 0.02282574, 0.02512945, 0.03141168, 0.03683674, 0.04934571, 0.09511701, 0.1441204, 0.2421208, 0.5503523, 0.8585876, 1.475055", \
            "0.026722, 0.02989045, 0.03275253, 0.04043489, 0.04693385, 0.0579598, 0.09831513, 0.1444278, 0.2421263, 0.5503547, 0.8585886, 1.475057", \
            "0.04520694, 0.05002408, 0.05429895, 0.06572971, 0.07524638, 0.091112, 0.1289058, 0.1646, 0.2486207, 0.5503608, 0.8585924, 1.475058", \
            "0.06061016, 0.06677371, 0.07221624, 0.08656362, 0.09837783, 0.1180524, 0.1643017, 0.2001378, 0.2719222, 0.5515087, 0.8585934, 1.47506", \
            "0.08430123, 0.09235031, 0.09947305, 0.1180747, 0.1332923, 0.1583401, 0.216589, 0.2612065, 0.3329878, 0.5758416, 0.8618676, 1.475059", \
            "0.1054476, 0.1151348, 0.1236837, 0.1459634, 0.1640851, 0.1937296, 0.2620873, 0.3140882, 0.397161, 0.6199013, 0.8841555, 1.475058", \
            "0.1249734, 0.1360937, 0.145922, 0.1715397, 0.1922776, 0.226074, 0.3034117, 0.3619258, 0.454993, 0.6762203, 0.9209425, 1.483021", \
            "0.143365, 0.1557916, 0.1667927, 0.1954427, 0.2186205, 0.256232, 0.3418169, 0.406248, 0.5083819, 0.7409798, 0.9679297, 1.503592" \
          );
        }
      }
    }
  }
}
