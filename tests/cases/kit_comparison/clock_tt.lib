/* Small Liberty of CKG_X1, CKMUX2_X1 and MUX2_CASE at tt for the kit comparison's
   tests. At slew 0.0966 ns and load 0.0234 pF:
   CKG_X1 CLK to GCLK has cell_rise 0.19 ns, cell_fall 0.18 ns, rise_power 0.004 pJ
   and fall_power 0.016 pJ. At both constraint slews 0.0186 ns, GATE setup has
   rise 0.15 ns over fall 0.12 ns, and hold has fall -0.03 ns over rise -0.06 ns.
   CKMUX2_X1 is the clock multiplexer with enables EN0 and EN1: A0 to X has
   cell_rise 0.15 ns, cell_fall 0.16 ns, rise_power 0.012 pJ and fall_power 0.03 pJ.
   MUX2_CASE is a plain multiplexer: A0 to X has cell_rise 0.18 ns, cell_fall 0.2 ns,
   rise_power 0.006 pJ and fall_power 0.004 pJ. S to X has two groups: the first
   holds the larger cell_rise (0.3 ns) and rise_power (0.007 pJ), the second the
   larger cell_fall (0.35 ns) and fall_power (0.009 pJ). A1 to X is slower than all
   and is not read. */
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
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          values ("-0.06, 0.005", "-0.2, -0.12");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("-0.03, -0.27", "-0.23, -0.37");
        }
      }
    }
  }
  cell (MUX2_CASE) {
    area : 19.9584;
    cell_leakage_power : 200;
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          values ("0.031, 0.041", "0.051, 0.18");
        }
        cell_fall (DELAY_2x2) {
          values ("0.032, 0.042", "0.052, 0.2");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          values ("0.031, 0.041", "0.051, 0.9");
        }
        cell_fall (DELAY_2x2) {
          values ("0.032, 0.042", "0.052, 0.9");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        cell_rise (DELAY_2x2) {
          values ("0.031, 0.041", "0.051, 0.3");
        }
        cell_fall (DELAY_2x2) {
          values ("0.032, 0.042", "0.052, 0.2");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        cell_rise (DELAY_2x2) {
          values ("0.031, 0.041", "0.051, 0.25");
        }
        cell_fall (DELAY_2x2) {
          values ("0.032, 0.042", "0.052, 0.35");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.006");
        }
        fall_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.004");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.09");
        }
        fall_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.09");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.007");
        }
        fall_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.005");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.006");
        }
        fall_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.009");
        }
      }
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.005;
    }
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
      direction : "internal";
      internal_node : "EN0";
    }
    pin (EN1) {
      direction : "internal";
      internal_node : "EN1";
    }
    pin (X) {
      direction : "output";
      state_function : "(A0&EN0)|(A1&EN1)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          values ("0.031, 0.041", "0.051, 0.15");
        }
        cell_fall (DELAY_2x2) {
          values ("0.032, 0.042", "0.052, 0.16");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          values ("0.031, 0.041", "0.051, 0.9");
        }
        cell_fall (DELAY_2x2) {
          values ("0.032, 0.042", "0.052, 0.9");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.012");
        }
        fall_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.03");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.09");
        }
        fall_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.09");
        }
      }
    }
    pin (A0) {
      clock : true;
      direction : "input";
      capacitance : 0.0075;
    }
    pin (A1) {
      clock : true;
      direction : "input";
      capacitance : 0.007;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.002;
    }
  }
}
