/* ckg.lib with a min_pulse_width group on CLK, as the characteriser writes it. At
   a constrained slew of 0.0186 ns the least high pulse (rise_constraint) is
   0.211 ns and the least low pulse (fall_constraint) 0.173 ns. */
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
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636");
    index_2 ("0.0186, 0.51636");
  }
  lu_table_template (PULSE_WIDTH_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (CKG_X1) {
    area : 19.958;
    clock_gating_integrated_cell : "latch_posedge";
    cell_leakage_power : 50;
    statetable ("CLK GATE", "IQ") {
      table : "L L : - : L ,\
               L H : - : H ,\
               H - : - : N ";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : output;
      state_function : "CLK & IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          values ("0.051, 0.061", "0.071, 0.181");
        }
        cell_fall (DELAY_2x2) {
          values ("0.052, 0.062", "0.072, 0.172");
        }
      }
    }
    pin (CLK) {
      clock : true;
      clock_gate_clock_pin : true;
      direction : input;
      capacitance : 0.005;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (PULSE_WIDTH_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.211, 0.61, 1.21, 2.41");
        }
        fall_constraint (PULSE_WIDTH_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.173, 0.52, 1.12, 2.32");
        }
      }
    }
    pin (GATE) {
      clock_gate_enable_pin : true;
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          values ("0.151, 0.161", "0.171, 0.181");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("0.123, 0.133", "0.143, 0.153");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          values ("-0.061, -0.051", "-0.041, -0.031");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("-0.009, -0.019", "-0.029, -0.039");
        }
      }
    }
  }
}
