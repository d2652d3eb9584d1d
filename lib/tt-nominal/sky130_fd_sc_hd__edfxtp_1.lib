/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261220T001835Z-f3c74678e5b0 of config tt-nominal. Do not edit. */
library ("etalon_tt_nominal_sky130_fd_sc_hd__edfxtp_1") {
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
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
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
  lu_table_template ("delay_5x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3");
  }
  cell ("sky130_fd_sc_hd__edfxtp_1") {
    area : 30.0288;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "(D&DE) | (IQ&!DE)";
    }
    pin ("CLK") {
      direction : input;
      capacitance : 0.00191626;
      rise_capacitance : 0.00201893;
      fall_capacitance : 0.00181358;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00174591;
      rise_capacitance : 0.00188028;
      fall_capacitance : 0.00161153;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.119569, 0.265213, 0.393713", \
                  "0.0634791, 0.203523, 0.325273", \
                  "0.0587578, 0.198178, 0.317678");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.313182, 0.511826, 0.862326", \
                  "0.195484, 0.395029, 0.747529", \
                  "0.122145, 0.320815, 0.674315");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.102448, -0.240804, -0.348304", \
                  "-0.049276, -0.185732, -0.298232", \
                  "-0.0446201, -0.18195, -0.29645");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.201411, -0.400767, -0.733267", \
                  "-0.105521, -0.303976, -0.646476", \
                  "-0.0387334, -0.238313, -0.581813");
        }
      }
    }
    pin ("DE") {
      direction : input;
      capacitance : 0.00357437;
      rise_capacitance : 0.00359001;
      fall_capacitance : 0.00355873;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint glitch bound (10 % of swing) */
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.349074, 0.428218, 0.447968", \
                  "0.23112, 0.309664, 0.330164", \
                  "0.15774, 0.237411, 0.293974");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.228933, 0.410433, 0.714933", \
                  "0.125325, 0.305091, 0.611591", \
                  "0.118323, 0.296823, 0.540768");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint glitch bound (10 % of swing), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.115713, -0.236213, -0.353713", \
                  "-0.0633463, -0.181846, -0.267164", \
                  "-0.0609741, -0.175411, -0.194911");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.17608, -0.354436, -0.563936", \
                  "-0.114635, -0.297091, -0.509325", \
                  "-0.0431885, -0.226268, -0.503323");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.171214;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00925239, 0.171214");
          values ("0.303742, 0.380409, 1.5787", \
                  "0.344374, 0.421047, 1.61935", \
                  "0.391461, 0.468092, 1.66637", \
                  "0.456695, 0.533339, 1.73163", \
                  "0.532975, 0.609701, 1.80806");
        }
        rise_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00925239, 0.171214");
          values ("0.0337449, 0.121152, 1.81281", \
                  "0.0336473, 0.121168, 1.81281", \
                  "0.0336339, 0.121183, 1.81281", \
                  "0.0335925, 0.121277, 1.81281", \
                  "0.0338404, 0.1212, 1.81281");
        }
        cell_fall ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00925239, 0.171214");
          values ("0.324572, 0.412414, 1.01114", \
                  "0.364853, 0.452647, 1.0513", \
                  "0.410918, 0.498637, 1.09732", \
                  "0.476584, 0.564377, 1.16313", \
                  "0.555955, 0.64382, 1.24269");
        }
        fall_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00925239, 0.171214");
          values ("0.0542667, 0.113381, 0.746904", \
                  "0.0543136, 0.113379, 0.746905", \
                  "0.0541899, 0.113317, 0.746898", \
                  "0.0543566, 0.113488, 0.746904", \
                  "0.0546842, 0.113747, 0.746954");
        }
      }
    }
  }
}
