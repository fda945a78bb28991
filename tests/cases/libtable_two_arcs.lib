/* One cell with two arcs into Y, for tests/test_libtable.py */
library (libtable_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1.0");
    index_2 ("0.01, 0.1, 0.5");
  }
  cell (case_nand2) {
    area : 10;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x3) {
          index_1 ("0.1, 1.0");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "0.10, 0.20, 0.60", \
            "0.30, 0.50, 1.10" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("0.1, 1.0");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "0.05, 0.08, 0.20", \
            "0.15, 0.19, 0.35" \
          );
        }
        rise_transition (delay_2x3) {
          index_1 ("0.1, 1.0");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "0.07, 0.25, 1.05", \
            "0.12, 0.30, 1.10" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x3) {
          values ( \
            "0.12, 0.26, 0.72", \
            "0.42, 0.61, 1.31" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("0.1, 1.0");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "0.06, 0.10, 0.24", \
            "0.18, 0.23, 0.41" \
          );
        }
      }
    }
  }
}
