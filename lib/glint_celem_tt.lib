/* glint_celem_tt holds the glint-celem cells at corner tt (mos_tt, 1.2 V, 25 C).
   Written by python3 -m glint_celem.characterise, which rebuilds this file alone with --corner tt,
   from the netlists that signoff extract writes. */

library (glint_celem_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (glint_celem_tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : glint_celem_tt;
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (C2_X1) {
    area : 14.5152;
    cell_leakage_power : 156.423;
    leakage_power () {
      value : 144.059;
      when : "!A&!B";
    }
    leakage_power () {
      value : 134.852;
      when : "A&B";
    }
    leakage_power () {
      value : 164.432;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 163.987;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 149.187;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 182.02;
      when : "A&!B&Y";
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L ,\
               H H : - : H ,\
               L H : - : N ,\
               H L : - : N ";
    }
    pin (IQ) {
      direction : "internal";
      internal_node : "IQ";
    }
    pin (Y) {
      direction : "output";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      state_function : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0989763, 0.168109, 0.211718, 0.283125, 0.402245, 0.600482, 0.930701", \
            "0.128024, 0.196821, 0.240528, 0.312097, 0.431313, 0.629627, 0.959885", \
            "0.157156, 0.225904, 0.269683, 0.341378, 0.460738, 0.659171, 0.98952", \
            "0.202991, 0.273123, 0.317002, 0.388617, 0.508041, 0.706594, 1.03708", \
            "0.266989, 0.340705, 0.38437, 0.455992, 0.575526, 0.773918, 1.10439", \
            "0.352228, 0.435066, 0.478623, 0.549732, 0.668828, 0.867348, 1.19796", \
            "0.464509, 0.564091, 0.609503, 0.680667, 0.799514, 0.997972, 1.32879" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0309243, 0.11565, 0.1773, 0.280051, 0.452536, 0.74019, 1.21969", \
            "0.0310302, 0.11577, 0.177349, 0.280004, 0.452408, 0.740053, 1.21959", \
            "0.0324166, 0.115847, 0.177285, 0.28, 0.452367, 0.740032, 1.21956", \
            "0.038207, 0.117458, 0.178228, 0.280358, 0.4524, 0.74002, 1.21955", \
            "0.049183, 0.121273, 0.180385, 0.281837, 0.453517, 0.740572, 1.21955", \
            "0.064602, 0.12967, 0.185268, 0.284165, 0.454873, 0.741944, 1.22082", \
            "0.082672, 0.146863, 0.19664, 0.290045, 0.457635, 0.743616, 1.22226" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.121704, 0.184633, 0.220497, 0.278024, 0.373218, 0.531248, 0.794324", \
            "0.147417, 0.209934, 0.245876, 0.303466, 0.398716, 0.556759, 0.819795", \
            "0.175222, 0.237911, 0.273963, 0.331671, 0.427033, 0.585169, 0.848246", \
            "0.220777, 0.285719, 0.322056, 0.379861, 0.475348, 0.633636, 0.896847", \
            "0.28259, 0.351431, 0.388182, 0.446445, 0.542521, 0.700775, 0.963901", \
            "0.361576, 0.439179, 0.476675, 0.534861, 0.630391, 0.788934, 1.05291", \
            "0.459461, 0.552062, 0.592517, 0.651978, 0.747617, 0.905997, 1.16975" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0333318, 0.0954589, 0.139959, 0.215033, 0.342347, 0.555666, 0.911678", \
            "0.0333483, 0.0956616, 0.140046, 0.215037, 0.342234, 0.55548, 0.911529", \
            "0.0339212, 0.09586, 0.140084, 0.215042, 0.342223, 0.555474, 0.911497", \
            "0.039652, 0.098441, 0.141753, 0.215751, 0.342354, 0.55549, 0.911487", \
            "0.050209, 0.103859, 0.145848, 0.219065, 0.344765, 0.556879, 0.911675", \
            "0.065108, 0.11441, 0.153056, 0.223184, 0.347286, 0.559272, 0.914323", \
            "0.082354, 0.132366, 0.167035, 0.232172, 0.351969, 0.561415, 0.916129" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0974323, 0.166376, 0.209946, 0.281346, 0.400479, 0.598735, 0.928975", \
            "0.1255, 0.194341, 0.238035, 0.309557, 0.42877, 0.627077, 0.957347", \
            "0.151561, 0.220524, 0.26437, 0.336032, 0.455374, 0.653797, 0.98415", \
            "0.194046, 0.264399, 0.308204, 0.37987, 0.499318, 0.697895, 1.02841", \
            "0.256004, 0.32993, 0.373758, 0.445322, 0.564606, 0.763041, 1.09356", \
            "0.34126, 0.423211, 0.467362, 0.538845, 0.658015, 0.856324, 1.18663", \
            "0.45556, 0.5525, 0.598489, 0.670456, 0.78979, 0.988421, 1.31913" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0309079, 0.115622, 0.177267, 0.280017, 0.452506, 0.740164, 1.21968", \
            "0.0310183, 0.115646, 0.177317, 0.280035, 0.452392, 0.740055, 1.21958", \
            "0.0322647, 0.115931, 0.177396, 0.280051, 0.452389, 0.740049, 1.21956", \
            "0.03652, 0.116966, 0.177852, 0.280187, 0.452404, 0.740034, 1.21956", \
            "0.045152, 0.12061, 0.179848, 0.281166, 0.452873, 0.740218, 1.21957", \
            "0.058791, 0.12809, 0.184607, 0.283751, 0.454225, 0.741033, 1.22003", \
            "0.076039, 0.143105, 0.194755, 0.289448, 0.457293, 0.743037, 1.22131" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.117619, 0.180277, 0.216114, 0.273634, 0.368828, 0.526858, 0.789934", \
            "0.142236, 0.204808, 0.240717, 0.298301, 0.393555, 0.551614, 0.814656", \
            "0.165354, 0.228202, 0.264249, 0.321943, 0.417293, 0.575429, 0.838509", \
            "0.203292, 0.268291, 0.304672, 0.362474, 0.457904, 0.616165, 0.879362", \
            "0.257605, 0.326832, 0.36381, 0.422006, 0.517601, 0.675767, 0.938847", \
            "0.329939, 0.406922, 0.445124, 0.503939, 0.599694, 0.757991, 1.02119", \
            "0.419751, 0.510093, 0.551159, 0.611795, 0.70844, 0.867303, 1.13105" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0332968, 0.0954425, 0.139921, 0.214984, 0.34229, 0.555611, 0.91163", \
            "0.0333794, 0.095694, 0.140029, 0.214973, 0.34221, 0.555496, 0.911506", \
            "0.0341865, 0.095887, 0.140093, 0.21505, 0.342229, 0.555478, 0.911503", \
            "0.038341, 0.097814, 0.141383, 0.215659, 0.342384, 0.555482, 0.911498", \
            "0.046097, 0.103028, 0.145174, 0.21812, 0.343872, 0.556178, 0.911673", \
            "0.058399, 0.112105, 0.152022, 0.222757, 0.346664, 0.557973, 0.912941", \
            "0.074349, 0.127402, 0.164277, 0.231288, 0.351778, 0.561004, 0.915079" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00702624, 0.00767904, 0.00773976, 0.00775685, 0.007758, 0.00776044, 0.00776457", \
            "0.00664717, 0.00723183, 0.00734448, 0.00741611, 0.00745311, 0.00747796, 0.00749577", \
            "0.00645246, 0.00693737, 0.00707444, 0.00718552, 0.00726121, 0.00731484, 0.00735407", \
            "0.00644386, 0.00685494, 0.00700119, 0.00714038, 0.00725711, 0.00734837, 0.00741962", \
            "0.00685951, 0.00712475, 0.00725563, 0.00739574, 0.00753416, 0.00765493, 0.00775624", \
            "0.00805847, 0.00811713, 0.00821824, 0.00834654, 0.00848881, 0.00863034, 0.00875796", \
            "0.0106427, 0.0104591, 0.0105245, 0.0106329, 0.0107791, 0.0109477, 0.011121" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0125175, 0.0131761, 0.0132376, 0.0132741, 0.0133021, 0.0133253, 0.0133456", \
            "0.0121646, 0.0127364, 0.0128275, 0.0128897, 0.0129377, 0.0129745, 0.0129989", \
            "0.0120205, 0.0125542, 0.0126811, 0.0127783, 0.0128549, 0.0129146, 0.0129537", \
            "0.0120217, 0.012483, 0.0126343, 0.0127707, 0.0128876, 0.012985, 0.0130567", \
            "0.0124561, 0.0127543, 0.0129006, 0.0130503, 0.013189, 0.0133107, 0.0134152", \
            "0.0136699, 0.0137387, 0.0138606, 0.0140069, 0.0141598, 0.0143017, 0.0144264", \
            "0.0161861, 0.015988, 0.0160753, 0.0162096, 0.016377, 0.016557, 0.0167333" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00627043, 0.00688101, 0.00693541, 0.00695479, 0.00696243, 0.006972, 0.00698244", \
            "0.00601943, 0.00660762, 0.00671121, 0.00677426, 0.00680701, 0.0068316, 0.00685174", \
            "0.00585382, 0.0063728, 0.00650543, 0.00660696, 0.00667297, 0.00671998, 0.00675633", \
            "0.00579825, 0.00625156, 0.00640033, 0.00653683, 0.00664634, 0.00673053, 0.00679654", \
            "0.00608489, 0.00640721, 0.00654493, 0.00668792, 0.00682504, 0.00694193, 0.00703891", \
            "0.00707981, 0.00721728, 0.0073296, 0.00746611, 0.00761299, 0.0077552, 0.00788133", \
            "0.00932558, 0.00924526, 0.00932967, 0.00945401, 0.00961168, 0.00978901, 0.00996673" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0128344, 0.0134329, 0.0134918, 0.0135329, 0.0135683, 0.0135987, 0.0136252", \
            "0.0126605, 0.0132286, 0.0133143, 0.0133736, 0.0134217, 0.0134602, 0.0134873", \
            "0.0125239, 0.0130875, 0.0132101, 0.0132994, 0.0133698, 0.0134264, 0.013465", \
            "0.0124764, 0.0129845, 0.0131331, 0.0132591, 0.0133634, 0.0134511, 0.0135177", \
            "0.0127729, 0.0131478, 0.0132994, 0.0134475, 0.0135792, 0.0136905, 0.0137846", \
            "0.0137819, 0.0139642, 0.0141004, 0.014255, 0.0144104, 0.0145509, 0.014672", \
            "0.015956, 0.015913, 0.0160273, 0.0161831, 0.0163665, 0.0165586, 0.0167444" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00415081;
      rise_capacitance : 0.00412976;
      fall_capacitance : 0.00417186;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00394054;
      rise_capacitance : 0.00394474;
      fall_capacitance : 0.00393634;
    }
  }
}
