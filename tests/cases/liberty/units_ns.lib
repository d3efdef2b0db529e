/* Small Liberty of CKG_X1 in ns, pF, V and pW for the Liberty reader's tests.
   units_ps.lib holds the same figures in ps, fF, V and nW. At slew 0.0966 ns and
   load 0.0234 pF, GCLK from CLK has cell_rise 0.19 ns, rise_transition 0.09 ns,
   cell_fall 0.18 ns, fall_transition 0.07 ns, rise_power 0.004 pJ and fall_power
   0.006 pJ. The CLK pin's own power at slew 0.0966 ns is 0.009 pJ rising and
   0.0075 pJ falling. At constraint slews of 0.0186 ns, GATE setup has rise 0.15 ns
   and fall 0.12 ns, and the least CLK pulse is 0.21 ns high and 0.17 ns low. */
library (glint_celem_units_ns) {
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
  power_lut_template (PIN_POWER_3x1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174");
  }
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636");
    index_2 ("0.0186, 0.51636");
  }
  lu_table_template (PULSE_WIDTH_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636");
  }
  cell (CKG_X1) {
    area : 19.9584;
    cell_leakage_power : 150;
    pin (GCLK) {
      direction : "output";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          values ("0.031, 0.041", "0.051, 0.19");
        }
        rise_transition (DELAY_2x2) {
          values ("0.011, 0.021", "0.031, 0.09");
        }
        cell_fall (DELAY_2x2) {
          values ("0.032, 0.042", "0.052, 0.18");
        }
        fall_transition (DELAY_2x2) {
          values ("0.012, 0.022", "0.032, 0.07");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.004");
        }
        fall_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.006");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.005;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (PULSE_WIDTH_2) {
          values ("0.21, 0.6");
        }
        fall_constraint (PULSE_WIDTH_2) {
          values ("0.17, 0.5");
        }
      }
      internal_power () {
        rise_power (PIN_POWER_3x1) {
          values ("0.0088, 0.009, 0.0093");
        }
        fall_power (PIN_POWER_3x1) {
          values ("0.0073, 0.0075, 0.0078");
        }
      }
    }
    pin (GATE) {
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
