/* written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner fit at commit a2890a22a9b4 */
library ("sky130_fd_sc_hd__o21ai_2__fit") {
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
  lu_table_template ("del_8x8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.021207, 0.0340723, 0.0866211, 0.13917" \
    );
  }
  lu_table_template ("del_10x9") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
    );
  }
  lu_table_template ("del_10x11") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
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
        cell_rise ("del_8x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.1116931, 0.1279529, 0.1603479, 0.1922139, 0.3206632, 0.4482153, 0.9673106, 1.485655", \
            "0.1212618, 0.1377068, 0.1704745, 0.2026648, 0.3318539, 0.4597231, 0.9792465, 1.497718", \
            "0.160088, 0.1763962, 0.2090138, 0.2411844, 0.3707442, 0.4990626, 1.019616, 1.538509", \
            "0.2264332, 0.2432678, 0.2757992, 0.3078743, 0.4371696, 0.5654439, 1.086364, 1.605627", \
            "0.2850627, 0.3044815, 0.340913, 0.3743177, 0.5036791, 0.6319177, 1.152853, 1.672256", \
            "0.3766871, 0.4000553, 0.4429166, 0.4817419, 0.6198319, 0.7482993, 1.269388, 1.788895", \
            "0.4586737, 0.4859616, 0.5353895, 0.5793572, 0.7319584, 0.8644023, 1.386025, 1.905646", \
            "0.6044903, 0.639215, 0.7012779, 0.7554589, 0.9363909, 1.08712, 1.619097, 2.1392" \
          );
        }
        rise_transition ("del_8x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.08038573, 0.1014533, 0.1440723, 0.1864532, 0.3587369, 0.5305489, 1.231089, 1.931018", \
            "0.08038845, 0.1014372, 0.1440553, 0.186448, 0.3587473, 0.5305565, 1.231087, 1.931016", \
            "0.0805094, 0.1014993, 0.144078, 0.1864552, 0.3587377, 0.5305496, 1.2311, 1.931024", \
            "0.08972305, 0.1086452, 0.1481384, 0.1884347, 0.3587537, 0.530553, 1.23109, 1.931029", \
            "0.1047584, 0.1237588, 0.1604327, 0.1982981, 0.3609274, 0.5305632, 1.23109, 1.931029", \
            "0.1305283, 0.1507748, 0.1893028, 0.225911, 0.3764884, 0.5375373, 1.231088, 1.931029", \
            "0.1561278, 0.1777177, 0.218169, 0.255931, 0.4012611, 0.5542362, 1.231102, 1.931029", \
            "0.2047677, 0.2294057, 0.2742505, 0.314954, 0.4646218, 0.6060454, 1.245256, 1.931088" \
          );
        }
        cell_fall ("del_8x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.03463712, 0.03977099, 0.04965483, 0.05916818, 0.09682048, 0.1339023, 0.2842468, 0.4342131", \
            "0.04325634, 0.04839013, 0.05829434, 0.0678268, 0.105518, 0.1426026, 0.2929779, 0.4429485", \
            "0.06548631, 0.07194042, 0.08351368, 0.09392649, 0.1322754, 0.1694874, 0.3200209, 0.4700412", \
            "0.08544421, 0.0949552, 0.1116275, 0.126027, 0.1738926, 0.2144195, 0.3661423, 0.51639", \
            "0.09538838, 0.1074291, 0.1285348, 0.1466822, 0.2054841, 0.2525518, 0.4116919, 0.5623609", \
            "0.101112, 0.1170288, 0.1448005, 0.1685879, 0.2447205, 0.3039451, 0.4872582, 0.6419504", \
            "0.09826492, 0.1175895, 0.1512822, 0.1800288, 0.2714624, 0.3418646, 0.551957, 0.7188095", \
            "0.07767193, 0.1031121, 0.147326, 0.1848841, 0.3032908, 0.3934321, 0.6554613, 0.8509283" \
          );
        }
        fall_transition ("del_8x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.01979658, 0.02565747, 0.03749137, 0.0492704, 0.09738096, 0.1455746, 0.342589, 0.5396281", \
            "0.0196807, 0.02557284, 0.03744651, 0.04924826, 0.09738073, 0.1455707, 0.3425899, 0.539629", \
            "0.02752616, 0.0328479, 0.04331423, 0.05362159, 0.09863486, 0.145746, 0.3425904, 0.5396312", \
            "0.04380217, 0.05034314, 0.06255566, 0.07360647, 0.115051, 0.1565072, 0.3434919, 0.5396374", \
            "0.05810391, 0.0661283, 0.08048653, 0.0931466, 0.1373564, 0.1777265, 0.3515379, 0.5412613", \
            "0.0805513, 0.09066301, 0.1085641, 0.1240036, 0.1751037, 0.2181721, 0.3807077, 0.5569004", \
            "0.10114, 0.1130908, 0.134041, 0.1519517, 0.2099505, 0.2569693, 0.421615, 0.5853766", \
            "0.1393571, 0.1543873, 0.1805259, 0.2027238, 0.2731013, 0.3282424, 0.5065154, 0.6657617" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_10x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.0945577, 0.1107905, 0.1431137, 0.1749102, 0.2392082, 0.3031281, 0.43052, 0.9492594, 1.46742", \
            "0.1019345, 0.1183897, 0.1511387, 0.1832956, 0.2481025, 0.3123293, 0.4400717, 0.9592807, 1.477581", \
            "0.1199959, 0.1363341, 0.1690214, 0.2012119, 0.2661946, 0.3306281, 0.4587197, 0.9785593, 1.497079", \
            "0.139549, 0.1557944, 0.1883105, 0.2204117, 0.2853226, 0.3497694, 0.477948, 0.9981578, 1.516853", \
            "0.2096792, 0.2267378, 0.2587208, 0.2904891, 0.3549583, 0.4191535, 0.5471324, 1.067537, 1.586561", \
            "0.2704368, 0.2915263, 0.3292025, 0.3621505, 0.4261486, 0.4900449, 0.6176538, 1.137658, 1.656714", \
            "0.3607439, 0.3877057, 0.4357563, 0.477573, 0.5511417, 0.6155637, 0.7424582, 1.261361, 1.780156", \
            "0.4397348, 0.4716038, 0.5284483, 0.5778317, 0.6643772, 0.7387146, 0.8682867, 1.38587, 1.904218", \
            "0.5118293, 0.5480328, 0.6125968, 0.6686939, 0.7668261, 0.8508541, 0.9940001, 1.510929, 2.02873", \
            "0.5792807, 0.6193045, 0.6908355, 0.7529953, 0.8616778, 0.954592, 1.112388, 1.636417, 2.153598" \
          );
        }
        rise_transition ("del_10x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.0803813, 0.1014512, 0.144072, 0.1864528, 0.2726962, 0.358737, 0.5305488, 1.231089, 1.931018", \
            "0.08037294, 0.1014308, 0.144054, 0.1864477, 0.2727052, 0.3587473, 0.5305562, 1.231087, 1.931016", \
            "0.08030581, 0.1014041, 0.144054, 0.1864437, 0.2726889, 0.3587346, 0.530561, 1.231096, 1.931017", \
            "0.08038098, 0.1011408, 0.1440191, 0.1864456, 0.272697, 0.3587394, 0.5305506, 1.2311, 1.931025", \
            "0.09762595, 0.1146661, 0.1513393, 0.1899486, 0.2727845, 0.3587293, 0.530558, 1.231088, 1.931029", \
            "0.1205599, 0.1395523, 0.1724439, 0.2065948, 0.2818009, 0.3618317, 0.5305385, 1.23109, 1.931028", \
            "0.1556677, 0.1782914, 0.2176201, 0.2517321, 0.3164252, 0.3871321, 0.5405871, 1.231089, 1.931027", \
            "0.1872744, 0.213402, 0.2582082, 0.296462, 0.3637474, 0.4271475, 0.5674364, 1.231081, 1.931029", \
            "0.215727, 0.2453922, 0.2955733, 0.3378829, 0.4115624, 0.4754968, 0.6047812, 1.235766, 1.931029", \
            "0.2418126, 0.274792, 0.330242, 0.3765504, 0.4562573, 0.5249792, 0.6493234, 1.250299, 1.931027" \
          );
        }
        cell_fall ("del_10x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02828084, 0.03290521, 0.04208665, 0.05115606, 0.0695746, 0.08794488, 0.124643, 0.2744025, 0.4241281", \
            "0.03676133, 0.04160179, 0.05101123, 0.06019743, 0.07874395, 0.09718086, 0.133944, 0.2837848, 0.4335312", \
            "0.04733023, 0.05338026, 0.06406337, 0.07361722, 0.09234582, 0.1108777, 0.1477436, 0.2977123, 0.4474966", \
            "0.05416597, 0.06157121, 0.07425697, 0.08521882, 0.1052513, 0.1239413, 0.1609405, 0.3110781, 0.4609108", \
            "0.06601433, 0.07743508, 0.09671937, 0.1128183, 0.1402651, 0.1637462, 0.2052075, 0.357116, 0.5072386", \
            "0.06906935, 0.0838548, 0.108646, 0.129179, 0.1638204, 0.1927752, 0.2417651, 0.4025213, 0.5531253", \
            "0.06430781, 0.08426229, 0.1174125, 0.1446157, 0.1901134, 0.2277258, 0.2900354, 0.4772133, 0.6325413", \
            "0.05198058, 0.07662507, 0.1172572, 0.1503852, 0.2054125, 0.2506197, 0.3249756, 0.5406448, 0.7088712", \
            "0.03482747, 0.06385855, 0.1114285, 0.1500028, 0.21376, 0.2658917, 0.3512176, 0.5947874, 0.7774902", \
            "0.0143205, 0.0474312, 0.10153, 0.1452189, 0.2171461, 0.2757193, 0.3712413, 0.6413447, 0.839375" \
          );
        }
        fall_transition ("del_10x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.01382965, 0.01959819, 0.03141323, 0.04323613, 0.06737146, 0.09149494, 0.139729, 0.3366887, 0.5336365", \
            "0.01412267, 0.01973806, 0.03145328, 0.04324763, 0.06737369, 0.09149692, 0.13973, 0.33669, 0.5336373", \
            "0.01871506, 0.0237242, 0.03391007, 0.04476415, 0.06783375, 0.0915617, 0.1397364, 0.3366926, 0.5336389", \
            "0.02399747, 0.02923067, 0.03951334, 0.04944129, 0.07080716, 0.09332725, 0.1400774, 0.3366947, 0.5336422", \
            "0.04085579, 0.04775854, 0.06009444, 0.07106626, 0.09180968, 0.111798, 0.1522398, 0.3377838, 0.5336484", \
            "0.05569012, 0.06407434, 0.07871914, 0.09138543, 0.114196, 0.1349867, 0.1747543, 0.3464301, 0.5354697", \
            "0.07932028, 0.08971443, 0.1078414, 0.1232973, 0.1502575, 0.1738178, 0.2162953, 0.3768503, 0.5518005", \
            "0.1013318, 0.1134367, 0.1344118, 0.1522247, 0.1829953, 0.2094551, 0.25582, 0.4187454, 0.5810852", \
            "0.1224839, 0.1359663, 0.1594001, 0.1792619, 0.2134589, 0.2426347, 0.2930156, 0.4619979, 0.6193661", \
            "0.1430281, 0.1577275, 0.1832996, 0.2049877, 0.2422814, 0.2739549, 0.3282313, 0.504641, 0.6628433" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02870567, 0.03293785, 0.03704167, 0.04515868, 0.05305043, 0.06848413, 0.09940118, 0.1300262, 0.1909651, 0.4389534, 0.6867207", \
            "0.03966121, 0.04367252, 0.0476586, 0.05569947, 0.06363693, 0.07927808, 0.1106237, 0.1415557, 0.2028648, 0.4513731, 0.6992977", \
            "0.06060671, 0.0650748, 0.06893656, 0.07666451, 0.08439423, 0.0998226, 0.1311048, 0.1621344, 0.2236873, 0.47276, 0.7209007", \
            "0.07819758, 0.08384738, 0.08894583, 0.09816344, 0.1061138, 0.1213251, 0.1523468, 0.183291, 0.2448494, 0.4942013, 0.7425022", \
            "0.1278568, 0.1369453, 0.1450029, 0.1594854, 0.172041, 0.193526, 0.2288583, 0.2593893, 0.3205345, 0.5698284, 0.8183813", \
            "0.1690904, 0.1808831, 0.1913631, 0.2100862, 0.2262793, 0.2539208, 0.2988625, 0.3354096, 0.397417, 0.646127, 0.8946498", \
            "0.2319753, 0.2475888, 0.2614805, 0.2865008, 0.3080198, 0.3446723, 0.404012, 0.451811, 0.5293957, 0.7805886, 1.028774", \
            "0.2885708, 0.3071811, 0.3241026, 0.3541551, 0.3803376, 0.4246716, 0.4964198, 0.5540279, 0.6470225, 0.9157786, 1.16349", \
            "0.3413419, 0.3627511, 0.3820055, 0.4166771, 0.4467696, 0.4979805, 0.5808265, 0.6472717, 0.7542258, 1.05142, 1.298616", \
            "0.3918752, 0.4155429, 0.4369686, 0.4755758, 0.509212, 0.5666074, 0.6595912, 0.7341659, 0.8540082, 1.184684, 1.434055" \
          );
        }
        rise_transition ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02804177, 0.03355424, 0.0390577, 0.05027221, 0.06144327, 0.08365619, 0.1284614, 0.172602, 0.2596803, 0.6109204, 0.9611857", \
            "0.02805666, 0.03356297, 0.03907234, 0.05028293, 0.06145794, 0.08366987, 0.1284751, 0.1726149, 0.2596918, 0.6109332, 0.961193", \
            "0.03407807, 0.0381529, 0.04249852, 0.05210918, 0.06227678, 0.08369386, 0.128497, 0.1726381, 0.2597109, 0.6109418, 0.9612015", \
            "0.04420226, 0.046928, 0.05031801, 0.05837998, 0.06721046, 0.08637825, 0.1286246, 0.1726572, 0.2597311, 0.6109514, 0.9612077", \
            "0.07505146, 0.07897359, 0.08295563, 0.09065848, 0.09787461, 0.1112751, 0.1442217, 0.1812526, 0.2613486, 0.6109839, 0.9612232", \
            "0.1027002, 0.107067, 0.111501, 0.1202446, 0.1285588, 0.1439293, 0.1720263, 0.2032743, 0.2743105, 0.6110025, 0.9612402", \
            "0.1451217, 0.1504427, 0.1557462, 0.1662782, 0.1762568, 0.1946569, 0.2275396, 0.2564203, 0.3145141, 0.6172972, 0.9612681", \
            "0.1816761, 0.1880465, 0.194387, 0.2068022, 0.2184542, 0.2397817, 0.2774077, 0.3100232, 0.3668577, 0.6398398, 0.9648745", \
            "0.2143348, 0.2217574, 0.229044, 0.2433141, 0.2566517, 0.2808711, 0.3231373, 0.3593902, 0.4218694, 0.6731709, 0.9802194", \
            "0.2443786, 0.2526747, 0.2608838, 0.2769079, 0.2918508, 0.3189029, 0.3657355, 0.4055236, 0.4734394, 0.7141559, 1.004522" \
          );
        }
        cell_fall ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.0252554, 0.02794837, 0.0305465, 0.03565649, 0.04059744, 0.05019444, 0.06924118, 0.08797327, 0.1250966, 0.2754892, 0.4254682", \
            "0.03361911, 0.03619198, 0.03873196, 0.04380923, 0.04876152, 0.05841045, 0.0775513, 0.09634459, 0.1335258, 0.2840212, 0.4340254", \
            "0.04672385, 0.05001239, 0.05306939, 0.05877996, 0.06396365, 0.07339274, 0.09243528, 0.1112484, 0.1484829, 0.2990621, 0.4491039", \
            "0.05499806, 0.05907078, 0.06284515, 0.06992575, 0.07634796, 0.08780423, 0.1076655, 0.1263576, 0.1635584, 0.3141605, 0.4642118", \
            "0.06992264, 0.07605233, 0.08177969, 0.09248567, 0.1021677, 0.11943, 0.1491439, 0.1742995, 0.2168232, 0.3673227, 0.5173037", \
            "0.07523135, 0.08292187, 0.09017339, 0.1036451, 0.1158928, 0.1376613, 0.175061, 0.2066035, 0.2596629, 0.4209592, 0.5706938", \
            "0.07370505, 0.08377598, 0.09318077, 0.1107543, 0.1266819, 0.1549747, 0.2034226, 0.2441643, 0.3123904, 0.5122308, 0.6647903", \
            "0.06461445, 0.07665613, 0.08791988, 0.1089833, 0.1280323, 0.1618928, 0.2197517, 0.2683039, 0.3493625, 0.5852723, 0.758534", \
            "0.05084183, 0.06465779, 0.07754969, 0.1016951, 0.1235511, 0.1623743, 0.2286309, 0.2841386, 0.3766357, 0.644611, 0.8402696", \
            "0.03381665, 0.04923181, 0.06363595, 0.09058964, 0.1149949, 0.1583471, 0.2322873, 0.2941564, 0.397117, 0.6943532, 0.9104768" \
          );
        }
        fall_transition ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.01979659, 0.02274298, 0.02566703, 0.03159617, 0.03749687, 0.049271, 0.0733131, 0.09738003, 0.1455742, 0.3425891, 0.5396282", \
            "0.01953848, 0.02236816, 0.02521613, 0.03110738, 0.03717912, 0.04914874, 0.07329075, 0.09737613, 0.1455697, 0.3425902, 0.5396291", \
            "0.02613591, 0.02897566, 0.03147206, 0.0361347, 0.04101148, 0.05130171, 0.07370375, 0.09724045, 0.1455633, 0.3425895, 0.5396318", \
            "0.0322729, 0.03556979, 0.03862822, 0.04432235, 0.04956622, 0.05876086, 0.07858499, 0.1000309, 0.145817, 0.3425917, 0.539631", \
            "0.05098044, 0.05569172, 0.06009455, 0.06802445, 0.07507504, 0.08775579, 0.1097382, 0.1288192, 0.1655021, 0.3437719, 0.5396388", \
            "0.06674343, 0.07268197, 0.07810473, 0.08802808, 0.09681446, 0.1121999, 0.1383984, 0.1607013, 0.1994663, 0.3581075, 0.5417161", \
            "0.090827, 0.09862576, 0.1056824, 0.118518, 0.1297938, 0.1493657, 0.1820428, 0.2093459, 0.2556572, 0.4059129, 0.5687159", \
            "0.1122846, 0.1216915, 0.130232, 0.1455943, 0.1590724, 0.1822456, 0.2206138, 0.2523555, 0.3054734, 0.4682081, 0.6149282", \
            "0.1320449, 0.1429553, 0.1527786, 0.1704835, 0.1859191, 0.2123905, 0.2559225, 0.2916659, 0.3510304, 0.5293712, 0.6728945", \
            "0.1506208, 0.1628849, 0.1739314, 0.1937917, 0.2110611, 0.2405761, 0.2888775, 0.3283265, 0.3934655, 0.5865507, 0.7369626" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!A1&A2";
        sdf_cond : "A1 == 1'b0 && A2 == 1'b1";
        cell_rise ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02860089, 0.03283786, 0.0369452, 0.04506457, 0.05295762, 0.06838888, 0.09929272, 0.1298967, 0.1908152, 0.4388055, 0.6865619", \
            "0.03956052, 0.04357824, 0.04756468, 0.0556089, 0.06354689, 0.07918456, 0.1105162, 0.1414276, 0.2027195, 0.4512272, 0.6991407", \
            "0.06047224, 0.06497462, 0.06883772, 0.07657267, 0.08430653, 0.09973072, 0.130996, 0.1620041, 0.223544, 0.4726158, 0.7207445", \
            "0.07800607, 0.08370489, 0.08882816, 0.0980637, 0.1060223, 0.1212177, 0.1522385, 0.1831619, 0.2447092, 0.4940582, 0.7423471", \
            "0.1276247, 0.1366921, 0.1448193, 0.1593209, 0.1719057, 0.1934096, 0.2287389, 0.2592779, 0.3204033, 0.5696883, 0.8182283", \
            "0.1687022, 0.1804983, 0.1910403, 0.2098396, 0.2260877, 0.2537227, 0.2987122, 0.3352704, 0.3972904, 0.6459893, 0.8944983", \
            "0.2313291, 0.2470037, 0.2610319, 0.2860729, 0.3077013, 0.3444126, 0.4038032, 0.4516367, 0.5292587, 0.7804541, 1.028625", \
            "0.28767, 0.3064983, 0.3234096, 0.3536621, 0.3798592, 0.4243257, 0.4961581, 0.5538171, 0.6468639, 0.915647, 1.163343", \
            "0.3403606, 0.3618741, 0.3812465, 0.416028, 0.4462092, 0.4975527, 0.5805207, 0.6470284, 0.7540417, 1.05129, 1.29847", \
            "0.390644, 0.4145035, 0.436042, 0.4748234, 0.5085743, 0.5661132, 0.6592435, 0.7338893, 0.8537968, 1.184543, 1.433911" \
          );
        }
        rise_transition ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02231612, 0.02745167, 0.03258868, 0.04308004, 0.05357136, 0.07455123, 0.1173964, 0.1602373, 0.2459238, 0.5959088, 0.9458945", \
            "0.02231593, 0.0274502, 0.03259054, 0.04308245, 0.05357338, 0.07455227, 0.1173965, 0.1602406, 0.2459251, 0.5959101, 0.9458954", \
            "0.02833097, 0.03202111, 0.0360215, 0.04489524, 0.05437262, 0.07455844, 0.1174013, 0.1602428, 0.245929, 0.5959109, 0.9458948", \
            "0.03699201, 0.04069397, 0.04380062, 0.05113932, 0.0592875, 0.07722502, 0.117519, 0.1602439, 0.24593, 0.5959153, 0.9458968", \
            "0.06098508, 0.06631446, 0.07120156, 0.08009956, 0.08803628, 0.1020021, 0.1330579, 0.168789, 0.2475021, 0.5959218, 0.9458985", \
            "0.08101422, 0.08780207, 0.09390555, 0.1049246, 0.1146341, 0.1316005, 0.1607352, 0.1907333, 0.2603898, 0.5959154, 0.9459012", \
            "0.1109045, 0.1200467, 0.1281629, 0.1426277, 0.1551355, 0.1765906, 0.2124724, 0.2428355, 0.3005002, 0.6021641, 0.9459021", \
            "0.1367105, 0.1479336, 0.1579174, 0.1755689, 0.1907224, 0.2164157, 0.2585056, 0.2934099, 0.3527016, 0.6246591, 0.9494814", \
            "0.1599708, 0.1730475, 0.1846794, 0.2052847, 0.2229303, 0.2526398, 0.3006943, 0.3399708, 0.4056775, 0.6579481, 0.9647991", \
            "0.1814634, 0.1961885, 0.2093382, 0.2326678, 0.252633, 0.2861742, 0.339981, 0.3834601, 0.4553501, 0.6988917, 0.9890733" \
          );
        }
        cell_fall ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.01915269, 0.02153697, 0.02387271, 0.02855026, 0.03315777, 0.04227337, 0.06073319, 0.07912169, 0.1158369, 0.2656142, 0.4153444", \
            "0.02676677, 0.0293954, 0.0317182, 0.03644995, 0.0411341, 0.05037752, 0.06899171, 0.08746332, 0.1242614, 0.2741425, 0.4238996", \
            "0.03470245, 0.03874035, 0.04240872, 0.0490758, 0.0549566, 0.06520125, 0.08381647, 0.1023348, 0.1392016, 0.289186, 0.4389775", \
            "0.03900798, 0.04411458, 0.04874373, 0.0571451, 0.06455455, 0.07739231, 0.09887259, 0.117424, 0.1542747, 0.3042828, 0.4540888", \
            "0.04347161, 0.05141302, 0.05861329, 0.07160236, 0.08301396, 0.1026885, 0.1353005, 0.1621888, 0.2067219, 0.3574566, 0.5071842", \
            "0.04043346, 0.05064689, 0.05986012, 0.07646836, 0.09100031, 0.1160017, 0.1572639, 0.1911168, 0.24687, 0.4111226, 0.5605884", \
            "0.02689424, 0.04036584, 0.0525264, 0.07438533, 0.09346617, 0.1261984, 0.1799496, 0.2238206, 0.2957094, 0.5011183, 0.6547245", \
            "0.007638017, 0.02387096, 0.03848764, 0.06479643, 0.08773555, 0.1270433, 0.1914372, 0.2438314, 0.3293885, 0.5721173, 0.7478717", \
            "-0.01500998, 0.003595075, 0.02038961, 0.05061319, 0.07696527, 0.1221188, 0.195998, 0.2559871, 0.3537242, 0.6296326, 0.8281993", \
            "-0.03998492, -0.01923232, -0.0005051455, 0.03324887, 0.06270193, 0.1131642, 0.1956926, 0.2626349, 0.3715154, 0.6777102, 0.8971177" \
          );
        }
        fall_transition ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.01363023, 0.01656664, 0.01949251, 0.02544561, 0.0313814, 0.04322631, 0.06737099, 0.09149526, 0.1397293, 0.3366886, 0.5336365", \
            "0.01565317, 0.0180273, 0.02051392, 0.0258644, 0.03145489, 0.04316372, 0.06736594, 0.09149675, 0.13973, 0.33669, 0.5336373", \
            "0.02337817, 0.02632707, 0.02904464, 0.03415616, 0.03845512, 0.04775704, 0.06894385, 0.09177253, 0.1397315, 0.3366907, 0.53364", \
            "0.03007254, 0.03351577, 0.03662904, 0.04242889, 0.04770862, 0.05721172, 0.07554373, 0.09600603, 0.1405839, 0.3366969, 0.5336397", \
            "0.04999593, 0.05491528, 0.05935927, 0.0673976, 0.07457899, 0.08716932, 0.1089885, 0.1280207, 0.1634015, 0.3384944, 0.5336482", \
            "0.06666142, 0.07284843, 0.07836669, 0.08837757, 0.09716235, 0.112434, 0.1383724, 0.1604721, 0.1988809, 0.3543208, 0.5363542", \
            "0.09218246, 0.1002597, 0.1074632, 0.1203425, 0.1315444, 0.1508324, 0.1830245, 0.20998, 0.2557714, 0.4042867, 0.5650068", \
            "0.1149166, 0.1246299, 0.1332837, 0.1486674, 0.1619901, 0.1847906, 0.2224547, 0.2536794, 0.3061639, 0.4677868, 0.6126359", \
            "0.1358813, 0.1470528, 0.1569945, 0.1746605, 0.1899182, 0.2158967, 0.2585476, 0.2936579, 0.3522004, 0.5292452, 0.6717774", \
            "0.1555694, 0.1680982, 0.1792146, 0.1989925, 0.2160224, 0.2449554, 0.2922227, 0.3309248, 0.3951083, 0.5866675, 0.7365062" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "A1&!A2";
        sdf_cond : "A1 == 1'b1 && A2 == 1'b0";
        cell_rise ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02870567, 0.03293785, 0.03704167, 0.04515868, 0.05305043, 0.06848413, 0.09940118, 0.1300262, 0.1909651, 0.4389534, 0.6867207", \
            "0.03966121, 0.04367252, 0.0476586, 0.05569947, 0.06363693, 0.07927808, 0.1106237, 0.1415557, 0.2028648, 0.4513731, 0.6992977", \
            "0.06060671, 0.0650748, 0.06893656, 0.07666451, 0.08439423, 0.0998226, 0.1311048, 0.1621344, 0.2236873, 0.47276, 0.7209007", \
            "0.07819758, 0.08384738, 0.08894583, 0.09816344, 0.1061138, 0.1213251, 0.1523468, 0.183291, 0.2448494, 0.4942013, 0.7425022", \
            "0.1278568, 0.1369453, 0.1450029, 0.1594854, 0.172041, 0.193526, 0.2288583, 0.2593893, 0.3205345, 0.5698284, 0.8183813", \
            "0.1690904, 0.1808831, 0.1913631, 0.2100862, 0.2262793, 0.2539208, 0.2988625, 0.3354096, 0.397417, 0.646127, 0.8946498", \
            "0.2319753, 0.2475888, 0.2614805, 0.2865008, 0.3080198, 0.3446723, 0.404012, 0.451811, 0.5293957, 0.7805886, 1.028774", \
            "0.2885708, 0.3071811, 0.3241026, 0.3541551, 0.3803376, 0.4246716, 0.4964198, 0.5540279, 0.6470225, 0.9157786, 1.16349", \
            "0.3413419, 0.3627511, 0.3820055, 0.4166771, 0.4467696, 0.4979805, 0.5808265, 0.6472717, 0.7542258, 1.05142, 1.298616", \
            "0.3918752, 0.4155429, 0.4369686, 0.4755758, 0.509212, 0.5666074, 0.6595912, 0.7341659, 0.8540082, 1.184684, 1.434055" \
          );
        }
        rise_transition ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02804177, 0.03355424, 0.0390577, 0.05027221, 0.06144327, 0.08365619, 0.1284614, 0.172602, 0.2596803, 0.6109204, 0.9611857", \
            "0.02805666, 0.03356297, 0.03907234, 0.05028293, 0.06145794, 0.08366987, 0.1284751, 0.1726149, 0.2596918, 0.6109332, 0.961193", \
            "0.03407807, 0.0381529, 0.04249852, 0.05210918, 0.06227678, 0.08369386, 0.128497, 0.1726381, 0.2597109, 0.6109418, 0.9612015", \
            "0.04420226, 0.046928, 0.05031801, 0.05837998, 0.06721046, 0.08637825, 0.1286246, 0.1726572, 0.2597311, 0.6109514, 0.9612077", \
            "0.07505146, 0.07897359, 0.08295563, 0.09065848, 0.09787461, 0.1112751, 0.1442217, 0.1812526, 0.2613486, 0.6109839, 0.9612232", \
            "0.1027002, 0.107067, 0.111501, 0.1202446, 0.1285588, 0.1439293, 0.1720263, 0.2032743, 0.2743105, 0.6110025, 0.9612402", \
            "0.1451217, 0.1504427, 0.1557462, 0.1662782, 0.1762568, 0.1946569, 0.2275396, 0.2564203, 0.3145141, 0.6172972, 0.9612681", \
            "0.1816761, 0.1880465, 0.194387, 0.2068022, 0.2184542, 0.2397817, 0.2774077, 0.3100232, 0.3668577, 0.6398398, 0.9648745", \
            "0.2143348, 0.2217574, 0.229044, 0.2433141, 0.2566517, 0.2808711, 0.3231373, 0.3593902, 0.4218694, 0.6731709, 0.9802194", \
            "0.2443786, 0.2526747, 0.2608838, 0.2769079, 0.2918508, 0.3189029, 0.3657355, 0.4055236, 0.4734394, 0.7141559, 1.004522" \
          );
        }
        cell_fall ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.0252554, 0.02794837, 0.0305465, 0.03565649, 0.04059744, 0.05019444, 0.06924118, 0.08797327, 0.1250966, 0.2754892, 0.4254682", \
            "0.03361911, 0.03619198, 0.03873196, 0.04380923, 0.04876152, 0.05841045, 0.0775513, 0.09634459, 0.1335258, 0.2840212, 0.4340254", \
            "0.04672385, 0.05001239, 0.05306939, 0.05877996, 0.06396365, 0.07339274, 0.09243528, 0.1112484, 0.1484829, 0.2990621, 0.4491039", \
            "0.05499806, 0.05907078, 0.06284515, 0.06992575, 0.07634796, 0.08780423, 0.1076655, 0.1263576, 0.1635584, 0.3141605, 0.4642118", \
            "0.06992264, 0.07605233, 0.08177969, 0.09248567, 0.1021677, 0.11943, 0.1491439, 0.1742995, 0.2168232, 0.3673227, 0.5173037", \
            "0.07523135, 0.08292187, 0.09017339, 0.1036451, 0.1158928, 0.1376613, 0.175061, 0.2066035, 0.2596629, 0.4209592, 0.5706938", \
            "0.07370505, 0.08377598, 0.09318077, 0.1107543, 0.1266819, 0.1549747, 0.2034226, 0.2441643, 0.3123904, 0.5122308, 0.6647903", \
            "0.06461445, 0.07665613, 0.08791988, 0.1089833, 0.1280323, 0.1618928, 0.2197517, 0.2683039, 0.3493625, 0.5852723, 0.758534", \
            "0.05084183, 0.06465779, 0.07754969, 0.1016951, 0.1235511, 0.1623743, 0.2286309, 0.2841386, 0.3766357, 0.644611, 0.8402696", \
            "0.03381665, 0.04923181, 0.06363595, 0.09058964, 0.1149949, 0.1583471, 0.2322873, 0.2941564, 0.397117, 0.6943532, 0.9104768" \
          );
        }
        fall_transition ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.01979659, 0.02274298, 0.02566703, 0.03159617, 0.03749687, 0.049271, 0.0733131, 0.09738003, 0.1455742, 0.3425891, 0.5396282", \
            "0.01953848, 0.02236816, 0.02521613, 0.03110738, 0.03717912, 0.04914874, 0.07329075, 0.09737613, 0.1455697, 0.3425902, 0.5396291", \
            "0.02613591, 0.02897566, 0.03147206, 0.0361347, 0.04101148, 0.05130171, 0.07370375, 0.09724045, 0.1455633, 0.3425895, 0.5396318", \
            "0.0322729, 0.03556979, 0.03862822, 0.04432235, 0.04956622, 0.05876086, 0.07858499, 0.1000309, 0.145817, 0.3425917, 0.539631", \
            "0.05098044, 0.05569172, 0.06009455, 0.06802445, 0.07507504, 0.08775579, 0.1097382, 0.1288192, 0.1655021, 0.3437719, 0.5396388", \
            "0.06674343, 0.07268197, 0.07810473, 0.08802808, 0.09681446, 0.1121999, 0.1383984, 0.1607013, 0.1994663, 0.3581075, 0.5417161", \
            "0.090827, 0.09862576, 0.1056824, 0.118518, 0.1297938, 0.1493657, 0.1820428, 0.2093459, 0.2556572, 0.4059129, 0.5687159", \
            "0.1122846, 0.1216915, 0.130232, 0.1455943, 0.1590724, 0.1822456, 0.2206138, 0.2523555, 0.3054734, 0.4682081, 0.6149282", \
            "0.1320449, 0.1429553, 0.1527786, 0.1704835, 0.1859191, 0.2123905, 0.2559225, 0.2916659, 0.3510304, 0.5293712, 0.6728945", \
            "0.1506208, 0.1628849, 0.1739314, 0.1937917, 0.2110611, 0.2405761, 0.2888775, 0.3283265, 0.3934655, 0.5865507, 0.7369626" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "A1&A2";
        sdf_cond : "A1 == 1'b1 && A2 == 1'b1";
        cell_rise ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02827213, 0.0324646, 0.0365419, 0.04462679, 0.05250393, 0.06792519, 0.09882855, 0.1294337, 0.1903544, 0.4383516, 0.6861105", \
            "0.03932428, 0.04328468, 0.04721513, 0.05516994, 0.06304186, 0.07859658, 0.1098619, 0.1407556, 0.2020466, 0.4505781, 0.6985022", \
            "0.06031417, 0.06479741, 0.06864807, 0.07631988, 0.08399391, 0.09931018, 0.1304291, 0.1613583, 0.2228345, 0.4718903, 0.7200341", \
            "0.07785897, 0.08354667, 0.08865594, 0.09786822, 0.1058099, 0.1209205, 0.1517975, 0.1826182, 0.2440496, 0.4933112, 0.7416067", \
            "0.1274845, 0.1365501, 0.1446725, 0.1591676, 0.1717423, 0.1932249, 0.2285128, 0.258982, 0.3199722, 0.5689981, 0.8174793", \
            "0.1685739, 0.1803689, 0.1909091, 0.2097028, 0.2259462, 0.2535653, 0.2985252, 0.3350557, 0.396998, 0.6454074, 0.8938018", \
            "0.2312363, 0.2469086, 0.2609349, 0.2859701, 0.3075933, 0.3442925, 0.4036589, 0.4514712, 0.5290557, 0.7800369, 1.028051", \
            "0.2876406, 0.306459, 0.3233628, 0.3536046, 0.3797933, 0.4242444, 0.4960518, 0.5536888, 0.6467, 0.9153409, 1.162881", \
            "0.340418, 0.36191, 0.3812673, 0.4160277, 0.4461944, 0.4975166, 0.5804532, 0.6469371, 0.7539134, 1.051057, 1.298098", \
            "0.3908079, 0.4146325, 0.4361449, 0.4748921, 0.5086205, 0.5661288, 0.6592192, 0.7338368, 0.8537031, 1.184348, 1.433608" \
          );
        }
        rise_transition ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.02228393, 0.02742098, 0.03255753, 0.04304813, 0.05353971, 0.07451988, 0.1173655, 0.1602066, 0.2458933, 0.5958785, 0.9458643", \
            "0.02228916, 0.02742539, 0.03256179, 0.04305092, 0.0535401, 0.07452025, 0.1173661, 0.1602096, 0.2458946, 0.5958799, 0.9458652", \
            "0.02842558, 0.03210627, 0.03611544, 0.04496062, 0.05441494, 0.0745224, 0.1173669, 0.160212, 0.2458989, 0.5958806, 0.9458652", \
            "0.03707538, 0.04080188, 0.04392338, 0.05124325, 0.05940186, 0.0773058, 0.1175254, 0.1602132, 0.2458996, 0.5958836, 0.9458666", \
            "0.06104367, 0.06639332, 0.07128569, 0.08020094, 0.08814699, 0.1021383, 0.1331905, 0.1688952, 0.2475331, 0.5958904, 0.9458709", \
            "0.0810401, 0.08784683, 0.09395067, 0.1049895, 0.1147188, 0.1317075, 0.1608754, 0.1908657, 0.2604988, 0.5958875, 0.9458721", \
            "0.1108446, 0.1200072, 0.1281419, 0.1426353, 0.1551588, 0.1766474, 0.2125695, 0.2429598, 0.3006387, 0.6022215, 0.9458707", \
            "0.1365417, 0.1477969, 0.1578056, 0.1754958, 0.1906776, 0.2164105, 0.258552, 0.2934893, 0.3528267, 0.624764, 0.9495055", \
            "0.1596766, 0.1727949, 0.184458, 0.2051162, 0.2228013, 0.2525629, 0.3006826, 0.3400012, 0.4057611, 0.6580708, 0.9648724", \
            "0.1810453, 0.1958156, 0.2089978, 0.2323968, 0.2524107, 0.286018, 0.3399072, 0.3834372, 0.4553911, 0.6990122, 0.9891719" \
          );
        }
        cell_fall ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.01657617, 0.01848489, 0.02035389, 0.02409723, 0.02778566, 0.03508415, 0.04986777, 0.06459533, 0.09400094, 0.2139684, 0.3338972", \
            "0.02424747, 0.02661468, 0.02875801, 0.03258826, 0.03633217, 0.04372204, 0.05861822, 0.07340727, 0.102876, 0.2229197, 0.3428698", \
            "0.0313733, 0.03504082, 0.03836405, 0.04437796, 0.04966261, 0.05878968, 0.07423386, 0.08904287, 0.1185488, 0.2386567, 0.3586282", \
            "0.03510724, 0.03977767, 0.04399836, 0.0516338, 0.05834018, 0.06989956, 0.08908204, 0.1048826, 0.1343469, 0.2544437, 0.3744192", \
            "0.03826605, 0.04559152, 0.05223329, 0.06416467, 0.0745978, 0.09256422, 0.1221523, 0.1463756, 0.186198, 0.3100396, 0.4298983", \
            "0.03434921, 0.04383619, 0.0523738, 0.06772319, 0.08110995, 0.1040449, 0.1417109, 0.1724383, 0.2227509, 0.3661284, 0.4856914", \
            "0.01970064, 0.03233144, 0.04365487, 0.06398876, 0.08167522, 0.1118914, 0.1612541, 0.2013464, 0.2667109, 0.451314, 0.5840173", \
            "-0.0004169643, 0.01483546, 0.02854722, 0.05312711, 0.07448306, 0.1109247, 0.1703105, 0.2183938, 0.2965237, 0.5159805, 0.6728251", \
            "-0.02384674, -0.006279033, 0.009524091, 0.03786631, 0.06249256, 0.1045097, 0.1728579, 0.2280813, 0.3176224, 0.5680379, 0.7462587", \
            "-0.04952676, -0.02987727, -0.01218894, 0.01956035, 0.04716802, 0.09425239, 0.1708214, 0.2326038, 0.3326017, 0.6112934, 0.8089774" \
          );
        }
        fall_transition ("del_10x11") {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.696462, 0.964308, 1.23215, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00127114, 0.00204227, 0.00361715, 0.00519202, 0.00834176, 0.0147744, 0.021207, 0.0340723, 0.0866211, 0.13917" \
          );
          values ( \
            "0.01033088, 0.01263836, 0.01494427, 0.01965592, 0.02436441, 0.03377782, 0.05299343, 0.07220379, 0.1106201, 0.2675144, 0.4244045", \
            "0.0134298, 0.01508853, 0.01688918, 0.0208362, 0.02502791, 0.03387309, 0.05299558, 0.07220524, 0.1106207, 0.267516, 0.4244059", \
            "0.02112396, 0.02353885, 0.02580928, 0.0299557, 0.03368478, 0.04041663, 0.05615053, 0.07345912, 0.1106278, 0.2675172, 0.424407", \
            "0.02770077, 0.03066116, 0.03331147, 0.03830495, 0.04270307, 0.05055047, 0.06440068, 0.0795067, 0.1131962, 0.267521, 0.4244104", \
            "0.04673184, 0.05114102, 0.05517137, 0.06236108, 0.06872861, 0.07971008, 0.09847105, 0.1142977, 0.1416785, 0.2729285, 0.4244187", \
            "0.06284628, 0.06843069, 0.07344906, 0.08247026, 0.09032849, 0.1039451, 0.1267577, 0.1458443, 0.1781985, 0.294814, 0.4326505", \
            "0.08764032, 0.09500646, 0.1015631, 0.113239, 0.123343, 0.1406797, 0.1694475, 0.1932752, 0.233173, 0.3537295, 0.4717827", \
            "0.1098772, 0.1187823, 0.1266782, 0.1406661, 0.1527403, 0.173315, 0.2071387, 0.2349889, 0.2813519, 0.4190865, 0.5286094", \
            "0.1304657, 0.1407509, 0.1498369, 0.1659705, 0.1798081, 0.2033255, 0.2417182, 0.273175, 0.3252666, 0.4785865, 0.595003", \
            "0.1498803, 0.1614212, 0.1716495, 0.1897159, 0.2052299, 0.2314556, 0.2741012, 0.3088582, 0.3661855, 0.5337781, 0.6598512" \
          );
        }
      }
    }
  }
}
