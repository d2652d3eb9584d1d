/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261220T184605Z-fda7668682e8 of config tt-nominal. Do not edit. */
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
        rise_constraint ("constraint_11x9") {
          index_1 ("0.01, 0.07125, 0.1325, 0.1938, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("0.144862, 0.18002, 0.209728, 0.232739, 0.251746, 0.280964, 0.302187, 0.318104, 0.330184", \
                  "0.122323, 0.15748, 0.187264, 0.210174, 0.228977, 0.258091, 0.279254, 0.295014, 0.307047", \
                  "0.108011, 0.143575, 0.173597, 0.196746, 0.215621, 0.244593, 0.265513, 0.280952, 0.292695", \
                  "0.100395, 0.136144, 0.165913, 0.188799, 0.207506, 0.236219, 0.256918, 0.272265, 0.283718", \
                  "0.0971054, 0.132758, 0.162154, 0.184979, 0.203325, 0.231697, 0.252084, 0.267148, 0.278435", \
                  "0.098238, 0.133717, 0.162631, 0.18511, 0.203146, 0.231041, 0.250998, 0.265659, 0.276461", \
                  "0.104333, 0.139631, 0.168141, 0.190396, 0.208249, 0.235932, 0.255669, 0.270188, 0.280819", \
                  "0.123979, 0.158902, 0.186845, 0.208647, 0.226408, 0.253503, 0.272948, 0.287127, 0.297484", \
                  "0.149018, 0.18366, 0.211075, 0.232664, 0.25019, 0.277136, 0.296463, 0.310489, 0.32069", \
                  "0.175992, 0.21039, 0.237788, 0.259498, 0.276461, 0.303296, 0.32242, 0.336333, 0.346378", \
                  "0.204948, 0.23922, 0.266485, 0.287555, 0.305135, 0.331673, 0.350665, 0.364475, 0.374508");
        }
        fall_constraint ("constraint_10x8") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.25, 1.5");
          values ("0.171187, 0.215455, 0.256114, 0.33236, 0.399856, 0.46058, 0.516532, 0.568919", \
                  "0.153762, 0.197985, 0.238636, 0.314904, 0.382391, 0.443191, 0.499093, 0.551482", \
                  "0.140056, 0.184257, 0.224791, 0.301141, 0.369086, 0.429932, 0.485983, 0.538627", \
                  "0.12233, 0.165881, 0.206204, 0.282753, 0.350804, 0.41202, 0.468334, 0.52104", \
                  "0.10922, 0.152961, 0.193402, 0.270015, 0.338061, 0.399307, 0.455732, 0.508549", \
                  "0.0988869, 0.142875, 0.183457, 0.260437, 0.328698, 0.39012, 0.446614, 0.499436", \
                  "0.0844479, 0.128955, 0.169325, 0.246871, 0.315518, 0.377141, 0.433802, 0.486968", \
                  "0.0749683, 0.120271, 0.160979, 0.238738, 0.307582, 0.369536, 0.426494, 0.479716", \
                  "0.069998, 0.11529, 0.15629, 0.234179, 0.303344, 0.365321, 0.422109, 0.475587", \
                  "0.067413, 0.113105, 0.154383, 0.232136, 0.301554, 0.363506, 0.420566, 0.474211");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint glitch bound (10 % of swing), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_11x9") {
          index_1 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("-0.0569094, -0.0924094, -0.121509, -0.143909, -0.161609, -0.188509, -0.207209, -0.220709, -0.230309", \
                  "-0.0470099, -0.0830099, -0.11211, -0.13411, -0.15161, -0.17821, -0.19691, -0.21021, -0.21981", \
                  "-0.0408099, -0.0767099, -0.10501, -0.12641, -0.14351, -0.16961, -0.18801, -0.20121, -0.21061", \
                  "-0.0338099, -0.0694099, -0.0961099, -0.11651, -0.13281, -0.15791, -0.17571, -0.18841, -0.19751", \
                  "-0.02771, -0.06221, -0.08751, -0.10661, -0.12201, -0.14581, -0.16271, -0.17471, -0.18331", \
                  "-0.02551, -0.05931, -0.08391, -0.10221, -0.11701, -0.13991, -0.15611, -0.16781, -0.17611", \
                  "-0.02541, -0.05851, -0.08271, -0.10061, -0.11501, -0.13711, -0.15291, -0.16421, -0.17221", \
                  "-0.02901, -0.06121, -0.08491, -0.10231, -0.11611, -0.13721, -0.15211, -0.16291, -0.17051", \
                  "-0.03601, -0.06741, -0.09081, -0.10801, -0.12151, -0.14191, -0.15631, -0.16661, -0.17381", \
                  "-0.04511, -0.07591, -0.09901, -0.11611, -0.12951, -0.14951, -0.16341, -0.17341, -0.18031", \
                  "-0.05581, -0.08601, -0.10891, -0.12601, -0.13931, -0.15901, -0.17261, -0.18231, -0.18901");
        }
        fall_constraint ("constraint_9x8") {
          index_1 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.25, 1.5");
          values ("-0.144121, -0.188422, -0.229221, -0.307115, -0.377302, -0.436694, -0.490777, -0.541191", \
                  "-0.101133, -0.145233, -0.186133, -0.264231, -0.334527, -0.397723, -0.455818, -0.510311", \
                  "-0.0750373, -0.118637, -0.159137, -0.237036, -0.307335, -0.370533, -0.428831, -0.483429", \
                  "-0.0564389, -0.100239, -0.140839, -0.218739, -0.288938, -0.352037, -0.410136, -0.464634", \
                  "-0.0423403, -0.0864399, -0.12704, -0.20504, -0.27524, -0.338339, -0.396438, -0.450737", \
                  "-0.021841, -0.066741, -0.107641, -0.185641, -0.255641, -0.318741, -0.37684, -0.431139", \
                  "-0.0087413, -0.0544414, -0.0955414, -0.173441, -0.243341, -0.306241, -0.36424, -0.41854", \
                  "-0.000741199, -0.0470411, -0.0882412, -0.166041, -0.235741, -0.298541, -0.35644, -0.41064", \
                  "0.00355942, -0.0431406, -0.0843406, -0.162041, -0.231541, -0.29424, -0.35194, -0.40614");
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
