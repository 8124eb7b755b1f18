/* written by lutrim char --kit sky130 --corner tt at commit 38ba0f4814a6 */
library ("sky130_fd_sc_hd__o21ai_2__tt") {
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
  lu_table_template ("del_8x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00204227, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
    );
  }
  lu_table_template ("del_8x8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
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
      capacitance : 0.005137570556;
      rise_capacitance : 0.005169611667;
      fall_capacitance : 0.005105529444;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("A2") {
      direction : "input";
      capacitance : 0.00466336;
      rise_capacitance : 0.004694732222;
      fall_capacitance : 0.004631987778;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B1") {
      direction : "input";
      capacitance : 0.004806011481;
      rise_capacitance : 0.004803506111;
      fall_capacitance : 0.004808516852;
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
        cell_rise ("del_8x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.08740409, 0.09995931, 0.1494756, 0.2149629, 0.3461136, 0.6099863, 1.142251", \
            "0.09668776, 0.1094051, 0.1594417, 0.2253642, 0.3569097, 0.6210574, 1.153492", \
            "0.1308882, 0.143501, 0.1934286, 0.2595269, 0.3915382, 0.6562834, 1.189243", \
            "0.1693665, 0.1834029, 0.2341556, 0.3001748, 0.4321844, 0.6971294, 1.230395", \
            "0.2283114, 0.2454587, 0.3059522, 0.376095, 0.5082433, 0.7733088, 1.306854", \
            "0.3163553, 0.339371, 0.4172857, 0.5029959, 0.6495575, 0.9159471, 1.44988", \
            "0.3749677, 0.4020293, 0.4928215, 0.5904036, 0.7523694, 1.02849, 1.562932", \
            "0.447291, 0.4788966, 0.5851827, 0.6981295, 0.880615, 1.180231, 1.717497" \
          );
        }
        rise_transition ("del_8x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.06426934, 0.08059768, 0.1467709, 0.2357416, 0.415081, 0.7769387, 1.507568", \
            "0.06427547, 0.08060439, 0.1467639, 0.2357506, 0.4150871, 0.7769385, 1.507566", \
            "0.0655817, 0.08113386, 0.1467828, 0.2357464, 0.4150861, 0.7769407, 1.507573", \
            "0.07592526, 0.09009751, 0.150736, 0.2362606, 0.4150971, 0.7769402, 1.507573", \
            "0.09788631, 0.1131515, 0.1706012, 0.249041, 0.4182205, 0.7769407, 1.507574", \
            "0.1374424, 0.1548001, 0.2173797, 0.2938141, 0.4465391, 0.7842009, 1.507574", \
            "0.1657106, 0.1849872, 0.2526038, 0.3321515, 0.4813204, 0.8026662, 1.508365", \
            "0.200048, 0.22211, 0.2973938, 0.3824716, 0.5361266, 0.8402004, 1.520502" \
          );
        }
        cell_fall ("del_8x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.03350906, 0.03832348, 0.05654189, 0.08007143, 0.1267634, 0.2203074, 0.4087411", \
            "0.04209294, 0.04692885, 0.06522807, 0.08880717, 0.1355236, 0.2291044, 0.4175511", \
            "0.06412602, 0.07019197, 0.09108118, 0.1154388, 0.1623721, 0.2561002, 0.4446424", \
            "0.07995646, 0.08806841, 0.1147803, 0.1438167, 0.1941198, 0.2882505, 0.4770226", \
            "0.09580248, 0.1070946, 0.1441292, 0.1827511, 0.2445956, 0.3474117, 0.5371395", \
            "0.1043755, 0.1205769, 0.1734295, 0.2278598, 0.3120385, 0.4402811, 0.6479445", \
            "0.1015968, 0.1211013, 0.1846085, 0.2497421, 0.349726, 0.4987092, 0.7276146", \
            "0.0903254, 0.1138271, 0.1902355, 0.2683697, 0.3877037, 0.5633792, 0.8228217" \
          );
        }
        fall_transition ("del_8x7") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.02013792, 0.02573146, 0.04831241, 0.07874694, 0.1403153, 0.2648058, 0.5164022", \
            "0.02002755, 0.02565413, 0.0482965, 0.07874566, 0.1403098, 0.2648076, 0.5164034", \
            "0.02778909, 0.03301275, 0.05303591, 0.08109628, 0.1406526, 0.2648084, 0.5164043", \
            "0.03948019, 0.04536961, 0.06667381, 0.09312189, 0.1472478, 0.2660166, 0.516413", \
            "0.05874891, 0.06623805, 0.09186907, 0.1207066, 0.1734045, 0.2802884, 0.5188312", \
            "0.08996757, 0.1001241, 0.1336227, 0.1689233, 0.227691, 0.3324104, 0.5462986", \
            "0.1122835, 0.124203, 0.1630414, 0.203279, 0.2680513, 0.3774434, 0.5831768", \
            "0.1407889, 0.1547088, 0.2000392, 0.2464541, 0.3194029, 0.4370798, 0.6454819" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_8x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.07291047, 0.08545577, 0.1020296, 0.1348786, 0.2002494, 0.3312297, 0.5949, 1.126955", \
            "0.08030333, 0.09303791, 0.1098454, 0.1430628, 0.2089179, 0.3403297, 0.6042964, 1.136528", \
            "0.1155816, 0.1280974, 0.1447038, 0.1777892, 0.2437255, 0.375551, 0.6400785, 1.172797", \
            "0.1584434, 0.1728307, 0.1903096, 0.2229424, 0.2884523, 0.4199979, 0.6845577, 1.217497", \
            "0.2205545, 0.2400151, 0.2636218, 0.3050417, 0.374222, 0.5049246, 0.7689053, 1.301715", \
            "0.3098723, 0.3363162, 0.3685091, 0.4250755, 0.5187571, 0.6664423, 0.9288723, 1.460594", \
            "0.3691035, 0.3997863, 0.4372871, 0.5033393, 0.6129637, 0.7851903, 1.056445, 1.586992", \
            "0.4420156, 0.477325, 0.5206821, 0.5975274, 0.7256708, 0.9271329, 1.231728, 1.760783" \
          );
        }
        rise_transition ("del_8x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.06426113, 0.08059389, 0.1025713, 0.1467705, 0.2357416, 0.4150811, 0.7769387, 1.507568", \
            "0.0642446, 0.08059123, 0.1025655, 0.1467633, 0.2357501, 0.4150872, 0.7769385, 1.507566", \
            "0.06703684, 0.08203356, 0.1029281, 0.1466886, 0.235747, 0.415083, 0.77694, 1.507574", \
            "0.08417736, 0.09678539, 0.1146359, 0.152921, 0.2363943, 0.4150904, 0.7769456, 1.507575", \
            "0.1118078, 0.129086, 0.1496513, 0.1848922, 0.2561675, 0.4187074, 0.7769417, 1.507574", \
            "0.1548673, 0.1776705, 0.2044088, 0.2498598, 0.3247698, 0.4624682, 0.7853962, 1.507575", \
            "0.1828245, 0.2097079, 0.240907, 0.2935073, 0.3782123, 0.5153395, 0.8131588, 1.507614", \
            "0.2157258, 0.2473742, 0.2841964, 0.3458887, 0.4437204, 0.5960312, 0.8706094, 1.522177" \
          );
        }
        cell_fall ("del_8x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.02662658, 0.03102709, 0.03679875, 0.04825811, 0.07118151, 0.117315, 0.210417, 0.3985017", \
            "0.03499616, 0.03961604, 0.04557899, 0.05725078, 0.0803647, 0.1266379, 0.2198274, 0.4079609", \
            "0.05207758, 0.05912663, 0.06738376, 0.08175267, 0.1067838, 0.1534877, 0.2469614, 0.4352668", \
            "0.06182213, 0.07166661, 0.08306448, 0.102232, 0.1332581, 0.1848315, 0.2789908, 0.4676091", \
            "0.06801953, 0.08220729, 0.09851554, 0.1256228, 0.1681185, 0.2331149, 0.3376833, 0.5275831", \
            "0.06186462, 0.08277632, 0.1066103, 0.1457762, 0.2063294, 0.2960518, 0.4282841, 0.6379608", \
            "0.04904852, 0.07459926, 0.1035302, 0.1508432, 0.2235627, 0.3304304, 0.4847448, 0.7167183", \
            "0.02547482, 0.05665746, 0.09182544, 0.1490471, 0.2365391, 0.364335, 0.5467473, 0.8106053" \
          );
        }
        fall_transition ("del_8x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.0133747, 0.01889943, 0.02637571, 0.04148058, 0.07197452, 0.1335607, 0.2579892, 0.5094446", \
            "0.01372128, 0.01905563, 0.02643906, 0.04149102, 0.07197763, 0.1335615, 0.2579908, 0.5094455", \
            "0.02333892, 0.02842589, 0.03510172, 0.04802895, 0.07511447, 0.134095, 0.2579977, 0.5094494", \
            "0.03511973, 0.04128696, 0.04883421, 0.06266339, 0.08865917, 0.1415641, 0.2594326, 0.5094569", \
            "0.05447329, 0.06246445, 0.07202883, 0.08868274, 0.117326, 0.1692721, 0.2746596, 0.5121032", \
            "0.08643084, 0.09702529, 0.1095995, 0.1311303, 0.1664032, 0.2246624, 0.3283892, 0.5405004", \
            "0.1100731, 0.1220535, 0.1364026, 0.1610934, 0.2012107, 0.265481, 0.3739575, 0.5782496", \
            "0.1411332, 0.1545048, 0.1707659, 0.1989972, 0.244985, 0.3173246, 0.4341119, 0.6413275" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_8x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.02365249, 0.03017019, 0.038537, 0.05475353, 0.08665521, 0.1503684, 0.2786003, 0.5374342", \
            "0.03420094, 0.04041458, 0.04868914, 0.06507771, 0.0973945, 0.1615485, 0.2901039, 0.5491364", \
            "0.04702664, 0.05426476, 0.06232802, 0.07848519, 0.110794, 0.1751532, 0.3039645, 0.5631876", \
            "0.06533044, 0.07548637, 0.08668458, 0.104685, 0.1366652, 0.2009802, 0.3299981, 0.5894684", \
            "0.09176297, 0.1062598, 0.1221872, 0.147598, 0.1861118, 0.2501995, 0.3791225, 0.6387751", \
            "0.1303147, 0.1508409, 0.17356, 0.2098332, 0.2642841, 0.3431732, 0.47203, 0.7315006", \
            "0.1885109, 0.2167435, 0.2485331, 0.299985, 0.3777071, 0.4894353, 0.6469888, 0.9061266", \
            "0.2806277, 0.3182987, 0.3613662, 0.4324647, 0.5421785, 0.7015722, 0.9246845, 1.234871" \
          );
        }
        rise_transition ("del_8x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.02467982, 0.03368193, 0.04570403, 0.06946014, 0.1159324, 0.2074174, 0.3903701, 0.7593581", \
            "0.02547518, 0.03370639, 0.04571632, 0.069475, 0.1159456, 0.2074262, 0.3903769, 0.7593676", \
            "0.03130966, 0.03782292, 0.04781276, 0.06969726, 0.1159607, 0.2074372, 0.3903831, 0.7593704", \
            "0.04643823, 0.05142356, 0.05837549, 0.0763136, 0.1174019, 0.2074565, 0.3903963, 0.7593773", \
            "0.06980456, 0.07600036, 0.08409189, 0.09869136, 0.1314959, 0.2108537, 0.3904207, 0.75939", \
            "0.1052404, 0.1134344, 0.1237927, 0.1424854, 0.1743693, 0.2378743, 0.3964853, 0.7594028", \
            "0.1560583, 0.1677106, 0.1824162, 0.2082723, 0.2504321, 0.3170981, 0.4456338, 0.7687248", \
            "0.2302082, 0.2458079, 0.2664634, 0.3037162, 0.3640921, 0.4549346, 0.5915808, 0.8554362" \
          );
        }
        cell_fall ("del_8x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.0250994, 0.03007875, 0.03641409, 0.04858486, 0.07223978, 0.1190169, 0.2126117, 0.4010728", \
            "0.03346965, 0.03830882, 0.04463714, 0.05689399, 0.08069351, 0.1275959, 0.2213014, 0.4098197", \
            "0.0435485, 0.0490174, 0.05543594, 0.0674129, 0.09121404, 0.1381979, 0.2319701, 0.420553", \
            "0.05567269, 0.06301993, 0.07174951, 0.08671215, 0.1113097, 0.1582187, 0.2520401, 0.4406669", \
            "0.06871191, 0.07881483, 0.09079726, 0.111308, 0.1445448, 0.1962634, 0.28986, 0.4784448", \
            "0.08004842, 0.09389138, 0.1104154, 0.138709, 0.1846138, 0.2554192, 0.3614786, 0.5495537", \
            "0.08277695, 0.1018569, 0.1246492, 0.1638896, 0.2275807, 0.3256017, 0.471059, 0.6839306", \
            "0.06347379, 0.08951332, 0.1207394, 0.1748418, 0.2631552, 0.3994071, 0.6009795, 0.8926064" \
          );
        }
        fall_transition ("del_8x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00204227, 0.00412748, 0.00834176, 0.0168589, 0.0340723, 0.068861, 0.13917" \
          );
          values ( \
            "0.02014701, 0.02574571, 0.03324109, 0.04831422, 0.07874594, 0.140315, 0.2648058, 0.5164023", \
            "0.01994533, 0.02536786, 0.03282449, 0.04820944, 0.07873854, 0.1403093, 0.2648077, 0.5164034", \
            "0.02471793, 0.02914028, 0.03549757, 0.04913206, 0.07858818, 0.1403083, 0.2648049, 0.5164054", \
            "0.03296963, 0.03900754, 0.04615337, 0.05832804, 0.08352088, 0.1407475, 0.2648087, 0.5164019", \
            "0.04681819, 0.05469782, 0.0636568, 0.07916017, 0.1048022, 0.1530961, 0.266404, 0.5164122", \
            "0.0679838, 0.07882541, 0.09105137, 0.1114504, 0.1439027, 0.1956315, 0.291453, 0.5194113", \
            "0.1001851, 0.1154175, 0.1326204, 0.1607458, 0.2043193, 0.2704858, 0.3731805, 0.5659318", \
            "0.1495385, 0.1710711, 0.19532, 0.2348005, 0.2953077, 0.3846503, 0.51652, 0.7190826" \
          );
        }
      }
    }
  }
}
