/* ckmux2.lib with S in two timing groups, each with a when condition. At slew
   0.0966 ns and load 0.0234 pF the first has rise 0.231 and fall 0.212, the
   second rise 0.201 and fall 0.252, so the worst rise is in the first and the
   worst fall in the second. */
library (glint_celem_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  cell (CKMUX2_X1) {
    area : 25.4016;
    cell_leakage_power : 50;
    pin (A0) {
      direction : input;
      capacitance : 0.006;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.005;
    }
    pin (S) {
      direction : input;
      capacitance : 0.004;
    }
    pin (X) {
      direction : output;
      function : "(S&A1) | (!S&A0)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          values ("0.051, 0.061", "0.071, 0.211");
        }
        cell_fall (DELAY_2x2) {
          values ("0.052, 0.062", "0.072, 0.242");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          values ("0.051, 0.061", "0.071, 0.191");
        }
        cell_fall (DELAY_2x2) {
          values ("0.052, 0.062", "0.072, 0.222");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        cell_rise (DELAY_2x2) {
          values ("0.051, 0.061", "0.071, 0.231");
        }
        cell_fall (DELAY_2x2) {
          values ("0.052, 0.062", "0.072, 0.212");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        cell_rise (DELAY_2x2) {
          values ("0.051, 0.061", "0.071, 0.201");
        }
        cell_fall (DELAY_2x2) {
          values ("0.052, 0.062", "0.072, 0.252");
        }
      }
    }
  }
}
