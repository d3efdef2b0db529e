/* Small Liberty of CKG_X1, CKMUX2_X1 and MUX2_CASE at tt in the shape that the
   characteriser writes with split side states: a default group beside groups with
   when, and input pin groups with when on states where the output holds. At slew
   0.0966 ns and load 0.0234 pF:
   CKG_X1 GCLK from CLK has cell_rise 0.19 ns in the default and GATE groups and
   cell_fall 0.21 ns in the default and !GATE groups, 0.18 ns with GATE. Its power
   groups give rise 0.004 pJ and fall 0.016 pJ by default, rise 0.004 pJ and fall
   0.006 pJ with GATE, and fall 0.016 pJ with !GATE. The CLK pin group with !GATE
   gives rise 0.009 pJ and fall 0.0075 pJ. GATE setup and hold are those of
   clock_tt.lib.
   CKMUX2_X1 is the clock multiplexer with enables EN0 and EN1. X from A0 has
   cell_rise 0.15 ns, cell_fall 0.16 ns, rise_power 0.012 pJ and fall_power 0.03 pJ.
   The A0 pin groups name the enables and hold only with EN0 low.
   MUX2_CASE is a plain multiplexer with an arc from S. X from A0 has cell_rise
   0.18 ns and cell_fall 0.2 ns in its default group. Its power groups give rise
   0.0065 pJ and fall 0.0045 pJ by default, 0.005 pJ and 0.003 pJ with !A1&!S, and
   0.006 pJ and 0.004 pJ with A1&!S.
   X from S has cell_rise 0.3 ns (!A0&A1) and cell_fall 0.35 ns (A0&!A1) at most.
   Its power groups give rise 0.015 pJ and fall 0.013 pJ by default, 0.014 pJ and
   0.012 pJ with !A0&A1, and 0.006 pJ and 0.009 pJ with A0&!A1. The input pin
   groups of A0, A1 and S each give 0.0005 pJ to 0.0008 pJ, and GATE's are not read. */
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
  power_lut_template (PIN_POWER_7x1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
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
        rise_transition (DELAY_2x2) {
          values ("0.021, 0.031", "0.041, 0.09");
        }
        cell_fall (DELAY_2x2) {
          values ("0.032, 0.042", "0.052, 0.21");
        }
        fall_transition (DELAY_2x2) {
          values ("0.022, 0.032", "0.042, 0.08");
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_cond : "GATE == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "GATE";
        cell_rise (DELAY_2x2) {
          values ("0.031, 0.041", "0.051, 0.19");
        }
        rise_transition (DELAY_2x2) {
          values ("0.021, 0.031", "0.041, 0.09");
        }
        cell_fall (DELAY_2x2) {
          values ("0.032, 0.042", "0.052, 0.18");
        }
        fall_transition (DELAY_2x2) {
          values ("0.022, 0.032", "0.042, 0.07");
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_cond : "GATE == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!GATE";
        cell_fall (DELAY_2x2) {
          values ("0.032, 0.042", "0.052, 0.21");
        }
        fall_transition (DELAY_2x2) {
          values ("0.022, 0.032", "0.042, 0.08");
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
      internal_power () {
        related_pin : "CLK";
        when : "GATE";
        rise_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.004");
        }
        fall_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.006");
        }
      }
      internal_power () {
        related_pin : "CLK";
        when : "!GATE";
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
      rise_capacitance : 0.0051;
      fall_capacitance : 0.0049;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (PULSE_WIDTH_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.21, 0.6, 1.1, 2.1");
        }
        fall_constraint (PULSE_WIDTH_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.17, 0.5, 1.0, 2.0");
        }
      }
      internal_power () {
        when : "!GATE";
        rise_power (PIN_POWER_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0088, 0.009, 0.0092, 0.0095, 0.01, 0.011, 0.013");
        }
        fall_power (PIN_POWER_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0073, 0.0075, 0.0077, 0.008, 0.0085, 0.0095, 0.0115");
        }
      }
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
      internal_power () {
        when : "!CLK";
        rise_power (PIN_POWER_7x1) {
          values ("0.0011, 0.0012, 0.0013, 0.0015, 0.0018, 0.0024, 0.0036");
        }
        fall_power (PIN_POWER_7x1) {
          values ("0.0009, 0.001, 0.0011, 0.0013, 0.0016, 0.0022, 0.0034");
        }
      }
      internal_power () {
        when : "CLK&!GCLK";
        rise_power (PIN_POWER_7x1) {
          values ("0.0004, 0.0005, 0.0006, 0.0008, 0.0011, 0.0017, 0.0029");
        }
        fall_power (PIN_POWER_7x1) {
          values ("0.0004, 0.0005, 0.0006, 0.0008, 0.0011, 0.0017, 0.0029");
        }
      }
      internal_power () {
        when : "CLK&GCLK";
        rise_power (PIN_POWER_7x1) {
          values ("0.0004, 0.0005, 0.0006, 0.0008, 0.0011, 0.0017, 0.0029");
        }
        fall_power (PIN_POWER_7x1) {
          values ("0.0004, 0.0005, 0.0006, 0.0008, 0.0011, 0.0017, 0.0029");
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
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          values ("0.031, 0.041", "0.051, 0.29");
        }
        cell_fall (DELAY_2x2) {
          values ("0.032, 0.042", "0.052, 0.34");
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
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
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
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
          values ("0.001, 0.002", "0.003, 0.0065");
        }
        fall_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.0045");
        }
      }
      internal_power () {
        related_pin : "A0";
        when : "!A1&!S";
        rise_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.005");
        }
        fall_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.003");
        }
      }
      internal_power () {
        related_pin : "A0";
        when : "A1&!S";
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
        rise_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.015");
        }
        fall_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.013");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.014");
        }
        fall_power (POWER_2x2) {
          values ("0.001, 0.002", "0.003, 0.012");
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
      internal_power () {
        when : "A1&S";
        rise_power (PIN_POWER_7x1) {
          values ("0.0004, 0.0005, 0.0006, 0.0008, 0.0011, 0.0017, 0.0029");
        }
        fall_power (PIN_POWER_7x1) {
          values ("0.0005, 0.0006, 0.0007, 0.0009, 0.0012, 0.0018, 0.003");
        }
      }
      internal_power () {
        when : "!A1&S";
        rise_power (PIN_POWER_7x1) {
          values ("0.0005, 0.0006, 0.0007, 0.0009, 0.0012, 0.0018, 0.003");
        }
        fall_power (PIN_POWER_7x1) {
          values ("0.0004, 0.0005, 0.0006, 0.0008, 0.0011, 0.0017, 0.0029");
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.003;
      internal_power () {
        when : "A0&!S";
        rise_power (PIN_POWER_7x1) {
          values ("0.0004, 0.0005, 0.0006, 0.0008, 0.0011, 0.0017, 0.0029");
        }
        fall_power (PIN_POWER_7x1) {
          values ("0.0005, 0.0006, 0.0007, 0.0009, 0.0012, 0.0018, 0.003");
        }
      }
      internal_power () {
        when : "!A0&!S";
        rise_power (PIN_POWER_7x1) {
          values ("0.0005, 0.0006, 0.0007, 0.0009, 0.0012, 0.0018, 0.003");
        }
        fall_power (PIN_POWER_7x1) {
          values ("0.0004, 0.0005, 0.0006, 0.0008, 0.0011, 0.0017, 0.0029");
        }
      }
    }
    pin (S) {
      direction : "input";
      capacitance : 0.005;
      internal_power () {
        when : "A0&A1";
        rise_power (PIN_POWER_7x1) {
          values ("0.0006, 0.0007, 0.0008, 0.001, 0.0013, 0.0019, 0.0031");
        }
        fall_power (PIN_POWER_7x1) {
          values ("0.0007, 0.0008, 0.0009, 0.0011, 0.0014, 0.002, 0.0032");
        }
      }
      internal_power () {
        when : "!A0&!A1";
        rise_power (PIN_POWER_7x1) {
          values ("0.0006, 0.0007, 0.0008, 0.001, 0.0013, 0.0019, 0.0031");
        }
        fall_power (PIN_POWER_7x1) {
          values ("0.0007, 0.0008, 0.0009, 0.0011, 0.0014, 0.002, 0.0032");
        }
      }
    }
  }
  cell (CKMUX2_X1) {
    area : 19.9584;
    dont_use : true;
    cell_leakage_power : 610;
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
      internal_power () {
        when : "!EN0&!EN1&!S";
        rise_power (PIN_POWER_7x1) {
          values ("0.0026, 0.0026, 0.0026, 0.0026, 0.0026, 0.0026, 0.0026");
        }
        fall_power (PIN_POWER_7x1) {
          values ("0.014, 0.014, 0.014, 0.014, 0.014, 0.014, 0.014");
        }
      }
      internal_power () {
        when : "!EN0&EN1";
        rise_power (PIN_POWER_7x1) {
          values ("-0.0011, -0.0011, -0.0011, -0.0011, -0.0011, -0.0011, -0.0011");
        }
        fall_power (PIN_POWER_7x1) {
          values ("0.006, 0.006, 0.006, 0.006, 0.006, 0.006, 0.006");
        }
      }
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
