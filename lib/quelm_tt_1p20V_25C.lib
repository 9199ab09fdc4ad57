/* Written by python3 -m quelm.liberty --corner tt -o build/lib/quelm_tt_1p20V_25C.lib --lef-dir build/lef */
/* Quelm MCML cells at corner tt, tt MOS, typical resistors and capacitors, 1.20 V, 25 C.
   Pins, functions and areas only, no timing arcs yet. Input capacitances are
   a placeholder of 0.005 pF, not a measured figure. */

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
  operating_conditions (quelm_tt_1p20V_25C) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : quelm_tt_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);

  /* delay at VDD - 200 mV, slew between VDD - 320 mV and VDD - 80 mV */
  input_threshold_pct_rise : 83.3333;
  input_threshold_pct_fall : 83.3333;
  output_threshold_pct_rise : 83.3333;
  output_threshold_pct_fall : 83.3333;
  slew_lower_threshold_pct_rise : 73.3333;
  slew_lower_threshold_pct_fall : 73.3333;
  slew_upper_threshold_pct_rise : 93.3333;
  slew_upper_threshold_pct_fall : 93.3333;
  slew_derate_from_library : 1;

  cell (CML_BUF_X1) {
    area : 58.0608;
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
    }
    pin (X_N) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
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
