library (gudrel_typ_1p20V_25C) {
  comment : "Setup and hold to PRE rising are taken with each rail driving an extracted sg13g2_inv_1 and 1 fF. A trial passes when the glitch at the inverter on the rail that stays high is within 5% of VDD of a run with 2 ns of setup, and the falling rail is no more than 10% slower.";
  time_unit : "1ns";
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.08, 0.5");
    index_2 ("0.01, 0.08, 0.5");
  }
  cell (gu_tgedcvsl_xor2) {
    pin (A) {
      direction : input;
      timing () {
        related_pin : "PRE";
        timing_type : hold_rising;
        fall_constraint (constraint_3x3) {
          values ("-0.3, -0.3, -0.3", "-0.3, -0.3, -0.3", "-0.3, -0.3, -0.3");
        }
      }
      timing () {
        related_pin : "PRE";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.011, 0.012, 0.013", "0.021, 0.0324, 0.023", "0.031, 0.032, 0.033");
        }
      }
    }
    pin (A_N) {
      direction : input;
      timing () {
        related_pin : "PRE";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.111, 0.112, 0.113", "0.121, 0.0411, 0.123", "0.131, 0.132, 0.133");
        }
      }
    }
  }
}
