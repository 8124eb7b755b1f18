/* written by lutrim char --kit sky130 --corner fit at commit 38ba0f4814a6 */
library ("sky130_fd_sc_hd__nand2_1__fit") {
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
  lu_table_template ("del_9x8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00103352, 0.00213634, 0.00441591, 0.00912787, 0.0188677, 0.0390004, 0.166636" \
    );
  }
  lu_table_template ("del_9x9") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00103352, 0.00213634, 0.00441591, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636" \
    );
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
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
      capacitance : 0.002433132222;
      rise_capacitance : 0.002432338333;
      fall_capacitance : 0.002433926111;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.002363858889;
      rise_capacitance : 0.002375192222;
      fall_capacitance : 0.002352525556;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "!(A&B)";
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
            "0.0005, 0.00103352, 0.00213634, 0.00441591, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636" \
          );
          values ( \
            "0.03551276, 0.0411299, 0.05232155, 0.07463808, 0.1197148, 0.2119596, 0.4019823, 0.7943904, 1.605315", \
            "0.04598753, 0.05148593, 0.06268403, 0.08531303, 0.1309678, 0.2237823, 0.4142105, 0.8068587, 1.617911", \
            "0.0607097, 0.0660197, 0.07696292, 0.09940026, 0.1451254, 0.238257, 0.4290269, 0.8219168, 1.633111", \
            "0.08677617, 0.09342217, 0.1051409, 0.12715, 0.1725713, 0.2657677, 0.4568734, 0.8500984, 1.661521", \
            "0.1262406, 0.135659, 0.1522914, 0.1798019, 0.2254639, 0.3182437, 0.5094072, 0.9029627, 1.714701", \
            "0.1865656, 0.2001698, 0.224073, 0.2631309, 0.3233317, 0.4181131, 0.6087295, 1.002308, 1.814348", \
            "0.2796555, 0.2993284, 0.333906, 0.3902631, 0.4761744, 0.601888, 0.7964263, 1.189245, 2.001215", \
            "0.3444981, 0.3680401, 0.4095295, 0.4772902, 0.5804431, 0.7303823, 0.9456181, 1.337615, 2.149204", \
            "0.4265392, 0.4545135, 0.5040683, 0.5853899, 0.7093834, 0.8889388, 1.143568, 1.541202, 2.352023" \
          );
        }
        rise_transition ("del_9x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103352, 0.00213634, 0.00441591, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636" \
          );
          values ( \
            "0.03002855, 0.03713606, 0.05182679, 0.08219206, 0.1449588, 0.2746994, 0.5428738, 1.097204, 2.243027", \
            "0.03003332, 0.03713727, 0.05182947, 0.08219557, 0.1449606, 0.2746992, 0.5428753, 1.097204, 2.243026", \
            "0.03199062, 0.03818842, 0.05185941, 0.08219896, 0.1449657, 0.2747021, 0.5428749, 1.097204, 2.243026", \
            "0.04199184, 0.04667882, 0.05775688, 0.08405707, 0.1449731, 0.2747062, 0.5428768, 1.097205, 2.243026", \
            "0.06122441, 0.06704081, 0.0778983, 0.09838908, 0.1504, 0.27472, 0.5428855, 1.097206, 2.243026", \
            "0.09059852, 0.09858473, 0.1128116, 0.1370339, 0.1793742, 0.2855593, 0.5428867, 1.097204, 2.243027", \
            "0.1355589, 0.1470602, 0.1671298, 0.2000058, 0.2521003, 0.3400123, 0.5612168, 1.097206, 2.243027", \
            "0.1656943, 0.179714, 0.2040178, 0.2433021, 0.3040085, 0.3980787, 0.5955643, 1.100634, 2.243026", \
            "0.2023803, 0.2194215, 0.2490561, 0.296543, 0.3684802, 0.4765582, 0.6590684, 1.124845, 2.243027" \
          );
        }
        cell_fall ("del_9x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103352, 0.00213634, 0.00441591, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636" \
          );
          values ( \
            "0.02341912, 0.02662527, 0.03311593, 0.04630163, 0.07329545, 0.1288855, 0.2436505, 0.4808015, 0.9709652", \
            "0.03117468, 0.03443777, 0.04105599, 0.05442994, 0.08160851, 0.1373283, 0.2521761, 0.4893691, 0.979554", \
            "0.03877212, 0.04315693, 0.05103197, 0.06466385, 0.09191664, 0.1477267, 0.2626382, 0.4998735, 0.9900791", \
            "0.04698301, 0.0530575, 0.06393328, 0.08221584, 0.1115317, 0.1673361, 0.2822904, 0.5195612, 1.009793", \
            "0.05413966, 0.06264429, 0.07780456, 0.1031536, 0.1431732, 0.2044926, 0.3192803, 0.5565047, 1.046724", \
            "0.05573493, 0.06774735, 0.08912319, 0.1246273, 0.1802084, 0.2638988, 0.3891968, 0.6259688, 1.11599", \
            "0.04147244, 0.05863996, 0.08905435, 0.1393096, 0.2173256, 0.3335799, 0.5036233, 0.7570502, 1.246123", \
            "0.02252868, 0.04302887, 0.07934047, 0.139295, 0.2320999, 0.3696856, 0.5696696, 0.86004, 1.349439", \
            "-0.009438934, 0.01498322, 0.05831599, 0.1298711, 0.2404608, 0.4037366, 0.6396643, 0.9795443, 1.491441" \
          );
        }
        fall_transition ("del_9x9") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103352, 0.00213634, 0.00441591, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636" \
          );
          values ( \
            "0.01789486, 0.02190557, 0.03018744, 0.0472905, 0.08262288, 0.1556393, 0.306551, 0.6184856, 1.263266", \
            "0.01919686, 0.02270338, 0.03036201, 0.04728959, 0.08262611, 0.1556396, 0.3065525, 0.6184865, 1.263265", \
            "0.02544056, 0.0286146, 0.03477463, 0.04924938, 0.08265082, 0.1556437, 0.3065543, 0.6184884, 1.263266", \
            "0.03521236, 0.03926262, 0.04692913, 0.06019336, 0.08832013, 0.1559933, 0.306558, 0.618489, 1.263268", \
            "0.05103135, 0.05638378, 0.06597142, 0.08268838, 0.1108536, 0.1676394, 0.3071645, 0.6184983, 1.263272", \
            "0.07587032, 0.08303588, 0.09585764, 0.1175387, 0.1529132, 0.2105826, 0.3282534, 0.6190109, 1.26327", \
            "0.1144035, 0.1244556, 0.1421564, 0.1714852, 0.2180147, 0.290838, 0.4072387, 0.6543385, 1.26334", \
            "0.1410222, 0.1530148, 0.1740216, 0.2085394, 0.2626562, 0.3459947, 0.4760774, 0.7062365, 1.275882", \
            "0.1742054, 0.1885406, 0.213607, 0.2545222, 0.3179398, 0.4142158, 0.561462, 0.796191, 1.31865" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103352, 0.00213634, 0.00441591, 0.00912787, 0.0188677, 0.0390004, 0.166636" \
          );
          values ( \
            "0.04725989, 0.05255675, 0.06333725, 0.08527793, 0.1301305, 0.2222783, 0.4122819, 1.615647", \
            "0.058301, 0.06366183, 0.07457395, 0.09674009, 0.1418693, 0.2342812, 0.4244721, 1.627998", \
            "0.07298983, 0.07831462, 0.0891844, 0.111355, 0.1565804, 0.2491543, 0.439511, 1.643219", \
            "0.1014458, 0.1066997, 0.1174293, 0.1394569, 0.1846064, 0.2772504, 0.467766, 1.671743", \
            "0.1476494, 0.155095, 0.168914, 0.1930524, 0.2378915, 0.3303489, 0.520892, 1.725153", \
            "0.2182372, 0.2288663, 0.2484494, 0.2824247, 0.3376852, 0.4306615, 0.6208635, 1.825191", \
            "0.3263311, 0.3416331, 0.3698135, 0.4185682, 0.4970291, 0.6165976, 0.8090544, 2.012627", \
            "0.4008367, 0.4191779, 0.4530511, 0.511601, 0.6056639, 0.7480704, 0.958391, 2.160949", \
            "0.4941201, 0.5160492, 0.5566448, 0.6269452, 0.7399153, 0.9102689, 1.158121, 2.364103" \
          );
        }
        rise_transition ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103352, 0.00213634, 0.00441591, 0.00912787, 0.0188677, 0.0390004, 0.166636" \
          );
          values ( \
            "0.03985756, 0.04702073, 0.0617999, 0.09229407, 0.1552409, 0.2851895, 0.5535987, 2.254227", \
            "0.03986058, 0.04702291, 0.06180286, 0.09229577, 0.1552329, 0.2851908, 0.5535997, 2.254227", \
            "0.04008966, 0.04702561, 0.06180441, 0.09229587, 0.1552336, 0.285184, 0.5536, 2.254229", \
            "0.04628068, 0.05213697, 0.06485718, 0.09301401, 0.1552472, 0.2851884, 0.5535971, 2.25423", \
            "0.06476445, 0.07050201, 0.08089114, 0.1041342, 0.1589641, 0.2851997, 0.5535985, 2.254232", \
            "0.09454993, 0.1021256, 0.1160493, 0.1400776, 0.1845366, 0.2941746, 0.553603, 2.254232", \
            "0.1408404, 0.151635, 0.1708859, 0.2032037, 0.2551096, 0.3452129, 0.5701574, 2.254232", \
            "0.1722249, 0.1852863, 0.2084608, 0.2467896, 0.3070735, 0.4011055, 0.603047, 2.254232", \
            "0.2104741, 0.2263634, 0.2544755, 0.300579, 0.3717222, 0.479643, 0.664711, 2.254232" \
          );
        }
        cell_fall ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103352, 0.00213634, 0.00441591, 0.00912787, 0.0188677, 0.0390004, 0.166636" \
          );
          values ( \
            "0.02781856, 0.03096911, 0.03739033, 0.05051081, 0.07745804, 0.1330202, 0.2477702, 0.9750734", \
            "0.03546769, 0.03870126, 0.04524881, 0.05852671, 0.08561784, 0.141278, 0.2560912, 0.9834418", \
            "0.04295951, 0.04674632, 0.05398243, 0.06751474, 0.09475336, 0.1505338, 0.2654216, 0.9928407", \
            "0.05250471, 0.05743888, 0.06654735, 0.08271947, 0.1115242, 0.1675815, 0.2826554, 1.010238", \
            "0.06249202, 0.06939297, 0.08196716, 0.1034454, 0.1388473, 0.199028, 0.3146167, 1.042653", \
            "0.06877188, 0.07875554, 0.09671835, 0.1269691, 0.1750804, 0.249866, 0.3736284, 1.103066", \
            "0.06162953, 0.0763779, 0.1026764, 0.1463981, 0.2146164, 0.3168561, 0.4703914, 1.215381", \
            "0.04707725, 0.06512837, 0.09717353, 0.150129, 0.2320679, 0.35353, 0.5315563, 1.303492", \
            "0.01995386, 0.04204378, 0.08119129, 0.1455571, 0.2444272, 0.3895746, 0.5990985, 1.423116" \
          );
        }
        fall_transition ("del_9x8") {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103352, 0.00213634, 0.00441591, 0.00912787, 0.0188677, 0.0390004, 0.166636" \
          );
          values ( \
            "0.01790407, 0.02190889, 0.03018778, 0.04729146, 0.0826232, 0.1556393, 0.306551, 1.263266", \
            "0.0183683, 0.02216544, 0.03024809, 0.04729787, 0.0826253, 0.1556405, 0.3065523, 1.263265", \
            "0.0219482, 0.02525256, 0.03245855, 0.04828259, 0.08266247, 0.1556439, 0.3065531, 1.263266", \
            "0.02956035, 0.03312216, 0.0402619, 0.05450175, 0.08580846, 0.1559535, 0.3065595, 1.263268", \
            "0.04296865, 0.04723687, 0.0553838, 0.0704389, 0.09969949, 0.1627099, 0.307172, 1.263271", \
            "0.06452541, 0.07005695, 0.08026262, 0.0984839, 0.1304348, 0.190096, 0.3196924, 1.263271", \
            "0.09975295, 0.1069744, 0.1203222, 0.1437134, 0.1828808, 0.2489955, 0.3709925, 1.263791", \
            "0.1251682, 0.1334812, 0.1488243, 0.1755879, 0.2199751, 0.2926807, 0.418942, 1.272162", \
            "0.1579272, 0.1674566, 0.1851192, 0.2159542, 0.2667329, 0.3481797, 0.4830853, 1.297764" \
          );
        }
      }
    }
  }
}
