/* Case of the Verilog tests, input slews from 0.1 ns, so that 0.08 ns lies outside the tables */

library (case_outside) {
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
    index_1 ("0.1, 0.2, 0.3, 0.4");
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
          index_1 ("0.1, 0.2, 0.3, 0.4");
          index_2 ("0.005, 0.01, 0.03");
          values ( \
            "0.0211, 0.0221, 0.0231", \
            "0.0311, 0.0321, 0.0331", \
            "0.0411, 0.0421, 0.0431", \
            "0.0511, 0.0521, 0.0531" \
          );
        }
        rise_transition (case_delay) {
          index_1 ("0.1, 0.2, 0.3, 0.4");
          index_2 ("0.005, 0.01, 0.03");
          values ( \
            "0.0711, 0.0721, 0.0731", \
            "0.0811, 0.0821, 0.0831", \
            "0.0911, 0.0921, 0.0931", \
            "0.1011, 0.1021, 0.1031" \
          );
        }
        cell_fall (case_delay) {
          index_1 ("0.1, 0.2, 0.3, 0.4");
          index_2 ("0.005, 0.01, 0.03");
          values ( \
            "0.0277, 0.0287, 0.0297", \
            "0.0377, 0.0387, 0.0397", \
            "0.0477, 0.0487, 0.0497", \
            "0.0577, 0.0587, 0.0597" \
          );
        }
        fall_transition (case_delay) {
          index_1 ("0.1, 0.2, 0.3, 0.4");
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
          index_1 ("0.1, 0.2, 0.3, 0.4");
          index_2 ("0.005, 0.01, 0.03");
          values ( \
            "0.0205, 0.0215, 0.0225", \
            "0.0305, 0.0315, 0.0325", \
            "0.0405, 0.0415, 0.0425", \
            "0.0505, 0.0515, 0.0525" \
          );
        }
        rise_transition (case_delay) {
          index_1 ("0.1, 0.2, 0.3, 0.4");
          index_2 ("0.005, 0.01, 0.03");
          values ( \
            "0.0611, 0.0621, 0.0631", \
            "0.0711, 0.0721, 0.0731", \
            "0.0811, 0.0821, 0.0831", \
            "0.0911, 0.0921, 0.0931" \
          );
        }
        cell_fall (case_delay) {
          index_1 ("0.1, 0.2, 0.3, 0.4");
          index_2 ("0.005, 0.01, 0.03");
          values ( \
            "0.0269, 0.0279, 0.0289", \
            "0.0369, 0.0379, 0.0389", \
            "0.0469, 0.0479, 0.0489", \
            "0.0569, 0.0579, 0.0589" \
          );
        }
        fall_transition (case_delay) {
          index_1 ("0.1, 0.2, 0.3, 0.4");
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
}
