/* Written by python3 -m quelm.characterise --corners tt ss --extracted build/extracted --lef-dir build/lef --out-dir build/lib */
/* Quelm MCML cells at corner tt, tt MOS, typical resistors and capacitors, 1.20 V, 25 C.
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

  /* Each threshold is written in the frame in which signoff's arcs check reads it.
     The input delay threshold is a share of the 0.4 V swing between the input's
     configured levels, VDD - 400 mV and VDD. The output delay threshold is a share
     of VDD. Both name VDD - 200 mV. The slew thresholds are shares of each edge's
     own swing, from the level before the edge to the level after it, VDD - 320 mV
     and VDD - 80 mV for a full 0.4 V edge. */
  input_threshold_pct_rise : 50.0000;
  input_threshold_pct_fall : 50.0000;
  output_threshold_pct_rise : 83.3333;
  output_threshold_pct_fall : 83.3333;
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
    cell_leakage_power : 122021;
    leakage_power () {
      value : 122039;
      when : "A & !A_N";
    }
    leakage_power () {
      value : 122003;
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
      capacitance : 0.00595997;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.00578228;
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
            "0.0209681, 0.0259889, 0.0441444, 0.0704669, 0.123314", \
            "0.0181528, 0.024113, 0.0408991, 0.0663094, 0.118594", \
            "0.0151014, 0.0207732, 0.0392246, 0.0644718, 0.114122", \
            "0.0121099, 0.0181723, 0.0382031, 0.0642649, 0.113247", \
            "0.00433973, 0.0109355, 0.0330774, 0.0624793, 0.11554" \
          );
        }
        rise_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0351003, 0.0456131, 0.0831608, 0.137046, 0.244689", \
            "0.0473474, 0.0546664, 0.0868158, 0.137917, 0.244738", \
            "0.0812192, 0.0859632, 0.105614, 0.148395, 0.248229", \
            "0.130694, 0.13287, 0.146767, 0.178034, 0.26367", \
            "0.22936, 0.231192, 0.240067, 0.259651, 0.321279" \
          );
        }
        cell_fall (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0190595, 0.023793, 0.0417937, 0.0687088, 0.12234", \
            "0.0228912, 0.0261784, 0.0397792, 0.0653256, 0.11906", \
            "0.0294419, 0.0346797, 0.0504291, 0.0698312, 0.118485", \
            "0.0354219, 0.0416731, 0.0614468, 0.0858662, 0.129089", \
            "0.0442649, 0.0509917, 0.0735564, 0.102948, 0.154554" \
          );
        }
        fall_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0267699, 0.0387425, 0.0789294, 0.133428, 0.239954", \
            "0.0208191, 0.0291406, 0.0695011, 0.126256, 0.235796", \
            "0.0464458, 0.0499505, 0.0691094, 0.120061, 0.224375", \
            "0.0926517, 0.0953971, 0.108246, 0.13454, 0.225233", \
            "0.186462, 0.188145, 0.197103, 0.215571, 0.265006" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.000735426, -0.00216644, -0.00717447, -0.014326, -0.0286091", \
            "-0.000833894, -0.00226564, -0.00727551, -0.0144293, -0.0287185", \
            "-0.00106254, -0.0024973, -0.00751455, -0.0146759, -0.0289804", \
            "-0.00141335, -0.00285119, -0.0078785, -0.0150519, -0.0293804", \
            "-0.00209899, -0.00353955, -0.00857828, -0.0157697, -0.0301381" \
          );
        }
        fall_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.000733373, -0.00216543, -0.00717787, -0.0143388, -0.0286606", \
            "-0.000820848, -0.00225335, -0.00726653, -0.0144277, -0.0287496", \
            "-0.00102612, -0.00246084, -0.00747861, -0.0146427, -0.0289669", \
            "-0.00134726, -0.00278408, -0.00780824, -0.0149783, -0.0293084", \
            "-0.00199184, -0.00343021, -0.00846105, -0.0156405, -0.0299839" \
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
            "0.0208939, 0.0258988, 0.0440248, 0.0703206, 0.123073", \
            "0.018008, 0.0239514, 0.0408215, 0.066212, 0.118411", \
            "0.0152165, 0.0208482, 0.0392307, 0.0644482, 0.114075", \
            "0.0123673, 0.0183966, 0.0383451, 0.0643505, 0.113298", \
            "0.00465467, 0.0112377, 0.033331, 0.0626799, 0.115697" \
          );
        }
        rise_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0354718, 0.0458828, 0.083314, 0.137152, 0.244769", \
            "0.0477758, 0.0550569, 0.087098, 0.138136, 0.244839", \
            "0.081664, 0.086413, 0.106028, 0.14869, 0.248418", \
            "0.13107, 0.133261, 0.147168, 0.178433, 0.263942", \
            "0.229605, 0.23147, 0.240414, 0.260044, 0.321719" \
          );
        }
        cell_fall (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0192208, 0.0239874, 0.0420923, 0.0690404, 0.122641", \
            "0.0230223, 0.0262847, 0.0399748, 0.0656011, 0.11934", \
            "0.0297117, 0.0349248, 0.0506095, 0.0699543, 0.118692", \
            "0.0357423, 0.0419785, 0.0617043, 0.0860702, 0.129201", \
            "0.0445759, 0.0512996, 0.0738441, 0.103203, 0.154748" \
          );
        }
        fall_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0281595, 0.0401999, 0.0802142, 0.13449, 0.240688", \
            "0.0213031, 0.0299814, 0.0706374, 0.127236, 0.236523", \
            "0.0466627, 0.0501665, 0.0696836, 0.120794, 0.225", \
            "0.0928087, 0.0955699, 0.108422, 0.134876, 0.225688", \
            "0.186452, 0.188156, 0.19716, 0.215633, 0.265099" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.000733373, -0.00216543, -0.00717787, -0.0143388, -0.0286606", \
            "-0.000820848, -0.00225335, -0.00726653, -0.0144277, -0.0287496", \
            "-0.00102612, -0.00246084, -0.00747861, -0.0146427, -0.0289669", \
            "-0.00134726, -0.00278408, -0.00780824, -0.0149783, -0.0293084", \
            "-0.00199184, -0.00343021, -0.00846105, -0.0156405, -0.0299839" \
          );
        }
        fall_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.000735426, -0.00216644, -0.00717447, -0.014326, -0.0286091", \
            "-0.000833894, -0.00226564, -0.00727551, -0.0144293, -0.0287185", \
            "-0.00106254, -0.0024973, -0.00751455, -0.0146759, -0.0289804", \
            "-0.00141335, -0.00285119, -0.0078785, -0.0150519, -0.0293804", \
            "-0.00209899, -0.00353955, -0.00857828, -0.0157697, -0.0301381" \
          );
        }
      }
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.0357877;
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
      capacitance : 0.0644514;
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
    cell_leakage_power : 117996;
    leakage_power () {
      value : 119735;
      when : "GATE & !GATE_N & !D & D_N";
    }
    leakage_power () {
      value : 119741;
      when : "GATE & !GATE_N & D & !D_N";
    }
    leakage_power () {
      value : 117258;
      when : "!GATE & GATE_N & !D & D_N & !Q & Q_N";
    }
    leakage_power () {
      value : 116991;
      when : "!GATE & GATE_N & D & !D_N & !Q & Q_N";
    }
    leakage_power () {
      value : 117257;
      when : "!GATE & GATE_N & D & !D_N & Q & !Q_N";
    }
    leakage_power () {
      value : 116990;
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
      capacitance : 0.00525211;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (quelm_constraint_3x3) {
          index_1 ("0.01, 0.08, 0.32");
          index_2 ("0.01, 0.08, 0.32");
          values ( \
            "0.0319011, 0.0362549, 0.0170166", \
            "0.0239502, 0.0265625, 0.00660805", \
            "0.0340333, 0.0349285, 0.0213541" \
          );
        }
        fall_constraint (quelm_constraint_3x3) {
          index_1 ("0.01, 0.08, 0.32");
          index_2 ("0.01, 0.08, 0.32");
          values ( \
            "0.0310873, 0.035376, 0.0157715", \
            "0.023291, 0.0257325, 0.00519205", \
            "0.0332032, 0.0339845, 0.0206869" \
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
            "0.031901, 0.0430664, 0.0979492", \
            "0.0569092, 0.0652994, 0.129329", \
            "0.0680665, 0.0641925, 0.0994302" \
          );
        }
        fall_constraint (quelm_constraint_3x3) {
          index_1 ("0.01, 0.08, 0.32");
          index_2 ("0.01, 0.08, 0.32");
          values ( \
            "0.0315755, 0.042627, 0.0979492", \
            "0.0566895, 0.0650228, 0.129329", \
            "0.0684815, 0.0651366, 0.0994302" \
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 0.00530238;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.0134795;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (GATE_N) {
      direction : input;
      capacitance : 0.0146639;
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
            "0.0467454, 0.0521215, 0.0714108, 0.0994252, 0.155897", \
            "0.0439485, 0.0486041, 0.0665757, 0.0937391, 0.149538", \
            "0.033576, 0.0395949, 0.0603174, 0.0871736, 0.140697", \
            "0.0322184, 0.0378722, 0.0575896, 0.0845918, 0.137693", \
            "0.0305484, 0.0366131, 0.0574432, 0.0861978, 0.140252" \
          );
        }
        rise_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0834217, 0.0944538, 0.133488, 0.189625, 0.30199", \
            "0.0945509, 0.103658, 0.138272, 0.191033, 0.302377", \
            "0.126177, 0.13148, 0.156775, 0.202806, 0.306892", \
            "0.184644, 0.188593, 0.20215, 0.234668, 0.324057", \
            "0.285354, 0.286842, 0.295521, 0.317513, 0.382168" \
          );
        }
        cell_fall (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0386991, 0.0438428, 0.062063, 0.0888423, 0.143469", \
            "0.0384893, 0.0427525, 0.0584725, 0.0832307, 0.136913", \
            "0.0501619, 0.0541261, 0.0662138, 0.0835439, 0.129933", \
            "0.0600205, 0.0653872, 0.0821717, 0.102895, 0.139591", \
            "0.0713356, 0.0777131, 0.0987618, 0.125812, 0.173167" \
          );
        }
        fall_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0741295, 0.0862905, 0.128334, 0.186809, 0.301162", \
            "0.0516, 0.064243, 0.110152, 0.173043, 0.291916", \
            "0.0476348, 0.0530179, 0.0839738, 0.145447, 0.267775", \
            "0.0900861, 0.0933446, 0.106043, 0.14002, 0.251875", \
            "0.180304, 0.182921, 0.194044, 0.213373, 0.268442" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.000862251, -0.00229585, -0.00731367, -0.0144827, -0.028822", \
            "-0.000942695, -0.00237647, -0.00739479, -0.0145646, -0.0289061", \
            "-0.00114422, -0.00257883, -0.00759971, -0.0147728, -0.0291223", \
            "-0.00144994, -0.00288626, -0.00791219, -0.0150912, -0.0294534", \
            "-0.00202967, -0.00346812, -0.00850119, -0.0156893, -0.0300687" \
          );
        }
        fall_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.000544239, -0.00197815, -0.0069972, -0.0141684, -0.0285146", \
            "-0.000622502, -0.00205652, -0.0070758, -0.0142473, -0.0285948", \
            "-0.000817081, -0.0022518, -0.00727305, -0.0144468, -0.0287994", \
            "-0.00111403, -0.0025503, -0.00757599, -0.0147545, -0.0291158", \
            "-0.00168687, -0.00312513, -0.00815741, -0.015344, -0.0297192" \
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
            "0.0732374, 0.0798365, 0.10173, 0.131258, 0.187836", \
            "0.0727548, 0.0791025, 0.100469, 0.129658, 0.185968", \
            "0.0707491, 0.0767971, 0.0976019, 0.126507, 0.182658", \
            "0.0617541, 0.0683419, 0.0904517, 0.120591, 0.177839", \
            "0.0328233, 0.0412789, 0.0686257, 0.103672, 0.166333" \
          );
        }
        rise_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0905241, 0.101092, 0.139047, 0.194098, 0.305115", \
            "0.0912154, 0.10187, 0.139817, 0.194731, 0.305546", \
            "0.0999374, 0.109627, 0.145245, 0.1983, 0.307377", \
            "0.116064, 0.124529, 0.156836, 0.207301, 0.313658", \
            "0.147552, 0.156144, 0.187449, 0.234885, 0.334541" \
          );
        }
        cell_fall (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0820612, 0.0875847, 0.10647, 0.132786, 0.184633", \
            "0.0804852, 0.0861258, 0.105263, 0.131718, 0.183631", \
            "0.0784591, 0.0842324, 0.103637, 0.130235, 0.182178", \
            "0.0747937, 0.0808147, 0.100826, 0.128118, 0.180743", \
            "0.0516924, 0.0597619, 0.0854594, 0.118038, 0.17615" \
          );
        }
        fall_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0937795, 0.103627, 0.137686, 0.187557, 0.292058", \
            "0.0899026, 0.0997944, 0.134278, 0.184621, 0.289516", \
            "0.0826705, 0.09276, 0.128109, 0.179312, 0.284875", \
            "0.0838395, 0.0932979, 0.127023, 0.176875, 0.28128", \
            "0.105072, 0.114436, 0.14696, 0.193668, 0.290201" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-6.85047e-05, -0.00151396, -0.006575, -0.0138092, -0.028295", \
            "-0.000152628, -0.00159809, -0.00665889, -0.0138928, -0.0283778", \
            "-0.000296507, -0.00174204, -0.00680239, -0.0140353, -0.0285185", \
            "-0.000466771, -0.0019123, -0.00697208, -0.0142034, -0.0286829", \
            "-0.000775611, -0.00222182, -0.00728096, -0.0145077, -0.0289755" \
          );
        }
        fall_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.000257754, -0.00118782, -0.00624892, -0.0134835, -0.0279713", \
            "0.00017365, -0.00127185, -0.00633274, -0.013567, -0.0280541", \
            "3.01539e-05, -0.00141536, -0.00647596, -0.0137093, -0.0281943", \
            "-0.000139624, -0.00158518, -0.00664513, -0.0138768, -0.0283579", \
            "-0.000449687, -0.00189576, -0.00695461, -0.0141812, -0.0286499" \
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
            "0.0483051, 0.0535829, 0.0726807, 0.10058, 0.156972", \
            "0.0456168, 0.0501354, 0.0678731, 0.0949192, 0.150647", \
            "0.0354472, 0.0413002, 0.0617729, 0.0884004, 0.141901", \
            "0.0340903, 0.0396368, 0.059074, 0.0858874, 0.138939", \
            "0.0324578, 0.0384775, 0.0591592, 0.0877476, 0.141656" \
          );
        }
        rise_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0857163, 0.096814, 0.13589, 0.191998, 0.304312", \
            "0.0967669, 0.105986, 0.140742, 0.193512, 0.304742", \
            "0.127729, 0.13327, 0.158973, 0.205164, 0.309295", \
            "0.186223, 0.190013, 0.203889, 0.236761, 0.326348", \
            "0.285929, 0.28757, 0.296688, 0.319134, 0.384164" \
          );
        }
        cell_fall (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0404529, 0.0455754, 0.0638033, 0.0906164, 0.145259", \
            "0.0397411, 0.0440562, 0.059932, 0.0848543, 0.138659", \
            "0.0513237, 0.0552177, 0.0671146, 0.0846997, 0.131483", \
            "0.0616514, 0.066947, 0.0835389, 0.104085, 0.140666", \
            "0.0733857, 0.0797157, 0.100605, 0.127471, 0.174583" \
          );
        }
        fall_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0793175, 0.0914561, 0.133329, 0.191607, 0.305748", \
            "0.0562839, 0.0692276, 0.115254, 0.177897, 0.296518", \
            "0.0488912, 0.0548625, 0.0877709, 0.15006, 0.272322", \
            "0.0909806, 0.0942871, 0.107111, 0.143199, 0.256084", \
            "0.181369, 0.184053, 0.195342, 0.214807, 0.271476" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.000544239, -0.00197815, -0.0069972, -0.0141684, -0.0285146", \
            "-0.000622502, -0.00205652, -0.0070758, -0.0142473, -0.0285948", \
            "-0.000817081, -0.0022518, -0.00727305, -0.0144468, -0.0287994", \
            "-0.00111403, -0.0025503, -0.00757599, -0.0147545, -0.0291158", \
            "-0.00168687, -0.00312513, -0.00815741, -0.015344, -0.0297192" \
          );
        }
        fall_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.000862251, -0.00229585, -0.00731367, -0.0144827, -0.028822", \
            "-0.000942695, -0.00237647, -0.00739479, -0.0145646, -0.0289061", \
            "-0.00114422, -0.00257883, -0.00759971, -0.0147728, -0.0291223", \
            "-0.00144994, -0.00288626, -0.00791219, -0.0150912, -0.0294534", \
            "-0.00202967, -0.00346812, -0.00850119, -0.0156893, -0.0300687" \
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
            "0.0746427, 0.0812001, 0.103013, 0.132496, 0.189047", \
            "0.0741024, 0.0804221, 0.10173, 0.130884, 0.187176", \
            "0.0719543, 0.0779929, 0.0987929, 0.127702, 0.183862", \
            "0.0628075, 0.0693975, 0.0915317, 0.121711, 0.179015", \
            "0.0331135, 0.0416412, 0.0691864, 0.104432, 0.167331" \
          );
        }
        rise_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0928411, 0.103429, 0.141393, 0.196444, 0.307458", \
            "0.0934986, 0.104182, 0.142161, 0.197082, 0.307896", \
            "0.101914, 0.111714, 0.147522, 0.200664, 0.309772", \
            "0.11762, 0.126171, 0.158883, 0.209593, 0.316101", \
            "0.148323, 0.157081, 0.188867, 0.236761, 0.336895" \
          );
        }
        cell_fall (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0845847, 0.0900445, 0.108745, 0.134925, 0.186676", \
            "0.0829956, 0.0885653, 0.107521, 0.133849, 0.185671", \
            "0.0808977, 0.0866125, 0.105873, 0.132361, 0.184219", \
            "0.077327, 0.0832881, 0.103155, 0.130348, 0.182814", \
            "0.0549393, 0.0629049, 0.0883233, 0.120632, 0.178436" \
          );
        }
        fall_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.096518, 0.106644, 0.141301, 0.191622, 0.296564", \
            "0.0928162, 0.102928, 0.137922, 0.188679, 0.294003", \
            "0.0855917, 0.0958554, 0.131647, 0.183238, 0.289264", \
            "0.0862898, 0.0959718, 0.130121, 0.180448, 0.285409", \
            "0.107295, 0.116762, 0.149579, 0.196625, 0.293666" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.000257754, -0.00118782, -0.00624892, -0.0134835, -0.0279713", \
            "0.00017365, -0.00127185, -0.00633274, -0.013567, -0.0280541", \
            "3.01539e-05, -0.00141536, -0.00647596, -0.0137093, -0.0281943", \
            "-0.000139624, -0.00158518, -0.00664513, -0.0138768, -0.0283579", \
            "-0.000449687, -0.00189576, -0.00695461, -0.0141812, -0.0286499" \
          );
        }
        fall_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-6.85047e-05, -0.00151396, -0.006575, -0.0138092, -0.028295", \
            "-0.000152628, -0.00159809, -0.00665889, -0.0138928, -0.0283778", \
            "-0.000296507, -0.00174204, -0.00680239, -0.0140353, -0.0285185", \
            "-0.000466771, -0.0019123, -0.00697208, -0.0142034, -0.0286829", \
            "-0.000775611, -0.00222182, -0.00728096, -0.0145077, -0.0289755" \
          );
        }
      }
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.0361787;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }

  cell (CML_DFF) {
    area : 243.1296;
    cell_leakage_power : 233729;
    leakage_power () {
      value : 233813;
      when : "!CLK & CLK_N & !D & D_N & !Q & Q_N";
    }
    leakage_power () {
      value : 233733;
      when : "!CLK & CLK_N & D & !D_N & !Q & Q_N";
    }
    leakage_power () {
      value : 233834;
      when : "CLK & !CLK_N & D & !D_N & Q & !Q_N";
    }
    leakage_power () {
      value : 233836;
      when : "!CLK & CLK_N & D & !D_N & Q & !Q_N";
    }
    leakage_power () {
      value : 233507;
      when : "CLK & !CLK_N & !D & D_N & Q & !Q_N";
    }
    leakage_power () {
      value : 233757;
      when : "!CLK & CLK_N & !D & D_N & Q & !Q_N";
    }
    leakage_power () {
      value : 233839;
      when : "CLK & !CLK_N & !D & D_N & !Q & Q_N";
    }
    leakage_power () {
      value : 233510;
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
      capacitance : 0.00522949;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (quelm_constraint_3x3) {
          index_1 ("0.01, 0.08, 0.32");
          index_2 ("0.01, 0.08, 0.32");
          values ( \
            "0.0758464, 0.0808594, 0.0726319", \
            "0.0648193, 0.0688965, 0.0627767", \
            "0.085083, 0.0840168, 0.0794109" \
          );
        }
        fall_constraint (quelm_constraint_3x3) {
          index_1 ("0.01, 0.08, 0.32");
          index_2 ("0.01, 0.08, 0.32");
          values ( \
            "0.0672201, 0.0714111, 0.0655762", \
            "0.0569091, 0.0597656, 0.0556966", \
            "0.0738769, 0.0731607, 0.0720706" \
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
            "-0.0301107, -0.0333985, -0.0112061", \
            "-0.0237305, -0.0232422, 0.00283205", \
            "-0.0278075, -0.0264325, -0.00867505" \
          );
        }
        fall_constraint (quelm_constraint_3x3) {
          index_1 ("0.01, 0.08, 0.32");
          index_2 ("0.01, 0.08, 0.32");
          values ( \
            "-0.0250651, -0.0270264, -0.0049805", \
            "-0.0180176, -0.0166015, 0.0094401", \
            "-0.0178465, -0.0165204, -0.0013348" \
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 0.0052705;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.0210432;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLK_N) {
      direction : input;
      capacitance : 0.0204492;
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
            "0.0706574, 0.0768627, 0.097857, 0.126708, 0.182652", \
            "0.0700457, 0.0759842, 0.0964381, 0.124947, 0.180629", \
            "0.0697422, 0.0753713, 0.0949497, 0.122823, 0.177964", \
            "0.06395, 0.0702007, 0.0912673, 0.12013, 0.175642", \
            "0.0463766, 0.0540549, 0.0791757, 0.1119, 0.171435" \
          );
        }
        rise_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.104301, 0.114339, 0.150994, 0.20498, 0.314872", \
            "0.106508, 0.116471, 0.152735, 0.206291, 0.315693", \
            "0.121468, 0.129901, 0.161971, 0.211986, 0.318284", \
            "0.143021, 0.150316, 0.178958, 0.225187, 0.326554", \
            "0.179862, 0.187878, 0.21693, 0.261146, 0.35491" \
          );
        }
        cell_fall (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0917264, 0.09751, 0.117213, 0.144946, 0.200237", \
            "0.0909777, 0.0968785, 0.116868, 0.144759, 0.200035", \
            "0.0905176, 0.0966371, 0.117134, 0.1453, 0.200553", \
            "0.092342, 0.0987294, 0.119552, 0.147261, 0.202089", \
            "0.0809962, 0.0894498, 0.116303, 0.149981, 0.209128" \
          );
        }
        fall_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0977627, 0.108677, 0.146367, 0.200186, 0.309325", \
            "0.0964037, 0.107036, 0.1443, 0.197893, 0.306706", \
            "0.0906316, 0.101152, 0.138457, 0.192284, 0.301065", \
            "0.090923, 0.100414, 0.135558, 0.187464, 0.29406", \
            "0.118879, 0.128396, 0.160729, 0.205406, 0.300856" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.000711141, -0.00214957, -0.00718479, -0.0143797, -0.0287785", \
            "-0.000878297, -0.00231649, -0.00735131, -0.0145463, -0.0289463", \
            "-0.00116602, -0.00260405, -0.00763838, -0.0148333, -0.0292349", \
            "-0.00145973, -0.0028996, -0.00793793, -0.0151357, -0.0295408", \
            "-0.00194067, -0.00338497, -0.00843494, -0.0156424, -0.0300574" \
          );
        }
        fall_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.000272459, -0.00171064, -0.00674559, -0.0139399, -0.028337", \
            "-0.000438087, -0.0018763, -0.00691071, -0.0141052, -0.0285033", \
            "-0.00072893, -0.00216684, -0.00720145, -0.0143959, -0.0287954", \
            "-0.00103159, -0.00247178, -0.00751069, -0.0147086, -0.0291114", \
            "-0.00152098, -0.0029656, -0.00801616, -0.0152234, -0.029635" \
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
            "0.0717274, 0.0778688, 0.0987065, 0.127445, 0.183348", \
            "0.0711142, 0.076982, 0.0972752, 0.125677, 0.181313", \
            "0.0708782, 0.0764077, 0.0958031, 0.123553, 0.178641", \
            "0.0647086, 0.0709482, 0.0920072, 0.12088, 0.176355", \
            "0.0466587, 0.0543891, 0.0796434, 0.112481, 0.172144" \
          );
        }
        rise_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.10442, 0.114584, 0.151509, 0.205702, 0.315841", \
            "0.106461, 0.116589, 0.153174, 0.206963, 0.316633", \
            "0.121176, 0.129813, 0.16233, 0.212662, 0.319223", \
            "0.143147, 0.150547, 0.17947, 0.226006, 0.327693", \
            "0.179937, 0.188138, 0.217696, 0.262344, 0.356323" \
          );
        }
        cell_fall (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.0957396, 0.101514, 0.121114, 0.148662, 0.203657", \
            "0.095115, 0.100993, 0.120849, 0.148533, 0.203499", \
            "0.0947714, 0.100861, 0.121209, 0.149147, 0.204041", \
            "0.0958814, 0.102264, 0.123114, 0.150951, 0.205576", \
            "0.0846138, 0.0929711, 0.119591, 0.153094, 0.212147" \
          );
        }
        fall_transition (quelm_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "0.100101, 0.111145, 0.149122, 0.203087, 0.3123", \
            "0.0989137, 0.109663, 0.147135, 0.200816, 0.309673", \
            "0.0941761, 0.104702, 0.141934, 0.195559, 0.304153", \
            "0.0943413, 0.104046, 0.139314, 0.191125, 0.297597", \
            "0.121011, 0.130607, 0.163248, 0.208417, 0.304272" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.000272459, -0.00171064, -0.00674559, -0.0139399, -0.028337", \
            "-0.000438087, -0.0018763, -0.00691071, -0.0141052, -0.0285033", \
            "-0.00072893, -0.00216684, -0.00720145, -0.0143959, -0.0287954", \
            "-0.00103159, -0.00247178, -0.00751069, -0.0147086, -0.0291114", \
            "-0.00152098, -0.0029656, -0.00801616, -0.0152234, -0.029635" \
          );
        }
        fall_power (quelm_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.16, 0.32");
          index_2 ("0.001, 0.003, 0.01, 0.02, 0.04");
          values ( \
            "-0.000711141, -0.00214957, -0.00718479, -0.0143797, -0.0287785", \
            "-0.000878297, -0.00231649, -0.00735131, -0.0145463, -0.0289463", \
            "-0.00116602, -0.00260405, -0.00763838, -0.0148333, -0.0292349", \
            "-0.00145973, -0.0028996, -0.00793793, -0.0151357, -0.0295408", \
            "-0.00194067, -0.00338497, -0.00843494, -0.0156424, -0.0300574" \
          );
        }
      }
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.0740148;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
}
