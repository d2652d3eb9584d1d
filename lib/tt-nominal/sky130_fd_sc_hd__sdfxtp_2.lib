/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261222T232940Z-27d1beb4f029 of config tt-nominal. Do not edit. */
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
  lu_table_template ("constraint_12x13") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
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
  lu_table_template ("delay_10x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5");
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
          values ("0.134566, 0.170032, 0.205874, 0.239932, 0.270359, 0.300276, 0.329038, 0.357758, 0.387423", \
                  "0.10588, 0.141349, 0.177339, 0.211432, 0.242087, 0.271956, 0.300564, 0.329184, 0.358643", \
                  "0.092759, 0.128241, 0.164139, 0.1977, 0.228039, 0.257459, 0.285821, 0.314152, 0.343228", \
                  "0.0842201, 0.119677, 0.1553, 0.188238, 0.218099, 0.247046, 0.275164, 0.303165, 0.331957", \
                  "0.070921, 0.106327, 0.14137, 0.173134, 0.201801, 0.229748, 0.257038, 0.284279, 0.312243", \
                  "0.061885, 0.0973021, 0.13195, 0.162887, 0.190662, 0.217673, 0.243934, 0.270255, 0.297357", \
                  "0.0551593, 0.0904907, 0.124906, 0.155319, 0.182406, 0.208682, 0.234272, 0.259807, 0.285963", \
                  "0.049623, 0.0847976, 0.11894, 0.148957, 0.175462, 0.20109, 0.225995, 0.250857, 0.276289", \
                  "0.0473998, 0.0823803, 0.11623, 0.145914, 0.172027, 0.197088, 0.221387, 0.245618, 0.270494", \
                  "0.052354, 0.0869701, 0.120496, 0.14986, 0.175675, 0.200176, 0.223893, 0.247399, 0.27156");
        }
        fall_constraint ("constraint_10x9") {
          index_1 ("0.01, 0.0561, 0.1074, 0.2183, 0.3469, 0.5, 0.7179, 1.018, 1.244, 1.5");
          index_2 ("0.01, 0.1189, 0.2599, 0.5, 0.634, 0.7657, 1.02, 1.265, 1.5");
          values ("0.206999, 0.247199, 0.305664, 0.406825, 0.460266, 0.508916, 0.593743, 0.667463, 0.732314", \
                  "0.188982, 0.229171, 0.287671, 0.389097, 0.442485, 0.491089, 0.575968, 0.649659, 0.714557", \
                  "0.172488, 0.212666, 0.271219, 0.372709, 0.425884, 0.474312, 0.558846, 0.632422, 0.69736", \
                  "0.144235, 0.184317, 0.24298, 0.344371, 0.397336, 0.445536, 0.529891, 0.603584, 0.66886", \
                  "0.120488, 0.1606, 0.219277, 0.320325, 0.373063, 0.421229, 0.50552, 0.579222, 0.64469", \
                  "0.0990446, 0.13918, 0.197952, 0.298754, 0.351221, 0.39925, 0.48331, 0.557035, 0.62261", \
                  "0.0761838, 0.116495, 0.17529, 0.275604, 0.327773, 0.375718, 0.459582, 0.533192, 0.598752", \
                  "0.0538313, 0.0945247, 0.153463, 0.25325, 0.305068, 0.35272, 0.436319, 0.509735, 0.575261", \
                  "0.0416723, 0.0826314, 0.141703, 0.241244, 0.292863, 0.340363, 0.423704, 0.496993, 0.562445", \
                  "0.0313917, 0.0726389, 0.131824, 0.231239, 0.282675, 0.330054, 0.413141, 0.48629, 0.551625");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_8x9") {
          index_1 ("0.01, 0.06382, 0.1386, 0.2962, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.1113, 0.2245, 0.3525, 0.5, 0.7343, 1.044, 1.253, 1.5");
          values ("-0.0772877, -0.112332, -0.147269, -0.177062, -0.203342, -0.233976, -0.26162, -0.274943, -0.286704", \
                  "-0.0626271, -0.0974737, -0.132376, -0.161789, -0.187899, -0.218661, -0.246693, -0.260212, -0.272241", \
                  "-0.0504066, -0.0853985, -0.119741, -0.148548, -0.174326, -0.205135, -0.233772, -0.247829, -0.260383", \
                  "-0.0364711, -0.0713122, -0.105191, -0.133573, -0.158802, -0.189273, -0.218205, -0.232733, -0.246109", \
                  "-0.0272887, -0.0619346, -0.0955058, -0.123716, -0.148605, -0.178707, -0.207515, -0.222187, -0.235854", \
                  "-0.0230658, -0.0575417, -0.0909344, -0.119181, -0.143804, -0.173658, -0.202298, -0.216956, -0.230691", \
                  "-0.0223669, -0.056561, -0.0897077, -0.118054, -0.14253, -0.172187, -0.200576, -0.215191, -0.228959", \
                  "-0.0295879, -0.0634233, -0.0963025, -0.124621, -0.149156, -0.178532, -0.206712, -0.22123, -0.234926");
        }
        fall_constraint ("constraint_9x11") {
          index_1 ("0.01, 0.03395, 0.06543, 0.1457, 0.3055, 0.5, 0.7278, 1.033, 1.5");
          index_2 ("0.01, 0.06362, 0.1356, 0.2561, 0.3776, 0.5, 0.6187, 0.7536, 1.005, 1.254, 1.5");
          values ("-0.0925159, -0.111111, -0.139412, -0.190015, -0.237903, -0.279794, -0.315727, -0.352233, -0.411353, -0.463921, -0.511298", \
                  "-0.0848405, -0.10346, -0.13174, -0.182083, -0.230492, -0.272985, -0.309862, -0.345991, -0.406209, -0.45884, -0.506502", \
                  "-0.0758565, -0.0943917, -0.122867, -0.173506, -0.222061, -0.265665, -0.303221, -0.341065, -0.402178, -0.4557, -0.504028", \
                  "-0.0580808, -0.07634, -0.104795, -0.155229, -0.204751, -0.250039, -0.289546, -0.330401, -0.397122, -0.454688, -0.505835", \
                  "-0.0316204, -0.0500118, -0.0784199, -0.128576, -0.178222, -0.225314, -0.266176, -0.30922, -0.380852, -0.443913, -0.500428", \
                  "-0.00802333, -0.0267568, -0.0553353, -0.105346, -0.155168, -0.202703, -0.244196, -0.288042, -0.361603, -0.426899, -0.48587", \
                  "0.0125426, -0.00662649, -0.0355404, -0.0856861, -0.135691, -0.183265, -0.225234, -0.269226, -0.343915, -0.410454, -0.470809", \
                  "0.0321358, 0.0127519, -0.0166429, -0.0670745, -0.117192, -0.16493, -0.207022, -0.251389, -0.326546, -0.393572, -0.454774", \
                  "0.0504832, 0.0310221, 0.00137266, -0.0493731, -0.0997365, -0.147558, -0.189949, -0.234312, -0.309724, -0.377441, -0.439235");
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
        cell_rise ("delay_10x5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.1913, 0.282311, 0.4302, 0.650743, 0.9776, 1.5");
          index_2 ("0.0005, 0.0124206, 0.036241, 0.105744, 0.308543");
          values ("0.279465, 0.329968, 0.419235, 0.676141, 1.42285", \
                  "0.284197, 0.334609, 0.423886, 0.680847, 1.42745", \
                  "0.295114, 0.345669, 0.434953, 0.691802, 1.43852", \
                  "0.320359, 0.370871, 0.460078, 0.716939, 1.46362", \
                  "0.342596, 0.393126, 0.482344, 0.739172, 1.48583", \
                  "0.366273, 0.416787, 0.506007, 0.762838, 1.50948", \
                  "0.396163, 0.446536, 0.535751, 0.792591, 1.53924", \
                  "0.428999, 0.479488, 0.568661, 0.825481, 1.57214", \
                  "0.464009, 0.514526, 0.603681, 0.860462, 1.60714", \
                  "0.501046, 0.551606, 0.640784, 0.89758, 1.64424");
        }
        rise_transition ("delay_10x5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.1913, 0.282311, 0.4302, 0.650743, 0.9776, 1.5");
          index_2 ("0.0005, 0.0124206, 0.036241, 0.105744, 0.308543");
          values ("0.0225433, 0.0790763, 0.202352, 0.566375, 1.62976", \
                  "0.0222794, 0.0792229, 0.202297, 0.566378, 1.62976", \
                  "0.0226977, 0.0792321, 0.202363, 0.566381, 1.62976", \
                  "0.0225771, 0.0790508, 0.202349, 0.566382, 1.62975", \
                  "0.0228654, 0.0792472, 0.202321, 0.566369, 1.62976", \
                  "0.0227369, 0.0792335, 0.202364, 0.566382, 1.62975", \
                  "0.02258, 0.0792415, 0.202358, 0.566378, 1.62975", \
                  "0.0225676, 0.0791279, 0.202385, 0.566376, 1.62976", \
                  "0.0228671, 0.0792784, 0.202294, 0.566348, 1.62976", \
                  "0.0228722, 0.0792626, 0.202354, 0.56638, 1.62976");
        }
        cell_fall ("delay_10x5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.1913, 0.282311, 0.4302, 0.650743, 0.9776, 1.5");
          index_2 ("0.0005, 0.0124206, 0.036241, 0.105744, 0.308543");
          values ("0.299808, 0.335572, 0.380548, 0.494271, 0.819987", \
                  "0.304331, 0.340306, 0.385138, 0.498907, 0.824549", \
                  "0.315266, 0.351174, 0.396122, 0.509789, 0.835483", \
                  "0.340131, 0.376069, 0.420974, 0.534625, 0.860367", \
                  "0.361941, 0.397824, 0.442776, 0.556443, 0.882221", \
                  "0.384934, 0.420857, 0.465796, 0.579487, 0.90519", \
                  "0.413651, 0.449436, 0.49441, 0.608086, 0.933827", \
                  "0.445307, 0.481104, 0.526065, 0.639726, 0.96548", \
                  "0.478472, 0.514388, 0.559317, 0.67301, 0.998749", \
                  "0.512751, 0.548597, 0.593547, 0.707222, 1.03297");
        }
        fall_transition ("delay_10x5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.1913, 0.282311, 0.4302, 0.650743, 0.9776, 1.5");
          index_2 ("0.0005, 0.0124206, 0.036241, 0.105744, 0.308543");
          values ("0.0190632, 0.0450068, 0.0910602, 0.232163, 0.658931", \
                  "0.0198179, 0.0449194, 0.0910941, 0.232119, 0.658925", \
                  "0.0196866, 0.0450007, 0.0910972, 0.232098, 0.65893", \
                  "0.019609, 0.0450403, 0.0910234, 0.232163, 0.65892", \
                  "0.0195105, 0.045021, 0.0910246, 0.232124, 0.65893", \
                  "0.0196633, 0.0450149, 0.0911019, 0.232157, 0.658917", \
                  "0.0189798, 0.0450391, 0.091034, 0.232119, 0.658931", \
                  "0.01907, 0.0450063, 0.0909847, 0.232157, 0.658907", \
                  "0.0196258, 0.0450242, 0.0910287, 0.232168, 0.658912", \
                  "0.0192211, 0.0449357, 0.0910219, 0.232131, 0.658908");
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
          values ("0.162854, 0.205501, 0.248197, 0.287473, 0.309949, 0.332541, 0.375015, 0.39624, 0.416397", \
                  "0.134482, 0.177051, 0.219853, 0.25915, 0.281666, 0.304355, 0.346943, 0.368094, 0.388432", \
                  "0.12093, 0.163476, 0.206058, 0.244966, 0.267297, 0.289859, 0.332142, 0.353108, 0.373249", \
                  "0.112695, 0.155187, 0.197568, 0.236138, 0.258205, 0.280531, 0.322486, 0.343276, 0.363263", \
                  "0.0990059, 0.14154, 0.183471, 0.221202, 0.242776, 0.264525, 0.305427, 0.325702, 0.345249", \
                  "0.0896281, 0.132242, 0.173976, 0.211238, 0.232484, 0.253849, 0.293496, 0.313193, 0.332156", \
                  "0.0826135, 0.125249, 0.166949, 0.20402, 0.225025, 0.246062, 0.285058, 0.30433, 0.32282", \
                  "0.0769327, 0.119584, 0.161271, 0.198273, 0.219146, 0.239968, 0.278438, 0.29739, 0.315541", \
                  "0.0745841, 0.117121, 0.158875, 0.195903, 0.216714, 0.237398, 0.275513, 0.29419, 0.312072", \
                  "0.0793228, 0.121678, 0.163421, 0.200663, 0.221402, 0.242086, 0.279886, 0.29838, 0.316025");
        }
        fall_constraint ("constraint_10x7") {
          index_1 ("0.01, 0.0549, 0.1059, 0.2158, 0.3446, 0.5, 0.7116, 1.007, 1.236, 1.5");
          index_2 ("0.01, 0.2695, 0.5, 0.7061, 0.8896, 1.217, 1.5");
          values ("0.270993, 0.367251, 0.450664, 0.522004, 0.580753, 0.67608, 0.751161", \
                  "0.252561, 0.348855, 0.432305, 0.50381, 0.562532, 0.657891, 0.733048", \
                  "0.235438, 0.331743, 0.415353, 0.486616, 0.545217, 0.640541, 0.715707", \
                  "0.208194, 0.304576, 0.388331, 0.45962, 0.518395, 0.614124, 0.689852", \
                  "0.185637, 0.281895, 0.365671, 0.437068, 0.496118, 0.592243, 0.668367", \
                  "0.164951, 0.261337, 0.345073, 0.416525, 0.475751, 0.572198, 0.648596", \
                  "0.143856, 0.240189, 0.323894, 0.395426, 0.454762, 0.551454, 0.628092", \
                  "0.123081, 0.21955, 0.302999, 0.374422, 0.433794, 0.530631, 0.607459", \
                  "0.111672, 0.208287, 0.291618, 0.362916, 0.422265, 0.51909, 0.595973", \
                  "0.102157, 0.199005, 0.282237, 0.353398, 0.412732, 0.509495, 0.586406");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_8x7") {
          index_1 ("0.01, 0.063, 0.1381, 0.2955, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.1547, 0.3166, 0.5, 0.7599, 1.081, 1.5");
          values ("-0.103394, -0.145501, -0.186555, -0.222597, -0.261937, -0.298036, -0.331334", \
                  "-0.0888298, -0.130835, -0.171877, -0.208014, -0.24732, -0.283473, -0.317202", \
                  "-0.076671, -0.118621, -0.159599, -0.195591, -0.234821, -0.271192, -0.305555", \
                  "-0.0629854, -0.104697, -0.145799, -0.181696, -0.220717, -0.257034, -0.291829", \
                  "-0.0537009, -0.0955503, -0.136589, -0.172574, -0.211522, -0.247714, -0.282569", \
                  "-0.0494031, -0.091241, -0.132456, -0.168411, -0.20739, -0.243513, -0.278346", \
                  "-0.0484826, -0.0902369, -0.131559, -0.167788, -0.206681, -0.242837, -0.277621", \
                  "-0.0554194, -0.0969136, -0.138348, -0.174866, -0.214011, -0.250157, -0.284891");
        }
        fall_constraint ("constraint_8x8") {
          index_1 ("0.01, 0.06135, 0.1436, 0.3028, 0.5, 0.7207, 1.022, 1.5");
          index_2 ("0.01, 0.247, 0.3747, 0.5, 0.6424, 0.8047, 1.136, 1.5");
          values ("-0.127645, -0.214731, -0.259059, -0.298428, -0.339047, -0.381694, -0.458252, -0.532425", \
                  "-0.113193, -0.200455, -0.245256, -0.285247, -0.327202, -0.370416, -0.448405, -0.524004", \
                  "-0.0978456, -0.185274, -0.230728, -0.271965, -0.315302, -0.360593, -0.443307, -0.523033", \
                  "-0.0770879, -0.16388, -0.209536, -0.25226, -0.296993, -0.344445, -0.431251, -0.516271", \
                  "-0.0581487, -0.144667, -0.190274, -0.233491, -0.279169, -0.327702, -0.41723, -0.505167", \
                  "-0.0422287, -0.128938, -0.174485, -0.217782, -0.264118, -0.31314, -0.404373, -0.494287", \
                  "-0.0262197, -0.113753, -0.159321, -0.202695, -0.249255, -0.298758, -0.390862, -0.482177", \
                  "-0.0105619, -0.0991104, -0.144883, -0.188461, -0.235436, -0.285039, -0.377921, -0.470354");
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
        rise_constraint ("constraint_12x13") {
          index_1 ("0.01, 0.0827, 0.1646, 0.2584, 0.368, 0.5, 0.7075, 0.7744, 0.845, 1, 1.228, 1.5");
          index_2 ("0.01, 0.1081, 0.2193, 0.3478, 0.5, 0.7205, 0.7888, 0.8621, 1.022, 1.101, 1.133, 1.241, 1.5");
          values ("0.275388, 0.307575, 0.329149, 0.345346, 0.357952, 0.369776, 0.372527, 0.375078, 0.379205, 0.38075, 0.384375, 0.395812, 0.419774", \
                  "0.248138, 0.280277, 0.30188, 0.317989, 0.330639, 0.342476, 0.345261, 0.347717, 0.351888, 0.353415, 0.355136, 0.36664, 0.390277", \
                  "0.224775, 0.256909, 0.278499, 0.29456, 0.307206, 0.319089, 0.321841, 0.324308, 0.328487, 0.329995, 0.330538, 0.340497, 0.363814", \
                  "0.20419, 0.236253, 0.257807, 0.27389, 0.286554, 0.298489, 0.301148, 0.303669, 0.307858, 0.309373, 0.310948, 0.321865, 0.344643", \
                  "0.185634, 0.217687, 0.239184, 0.255305, 0.267938, 0.279846, 0.282518, 0.284995, 0.289209, 0.294468, 0.297793, 0.308387, 0.330494", \
                  "0.167534, 0.199628, 0.221082, 0.237224, 0.24989, 0.261781, 0.264478, 0.266964, 0.276746, 0.285092, 0.288325, 0.298627, 0.320069", \
                  "0.145877, 0.178017, 0.199472, 0.215667, 0.228338, 0.24023, 0.242905, 0.250503, 0.268835, 0.27697, 0.280118, 0.290149, 0.311015", \
                  "0.140159, 0.17232, 0.193741, 0.209985, 0.222667, 0.23454, 0.239944, 0.24916, 0.267353, 0.275432, 0.278559, 0.28853, 0.309275", \
                  "0.134663, 0.166818, 0.188321, 0.204536, 0.217261, 0.229846, 0.23899, 0.248147, 0.266194, 0.274232, 0.277344, 0.287265, 0.307923", \
                  "0.124162, 0.156388, 0.177934, 0.194215, 0.206934, 0.228748, 0.237815, 0.246903, 0.264735, 0.272662, 0.275733, 0.285531, 0.305955", \
                  "0.112056, 0.144317, 0.165889, 0.182244, 0.195516, 0.229484, 0.238472, 0.247419, 0.265016, 0.272847, 0.275873, 0.285542, 0.305671", \
                  "0.10145, 0.133778, 0.15547, 0.171879, 0.199185, 0.232891, 0.241834, 0.250643, 0.268024, 0.275742, 0.278727, 0.288257, 0.308068");
        }
        fall_constraint ("constraint_11x9") {
          index_1 ("0.01, 0.09021, 0.1776, 0.2737, 0.3803, 0.5, 0.6338, 0.7889, 0.9735, 1.202, 1.5");
          index_2 ("0.01, 0.1496, 0.2274, 0.3104, 0.5, 0.7414, 1.054, 1.265, 1.5");
          values ("0.218283, 0.273166, 0.306185, 0.336953, 0.396317, 0.47566, 0.566611, 0.622638, 0.681093", \
                  "0.188871, 0.24099, 0.274011, 0.304768, 0.366683, 0.445972, 0.536807, 0.592755, 0.651194", \
                  "0.16441, 0.219502, 0.252509, 0.283286, 0.342583, 0.421623, 0.512457, 0.568505, 0.627109", \
                  "0.145311, 0.206753, 0.239788, 0.270586, 0.329908, 0.401083, 0.492085, 0.548247, 0.60698", \
                  "0.137091, 0.198498, 0.231567, 0.262376, 0.321744, 0.384913, 0.4742, 0.530465, 0.589337", \
                  "0.131148, 0.192479, 0.225545, 0.256381, 0.315766, 0.378942, 0.457743, 0.514016, 0.572955", \
                  "0.126961, 0.188192, 0.22124, 0.252084, 0.311485, 0.374673, 0.44487, 0.498922, 0.557903", \
                  "0.124128, 0.185336, 0.218352, 0.249184, 0.308566, 0.371734, 0.441949, 0.48461, 0.543588", \
                  "0.122924, 0.184091, 0.217076, 0.247898, 0.307245, 0.370393, 0.440629, 0.483325, 0.529744", \
                  "0.123702, 0.184838, 0.217781, 0.2486, 0.307903, 0.371023, 0.441273, 0.483986, 0.52842", \
                  "0.127533, 0.188637, 0.221529, 0.252329, 0.311545, 0.374661, 0.444902, 0.487595, 0.532053");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_8x9") {
          index_1 ("0.01, 0.06541, 0.1427, 0.3017, 0.5, 0.7178, 1.017, 1.5");
          index_2 ("0.01, 0.1115, 0.2248, 0.3528, 0.5, 0.6709, 0.878, 1.141, 1.5");
          values ("-0.0865969, -0.121005, -0.157642, -0.189474, -0.21801, -0.243804, -0.252513, -0.258548, -0.26119", \
                  "-0.071914, -0.106131, -0.142509, -0.173985, -0.202241, -0.228061, -0.236917, -0.242854, -0.245708", \
                  "-0.0602369, -0.0945332, -0.130245, -0.161125, -0.188827, -0.213114, -0.221083, -0.227032, -0.229934", \
                  "-0.0472089, -0.0814531, -0.116837, -0.147319, -0.17441, -0.18833, -0.196401, -0.20225, -0.20508", \
                  "-0.0388137, -0.0731382, -0.108383, -0.138756, -0.156323, -0.166405, -0.174331, -0.18011, -0.182847", \
                  "-0.0349837, -0.0691418, -0.104332, -0.126246, -0.138514, -0.148616, -0.156601, -0.162396, -0.165078", \
                  "-0.0349192, -0.0688776, -0.0920791, -0.108503, -0.120958, -0.13103, -0.139102, -0.144925, -0.147618", \
                  "-0.0191805, -0.052397, -0.0744816, -0.0908858, -0.103429, -0.113648, -0.121811, -0.127728, -0.130495");
        }
        fall_constraint ("constraint_8x8") {
          index_1 ("0.01, 0.06697, 0.145, 0.3047, 0.5, 0.7255, 1.03, 1.5");
          index_2 ("0.01, 0.2415, 0.3713, 0.5, 0.6304, 0.786, 1.114, 1.5");
          values ("-0.100377, -0.184906, -0.228367, -0.267017, -0.303055, -0.341533, -0.413318, -0.486637", \
                  "-0.0825478, -0.167257, -0.211699, -0.251038, -0.287832, -0.327783, -0.401664, -0.476841", \
                  "-0.0649484, -0.149012, -0.194253, -0.234899, -0.272955, -0.314935, -0.393047, -0.473106", \
                  "-0.0382004, -0.121745, -0.167115, -0.209177, -0.248441, -0.291593, -0.373981, -0.459572", \
                  "-0.0144356, -0.0981785, -0.143548, -0.186115, -0.225707, -0.269755, -0.353904, -0.44201", \
                  "0.00602265, -0.0785707, -0.124059, -0.166763, -0.206515, -0.250836, -0.336076, -0.425652", \
                  "0.0260782, -0.0597324, -0.105438, -0.148169, -0.188132, -0.232778, -0.318305, -0.408761", \
                  "0.0449317, -0.0416479, -0.0874534, -0.130426, -0.170643, -0.215484, -0.301355, -0.392447");
        }
      }
    }
  }
}
