/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261220T001811Z-f3c74678e5b0 of config tt-nominal-plain. Do not edit. */
library ("etalon_tt_nominal_plain_sky130_fd_sc_hd__edfxtp_1") {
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
      capacitance : 0.00131809;
      rise_capacitance : 0.00133275;
      fall_capacitance : 0.00130343;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00122529;
      rise_capacitance : 0.00131616;
      fall_capacitance : 0.00113442;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.0720111, 0.184405, 0.250155", \
                  "0.0518802, 0.152174, 0.207674", \
                  "0.093126, 0.189796, 0.240296");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.169507, 0.359151, 0.619651", \
                  "0.0984166, 0.288961, 0.553461", \
                  "0.0971221, 0.286792, 0.547292");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.0546024, -0.155708, -0.199708", \
                  "-0.0373541, -0.13206, -0.17956", \
                  "-0.075624, -0.168954, -0.217454");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.107879, -0.290485, -0.520985", \
                  "-0.057052, -0.244758, -0.495258", \
                  "-0.0505078, -0.238837, -0.496337");
        }
      }
    }
    pin ("DE") {
      direction : input;
      capacitance : 0.00256465;
      rise_capacitance : 0.0025956;
      fall_capacitance : 0.0025337;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint glitch bound (10 % of swing) */
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.193005, 0.241899, 0.236867", \
                  "0.122114, 0.171659, 0.202674", \
                  "0.120853, 0.184456, 0.240956");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.139211, 0.311711, 0.551211", \
                  "0.0815754, 0.25143, 0.49693", \
                  "0.118323, 0.266823, 0.490543");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint glitch bound (10 % of swing), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.0658672, -0.162367, -0.196149", \
                  "-0.0496744, -0.142174, -0.133159", \
                  "-0.0860229, -0.136523, -0.124023");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.0992892, -0.247395, -0.415895", \
                  "-0.0709739, -0.228075, -0.395575", \
                  "-0.0627139, -0.237043, -0.432323");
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
          values ("0.141623, 0.216751, 1.41159", \
                  "0.177229, 0.252369, 1.44722", \
                  "0.204181, 0.279289, 1.47421", \
                  "0.233357, 0.308498, 1.50346", \
                  "0.247335, 0.32253, 1.51761");
        }
        rise_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00925239, 0.171214");
          values ("0.0200385, 0.108013, 1.8036", \
                  "0.0201398, 0.108061, 1.80359", \
                  "0.0195242, 0.108032, 1.8036", \
                  "0.0194668, 0.108175, 1.8036", \
                  "0.0202217, 0.108047, 1.80359");
        }
        cell_fall ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00925239, 0.171214");
          values ("0.21624, 0.295642, 0.854206", \
                  "0.248483, 0.327706, 0.886333", \
                  "0.274397, 0.353643, 0.912292", \
                  "0.304482, 0.383663, 0.942343", \
                  "0.325554, 0.404758, 0.963548");
        }
        fall_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00925239, 0.171214");
          values ("0.0358504, 0.0852102, 0.734797", \
                  "0.0356536, 0.0852821, 0.734808", \
                  "0.0357587, 0.0852796, 0.734807", \
                  "0.0356558, 0.0853218, 0.73482", \
                  "0.0357412, 0.0854739, 0.734819");
        }
      }
    }
  }
}
