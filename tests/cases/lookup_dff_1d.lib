/* One-axis setup tables, one of them with a single index, as arithmetic fixtures for the lookup comparison. */
library ("lookup_test_1d") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_025C_1v80";
  lu_table_template ("constraint_3") {
    variable_1 : related_pin_transition;
    index_1 ("1, 2, 3");
  }
  lu_table_template ("constraint_1") {
    variable_1 : related_pin_transition;
    index_1 ("1");
  }
  cell ("lookup_dff") {
    area : 20;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      direction : input;
      capacitance : 0.002;
      clock : true;
    }
    pin ("D") {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_3") {
          index_1 ("0.02, 0.3, 1.2");
          values ("0.11, 0.07, -0.03");
        }
        fall_constraint ("constraint_1") {
          index_1 ("0.3");
          values ("0.09");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
    }
  }
}
