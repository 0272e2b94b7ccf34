/* Two cells of the library with hand-picked 3x3 tables. Each middle entry and each constraint table's greatest
   entry, not always in the same corner, differs from all others, so a value taken from the wrong place is seen. */
library (gudrel_case_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25.0;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25.0;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.08, 0.5");
    index_2 ("0.001, 0.012, 0.06");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.08, 0.5");
    index_2 ("0.01, 0.08, 0.5");
  }
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.08, 0.5");
    index_2 ("0.001, 0.012, 0.06");
  }

  cell (gu_c2_x1) {
    area : 14.515;
    leakage_power () {
      value : 21.7;
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
               H H : - : H, \
               L H : - : N, \
               H L : - : N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0022;
    }
    pin (Q) {
      direction : output;
      internal_node : "IQ";
      state_function : "IQ";
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          values ("0.0021, 0.0022, 0.0025", \
                  "0.0023, 0.0024, 0.0027", \
                  "0.0031, 0.0032, 0.0035");
        }
        fall_power (power_3x3) {
          values ("0.0019, 0.0020, 0.0023", \
                  "0.0021, 0.0022, 0.0025", \
                  "0.0029, 0.0030, 0.0033");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.061, 0.083, 0.152", \
                  "0.072, 0.0951, 0.164", \
                  "0.118, 0.141, 0.209");
        }
        rise_transition (delay_3x3) {
          values ("0.021, 0.048, 0.171", \
                  "0.034, 0.0613, 0.183", \
                  "0.087, 0.112, 0.231");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.001, 0.012, 0.06");
          values ("0.052, 0.071, 0.133", \
                  "0.063, 0.0824, 0.145", \
                  "0.104, 0.126, 0.187");
        }
        fall_transition (delay_3x3) {
          values ("0.018, 0.041, 0.152", \
                  "0.029, 0.0532, 0.164", \
                  "0.076, 0.098, 0.207");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.067, 0.089, 0.158", \
                  "0.078, 0.1017, 0.171", \
                  "0.124, 0.147, 0.216");
        }
        rise_transition (delay_3x3) {
          values ("0.021, 0.048, 0.171", \
                  "0.034, 0.0613, 0.183", \
                  "0.087, 0.112, 0.231");
        }
        cell_fall (delay_3x3) {
          values ("0.058, 0.077, 0.139", \
                  "0.069, 0.0893, 0.151", \
                  "0.110, 0.132, 0.194");
        }
        fall_transition (delay_3x3) {
          values ("0.018, 0.041, 0.152", \
                  "0.029, 0.0532, 0.164", \
                  "0.076, 0.098, 0.207");
        }
      }
    }
  }

  cell (gu_tgedcvsl_xor2) {
    area : 63.504;
    leakage_power () {
      when : "!PRE";
      value : 38.2;
    }
    leakage_power () {
      when : "PRE";
      value : 35.9;
    }
    pin (PRE) {
      direction : input;
      capacitance : 0.0034;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0018;
      timing () {
        related_pin : "PRE";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.031, 0.038, 0.0734", \
                  "0.026, 0.0467, 0.066", \
                  "0.012, 0.019, 0.052");
        }
      }
      timing () {
        related_pin : "PRE";
        timing_type : hold_rising;
        fall_constraint (constraint_3x3) {
          values ("0.017, 0.024, 0.0583", \
                  "0.011, 0.0213, 0.052", \
                  "0.004, 0.009, 0.041");
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0018;
      timing () {
        related_pin : "PRE";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.031, 0.038, 0.0729", \
                  "0.026, 0.0471, 0.066", \
                  "0.012, 0.019, 0.052");
        }
      }
      timing () {
        related_pin : "PRE";
        timing_type : hold_rising;
        fall_constraint (constraint_3x3) {
          values ("0.017, 0.024, 0.0586", \
                  "0.011, 0.0218, 0.052", \
                  "0.004, 0.009, 0.041");
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.0019;
      timing () {
        related_pin : "PRE";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.031, 0.038, 0.0716", \
                  "0.026, 0.0455, 0.066", \
                  "0.012, 0.019, 0.052");
        }
      }
      timing () {
        related_pin : "PRE";
        timing_type : hold_rising;
        fall_constraint (constraint_3x3) {
          values ("0.017, 0.024, 0.0579", \
                  "0.011, 0.0207, 0.052", \
                  "0.004, 0.009, 0.041");
        }
      }
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.0019;
      timing () {
        related_pin : "PRE";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.031, 0.038, 0.061", \
                  "0.026, 0.0462, 0.066", \
                  "0.012, 0.019, 0.0752");
        }
      }
      timing () {
        related_pin : "PRE";
        timing_type : hold_rising;
        fall_constraint (constraint_3x3) {
          values ("0.017, 0.024, 0.058", \
                  "0.011, 0.0209, 0.052", \
                  "0.0611, 0.009, 0.041");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!(PRE & ((A & B) | (A_N & B_N)))";
      timing () {
        related_pin : "PRE";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.048, 0.066, 0.128", \
                  "0.057, 0.0736, 0.139", \
                  "0.096, 0.114, 0.181");
        }
        rise_transition (delay_3x3) {
          values ("0.019, 0.044, 0.161", \
                  "0.031, 0.0571, 0.174", \
                  "0.081, 0.105, 0.219");
        }
        cell_fall (delay_3x3) {
          values ("0.081, 0.101, 0.177", \
                  "0.093, 0.1142, 0.189", \
                  "0.139, 0.161, 0.238");
        }
        fall_transition (delay_3x3) {
          values ("0.024, 0.052, 0.183", \
                  "0.037, 0.0655, 0.196", \
                  "0.091, 0.118, 0.244");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!(PRE & ((A & B_N) | (A_N & B)))";
      timing () {
        related_pin : "PRE";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.048, 0.066, 0.128", \
                  "0.057, 0.0741, 0.139", \
                  "0.096, 0.114, 0.181");
        }
        rise_transition (delay_3x3) {
          values ("0.019, 0.044, 0.161", \
                  "0.031, 0.0571, 0.174", \
                  "0.081, 0.105, 0.219");
        }
        cell_fall (delay_3x3) {
          values ("0.081, 0.101, 0.177", \
                  "0.093, 0.1158, 0.189", \
                  "0.139, 0.161, 0.238");
        }
        fall_transition (delay_3x3) {
          values ("0.024, 0.052, 0.183", \
                  "0.037, 0.0655, 0.196", \
                  "0.091, 0.118, 0.244");
        }
      }
    }
  }
}
