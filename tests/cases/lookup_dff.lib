/* Setup tables are arithmetic fixtures for the lookup comparison, not characterisation results.
   OpenSTA takes an input port's slew from set_input_transition unchanged and the clock pin's slew from
   set_clock_transition while the clock is ideal. Slew thresholds and slew_derate_from_library enter
   only wire slews and threshold adjustment between libraries, which one library without parasitics
   never reaches. They are kept at 20/80 and 1, as in our own libraries, and no k_ factors are given,
   so the PVT scale factor on the setup value is 1. */
library ("lookup_test") {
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
  lu_table_template ("constraint_3x3") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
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
        rise_constraint ("constraint_3x3") {
          index_1 ("0.02, 0.3, 1.2");
          index_2 ("0.05, 0.4, 1");
          values ("0.11, 0.17, 0.29", \
                  "0.07, 0.14, 0.31", \
                  "-0.03, 0.08, 0.26");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.02, 0.3, 1.2");
          index_2 ("0.05, 0.4, 1");
          values ("0.16, 0.25, 0.43", \
                  "0.09, 0.19, 0.38", \
                  "-0.05, 0.06, 0.33");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
    }
  }
}
