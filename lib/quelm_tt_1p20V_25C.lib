/* Written by python3 -m quelm.characterise --corners tt ss --extracted build/extracted --lef-dir build/lef --out-dir build/lib */
/* Quelm MCML cells at corner tt, tt MOS, typical resistors and capacitors, 1.20 V, 25 C.
   Characterised by quelm.characterise on the netlists of signoff extract, with VBN
   fed by CML_BIAS and 100 uA. Input slews run from a CML_BUF_X4 edge into one input
   to a CML_BUF_X1 edge into 40 fF, loads from one CML_BUF_X1 input (1 fF) to the
   CML_BUF_X4 design-point load (40 fF). Leakage is the static supply power, which for
   a current-mode cell is VDD times its tail current. CML_BIAS draws nothing from VDD,
   its datasheet states the power that IREF delivers into it. */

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

  lu_table_template (quelm_delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
    index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
  }
  power_lut_template (quelm_energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
    index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
  }

  cell (CML_BUF_X1) {
    area : 58.0608;
    cell_leakage_power : 116113;
    leakage_power () {
      value : 116115;
      when : "A & !A_N";
    }
    leakage_power () {
      value : 116110;
      when : "!A & A_N";
    }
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
      capacitance : 0.00549304;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.00550572;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.04;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0185364, 0.0239189, 0.0432412, 0.0710916, 0.126884", \
            "0.0174069, 0.0232911, 0.0410783, 0.068085, 0.123372", \
            "0.0171342, 0.0229783, 0.0418829, 0.0682549, 0.120975", \
            "0.0159632, 0.0224509, 0.0434144, 0.0703632, 0.121983", \
            "0.011669, 0.0186777, 0.0420983, 0.0727744, 0.127666" \
          );
        }
        rise_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0299429, 0.0411032, 0.0809443, 0.137842, 0.251528", \
            "0.0412102, 0.0491412, 0.0838255, 0.138342, 0.251504", \
            "0.0710117, 0.0761339, 0.0996657, 0.146869, 0.254108", \
            "0.115553, 0.118849, 0.136169, 0.172319, 0.266774", \
            "0.20984, 0.21196, 0.222889, 0.246359, 0.316974" \
          );
        }
        cell_fall (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0167748, 0.0217814, 0.0415024, 0.0704358, 0.127525", \
            "0.0200795, 0.0239921, 0.0386749, 0.0670024, 0.124435", \
            "0.0243235, 0.0299833, 0.0471541, 0.0690384, 0.123093", \
            "0.0277936, 0.0344293, 0.0554066, 0.0814715, 0.129136", \
            "0.0328911, 0.0399691, 0.0637293, 0.0946548, 0.14922" \
          );
        }
        fall_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0246519, 0.0382698, 0.082295, 0.141762, 0.258186", \
            "0.0208054, 0.0301332, 0.0752013, 0.136597, 0.256377", \
            "0.0473421, 0.0515299, 0.0757549, 0.133134, 0.248907", \
            "0.0929988, 0.0960727, 0.111456, 0.146365, 0.251598", \
            "0.186923, 0.188727, 0.198972, 0.221338, 0.288041" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.000686671, -0.00212087, -0.00714082, -0.0143117, -0.0286477", \
            "-0.000749454, -0.00218415, -0.00720494, -0.0143765, -0.0287142", \
            "-0.000897026, -0.00233348, -0.00735801, -0.0145325, -0.0288749", \
            "-0.00112664, -0.00256469, -0.00759423, -0.0147738, -0.0291244", \
            "-0.00158148, -0.00302071, -0.00805553, -0.015243, -0.029608" \
          );
        }
        fall_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.000778061, -0.0022124, -0.00723301, -0.0144056, -0.0287507", \
            "-0.000839378, -0.00227417, -0.00729542, -0.0144683, -0.0288136", \
            "-0.000984065, -0.00242047, -0.00744497, -0.0146198, -0.0289667", \
            "-0.00121019, -0.00264804, -0.00767696, -0.0148558, -0.0292067", \
            "-0.00166069, -0.00309958, -0.00813309, -0.0153184, -0.0296782" \
          );
        }
      }
    }
    pin (X_N) {
      direction : output;
      function : "!A";
      max_capacitance : 0.04;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0178968, 0.0232775, 0.0425868, 0.0704328, 0.126187", \
            "0.0167062, 0.0225371, 0.0404568, 0.0674618, 0.122723", \
            "0.0165474, 0.0224141, 0.0413314, 0.0676528, 0.120358", \
            "0.0153573, 0.0218674, 0.0428824, 0.0698505, 0.121379", \
            "0.0110326, 0.0180536, 0.041519, 0.0722418, 0.12717" \
          );
        }
        rise_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0296206, 0.0404368, 0.0802596, 0.137155, 0.25084", \
            "0.0407149, 0.0485415, 0.0831291, 0.137675, 0.250815", \
            "0.0705741, 0.0754749, 0.0989796, 0.146112, 0.253346", \
            "0.115245, 0.118475, 0.135518, 0.171569, 0.265985", \
            "0.209589, 0.211666, 0.222477, 0.245777, 0.316174" \
          );
        }
        cell_fall (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0163782, 0.0213557, 0.041034, 0.0699646, 0.12707", \
            "0.0196902, 0.0236246, 0.0382093, 0.0664794, 0.123931", \
            "0.0238019, 0.0294924, 0.0467132, 0.0686173, 0.122565", \
            "0.0272029, 0.0338594, 0.0548952, 0.0809989, 0.12867", \
            "0.0322605, 0.0393467, 0.0631434, 0.0941141, 0.148726" \
          );
        }
        fall_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0238573, 0.0374851, 0.0815219, 0.14096, 0.257308", \
            "0.0204762, 0.0294332, 0.0743852, 0.135738, 0.255488", \
            "0.0471563, 0.0512934, 0.0750387, 0.132347, 0.248028", \
            "0.0928714, 0.0958938, 0.11115, 0.1457, 0.250792", \
            "0.186838, 0.188601, 0.198739, 0.220993, 0.287382" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.000778061, -0.0022124, -0.00723301, -0.0144056, -0.0287507", \
            "-0.000839378, -0.00227417, -0.00729542, -0.0144683, -0.0288136", \
            "-0.000984065, -0.00242047, -0.00744497, -0.0146198, -0.0289667", \
            "-0.00121019, -0.00264804, -0.00767696, -0.0148558, -0.0292067", \
            "-0.00166069, -0.00309958, -0.00813309, -0.0153184, -0.0296782" \
          );
        }
        fall_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.000686671, -0.00212087, -0.00714082, -0.0143117, -0.0286477", \
            "-0.000749454, -0.00218415, -0.00720494, -0.0143765, -0.0287142", \
            "-0.000897026, -0.00233348, -0.00735801, -0.0145325, -0.0288749", \
            "-0.00112664, -0.00256469, -0.00759423, -0.0147738, -0.0291244", \
            "-0.00158148, -0.00302071, -0.00805553, -0.015243, -0.029608" \
          );
        }
      }
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.0121473;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }

  cell (CML_BIAS) {
    area : 47.1744;
    cell_leakage_power : 0;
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
      capacitance : 0.0542292;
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
