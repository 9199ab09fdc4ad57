/* Written by python3 tests/cases/datasheet/write_stand_in.py */
/* Stand-in for the characteriser's Liberty at tt, a test case of the datasheet.
   Its tables follow an RC rule over the design-point load, not a simulation,
   and cell_leakage_power is VDD times the tail current of the case values.csv. */

library (quelm_tt_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);

  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);

  input_threshold_pct_rise : 83.3333;
  input_threshold_pct_fall : 83.3333;
  output_threshold_pct_rise : 83.3333;
  output_threshold_pct_fall : 83.3333;
  slew_lower_threshold_pct_rise : 73.3333;
  slew_lower_threshold_pct_fall : 73.3333;
  slew_upper_threshold_pct_rise : 93.3333;
  slew_upper_threshold_pct_fall : 93.3333;

  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
    index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
    index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
  }

  cell (CML_BUF_X1) {
    area : 58.0608;
    cell_leakage_power : 116110.3;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.005;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.005;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.022084, 0.030691, 0.045036, 0.073727, 0.131108", \
            "0.026084, 0.034691, 0.049036, 0.077727, 0.135108", \
            "0.032084, 0.040691, 0.055036, 0.083727, 0.141108", \
            "0.040084, 0.048691, 0.063036, 0.091727, 0.149108", \
            "0.060084, 0.068691, 0.083036, 0.111727, 0.169108" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.022584, 0.031191, 0.045536, 0.074227, 0.131608", \
            "0.027584, 0.036191, 0.050536, 0.079227, 0.136608", \
            "0.035084, 0.043691, 0.058036, 0.086727, 0.144108", \
            "0.045084, 0.053691, 0.068036, 0.096727, 0.154108", \
            "0.070084, 0.078691, 0.093036, 0.121727, 0.179108" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.041167, 0.058381, 0.087072, 0.144454, 0.259217", \
            "0.043167, 0.060381, 0.089072, 0.146454, 0.261217", \
            "0.046167, 0.063381, 0.092072, 0.149454, 0.264217", \
            "0.050167, 0.067381, 0.096072, 0.153454, 0.268217", \
            "0.060167, 0.077381, 0.106072, 0.163454, 0.278217" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.041167, 0.058381, 0.087072, 0.144454, 0.259217", \
            "0.043167, 0.060381, 0.089072, 0.146454, 0.261217", \
            "0.046167, 0.063381, 0.092072, 0.149454, 0.264217", \
            "0.050167, 0.067381, 0.096072, 0.153454, 0.268217", \
            "0.060167, 0.077381, 0.106072, 0.163454, 0.278217" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.000100, 0.000100, 0.000100, 0.000100, 0.000100", \
            "0.000100, 0.000100, 0.000100, 0.000100, 0.000100", \
            "0.000100, 0.000100, 0.000100, 0.000100, 0.000100", \
            "0.000100, 0.000100, 0.000100, 0.000100, 0.000100", \
            "0.000100, 0.000100, 0.000100, 0.000100, 0.000100" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.000100, 0.000100, 0.000100, 0.000100, 0.000100", \
            "0.000100, 0.000100, 0.000100, 0.000100, 0.000100", \
            "0.000100, 0.000100, 0.000100, 0.000100, 0.000100", \
            "0.000100, 0.000100, 0.000100, 0.000100, 0.000100", \
            "0.000100, 0.000100, 0.000100, 0.000100, 0.000100" \
          );
        }
      }
    }
    pin (X_N) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.022584, 0.031191, 0.045536, 0.074227, 0.131608", \
            "0.027584, 0.036191, 0.050536, 0.079227, 0.136608", \
            "0.035084, 0.043691, 0.058036, 0.086727, 0.144108", \
            "0.045084, 0.053691, 0.068036, 0.096727, 0.154108", \
            "0.070084, 0.078691, 0.093036, 0.121727, 0.179108" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.022084, 0.030691, 0.045036, 0.073727, 0.131108", \
            "0.026084, 0.034691, 0.049036, 0.077727, 0.135108", \
            "0.032084, 0.040691, 0.055036, 0.083727, 0.141108", \
            "0.040084, 0.048691, 0.063036, 0.091727, 0.149108", \
            "0.060084, 0.068691, 0.083036, 0.111727, 0.169108" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.041167, 0.058381, 0.087072, 0.144454, 0.259217", \
            "0.043167, 0.060381, 0.089072, 0.146454, 0.261217", \
            "0.046167, 0.063381, 0.092072, 0.149454, 0.264217", \
            "0.050167, 0.067381, 0.096072, 0.153454, 0.268217", \
            "0.060167, 0.077381, 0.106072, 0.163454, 0.278217" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.041167, 0.058381, 0.087072, 0.144454, 0.259217", \
            "0.043167, 0.060381, 0.089072, 0.146454, 0.261217", \
            "0.046167, 0.063381, 0.092072, 0.149454, 0.264217", \
            "0.050167, 0.067381, 0.096072, 0.153454, 0.268217", \
            "0.060167, 0.077381, 0.106072, 0.163454, 0.278217" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.000100, 0.000100, 0.000100, 0.000100, 0.000100", \
            "0.000100, 0.000100, 0.000100, 0.000100, 0.000100", \
            "0.000100, 0.000100, 0.000100, 0.000100, 0.000100", \
            "0.000100, 0.000100, 0.000100, 0.000100, 0.000100", \
            "0.000100, 0.000100, 0.000100, 0.000100, 0.000100" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.000100, 0.000100, 0.000100, 0.000100, 0.000100", \
            "0.000100, 0.000100, 0.000100, 0.000100, 0.000100", \
            "0.000100, 0.000100, 0.000100, 0.000100, 0.000100", \
            "0.000100, 0.000100, 0.000100, 0.000100, 0.000100", \
            "0.000100, 0.000100, 0.000100, 0.000100, 0.000100" \
          );
        }
      }
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.005;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }

  cell (CML_BIAS) {
    area : 47.1744;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (IREF) {
      direction : input;
      capacitance : 0.005;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBN) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
}
