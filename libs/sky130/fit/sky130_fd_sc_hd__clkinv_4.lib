/* written by LUTRIM_JOBS=6 lutrim char --kit sky130 --corner fit at commit a2890a22a9b4 */
library ("sky130_fd_sc_hd__clkinv_4__fit") {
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
      capacitance : 0.01077577222;
      rise_capacitance : 0.01077078333;
      fall_capacitance : 0.01078076111;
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
            "0.0191359, 0.02161168, 0.02399443, 0.0311314, 0.03799717, 0.0514161, 0.09289643, 0.1341277, 0.2164411, 0.4750973, 0.7336958, 1.250862", \
            "0.0311498, 0.03341611, 0.03566611, 0.04265757, 0.04953833, 0.06308497, 0.1048862, 0.1462779, 0.2287411, 0.4875396, 0.7461812, 1.26338", \
            "0.04890537, 0.05250625, 0.05571897, 0.06421512, 0.07107769, 0.08445624, 0.1262549, 0.167746, 0.2503547, 0.5093331, 0.7680389, 1.28529", \
            "0.06321985, 0.06788596, 0.07200664, 0.08287627, 0.09178115, 0.1063336, 0.1479323, 0.1894044, 0.2720612, 0.5311554, 0.7899103, 1.307206", \
            "0.1033831, 0.1109873, 0.1177487, 0.1353041, 0.1495421, 0.1726264, 0.2246907, 0.2660849, 0.3485668, 0.6077168, 0.8665633, 1.38396", \
            "0.1363892, 0.1463962, 0.1552581, 0.1782833, 0.1968839, 0.22687, 0.2936814, 0.3428003, 0.4256025, 0.6845173, 0.9433569, 1.460788", \
            "0.1864495, 0.1998534, 0.2117566, 0.2427813, 0.2678224, 0.308084, 0.3969708, 0.4614261, 0.5604183, 0.8193308, 1.078001, 1.595367", \
            "0.2312747, 0.2474726, 0.2618812, 0.2996261, 0.3301638, 0.3792961, 0.4874035, 0.5653036, 0.6839447, 0.9545572, 1.212933, 1.730108", \
            "0.2730667, 0.2916444, 0.3082178, 0.3518096, 0.3872041, 0.4442456, 0.5697132, 0.6598145, 0.7963384, 1.09009, 1.348108, 1.864999", \
            "0.3128438, 0.3335023, 0.3519961, 0.4007948, 0.4405648, 0.5048053, 0.6462419, 0.7476418, 0.9007676, 1.225392, 1.48349, 2.000033" \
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
            "0.01215798, 0.0150962, 0.01803498, 0.02727685, 0.03651694, 0.05499241, 0.1130861, 0.1711768, 0.2873555, 0.6527445, 1.018136, 1.748916", \
            "0.01345009, 0.01584071, 0.01839, 0.02728024, 0.03652042, 0.05499416, 0.1130892, 0.1711774, 0.2873555, 0.6527459, 1.018137, 1.748915", \
            "0.02179966, 0.02425063, 0.02601856, 0.03220945, 0.03954366, 0.05588316, 0.1130954, 0.1711817, 0.2873584, 0.652746, 1.018137, 1.748916", \
            "0.02866102, 0.03146348, 0.03404986, 0.04103894, 0.04686256, 0.06077874, 0.1134408, 0.1711894, 0.2873637, 0.6527466, 1.018136, 1.748916", \
            "0.04928564, 0.0534311, 0.05708325, 0.0670473, 0.07536163, 0.08967548, 0.1301273, 0.1786949, 0.2877645, 0.652751, 1.01814, 1.748916", \
            "0.06661019, 0.07201381, 0.07678901, 0.08935228, 0.09965785, 0.1169583, 0.1587226, 0.1995613, 0.2972886, 0.6527489, 1.018141, 1.748916", \
            "0.09291393, 0.1002654, 0.1067041, 0.1234601, 0.1369998, 0.1590774, 0.2105494, 0.2510672, 0.3323252, 0.6564832, 1.018139, 1.748914", \
            "0.1160021, 0.125064, 0.1330541, 0.1536654, 0.1701381, 0.1967035, 0.2570083, 0.303265, 0.3806674, 0.6755384, 1.019869, 1.748916", \
            "0.1370723, 0.1476628, 0.1570096, 0.1811876, 0.2004829, 0.2312694, 0.2999308, 0.3516234, 0.4354298, 0.705717, 1.032255, 1.748916", \
            "0.1567794, 0.1687192, 0.1793097, 0.2067812, 0.2286929, 0.2635292, 0.3402427, 0.3971086, 0.4880905, 0.7438562, 1.053798, 1.749269" \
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
            "0.01898819, 0.02125135, 0.02343645, 0.02999364, 0.0362975, 0.04860632, 0.08664645, 0.1244662, 0.1999747, 0.4372734, 0.6745271, 1.14901", \
            "0.02650155, 0.02905982, 0.03122643, 0.03785698, 0.04430621, 0.0568744, 0.09532354, 0.1333059, 0.2089573, 0.4463788, 0.6836678, 1.158178", \
            "0.03437124, 0.0382419, 0.04175194, 0.05118064, 0.05906225, 0.0721802, 0.1107995, 0.1489304, 0.2247413, 0.4623295, 0.699672, 1.174222", \
            "0.03894943, 0.04383741, 0.0482445, 0.06010929, 0.07002702, 0.08652155, 0.1265751, 0.1647275, 0.2406118, 0.4783081, 0.7156908, 1.190275", \
            "0.04518603, 0.05282561, 0.05965155, 0.07799067, 0.09321372, 0.1184455, 0.1768126, 0.2208026, 0.2967466, 0.5344517, 0.7718854, 1.246528", \
            "0.04451225, 0.05428671, 0.06306307, 0.0864746, 0.1058637, 0.1378648, 0.2115572, 0.2668789, 0.3536096, 0.5909133, 0.8282746, 1.302888", \
            "0.03571106, 0.04862452, 0.06020852, 0.0910033, 0.1164185, 0.1582252, 0.253878, 0.3253103, 0.4368294, 0.6904084, 0.9273773, 1.401747", \
            "0.0216554, 0.03720054, 0.05114458, 0.088196, 0.1187362, 0.1688801, 0.2831556, 0.3681661, 0.5004677, 0.7905592, 1.027008, 1.500907", \
            "0.004502325, 0.02233264, 0.03834106, 0.08090491, 0.1159826, 0.1735319, 0.3043915, 0.4014606, 0.5521582, 0.8814401, 1.127136, 1.600359", \
            "-0.01473458, 0.005133534, 0.02299582, 0.07050707, 0.109702, 0.1740066, 0.3200001, 0.428074, 0.5955238, 0.9603779, 1.227486, 1.7001" \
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
            "0.01000673, 0.0124765, 0.01494815, 0.02272507, 0.03050676, 0.0460707, 0.09502661, 0.1439835, 0.2418959, 0.5498465, 0.8578007, 1.473707", \
            "0.0123434, 0.01418762, 0.01617833, 0.0230472, 0.03051048, 0.04607107, 0.09502737, 0.1439833, 0.2418971, 0.5498472, 0.8578001, 1.473707", \
            "0.02025247, 0.02282878, 0.02512883, 0.03140318, 0.03682211, 0.04931232, 0.09503019, 0.1439886, 0.2418988, 0.54985, 0.8578028, 1.473706", \
            "0.02673521, 0.0298999, 0.03275746, 0.04042918, 0.0469214, 0.05793695, 0.09824104, 0.1443017, 0.2419051, 0.5498505, 0.8578037, 1.473708", \
            "0.04521861, 0.05003238, 0.05430436, 0.06572557, 0.07523368, 0.09108338, 0.1288449, 0.1644919, 0.2484193, 0.5498585, 0.8578088, 1.473712", \
            "0.06062008, 0.06677547, 0.07221227, 0.08654868, 0.09835353, 0.1180148, 0.1642285, 0.2000404, 0.2717371, 0.551017, 0.8578077, 1.473711", \
            "0.08432692, 0.09235203, 0.09946726, 0.1180439, 0.1332457, 0.1582774, 0.2164872, 0.2610764, 0.3328125, 0.5753897, 0.8611076, 1.473711", \
            "0.1055075, 0.1151666, 0.1236966, 0.1459321, 0.1640281, 0.1936394, 0.261957, 0.313926, 0.3969506, 0.6194686, 0.8834357, 1.473712", \
            "0.1250916, 0.1361688, 0.1459713, 0.1715203, 0.1922214, 0.2259673, 0.3032507, 0.36173, 0.4547461, 0.6758022, 0.9202455, 1.48172", \
            "0.1435608, 0.1559276, 0.1668988, 0.1954539, 0.2185726, 0.2561229, 0.3416256, 0.4060186, 0.5080986, 0.7405596, 0.9672543, 1.502328" \
          );
        }
      }
    }
  }
}
