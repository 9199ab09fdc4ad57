/* Written by python3 tests/cases/datasheet/write_stand_in.py */
/* Stand-in for the characteriser's Liberty at ss, a test case of the datasheet.
   Its tables follow an RC rule over the design-point load, and the constraints
   of the latch and the flip-flop a linear rule over the two slews, not a
   simulation. cell_leakage_power is VDD times the tail current of the case
   values.csv, for CML_DFF times both tail currents. */

library (quelm_ss_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);

  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);

  input_threshold_pct_rise : 81.4815;
  input_threshold_pct_fall : 81.4815;
  output_threshold_pct_rise : 81.4815;
  output_threshold_pct_fall : 81.4815;
  slew_lower_threshold_pct_rise : 70.3704;
  slew_lower_threshold_pct_fall : 70.3704;
  slew_upper_threshold_pct_rise : 92.5926;
  slew_upper_threshold_pct_fall : 92.5926;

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
    cell_leakage_power : 97159.4;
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
            "0.024092, 0.033560, 0.049340, 0.080900, 0.144019", \
            "0.028092, 0.037560, 0.053340, 0.084900, 0.148019", \
            "0.034092, 0.043560, 0.059340, 0.090900, 0.154019", \
            "0.042092, 0.051560, 0.067340, 0.098900, 0.162019", \
            "0.062092, 0.071560, 0.087340, 0.118900, 0.182019" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.024592, 0.034060, 0.049840, 0.081400, 0.144519", \
            "0.029592, 0.039060, 0.054840, 0.086400, 0.149519", \
            "0.037092, 0.046560, 0.062340, 0.093900, 0.157019", \
            "0.047092, 0.056560, 0.072340, 0.103900, 0.167019", \
            "0.072092, 0.081560, 0.097340, 0.128900, 0.192019" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.045184, 0.064120, 0.095679, 0.158799, 0.285038", \
            "0.047184, 0.066120, 0.097679, 0.160799, 0.287038", \
            "0.050184, 0.069120, 0.100679, 0.163799, 0.290038", \
            "0.054184, 0.073120, 0.104679, 0.167799, 0.294038", \
            "0.064184, 0.083120, 0.114679, 0.177799, 0.304038" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.045184, 0.064120, 0.095679, 0.158799, 0.285038", \
            "0.047184, 0.066120, 0.097679, 0.160799, 0.287038", \
            "0.050184, 0.069120, 0.100679, 0.163799, 0.290038", \
            "0.054184, 0.073120, 0.104679, 0.167799, 0.294038", \
            "0.064184, 0.083120, 0.114679, 0.177799, 0.304038" \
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
            "0.024592, 0.034060, 0.049840, 0.081400, 0.144519", \
            "0.029592, 0.039060, 0.054840, 0.086400, 0.149519", \
            "0.037092, 0.046560, 0.062340, 0.093900, 0.157019", \
            "0.047092, 0.056560, 0.072340, 0.103900, 0.167019", \
            "0.072092, 0.081560, 0.097340, 0.128900, 0.192019" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.024092, 0.033560, 0.049340, 0.080900, 0.144019", \
            "0.028092, 0.037560, 0.053340, 0.084900, 0.148019", \
            "0.034092, 0.043560, 0.059340, 0.090900, 0.154019", \
            "0.042092, 0.051560, 0.067340, 0.098900, 0.162019", \
            "0.062092, 0.071560, 0.087340, 0.118900, 0.182019" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.045184, 0.064120, 0.095679, 0.158799, 0.285038", \
            "0.047184, 0.066120, 0.097679, 0.160799, 0.287038", \
            "0.050184, 0.069120, 0.100679, 0.163799, 0.290038", \
            "0.054184, 0.073120, 0.104679, 0.167799, 0.294038", \
            "0.064184, 0.083120, 0.114679, 0.177799, 0.304038" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.045184, 0.064120, 0.095679, 0.158799, 0.285038", \
            "0.047184, 0.066120, 0.097679, 0.160799, 0.287038", \
            "0.050184, 0.069120, 0.100679, 0.163799, 0.290038", \
            "0.054184, 0.073120, 0.104679, 0.167799, 0.294038", \
            "0.064184, 0.083120, 0.114679, 0.177799, 0.304038" \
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
    cell_leakage_power : 95421.3;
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
            "0.023650, 0.027500, 0.040700", \
            "0.031350, 0.035200, 0.048400", \
            "0.057750, 0.061600, 0.074800" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.025850, 0.029700, 0.042900", \
            "0.033550, 0.037400, 0.050600", \
            "0.059950, 0.063800, 0.077000" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.010670, -0.012210, -0.017490", \
            "-0.006820, -0.008360, -0.013640", \
            "0.006380, 0.004840, -0.000440" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.012870, -0.014410, -0.019690", \
            "-0.009020, -0.010560, -0.015840", \
            "0.004180, 0.002640, -0.002640" \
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
            "0.024092, 0.033560, 0.049340, 0.080900, 0.144019", \
            "0.028092, 0.037560, 0.053340, 0.084900, 0.148019", \
            "0.034092, 0.043560, 0.059340, 0.090900, 0.154019", \
            "0.042092, 0.051560, 0.067340, 0.098900, 0.162019", \
            "0.062092, 0.071560, 0.087340, 0.118900, 0.182019" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.024092, 0.033560, 0.049340, 0.080900, 0.144019", \
            "0.028092, 0.037560, 0.053340, 0.084900, 0.148019", \
            "0.034092, 0.043560, 0.059340, 0.090900, 0.154019", \
            "0.042092, 0.051560, 0.067340, 0.098900, 0.162019", \
            "0.062092, 0.071560, 0.087340, 0.118900, 0.182019" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.045184, 0.064120, 0.095679, 0.158799, 0.285038", \
            "0.047184, 0.066120, 0.097679, 0.160799, 0.287038", \
            "0.050184, 0.069120, 0.100679, 0.163799, 0.290038", \
            "0.054184, 0.073120, 0.104679, 0.167799, 0.294038", \
            "0.064184, 0.083120, 0.114679, 0.177799, 0.304038" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.045184, 0.064120, 0.095679, 0.158799, 0.285038", \
            "0.047184, 0.066120, 0.097679, 0.160799, 0.287038", \
            "0.050184, 0.069120, 0.100679, 0.163799, 0.290038", \
            "0.054184, 0.073120, 0.104679, 0.167799, 0.294038", \
            "0.064184, 0.083120, 0.114679, 0.177799, 0.304038" \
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
            "0.035092, 0.044560, 0.060340, 0.091900, 0.155019", \
            "0.041092, 0.050560, 0.066340, 0.097900, 0.161019", \
            "0.050092, 0.059560, 0.075340, 0.106900, 0.170019", \
            "0.062092, 0.071560, 0.087340, 0.118900, 0.182019", \
            "0.092092, 0.101560, 0.117340, 0.148900, 0.212019" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.037092, 0.046560, 0.062340, 0.093900, 0.157019", \
            "0.043092, 0.052560, 0.068340, 0.099900, 0.163019", \
            "0.052092, 0.061560, 0.077340, 0.108900, 0.172019", \
            "0.064092, 0.073560, 0.089340, 0.120900, 0.184019", \
            "0.094092, 0.103560, 0.119340, 0.150900, 0.214019" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.045184, 0.064120, 0.095679, 0.158799, 0.285038", \
            "0.047184, 0.066120, 0.097679, 0.160799, 0.287038", \
            "0.050184, 0.069120, 0.100679, 0.163799, 0.290038", \
            "0.054184, 0.073120, 0.104679, 0.167799, 0.294038", \
            "0.064184, 0.083120, 0.114679, 0.177799, 0.304038" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.045184, 0.064120, 0.095679, 0.158799, 0.285038", \
            "0.047184, 0.066120, 0.097679, 0.160799, 0.287038", \
            "0.050184, 0.069120, 0.100679, 0.163799, 0.290038", \
            "0.054184, 0.073120, 0.104679, 0.167799, 0.294038", \
            "0.064184, 0.083120, 0.114679, 0.177799, 0.304038" \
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
            "0.024092, 0.033560, 0.049340, 0.080900, 0.144019", \
            "0.028092, 0.037560, 0.053340, 0.084900, 0.148019", \
            "0.034092, 0.043560, 0.059340, 0.090900, 0.154019", \
            "0.042092, 0.051560, 0.067340, 0.098900, 0.162019", \
            "0.062092, 0.071560, 0.087340, 0.118900, 0.182019" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.024092, 0.033560, 0.049340, 0.080900, 0.144019", \
            "0.028092, 0.037560, 0.053340, 0.084900, 0.148019", \
            "0.034092, 0.043560, 0.059340, 0.090900, 0.154019", \
            "0.042092, 0.051560, 0.067340, 0.098900, 0.162019", \
            "0.062092, 0.071560, 0.087340, 0.118900, 0.182019" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.045184, 0.064120, 0.095679, 0.158799, 0.285038", \
            "0.047184, 0.066120, 0.097679, 0.160799, 0.287038", \
            "0.050184, 0.069120, 0.100679, 0.163799, 0.290038", \
            "0.054184, 0.073120, 0.104679, 0.167799, 0.294038", \
            "0.064184, 0.083120, 0.114679, 0.177799, 0.304038" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.045184, 0.064120, 0.095679, 0.158799, 0.285038", \
            "0.047184, 0.066120, 0.097679, 0.160799, 0.287038", \
            "0.050184, 0.069120, 0.100679, 0.163799, 0.290038", \
            "0.054184, 0.073120, 0.104679, 0.167799, 0.294038", \
            "0.064184, 0.083120, 0.114679, 0.177799, 0.304038" \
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
            "0.039092, 0.048560, 0.064340, 0.095900, 0.159019", \
            "0.045092, 0.054560, 0.070340, 0.101900, 0.165019", \
            "0.054092, 0.063560, 0.079340, 0.110900, 0.174019", \
            "0.066092, 0.075560, 0.091340, 0.122900, 0.186019", \
            "0.096092, 0.105560, 0.121340, 0.152900, 0.216019" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.036092, 0.045560, 0.061340, 0.092900, 0.156019", \
            "0.042092, 0.051560, 0.067340, 0.098900, 0.162019", \
            "0.051092, 0.060560, 0.076340, 0.107900, 0.171019", \
            "0.063092, 0.072560, 0.088340, 0.119900, 0.183019", \
            "0.093092, 0.102560, 0.118340, 0.149900, 0.213019" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.045184, 0.064120, 0.095679, 0.158799, 0.285038", \
            "0.047184, 0.066120, 0.097679, 0.160799, 0.287038", \
            "0.050184, 0.069120, 0.100679, 0.163799, 0.290038", \
            "0.054184, 0.073120, 0.104679, 0.167799, 0.294038", \
            "0.064184, 0.083120, 0.114679, 0.177799, 0.304038" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.045184, 0.064120, 0.095679, 0.158799, 0.285038", \
            "0.047184, 0.066120, 0.097679, 0.160799, 0.287038", \
            "0.050184, 0.069120, 0.100679, 0.163799, 0.290038", \
            "0.054184, 0.073120, 0.104679, 0.167799, 0.294038", \
            "0.064184, 0.083120, 0.114679, 0.177799, 0.304038" \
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
    cell_leakage_power : 192329.0;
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
            "0.019360, 0.022440, 0.033000", \
            "0.028600, 0.031680, 0.042240", \
            "0.060280, 0.063360, 0.073920" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.016060, 0.019140, 0.029700", \
            "0.025300, 0.028380, 0.038940", \
            "0.056980, 0.060060, 0.070620" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.009790, -0.012100, -0.020020", \
            "-0.006710, -0.009020, -0.016940", \
            "0.003850, 0.001540, -0.006380" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.006490, -0.008800, -0.016720", \
            "-0.003410, -0.005720, -0.013640", \
            "0.007150, 0.004840, -0.003080" \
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
            "0.043592, 0.053060, 0.068840, 0.100400, 0.163519", \
            "0.050592, 0.060060, 0.075840, 0.107400, 0.170519", \
            "0.061092, 0.070560, 0.086340, 0.117900, 0.181019", \
            "0.075092, 0.084560, 0.100340, 0.131900, 0.195019", \
            "0.110092, 0.119560, 0.135340, 0.166900, 0.230019" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.045184, 0.064120, 0.095679, 0.158799, 0.285038", \
            "0.047184, 0.066120, 0.097679, 0.160799, 0.287038", \
            "0.050184, 0.069120, 0.100679, 0.163799, 0.290038", \
            "0.054184, 0.073120, 0.104679, 0.167799, 0.294038", \
            "0.064184, 0.083120, 0.114679, 0.177799, 0.304038" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.046592, 0.056060, 0.071840, 0.103400, 0.166519", \
            "0.053592, 0.063060, 0.078840, 0.110400, 0.173519", \
            "0.064092, 0.073560, 0.089340, 0.120900, 0.184019", \
            "0.078092, 0.087560, 0.103340, 0.134900, 0.198019", \
            "0.113092, 0.122560, 0.138340, 0.169900, 0.233019" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.045184, 0.064120, 0.095679, 0.158799, 0.285038", \
            "0.047184, 0.066120, 0.097679, 0.160799, 0.287038", \
            "0.050184, 0.069120, 0.100679, 0.163799, 0.290038", \
            "0.054184, 0.073120, 0.104679, 0.167799, 0.294038", \
            "0.064184, 0.083120, 0.114679, 0.177799, 0.304038" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "-0.0007664, -0.0025160, -0.0054320, -0.0112640, -0.0229280", \
            "-0.0007664, -0.0025160, -0.0054320, -0.0112640, -0.0229280", \
            "-0.0007664, -0.0025160, -0.0054320, -0.0112640, -0.0229280", \
            "-0.0007664, -0.0025160, -0.0054320, -0.0112640, -0.0229280", \
            "-0.0007664, -0.0025160, -0.0054320, -0.0112640, -0.0229280" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "-0.0009664, -0.0027160, -0.0056320, -0.0114640, -0.0231280", \
            "-0.0009664, -0.0027160, -0.0056320, -0.0114640, -0.0231280", \
            "-0.0009664, -0.0027160, -0.0056320, -0.0114640, -0.0231280", \
            "-0.0009664, -0.0027160, -0.0056320, -0.0114640, -0.0231280", \
            "-0.0009664, -0.0027160, -0.0056320, -0.0114640, -0.0231280" \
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
            "0.041592, 0.051060, 0.066840, 0.098400, 0.161519", \
            "0.048592, 0.058060, 0.073840, 0.105400, 0.168519", \
            "0.059092, 0.068560, 0.084340, 0.115900, 0.179019", \
            "0.073092, 0.082560, 0.098340, 0.129900, 0.193019", \
            "0.108092, 0.117560, 0.133340, 0.164900, 0.228019" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.045184, 0.064120, 0.095679, 0.158799, 0.285038", \
            "0.047184, 0.066120, 0.097679, 0.160799, 0.287038", \
            "0.050184, 0.069120, 0.100679, 0.163799, 0.290038", \
            "0.054184, 0.073120, 0.104679, 0.167799, 0.294038", \
            "0.064184, 0.083120, 0.114679, 0.177799, 0.304038" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.044592, 0.054060, 0.069840, 0.101400, 0.164519", \
            "0.051592, 0.061060, 0.076840, 0.108400, 0.171519", \
            "0.062092, 0.071560, 0.087340, 0.118900, 0.182019", \
            "0.076092, 0.085560, 0.101340, 0.132900, 0.196019", \
            "0.111092, 0.120560, 0.136340, 0.167900, 0.231019" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.045184, 0.064120, 0.095679, 0.158799, 0.285038", \
            "0.047184, 0.066120, 0.097679, 0.160799, 0.287038", \
            "0.050184, 0.069120, 0.100679, 0.163799, 0.290038", \
            "0.054184, 0.073120, 0.104679, 0.167799, 0.294038", \
            "0.064184, 0.083120, 0.114679, 0.177799, 0.304038" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "-0.0008664, -0.0026160, -0.0055320, -0.0113640, -0.0230280", \
            "-0.0008664, -0.0026160, -0.0055320, -0.0113640, -0.0230280", \
            "-0.0008664, -0.0026160, -0.0055320, -0.0113640, -0.0230280", \
            "-0.0008664, -0.0026160, -0.0055320, -0.0113640, -0.0230280", \
            "-0.0008664, -0.0026160, -0.0055320, -0.0113640, -0.0230280" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "-0.0010664, -0.0028160, -0.0057320, -0.0115640, -0.0232280", \
            "-0.0010664, -0.0028160, -0.0057320, -0.0115640, -0.0232280", \
            "-0.0010664, -0.0028160, -0.0057320, -0.0115640, -0.0232280", \
            "-0.0010664, -0.0028160, -0.0057320, -0.0115640, -0.0232280", \
            "-0.0010664, -0.0028160, -0.0057320, -0.0115640, -0.0232280" \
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
