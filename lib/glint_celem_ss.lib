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
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (C2R_X1) {
    area : 16.3296;
    cell_leakage_power : 643.183;
    leakage_power () {
      value : 514.944;
      when : "!A&!B&!RN";
    }
    leakage_power () {
      value : 517.42;
      when : "!A&B&!RN";
    }
    leakage_power () {
      value : 517.651;
      when : "A&!B&!RN";
    }
    leakage_power () {
      value : 581.651;
      when : "A&B&!RN";
    }
    leakage_power () {
      value : 544.888;
      when : "!A&!B&RN";
    }
    leakage_power () {
      value : 613.276;
      when : "A&B&RN";
    }
    leakage_power () {
      value : 631.803;
      when : "!A&B&RN&!Y";
    }
    leakage_power () {
      value : 886.177;
      when : "!A&B&RN&Y";
    }
    leakage_power () {
      value : 641.189;
      when : "A&!B&RN&!Y";
    }
    leakage_power () {
      value : 982.832;
      when : "A&!B&RN&Y";
    }
    statetable ("A B RN", "IQ") {
      table : "- - L : - : L ,\
               L L H : - : L ,\
               H H H : - : H ,\
               L H H : - : N ,\
               H L H : - : N ";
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
            "0.216198, 0.333685, 0.403288, 0.515936, 0.703063, 1.01404, 1.53185", \
            "0.244078, 0.361312, 0.430961, 0.54367, 0.730844, 1.04185, 1.55964", \
            "0.272538, 0.389437, 0.459155, 0.571983, 0.759283, 1.0704, 1.58824", \
            "0.329166, 0.446056, 0.515881, 0.628887, 0.816421, 1.12774, 1.64575", \
            "0.426668, 0.547288, 0.617419, 0.730494, 0.918176, 1.22974, 1.74801", \
            "0.571724, 0.700819, 0.771543, 0.885002, 1.07315, 1.38453, 1.90272", \
            "0.77462, 0.92284, 0.995263, 1.10882, 1.29627, 1.60783, 2.12662" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0623649, 0.190846, 0.284341, 0.441714, 0.707584, 1.15196, 1.893", \
            "0.0625211, 0.190915, 0.284296, 0.441567, 0.707415, 1.15179, 1.89285", \
            "0.062477, 0.190959, 0.284314, 0.441525, 0.707389, 1.15174, 1.8928", \
            "0.063452, 0.19109, 0.284398, 0.441566, 0.707377, 1.15171, 1.89277", \
            "0.072196, 0.194747, 0.286458, 0.442395, 0.707487, 1.15171, 1.89274", \
            "0.090751, 0.20385, 0.292693, 0.446732, 0.710185, 1.1531, 1.89291", \
            "0.120909, 0.224109, 0.306228, 0.454181, 0.714354, 1.15644, 1.89583" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.20975, 0.315396, 0.375482, 0.471738, 0.630995, 0.895428, 1.33563", \
            "0.236671, 0.342211, 0.402363, 0.498667, 0.657941, 0.922327, 1.36243", \
            "0.262426, 0.367777, 0.428033, 0.524452, 0.683823, 0.948263, 1.38837", \
            "0.312969, 0.418782, 0.479265, 0.575928, 0.735522, 1.00014, 1.44033", \
            "0.396425, 0.506741, 0.567902, 0.664807, 0.824576, 1.08945, 1.5299", \
            "0.514513, 0.634183, 0.69669, 0.794433, 0.954541, 1.21937, 1.65953", \
            "0.667358, 0.804864, 0.870349, 0.969649, 1.13011, 1.39497, 1.83533" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0577701, 0.16044, 0.233985, 0.35825, 0.569255, 0.923032, 1.51354", \
            "0.0578298, 0.160467, 0.233954, 0.358138, 0.56903, 0.922827, 1.51335", \
            "0.057924, 0.16044, 0.233926, 0.35813, 0.568996, 0.922791, 1.51331", \
            "0.059302, 0.16083, 0.234095, 0.35816, 0.56901, 0.922759, 1.51327", \
            "0.067769, 0.165338, 0.236957, 0.359603, 0.569403, 0.922805, 1.51327", \
            "0.084352, 0.176279, 0.245195, 0.365129, 0.572766, 0.924481, 1.51386", \
            "0.111371, 0.197386, 0.261438, 0.37608, 0.579312, 0.928493, 1.5167" \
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
            "0.219833, 0.337605, 0.407361, 0.520127, 0.707306, 1.01826, 1.53601", \
            "0.244833, 0.362196, 0.431963, 0.544806, 0.732072, 1.04311, 1.56087", \
            "0.273059, 0.390001, 0.459795, 0.572734, 0.760132, 1.0713, 1.58914", \
            "0.332194, 0.449003, 0.518863, 0.631957, 0.819577, 1.13099, 1.64902", \
            "0.434125, 0.554603, 0.624637, 0.737679, 0.925403, 1.23704, 1.75537", \
            "0.578108, 0.707834, 0.778181, 0.89156, 1.08002, 1.39136, 1.90957", \
            "0.771461, 0.923827, 0.995453, 1.10818, 1.29526, 1.60693, 2.12631" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0624038, 0.190866, 0.284371, 0.441756, 0.707627, 1.15199, 1.89303", \
            "0.0625081, 0.19093, 0.284334, 0.441624, 0.707485, 1.15186, 1.89291", \
            "0.06244, 0.190966, 0.284311, 0.441549, 0.707406, 1.15178, 1.89283", \
            "0.063519, 0.191172, 0.284386, 0.441531, 0.707354, 1.15171, 1.89274", \
            "0.07489, 0.195218, 0.286783, 0.442464, 0.707485, 1.15168, 1.8927", \
            "0.098655, 0.205491, 0.293702, 0.447696, 0.711056, 1.15365, 1.89288", \
            "0.132243, 0.229292, 0.308751, 0.455306, 0.715337, 1.1578, 1.89709" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.209616, 0.315517, 0.375689, 0.471995, 0.631247, 0.895633, 1.33578", \
            "0.235908, 0.34153, 0.401767, 0.498145, 0.657453, 0.921828, 1.36189", \
            "0.264493, 0.369839, 0.430164, 0.526664, 0.686087, 0.950527, 1.39059", \
            "0.323347, 0.42885, 0.489346, 0.586058, 0.745705, 1.01034, 1.4505", \
            "0.419644, 0.529678, 0.59081, 0.687604, 0.847323, 1.11214, 1.55249", \
            "0.547821, 0.668012, 0.729985, 0.827486, 0.987912, 1.25297, 1.69298", \
            "0.706223, 0.847598, 0.912202, 1.01027, 1.16995, 1.43474, 1.87576" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0577921, 0.160428, 0.233982, 0.358261, 0.569275, 0.923051, 1.51356", \
            "0.0577856, 0.160445, 0.233959, 0.358154, 0.569077, 0.922875, 1.51341", \
            "0.057852, 0.160515, 0.233934, 0.358111, 0.569026, 0.9228, 1.51333", \
            "0.058954, 0.16078, 0.234052, 0.358127, 0.568992, 0.922743, 1.51325", \
            "0.071022, 0.166155, 0.237451, 0.359748, 0.56935, 0.922758, 1.51322", \
            "0.093314, 0.178628, 0.246521, 0.366322, 0.574052, 0.925551, 1.51414", \
            "0.12499, 0.203997, 0.264852, 0.377427, 0.580221, 0.930073, 1.51867" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.279864, 0.39353, 0.455819, 0.554365, 0.716195, 0.983503, 1.42653", \
            "0.313558, 0.427207, 0.489529, 0.588091, 0.74992, 1.01722, 1.46023", \
            "0.349356, 0.462901, 0.525245, 0.623838, 0.785684, 1.05299, 1.49601", \
            "0.423161, 0.536453, 0.598813, 0.697483, 0.859406, 1.12678, 1.56983", \
            "0.572022, 0.685043, 0.747416, 0.846144, 1.00816, 1.27564, 1.71876", \
            "0.820952, 0.944312, 1.0075, 1.10614, 1.26757, 1.53465, 1.9776", \
            "1.1826, 1.32868, 1.39576, 1.49658, 1.65864, 1.92478, 2.36649" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0701021, 0.17496, 0.249602, 0.374979, 0.586919, 0.941426, 1.53247", \
            "0.0703284, 0.175085, 0.249685, 0.374978, 0.586891, 0.941397, 1.53244", \
            "0.070306, 0.175131, 0.249675, 0.37502, 0.586898, 0.941395, 1.53245", \
            "0.070366, 0.175229, 0.249758, 0.375015, 0.586895, 0.941393, 1.53244", \
            "0.072015, 0.175554, 0.249822, 0.374938, 0.586772, 0.941285, 1.53235", \
            "0.095784, 0.188031, 0.257726, 0.378741, 0.587954, 0.941349, 1.5323", \
            "0.135748, 0.220818, 0.284297, 0.388412, 0.586627, 0.947262, 1.53479" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.230249, 0.347997, 0.418017, 0.531155, 0.718798, 1.03031, 1.54863", \
            "0.265008, 0.382726, 0.452772, 0.565958, 0.753616, 1.06512, 1.58342", \
            "0.295081, 0.412714, 0.482768, 0.595986, 0.783697, 1.09523, 1.61355", \
            "0.346295, 0.463714, 0.533774, 0.647055, 0.834874, 1.1465, 1.66488", \
            "0.427917, 0.548026, 0.618235, 0.731507, 0.919352, 1.23107, 1.7495", \
            "0.542521, 0.669976, 0.741141, 0.854954, 1.04315, 1.35474, 1.87302", \
            "0.678374, 0.82478, 0.898483, 1.01313, 1.20117, 1.51284, 2.03133" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0622912, 0.190646, 0.284111, 0.441474, 0.707322, 1.15166, 1.89267", \
            "0.0623574, 0.190781, 0.284189, 0.441477, 0.707308, 1.15163, 1.89264", \
            "0.062512, 0.190808, 0.284176, 0.44148, 0.707304, 1.15163, 1.89265", \
            "0.062583, 0.190837, 0.284225, 0.441486, 0.70731, 1.15163, 1.89265", \
            "0.067865, 0.193321, 0.285591, 0.44196, 0.707355, 1.15163, 1.89264", \
            "0.080398, 0.201667, 0.291646, 0.446009, 0.709606, 1.1527, 1.89282", \
            "0.109833, 0.22326, 0.307274, 0.455614, 0.715093, 1.15616, 1.89528" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00574611, 0.00623117, 0.00629991, 0.00633059, 0.0063438, 0.0063503, 0.0063532", \
            "0.00560435, 0.00607377, 0.00615698, 0.0062016, 0.00622327, 0.00623468, 0.00623875", \
            "0.00554409, 0.00596873, 0.00606214, 0.00612493, 0.00616238, 0.00618572, 0.00619777", \
            "0.00542503, 0.0058048, 0.00591384, 0.00600554, 0.00607269, 0.0061195, 0.00615032", \
            "0.00537504, 0.00568994, 0.00580357, 0.00591639, 0.00601648, 0.00609508, 0.00615319", \
            "0.0055959, 0.00580366, 0.00590491, 0.0060178, 0.00613388, 0.00623824, 0.00632399", \
            "0.00638845, 0.00644305, 0.00651994, 0.00661892, 0.00673375, 0.00685138, 0.00695944" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0112591, 0.0117575, 0.0118114, 0.0118472, 0.0118742, 0.0118959, 0.0119162", \
            "0.0111084, 0.0116045, 0.0116691, 0.0117104, 0.0117394, 0.01176, 0.0117747", \
            "0.0110164, 0.0114788, 0.0115595, 0.0116158, 0.0116562, 0.0116851, 0.0117031", \
            "0.0108573, 0.0113085, 0.0114173, 0.0115037, 0.0115697, 0.0116191, 0.0116505", \
            "0.0107594, 0.0111467, 0.0112732, 0.0113906, 0.0114912, 0.0115744, 0.0116369", \
            "0.0109432, 0.0112123, 0.0113329, 0.0114606, 0.0115816, 0.0116873, 0.0117764", \
            "0.0116846, 0.0117869, 0.0118859, 0.0120073, 0.0121382, 0.0122648, 0.0123764" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00615991, 0.00667498, 0.00676393, 0.00681355, 0.00684168, 0.00685754, 0.00686375", \
            "0.00594317, 0.00643132, 0.00653082, 0.00659407, 0.00663386, 0.00665948, 0.00667068", \
            "0.00583426, 0.00626779, 0.00637237, 0.0064517, 0.00650873, 0.00655034, 0.00657452", \
            "0.00568977, 0.0060634, 0.00617797, 0.00628184, 0.00636783, 0.00643668, 0.0064865", \
            "0.00567675, 0.00597175, 0.00608654, 0.00620569, 0.00631875, 0.00641681, 0.0064976", \
            "0.00601447, 0.0061886, 0.00628709, 0.00640053, 0.00652165, 0.00663741, 0.00674162", \
            "0.00700072, 0.0070031, 0.00707347, 0.00716908, 0.00728412, 0.00740618, 0.00752414" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0109803, 0.0115114, 0.0115823, 0.0116346, 0.0116742, 0.0117031, 0.0117267", \
            "0.0107775, 0.0112923, 0.0113737, 0.0114344, 0.0114813, 0.0115135, 0.0115338", \
            "0.0106711, 0.0111393, 0.0112342, 0.01131, 0.0113714, 0.0114157, 0.0114418", \
            "0.0105373, 0.0109662, 0.0110829, 0.011186, 0.0112743, 0.0113441, 0.0113884", \
            "0.0105375, 0.0108831, 0.0110098, 0.0111351, 0.0112509, 0.0113521, 0.0114287", \
            "0.0108801, 0.0110883, 0.0112027, 0.0113301, 0.0114576, 0.0115758, 0.0116783", \
            "0.0118252, 0.0118447, 0.011931, 0.0120446, 0.0121734, 0.0123028, 0.0124223" \
          );
        }
      }
      internal_power () {
        related_pin : "RN";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00674573, 0.00729551, 0.00743572, 0.00754519, 0.00762411, 0.00767934, 0.00772027", \
            "0.00670105, 0.00724659, 0.00739298, 0.00750872, 0.00759058, 0.00764464, 0.00768228", \
            "0.00667393, 0.00720342, 0.00734996, 0.00747206, 0.00756127, 0.00762031, 0.00765985", \
            "0.00662156, 0.00711284, 0.00726044, 0.00739311, 0.00749811, 0.00757082, 0.00761909", \
            "0.00657337, 0.00700836, 0.00715307, 0.00729369, 0.00741653, 0.00750945, 0.00757354", \
            "0.00659541, 0.00693523, 0.00706938, 0.00721159, 0.00734943, 0.0074662, 0.00755435", \
            "0.00685601, 0.00702733, 0.0071348, 0.00726395, 0.00740476, 0.00753981, 0.00765465" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011058, 0.0117787, 0.0119613, 0.012123, 0.0122629, 0.0123838, 0.0124909", \
            "0.0109696, 0.011642, 0.0118251, 0.0119869, 0.0121249, 0.0122429, 0.0123472", \
            "0.0109536, 0.0115804, 0.0117622, 0.0119262, 0.0120663, 0.0121854, 0.0122896", \
            "0.0109735, 0.0115147, 0.0116918, 0.0118614, 0.0120113, 0.0121383, 0.0122475", \
            "0.0110601, 0.0114643, 0.0116317, 0.0118085, 0.0119771, 0.0121241, 0.0122484", \
            "0.0114095, 0.0116034, 0.0117378, 0.0118995, 0.0120722, 0.0122361, 0.0123788", \
            "0.0122547, 0.0121575, 0.0122347, 0.0117904, 0.0119339, 0.0126643, 0.0128178" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00401705;
      rise_capacitance : 0.0039927;
      fall_capacitance : 0.0040414;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00404429;
      rise_capacitance : 0.00405694;
      fall_capacitance : 0.00403165;
    }
    pin (RN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00209321;
      rise_capacitance : 0.00214578;
      fall_capacitance : 0.00204064;
    }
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
  cell (CKG_X1) {
    area : 19.9584;
    clock_gating_integrated_cell : "latch_posedge";
    cell_leakage_power : 749.079;
    leakage_power () {
      value : 680.793;
      when : "!CLK&!GATE";
    }
    leakage_power () {
      value : 797.247;
      when : "!CLK&GATE";
    }
    leakage_power () {
      value : 772.2;
      when : "CLK&!GATE&!GCLK";
    }
    leakage_power () {
      value : 747.007;
      when : "CLK&!GATE&GCLK";
    }
    leakage_power () {
      value : 798.808;
      when : "CLK&GATE&!GCLK";
    }
    leakage_power () {
      value : 698.418;
      when : "CLK&GATE&GCLK";
    }
    statetable ("CLK GATE", "IQ") {
      table : "L L : - : L ,\
               L H : - : H ,\
               H - : - : N ";
    }
    pin (IQ) {
      direction : "internal";
      internal_node : "IQ";
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : "output";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      state_function : "CLK & IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.148209, 0.266287, 0.33504, 0.447088, 0.633849, 0.944633, 1.46231", \
            "0.18017, 0.298086, 0.366863, 0.478945, 0.665723, 0.976527, 1.49421", \
            "0.211627, 0.329342, 0.398136, 0.510254, 0.697101, 1.00794, 1.52566", \
            "0.273351, 0.391295, 0.460027, 0.572168, 0.759046, 1.06994, 1.5877", \
            "0.366605, 0.493211, 0.562087, 0.673744, 0.860272, 1.17099, 1.68866", \
            "0.491889, 0.637647, 0.706818, 0.818238, 1.00458, 1.31462, 1.83162", \
            "0.651154, 0.831568, 0.904387, 1.01541, 1.19991, 1.50898, 2.02569" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0466982, 0.173897, 0.267481, 0.425196, 0.691366, 1.13588, 1.87698", \
            "0.0469045, 0.174001, 0.267563, 0.425243, 0.691393, 1.13589, 1.87698", \
            "0.046827, 0.174096, 0.267555, 0.425209, 0.691388, 1.13588, 1.87699", \
            "0.051151, 0.174479, 0.267656, 0.425265, 0.691379, 1.1359, 1.87699", \
            "0.068444, 0.180743, 0.270971, 0.426578, 0.691559, 1.1359, 1.87699", \
            "0.096705, 0.197302, 0.281293, 0.432453, 0.694933, 1.13759, 1.87734", \
            "0.13905, 0.236103, 0.307532, 0.446596, 0.702056, 1.14236, 1.88078" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.137924, 0.247037, 0.310347, 0.405002, 0.562399, 0.825658, 1.26504", \
            "0.173403, 0.283708, 0.345769, 0.440041, 0.597547, 0.86089, 1.30032", \
            "0.209955, 0.320962, 0.382271, 0.476445, 0.634062, 0.89747, 1.33695", \
            "0.281707, 0.393841, 0.454072, 0.548164, 0.705928, 0.96944, 1.40899", \
            "0.394425, 0.51798, 0.576219, 0.669713, 0.827269, 1.09069, 1.5302", \
            "0.556529, 0.696249, 0.752727, 0.84566, 1.00294, 1.26599, 1.70519", \
            "0.78405, 0.92944, 0.987565, 1.08496, 1.24232, 1.50437, 1.94238" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.042081, 0.15478, 0.225279, 0.344765, 0.549962, 0.902967, 1.49371", \
            "0.04214, 0.154155, 0.223958, 0.343148, 0.549447, 0.90296, 1.49371", \
            "0.042204, 0.153445, 0.223003, 0.34214, 0.549213, 0.90297, 1.49371", \
            "0.045761, 0.152481, 0.221518, 0.340771, 0.548987, 0.90296, 1.4937", \
            "0.0695, 0.157037, 0.221632, 0.339628, 0.548818, 0.90297, 1.49373", \
            "0.109965, 0.166242, 0.223897, 0.34048, 0.5499, 0.90358, 1.49384", \
            "0.16323, 0.17229, 0.270839, 0.376268, 0.57329, 0.91939, 1.50551" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00352548, 0.00383712, 0.00389405, 0.00393405, 0.00396079, 0.00397817, 0.00399002", \
            "0.00335567, 0.00363945, 0.00370073, 0.00374694, 0.00377901, 0.00379994, 0.00381323", \
            "0.0033053, 0.00356691, 0.00363181, 0.00368566, 0.00372562, 0.00375273, 0.00377069", \
            "0.0033074, 0.0034946, 0.00355993, 0.00362082, 0.00367096, 0.00370812, 0.00373333", \
            "0.0034664, 0.00355168, 0.00361027, 0.00367217, 0.0037297, 0.00377663, 0.00381124", \
            "0.00394711, 0.00385449, 0.00389406, 0.00394558, 0.00400291, 0.00405588, 0.00409935", \
            "0.00511357, 0.00469799, 0.00470339, 0.00472996, 0.00477337, 0.00482336, 0.00487063" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0083866, 0.0139465, 0.0139859, 0.0140203, 0.0140463, 0.014067, 0.014093", \
            "0.00817116, 0.0135904, 0.0136521, 0.0136921, 0.0137216, 0.0137447, 0.0137552", \
            "0.00811652, 0.0134619, 0.0135291, 0.0135734, 0.0136108, 0.0136395, 0.0136672", \
            "0.00811452, 0.0133429, 0.0134153, 0.0134761, 0.0135228, 0.0135635, 0.0135927", \
            "0.0132864, 0.0133924, 0.0134611, 0.013521, 0.0135876, 0.0136385, 0.0136771", \
            "0.014001, 0.013843, 0.0138915, 0.01395, 0.0140121, 0.014068, 0.0141141", \
            "0.0156665, 0.0151185, 0.00947807, 0.00950782, 0.00955133, 0.00960134, 0.00967649" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      clock_gate_clock_pin : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00472719;
      rise_capacitance : 0.00472688;
      fall_capacitance : 0.00472749;
    }
    pin (GATE) {
      clock_gate_enable_pin : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00162036;
      rise_capacitance : 0.00163484;
      fall_capacitance : 0.00160588;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.253055, 0.161636, 0.167672, 0.200972", \
            "0.431337, 0.346794, 0.329176, 0.370102", \
            "0.597953, 0.513127, 0.485894, 0.512156", \
            "0.778447, 0.694495, 0.665092, 0.671692" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.197051, 0.375919, 0.591063, 0.830598", \
            "0.374995, 0.522848, 0.71741, 0.949586", \
            "0.555844, 0.667065, 0.847134, 1.07944", \
            "0.76064, 0.840472, 1.00831, 1.24514" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.103711, 0.00369453, 0.0604844, 0.104302", \
            "-0.285864, -0.184691, -0.130702, -0.0914197", \
            "-0.452484, -0.338857, -0.267114, -0.225847", \
            "-0.623267, -0.502808, -0.414349, -0.354124" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.155566, -0.357446, -0.569625, -0.805159", \
            "-0.32789, -0.498931, -0.694174, -0.923044", \
            "-0.485406, -0.634147, -0.820422, -1.05277", \
            "-0.661426, -0.794762, -0.97452, -1.21316" \
          );
        }
      }
    }
  }
}
