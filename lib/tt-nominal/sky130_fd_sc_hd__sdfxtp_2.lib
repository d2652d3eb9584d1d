/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261221T044232Z-3595e27257c1 of config tt-nominal. Do not edit. */
library ("etalon_tt_nominal_sky130_fd_sc_hd__sdfxtp_2") {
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
  lu_table_template ("constraint_10x7") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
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
  lu_table_template ("constraint_12x12") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
  }
  lu_table_template ("constraint_8x7") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template ("constraint_8x8") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
  }
  lu_table_template ("constraint_8x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template ("constraint_9x11") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  lu_table_template ("delay_5x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3");
  }
  cell ("sky130_fd_sc_hd__sdfxtp_2") {
    area : 27.5264;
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
      next_state : "(D&!SCE) | (SCD&SCE)";
    }
    pin ("CLK") {
      direction : input;
      capacitance : 0.00192413;
      rise_capacitance : 0.0020259;
      fall_capacitance : 0.00182236;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00163435;
      rise_capacitance : 0.00174213;
      fall_capacitance : 0.00152657;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_10x9") {
          index_1 ("0.01, 0.08067, 0.1231, 0.161, 0.2539, 0.3642, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.1126, 0.2264, 0.3542, 0.5, 0.6744, 0.884, 1.147, 1.5");
          values ("0.134537, 0.170026, 0.205867, 0.23993, 0.270334, 0.300263, 0.329032, 0.357753, 0.387464", \
                  "0.105882, 0.141357, 0.177329, 0.21143, 0.242086, 0.271955, 0.300563, 0.329176, 0.358644", \
                  "0.0927737, 0.128229, 0.164136, 0.197684, 0.228038, 0.257454, 0.28582, 0.314148, 0.343207", \
                  "0.0842167, 0.119654, 0.155258, 0.18824, 0.218076, 0.247046, 0.275162, 0.303163, 0.331968", \
                  "0.0708792, 0.106321, 0.141363, 0.173131, 0.201798, 0.229744, 0.257038, 0.284284, 0.312241", \
                  "0.0618786, 0.0973012, 0.131948, 0.162882, 0.190637, 0.217666, 0.24393, 0.270257, 0.297372", \
                  "0.0551592, 0.0904893, 0.124915, 0.155318, 0.182406, 0.208674, 0.23427, 0.259806, 0.285963", \
                  "0.0496248, 0.0848009, 0.11894, 0.148956, 0.175458, 0.201086, 0.225995, 0.250859, 0.27629", \
                  "0.0474099, 0.0823803, 0.116233, 0.145914, 0.172028, 0.19709, 0.221388, 0.245612, 0.270505", \
                  "0.052362, 0.0869699, 0.120503, 0.149903, 0.17568, 0.200177, 0.223852, 0.247403, 0.271556");
        }
        fall_constraint ("constraint_10x9") {
          index_1 ("0.01, 0.0561, 0.1074, 0.2183, 0.3469, 0.5, 0.7179, 1.018, 1.244, 1.5");
          index_2 ("0.01, 0.1189, 0.2599, 0.5, 0.634, 0.7657, 1.02, 1.265, 1.5");
          values ("0.206999, 0.247196, 0.305654, 0.406808, 0.460266, 0.508899, 0.593766, 0.667472, 0.732317", \
                  "0.188982, 0.229168, 0.287673, 0.389093, 0.442485, 0.491089, 0.575968, 0.649658, 0.714566", \
                  "0.17248, 0.212661, 0.271222, 0.372701, 0.42588, 0.474301, 0.558828, 0.632418, 0.697349", \
                  "0.144228, 0.184305, 0.24298, 0.344365, 0.397325, 0.445531, 0.52989, 0.603587, 0.668861", \
                  "0.120482, 0.160595, 0.219271, 0.320318, 0.373056, 0.421224, 0.505516, 0.579217, 0.644689", \
                  "0.0990435, 0.139177, 0.197952, 0.298754, 0.351217, 0.399247, 0.483308, 0.557035, 0.622617", \
                  "0.0761761, 0.116484, 0.175282, 0.275582, 0.327779, 0.375715, 0.459575, 0.533185, 0.598751", \
                  "0.0538307, 0.0945129, 0.153457, 0.253246, 0.305069, 0.352719, 0.436315, 0.509738, 0.575283", \
                  "0.0416638, 0.0826473, 0.141686, 0.24126, 0.292868, 0.34036, 0.423703, 0.496993, 0.562438", \
                  "0.0313928, 0.0726196, 0.131824, 0.231231, 0.28266, 0.330052, 0.413144, 0.486293, 0.551632");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_8x9") {
          index_1 ("0.01, 0.06382, 0.1386, 0.2962, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.1113, 0.2245, 0.3525, 0.5, 0.7343, 1.044, 1.253, 1.5");
          values ("-0.0773069, -0.112379, -0.147263, -0.177065, -0.203349, -0.233986, -0.261632, -0.27494, -0.286698", \
                  "-0.062608, -0.0975165, -0.132381, -0.161814, -0.187914, -0.218666, -0.246708, -0.260219, -0.272246", \
                  "-0.0504264, -0.0854185, -0.119762, -0.148574, -0.174344, -0.205139, -0.233787, -0.247828, -0.260396", \
                  "-0.0364988, -0.0713243, -0.10519, -0.133599, -0.158819, -0.189286, -0.218211, -0.23275, -0.246112", \
                  "-0.0272989, -0.0619477, -0.0955208, -0.123746, -0.148626, -0.178732, -0.207531, -0.22219, -0.235864", \
                  "-0.0230556, -0.0575756, -0.0909471, -0.119181, -0.143829, -0.173691, -0.202309, -0.216959, -0.230715", \
                  "-0.0223782, -0.0565898, -0.0897464, -0.118048, -0.142557, -0.172187, -0.200607, -0.215194, -0.228966", \
                  "-0.029648, -0.0634403, -0.0962932, -0.124677, -0.14914, -0.178564, -0.20675, -0.221229, -0.234942");
        }
        fall_constraint ("constraint_9x11") {
          index_1 ("0.01, 0.03395, 0.06543, 0.1457, 0.3055, 0.5, 0.7278, 1.033, 1.5");
          index_2 ("0.01, 0.06362, 0.1356, 0.2561, 0.3776, 0.5, 0.6187, 0.7536, 1.005, 1.254, 1.5");
          values ("-0.0925939, -0.11111, -0.139376, -0.190016, -0.237669, -0.279731, -0.315488, -0.351893, -0.411307, -0.463815, -0.511343", \
                  "-0.0848508, -0.103469, -0.131714, -0.182058, -0.230452, -0.272986, -0.309832, -0.345994, -0.406181, -0.458828, -0.506439", \
                  "-0.0758578, -0.094435, -0.12286, -0.173527, -0.222062, -0.265672, -0.30333, -0.34106, -0.402182, -0.455697, -0.504027", \
                  "-0.058081, -0.0763437, -0.104787, -0.155232, -0.204754, -0.250106, -0.289513, -0.330413, -0.397118, -0.45469, -0.505836", \
                  "-0.0316218, -0.0500118, -0.0784227, -0.128579, -0.178224, -0.225308, -0.266155, -0.309222, -0.380854, -0.443914, -0.500432", \
                  "-0.0080239, -0.0267765, -0.0553394, -0.105347, -0.15517, -0.202706, -0.244224, -0.288043, -0.361606, -0.4269, -0.485871", \
                  "0.0125333, -0.0066316, -0.0355438, -0.0856948, -0.135699, -0.183274, -0.225258, -0.269247, -0.343916, -0.410457, -0.470811", \
                  "0.0321257, 0.0127523, -0.0167105, -0.0670789, -0.117199, -0.164932, -0.207022, -0.2514, -0.326551, -0.393575, -0.454776", \
                  "0.0504828, 0.0310185, 0.00137045, -0.0493515, -0.0997334, -0.147568, -0.189948, -0.23429, -0.309721, -0.377444, -0.439237");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.308543;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0124206, 0.308543");
          values ("0.279465, 0.329968, 1.42285", \
                  "0.320359, 0.370871, 1.46362", \
                  "0.366273, 0.416787, 1.50948", \
                  "0.428999, 0.479488, 1.57214", \
                  "0.501046, 0.551606, 1.64424");
        }
        rise_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0124206, 0.308543");
          values ("0.0225433, 0.0790763, 1.62976", \
                  "0.0225771, 0.0790508, 1.62975", \
                  "0.0227369, 0.0792335, 1.62975", \
                  "0.0225676, 0.0791279, 1.62976", \
                  "0.0228722, 0.0792626, 1.62976");
        }
        cell_fall ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0124206, 0.308543");
          values ("0.299808, 0.335572, 0.819987", \
                  "0.340131, 0.376069, 0.860367", \
                  "0.384934, 0.420857, 0.90519", \
                  "0.445307, 0.481104, 0.96548", \
                  "0.512751, 0.548597, 1.03297");
        }
        fall_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0124206, 0.308543");
          values ("0.0190632, 0.0450068, 0.658931", \
                  "0.019609, 0.0450403, 0.65892", \
                  "0.0196633, 0.0450149, 0.658917", \
                  "0.01907, 0.0450063, 0.658907", \
                  "0.0192211, 0.0449357, 0.658908");
        }
      }
    }
    pin ("SCD") {
      direction : input;
      capacitance : 0.00168932;
      rise_capacitance : 0.00169601;
      fall_capacitance : 0.00168263;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_10x9") {
          index_1 ("0.01, 0.07953, 0.123, 0.1589, 0.2513, 0.362, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.1565, 0.3186, 0.5, 0.624, 0.7664, 1.089, 1.284, 1.5");
          values ("0.16285, 0.205481, 0.248177, 0.287492, 0.309959, 0.332545, 0.375016, 0.396184, 0.416374", \
                  "0.134467, 0.177045, 0.21984, 0.25915, 0.281667, 0.304356, 0.34694, 0.368103, 0.388439", \
                  "0.120931, 0.163451, 0.206056, 0.244965, 0.267295, 0.289856, 0.33214, 0.353106, 0.373246", \
                  "0.112631, 0.155146, 0.197567, 0.236136, 0.258197, 0.280545, 0.322483, 0.343273, 0.363236", \
                  "0.0990058, 0.141536, 0.183465, 0.221201, 0.242779, 0.264509, 0.305423, 0.325713, 0.345245", \
                  "0.0896391, 0.132259, 0.173975, 0.211245, 0.232489, 0.253854, 0.293518, 0.313202, 0.332157", \
                  "0.0826303, 0.125258, 0.166949, 0.20402, 0.225025, 0.24606, 0.285056, 0.304328, 0.322818", \
                  "0.0769305, 0.119586, 0.161267, 0.198272, 0.219143, 0.239968, 0.278441, 0.297394, 0.315537", \
                  "0.0745865, 0.117122, 0.158874, 0.195905, 0.216715, 0.2374, 0.275495, 0.294187, 0.312071", \
                  "0.0793295, 0.121677, 0.163421, 0.200672, 0.221408, 0.242088, 0.27989, 0.298385, 0.316025");
        }
        fall_constraint ("constraint_10x7") {
          index_1 ("0.01, 0.0549, 0.1059, 0.2158, 0.3446, 0.5, 0.7116, 1.007, 1.236, 1.5");
          index_2 ("0.01, 0.2695, 0.5, 0.7061, 0.8896, 1.217, 1.5");
          values ("0.270993, 0.367238, 0.4507, 0.522004, 0.58075, 0.676075, 0.751158", \
                  "0.25255, 0.348848, 0.432307, 0.503787, 0.562549, 0.657888, 0.733057", \
                  "0.235431, 0.331743, 0.415335, 0.486611, 0.545233, 0.640539, 0.715715", \
                  "0.208184, 0.30457, 0.388323, 0.459617, 0.518389, 0.614122, 0.689856", \
                  "0.185636, 0.281895, 0.365667, 0.437067, 0.496118, 0.59224, 0.668374", \
                  "0.16495, 0.261335, 0.345076, 0.416528, 0.475752, 0.572182, 0.648599", \
                  "0.14385, 0.240194, 0.323894, 0.395425, 0.454759, 0.551449, 0.628087", \
                  "0.123079, 0.219548, 0.303, 0.374411, 0.433791, 0.530634, 0.607456", \
                  "0.111668, 0.208287, 0.291607, 0.3629, 0.42226, 0.519085, 0.595975", \
                  "0.102155, 0.199005, 0.282233, 0.353397, 0.412733, 0.509483, 0.586407");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_8x7") {
          index_1 ("0.01, 0.063, 0.1381, 0.2955, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.1547, 0.3166, 0.5, 0.7599, 1.081, 1.5");
          values ("-0.103413, -0.145525, -0.186555, -0.222623, -0.261944, -0.29803, -0.331359", \
                  "-0.0888518, -0.130856, -0.17189, -0.208016, -0.24733, -0.283505, -0.317207", \
                  "-0.0766975, -0.118654, -0.159629, -0.19562, -0.234843, -0.271203, -0.30558", \
                  "-0.0629876, -0.104726, -0.145821, -0.181721, -0.220743, -0.257034, -0.29184", \
                  "-0.0537323, -0.0955812, -0.13662, -0.172601, -0.211548, -0.247739, -0.282587", \
                  "-0.049428, -0.0912398, -0.132485, -0.168434, -0.207403, -0.243543, -0.278366", \
                  "-0.0484727, -0.0902296, -0.131599, -0.167822, -0.206719, -0.242863, -0.277655", \
                  "-0.0554719, -0.0969414, -0.13835, -0.174906, -0.214008, -0.250143, -0.284918");
        }
        fall_constraint ("constraint_8x8") {
          index_1 ("0.01, 0.06135, 0.1436, 0.3028, 0.5, 0.7207, 1.022, 1.5");
          index_2 ("0.01, 0.247, 0.3747, 0.5, 0.6424, 0.8047, 1.136, 1.5");
          values ("-0.127667, -0.214828, -0.259036, -0.29855, -0.339022, -0.381758, -0.458269, -0.532425", \
                  "-0.113208, -0.200389, -0.245269, -0.285234, -0.327216, -0.370195, -0.448449, -0.524005", \
                  "-0.097849, -0.185274, -0.230731, -0.271976, -0.315306, -0.360596, -0.443309, -0.523034", \
                  "-0.0770873, -0.163881, -0.209538, -0.252276, -0.296993, -0.344455, -0.431252, -0.516272", \
                  "-0.0581497, -0.144653, -0.190304, -0.233495, -0.279169, -0.327704, -0.417231, -0.505169", \
                  "-0.0422144, -0.12894, -0.174495, -0.217789, -0.264118, -0.313129, -0.404376, -0.49429", \
                  "-0.0262382, -0.113761, -0.15933, -0.202697, -0.249273, -0.298766, -0.390863, -0.482178", \
                  "-0.0106337, -0.0991063, -0.144887, -0.188471, -0.235444, -0.285037, -0.377922, -0.470357");
        }
      }
    }
    pin ("SCE") {
      direction : input;
      capacitance : 0.00373163;
      rise_capacitance : 0.00375451;
      fall_capacitance : 0.00370874;
      nextstate_type : scan_enable;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_12x12") {
          index_1 ("0.01, 0.0827, 0.1646, 0.2584, 0.368, 0.5, 0.7075, 0.7744, 0.845, 1, 1.228, 1.5");
          index_2 ("0.01, 0.1081, 0.2193, 0.3478, 0.5, 0.7205, 0.7888, 0.8621, 1.022, 1.133, 1.241, 1.5");
          values ("0.275386, 0.307575, 0.329153, 0.345326, 0.357955, 0.369767, 0.37252, 0.375057, 0.379197, 0.384351, 0.395823, 0.419777", \
                  "0.248134, 0.280271, 0.301878, 0.317989, 0.330625, 0.34247, 0.345261, 0.347722, 0.351887, 0.35525, 0.366647, 0.390273", \
                  "0.224769, 0.256892, 0.278484, 0.294548, 0.307197, 0.319086, 0.321845, 0.324298, 0.328471, 0.330525, 0.340493, 0.363809", \
                  "0.204194, 0.236259, 0.257819, 0.273895, 0.286569, 0.29848, 0.301148, 0.303667, 0.307863, 0.310948, 0.321861, 0.344642", \
                  "0.185627, 0.217686, 0.239176, 0.255299, 0.267938, 0.279847, 0.282509, 0.284995, 0.289204, 0.297776, 0.308377, 0.330485", \
                  "0.167537, 0.199627, 0.22108, 0.23722, 0.24989, 0.261784, 0.264475, 0.266964, 0.276744, 0.288322, 0.298625, 0.320068", \
                  "0.145862, 0.178017, 0.199461, 0.215657, 0.228335, 0.240225, 0.242903, 0.250502, 0.268838, 0.280117, 0.290146, 0.311015", \
                  "0.140138, 0.172309, 0.193743, 0.209985, 0.222668, 0.234524, 0.239943, 0.249158, 0.267354, 0.278556, 0.288525, 0.309274", \
                  "0.134655, 0.16682, 0.188318, 0.204529, 0.21726, 0.229845, 0.23899, 0.248134, 0.266193, 0.277341, 0.287266, 0.307925", \
                  "0.124155, 0.15638, 0.177936, 0.194217, 0.206934, 0.228748, 0.237818, 0.246902, 0.264724, 0.275728, 0.285526, 0.305955", \
                  "0.112055, 0.144282, 0.165888, 0.182239, 0.195521, 0.229488, 0.238477, 0.247423, 0.265032, 0.275874, 0.28555, 0.305688", \
                  "0.101453, 0.13378, 0.155464, 0.171877, 0.19919, 0.232894, 0.241837, 0.250648, 0.268024, 0.278734, 0.288258, 0.308069");
        }
        fall_constraint ("constraint_11x9") {
          index_1 ("0.01, 0.09021, 0.1776, 0.2737, 0.3803, 0.5, 0.6338, 0.7889, 0.9735, 1.202, 1.5");
          index_2 ("0.01, 0.1496, 0.2274, 0.3104, 0.5, 0.7414, 1.054, 1.265, 1.5");
          values ("0.218286, 0.273216, 0.306187, 0.336951, 0.396342, 0.475657, 0.566581, 0.622646, 0.681091", \
                  "0.188869, 0.24099, 0.274011, 0.304743, 0.366673, 0.445972, 0.536809, 0.592748, 0.651182", \
                  "0.164405, 0.219492, 0.252498, 0.283266, 0.342577, 0.421604, 0.512464, 0.568509, 0.627103", \
                  "0.145289, 0.206737, 0.239776, 0.270552, 0.329906, 0.40108, 0.492084, 0.54824, 0.60698", \
                  "0.137089, 0.198484, 0.231546, 0.262376, 0.321736, 0.38491, 0.474204, 0.530461, 0.589336", \
                  "0.131148, 0.192479, 0.225544, 0.256381, 0.315764, 0.378942, 0.45773, 0.514015, 0.572955", \
                  "0.126962, 0.188199, 0.221249, 0.252087, 0.311465, 0.374669, 0.44487, 0.498912, 0.557892", \
                  "0.124128, 0.185333, 0.218355, 0.249187, 0.308572, 0.371733, 0.441946, 0.484615, 0.54359", \
                  "0.122927, 0.184092, 0.217077, 0.2479, 0.307247, 0.370396, 0.440632, 0.483329, 0.529744", \
                  "0.123708, 0.184843, 0.217785, 0.248609, 0.307906, 0.371024, 0.441276, 0.483987, 0.528421", \
                  "0.127539, 0.188636, 0.221533, 0.252329, 0.311528, 0.374661, 0.444898, 0.487599, 0.532054");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_8x9") {
          index_1 ("0.01, 0.06541, 0.1427, 0.3017, 0.5, 0.7178, 1.017, 1.5");
          index_2 ("0.01, 0.1115, 0.2248, 0.3528, 0.5, 0.6709, 0.878, 1.141, 1.5");
          values ("-0.0866437, -0.121005, -0.157641, -0.189511, -0.218011, -0.243838, -0.252522, -0.258553, -0.261196", \
                  "-0.0719272, -0.106139, -0.142568, -0.173987, -0.202249, -0.228062, -0.23692, -0.242856, -0.245709", \
                  "-0.0602511, -0.094557, -0.130259, -0.161131, -0.18884, -0.213118, -0.221084, -0.227032, -0.229935", \
                  "-0.0472094, -0.0814835, -0.116861, -0.147333, -0.174427, -0.188283, -0.196406, -0.202259, -0.205082", \
                  "-0.038837, -0.0731344, -0.108397, -0.138781, -0.156325, -0.166409, -0.174334, -0.180111, -0.182848", \
                  "-0.0349881, -0.0691344, -0.104348, -0.126253, -0.138523, -0.148619, -0.156605, -0.1624, -0.165076", \
                  "-0.0349432, -0.068911, -0.0921181, -0.108564, -0.120957, -0.13103, -0.139104, -0.144926, -0.147622", \
                  "-0.0191828, -0.0524031, -0.0744927, -0.0908814, -0.103419, -0.113589, -0.121813, -0.127732, -0.1305");
        }
        fall_constraint ("constraint_8x7") {
          index_1 ("0.01, 0.06697, 0.145, 0.3047, 0.5, 0.7255, 1.03, 1.5");
          index_2 ("0.01, 0.2415, 0.3713, 0.5, 0.786, 1.114, 1.5");
          values ("-0.100214, -0.184658, -0.228419, -0.267201, -0.341535, -0.413283, -0.486643", \
                  "-0.0825499, -0.167259, -0.211698, -0.251034, -0.32779, -0.401646, -0.476837", \
                  "-0.0649498, -0.149012, -0.194181, -0.234902, -0.314936, -0.393047, -0.473106", \
                  "-0.0382025, -0.121747, -0.167115, -0.209179, -0.29159, -0.373981, -0.459575", \
                  "-0.0144409, -0.0981809, -0.143547, -0.186116, -0.269765, -0.353905, -0.44201", \
                  "0.00602185, -0.078582, -0.124107, -0.16677, -0.250826, -0.336077, -0.425655", \
                  "0.0260737, -0.0597405, -0.105446, -0.148154, -0.232785, -0.318307, -0.408763", \
                  "0.0449277, -0.0416554, -0.0874651, -0.130425, -0.215494, -0.301359, -0.392451");
        }
      }
    }
  }
}
