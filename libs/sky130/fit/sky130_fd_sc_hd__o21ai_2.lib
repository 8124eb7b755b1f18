/* written by lutrim char --kit sky130 --corner fit at commit 38ba0f4814a6 */
library ("sky130_fd_sc_hd__o21ai_2__fit") {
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
  lu_table_template ("del_7x8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
    );
  }
  lu_table_template ("del_9x8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
    );
  }
  cell ("sky130_fd_sc_hd__o21ai_2") {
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
    pin ("A1") {
      direction : "input";
      capacitance : 0.005028520556;
      rise_capacitance : 0.005061862222;
      fall_capacitance : 0.004995178889;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.004563959444;
      rise_capacitance : 0.004595694444;
      fall_capacitance : 0.004532224444;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B1") {
      direction : "input";
      capacitance : 0.004706257037;
      rise_capacitance : 0.004703477037;
      fall_capacitance : 0.004709037037;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "!((A1|A2)&B1)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "A1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_7x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.1116931, 0.1279529, 0.1494795, 0.1922139, 0.2774158, 0.4482153, 0.7920195, 1.485655", \
            "0.1212618, 0.1377068, 0.1594859, 0.2026648, 0.2884342, 0.4597231, 0.803874, 1.497718", \
            "0.160088, 0.1763962, 0.1980606, 0.2411844, 0.3271626, 0.4990626, 0.8440021, 1.538509", \
            "0.206787, 0.2230758, 0.2446573, 0.2876661, 0.3734725, 0.5453134, 0.8904646, 1.585384", \
            "0.2850627, 0.3044815, 0.3289764, 0.3743177, 0.4601597, 0.6319177, 0.977063, 1.672256", \
            "0.4099213, 0.4348295, 0.465556, 0.5210947, 0.6191492, 0.7940167, 1.139428, 1.834812", \
            "0.6044903, 0.639215, 0.6813591, 0.7554589, 0.8801151, 1.08712, 1.442843, 2.1392" \
          );
        }
        rise_transition ("del_7x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.08038573, 0.1014533, 0.1297055, 0.1864532, 0.3005937, 0.5305489, 0.9944379, 1.931018", \
            "0.08038845, 0.1014372, 0.1296866, 0.186448, 0.3006032, 0.5305565, 0.9944372, 1.931016", \
            "0.0805094, 0.1014993, 0.1297188, 0.1864552, 0.3005891, 0.5305496, 0.9944512, 1.931024", \
            "0.08572802, 0.1052072, 0.1318782, 0.1867336, 0.3006027, 0.5305589, 0.99444, 1.931028", \
            "0.1047584, 0.1237588, 0.1478845, 0.1982981, 0.3049564, 0.5305632, 0.9944366, 1.931029", \
            "0.1406773, 0.1614023, 0.1877459, 0.2377187, 0.3341933, 0.5431819, 0.9944694, 1.931029", \
            "0.2047677, 0.2294057, 0.2596749, 0.314954, 0.4157308, 0.6060454, 1.021152, 1.931088" \
          );
        }
        cell_fall ("del_7x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.03463712, 0.03977099, 0.04637229, 0.05916818, 0.08420612, 0.1339023, 0.2335113, 0.4342131", \
            "0.04325634, 0.04839013, 0.05500471, 0.0678268, 0.09289509, 0.1426026, 0.2422393, 0.4429485", \
            "0.06548631, 0.07194042, 0.07977545, 0.09392649, 0.119589, 0.1694874, 0.2692502, 0.4700412", \
            "0.08084686, 0.08948116, 0.09981687, 0.1178506, 0.1483894, 0.2011967, 0.3013572, 0.5023755", \
            "0.09538838, 0.1074291, 0.121815, 0.1466822, 0.187487, 0.2525518, 0.3604743, 0.5623609", \
            "0.1008093, 0.1180808, 0.1386622, 0.1740647, 0.2314609, 0.320157, 0.4549828, 0.6729437", \
            "0.07767193, 0.1031121, 0.1332915, 0.1848841, 0.2676612, 0.3934321, 0.578333, 0.8509283" \
          );
        }
        fall_transition ("del_7x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.01979658, 0.02565747, 0.03350174, 0.0492704, 0.08111086, 0.1455746, 0.2759941, 0.5396281", \
            "0.0196807, 0.02557284, 0.03344756, 0.04924826, 0.08110854, 0.1455707, 0.2759951, 0.539629", \
            "0.02752616, 0.0328479, 0.0397892, 0.05362159, 0.08307451, 0.145746, 0.2759971, 0.5396312", \
            "0.03916326, 0.04531841, 0.05303707, 0.06744103, 0.09481816, 0.1517936, 0.2767905, 0.5396375", \
            "0.05810391, 0.0661283, 0.07582729, 0.0931466, 0.1231807, 0.1777265, 0.2900769, 0.5412613", \
            "0.08880395, 0.09967047, 0.1127214, 0.1352883, 0.1725071, 0.2337044, 0.3420621, 0.5668172", \
            "0.1393571, 0.1543873, 0.172234, 0.2027238, 0.251769, 0.3282424, 0.4503935, 0.6657617" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.0945577, 0.1107905, 0.1322681, 0.1749102, 0.2599487, 0.43052, 0.774058, 1.46742", \
            "0.1019345, 0.1183897, 0.1401591, 0.1832956, 0.268958, 0.4400717, 0.7839903, 1.477581", \
            "0.1142609, 0.1306408, 0.1523827, 0.1955768, 0.2814626, 0.4529808, 0.7972691, 1.491114", \
            "0.139549, 0.1557944, 0.1773859, 0.2204117, 0.3062448, 0.477948, 0.8226353, 1.516853", \
            "0.1890447, 0.2049132, 0.2262821, 0.2689867, 0.354447, 0.5259458, 0.8707648, 1.565358", \
            "0.2704368, 0.2915263, 0.3170946, 0.3621505, 0.446863, 0.6176538, 0.9620627, 1.656714", \
            "0.392834, 0.421819, 0.4569265, 0.5183994, 0.6202445, 0.7918586, 1.134979, 1.828896", \
            "0.476064, 0.510126, 0.5514427, 0.623703, 0.7429501, 0.9307269, 1.272668, 1.96571", \
            "0.5792807, 0.6193045, 0.6679, 0.7529953, 0.8931721, 1.112388, 1.461982, 2.153598" \
          );
        }
        rise_transition ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.0803813, 0.1014512, 0.1297048, 0.1864528, 0.3005936, 0.5305488, 0.9944379, 1.931018", \
            "0.08037294, 0.1014308, 0.129685, 0.1864477, 0.3006028, 0.5305562, 0.9944372, 1.931016", \
            "0.08034699, 0.1014225, 0.1296812, 0.1864424, 0.3005888, 0.5305649, 0.9944456, 1.931017", \
            "0.08038098, 0.1011408, 0.129618, 0.1864456, 0.3005927, 0.5305506, 0.994451, 1.931025", \
            "0.09067921, 0.1086786, 0.1338852, 0.1872466, 0.3005965, 0.530557, 0.9944394, 1.931028", \
            "0.1205599, 0.1395523, 0.1614111, 0.2065948, 0.3073102, 0.5305385, 0.9944366, 1.931028", \
            "0.1685255, 0.1925287, 0.2207904, 0.2698006, 0.3553036, 0.5495945, 0.9944153, 1.931029", \
            "0.2016685, 0.2295674, 0.2620526, 0.3172991, 0.4086578, 0.5848212, 1.002423, 1.931027", \
            "0.2418126, 0.274792, 0.3128201, 0.3765504, 0.4794272, 0.6493234, 1.03395, 1.931027" \
          );
        }
        cell_fall ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.02828084, 0.03290521, 0.0390031, 0.05115606, 0.07553062, 0.124643, 0.2237955, 0.4241281", \
            "0.03676133, 0.04160179, 0.04786914, 0.06019743, 0.08472564, 0.133944, 0.2331629, 0.4335312", \
            "0.04466718, 0.0503085, 0.05711953, 0.06967545, 0.09434534, 0.1436732, 0.2429623, 0.4433727", \
            "0.05416597, 0.06157121, 0.07022411, 0.08521882, 0.1113467, 0.1609405, 0.2604013, 0.4609108", \
            "0.06371394, 0.07399716, 0.0859436, 0.1060254, 0.1384866, 0.1924256, 0.2924348, 0.4932425", \
            "0.06906935, 0.0838548, 0.1008777, 0.129179, 0.1736786, 0.2417651, 0.3512559, 0.5531253", \
            "0.06014734, 0.08200429, 0.1068863, 0.1477805, 0.2110669, 0.3050472, 0.4436795, 0.6634451", \
            "0.04399304, 0.07084781, 0.1012307, 0.1508288, 0.2269401, 0.3388475, 0.5007344, 0.7436915", \
            "0.0143205, 0.0474312, 0.0847404, 0.1452189, 0.2372461, 0.3712413, 0.5625747, 0.839375" \
          );
        }
        fall_transition ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.01382965, 0.01959819, 0.02741756, 0.04323613, 0.07518987, 0.139729, 0.2701242, 0.5336365", \
            "0.01412267, 0.01973806, 0.02747683, 0.04324763, 0.07519283, 0.13973, 0.270126, 0.5336373", \
            "0.01720321, 0.02203196, 0.02903055, 0.04388935, 0.07523368, 0.1397304, 0.2701275, 0.5336391", \
            "0.02399747, 0.02923067, 0.03605866, 0.04944129, 0.07800174, 0.1400774, 0.2701337, 0.5336422", \
            "0.0360903, 0.04244176, 0.05024268, 0.06451544, 0.09142528, 0.1470559, 0.2711224, 0.533649", \
            "0.05569012, 0.06407434, 0.07404972, 0.09138543, 0.1210753, 0.1747543, 0.2854259, 0.5354697", \
            "0.0881198, 0.09922272, 0.1124198, 0.1349665, 0.1717716, 0.2321395, 0.3392441, 0.5620377", \
            "0.1118816, 0.1246999, 0.1398957, 0.1657739, 0.2077041, 0.274496, 0.3864531, 0.5990423", \
            "0.1430281, 0.1577275, 0.1751769, 0.2049877, 0.2530149, 0.3282313, 0.4489829, 0.6628433" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.02870567, 0.03704167, 0.04773537, 0.06848413, 0.109344, 0.1909651, 0.3551878, 0.6867207", \
            "0.03966121, 0.0476586, 0.05828255, 0.07927808, 0.1206781, 0.2028648, 0.3675073, 0.6992977", \
            "0.0546636, 0.06234628, 0.07268695, 0.09345032, 0.1348702, 0.2173333, 0.3823124, 0.7143529", \
            "0.07819758, 0.08894583, 0.1008939, 0.1213251, 0.1623831, 0.2448494, 0.4101266, 0.7425022", \
            "0.1141143, 0.1294866, 0.1462651, 0.1731868, 0.2153938, 0.297391, 0.4626512, 0.795318", \
            "0.1690904, 0.1913631, 0.2155481, 0.2539208, 0.31139, 0.397417, 0.562057, 0.8946498", \
            "0.2548101, 0.2867474, 0.3217966, 0.3771418, 0.4593572, 0.5771872, 0.7499888, 1.081709", \
            "0.3149515, 0.3532166, 0.3950956, 0.461601, 0.5603409, 0.7010837, 0.8990795, 1.230232", \
            "0.3918752, 0.4369686, 0.4869356, 0.5666074, 0.6852871, 0.8540082, 1.089297, 1.434055" \
          );
        }
        rise_transition ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.02804177, 0.0390577, 0.05389676, 0.08365619, 0.1428279, 0.2596803, 0.4924596, 0.9611857", \
            "0.02805666, 0.03907234, 0.05391094, 0.08366987, 0.1428417, 0.2596918, 0.492468, 0.961193", \
            "0.0316654, 0.04077225, 0.05427696, 0.08368934, 0.1428581, 0.2597054, 0.4924758, 0.9611999", \
            "0.04420226, 0.05031801, 0.06114914, 0.08637825, 0.1428843, 0.2597311, 0.4924906, 0.9612077", \
            "0.0661586, 0.07374247, 0.08328914, 0.1021683, 0.1500628, 0.2598588, 0.4925182, 0.9612186", \
            "0.1027002, 0.111501, 0.1229824, 0.1439293, 0.1816971, 0.2743105, 0.49273, 0.9612402", \
            "0.1600608, 0.1715286, 0.1862896, 0.2129691, 0.2579519, 0.3340529, 0.5185643, 0.9613317", \
            "0.1981799, 0.2119278, 0.2294118, 0.2605175, 0.3120824, 0.3945578, 0.55807, 0.9711614", \
            "0.2443786, 0.2608838, 0.281872, 0.3189029, 0.3792247, 0.4734394, 0.627749, 1.004522" \
          );
        }
        cell_fall ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.0252554, 0.0305465, 0.03727216, 0.05019444, 0.07533341, 0.1250966, 0.2247453, 0.4254682", \
            "0.03361911, 0.03873196, 0.04542616, 0.05841045, 0.08366636, 0.1335258, 0.2332606, 0.4340254", \
            "0.04347298, 0.0492947, 0.05606329, 0.0687727, 0.09400929, 0.1439325, 0.2437154, 0.4445295", \
            "0.05499806, 0.06284515, 0.07206821, 0.08780423, 0.1137243, 0.1635584, 0.2633724, 0.4642118", \
            "0.06686648, 0.07760171, 0.09025178, 0.1118417, 0.1466642, 0.2008002, 0.3003845, 0.5011675", \
            "0.07523135, 0.09017339, 0.1077279, 0.1376613, 0.1857868, 0.2596629, 0.3704221, 0.5706938", \
            "0.07081779, 0.09185735, 0.1166064, 0.1586523, 0.2259034, 0.3283667, 0.4797839, 0.7020366", \
            "0.05829059, 0.08332863, 0.1127843, 0.1627975, 0.2426477, 0.3638343, 0.5419759, 0.8006082", \
            "0.03381665, 0.06363595, 0.0987426, 0.1583471, 0.2533766, 0.397117, 0.6073431, 0.9104768" \
          );
        }
        fall_transition ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.01979659, 0.02566703, 0.03351019, 0.049271, 0.0811091, 0.1455742, 0.2759941, 0.5396282", \
            "0.01953848, 0.02521613, 0.03306042, 0.04914874, 0.08109446, 0.1455697, 0.275995, 0.5396291", \
            "0.02424743, 0.02888497, 0.03554649, 0.04989095, 0.08093093, 0.1455668, 0.2759935, 0.5396308", \
            "0.0322729, 0.03862822, 0.04606057, 0.05876086, 0.0853822, 0.145817, 0.2759945, 0.539631", \
            "0.0458547, 0.05409052, 0.06349613, 0.07963677, 0.1062061, 0.1572789, 0.2771154, 0.5396395", \
            "0.06674343, 0.07810473, 0.09099364, 0.1121999, 0.1459474, 0.1994663, 0.300524, 0.5417161", \
            "0.09952131, 0.115615, 0.1335851, 0.1626909, 0.2076129, 0.2758735, 0.3817273, 0.5851304", \
            "0.1222213, 0.1415708, 0.1630155, 0.197422, 0.2499443, 0.3284354, 0.4473145, 0.6424413", \
            "0.1506208, 0.1739314, 0.1996263, 0.2405761, 0.3023861, 0.3934655, 0.5287111, 0.7369626" \
          );
        }
      }
    }
  }
}
