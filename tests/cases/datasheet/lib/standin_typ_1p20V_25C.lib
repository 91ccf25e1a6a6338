/* Stand-in Liberty of the datasheet tests */
library (standin_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2");
    index_2 ("0.002, 0.01");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2");
    index_2 ("0.002, 0.01");
  }
  cell (st_andn) {
    area : 4.8384;
    cell_leakage_power : 20;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.002;
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "A & !B";
      max_capacitance : 0.05;
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.002, 0.01");
          values ("0.05, 0.08", \
"0.075, 0.12");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.002, 0.01");
          values ("0.04, 0.1", \
"0.06, 0.15");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.002, 0.01");
          values ("0.04, 0.07", \
"0.06, 0.105");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.002, 0.01");
          values ("0.03, 0.08", \
"0.045, 0.12");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.002, 0.01");
          values ("0.05, 0.08", \
"0.075, 0.12");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.002, 0.01");
          values ("0.04, 0.1", \
"0.06, 0.15");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.002, 0.01");
          values ("0.04, 0.07", \
"0.06, 0.105");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.002, 0.01");
          values ("0.03, 0.08", \
"0.045, 0.12");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.002, 0.01");
          values ("0.001, 0.002", \
"0.0015, 0.0025");
        }
        fall_power (energy_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.002, 0.01");
          values ("0.001, 0.002", \
"0.0015, 0.0025");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.002, 0.01");
          values ("0.001, 0.002", \
"0.0015, 0.0025");
        }
        fall_power (energy_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.002, 0.01");
          values ("0.001, 0.002", \
"0.0015, 0.0025");
        }
      }
    }
  }
  cell (st_bnda) {
    area : 4.8384;
    cell_leakage_power : 20;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.002;
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "!B & A";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.002, 0.01");
          values ("0.05, 0.08", \
"0.075, 0.12");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.002, 0.01");
          values ("0.04, 0.1", \
"0.06, 0.15");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.002, 0.01");
          values ("0.04, 0.07", \
"0.06, 0.105");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.002, 0.01");
          values ("0.03, 0.08", \
"0.045, 0.12");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.002, 0.01");
          values ("0.05, 0.08", \
"0.075, 0.12");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.002, 0.01");
          values ("0.04, 0.1", \
"0.06, 0.15");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.002, 0.01");
          values ("0.04, 0.07", \
"0.06, 0.105");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.002, 0.01");
          values ("0.03, 0.08", \
"0.045, 0.12");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.002, 0.01");
          values ("0.001, 0.002", \
"0.0015, 0.0025");
        }
        fall_power (energy_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.002, 0.01");
          values ("0.001, 0.002", \
"0.0015, 0.0025");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.002, 0.01");
          values ("0.001, 0.002", \
"0.0015, 0.0025");
        }
        fall_power (energy_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.002, 0.01");
          values ("0.001, 0.002", \
"0.0015, 0.0025");
        }
      }
    }
  }
}
