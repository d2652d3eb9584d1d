/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261221T044232Z-3595e27257c1 of config tt-nominal. Do not edit. */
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
  lu_table_template ("constraint_8x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template ("constraint_9x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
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
        rise_constraint ("constraint_10x8") {
          index_1 ("0.01, 0.04177, 0.07826, 0.1566, 0.2484, 0.3595, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.149, 0.2257, 0.3096, 0.5, 0.7391, 1.051, 1.5");
          values ("0.144802, 0.184363, 0.203229, 0.220615, 0.251662, 0.279799, 0.305605, 0.330145", \
                  "0.131982, 0.171565, 0.190404, 0.207654, 0.238705, 0.266864, 0.293049, 0.317252", \
                  "0.120402, 0.159962, 0.178785, 0.196157, 0.227136, 0.25511, 0.280792, 0.304813", \
                  "0.104137, 0.144333, 0.163391, 0.180789, 0.211658, 0.239491, 0.264948, 0.288473", \
                  "0.0971651, 0.137367, 0.156083, 0.173198, 0.20349, 0.230895, 0.255833, 0.27872", \
                  "0.0973516, 0.137319, 0.155778, 0.172628, 0.202471, 0.229398, 0.253853, 0.276101", \
                  "0.104326, 0.143914, 0.161959, 0.178606, 0.208241, 0.234905, 0.259014, 0.280821", \
                  "0.120762, 0.159889, 0.177501, 0.193919, 0.222866, 0.249181, 0.272895, 0.294357", \
                  "0.149026, 0.187815, 0.205401, 0.221425, 0.250171, 0.276164, 0.299705, 0.320692", \
                  "0.204941, 0.243296, 0.260606, 0.276569, 0.305128, 0.330684, 0.353842, 0.374505");
        }
        fall_constraint ("constraint_8x9") {
          index_1 ("0.01, 0.06767, 0.142, 0.3008, 0.5, 0.7155, 1.014, 1.5");
          index_2 ("0.01, 0.1196, 0.2428, 0.3651, 0.5, 0.6379, 0.7904, 1.12, 1.5");
          values ("0.171399, 0.21127, 0.252236, 0.291957, 0.33252, 0.370779, 0.410166, 0.488028, 0.569017", \
                  "0.154889, 0.194777, 0.235732, 0.275475, 0.315975, 0.354303, 0.393744, 0.47146, 0.552531", \
                  "0.13863, 0.17839, 0.21932, 0.259005, 0.29966, 0.338116, 0.377638, 0.455828, 0.537063", \
                  "0.117396, 0.156829, 0.197318, 0.23681, 0.277711, 0.316235, 0.355997, 0.434379, 0.516233", \
                  "0.0992039, 0.138872, 0.17994, 0.219574, 0.260746, 0.299301, 0.339284, 0.417989, 0.499637", \
                  "0.0863481, 0.126397, 0.1676, 0.207307, 0.248722, 0.287511, 0.327649, 0.406654, 0.488563", \
                  "0.0749565, 0.115512, 0.15722, 0.197103, 0.238771, 0.277684, 0.318025, 0.397388, 0.479656", \
                  "0.0677916, 0.108692, 0.150571, 0.190489, 0.232466, 0.27194, 0.312332, 0.391714, 0.474434");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint glitch bound (10 % of swing), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_9x9") {
          index_1 ("0.01, 0.0497, 0.1011, 0.2079, 0.337, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.07581, 0.1479, 0.2237, 0.3083, 0.5, 0.7354, 1.045, 1.5");
          values ("-0.0569094, -0.0765094, -0.0966094, -0.114809, -0.131909, -0.161609, -0.187109, -0.210009, -0.230309", \
                  "-0.0449099, -0.0647099, -0.0851099, -0.10321, -0.12001, -0.14901, -0.17421, -0.19681, -0.21691", \
                  "-0.0368099, -0.0571099, -0.0765099, -0.0937099, -0.10971, -0.13751, -0.16191, -0.18381, -0.20341", \
                  "-0.02941, -0.04941, -0.06801, -0.08421, -0.09911, -0.12521, -0.14821, -0.16911, -0.18761", \
                  "-0.02591, -0.04551, -0.06351, -0.07911, -0.09341, -0.11831, -0.14031, -0.16031, -0.17801", \
                  "-0.02541, -0.04451, -0.06201, -0.07731, -0.09111, -0.11501, -0.13601, -0.15521, -0.17221", \
                  "-0.02811, -0.04691, -0.06391, -0.07891, -0.09241, -0.11551, -0.13571, -0.15411, -0.17041", \
                  "-0.03601, -0.05421, -0.07071, -0.08551, -0.09881, -0.12151, -0.14091, -0.15841, -0.17381", \
                  "-0.05581, -0.07341, -0.08921, -0.10371, -0.11701, -0.13931, -0.15811, -0.17461, -0.18901");
        }
        fall_constraint ("constraint_10x8") {
          index_1 ("0.01, 0.1061, 0.1589, 0.2161, 0.3448, 0.5, 0.7123, 1.008, 1.234, 1.5");
          index_2 ("0.01, 0.1127, 0.2445, 0.5, 0.6438, 0.7959, 1.126, 1.5");
          values ("-0.144222, -0.181622, -0.225621, -0.307114, -0.348608, -0.389161, -0.464418, -0.541085", \
                  "-0.109331, -0.146831, -0.190831, -0.272429, -0.313926, -0.354623, -0.435515, -0.518201", \
                  "-0.0946344, -0.131434, -0.175534, -0.257233, -0.298731, -0.33963, -0.420625, -0.503517", \
                  "-0.082336, -0.119136, -0.162836, -0.244335, -0.285834, -0.326833, -0.40793, -0.490825", \
                  "-0.0609383, -0.0979387, -0.141738, -0.223138, -0.264537, -0.305337, -0.386135, -0.469033", \
                  "-0.0423402, -0.0797398, -0.12364, -0.20504, -0.246439, -0.287239, -0.368138, -0.450737", \
                  "-0.0244407, -0.0624407, -0.106641, -0.187941, -0.229341, -0.27004, -0.35094, -0.433639", \
                  "-0.00834114, -0.0473412, -0.0918411, -0.173141, -0.214341, -0.255041, -0.33574, -0.41824", \
                  "-0.00114136, -0.0405412, -0.085141, -0.166441, -0.207541, -0.248141, -0.32864, -0.41104", \
                  "0.00355944, -0.0362406, -0.0808408, -0.162041, -0.203041, -0.243541, -0.32384, -0.40614");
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
