/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261220T032744Z-912b5152b7ba of config tt-nominal. Do not edit. */
library ("etalon_tt_nominal_sky130_fd_sc_hd__dlclkp_1") {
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
  lu_table_template ("constraint_10x8") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
  }
  lu_table_template ("constraint_10x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template ("constraint_11x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template ("constraint_9x8") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
  }
  lu_table_template ("delay_5x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3");
  }
  cell ("sky130_fd_sc_hd__dlclkp_1") {
    area : 17.5168;
    clock_gating_integrated_cell : "latch_posedge";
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
    statetable ("CLK GATE", "M0") {
      table : "L L : - : L, L H : - : H, H - : - : N";
    }
    pin ("CLK") {
      direction : input;
      capacitance : 0.0045236;
      rise_capacitance : 0.00464948;
      fall_capacitance : 0.00439772;
      clock : true;
      clock_gate_clock_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("GATE") {
      direction : input;
      capacitance : 0.00181208;
      rise_capacitance : 0.00184741;
      fall_capacitance : 0.00177675;
      clock_gate_enable_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint glitch bound (10 % of swing) */
        rise_constraint ("constraint_10x9") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("0.144216, 0.17911, 0.20886, 0.23136, 0.25086, 0.28036, 0.30086, 0.31711, 0.32886", \
                  "0.121772, 0.157403, 0.186903, 0.209653, 0.228153, 0.257653, 0.279153, 0.294653, 0.306153", \
                  "0.107786, 0.143406, 0.173156, 0.196156, 0.215406, 0.244156, 0.264656, 0.280156, 0.291656", \
                  "0.0961619, 0.132506, 0.161256, 0.184506, 0.203006, 0.231506, 0.251256, 0.266756, 0.277256", \
                  "0.0973484, 0.132918, 0.161418, 0.183918, 0.202418, 0.229918, 0.250418, 0.264668, 0.275918", \
                  "0.103021, 0.138565, 0.167065, 0.189315, 0.207065, 0.234565, 0.255065, 0.269565, 0.280065", \
                  "0.122882, 0.157629, 0.186129, 0.207879, 0.225129, 0.252629, 0.272129, 0.286629, 0.296129", \
                  "0.147735, 0.182456, 0.210956, 0.231706, 0.248956, 0.276456, 0.294956, 0.309456, 0.319456", \
                  "0.175124, 0.20982, 0.23732, 0.25882, 0.27557, 0.30307, 0.32157, 0.33507, 0.34607", \
                  "0.20453, 0.238201, 0.265701, 0.287201, 0.304701, 0.331201, 0.349951, 0.364201, 0.373701");
        }
        fall_constraint ("constraint_10x8") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.25, 1.5");
          values ("0.171052, 0.215196, 0.255946, 0.332696, 0.400196, 0.460196, 0.516946, 0.568446", \
                  "0.154105, 0.198236, 0.238986, 0.314486, 0.381986, 0.443486, 0.498986, 0.551486", \
                  "0.139836, 0.184455, 0.224955, 0.300705, 0.369205, 0.429955, 0.486455, 0.538955", \
                  "0.121994, 0.165589, 0.206089, 0.282589, 0.351089, 0.412089, 0.467839, 0.521339", \
                  "0.109367, 0.152936, 0.193686, 0.270436, 0.338186, 0.398936, 0.455686, 0.508186", \
                  "0.0993385, 0.142633, 0.183383, 0.260633, 0.329133, 0.390133, 0.446883, 0.499383", \
                  "0.08479, 0.128537, 0.169287, 0.246787, 0.315287, 0.377287, 0.434037, 0.486537", \
                  "0.0754193, 0.120141, 0.161391, 0.239141, 0.307641, 0.369141, 0.426641, 0.480141", \
                  "0.0699666, 0.114912, 0.156662, 0.234162, 0.303662, 0.365162, 0.421662, 0.475162", \
                  "0.0672041, 0.112875, 0.154625, 0.232125, 0.301625, 0.363125, 0.420625, 0.474125");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint glitch bound (10 % of swing), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_11x9") {
          index_1 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("-0.0566102, -0.0923602, -0.12186, -0.14436, -0.16186, -0.18836, -0.20686, -0.22036, -0.22986", \
                  "-0.0467326, -0.0829826, -0.112483, -0.133983, -0.151483, -0.177983, -0.196483, -0.209983, -0.219483", \
                  "-0.0409035, -0.0764035, -0.105153, -0.126653, -0.143153, -0.169653, -0.188153, -0.201653, -0.211153", \
                  "-0.0339055, -0.0696555, -0.0961555, -0.116406, -0.132656, -0.158156, -0.175656, -0.188156, -0.197656", \
                  "-0.028006, -0.062506, -0.088006, -0.106506, -0.122006, -0.145756, -0.162256, -0.174756, -0.183506", \
                  "-0.0254176, -0.0589176, -0.0834176, -0.101918, -0.117418, -0.139918, -0.156418, -0.167918, -0.176168", \
                  "-0.0250651, -0.0585651, -0.0830651, -0.100565, -0.115065, -0.137565, -0.153065, -0.164565, -0.172315", \
                  "-0.029129, -0.061629, -0.085129, -0.102629, -0.116129, -0.137629, -0.152129, -0.162629, -0.170379", \
                  "-0.0359558, -0.0674558, -0.0909558, -0.108456, -0.121956, -0.141456, -0.155956, -0.166456, -0.173706", \
                  "-0.0453196, -0.0758196, -0.0993196, -0.11607, -0.12957, -0.14907, -0.16357, -0.17307, -0.18032", \
                  "-0.0557007, -0.0862007, -0.108701, -0.126201, -0.139701, -0.159201, -0.172701, -0.182201, -0.188701");
        }
        fall_constraint ("constraint_9x8") {
          index_1 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.25, 1.5");
          values ("-0.144196, -0.188446, -0.229196, -0.306696, -0.377196, -0.436696, -0.490946, -0.541446", \
                  "-0.100955, -0.145455, -0.186205, -0.264705, -0.334205, -0.397955, -0.455455, -0.509955", \
                  "-0.0750885, -0.118589, -0.159089, -0.236589, -0.307089, -0.370339, -0.428839, -0.483339", \
                  "-0.0564357, -0.100186, -0.140936, -0.218436, -0.288936, -0.352186, -0.409686, -0.464186", \
                  "-0.0423828, -0.0866328, -0.127133, -0.204633, -0.275133, -0.338383, -0.396883, -0.450383", \
                  "-0.0220367, -0.0667867, -0.107287, -0.185787, -0.255287, -0.318537, -0.377037, -0.431537", \
                  "-0.00864055, -0.0543905, -0.0956405, -0.173141, -0.243641, -0.306141, -0.364641, -0.418141", \
                  "-0.000912475, -0.0471625, -0.0886625, -0.166162, -0.235662, -0.298162, -0.356662, -0.411162", \
                  "0.00362549, -0.0431245, -0.0846245, -0.162125, -0.231625, -0.294125, -0.351625, -0.406125");
        }
      }
    }
    pin ("GCLK") {
      direction : output;
      state_function : "(CLK*M0)";
      max_capacitance : 0.152903;
      clock_gate_out_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00874366, 0.152903");
          values ("0.0930692, 0.16109, 1.22426", \
                  "0.123629, 0.191463, 1.255", \
                  "0.155946, 0.225554, 1.28966", \
                  "0.198691, 0.271899, 1.33718", \
                  "0.234327, 0.317873, 1.38435");
        }
        rise_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00874366, 0.152903");
          values ("0.0295906, 0.110573, 1.62081", \
                  "0.0297604, 0.110639, 1.62082", \
                  "0.0326473, 0.112284, 1.62082", \
                  "0.0389295, 0.115039, 1.62082", \
                  "0.0527873, 0.123339, 1.62206");
        }
        cell_fall ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00874366, 0.152903");
          values ("0.09527, 0.134795, 0.602551", \
                  "0.145079, 0.184479, 0.652467", \
                  "0.214234, 0.25555, 0.724128", \
                  "0.329339, 0.379088, 0.852447", \
                  "0.512542, 0.577619, 1.06162");
        }
        fall_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00874366, 0.152903");
          values ("0.0208081, 0.0539396, 0.654951", \
                  "0.0204305, 0.0539683, 0.654973", \
                  "0.0242159, 0.055665, 0.654976", \
                  "0.0339789, 0.0648771, 0.655304", \
                  "0.0500478, 0.0842221, 0.658093");
        }
      }
    }
    pin ("M0") {
      direction : internal;
      internal_node : "M0";
      related_ground_pin : "VGND";
    }
  }
}
