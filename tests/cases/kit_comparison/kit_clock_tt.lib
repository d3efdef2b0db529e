/* Small Liberty in the form of the kit's, with sg13g2_lgcp_1 and sg13g2_mux2_1 at tt,
   for the kit comparison's tests. At slew 0.0966 ns and load 0.0234 pF:
   sg13g2_lgcp_1 CLK to GCLK has cell_rise 0.17 ns, cell_fall 0.15 ns, rise_power
   0.009 pJ and fall_power 0.005 pJ. Its CLK pin has one power group without when,
   over the slew alone as the kit writes it, with rise_power 0.007 pJ and
   fall_power 0.0085 pJ. At both constraint slews 0.0186 ns, GATE hold has rise
   -0.01 ns over fall -0.04 ns, and setup has fall 0.08 ns over rise 0.05 ns.
   The hold group comes first, as in the kit. GATE's power groups, with !CLK and
   without when, are not read.
   sg13g2_mux2_1 A0 to X has cell_rise 0.2 ns, cell_fall 0.24 ns, rise_power 0.009 pJ
   and fall_power 0.008 pJ. S to X has three groups: the first holds the larger
   cell_fall (0.27 ns), the last the larger cell_rise (0.26 ns). Of its three power
   groups the second holds the larger rise_power (0.01 pJ), the first the larger
   fall_power (0.011 pJ). The S pin has power groups with (A0 * A1) and
   (!A0 * !A1) and one without when, whose rise_power is 0.002 pJ and fall_power
   0.003 pJ. */
library (kit_case_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636");
    index_2 ("0.0186, 0.51636");
  }
  power_lut_template (POWER_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  power_lut_template (passive_POWER_2x1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966");
  }
  lu_table_template (DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  cell (sg13g2_lgcp_1) {
    area : 27.216;
    cell_leakage_power : 390;
    clock_gating_integrated_cell : "latch_posedge";
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L ,\
               L H : - : H ,\
               H - : - : N ";
    }
    pin (int_GATE) {
      direction : "internal";
      internal_node : "int_GATE";
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : "output";
      state_function : "CLK * int_GATE";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        cell_rise (DELAY_2x2) {
          values ("0.031, 0.041", "0.051, 0.17");
        }
        cell_fall (DELAY_2x2) {
          values ("0.032, 0.042", "0.052, 0.15");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.009");
        }
        fall_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.005");
        }
      }
    }
    pin (CLK) {
      clock : true;
      clock_gate_clock_pin : true;
      direction : "input";
      capacitance : 0.005;
      internal_power () {
        rise_power (passive_POWER_2x1) {
          index_1 ("0.0186, 0.0966");
          values ("0.0068, 0.007");
        }
        fall_power (passive_POWER_2x1) {
          index_1 ("0.0186, 0.0966");
          values ("0.0082, 0.0085");
        }
      }
    }
    pin (GATE) {
      clock_gate_enable_pin : true;
      direction : "input";
      capacitance : 0.0023;
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          values ("-0.01, -0.013", "-0.15, -0.1");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("-0.04, 0.079", "-0.12, -0.012");
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          values ("0.05, 0.046", "0.21, 0.15");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("0.08, -0.057", "0.17, 0.053");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_POWER_2x1) {
          values ("0.0019, 0.002");
        }
        fall_power (passive_POWER_2x1) {
          values ("0.0019, 0.002");
        }
      }
      internal_power () {
        rise_power (passive_POWER_2x1) {
          values ("0.0001, 0.0002");
        }
        fall_power (passive_POWER_2x1) {
          values ("0.0001, 0.0002");
        }
      }
    }
  }
  cell (sg13g2_mux2_1) {
    area : 18.144;
    cell_leakage_power : 246;
    pin (X) {
      direction : "output";
      function : "(!S*A0)+(S*A1)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          values ("0.031, 0.041", "0.051, 0.2");
        }
        cell_fall (DELAY_2x2) {
          values ("0.032, 0.042", "0.052, 0.24");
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
        when : "(!A0 * A1)";
        cell_rise (DELAY_2x2) {
          values ("0.031, 0.041", "0.051, 0.21");
        }
        cell_fall (DELAY_2x2) {
          values ("0.032, 0.042", "0.052, 0.27");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          values ("0.031, 0.041", "0.051, 0.22");
        }
        cell_fall (DELAY_2x2) {
          values ("0.032, 0.042", "0.052, 0.25");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(A0 * !A1)";
        cell_rise (DELAY_2x2) {
          values ("0.031, 0.041", "0.051, 0.26");
        }
        cell_fall (DELAY_2x2) {
          values ("0.032, 0.042", "0.052, 0.23");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.009");
        }
        fall_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.008");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "(A0 * !A1)";
        rise_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.009");
        }
        fall_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.011");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "(!A0 * A1)";
        rise_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.01");
        }
        fall_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.008");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.0095");
        }
        fall_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.0105");
        }
      }
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0028;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0029;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.005;
      internal_power () {
        when : "(A0 * A1)";
        rise_power (passive_POWER_2x1) {
          values ("0.0004, 0.0005");
        }
        fall_power (passive_POWER_2x1) {
          values ("0.0005, 0.0006");
        }
      }
      internal_power () {
        when : "(!A0 * !A1)";
        rise_power (passive_POWER_2x1) {
          values ("0.0006, 0.0007");
        }
        fall_power (passive_POWER_2x1) {
          values ("0.0007, 0.0008");
        }
      }
      internal_power () {
        rise_power (passive_POWER_2x1) {
          values ("0.0019, 0.002");
        }
        fall_power (passive_POWER_2x1) {
          values ("0.0028, 0.003");
        }
      }
    }
  }
}
