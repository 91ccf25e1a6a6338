/* Test library for tsel_loaded: tables that are linear in every axis, so a value between or beyond the
   indices can be worked out by hand */
library (tables) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  voltage_map (PREF, 1.05);
  voltage_map (NREF, 0.15);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("0.003, 0.01, 0.03");
  }
  lu_table_template (constraint_swapped) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.5");
    index_2 ("1, 2");
  }
  lu_table_template (constraint_loaded) {
    variable_1 : related_out_total_output_net_capacitance;
    variable_2 : constrained_pin_transition;
    variable_3 : related_pin_transition;
    index_1 ("0.003, 0.03");
    index_2 ("0.05, 0.5");
    index_3 ("1, 2");
  }
  cell (tsel_pbuf) {
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
      timing () {
        related_pin : "PHI";
        timing_type : setup_rising;
        rise_constraint (constraint_loaded) {
          values ("1.355, 1.655", \
"1.58, 1.88", \
"1.625, 1.925", \
"1.85, 2.15");
        }
        fall_constraint (constraint_swapped) {
          values ("1.325, 1.625", \
"1.55, 1.85");
        }
      }
      timing () {
        related_pin : "PHI";
        timing_type : hold_rising;
        rise_constraint (constraint_swapped) {
          values ("-1.325, -1.625", \
"-1.55, -1.85");
        }
      }
    }
    pin (Y) {
      direction : "output";
      related_power_pin : "PREF";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "PHI";
        timing_type : falling_edge;
        cell_rise (delay_2x3) {
          values ("0.5, 0.64, 1.04", \
"0.7, 0.84, 1.24");
        }
        cell_fall (delay_2x3) {
          index_1 ("1, 3");
          values ("0.5, 0.64, 1.04", \
"0.9, 1.04, 1.44");
        }
        rise_transition (delay_2x3) {
          values ("0.5, 0.64", \
"0.7, 0.84, 1.24");
        }
        fall_transition (delay_none) {
          values ("0.5, 0.64, 1.04", \
"0.7, 0.84, 1.24");
        }
      }
    }
  }
}
