/* Written by python3 tests/cases/datasheet/write_stand_in.py */
/* Stand-in for the characteriser's Liberty at ss, a test case of the datasheet.
   Its tables follow an RC rule over the design-point load, not a simulation,
   and cell_leakage_power is VDD times the tail current of the case values.csv. */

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
}
