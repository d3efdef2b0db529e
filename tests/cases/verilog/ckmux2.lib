/* Small Liberty of CKMUX2_X1 for the Verilog generator's tests, with the clock arcs
   from A0 and A1, setup and hold of S against both falling clocks and the pulse
   widths of both clocks. The delay entry at slew 0.0966 ns and load 0.0234 pF is
   the last of each table. The larger setup against A0 is the fall_constraint and
   against A1 the rise_constraint, and the other way round for hold. */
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
  cell (CKMUX2_X1) {
    area : 19.9584;
    dont_use : true;
    cell_leakage_power : 600;
    statetable ("A0 A1 S", "EN0 EN1") {
      table : "F ~F L : - L : H N ,\
               F ~F L : - H : L N ,\
               F ~F H : - - : L N ,\
               ~F F H : L - : N H ,\
               ~F F H : H - : N L ,\
               ~F F L : - - : N L ,\
               F F L : - L : H L ,\
               F F L : - H : L L ,\
               F F H : L - : L H ,\
               F F H : H - : L L ,\
               ~F ~F - : - - : N N ";
    }
    pin (EN0) {
      direction : internal;
      internal_node : "EN0";
    }
    pin (EN1) {
      direction : internal;
      internal_node : "EN1";
    }
    pin (X) {
      direction : output;
      state_function : "(A0&EN0)|(A1&EN1)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          values ("0.051, 0.061", "0.071, 0.151");
        }
        cell_fall (DELAY_2x2) {
          values ("0.052, 0.062", "0.072, 0.162");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          values ("0.051, 0.061", "0.071, 0.153");
        }
        cell_fall (DELAY_2x2) {
          values ("0.052, 0.062", "0.072, 0.164");
        }
      }
    }
    pin (A0) {
      clock : true;
      direction : input;
      capacitance : 0.0076;
      timing () {
        related_pin : "A0";
        timing_type : min_pulse_width;
        rise_constraint (PULSE_WIDTH_4) {
          values ("0.222, 0.41, 0.81, 1.51");
        }
        fall_constraint (PULSE_WIDTH_4) {
          values ("0.084, 0.31, 0.71, 1.41");
        }
      }
    }
    pin (A1) {
      clock : true;
      direction : input;
      capacitance : 0.0072;
      timing () {
        related_pin : "A1";
        timing_type : min_pulse_width;
        rise_constraint (PULSE_WIDTH_4) {
          values ("0.223, 0.42, 0.82, 1.52");
        }
        fall_constraint (PULSE_WIDTH_4) {
          values ("0.085, 0.32, 0.72, 1.42");
        }
      }
    }
    pin (S) {
      direction : input;
      capacitance : 0.0021;
      timing () {
        related_pin : "A0";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x2) {
          values ("0.061, 0.071", "0.081, 0.091");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("0.213, 0.223", "0.233, 0.243");
        }
      }
      timing () {
        related_pin : "A0";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_2x2) {
          values ("-0.062, -0.052", "-0.042, -0.032");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("-0.214, -0.204", "-0.194, -0.184");
        }
      }
      timing () {
        related_pin : "A1";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x2) {
          values ("0.203, 0.213", "0.223, 0.233");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("0.111, 0.121", "0.131, 0.141");
        }
      }
      timing () {
        related_pin : "A1";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_2x2) {
          values ("-0.201, -0.191", "-0.181, -0.171");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("-0.112, -0.102", "-0.092, -0.082");
        }
      }
    }
  }
}
