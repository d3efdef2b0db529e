/* c2.lib in picoseconds and femtofarads, with the same delays. */
library (glint_celem_case) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("18.6, 96.6");
    index_2 ("1, 23.4");
  }
  cell (C2_X1) {
    area : 14.515;
    cell_leakage_power : 50;
    statetable ("A B", "IQ") {
      table : "L L : - : L ,\
               H H : - : H ,\
               L H : - : N ,\
               H L : - : N ";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      state_function : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          values ("51, 61", "71, 111");
        }
        cell_fall (DELAY_2x2) {
          values ("52, 62", "72, 222");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          values ("53, 63", "73, 131");
        }
        cell_fall (DELAY_2x2) {
          values ("54, 64", "74, 242");
        }
      }
    }
  }
}
