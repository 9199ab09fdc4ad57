/* Written by python3 -m quelm.characterise --corners tt ss --extracted build/extracted --lef-dir build/lef --out-dir build/lib */
/* Quelm MCML cells at corner ss, ss MOS, wcs resistors and capacitors, 1.08 V, 125 C.
   Characterised by quelm.characterise on the netlists of signoff extract, with VBN
   fed by CML_BIAS and 100 uA. Input slews run from a CML_BUF_X4 edge into one input
   to a CML_BUF_X1 edge into 40 fF, loads from one CML_BUF_X1 input (1 fF) to the
   CML_BUF_X4 design-point load (40 fF). Leakage is the static supply power, which for
   a current-mode cell is VDD times its tail current. CML_BIAS draws nothing from VDD,
   its datasheet states the power that IREF delivers into it. */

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
  operating_conditions (quelm_ss_1p08V_125C) {
    process : 1;
    voltage : 1.08;
    temperature : 125;
  }
  default_operating_conditions : quelm_ss_1p08V_125C;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);

  /* delay at VDD - 200 mV, slew between VDD - 320 mV and VDD - 80 mV */
  input_threshold_pct_rise : 81.4815;
  input_threshold_pct_fall : 81.4815;
  output_threshold_pct_rise : 81.4815;
  output_threshold_pct_fall : 81.4815;
  slew_lower_threshold_pct_rise : 70.3704;
  slew_lower_threshold_pct_fall : 70.3704;
  slew_upper_threshold_pct_rise : 92.5926;
  slew_upper_threshold_pct_fall : 92.5926;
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
    cell_leakage_power : 97161.6;
    leakage_power () {
      value : 97163.8;
      when : "A & !A_N";
    }
    leakage_power () {
      value : 97159.5;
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
      capacitance : 0.0053917;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.00540359;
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
            "0.0216324, 0.0280215, 0.0507684, 0.0834635, 0.148917", \
            "0.0213062, 0.027558, 0.0484579, 0.0803683, 0.145347", \
            "0.0209485, 0.0276628, 0.049589, 0.0798552, 0.142336", \
            "0.0205059, 0.0278418, 0.0517115, 0.0826917, 0.142999", \
            "0.0177222, 0.0255567, 0.0519073, 0.0866795, 0.149429" \
          );
        }
        rise_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0335565, 0.0462642, 0.0909141, 0.15465, 0.282004", \
            "0.0429596, 0.0525575, 0.0926217, 0.154578, 0.282003", \
            "0.0732255, 0.0790332, 0.106739, 0.161491, 0.283449", \
            "0.119826, 0.123568, 0.144007, 0.185022, 0.293872", \
            "0.219054, 0.221306, 0.233324, 0.260321, 0.340951" \
          );
        }
        cell_fall (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0181038, 0.0234009, 0.0439143, 0.074197, 0.134116", \
            "0.02156, 0.0255923, 0.0415884, 0.0711379, 0.131332", \
            "0.0258214, 0.0318892, 0.050104, 0.0730772, 0.130315", \
            "0.0286405, 0.0358633, 0.0584738, 0.0862412, 0.13614", \
            "0.0322978, 0.0400602, 0.0659835, 0.0994176, 0.157794" \
          );
        }
        fall_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0256968, 0.0390465, 0.0833219, 0.143428, 0.261089", \
            "0.0225822, 0.0322823, 0.0766666, 0.1388, 0.259463", \
            "0.0499285, 0.0541768, 0.0791222, 0.136107, 0.252786", \
            "0.0980507, 0.101214, 0.116711, 0.152271, 0.257363", \
            "0.197328, 0.199159, 0.209664, 0.232171, 0.299334" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.000548492, -0.00170658, -0.0057602, -0.0115504, -0.0231253", \
            "-0.000616316, -0.00177493, -0.00582944, -0.0116204, -0.0231967", \
            "-0.000775626, -0.00193647, -0.00599557, -0.0117899, -0.0233709", \
            "-0.00102167, -0.00218476, -0.00625049, -0.0120512, -0.0236411", \
            "-0.001508, -0.00267285, -0.00674603, -0.0125571, -0.0241642" \
          );
        }
        fall_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.000631408, -0.00178971, -0.0058443, -0.0116369, -0.0232223", \
            "-0.000697782, -0.00185658, -0.00591186, -0.0117048, -0.0232903", \
            "-0.000854196, -0.00201506, -0.00607441, -0.0118698, -0.0234573", \
            "-0.0010967, -0.00225964, -0.00632495, -0.0121255, -0.0237179", \
            "-0.00157841, -0.00274294, -0.00681493, -0.0126243, -0.0242283" \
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
            "0.0209116, 0.0272951, 0.0500294, 0.0827173, 0.148082", \
            "0.0204494, 0.0268749, 0.0477535, 0.0796589, 0.144567", \
            "0.020267, 0.0270042, 0.0489211, 0.0791683, 0.141609", \
            "0.0198136, 0.0271713, 0.051093, 0.082082, 0.142299", \
            "0.0170045, 0.0248505, 0.0512453, 0.0860654, 0.148841" \
          );
        }
        rise_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0328413, 0.0455215, 0.0901488, 0.153879, 0.281231", \
            "0.0423923, 0.0518798, 0.0918711, 0.153804, 0.28123", \
            "0.0726239, 0.0785122, 0.105974, 0.160658, 0.282633", \
            "0.11946, 0.123115, 0.143206, 0.184205, 0.293014", \
            "0.218768, 0.220973, 0.232845, 0.259625, 0.340099" \
          );
        }
        cell_fall (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0176604, 0.0229315, 0.0434181, 0.0736946, 0.133665", \
            "0.0211316, 0.0252465, 0.0410902, 0.0705863, 0.130827", \
            "0.025244, 0.0313483, 0.0496261, 0.0725993, 0.129772", \
            "0.0279828, 0.0352306, 0.0579116, 0.0857273, 0.135659", \
            "0.031597, 0.0393691, 0.0653361, 0.0988246, 0.157261" \
          );
        }
        fall_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0249263, 0.0382722, 0.082563, 0.142635, 0.260227", \
            "0.0222183, 0.0316177, 0.0758677, 0.137946, 0.258596", \
            "0.0497529, 0.0539586, 0.0784453, 0.135343, 0.25193", \
            "0.0979463, 0.101056, 0.116432, 0.151644, 0.256584", \
            "0.197277, 0.199067, 0.209461, 0.231862, 0.298716" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.000631408, -0.00178971, -0.0058443, -0.0116369, -0.0232223", \
            "-0.000697782, -0.00185658, -0.00591186, -0.0117048, -0.0232903", \
            "-0.000854196, -0.00201506, -0.00607441, -0.0118698, -0.0234573", \
            "-0.0010967, -0.00225964, -0.00632495, -0.0121255, -0.0237179", \
            "-0.00157841, -0.00274294, -0.00681493, -0.0126243, -0.0242283" \
          );
        }
        fall_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.000548492, -0.00170658, -0.0057602, -0.0115504, -0.0231253", \
            "-0.000616316, -0.00177493, -0.00582944, -0.0116204, -0.0231967", \
            "-0.000775626, -0.00193647, -0.00599557, -0.0117899, -0.0233709", \
            "-0.00102167, -0.00218476, -0.00625049, -0.0120512, -0.0236411", \
            "-0.001508, -0.00267285, -0.00674603, -0.0125571, -0.0241642" \
          );
        }
      }
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.011821;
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
      capacitance : 0.0520137;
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
