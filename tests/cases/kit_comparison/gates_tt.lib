/* Two small inverters at tt for the tests of the kit loops' Liberty sums. CASE_INV's
   tables are linear in slew and load between their points, so a path through two of
   them can be summed by hand. CASE_NO_FUNCTION lacks the function of its output. */
library (glint_celem_gates_case_tt) {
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
  power_lut_template (POWER_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  cell (CASE_INV) {
    area : 2.0;
    cell_leakage_power : 15;
    leakage_power () {
      value : 10;
      when : "A&!Y";
    }
    leakage_power () {
      value : 20;
      when : "!A&Y";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          values ("0.02, 0.12", "0.04, 0.14");
        }
        rise_transition (DELAY_2x2) {
          values ("0.01, 0.11", "0.03, 0.13");
        }
        cell_fall (DELAY_2x2) {
          values ("0.015, 0.115", "0.035, 0.135");
        }
        fall_transition (DELAY_2x2) {
          values ("0.012, 0.112", "0.032, 0.132");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.004");
        }
        fall_power (POWER_2x2) {
          values ("0.0015, 0.0025", "0.0035, 0.0045");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
  }
  cell (CASE_NO_FUNCTION) {
    area : 2.0;
    cell_leakage_power : 15;
    pin (Y) {
      direction : "output";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
  }
}
