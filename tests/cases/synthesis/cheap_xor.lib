/* A combinational XOR of our own, far smaller and faster than the kit's, so
   that ABC maps the test's XOR to it. The mapping test must see it in the
   netlist and fail. */
library (glint_celem_cheap_xor) {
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
  cell (XOR_CASE) {
    area : 0.01;
    cell_leakage_power : 1;
    pin (A) {
      direction : input;
      capacitance : 0.0005;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0005;
    }
    pin (Y) {
      direction : output;
      function : "A ^ B";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (DELAY_2x2) {
          values ("0.001, 0.002", "0.002, 0.003");
        }
        rise_transition (DELAY_2x2) {
          values ("0.001, 0.002", "0.002, 0.003");
        }
        cell_fall (DELAY_2x2) {
          values ("0.001, 0.002", "0.002, 0.003");
        }
        fall_transition (DELAY_2x2) {
          values ("0.001, 0.002", "0.002, 0.003");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (DELAY_2x2) {
          values ("0.001, 0.002", "0.002, 0.003");
        }
        rise_transition (DELAY_2x2) {
          values ("0.001, 0.002", "0.002, 0.003");
        }
        cell_fall (DELAY_2x2) {
          values ("0.001, 0.002", "0.002, 0.003");
        }
        fall_transition (DELAY_2x2) {
          values ("0.001, 0.002", "0.002, 0.003");
        }
      }
    }
  }
}
