/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261221T114908Z-8612a01e2945 of config tt-nominal. Do not edit. */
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
  lu_table_template ("constraint_10x10") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  lu_table_template ("constraint_10x8") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
  }
  lu_table_template ("constraint_11x13") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
  }
  lu_table_template ("constraint_11x8") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
  }
  lu_table_template ("constraint_12x12") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
  }
  lu_table_template ("constraint_13x11") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  lu_table_template ("constraint_9x10") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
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
        rise_constraint ("constraint_10x10") {
          index_1 ("0.01, 0.05135, 0.1012, 0.1486, 0.2081, 0.3371, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.1537, 0.2447, 0.3154, 0.4031, 0.5, 0.6873, 0.9062, 1.169, 1.5");
          values ("0.119463, 0.169052, 0.199502, 0.220512, 0.243043, 0.264952, 0.300117, 0.332831, 0.363753, 0.393661", \
                  "0.105948, 0.155665, 0.185956, 0.206915, 0.229393, 0.251004, 0.285968, 0.318534, 0.349387, 0.379264", \
                  "0.0953377, 0.1448, 0.174889, 0.195568, 0.21754, 0.238708, 0.272906, 0.304926, 0.33545, 0.365047", \
                  "0.0881148, 0.137714, 0.167618, 0.187963, 0.209732, 0.230635, 0.264373, 0.29589, 0.325962, 0.355306", \
                  "0.081357, 0.130917, 0.160706, 0.180895, 0.202503, 0.223088, 0.256509, 0.287727, 0.317507, 0.346505", \
                  "0.0710142, 0.120767, 0.15042, 0.170463, 0.191756, 0.212074, 0.244964, 0.275858, 0.305443, 0.33428", \
                  "0.0629663, 0.112708, 0.142253, 0.162178, 0.183483, 0.203601, 0.236077, 0.266689, 0.295992, 0.324873", \
                  "0.0573002, 0.106839, 0.136425, 0.156311, 0.17757, 0.197577, 0.229774, 0.260027, 0.28924, 0.317962", \
                  "0.0545633, 0.103925, 0.133491, 0.153384, 0.174644, 0.194622, 0.226642, 0.256665, 0.285588, 0.314174", \
                  "0.0586499, 0.107772, 0.137239, 0.157076, 0.178564, 0.198599, 0.23048, 0.260261, 0.288814, 0.317256");
        }
        fall_constraint ("constraint_10x8") {
          index_1 ("0.01, 0.1047, 0.1573, 0.2139, 0.3428, 0.5, 0.7075, 1, 1.233, 1.5");
          index_2 ("0.01, 0.09609, 0.2554, 0.5, 0.7513, 1.002, 1.251, 1.5");
          values ("0.312576, 0.343173, 0.407729, 0.511167, 0.614053, 0.705114, 0.786417, 0.861011", \
                  "0.273086, 0.30369, 0.368258, 0.471787, 0.57502, 0.66649, 0.748132, 0.823028", \
                  "0.256676, 0.287251, 0.351856, 0.455495, 0.558728, 0.650232, 0.731999, 0.806978", \
                  "0.242485, 0.273092, 0.337692, 0.441411, 0.544685, 0.6363, 0.718068, 0.793263", \
                  "0.218299, 0.248803, 0.313398, 0.417192, 0.520421, 0.612187, 0.69421, 0.769649", \
                  "0.195763, 0.22633, 0.290918, 0.394577, 0.497705, 0.589658, 0.671906, 0.747634", \
                  "0.17259, 0.203134, 0.267734, 0.371326, 0.474328, 0.566386, 0.648824, 0.724876", \
                  "0.14844, 0.179071, 0.243725, 0.347088, 0.449817, 0.541896, 0.624455, 0.700684", \
                  "0.134271, 0.165043, 0.229817, 0.33308, 0.435526, 0.527469, 0.610015, 0.686317", \
                  "0.122184, 0.15311, 0.218136, 0.321361, 0.423478, 0.515282, 0.597711, 0.673979");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_9x10") {
          index_1 ("0.01, 0.05139, 0.1032, 0.2114, 0.3404, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.1516, 0.2446, 0.3129, 0.4008, 0.5, 0.6813, 0.896, 1.159, 1.5");
          values ("-0.101841, -0.150618, -0.180574, -0.199245, -0.220008, -0.240122, -0.270048, -0.297538, -0.323172, -0.347521", \
                  "-0.0896995, -0.138268, -0.168257, -0.186961, -0.207565, -0.227553, -0.25743, -0.284955, -0.31072, -0.335248", \
                  "-0.0795761, -0.12821, -0.157842, -0.17637, -0.19689, -0.216751, -0.246559, -0.274093, -0.29993, -0.324462", \
                  "-0.0663787, -0.114897, -0.144313, -0.162812, -0.183163, -0.202957, -0.232855, -0.260747, -0.287077, -0.312108", \
                  "-0.0566588, -0.105137, -0.13438, -0.152911, -0.173224, -0.192982, -0.222956, -0.251158, -0.278129, -0.304175", \
                  "-0.0490205, -0.0974527, -0.126652, -0.145123, -0.165464, -0.185187, -0.215183, -0.243556, -0.270972, -0.297853", \
                  "-0.0433291, -0.0917183, -0.120947, -0.139478, -0.159907, -0.179512, -0.209511, -0.238001, -0.265648, -0.293134", \
                  "-0.0406242, -0.0888015, -0.118025, -0.136635, -0.157256, -0.176974, -0.206891, -0.235379, -0.263222, -0.291114", \
                  "-0.0447608, -0.0925296, -0.12166, -0.140378, -0.161235, -0.181127, -0.211168, -0.239713, -0.267605, -0.295801");
        }
        fall_constraint ("constraint_9x9") {
          index_1 ("0.01, 0.07115, 0.145, 0.2171, 0.3046, 0.5, 0.7254, 1.03, 1.5");
          index_2 ("0.01, 0.09323, 0.2555, 0.5, 0.6422, 0.7514, 1.002, 1.251, 1.5");
          values ("-0.200883, -0.229986, -0.296045, -0.399679, -0.457548, -0.499205, -0.585751, -0.662566, -0.732644", \
                  "-0.182261, -0.211442, -0.277557, -0.381294, -0.439219, -0.480827, -0.567361, -0.644251, -0.714391", \
                  "-0.16322, -0.192426, -0.258682, -0.362593, -0.420673, -0.462615, -0.549793, -0.627403, -0.698248", \
                  "-0.147237, -0.176328, -0.242708, -0.346753, -0.404917, -0.447099, -0.534897, -0.613224, -0.684785", \
                  "-0.13138, -0.160373, -0.226697, -0.330685, -0.388925, -0.431289, -0.51954, -0.598475, -0.670726", \
                  "-0.104183, -0.133141, -0.199394, -0.303229, -0.361385, -0.403871, -0.492588, -0.57224, -0.645378", \
                  "-0.0815294, -0.110579, -0.176779, -0.28014, -0.338231, -0.380734, -0.469754, -0.549753, -0.623355", \
                  "-0.0595394, -0.088897, -0.155202, -0.258152, -0.315919, -0.358316, -0.447455, -0.527675, -0.601663", \
                  "-0.0376459, -0.0674493, -0.13418, -0.23698, -0.294503, -0.336691, -0.425621, -0.505879, -0.580092");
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
        rise_constraint ("constraint_11x8") {
          index_1 ("0.01, 0.06184, 0.1141, 0.1681, 0.2288, 0.3563, 0.5, 0.6798, 0.8934, 1.157, 1.5");
          index_2 ("0.01, 0.1068, 0.2173, 0.346, 0.5, 0.7153, 1.013, 1.5");
          values ("0.347139, 0.378264, 0.398991, 0.414205, 0.426247, 0.436776, 0.444254, 0.446118", \
                  "0.324329, 0.355478, 0.376156, 0.391384, 0.403473, 0.413999, 0.42141, 0.423332", \
                  "0.304334, 0.335444, 0.35617, 0.371284, 0.383456, 0.393962, 0.401317, 0.403263", \
                  "0.288099, 0.319251, 0.339936, 0.355154, 0.367225, 0.377771, 0.385198, 0.387107", \
                  "0.273675, 0.304829, 0.325516, 0.340723, 0.352799, 0.363378, 0.370759, 0.372674", \
                  "0.250597, 0.28174, 0.302409, 0.317571, 0.329624, 0.340179, 0.347599, 0.349511", \
                  "0.230308, 0.261404, 0.282029, 0.297235, 0.309318, 0.319865, 0.3273, 0.329208", \
                  "0.210002, 0.241119, 0.261702, 0.276842, 0.288939, 0.299478, 0.306891, 0.308813", \
                  "0.190968, 0.222146, 0.242741, 0.257907, 0.269882, 0.280427, 0.287919, 0.289773", \
                  "0.17339, 0.204575, 0.225203, 0.240369, 0.252389, 0.26284, 0.27026, 0.28902", \
                  "0.157171, 0.188388, 0.209064, 0.224308, 0.23638, 0.246908, 0.254253, 0.293552");
        }
        fall_constraint ("constraint_13x11") {
          index_1 ("0.01, 0.108, 0.2192, 0.3477, 0.4204, 0.4706, 0.5, 0.6594, 0.7535, 0.779, 0.8572, 1.118, 1.5");
          index_2 ("0.01, 0.1113, 0.2245, 0.3525, 0.5, 0.6702, 0.7376, 0.7691, 0.8767, 1.139, 1.5");
          values ("0.22859, 0.26799, 0.30949, 0.35639, 0.40999, 0.46969, 0.49219, 0.50249, 0.53689, 0.61539, 0.71409", \
                  "0.19779, 0.23719, 0.27869, 0.32569, 0.37939, 0.43909, 0.46169, 0.47199, 0.50639, 0.58489, 0.68359", \
                  "0.16919, 0.20869, 0.25019, 0.29729, 0.35109, 0.41099, 0.43369, 0.44409, 0.47869, 0.55769, 0.65699", \
                  "0.14459, 0.18389, 0.22539, 0.27249, 0.32629, 0.38629, 0.40909, 0.41959, 0.45429, 0.53359, 0.63329", \
                  "0.13319, 0.17289, 0.220691, 0.26469, 0.31489, 0.37489, 0.39769, 0.40819, 0.44289, 0.52229, 0.62219", \
                  "0.126091, 0.170391, 0.21829, 0.262191, 0.30779, 0.36779, 0.39059, 0.40109, 0.43589, 0.51529, 0.61529", \
                  "0.124891, 0.169191, 0.216991, 0.26099, 0.30389, 0.36389, 0.38679, 0.39719, 0.43199, 0.51139, 0.61149", \
                  "0.119691, 0.16399, 0.211791, 0.255691, 0.298491, 0.34549, 0.36829, 0.37879, 0.41369, 0.49319, 0.59339", \
                  "0.11769, 0.16199, 0.209791, 0.25369, 0.296491, 0.339691, 0.35919, 0.36969, 0.40449, 0.48409, 0.58439", \
                  "0.11729, 0.16159, 0.20939, 0.25329, 0.29609, 0.33929, 0.35689, 0.36739, 0.40219, 0.48179, 0.58219", \
                  "0.11619, 0.16049, 0.20829, 0.25219, 0.29499, 0.33819, 0.35399, 0.36119, 0.39559, 0.47529, 0.57559", \
                  "0.114991, 0.159291, 0.20709, 0.25099, 0.29379, 0.33699, 0.35279, 0.35999, 0.38369, 0.45729, 0.55779", \
                  "0.11829, 0.16259, 0.21029, 0.25419, 0.29699, 0.340091, 0.35599, 0.363091, 0.38689, 0.44029, 0.53969");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint glitch bound (10 % of swing), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_12x12") {
          index_1 ("0.01, 0.07019, 0.1456, 0.216, 0.3054, 0.5, 0.7275, 0.7968, 0.8712, 1.033, 1.249, 1.5");
          index_2 ("0.01, 0.1517, 0.3129, 0.4043, 0.4538, 0.5, 0.7487, 0.8226, 0.8988, 1.065, 1.271, 1.5");
          values ("-0.11551, -0.15661, -0.19831, -0.21801, -0.22781, -0.23631, -0.27601, -0.28601, -0.29561, -0.31461, -0.33461, -0.35331", \
                  "-0.0984098, -0.13931, -0.18061, -0.20021, -0.20981, -0.21841, -0.25761, -0.26751, -0.27711, -0.29581, -0.31571, -0.33431", \
                  "-0.0864098, -0.12731, -0.16821, -0.18761, -0.19711, -0.20551, -0.24411, -0.25391, -0.26331, -0.28171, -0.30121, -0.31961", \
                  "-0.0790098, -0.11981, -0.16071, -0.18001, -0.18951, -0.19781, -0.23621, -0.24591, -0.25521, -0.27351, -0.29291, -0.31111", \
                  "-0.0722098, -0.11301, -0.15381, -0.17311, -0.18261, -0.19091, -0.22911, -0.23871, -0.24801, -0.26621, -0.28561, -0.29651", \
                  "-0.0628098, -0.10361, -0.14451, -0.16381, -0.17331, -0.18161, -0.21961, -0.22921, -0.23841, -0.25651, -0.26691, -0.26661", \
                  "-0.0575098, -0.0982098, -0.13911, -0.15851, -0.16801, -0.17631, -0.21431, -0.22381, -0.23301, -0.24021, -0.24171, -0.24141", \
                  "-0.0566098, -0.0974098, -0.13831, -0.15771, -0.16721, -0.17551, -0.21351, -0.22301, -0.23121, -0.23401, -0.23551, -0.23521", \
                  "-0.0561098, -0.0968098, -0.13771, -0.15721, -0.16671, -0.17501, -0.21301, -0.22251, -0.22511, -0.22791, -0.22941, -0.22911", \
                  "-0.0558098, -0.0965098, -0.13741, -0.15701, -0.16651, -0.17481, -0.20951, -0.21171, -0.21361, -0.21641, -0.21791, -0.21761", \
                  "-0.0573098, -0.0979098, -0.13881, -0.15841, -0.16801, -0.17631, -0.19721, -0.19941, -0.20131, -0.20411, -0.20561, -0.20531", \
                  "-0.0609098, -0.10141, -0.14241, -0.16201, -0.17131, -0.17451, -0.18621, -0.18851, -0.19041, -0.19321, -0.19461, -0.19431");
        }
        fall_constraint ("constraint_11x13") {
          index_1 ("0.01, 0.06677, 0.1453, 0.305, 0.3968, 0.5, 0.6642, 0.7606, 0.8659, 1.127, 1.5");
          index_2 ("0.01, 0.1209, 0.2389, 0.3649, 0.5, 0.6616, 0.747, 0.8385, 1.034, 1.139, 1.187, 1.252, 1.5");
          values ("-0.175331, -0.224177, -0.273087, -0.31545, -0.354371, -0.395461, -0.415493, -0.435932, -0.476897, -0.497655, -0.506874, -0.519175, -0.564087", \
                  "-0.159447, -0.208321, -0.257206, -0.29955, -0.338467, -0.379543, -0.39957, -0.420041, -0.460946, -0.481683, -0.490915, -0.503192, -0.548127", \
                  "-0.146162, -0.195061, -0.243986, -0.286301, -0.325189, -0.366264, -0.386289, -0.406735, -0.447648, -0.468372, -0.477606, -0.489896, -0.534779", \
                  "-0.130712, -0.179442, -0.228337, -0.270764, -0.309667, -0.35077, -0.370805, -0.391261, -0.432197, -0.452935, -0.462165, -0.474445, -0.519362", \
                  "-0.125021, -0.171329, -0.214663, -0.26108, -0.303933, -0.345044, -0.365076, -0.385523, -0.426455, -0.447205, -0.45644, -0.468737, -0.513665", \
                  "-0.114161, -0.157079, -0.200395, -0.246822, -0.296016, -0.340183, -0.360211, -0.380676, -0.421629, -0.442374, -0.451616, -0.463935, -0.508874", \
                  "-0.0956252, -0.13864, -0.182012, -0.228292, -0.27741, -0.334346, -0.355056, -0.375507, -0.416477, -0.437235, -0.446478, -0.458787, -0.503756", \
                  "-0.0865153, -0.129657, -0.173053, -0.219298, -0.26831, -0.325214, -0.353101, -0.37356, -0.414544, -0.435309, -0.444557, -0.456876, -0.501848", \
                  "-0.077757, -0.121049, -0.164445, -0.21068, -0.259627, -0.316433, -0.345307, -0.372185, -0.413168, -0.433949, -0.443185, -0.45549, -0.50047", \
                  "-0.0601818, -0.103852, -0.147399, -0.193617, -0.242506, -0.299114, -0.327889, -0.357646, -0.412327, -0.433108, -0.442349, -0.454671, -0.499669", \
                  "-0.0425163, -0.0866893, -0.130503, -0.176823, -0.225693, -0.282186, -0.310908, -0.340623, -0.401012, -0.432003, -0.445839, -0.458168, -0.50318");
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
