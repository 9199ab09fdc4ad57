/* Written by python3 -m quelm.characterise --corners tt ss --extracted build/extracted --lef-dir build/lef --out-dir build/lib */
/* Quelm MCML cells at corner ss, ss MOS, wcs resistors and capacitors, 1.08 V, 125 C.
   Characterised by quelm.characterise on the netlists of signoff extract, with VBN
   fed by CML_BIAS and 100 uA. Input slews run from a CML_BUF_X4 edge into one input
   to a CML_BUF_X1 edge into 40 fF, loads from one CML_BUF_X1 input (1 fF) to the
   CML_BUF_X4 design-point load (40 fF). Leakage is the static supply power, which for
   a current-mode cell is VDD times its tail current. CML_BIAS draws nothing from VDD,
   its datasheet states the power that IREF delivers into it.
   Setup and hold of CML_DLAT come from a bisection of the data edge against the fall
   of GATE, 11 halvings of a bracket whose ends are simulated first, both edges
   timed at VDD - 200 mV. Setup is met when Q - Q_N shows the new state with 0.5 of
   its DC swing 300 ps after the fall of GATE, with 10 fF on each output. Hold is
   met when the old state keeps 0.5 of that swing until 300 ps after the later edge,
   with 1 fF on each output. Each table gives the bracket's end that meets it.
   Setup and hold of CML_DFF come from a bisection of the data edge against the rise
   of CLK, 11 halvings of a bracket whose ends are simulated first, both edges
   timed at VDD - 200 mV. Setup is met when Q - Q_N shows the new state with 0.5 of
   its DC swing 300 ps after the rise of CLK, with 10 fF on each output. Hold is
   met when the old state keeps 0.5 of that swing until 300 ps after the later edge,
   with 1 fF on each output. Each table gives the bracket's end that meets it. */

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

  /* Each threshold is written in the frame in which signoff's arcs check reads it.
     The input delay threshold is a share of the 0.4 V swing between the input's
     configured levels, VDD - 400 mV and VDD. The output delay threshold is a share
     of VDD. Both name VDD - 200 mV. The slew thresholds are shares of each edge's
     own swing, from the level before the edge to the level after it, VDD - 320 mV
     and VDD - 80 mV for a full 0.4 V edge. */
  input_threshold_pct_rise : 50.0000;
  input_threshold_pct_fall : 50.0000;
  output_threshold_pct_rise : 81.4815;
  output_threshold_pct_fall : 81.4815;
  slew_lower_threshold_pct_rise : 20.0000;
  slew_lower_threshold_pct_fall : 20.0000;
  slew_upper_threshold_pct_rise : 80.0000;
  slew_upper_threshold_pct_fall : 80.0000;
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
  lu_table_template (quelm_constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.08, 0.32");
    index_2 ("0.01, 0.08, 0.32");
  }

  cell (CML_BUF_X1) {
    area : 61.6896;
    cell_leakage_power : 100775;
    leakage_power () {
      value : 100788;
      when : "A & !A_N";
    }
    leakage_power () {
      value : 100761;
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
      capacitance : 0.00583594;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0056578;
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
            "0.0243955, 0.030254, 0.0512496, 0.081573, 0.142393", \
            "0.0230324, 0.028691, 0.0480729, 0.0775496, 0.137843", \
            "0.0198024, 0.0262066, 0.0471585, 0.0756617, 0.13323", \
            "0.017675, 0.0245018, 0.0470765, 0.076534, 0.133025", \
            "0.0115895, 0.0189526, 0.0437655, 0.0768017, 0.13658" \
          );
        }
        rise_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0394005, 0.0511933, 0.0930379, 0.152993, 0.272615", \
            "0.0505907, 0.059362, 0.0960973, 0.153271, 0.272684", \
            "0.0858509, 0.0902112, 0.11428, 0.163528, 0.275715", \
            "0.137793, 0.140589, 0.157675, 0.193061, 0.290828", \
            "0.243401, 0.245395, 0.255544, 0.278639, 0.348922" \
          );
        }
        cell_fall (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0208773, 0.0259785, 0.0451633, 0.0738779, 0.131345", \
            "0.0245986, 0.0280465, 0.0433498, 0.0706777, 0.12819", \
            "0.0312938, 0.0368801, 0.0535735, 0.074279, 0.127332", \
            "0.0365639, 0.0433549, 0.0646479, 0.0907292, 0.136482", \
            "0.0439936, 0.0513691, 0.0760034, 0.107849, 0.163368" \
          );
        }
        fall_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.031471, 0.0445286, 0.0886628, 0.14889, 0.266652", \
            "0.0245942, 0.034808, 0.0794667, 0.142334, 0.262977", \
            "0.0499961, 0.0537723, 0.0783927, 0.135747, 0.252212", \
            "0.0995242, 0.102532, 0.116454, 0.150024, 0.253361", \
            "0.201102, 0.202939, 0.212799, 0.233018, 0.293574" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.000590758, -0.00174649, -0.00579057, -0.0115642, -0.0230899", \
            "-0.000679268, -0.0018356, -0.00588135, -0.0116571, -0.023188", \
            "-0.000882294, -0.00204172, -0.00609486, -0.0118779, -0.0234226", \
            "-0.00119032, -0.00235317, -0.00641706, -0.0122124, -0.0237797", \
            "-0.00178928, -0.00295521, -0.00703172, -0.0128462, -0.0244533" \
          );
        }
        fall_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.000582583, -0.0017395, -0.0057889, -0.011574, -0.0231445", \
            "-0.000661771, -0.00181909, -0.00586913, -0.0116546, -0.0232251", \
            "-0.000845227, -0.00200489, -0.00605979, -0.0118483, -0.0234212", \
            "-0.00112821, -0.00229038, -0.00635259, -0.0121477, -0.023727", \
            "-0.00169143, -0.00285558, -0.00692589, -0.0127318, -0.024326" \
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
            "0.024322, 0.0301623, 0.0511245, 0.0814132, 0.142069", \
            "0.0228675, 0.0285944, 0.0479916, 0.0774389, 0.137586", \
            "0.0199272, 0.0262869, 0.0471611, 0.0756559, 0.133129", \
            "0.017959, 0.0247494, 0.0472326, 0.0766263, 0.133059", \
            "0.0119433, 0.0192928, 0.0440522, 0.0770286, 0.136749" \
          );
        }
        rise_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0397646, 0.0514761, 0.0932076, 0.153111, 0.272703", \
            "0.05105, 0.0597738, 0.096399, 0.153514, 0.272793", \
            "0.0863019, 0.0906596, 0.114697, 0.163825, 0.27591", \
            "0.138161, 0.14098, 0.158086, 0.19346, 0.291094", \
            "0.243632, 0.245662, 0.255895, 0.279041, 0.349341" \
          );
        }
        cell_fall (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0210179, 0.0261601, 0.0454502, 0.0742105, 0.131676", \
            "0.0247106, 0.0281557, 0.0435473, 0.07096, 0.128501", \
            "0.0315727, 0.0371293, 0.0537481, 0.0744174, 0.127569", \
            "0.0369104, 0.0436831, 0.0649186, 0.0909381, 0.136598", \
            "0.0443485, 0.0517193, 0.0763272, 0.108131, 0.16358" \
          );
        }
        fall_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.033038, 0.0461544, 0.0901271, 0.150125, 0.26753", \
            "0.0252899, 0.035879, 0.0807962, 0.143494, 0.263855", \
            "0.0502351, 0.0540119, 0.0791831, 0.136668, 0.253009", \
            "0.0997136, 0.102739, 0.116668, 0.15056, 0.254", \
            "0.201135, 0.202994, 0.212904, 0.233134, 0.293861" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.000582583, -0.0017395, -0.0057889, -0.011574, -0.0231445", \
            "-0.000661771, -0.00181909, -0.00586913, -0.0116546, -0.0232251", \
            "-0.000845227, -0.00200489, -0.00605979, -0.0118483, -0.0234212", \
            "-0.00112821, -0.00229038, -0.00635259, -0.0121477, -0.023727", \
            "-0.00169143, -0.00285558, -0.00692589, -0.0127318, -0.024326" \
          );
        }
        fall_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.000590758, -0.00174649, -0.00579057, -0.0115642, -0.0230899", \
            "-0.000679268, -0.0018356, -0.00588135, -0.0116571, -0.023188", \
            "-0.000882294, -0.00204172, -0.00609486, -0.0118779, -0.0234226", \
            "-0.00119032, -0.00235317, -0.00641706, -0.0122124, -0.0237797", \
            "-0.00178928, -0.00295521, -0.00703172, -0.0128462, -0.0244533" \
          );
        }
      }
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.0338339;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }

  cell (CML_BIAS) {
    area : 65.3184;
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
      capacitance : 0.06195;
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
    area : 137.8944;
    cell_leakage_power : 96550.3;
    leakage_power () {
      value : 98570;
      when : "GATE & !GATE_N & !D & D_N";
    }
    leakage_power () {
      value : 98573.2;
      when : "GATE & !GATE_N & D & !D_N";
    }
    leakage_power () {
      value : 95959.1;
      when : "!GATE & GATE_N & !D & D_N & !Q & Q_N";
    }
    leakage_power () {
      value : 95120.7;
      when : "!GATE & GATE_N & D & !D_N & !Q & Q_N";
    }
    leakage_power () {
      value : 95958.2;
      when : "!GATE & GATE_N & D & !D_N & Q & !Q_N";
    }
    leakage_power () {
      value : 95120.4;
      when : "!GATE & GATE_N & !D & D_N & Q & !Q_N";
    }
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
      capacitance : 0.00517436;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (quelm_constraint_3x3) {
          index_1 ("0.01, 0.08, 0.32");
          index_2 ("0.01, 0.08, 0.32");
          values ( \
            "0.0411784, 0.045044, 0.0269776", \
            "0.032959, 0.0356934, 0.0169922", \
            "0.0439942, 0.0448406, 0.0293619" \
          );
        }
        fall_constraint (quelm_constraint_3x3) {
          index_1 ("0.01, 0.08, 0.32");
          index_2 ("0.01, 0.08, 0.32");
          values ( \
            "0.0402019, 0.0439453, 0.0253174", \
            "0.03208, 0.0348633, 0.0155762", \
            "0.0431642, 0.0438966, 0.0280276" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (quelm_constraint_3x3) {
          index_1 ("0.01, 0.08, 0.32");
          index_2 ("0.01, 0.08, 0.32");
          values ( \
            "0.0395507, 0.0507568, 0.129077", \
            "0.0689941, 0.0777506, 0.160954", \
            "0.0705566, 0.0684405, 0.147477" \
          );
        }
        fall_constraint (quelm_constraint_3x3) {
          index_1 ("0.01, 0.08, 0.32");
          index_2 ("0.01, 0.08, 0.32");
          values ( \
            "0.0392253, 0.0503174, 0.128662", \
            "0.0685547, 0.0774739, 0.160954", \
            "0.0709717, 0.0679686, 0.146142" \
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 0.00522844;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.0128181;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (GATE_N) {
      direction : input;
      capacitance : 0.0141913;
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
        cell_rise (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0534954, 0.0597569, 0.0820609, 0.114322, 0.179254", \
            "0.0510449, 0.0566269, 0.077681, 0.109151, 0.173467", \
            "0.0434768, 0.0502356, 0.0731779, 0.102967, 0.165103", \
            "0.0411946, 0.0477136, 0.0702331, 0.101269, 0.161992", \
            "0.039578, 0.0466299, 0.0707963, 0.103919, 0.166082" \
          );
        }
        rise_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0919125, 0.104353, 0.148111, 0.210833, 0.336205", \
            "0.10232, 0.112785, 0.151943, 0.212094, 0.3366", \
            "0.131866, 0.138783, 0.169545, 0.222794, 0.340467", \
            "0.191708, 0.194834, 0.212655, 0.252842, 0.356538", \
            "0.296096, 0.298401, 0.310549, 0.337979, 0.413882" \
          );
        }
        cell_fall (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0420718, 0.047636, 0.0673415, 0.0962763, 0.155405", \
            "0.0422128, 0.0470234, 0.0645556, 0.0916616, 0.149774", \
            "0.054104, 0.0583247, 0.0712536, 0.0918811, 0.143831", \
            "0.0649419, 0.0707294, 0.0887689, 0.111022, 0.151624", \
            "0.0762032, 0.0832346, 0.106288, 0.135707, 0.187019" \
          );
        }
        fall_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0850803, 0.0985382, 0.145266, 0.210499, 0.33815", \
            "0.0641808, 0.0784624, 0.128793, 0.197964, 0.329711", \
            "0.0551226, 0.0631718, 0.102947, 0.171991, 0.307388", \
            "0.0976545, 0.101332, 0.11706, 0.164691, 0.291038", \
            "0.192271, 0.195349, 0.20817, 0.229831, 0.304254" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.00069889, -0.00185695, -0.00591026, -0.0117011, -0.0232858", \
            "-0.000769131, -0.00192729, -0.00598089, -0.0117722, -0.0233584", \
            "-0.000940035, -0.00209897, -0.00615468, -0.0119483, -0.0235395", \
            "-0.00119926, -0.00235985, -0.00642023, -0.0122188, -0.0238187", \
            "-0.00169763, -0.00286063, -0.00692868, -0.0127363, -0.0243509" \
          );
        }
        fall_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.000397582, -0.0015558, -0.00560974, -0.0114018, -0.0229918", \
            "-0.000467254, -0.00162554, -0.00567964, -0.0114719, -0.0230627", \
            "-0.000636839, -0.0017958, -0.00585173, -0.0116459, -0.0232402", \
            "-0.000894432, -0.002055, -0.00611536, -0.011914, -0.023515", \
            "-0.00139118, -0.00255413, -0.00662197, -0.0124291, -0.0240429" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0790473, 0.08624, 0.109982, 0.141864, 0.202917", \
            "0.0780866, 0.0850409, 0.108289, 0.139854, 0.200643", \
            "0.0746326, 0.0813904, 0.104359, 0.135883, 0.1967", \
            "0.0610985, 0.0687591, 0.0940633, 0.127842, 0.190507", \
            "0.0178669, 0.0279116, 0.0600684, 0.100686, 0.172037" \
          );
        }
        rise_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0984278, 0.110499, 0.153453, 0.215314, 0.339515", \
            "0.0990191, 0.111171, 0.154141, 0.215899, 0.339939", \
            "0.107224, 0.118495, 0.159305, 0.219187, 0.341794", \
            "0.124707, 0.134484, 0.171977, 0.229414, 0.348893", \
            "0.158125, 0.168162, 0.204349, 0.258651, 0.371724" \
          );
        }
        cell_fall (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.078181, 0.0840288, 0.104048, 0.131706, 0.18575", \
            "0.0764978, 0.0824383, 0.102602, 0.130307, 0.184344", \
            "0.0737992, 0.0798364, 0.100187, 0.12802, 0.182076", \
            "0.0665393, 0.0730799, 0.0946321, 0.12359, 0.178846", \
            "0.0305053, 0.0395538, 0.0680899, 0.10386, 0.167012" \
          );
        }
        fall_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.103124, 0.113713, 0.150853, 0.205643, 0.321025", \
            "0.0983132, 0.109151, 0.147072, 0.202556, 0.318539", \
            "0.0914744, 0.102561, 0.141406, 0.197793, 0.314485", \
            "0.0948288, 0.105143, 0.142114, 0.197026, 0.312305", \
            "0.119075, 0.129352, 0.165188, 0.216836, 0.324128" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.000276941, -0.000897313, -0.00500962, -0.0108901, -0.0226728", \
            "0.000196999, -0.000977223, -0.00508916, -0.010969, -0.0227505", \
            "6.34022e-05, -0.00111059, -0.00522129, -0.0110992, -0.022877", \
            "-0.000101394, -0.00127474, -0.00538246, -0.0112559, -0.0230258", \
            "-0.000402352, -0.00157768, -0.00568633, -0.011553, -0.0233037" \
          );
        }
        fall_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.000560121, -0.000614126, -0.00472634, -0.0106069, -0.0223915", \
            "0.000480171, -0.000694001, -0.00480584, -0.0106857, -0.0224691", \
            "0.00034657, -0.000827363, -0.004938, -0.0108159, -0.0225953", \
            "0.000181228, -0.000991915, -0.0050993, -0.0109725, -0.0227438", \
            "-0.000121413, -0.00129653, -0.00540462, -0.0112707, -0.0230217" \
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
        cell_rise (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0552559, 0.0614189, 0.0835287, 0.115671, 0.180521", \
            "0.0528816, 0.0583443, 0.0791771, 0.110527, 0.174767", \
            "0.0456077, 0.0522106, 0.0747064, 0.104394, 0.166493", \
            "0.043266, 0.049673, 0.0719065, 0.102767, 0.163458", \
            "0.0417323, 0.048742, 0.0727569, 0.105704, 0.167718" \
          );
        }
        rise_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0944531, 0.106963, 0.150758, 0.213428, 0.338704", \
            "0.104843, 0.115408, 0.154677, 0.214777, 0.33914", \
            "0.133719, 0.14087, 0.17201, 0.225393, 0.343072", \
            "0.193006, 0.196284, 0.21463, 0.255173, 0.359049", \
            "0.29681, 0.299281, 0.311904, 0.339668, 0.416144" \
          );
        }
        cell_fall (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0439185, 0.0494546, 0.069153, 0.0981279, 0.157292", \
            "0.0436317, 0.0484754, 0.0661348, 0.0933839, 0.151621", \
            "0.055332, 0.0594723, 0.0723012, 0.0932066, 0.145513", \
            "0.066705, 0.0724107, 0.0902272, 0.112275, 0.152907", \
            "0.0784687, 0.0854426, 0.108304, 0.137503, 0.188526" \
          );
        }
        fall_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0908473, 0.104321, 0.150972, 0.216108, 0.343745", \
            "0.0696568, 0.084119, 0.134559, 0.203606, 0.335319", \
            "0.0572719, 0.0660258, 0.107701, 0.177399, 0.312975", \
            "0.0986563, 0.102386, 0.119098, 0.168963, 0.296286", \
            "0.193666, 0.196806, 0.209782, 0.231569, 0.3085" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.000397582, -0.0015558, -0.00560974, -0.0114018, -0.0229918", \
            "-0.000467254, -0.00162554, -0.00567964, -0.0114719, -0.0230627", \
            "-0.000636839, -0.0017958, -0.00585173, -0.0116459, -0.0232402", \
            "-0.000894432, -0.002055, -0.00611536, -0.011914, -0.023515", \
            "-0.00139118, -0.00255413, -0.00662197, -0.0124291, -0.0240429" \
          );
        }
        fall_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.00069889, -0.00185695, -0.00591026, -0.0117011, -0.0232858", \
            "-0.000769131, -0.00192729, -0.00598089, -0.0117722, -0.0233584", \
            "-0.000940035, -0.00209897, -0.00615468, -0.0119483, -0.0235395", \
            "-0.00119926, -0.00235985, -0.00642023, -0.0122188, -0.0238187", \
            "-0.00169763, -0.00286063, -0.00692868, -0.0127363, -0.0243509" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0805209, 0.0876812, 0.111362, 0.143212, 0.204257", \
            "0.0795106, 0.0864437, 0.109648, 0.141192, 0.201979", \
            "0.0758612, 0.0826262, 0.105622, 0.137172, 0.198023", \
            "0.0620478, 0.0697333, 0.0951195, 0.128988, 0.191765", \
            "0.0180057, 0.028127, 0.0604994, 0.101345, 0.172998" \
          );
        }
        rise_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.100969, 0.113074, 0.15607, 0.217956, 0.342174", \
            "0.101528, 0.113723, 0.156756, 0.218547, 0.342607", \
            "0.109456, 0.120843, 0.161862, 0.221853, 0.344509", \
            "0.12633, 0.13632, 0.174262, 0.231985, 0.351653", \
            "0.158914, 0.16913, 0.205845, 0.260668, 0.374332" \
          );
        }
        cell_fall (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0808167, 0.0865574, 0.106327, 0.133826, 0.18777", \
            "0.0790845, 0.0849207, 0.104855, 0.132415, 0.18636", \
            "0.0763151, 0.0822733, 0.102442, 0.130141, 0.184099", \
            "0.0692596, 0.0757191, 0.0970689, 0.12587, 0.180932", \
            "0.0340105, 0.0429442, 0.0711721, 0.106645, 0.169437" \
          );
        }
        fall_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.106213, 0.117071, 0.154793, 0.210049, 0.325927", \
            "0.101575, 0.112625, 0.151047, 0.206962, 0.323426", \
            "0.0946621, 0.105933, 0.145245, 0.202047, 0.319256", \
            "0.0975251, 0.108046, 0.145504, 0.200904, 0.31678", \
            "0.121579, 0.131985, 0.16817, 0.220155, 0.327972" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.000560121, -0.000614126, -0.00472634, -0.0106069, -0.0223915", \
            "0.000480171, -0.000694001, -0.00480584, -0.0106857, -0.0224691", \
            "0.00034657, -0.000827363, -0.004938, -0.0108159, -0.0225953", \
            "0.000181228, -0.000991915, -0.0050993, -0.0109725, -0.0227438", \
            "-0.000121413, -0.00129653, -0.00540462, -0.0112707, -0.0230217" \
          );
        }
        fall_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.000276941, -0.000897313, -0.00500962, -0.0108901, -0.0226728", \
            "0.000196999, -0.000977223, -0.00508916, -0.010969, -0.0227505", \
            "6.34022e-05, -0.00111059, -0.00522129, -0.0110992, -0.022877", \
            "-0.000101394, -0.00127474, -0.00538246, -0.0112559, -0.0230258", \
            "-0.000402352, -0.00157768, -0.00568633, -0.011553, -0.0233037" \
          );
        }
      }
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.0338035;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }

  cell (CML_DFF) {
    area : 243.1296;
    cell_leakage_power : 191098;
    leakage_power () {
      value : 191367;
      when : "!CLK & CLK_N & !D & D_N & !Q & Q_N";
    }
    leakage_power () {
      value : 191074;
      when : "!CLK & CLK_N & D & !D_N & !Q & Q_N";
    }
    leakage_power () {
      value : 191323;
      when : "CLK & !CLK_N & D & !D_N & Q & !Q_N";
    }
    leakage_power () {
      value : 191368;
      when : "!CLK & CLK_N & D & !D_N & Q & !Q_N";
    }
    leakage_power () {
      value : 190615;
      when : "CLK & !CLK_N & !D & D_N & Q & !Q_N";
    }
    leakage_power () {
      value : 191090;
      when : "!CLK & CLK_N & !D & D_N & Q & !Q_N";
    }
    leakage_power () {
      value : 191327;
      when : "CLK & !CLK_N & !D & D_N & !Q & Q_N";
    }
    leakage_power () {
      value : 190617;
      when : "CLK & !CLK_N & D & !D_N & !Q & Q_N";
    }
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
      capacitance : 0.00513024;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (quelm_constraint_3x3) {
          index_1 ("0.01, 0.08, 0.32");
          index_2 ("0.01, 0.08, 0.32");
          values ( \
            "0.0976563, 0.102393, 0.0983643", \
            "0.0854736, 0.0899252, 0.088737", \
            "0.108325, 0.107617, 0.104769" \
          );
        }
        fall_constraint (quelm_constraint_3x3) {
          index_1 ("0.01, 0.08, 0.32");
          index_2 ("0.01, 0.08, 0.32");
          values ( \
            "0.0870769, 0.0909668, 0.0904785", \
            "0.0758057, 0.0791341, 0.0807129", \
            "0.095874, 0.0948728, 0.096761" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (quelm_constraint_3x3) {
          index_1 ("0.01, 0.08, 0.32");
          index_2 ("0.01, 0.08, 0.32");
          values ( \
            "-0.0301106, -0.032959, -0.0062256", \
            "-0.0237305, -0.0229655, 0.0084961", \
            "-0.0244873, -0.0231285, 0" \
          );
        }
        fall_constraint (quelm_constraint_3x3) {
          index_1 ("0.01, 0.08, 0.32");
          index_2 ("0.01, 0.08, 0.32");
          values ( \
            "-0.0245768, -0.0263672, 0.000415", \
            "-0.0173584, -0.0157715, 0.0165201", \
            "-0.0141113, -0.0127439, 0.0086751" \
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 0.00517051;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.0205148;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLK_N) {
      direction : input;
      capacitance : 0.0199049;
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
        cell_rise (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0791701, 0.0861152, 0.109596, 0.141829, 0.20426", \
            "0.078625, 0.0853282, 0.108324, 0.140252, 0.20245", \
            "0.0784686, 0.0847877, 0.106931, 0.138307, 0.200057", \
            "0.0720027, 0.0791637, 0.103188, 0.135898, 0.197948", \
            "0.0498461, 0.0588388, 0.0879992, 0.125547, 0.193175" \
          );
        }
        rise_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.114315, 0.125799, 0.167292, 0.227872, 0.35063", \
            "0.116083, 0.127565, 0.168814, 0.229059, 0.3514", \
            "0.129699, 0.139689, 0.17701, 0.234061, 0.353765", \
            "0.151617, 0.160435, 0.194289, 0.247499, 0.362082", \
            "0.19086, 0.200311, 0.234231, 0.284857, 0.391248" \
          );
        }
        cell_fall (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0965888, 0.102784, 0.123985, 0.153828, 0.213148", \
            "0.0958201, 0.102138, 0.123631, 0.153639, 0.212994", \
            "0.0952242, 0.101773, 0.123775, 0.154069, 0.213467", \
            "0.0963546, 0.103238, 0.125636, 0.155574, 0.214745", \
            "0.0808045, 0.0901304, 0.119584, 0.156294, 0.220377" \
          );
        }
        fall_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.109666, 0.121683, 0.16317, 0.222606, 0.343478", \
            "0.108258, 0.120055, 0.161286, 0.220635, 0.341343", \
            "0.102622, 0.114382, 0.1559, 0.215671, 0.336579", \
            "0.103373, 0.114238, 0.153671, 0.211555, 0.330515", \
            "0.134726, 0.145217, 0.180757, 0.230047, 0.338949" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.000487997, -0.0016525, -0.00572834, -0.0115517, -0.0232066", \
            "-0.000632837, -0.00179714, -0.00587269, -0.0116961, -0.023352", \
            "-0.000880911, -0.00204514, -0.0061205, -0.0119439, -0.0236007", \
            "-0.0011286, -0.00229413, -0.00637217, -0.0121977, -0.0238563", \
            "-0.00151515, -0.00268475, -0.00677275, -0.0126053, -0.0242696" \
          );
        }
        fall_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-9.39416e-05, -0.0012583, -0.00533363, -0.0111561, -0.0228097", \
            "-0.00023727, -0.00140152, -0.00547663, -0.0112991, -0.0229534", \
            "-0.000487173, -0.00165144, -0.00572654, -0.0115492, -0.0232042", \
            "-0.000742162, -0.0019079, -0.00598614, -0.011811, -0.0234673", \
            "-0.001136, -0.00230581, -0.00639398, -0.0122258, -0.0238855" \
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
        cell_rise (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0802767, 0.0871571, 0.110494, 0.142624, 0.204998", \
            "0.0797195, 0.0863607, 0.109205, 0.141028, 0.203169", \
            "0.0796004, 0.0858429, 0.107816, 0.139072, 0.20076", \
            "0.0728393, 0.0799904, 0.104003, 0.136703, 0.198671", \
            "0.0500774, 0.0591313, 0.0884447, 0.126124, 0.193895" \
          );
        }
        rise_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.114394, 0.126011, 0.167769, 0.228584, 0.351647", \
            "0.116007, 0.127648, 0.169202, 0.229708, 0.352379", \
            "0.129401, 0.139582, 0.177319, 0.234678, 0.354735", \
            "0.151687, 0.160599, 0.194738, 0.248271, 0.363232", \
            "0.19092, 0.200562, 0.23498, 0.28595, 0.392627" \
          );
        }
        cell_fall (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.100985, 0.107167, 0.128253, 0.15791, 0.216969", \
            "0.100329, 0.10662, 0.127973, 0.157784, 0.216862", \
            "0.0998097, 0.106331, 0.128196, 0.158285, 0.217373", \
            "0.100222, 0.107103, 0.129553, 0.159651, 0.218635", \
            "0.0848296, 0.0940521, 0.123258, 0.159787, 0.223809" \
          );
        }
        fall_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.112428, 0.124623, 0.166488, 0.226104, 0.347083", \
            "0.111271, 0.12322, 0.164729, 0.224191, 0.344955", \
            "0.106686, 0.118484, 0.159972, 0.219562, 0.340296", \
            "0.107364, 0.118396, 0.157962, 0.215791, 0.334624", \
            "0.137219, 0.147813, 0.183764, 0.233818, 0.342907" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-9.39416e-05, -0.0012583, -0.00533363, -0.0111561, -0.0228097", \
            "-0.00023727, -0.00140152, -0.00547663, -0.0112991, -0.0229534", \
            "-0.000487173, -0.00165144, -0.00572654, -0.0115492, -0.0232042", \
            "-0.000742162, -0.0019079, -0.00598614, -0.011811, -0.0234673", \
            "-0.001136, -0.00230581, -0.00639398, -0.0122258, -0.0238855" \
          );
        }
        fall_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.000487997, -0.0016525, -0.00572834, -0.0115517, -0.0232066", \
            "-0.000632837, -0.00179714, -0.00587269, -0.0116961, -0.023352", \
            "-0.000880911, -0.00204514, -0.0061205, -0.0119439, -0.0236007", \
            "-0.0011286, -0.00229413, -0.00637217, -0.0121977, -0.0238563", \
            "-0.00151515, -0.00268475, -0.00677275, -0.0126053, -0.0242696" \
          );
        }
      }
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.0696509;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
}
