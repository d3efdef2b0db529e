/* glint_celem_ss holds the glint-celem cells at corner ss (mos_ss, 1.08 V, 125 C).
   Written by python3 -m glint_celem.characterise, which rebuilds this file alone with --corner ss,
   from the netlists that signoff extract writes. */

library (glint_celem_ss) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (glint_celem_ss) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : glint_celem_ss;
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
    cell_leakage_power : 659.927;
    leakage_power () {
      value : 541.225;
      when : "!A&!B";
    }
    leakage_power () {
      value : 503.405;
      when : "A&B";
    }
    leakage_power () {
      value : 637.527;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 872.959;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 628.141;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 776.305;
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
            "0.159564, 0.267735, 0.336028, 0.447897, 0.634516, 0.945116, 1.46263", \
            "0.18871, 0.296476, 0.364896, 0.4769, 0.663613, 0.974276, 1.49178", \
            "0.219462, 0.326997, 0.39555, 0.507713, 0.694606, 1.00541, 1.52299", \
            "0.279895, 0.387663, 0.456308, 0.568657, 0.755787, 1.06682, 1.58458", \
            "0.372843, 0.483823, 0.552602, 0.664764, 0.851811, 1.16296, 1.68092", \
            "0.501131, 0.621166, 0.689471, 0.801442, 0.988568, 1.29953, 1.81724", \
            "0.670959, 0.812263, 0.881122, 0.992275, 1.17848, 1.48922, 2.00729" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0489018, 0.179893, 0.275178, 0.433988, 0.700579, 1.14518, 1.88629", \
            "0.0489931, 0.179914, 0.275108, 0.433838, 0.700435, 1.14504, 1.88619", \
            "0.049127, 0.179929, 0.275064, 0.433793, 0.700364, 1.14499, 1.88612", \
            "0.05241, 0.180186, 0.275148, 0.433778, 0.700333, 1.14493, 1.88606", \
            "0.06463, 0.183935, 0.277287, 0.434747, 0.700498, 1.1449, 1.88602", \
            "0.086677, 0.192419, 0.282258, 0.437818, 0.702995, 1.14641, 1.88641", \
            "0.117309, 0.213009, 0.294745, 0.444201, 0.706408, 1.14932, 1.88911" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.190136, 0.292218, 0.351585, 0.447388, 0.606379, 0.87064, 1.31073", \
            "0.21571, 0.31738, 0.376835, 0.472722, 0.631769, 0.896003, 1.33601", \
            "0.244456, 0.345917, 0.405479, 0.501499, 0.660663, 0.924968, 1.36496", \
            "0.302442, 0.404406, 0.46419, 0.560454, 0.719864, 0.984367, 1.42445", \
            "0.392043, 0.498345, 0.558916, 0.655321, 0.814764, 1.07944, 1.51975", \
            "0.510534, 0.625799, 0.686572, 0.783331, 0.943402, 1.20856, 1.6485", \
            "0.656937, 0.791405, 0.854032, 0.950801, 1.10997, 1.37462, 1.8156" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0529792, 0.1561, 0.23035, 0.355397, 0.566998, 0.92103, 1.51161", \
            "0.0530199, 0.156162, 0.230282, 0.355242, 0.566789, 0.920846, 1.51144", \
            "0.053055, 0.156167, 0.230287, 0.355206, 0.566734, 0.920767, 1.51137", \
            "0.055352, 0.156558, 0.23046, 0.355223, 0.566708, 0.920715, 1.5113", \
            "0.067276, 0.162185, 0.234184, 0.357267, 0.567215, 0.920739, 1.51126", \
            "0.088594, 0.173157, 0.241839, 0.362686, 0.571684, 0.923789, 1.5125", \
            "0.118396, 0.19582, 0.257723, 0.372051, 0.576681, 0.927738, 1.51682" \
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
            "0.156872, 0.264727, 0.332969, 0.444836, 0.631485, 0.942124, 1.45967", \
            "0.187489, 0.295191, 0.36355, 0.475506, 0.662212, 0.972885, 1.4904", \
            "0.217214, 0.324841, 0.393345, 0.505464, 0.692315, 1.00311, 1.52069", \
            "0.273432, 0.381551, 0.450214, 0.562579, 0.749677, 1.06071, 1.57848", \
            "0.363646, 0.474879, 0.543456, 0.655703, 0.84284, 1.15405, 1.67208", \
            "0.493914, 0.613239, 0.681996, 0.794078, 0.980871, 1.2917, 1.80955", \
            "0.67316, 0.810555, 0.880394, 0.99241, 1.17897, 1.48957, 2.00703" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.048858, 0.179861, 0.275137, 0.433944, 0.700543, 1.14515, 1.88627", \
            "0.0489829, 0.179861, 0.275105, 0.433812, 0.700399, 1.145, 1.88614", \
            "0.049109, 0.179946, 0.2751, 0.433755, 0.700366, 1.14496, 1.88611", \
            "0.051625, 0.180182, 0.275194, 0.433788, 0.70036, 1.14495, 1.88609", \
            "0.060456, 0.182954, 0.276486, 0.43425, 0.700471, 1.14495, 1.88607", \
            "0.078261, 0.190741, 0.281246, 0.436667, 0.701725, 1.1455, 1.88621", \
            "0.105841, 0.208033, 0.292392, 0.443129, 0.705301, 1.14768, 1.88753" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.183074, 0.284683, 0.344013, 0.439817, 0.598827, 0.863107, 1.30322", \
            "0.210891, 0.312445, 0.371857, 0.467731, 0.626772, 0.891016, 1.33102", \
            "0.237238, 0.338759, 0.398294, 0.494296, 0.65345, 0.917752, 1.35775", \
            "0.287379, 0.389608, 0.449372, 0.545612, 0.704992, 0.969472, 1.40956", \
            "0.36659, 0.473288, 0.533543, 0.629972, 0.789373, 1.05401, 1.49428", \
            "0.476605, 0.592123, 0.653483, 0.750404, 0.909988, 1.17449, 1.6144", \
            "0.618081, 0.750547, 0.814404, 0.912445, 1.07223, 1.33673, 1.77679" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0529334, 0.156073, 0.230297, 0.355328, 0.566925, 0.920965, 1.51155", \
            "0.0529774, 0.156098, 0.230292, 0.355218, 0.566747, 0.920774, 1.51138", \
            "0.053145, 0.156114, 0.230231, 0.355213, 0.566707, 0.920752, 1.51134", \
            "0.055343, 0.156582, 0.230454, 0.355261, 0.5667, 0.920729, 1.51131", \
            "0.064007, 0.161177, 0.233335, 0.356645, 0.567179, 0.92076, 1.51131", \
            "0.080449, 0.171408, 0.240847, 0.361531, 0.570031, 0.922283, 1.51186", \
            "0.106354, 0.190942, 0.255426, 0.371195, 0.575812, 0.925935, 1.51444" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00573855, 0.00623129, 0.00627004, 0.0062808, 0.00628431, 0.00628709, 0.00628932", \
            "0.00551828, 0.00597821, 0.00604363, 0.00607553, 0.00609211, 0.00610256, 0.00610564", \
            "0.00537437, 0.00579795, 0.00588541, 0.00594527, 0.005985, 0.00601316, 0.00602883", \
            "0.00521175, 0.00559232, 0.00569903, 0.00579054, 0.00586247, 0.00591743, 0.00595588", \
            "0.00522877, 0.00554267, 0.0056532, 0.0057626, 0.00586251, 0.00594637, 0.00601342", \
            "0.00559579, 0.00580072, 0.00589957, 0.00600853, 0.00612121, 0.00622492, 0.00631435", \
            "0.0065997, 0.00665089, 0.00672784, 0.0068261, 0.00693952, 0.00705671, 0.00716724" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0100234, 0.0105301, 0.0105778, 0.0106083, 0.0106299, 0.0106464, 0.0106625", \
            "0.00978104, 0.0102599, 0.0103206, 0.0103624, 0.010393, 0.0104133, 0.0104262", \
            "0.00966983, 0.010105, 0.0101839, 0.0102439, 0.010291, 0.0103236, 0.010342", \
            "0.00952784, 0.00994731, 0.0100542, 0.0101451, 0.0102208, 0.0102788, 0.0103142", \
            "0.00953564, 0.00987843, 0.00999826, 0.0101144, 0.01022, 0.0103116, 0.0103806", \
            "0.0098925, 0.0101074, 0.0102188, 0.0103392, 0.0104579, 0.0105664, 0.0106603", \
            "0.0108542, 0.0108919, 0.0109808, 0.0110936, 0.0112181, 0.011341, 0.0114533" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00515841, 0.00561694, 0.00565099, 0.00566304, 0.00567113, 0.00567949, 0.00568649", \
            "0.00500879, 0.00545736, 0.00551523, 0.0055429, 0.00555881, 0.00557168, 0.00557861", \
            "0.00491107, 0.00534328, 0.00542399, 0.00547594, 0.00550964, 0.0055353, 0.00555084", \
            "0.00476367, 0.00516653, 0.00527126, 0.00535641, 0.00542001, 0.00546798, 0.00550238", \
            "0.00472628, 0.00506829, 0.0051809, 0.00528931, 0.00538494, 0.00546334, 0.00552555", \
            "0.00496226, 0.00520572, 0.00530902, 0.00542071, 0.0055329, 0.0056343, 0.00572117", \
            "0.00576304, 0.00587007, 0.0059545, 0.0060579, 0.00617398, 0.0062915, 0.00640093" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0102319, 0.0106867, 0.0107319, 0.010766, 0.0107941, 0.0108175, 0.0108394", \
            "0.0101237, 0.010578, 0.0106332, 0.0106737, 0.0107061, 0.0107296, 0.010746", \
            "0.0100537, 0.0104902, 0.0105632, 0.0106186, 0.0106633, 0.0106961, 0.0107158", \
            "0.00992861, 0.010369, 0.0104708, 0.010554, 0.0106225, 0.0106759, 0.0107095", \
            "0.00988702, 0.0102669, 0.0103857, 0.0104952, 0.0105912, 0.0106735, 0.0107362", \
            "0.0101202, 0.0103896, 0.0105061, 0.0106279, 0.0107431, 0.010845, 0.010932", \
            "0.0109076, 0.0110221, 0.0111218, 0.0112414, 0.0113689, 0.0114923, 0.0116028" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00399786;
      rise_capacitance : 0.0039788;
      fall_capacitance : 0.00401691;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00378671;
      rise_capacitance : 0.00379304;
      fall_capacitance : 0.00378038;
    }
  }
}
