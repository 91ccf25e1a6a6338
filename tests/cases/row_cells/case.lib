library (case) {
  cell (case_inv) {
    area : 2;
    cell_leakage_power : 10;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.1, 0.3", "0.2, 0.4");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.1, 0.3", "0.2, 0.4");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.1, 0.3", "0.2, 0.4");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.1, 0.3", "0.2, 0.4");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.004, 0.004", "0.004, 0.004");
        }
        fall_power (energy_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("-0.001, -0.001", "-0.001, -0.001");
        }
      }
    }
  }
  cell (case_short) {
    area : 2;
    cell_leakage_power : 10;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.1, 0.3");
        }
      }
    }
  }
}
