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
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (C2R_X1) {
    area : 16.3296;
    cell_leakage_power : 161.657;
    leakage_power () {
      value : 143.749;
      when : "!A&!B&!RN";
    }
    leakage_power () {
      value : 123.056;
      when : "!A&B&!RN";
    }
    leakage_power () {
      value : 124.082;
      when : "A&!B&!RN";
    }
    leakage_power () {
      value : 109.355;
      when : "A&B&!RN";
    }
    leakage_power () {
      value : 165.732;
      when : "!A&!B&RN";
    }
    leakage_power () {
      value : 172.441;
      when : "A&B&RN";
    }
    leakage_power () {
      value : 170.86;
      when : "!A&B&RN&!Y";
    }
    leakage_power () {
      value : 219.61;
      when : "!A&B&RN&Y";
    }
    leakage_power () {
      value : 186.105;
      when : "A&!B&RN&!Y";
    }
    leakage_power () {
      value : 201.576;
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
            "0.132351, 0.207222, 0.251655, 0.323549, 0.442974, 0.641428, 0.971826", \
            "0.158771, 0.233361, 0.277818, 0.349805, 0.469292, 0.667795, 0.998212", \
            "0.18509, 0.259548, 0.304115, 0.376196, 0.495803, 0.694404, 1.0249", \
            "0.23116, 0.307381, 0.352025, 0.424204, 0.543953, 0.742715, 1.07336", \
            "0.300862, 0.380743, 0.425762, 0.498202, 0.618167, 0.816883, 1.14758", \
            "0.398868, 0.487264, 0.532819, 0.605156, 0.7249, 0.923892, 1.25478", \
            "0.533555, 0.637657, 0.685618, 0.758696, 0.878372, 1.07719, 1.40825" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0391172, 0.122354, 0.182879, 0.284719, 0.456741, 0.744251, 1.22371", \
            "0.0392067, 0.122569, 0.182973, 0.284689, 0.456642, 0.744136, 1.2236", \
            "0.039687, 0.122675, 0.183007, 0.284724, 0.456636, 0.744114, 1.22358", \
            "0.043819, 0.12425, 0.183867, 0.284998, 0.456671, 0.744119, 1.22357", \
            "0.052719, 0.128428, 0.186814, 0.287054, 0.457843, 0.744613, 1.22358", \
            "0.067777, 0.137634, 0.192662, 0.290246, 0.459758, 0.746265, 1.22491", \
            "0.086927, 0.155212, 0.205167, 0.297428, 0.46315, 0.747997, 1.22662" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.134128, 0.199388, 0.235766, 0.293624, 0.389003, 0.547145, 0.810296", \
            "0.157767, 0.222836, 0.259273, 0.317187, 0.412606, 0.570761, 0.833877", \
            "0.18087, 0.246089, 0.282652, 0.340665, 0.436185, 0.594411, 0.857563", \
            "0.220478, 0.287828, 0.32471, 0.38292, 0.478593, 0.636995, 0.900291", \
            "0.278219, 0.350026, 0.387729, 0.446482, 0.542444, 0.700773, 0.964023", \
            "0.355225, 0.435252, 0.474416, 0.53399, 0.630172, 0.788714, 1.05213", \
            "0.449813, 0.543957, 0.586347, 0.648083, 0.745311, 0.904335, 1.16811" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0362598, 0.0982915, 0.14237, 0.216931, 0.343803, 0.556897, 0.912848", \
            "0.0363278, 0.0985522, 0.142442, 0.216914, 0.343726, 0.556761, 0.912706", \
            "0.0367243, 0.098579, 0.142553, 0.216967, 0.343734, 0.556745, 0.912701", \
            "0.040737, 0.100579, 0.143737, 0.217489, 0.343904, 0.556741, 0.912692", \
            "0.048488, 0.106067, 0.147986, 0.220478, 0.345572, 0.557545, 0.912828", \
            "0.061409, 0.115934, 0.155589, 0.22566, 0.348837, 0.559604, 0.914333", \
            "0.078504, 0.132824, 0.169398, 0.235528, 0.354884, 0.562954, 0.916537" \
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
            "0.134233, 0.209277, 0.253813, 0.325794, 0.445271, 0.643734, 0.974098", \
            "0.16014, 0.234772, 0.27928, 0.351336, 0.47088, 0.669424, 0.999835", \
            "0.188419, 0.262859, 0.307419, 0.379542, 0.49922, 0.69788, 1.02839", \
            "0.238724, 0.314695, 0.359269, 0.431474, 0.551273, 0.750092, 1.08078", \
            "0.311039, 0.390689, 0.435569, 0.508083, 0.628121, 0.826843, 1.1576", \
            "0.408982, 0.498334, 0.543358, 0.615308, 0.734971, 0.934164, 1.26525", \
            "0.541115, 0.647911, 0.695454, 0.767748, 0.886896, 1.08554, 1.41671" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0391461, 0.122375, 0.182908, 0.284757, 0.456781, 0.744286, 1.22374", \
            "0.0392522, 0.122566, 0.182952, 0.284722, 0.456643, 0.744159, 1.22361", \
            "0.039497, 0.12256, 0.18292, 0.284696, 0.456605, 0.744118, 1.22358", \
            "0.044733, 0.124381, 0.183833, 0.284978, 0.456648, 0.744119, 1.22355", \
            "0.056383, 0.129013, 0.187274, 0.287497, 0.458217, 0.744732, 1.22357", \
            "0.073235, 0.139361, 0.193357, 0.290613, 0.460353, 0.746989, 1.22549", \
            "0.093457, 0.159355, 0.207368, 0.298166, 0.463445, 0.748515, 1.22748" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.133926, 0.199331, 0.235769, 0.293671, 0.389065, 0.547192, 0.810312", \
            "0.159741, 0.224805, 0.261291, 0.319247, 0.414685, 0.572839, 0.835926", \
            "0.187664, 0.252725, 0.289295, 0.347362, 0.442906, 0.601139, 0.864273", \
            "0.236278, 0.303391, 0.340161, 0.398339, 0.494005, 0.652377, 0.915623", \
            "0.302732, 0.374493, 0.411983, 0.470731, 0.566986, 0.72525, 0.988415", \
            "0.387145, 0.468634, 0.507249, 0.566205, 0.662061, 0.820734, 1.08473", \
            "0.489807, 0.587584, 0.629775, 0.690551, 0.786717, 0.945116, 1.20876" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.036275, 0.0982928, 0.142377, 0.216948, 0.343828, 0.556922, 0.912869", \
            "0.0363171, 0.0985308, 0.14239, 0.216947, 0.343738, 0.556762, 0.912719", \
            "0.036627, 0.098681, 0.14254, 0.216974, 0.34371, 0.556742, 0.912685", \
            "0.041932, 0.100901, 0.14381, 0.217487, 0.343828, 0.556751, 0.912682", \
            "0.052884, 0.107142, 0.148673, 0.221174, 0.346269, 0.557944, 0.912788", \
            "0.068851, 0.11908, 0.157226, 0.226351, 0.349451, 0.560701, 0.915452", \
            "0.08769, 0.139321, 0.17349, 0.23724, 0.355275, 0.563323, 0.917468" \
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
            "0.17601, 0.245989, 0.283715, 0.342986, 0.439955, 0.599895, 0.864799", \
            "0.209001, 0.278846, 0.31659, 0.375875, 0.472847, 0.632785, 0.897682", \
            "0.243832, 0.313589, 0.351341, 0.410653, 0.507665, 0.667622, 0.932536", \
            "0.314725, 0.384307, 0.422094, 0.481465, 0.578537, 0.738557, 1.00352", \
            "0.439092, 0.512806, 0.550884, 0.610165, 0.70708, 0.867013, 1.13194", \
            "0.619863, 0.704534, 0.744504, 0.804799, 0.901861, 1.06155, 1.32585", \
            "0.883135, 0.984272, 1.0282, 1.09091, 1.1887, 1.34833, 1.61271" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0435012, 0.107086, 0.15196, 0.2273, 0.354797, 0.568323, 0.924546", \
            "0.043639, 0.107322, 0.15213, 0.22736, 0.354798, 0.568279, 0.92451", \
            "0.043635, 0.107317, 0.152116, 0.22741, 0.354791, 0.568278, 0.924512", \
            "0.04396, 0.10748, 0.152203, 0.2274, 0.354775, 0.568237, 0.924484", \
            "0.054797, 0.112551, 0.155253, 0.228778, 0.355108, 0.568251, 0.924461", \
            "0.074982, 0.128789, 0.16812, 0.237843, 0.360498, 0.570679, 0.925453", \
            "0.10403, 0.156632, 0.192084, 0.256153, 0.37322, 0.579295, 0.93111" \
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
            "0.141542, 0.216621, 0.261336, 0.333556, 0.453292, 0.652049, 0.982762", \
            "0.172298, 0.247386, 0.292109, 0.364343, 0.484116, 0.682884, 1.01359", \
            "0.196419, 0.27137, 0.316102, 0.388378, 0.508204, 0.707023, 1.03776", \
            "0.234923, 0.31092, 0.355671, 0.427961, 0.547833, 0.746716, 1.0775", \
            "0.288738, 0.368045, 0.413259, 0.485859, 0.6059, 0.804712, 1.13548", \
            "0.352525, 0.440049, 0.486238, 0.559079, 0.679096, 0.878104, 1.20895", \
            "0.399938, 0.507021, 0.556926, 0.631401, 0.751625, 0.95039, 1.28096" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0390979, 0.122264, 0.182778, 0.284622, 0.456639, 0.74413, 1.22357", \
            "0.0391942, 0.122429, 0.182825, 0.284692, 0.456602, 0.744098, 1.22355", \
            "0.039306, 0.122452, 0.182878, 0.284644, 0.456604, 0.74409, 1.22355", \
            "0.041629, 0.123399, 0.18333, 0.284776, 0.456612, 0.744091, 1.22355", \
            "0.047365, 0.127273, 0.186144, 0.286553, 0.457546, 0.744436, 1.22355", \
            "0.060912, 0.136556, 0.192684, 0.290515, 0.459821, 0.745976, 1.22461", \
            "0.088469, 0.162096, 0.212101, 0.302967, 0.466573, 0.749524, 1.22689" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00698294, 0.00760608, 0.00770461, 0.00775026, 0.00776635, 0.00777495, 0.00778138", \
            "0.00678021, 0.0073362, 0.00745779, 0.00753692, 0.00757688, 0.00759999, 0.00761561", \
            "0.00666026, 0.0071587, 0.0072989, 0.0074114, 0.00748579, 0.00753337, 0.00756568", \
            "0.00658637, 0.00699068, 0.00713964, 0.00728296, 0.00739993, 0.00748525, 0.00754679", \
            "0.00684809, 0.00711317, 0.00724428, 0.0073911, 0.00753472, 0.00765673, 0.00775311", \
            "0.00782635, 0.00787854, 0.00797914, 0.00810883, 0.0082544, 0.00839785, 0.00852362", \
            "0.0100905, 0.00988398, 0.0099414, 0.0100438, 0.0101827, 0.0103426, 0.0105044" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0141201, 0.0147701, 0.014842, 0.0148856, 0.0149185, 0.0149458, 0.0149699", \
            "0.013859, 0.0144609, 0.0145582, 0.0146206, 0.0146649, 0.0146982, 0.0147221", \
            "0.0136923, 0.0142639, 0.0143934, 0.0144876, 0.0145559, 0.0146072, 0.0146426", \
            "0.0135676, 0.0140855, 0.0142433, 0.0143804, 0.014491, 0.0145784, 0.0146433", \
            "0.0137915, 0.0141645, 0.0143225, 0.0144796, 0.0146196, 0.0147354, 0.0148325", \
            "0.0147271, 0.0148925, 0.0150289, 0.0151872, 0.0153482, 0.0154929, 0.0156151", \
            "0.0168433, 0.0167599, 0.016865, 0.0170146, 0.0171945, 0.0173834, 0.0175646" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00753113, 0.00819017, 0.00831298, 0.00837924, 0.00841092, 0.00843049, 0.00844282", \
            "0.00718836, 0.00775971, 0.00789722, 0.00799611, 0.0080558, 0.00809686, 0.00812546", \
            "0.00703321, 0.0075289, 0.00767774, 0.00780678, 0.00790257, 0.00797311, 0.00802571", \
            "0.00698664, 0.00736241, 0.00751357, 0.00766622, 0.00780098, 0.00791014, 0.00799694", \
            "0.00736111, 0.00757841, 0.00770487, 0.00785274, 0.0080038, 0.0081422, 0.00826289", \
            "0.00853434, 0.00851217, 0.00860289, 0.00872723, 0.00887203, 0.00902102, 0.00916017", \
            "0.0111199, 0.0108144, 0.0108539, 0.0109431, 0.0110733, 0.0112302, 0.0113958" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0137404, 0.0144297, 0.0145208, 0.0145827, 0.014631, 0.0146686, 0.0146978", \
            "0.0134131, 0.014029, 0.0141435, 0.0142264, 0.0142918, 0.0143418, 0.0143751", \
            "0.013274, 0.0138262, 0.0139675, 0.0140817, 0.0141745, 0.0142477, 0.0142969", \
            "0.0132651, 0.0137305, 0.0138904, 0.01404, 0.0141701, 0.0142788, 0.0143595", \
            "0.0136724, 0.0139614, 0.0141126, 0.0142724, 0.0144243, 0.0145593, 0.0146736", \
            "0.0148542, 0.0148948, 0.0150145, 0.0151637, 0.0153242, 0.0154769, 0.0156129", \
            "0.0173363, 0.0170847, 0.0171593, 0.0172849, 0.0174481, 0.0176271, 0.0178045" \
          );
        }
      }
      internal_power () {
        related_pin : "RN";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.008317, 0.00902149, 0.00920878, 0.00935608, 0.00946125, 0.00953316, 0.00958367", \
            "0.00823811, 0.00892307, 0.00911499, 0.0092744, 0.00938982, 0.00946635, 0.00951634", \
            "0.00818467, 0.00883533, 0.00902934, 0.00920133, 0.00933303, 0.00942343, 0.00948236", \
            "0.00812702, 0.00869549, 0.00888683, 0.00906929, 0.00922186, 0.00933458, 0.0094101", \
            "0.00815186, 0.008607, 0.00878511, 0.00897058, 0.00914426, 0.00928616, 0.0093888", \
            "0.0084689, 0.00870757, 0.00885529, 0.00902967, 0.00921205, 0.00938023, 0.00951626", \
            "0.00972504, 0.00956054, 0.0096403, 0.00976354, 0.00992164, 0.0100945, 0.010257" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0142528, 0.0149714, 0.0151792, 0.01536, 0.0155116, 0.0156378, 0.0157457", \
            "0.0140712, 0.0147519, 0.0149614, 0.0151462, 0.0152995, 0.015425, 0.0155315", \
            "0.0140476, 0.0146736, 0.0148822, 0.0150749, 0.0152384, 0.0153719, 0.0154833", \
            "0.0141069, 0.0146117, 0.0148168, 0.0150245, 0.0152125, 0.0153688, 0.0154966", \
            "0.0144936, 0.0147596, 0.0149358, 0.0151391, 0.0153444, 0.015527, 0.0156783", \
            "0.0155266, 0.0154249, 0.0155391, 0.0157021, 0.0158946, 0.0160877, 0.0162597", \
            "0.0177944, 0.0171458, 0.0171644, 0.0172497, 0.0173916, 0.0175647, 0.0177405" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00417135;
      rise_capacitance : 0.00414456;
      fall_capacitance : 0.00419815;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00419645;
      rise_capacitance : 0.00420668;
      fall_capacitance : 0.00418622;
    }
    pin (RN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00217767;
      rise_capacitance : 0.00222278;
      fall_capacitance : 0.00213257;
    }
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
  cell (CKG_X1) {
    area : 19.9584;
    clock_gating_integrated_cell : "latch_posedge";
    cell_leakage_power : 149.627;
    leakage_power () {
      value : 136.221;
      when : "!CLK&!GATE";
    }
    leakage_power () {
      value : 149.502;
      when : "!CLK&GATE";
    }
    leakage_power () {
      value : 148.889;
      when : "CLK&!GATE&!GCLK";
    }
    leakage_power () {
      value : 158.021;
      when : "CLK&!GATE&GCLK";
    }
    leakage_power () {
      value : 155.818;
      when : "CLK&GATE&!GCLK";
    }
    leakage_power () {
      value : 149.309;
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
            "0.0899327, 0.164762, 0.208621, 0.280123, 0.399306, 0.597633, 0.927988", \
            "0.120175, 0.194825, 0.238667, 0.310214, 0.429433, 0.627779, 0.95816", \
            "0.149584, 0.224109, 0.267933, 0.339472, 0.458732, 0.65712, 0.987521", \
            "0.194293, 0.272806, 0.31662, 0.387952, 0.507085, 0.70542, 1.0358", \
            "0.254208, 0.341308, 0.385247, 0.456502, 0.575599, 0.773538, 1.10367", \
            "0.329652, 0.432634, 0.477589, 0.548308, 0.6665, 0.864263, 1.19424", \
            "0.419907, 0.546554, 0.596897, 0.668914, 0.786101, 0.982636, 1.31167" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0283945, 0.111126, 0.171797, 0.273913, 0.446153, 0.733763, 1.21326", \
            "0.0283978, 0.111336, 0.171847, 0.273979, 0.446163, 0.733781, 1.21326", \
            "0.0303826, 0.111584, 0.171989, 0.273997, 0.446195, 0.733787, 1.21326", \
            "0.038864, 0.11429, 0.173335, 0.274439, 0.446224, 0.733793, 1.21327", \
            "0.052744, 0.121764, 0.177956, 0.27707, 0.447651, 0.734416, 1.21328", \
            "0.073316, 0.138509, 0.188636, 0.28255, 0.450484, 0.736473, 1.21484", \
            "0.104599, 0.17321, 0.215174, 0.298641, 0.458147, 0.740252, 1.21767" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.087436, 0.155012, 0.192524, 0.249081, 0.343246, 0.500665, 0.76335", \
            "0.121722, 0.190003, 0.226647, 0.283044, 0.377301, 0.534787, 0.79752", \
            "0.155946, 0.224634, 0.260788, 0.317146, 0.411479, 0.56902, 0.83178", \
            "0.211323, 0.285014, 0.320211, 0.376329, 0.470604, 0.62813, 0.89089", \
            "0.29097, 0.373027, 0.407375, 0.463166, 0.557308, 0.7146, 0.97722", \
            "0.402457, 0.490307, 0.524199, 0.580332, 0.674768, 0.831852, 1.09409", \
            "0.55701, 0.64643, 0.689838, 0.751399, 0.84632, 1.00256, 1.26386" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025864, 0.093655, 0.13571, 0.207368, 0.331407, 0.544344, 0.90049", \
            "0.025896, 0.093068, 0.134618, 0.206241, 0.331137, 0.54436, 0.9005", \
            "0.027199, 0.092473, 0.133826, 0.205631, 0.331014, 0.544374, 0.90049", \
            "0.038942, 0.094293, 0.133608, 0.2049, 0.330901, 0.54438, 0.9005", \
            "0.058441, 0.09952, 0.135225, 0.205504, 0.331397, 0.54461, 0.9005", \
            "0.086788, 0.104815, 0.137212, 0.222883, 0.343429, 0.55302, 0.90697", \
            "0.11728, 0.11312, 0.186752, 0.244378, 0.35632, 0.56005, 0.91158" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00428318, 0.00466804, 0.00474294, 0.00479603, 0.0048314, 0.00485459, 0.00486987", \
            "0.00407563, 0.00441931, 0.00450323, 0.00457203, 0.00462269, 0.00465732, 0.00467941", \
            "0.00409964, 0.00432329, 0.00440769, 0.00448516, 0.00454767, 0.00459303, 0.00462383", \
            "0.00431316, 0.00440846, 0.0044856, 0.00456509, 0.00463714, 0.00469468, 0.004736", \
            "0.00495051, 0.00481581, 0.00486862, 0.00493392, 0.00500749, 0.0050733, 0.00512569", \
            "0.00647857, 0.00593158, 0.00594061, 0.00597748, 0.0060349, 0.00609878, 0.00615743", \
            "0.00981932, 0.0085803, 0.00851556, 0.008494, 0.00850938, 0.00855096, 0.00860287" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0103495, 0.0172155, 0.0172657, 0.0173085, 0.0173394, 0.017363, 0.0173924", \
            "0.0101074, 0.0167391, 0.0168172, 0.0168796, 0.0169227, 0.0169547, 0.0169689", \
            "0.0101289, 0.0166367, 0.0167334, 0.0167989, 0.0168545, 0.0168959, 0.0169334", \
            "0.0166002, 0.01673, 0.0168233, 0.0169051, 0.0169717, 0.0170296, 0.0170712", \
            "0.0175636, 0.0173685, 0.0174398, 0.0175156, 0.017592, 0.0176594, 0.0177118", \
            "0.0198107, 0.0190999, 0.0191019, 0.0120817, 0.0121413, 0.0121996, 0.0122478", \
            "0.0241782, 0.0228703, 0.014557, 0.0145502, 0.0145766, 0.0146199, 0.014666" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      clock_gate_clock_pin : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00483221;
      rise_capacitance : 0.00483174;
      fall_capacitance : 0.00483268;
    }
    pin (GATE) {
      clock_gate_enable_pin : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0016661;
      rise_capacitance : 0.00168009;
      fall_capacitance : 0.0016521;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.15064, 0.113607, 0.136281, 0.181892", \
            "0.285864, 0.238504, 0.255595, 0.293428", \
            "0.386641, 0.349507, 0.359968, 0.382339", \
            "0.487166, 0.449726, 0.451693, 0.477496" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.123416, 0.288173, 0.444062, 0.619451", \
            "0.265544, 0.39197, 0.541204, 0.715138", \
            "0.390469, 0.491827, 0.642346, 0.826919", \
            "0.5355, 0.622244, 0.780683, 0.982407" \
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
            "-0.0609302, 0.00507998, 0.0283281, 0.0356152", \
            "-0.199967, -0.125563, -0.104562, -0.10469", \
            "-0.298594, -0.210092, -0.17426, -0.16894", \
            "-0.387952, -0.294902, -0.238295, -0.221613" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0995625, -0.27709, -0.429516, -0.602915", \
            "-0.231832, -0.37669, -0.525713, -0.698919", \
            "-0.339938, -0.471496, -0.623267, -0.809136", \
            "-0.465542, -0.595703, -0.757564, -0.959561" \
          );
        }
      }
    }
  }
}
