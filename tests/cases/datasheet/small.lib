/* Small Liberty case of the reader tests, with numbers that work by hand */

library (small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;

  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.03");
  }
  lu_table_template (delay_swapped) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.01, 0.03");
    index_2 ("0.1, 0.3");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.03");
  }
  power_lut_template (energy_slew) {
    variable_1 : input_transition_time;
    index_1 ("0.1, 0.3");
  }

  cell (BUF) {
    area : 2.5;
    cell_leakage_power : 1200;
    pin (A) {
      direction : input;
      capacitance : 0.004;
      internal_power () {
        rise_power (energy_slew) {
          values ("0.002, 0.004");
        }
      }
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ( \
            "1.0, 2.0", \
            "3.0, 5.0" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.5");
          values ("2.0, 3.0", "4.0, 6.0");
        }
        rise_transition (delay_2x2) {
          values ("0.1, 0.2", "0.1, 0.2");
        }
        fall_transition (delay_2x2) {
          values ("0.1, 0.3", "0.1, 0.3");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("0.01, 0.02", "0.03, 0.04");
        }
        fall_power (energy_2x2) {
          values ("0.02, 0.02", "0.02, 0.02");
        }
      }
    }
  }

  cell (BUF_SWAPPED) {
    area : 2.5;
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_swapped) {
          values ("1.0, 3.0", "2.0, 5.0");
        }
      }
    }
  }
}
