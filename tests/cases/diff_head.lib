/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261221T000000Z-head of config tt-nominal. Do not edit. */
library ("diff_head") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  capacitive_load_unit (1, "pf");
  lu_table_template ("delay_2x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  lu_table_template ("constraint_2x2") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell ("sky130_fd_sc_hd__dfxtp_4") {
    pin ("D") {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("0.05, 0.06", \
                  "0.0705, 0.0735");
        }
        fall_constraint ("constraint_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("0.1, 0.2", \
                  "0.3, 0.4");
        }
      }
    }
    pin ("Q") {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.0005, 0.1");
          values ("0.301, 0.4", \
                  "0.35, 0.45");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.0005, 0.1");
          values ("0.02, 0.1", \
                  "0.03, 0.11");
        }
      }
    }
  }
}
