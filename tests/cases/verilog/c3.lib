/* Small statetable Liberty of C3_X1 for the Verilog generator's tests, written by hand.
   The entry at slew 0.0966 ns and load 0.0234 pF is the last of each table. */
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
  cell (C3_X1) {
    area : 16.3296;
    cell_leakage_power : 50;
    statetable ("A B C", "IQ") {
      table : "L L L : - : L ,\
               H H H : - : H ,\
               L L H : - : N ,\
               L H L : - : N ,\
               L H H : - : N ,\
               H L L : - : N ,\
               H L H : - : N ,\
               H H L : - : N ";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (B) {
      direction : input;
      capacitance : 0.004;
    }
    pin (C) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      state_function : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          values ("0.051, 0.061", "0.071, 0.111");
        }
        cell_fall (DELAY_2x2) {
          values ("0.052, 0.062", "0.072, 0.222");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          values ("0.053, 0.063", "0.073, 0.131");
        }
        cell_fall (DELAY_2x2) {
          values ("0.054, 0.064", "0.074, 0.242");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          values ("0.055, 0.065", "0.075, 0.151");
        }
        cell_fall (DELAY_2x2) {
          values ("0.056, 0.066", "0.076, 0.262");
        }
      }
    }
  }
}
