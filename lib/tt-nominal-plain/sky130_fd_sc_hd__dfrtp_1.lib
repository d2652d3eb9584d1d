/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261220T232855Z-9e130575f403 of config tt-nominal-plain. Do not edit. */
library ("etalon_tt_nominal_plain_sky130_fd_sc_hd__dfrtp_1") {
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
  lu_table_template ("constraint_10x10") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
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
  lu_table_template ("constraint_8x10") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  lu_table_template ("delay_3x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template ("delay_5x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3");
  }
  cell ("sky130_fd_sc_hd__dfrtp_1") {
    area : 25.024;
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
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      direction : input;
      capacitance : 0.00131772;
      rise_capacitance : 0.00132979;
      fall_capacitance : 0.00130564;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00106077;
      rise_capacitance : 0.00108923;
      fall_capacitance : 0.0010323;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_10x10") {
          index_1 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("0.0423809, 0.0622436, 0.0786135, 0.101353, 0.117282, 0.128973, 0.144925, 0.154026, 0.158438, 0.159545", \
                  "0.0315089, 0.0514568, 0.0676219, 0.0899796, 0.105696, 0.117176, 0.132954, 0.141711, 0.14597, 0.147049", \
                  "0.0253193, 0.0453739, 0.060392, 0.0815573, 0.0964481, 0.107466, 0.122314, 0.130688, 0.134757, 0.135435", \
                  "0.0187987, 0.0383733, 0.0528127, 0.0723268, 0.0859525, 0.0959576, 0.109383, 0.116712, 0.119875, 0.119977", \
                  "0.0132123, 0.0323023, 0.0461254, 0.0644378, 0.0769636, 0.0861899, 0.0982084, 0.104332, 0.106451, 0.105634", \
                  "0.0113025, 0.0300125, 0.0434503, 0.061157, 0.0731296, 0.0818708, 0.093161, 0.0987065, 0.100333, 0.0990566", \
                  "0.011353, 0.0298484, 0.0429941, 0.0603251, 0.072028, 0.0804057, 0.0911526, 0.0963151, 0.0976382, 0.0961126", \
                  "0.0155119, 0.033489, 0.0462987, 0.0630991, 0.0743075, 0.0822418, 0.0923142, 0.0969546, 0.0978858, 0.0960591", \
                  "0.0230539, 0.0408459, 0.0533204, 0.0697854, 0.0804981, 0.0881659, 0.0977149, 0.101968, 0.102625, 0.100596", \
                  "0.0441352, 0.0613675, 0.0736331, 0.0897558, 0.100049, 0.107294, 0.116133, 0.11983, 0.120087, 0.117783");
        }
        fall_constraint ("constraint_10x9") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("0.0842832, 0.140046, 0.195774, 0.245552, 0.289351, 0.367459, 0.435501, 0.496644, 0.55313", \
                  "0.0637799, 0.11971, 0.175652, 0.224933, 0.268515, 0.346216, 0.41423, 0.475603, 0.532228", \
                  "0.0516248, 0.107442, 0.163053, 0.212307, 0.255677, 0.333484, 0.401648, 0.463383, 0.520334", \
                  "0.0354347, 0.0914549, 0.146544, 0.195505, 0.238719, 0.31661, 0.385183, 0.447402, 0.504957", \
                  "0.0250712, 0.0812607, 0.135635, 0.184448, 0.227493, 0.305394, 0.374126, 0.436623, 0.494531", \
                  "0.0177058, 0.0740626, 0.128059, 0.176538, 0.219518, 0.29736, 0.366221, 0.428888, 0.486994", \
                  "0.00858666, 0.0654268, 0.118795, 0.166904, 0.209697, 0.287399, 0.356274, 0.419101, 0.477443", \
                  "0.0049446, 0.0619463, 0.115083, 0.162954, 0.20562, 0.283126, 0.35198, 0.414819, 0.473283", \
                  "0.00510267, 0.0620861, 0.114963, 0.162679, 0.205313, 0.282722, 0.351513, 0.41441, 0.472942", \
                  "0.00792058, 0.0648125, 0.117507, 0.165013, 0.207678, 0.284887, 0.353661, 0.416659, 0.47517");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_8x10") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5");
          index_2 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("-0.0218445, -0.0417761, -0.0553704, -0.0731546, -0.0844025, -0.0919701, -0.10033, -0.102558, -0.100747, -0.0959828", \
                  "-0.0113196, -0.030793, -0.0436719, -0.0601478, -0.0708252, -0.0779691, -0.085981, -0.0882631, -0.0865424, -0.0820261", \
                  "-0.00705673, -0.0259934, -0.0386889, -0.0547958, -0.0651523, -0.0721424, -0.0799371, -0.0820989, -0.0804432, -0.0760189", \
                  "-0.00349448, -0.0220035, -0.034451, -0.050142, -0.0601761, -0.0669881, -0.0746248, -0.0767546, -0.0751496, -0.0708885", \
                  "-0.00320144, -0.0213123, -0.0336698, -0.0491555, -0.0590389, -0.0657344, -0.0732562, -0.0753819, -0.0738838, -0.0696927", \
                  "-0.00471478, -0.0225634, -0.0348877, -0.0502385, -0.0599942, -0.0666106, -0.0740619, -0.0762094, -0.0747666, -0.0706656", \
                  "-0.0206625, -0.0378321, -0.0497901, -0.0649367, -0.074497, -0.0809316, -0.0881744, -0.0902976, -0.0890031, -0.0851357", \
                  "-0.0444929, -0.061364, -0.0732124, -0.0882268, -0.0976102, -0.103914, -0.110945, -0.112964, -0.111643, -0.10788");
        }
        fall_constraint ("constraint_11x9") {
          index_1 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("-0.0357002, -0.0915774, -0.141859, -0.183393, -0.219372, -0.282444, -0.336362, -0.385182, -0.430422", \
                  "-0.0261258, -0.0820373, -0.133004, -0.175204, -0.212045, -0.276829, -0.33264, -0.382774, -0.429431", \
                  "-0.018775, -0.0743136, -0.125122, -0.167947, -0.205522, -0.272614, -0.330252, -0.382322, -0.430417", \
                  "-0.0073307, -0.0628013, -0.113867, -0.157069, -0.195416, -0.263618, -0.323168, -0.377029, -0.42686", \
                  "0.00900555, -0.0471092, -0.0980363, -0.141606, -0.180159, -0.249132, -0.309877, -0.365219, -0.416645", \
                  "0.0198793, -0.0370383, -0.0879553, -0.131373, -0.170033, -0.239674, -0.301152, -0.357137, -0.409201", \
                  "0.0277181, -0.0296973, -0.0807329, -0.123931, -0.162615, -0.232361, -0.294165, -0.350576, -0.403102", \
                  "0.0369422, -0.0204915, -0.0713804, -0.11457, -0.153055, -0.222969, -0.285122, -0.341926, -0.394979", \
                  "0.0405242, -0.0165124, -0.0672046, -0.110378, -0.148838, -0.218681, -0.280908, -0.337961, -0.391278", \
                  "0.0405141, -0.0160365, -0.0662493, -0.109317, -0.147841, -0.217634, -0.279824, -0.336977, -0.390431", \
                  "0.0379243, -0.018115, -0.067864, -0.110695, -0.149061, -0.21874, -0.280882, -0.338005, -0.391549");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.174876;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00935082, 0.174876");
          values ("0.163079, 0.238041, 1.45814", \
                  "0.198873, 0.273815, 1.49396", \
                  "0.227106, 0.302008, 1.52221", \
                  "0.259432, 0.334336, 1.55459", \
                  "0.280849, 0.355712, 1.57608");
        }
        rise_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00935082, 0.174876");
          values ("0.0200177, 0.107668, 1.84195", \
                  "0.0201541, 0.107823, 1.84195", \
                  "0.0198123, 0.107847, 1.84195", \
                  "0.0201733, 0.107841, 1.84195", \
                  "0.0195006, 0.107851, 1.84195");
        }
        cell_fall ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00935082, 0.174876");
          values ("0.181805, 0.232195, 0.770966", \
                  "0.216974, 0.267398, 0.806257", \
                  "0.243217, 0.293711, 0.832516", \
                  "0.27174, 0.322353, 0.861191", \
                  "0.284652, 0.33527, 0.874121");
        }
        fall_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00935082, 0.174876");
          values ("0.0188356, 0.0567222, 0.744291", \
                  "0.0189689, 0.0567602, 0.744277", \
                  "0.019136, 0.0566512, 0.744299", \
                  "0.019382, 0.0565542, 0.744285", \
                  "0.0193686, 0.0566002, 0.744299");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall ("delay_3x3") {
          index_1 ("0.01, 0.122474, 1.5");
          index_2 ("0.0005, 0.00935082, 0.174876");
          values ("0.104766, 0.159647, 0.695652", \
                  "0.156185, 0.210753, 0.746959", \
                  "0.579842, 0.667247, 1.20485");
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.01, 0.122474, 1.5");
          index_2 ("0.0005, 0.00935082, 0.174876");
          values ("0.0210205, 0.0588452, 0.742693", \
                  "0.0209718, 0.0587682, 0.742677", \
                  "0.049914, 0.0809014, 0.743261");
        }
      }
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.00188463;
      rise_capacitance : 0.00188317;
      fall_capacitance : 0.00188608;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
}
