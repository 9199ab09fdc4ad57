/* Case of the Verilog tests, the latch case with a flip-flop. The largest output
   pair gap at 0.08 ns and 0.01 pF is CML_DFF's, Q rising at 0.1200 ns and Q_N
   falling at 0.1020 ns, 18.0 ps. CML_DLAT's is 15.5 ps and CML_BUF_X1's 7.2 ps. */

library (case_flip_flop) {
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
    index_1 ("0.02, 0.04, 0.08, 0.16");
    index_2 ("0.005, 0.01, 0.03");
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
          index_1 ("0.02, 0.04, 0.08, 0.16");
          index_2 ("0.005, 0.01, 0.03");
          values ( \
            "0.0211, 0.0221, 0.0231", \
            "0.0311, 0.0321, 0.0331", \
            "0.0411, 0.0421, 0.0431", \
            "0.0511, 0.0521, 0.0531" \
          );
        }
        rise_transition (case_delay) {
          index_1 ("0.02, 0.04, 0.08, 0.16");
          index_2 ("0.005, 0.01, 0.03");
          values ( \
            "0.0711, 0.0721, 0.0731", \
            "0.0811, 0.0821, 0.0831", \
            "0.0911, 0.0921, 0.0931", \
            "0.1011, 0.1021, 0.1031" \
          );
        }
        cell_fall (case_delay) {
          index_1 ("0.02, 0.04, 0.08, 0.16");
          index_2 ("0.005, 0.01, 0.03");
          values ( \
            "0.0277, 0.0287, 0.0297", \
            "0.0377, 0.0387, 0.0397", \
            "0.0477, 0.0487, 0.0497", \
            "0.0577, 0.0587, 0.0597" \
          );
        }
        fall_transition (case_delay) {
          index_1 ("0.02, 0.04, 0.08, 0.16");
          index_2 ("0.005, 0.01, 0.03");
          values ( \
            "0.0811, 0.0821, 0.0831", \
            "0.0911, 0.0921, 0.0931", \
            "0.1011, 0.1021, 0.1031", \
            "0.1111, 0.1121, 0.1131" \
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
          index_1 ("0.02, 0.04, 0.08, 0.16");
          index_2 ("0.005, 0.01, 0.03");
          values ( \
            "0.0205, 0.0215, 0.0225", \
            "0.0305, 0.0315, 0.0325", \
            "0.0405, 0.0415, 0.0425", \
            "0.0505, 0.0515, 0.0525" \
          );
        }
        rise_transition (case_delay) {
          index_1 ("0.02, 0.04, 0.08, 0.16");
          index_2 ("0.005, 0.01, 0.03");
          values ( \
            "0.0611, 0.0621, 0.0631", \
            "0.0711, 0.0721, 0.0731", \
            "0.0811, 0.0821, 0.0831", \
            "0.0911, 0.0921, 0.0931" \
          );
        }
        cell_fall (case_delay) {
          index_1 ("0.02, 0.04, 0.08, 0.16");
          index_2 ("0.005, 0.01, 0.03");
          values ( \
            "0.0269, 0.0279, 0.0289", \
            "0.0369, 0.0379, 0.0389", \
            "0.0469, 0.0479, 0.0489", \
            "0.0569, 0.0579, 0.0589" \
          );
        }
        fall_transition (case_delay) {
          index_1 ("0.02, 0.04, 0.08, 0.16");
          index_2 ("0.005, 0.01, 0.03");
          values ( \
            "0.0911, 0.0921, 0.0931", \
            "0.1011, 0.1021, 0.1031", \
            "0.1111, 0.1121, 0.1131", \
            "0.1211, 0.1221, 0.1231" \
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

  lu_table_template (case_constraint) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.1, 0.3");
    index_2 ("0.04, 0.06, 0.2");
  }

  cell (CML_DLAT) {
    area : 68.9472;
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.005;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (case_constraint) {
          values ( \
            "0.0200, 0.0207, 0.0221", \
            "0.0280, 0.0287, 0.0301", \
            "0.0400, 0.0407, 0.0421" \
          );
        }
        fall_constraint (case_constraint) {
          values ( \
            "0.0300, 0.0307, 0.0321", \
            "0.0380, 0.0387, 0.0401", \
            "0.0500, 0.0507, 0.0521" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (case_constraint) {
          values ( \
            "0.0400, 0.0407, 0.0421", \
            "0.0480, 0.0487, 0.0501", \
            "0.0600, 0.0607, 0.0621" \
          );
        }
        fall_constraint (case_constraint) {
          values ( \
            "0.0500, 0.0507, 0.0521", \
            "0.0580, 0.0587, 0.0601", \
            "0.0700, 0.0707, 0.0721" \
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 0.005;
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.005;
    }
    pin (GATE_N) {
      direction : input;
      capacitance : 0.005;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (case_delay) {
          values ( \
            "0.0301, 0.0311, 0.0321", \
            "0.0401, 0.0411, 0.0421", \
            "0.0501, 0.0511, 0.0521", \
            "0.0601, 0.0611, 0.0621" \
          );
        }
        cell_fall (case_delay) {
          values ( \
            "0.0352, 0.0362, 0.0372", \
            "0.0452, 0.0462, 0.0472", \
            "0.0552, 0.0562, 0.0572", \
            "0.0652, 0.0662, 0.0672" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (case_delay) {
          values ( \
            "0.0603, 0.0613, 0.0623", \
            "0.0703, 0.0713, 0.0723", \
            "0.0803, 0.0813, 0.0823", \
            "0.0903, 0.0913, 0.0923" \
          );
        }
        cell_fall (case_delay) {
          values ( \
            "0.0754, 0.0764, 0.0774", \
            "0.0854, 0.0864, 0.0874", \
            "0.0954, 0.0964, 0.0974", \
            "0.1054, 0.1064, 0.1074" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (case_delay) {
          values ( \
            "0.0305, 0.0315, 0.0325", \
            "0.0405, 0.0415, 0.0425", \
            "0.0505, 0.0515, 0.0525", \
            "0.0605, 0.0615, 0.0625" \
          );
        }
        cell_fall (case_delay) {
          values ( \
            "0.0356, 0.0366, 0.0376", \
            "0.0456, 0.0466, 0.0476", \
            "0.0556, 0.0566, 0.0576", \
            "0.0656, 0.0666, 0.0676" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (case_delay) {
          values ( \
            "0.0607, 0.0617, 0.0627", \
            "0.0707, 0.0717, 0.0727", \
            "0.0807, 0.0817, 0.0827", \
            "0.0907, 0.0917, 0.0927" \
          );
        }
        cell_fall (case_delay) {
          values ( \
            "0.0758, 0.0768, 0.0778", \
            "0.0858, 0.0868, 0.0878", \
            "0.0958, 0.0968, 0.0978", \
            "0.1058, 0.1068, 0.1078" \
          );
        }
      }
    }
  }

  cell (CML_DFF) {
    area : 130.0;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.005;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (case_constraint) {
          values ( \
            "0.0300, 0.0300, 0.0300", \
            "0.0300, 0.0300, 0.0300", \
            "0.0300, 0.0300, 0.0300" \
          );
        }
        fall_constraint (case_constraint) {
          values ( \
            "0.0350, 0.0350, 0.0350", \
            "0.0350, 0.0350, 0.0350", \
            "0.0350, 0.0350, 0.0350" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (case_constraint) {
          values ( \
            "0.0200, 0.0200, 0.0200", \
            "0.0200, 0.0200, 0.0200", \
            "0.0200, 0.0200, 0.0200" \
          );
        }
        fall_constraint (case_constraint) {
          values ( \
            "0.0250, 0.0250, 0.0250", \
            "0.0250, 0.0250, 0.0250", \
            "0.0250, 0.0250, 0.0250" \
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 0.005;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.026;
    }
    pin (CLK_N) {
      direction : input;
      clock : true;
      capacitance : 0.026;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.01;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (case_delay) {
          values ( \
            "0.1000, 0.1010, 0.1030", \
            "0.1100, 0.1110, 0.1130", \
            "0.1190, 0.1200, 0.1220", \
            "0.1300, 0.1310, 0.1330" \
          );
        }
        cell_fall (case_delay) {
          values ( \
            "0.0800, 0.0810, 0.0830", \
            "0.0900, 0.0910, 0.0930", \
            "0.0990, 0.1000, 0.1020", \
            "0.1100, 0.1110, 0.1130" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (case_delay) {
          values ( \
            "0.0810, 0.0820, 0.0840", \
            "0.0910, 0.0920, 0.0940", \
            "0.1000, 0.1010, 0.1030", \
            "0.1110, 0.1120, 0.1140" \
          );
        }
        cell_fall (case_delay) {
          values ( \
            "0.0820, 0.0830, 0.0850", \
            "0.0920, 0.0930, 0.0950", \
            "0.1010, 0.1020, 0.1040", \
            "0.1120, 0.1130, 0.1150" \
          );
        }
      }
    }
  }
}
