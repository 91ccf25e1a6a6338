/* Test library for flop_clock: constraint tables on a one-point and a two-point CK axis, one with its axes in
   the other order, and a hold table left out */
library (tables) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  voltage_map (PREF, 1.05);
  voltage_map (NREF, 0.15);
  lu_table_template (constraint_1x1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.1");
    index_2 ("0.1");
  }
  lu_table_template (constraint_2x1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.1, 1");
    index_2 ("0.1");
  }
  lu_table_template (constraint_swapped) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.5");
    index_2 ("0.1, 1");
  }
  cell (ec_edfsq) {
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_1x1) {
          values ("0.0683594");
        }
        fall_constraint (constraint_1x1) {
          values ("0.167969");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x1) {
          values ("-0.04", \
"0.14");
        }
      }
    }
    pin (SN) {
      direction : "input";
      timing () {
        related_pin : "CK";
        timing_type : recovery_rising;
        rise_constraint (constraint_swapped) {
          values ("0.1, 0.19", \
"0.145, 0.235");
        }
      }
    }
  }
  cell (ec_cdfrq) {
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_1x1) {
          values ("-0.13");
        }
        fall_constraint (constraint_1x1) {
          values ("-0.12");
        }
      }
    }
    pin (DN) {
      direction : "input";
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_1x1) {
          values ("-0.14");
        }
        fall_constraint (constraint_1x1) {
          values ("-0.11");
        }
      }
    }
  }
}
