/* units_ns.lib in ps, fF, V and nW for the Liberty reader's tests. Times and
   slews are 1000 times larger, loads 1000 times larger, energies in fF times V
   squared (fJ) 1000 times larger and the leakage 1000 times smaller, so that
   every figure read in ns, fJ and pW is that of units_ns.lib. */
library (glint_celem_units_ps) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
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
  power_lut_template (POWER_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("18.6, 96.6");
    index_2 ("1, 23.4");
  }
  power_lut_template (PIN_POWER_3x1) {
    variable_1 : input_transition_time;
    index_1 ("18.6, 96.6, 174");
  }
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("18.6, 516.36");
    index_2 ("18.6, 516.36");
  }
  lu_table_template (PULSE_WIDTH_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("18.6, 516.36");
  }
  cell (CKG_X1) {
    area : 19.9584;
    cell_leakage_power : 0.15;
    pin (GCLK) {
      direction : "output";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          values ("31, 41", "51, 190");
        }
        rise_transition (DELAY_2x2) {
          values ("11, 21", "31, 90");
        }
        cell_fall (DELAY_2x2) {
          values ("32, 42", "52, 180");
        }
        fall_transition (DELAY_2x2) {
          values ("12, 22", "32, 70");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_2x2) {
          values ("1, 2", "3, 4");
        }
        fall_power (POWER_2x2) {
          values ("1, 2", "3, 6");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      capacitance : 5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (PULSE_WIDTH_2) {
          values ("210, 600");
        }
        fall_constraint (PULSE_WIDTH_2) {
          values ("170, 500");
        }
      }
      internal_power () {
        rise_power (PIN_POWER_3x1) {
          values ("8.8, 9, 9.3");
        }
        fall_power (PIN_POWER_3x1) {
          values ("7.3, 7.5, 7.8");
        }
      }
    }
    pin (GATE) {
      direction : "input";
      capacitance : 2;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          values ("150, 110", "280, 240");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("120, 330", "260, 390");
        }
      }
    }
  }
}
