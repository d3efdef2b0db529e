/* clock_tt.lib with CKG_X1 alone and without the hold_rising group of GATE. */
library (glint_celem_case_tt) {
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
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636");
    index_2 ("0.0186, 0.51636");
  }
  cell (CKG_X1) {
    area : 19.9584;
    clock_gating_integrated_cell : "latch_posedge";
    cell_leakage_power : 150;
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
      state_function : "CLK & IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          values ("0.031, 0.041", "0.051, 0.19");
        }
        cell_fall (DELAY_2x2) {
          values ("0.032, 0.042", "0.052, 0.18");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.004");
        }
        fall_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.016");
        }
      }
    }
    pin (CLK) {
      clock : true;
      clock_gate_clock_pin : true;
      direction : "input";
      capacitance : 0.005;
    }
    pin (GATE) {
      clock_gate_enable_pin : true;
      direction : "input";
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          values ("0.15, 0.11", "0.28, 0.24");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("0.12, 0.33", "0.26, 0.39");
        }
      }
    }
  }
}
