/* Small statetable Liberty of a stand-in C3_X1 at tt for the kit comparison's tests,
   the tables of c2_tt.lib on a cell with a third input C. At slew 0.0966 ns and load
   0.0234 pF the A arc has cell_rise 0.1 ns, cell_fall 0.2 ns, rise_power 0.006 pJ and
   fall_power 0.004 pJ. */
library (glint_celem_c3_case_tt) {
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
  cell (C3_X1) {
    area : 18.144;
    cell_leakage_power : 150;
    leakage_power () {
      value : 130;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 170;
      when : "A&B&C";
    }
    statetable ("A B C", "IQ") {
      table : "L L L : - : L ,\
               H H H : - : H ,\
               L - H : - : N ,\
               H - L : - : N ,\
               L H - : - : N ,\
               H L - : - : N ";
    }
    pin (IQ) {
      direction : "internal";
      internal_node : "IQ";
    }
    pin (Y) {
      direction : "output";
      state_function : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          values ("0.031, 0.041", "0.051, 0.1");
        }
        cell_fall (DELAY_2x2) {
          values ("0.032, 0.042", "0.052, 0.2");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          values ("0.033, 0.043", "0.053, 0.3");
        }
        cell_fall (DELAY_2x2) {
          values ("0.034, 0.044", "0.054, 0.4");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.006");
        }
        fall_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.004");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.009");
        }
        fall_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.008");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.002;
    }
  }
}
