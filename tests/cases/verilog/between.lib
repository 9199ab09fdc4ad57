/* Case of the Verilog tests, the table point between the grid points */

library (case_between) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  lu_table_template (case_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.06, 0.16");
    index_2 ("0.005, 0.025");
  }

  cell (CML_BUF_X1) {
    area : 25.4016;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.005;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.005;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (case_delay) {
          index_1 ("0.06, 0.16");
          index_2 ("0.005, 0.025");
          values ( \
            "0.0400, 0.0600", \
            "0.0800, 0.1200" \
          );
        }
        rise_transition (case_delay) {
          index_1 ("0.06, 0.16");
          index_2 ("0.005, 0.025");
          values ( \
            "0.1000, 0.2000", \
            "0.3000, 0.4000" \
          );
        }
        cell_fall (case_delay) {
          index_1 ("0.06, 0.16");
          index_2 ("0.005, 0.025");
          values ( \
            "0.0500, 0.0900", \
            "0.0700, 0.1500" \
          );
        }
        fall_transition (case_delay) {
          index_1 ("0.06, 0.16");
          index_2 ("0.005, 0.025");
          values ( \
            "0.1000, 0.2000", \
            "0.3000, 0.4000" \
          );
        }
      }
    }
    pin (X_N) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (case_delay) {
          index_1 ("0.06, 0.16");
          index_2 ("0.005, 0.025");
          values ( \
            "0.0300, 0.0700", \
            "0.0500, 0.1100" \
          );
        }
        rise_transition (case_delay) {
          index_1 ("0.06, 0.16");
          index_2 ("0.005, 0.025");
          values ( \
            "0.1000, 0.2000", \
            "0.3000, 0.4000" \
          );
        }
        cell_fall (case_delay) {
          index_1 ("0.06, 0.16");
          index_2 ("0.005, 0.025");
          values ( \
            "0.0600, 0.0800", \
            "0.1000, 0.1400" \
          );
        }
        fall_transition (case_delay) {
          index_1 ("0.06, 0.16");
          index_2 ("0.005, 0.025");
          values ( \
            "0.1000, 0.2000", \
            "0.3000, 0.4000" \
          );
        }
      }
    }
  }

  cell (CML_BIAS) {
    area : 18.144;
    pin (IREF) {
      direction : input;
      capacitance : 0.05;
    }
    pin (VBN) {
      direction : output;
    }
  }
}
