/* Written by python3 tests/cases/datasheet/write_stand_in.py */
/* Stand-in for the characteriser's Liberty at tt, a test case of the datasheet.
   Its tables follow an RC rule over the design-point load, and the constraints
   of the latch and the flip-flop a linear rule over the two slews, not a
   simulation. cell_leakage_power is VDD times the tail current of the case
   values.csv, for CML_DFF times both tail currents. */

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
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.08, 0.32");
    index_2 ("0.01, 0.08, 0.32");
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

  cell (CML_DLAT) {
    area : 141.5232;
    cell_leakage_power : 114619.8;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0056;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.021500, 0.025000, 0.037000", \
            "0.028500, 0.032000, 0.044000", \
            "0.052500, 0.056000, 0.068000" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.023500, 0.027000, 0.039000", \
            "0.030500, 0.034000, 0.046000", \
            "0.054500, 0.058000, 0.070000" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.009700, -0.011100, -0.015900", \
            "-0.006200, -0.007600, -0.012400", \
            "0.005800, 0.004400, -0.000400" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.011700, -0.013100, -0.017900", \
            "-0.008200, -0.009600, -0.014400", \
            "0.003800, 0.002400, -0.002400" \
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 0.0057;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.0121;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (GATE_N) {
      direction : input;
      capacitance : 0.0133;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.01;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "D";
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
        related_pin : "D";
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
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.033084, 0.041691, 0.056036, 0.084727, 0.142108", \
            "0.039084, 0.047691, 0.062036, 0.090727, 0.148108", \
            "0.048084, 0.056691, 0.071036, 0.099727, 0.157108", \
            "0.060084, 0.068691, 0.083036, 0.111727, 0.169108", \
            "0.090084, 0.098691, 0.113036, 0.141727, 0.199108" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.035084, 0.043691, 0.058036, 0.086727, 0.144108", \
            "0.041084, 0.049691, 0.064036, 0.092727, 0.150108", \
            "0.050084, 0.058691, 0.073036, 0.101727, 0.159108", \
            "0.062084, 0.070691, 0.085036, 0.113727, 0.171108", \
            "0.092084, 0.100691, 0.115036, 0.143727, 0.201108" \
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
        related_pin : "GATE";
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
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.01;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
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
        related_pin : "D";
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
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.037084, 0.045691, 0.060036, 0.088727, 0.146108", \
            "0.043084, 0.051691, 0.066036, 0.094727, 0.152108", \
            "0.052084, 0.060691, 0.075036, 0.103727, 0.161108", \
            "0.064084, 0.072691, 0.087036, 0.115727, 0.173108", \
            "0.094084, 0.102691, 0.117036, 0.145727, 0.203108" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.034084, 0.042691, 0.057036, 0.085727, 0.143108", \
            "0.040084, 0.048691, 0.063036, 0.091727, 0.149108", \
            "0.049084, 0.057691, 0.072036, 0.100727, 0.158108", \
            "0.061084, 0.069691, 0.084036, 0.112727, 0.170108", \
            "0.091084, 0.099691, 0.114036, 0.142727, 0.200108" \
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
        related_pin : "GATE";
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
      capacitance : 0.012;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }

  cell (CML_DFF) {
    area : 243.1296;
    cell_leakage_power : 230684.6;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0048;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.017600, 0.020400, 0.030000", \
            "0.026000, 0.028800, 0.038400", \
            "0.054800, 0.057600, 0.067200" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.014600, 0.017400, 0.027000", \
            "0.023000, 0.025800, 0.035400", \
            "0.051800, 0.054600, 0.064200" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.008900, -0.011000, -0.018200", \
            "-0.006100, -0.008200, -0.015400", \
            "0.003500, 0.001400, -0.005800" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.005900, -0.008000, -0.015200", \
            "-0.003100, -0.005200, -0.012400", \
            "0.006500, 0.004400, -0.002800" \
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 0.0049;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.0262;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLK_N) {
      direction : input;
      capacitance : 0.0271;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.01;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.041584, 0.050191, 0.064536, 0.093227, 0.150608", \
            "0.048584, 0.057191, 0.071536, 0.100227, 0.157608", \
            "0.059084, 0.067691, 0.082036, 0.110727, 0.168108", \
            "0.073084, 0.081691, 0.096036, 0.124727, 0.182108", \
            "0.108084, 0.116691, 0.131036, 0.159727, 0.217108" \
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
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.044584, 0.053191, 0.067536, 0.096227, 0.153608", \
            "0.051584, 0.060191, 0.074536, 0.103227, 0.160608", \
            "0.062084, 0.070691, 0.085036, 0.113727, 0.171108", \
            "0.076084, 0.084691, 0.099036, 0.127727, 0.185108", \
            "0.111084, 0.119691, 0.134036, 0.162727, 0.220108" \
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
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "-0.0010400, -0.0032000, -0.0068000, -0.0140000, -0.0284000", \
            "-0.0010400, -0.0032000, -0.0068000, -0.0140000, -0.0284000", \
            "-0.0010400, -0.0032000, -0.0068000, -0.0140000, -0.0284000", \
            "-0.0010400, -0.0032000, -0.0068000, -0.0140000, -0.0284000", \
            "-0.0010400, -0.0032000, -0.0068000, -0.0140000, -0.0284000" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "-0.0012400, -0.0034000, -0.0070000, -0.0142000, -0.0286000", \
            "-0.0012400, -0.0034000, -0.0070000, -0.0142000, -0.0286000", \
            "-0.0012400, -0.0034000, -0.0070000, -0.0142000, -0.0286000", \
            "-0.0012400, -0.0034000, -0.0070000, -0.0142000, -0.0286000", \
            "-0.0012400, -0.0034000, -0.0070000, -0.0142000, -0.0286000" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.01;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.039584, 0.048191, 0.062536, 0.091227, 0.148608", \
            "0.046584, 0.055191, 0.069536, 0.098227, 0.155608", \
            "0.057084, 0.065691, 0.080036, 0.108727, 0.166108", \
            "0.071084, 0.079691, 0.094036, 0.122727, 0.180108", \
            "0.106084, 0.114691, 0.129036, 0.157727, 0.215108" \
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
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.042584, 0.051191, 0.065536, 0.094227, 0.151608", \
            "0.049584, 0.058191, 0.072536, 0.101227, 0.158608", \
            "0.060084, 0.068691, 0.083036, 0.111727, 0.169108", \
            "0.074084, 0.082691, 0.097036, 0.125727, 0.183108", \
            "0.109084, 0.117691, 0.132036, 0.160727, 0.218108" \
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
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "-0.0011400, -0.0033000, -0.0069000, -0.0141000, -0.0285000", \
            "-0.0011400, -0.0033000, -0.0069000, -0.0141000, -0.0285000", \
            "-0.0011400, -0.0033000, -0.0069000, -0.0141000, -0.0285000", \
            "-0.0011400, -0.0033000, -0.0069000, -0.0141000, -0.0285000", \
            "-0.0011400, -0.0033000, -0.0069000, -0.0141000, -0.0285000" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "-0.0013400, -0.0035000, -0.0071000, -0.0143000, -0.0287000", \
            "-0.0013400, -0.0035000, -0.0071000, -0.0143000, -0.0287000", \
            "-0.0013400, -0.0035000, -0.0071000, -0.0143000, -0.0287000", \
            "-0.0013400, -0.0035000, -0.0071000, -0.0143000, -0.0287000", \
            "-0.0013400, -0.0035000, -0.0071000, -0.0143000, -0.0287000" \
          );
        }
      }
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.024;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
}
