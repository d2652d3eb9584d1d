/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261222T232940Z-27d1beb4f029 of config tt-nominal. Do not edit. */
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
  lu_table_template ("delay_10x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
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
          values ("0.347097, 0.378277, 0.398995, 0.414209, 0.426261, 0.436782, 0.444261, 0.446136", \
                  "0.324279, 0.355456, 0.376125, 0.391354, 0.403453, 0.413971, 0.421382, 0.423315", \
                  "0.304306, 0.335458, 0.356194, 0.37131, 0.383481, 0.393992, 0.401347, 0.403289", \
                  "0.288067, 0.319238, 0.339922, 0.355141, 0.367213, 0.377759, 0.385188, 0.387099", \
                  "0.273644, 0.304816, 0.325502, 0.34071, 0.352787, 0.363375, 0.370757, 0.372665", \
                  "0.2506, 0.281727, 0.302397, 0.317558, 0.32962, 0.340167, 0.347589, 0.349503", \
                  "0.230307, 0.261398, 0.282014, 0.297222, 0.309315, 0.319853, 0.32729, 0.329199", \
                  "0.209977, 0.24111, 0.261691, 0.276829, 0.288926, 0.299476, 0.306891, 0.308804", \
                  "0.190999, 0.222149, 0.242742, 0.257907, 0.269881, 0.280416, 0.287909, 0.289775", \
                  "0.173399, 0.204569, 0.225195, 0.240361, 0.252379, 0.262829, 0.27025, 0.289314", \
                  "0.15717, 0.188383, 0.209057, 0.2243, 0.236372, 0.2469, 0.254244, 0.293701");
        }
        fall_constraint ("constraint_13x11") {
          index_1 ("0.01, 0.108, 0.2192, 0.3477, 0.4204, 0.4706, 0.5, 0.6594, 0.7535, 0.779, 0.8572, 1.118, 1.5");
          index_2 ("0.01, 0.1113, 0.2245, 0.3525, 0.5, 0.6702, 0.7376, 0.7691, 0.8767, 1.139, 1.5");
          values ("0.22849, 0.26789, 0.30939, 0.35629, 0.40989, 0.46959, 0.49219, 0.50249, 0.53679, 0.61529, 0.71399", \
                  "0.19779, 0.23729, 0.27879, 0.32579, 0.37939, 0.43909, 0.46169, 0.47209, 0.50639, 0.58489, 0.68369", \
                  "0.16909, 0.20849, 0.25009, 0.29719, 0.35089, 0.41079, 0.43359, 0.44399, 0.47849, 0.55749, 0.65689", \
                  "0.14449, 0.18379, 0.22529, 0.27239, 0.32619, 0.38619, 0.40899, 0.41939, 0.45409, 0.53339, 0.63319", \
                  "0.13299, 0.172691, 0.22059, 0.264491, 0.31479, 0.37469, 0.39759, 0.40799, 0.44269, 0.52209, 0.62209", \
                  "0.12609, 0.170291, 0.21819, 0.262091, 0.30769, 0.36769, 0.39049, 0.40099, 0.43569, 0.51509, 0.61519", \
                  "0.124791, 0.168991, 0.21689, 0.260791, 0.30379, 0.36379, 0.38659, 0.39709, 0.43179, 0.51129, 0.61129", \
                  "0.11969, 0.16389, 0.211691, 0.255591, 0.298391, 0.34529, 0.36819, 0.37869, 0.41349, 0.49309, 0.59329", \
                  "0.11769, 0.16189, 0.209691, 0.253591, 0.296391, 0.339591, 0.35909, 0.36949, 0.40429, 0.48399, 0.58429", \
                  "0.117191, 0.161391, 0.20929, 0.25319, 0.29599, 0.33919, 0.35679, 0.36719, 0.40209, 0.48169, 0.58199", \
                  "0.11619, 0.16039, 0.20819, 0.252091, 0.29489, 0.33809, 0.353891, 0.361091, 0.39549, 0.47509, 0.57549", \
                  "0.11499, 0.159191, 0.206991, 0.250891, 0.293691, 0.33689, 0.352691, 0.359891, 0.38369, 0.45719, 0.55759", \
                  "0.11829, 0.16249, 0.21029, 0.254091, 0.296891, 0.34009, 0.35589, 0.36309, 0.386791, 0.44029, 0.53959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint glitch bound (10 % of swing), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_12x12") {
          index_1 ("0.01, 0.07019, 0.1456, 0.216, 0.3054, 0.5, 0.7275, 0.7968, 0.8712, 1.033, 1.249, 1.5");
          index_2 ("0.01, 0.1517, 0.3129, 0.4043, 0.4538, 0.5, 0.7487, 0.8226, 0.8988, 1.065, 1.271, 1.5");
          values ("-0.11581, -0.15691, -0.19851, -0.21831, -0.22801, -0.23671, -0.27621, -0.28631, -0.29591, -0.31491, -0.33491, -0.35361", \
                  "-0.0984098, -0.13941, -0.18061, -0.20021, -0.20991, -0.21841, -0.25761, -0.26761, -0.27711, -0.29591, -0.31581, -0.33451", \
                  "-0.0865098, -0.12741, -0.16821, -0.18761, -0.19721, -0.20561, -0.24421, -0.25401, -0.26331, -0.28181, -0.30131, -0.31971", \
                  "-0.0791098, -0.11991, -0.16071, -0.18001, -0.18961, -0.19791, -0.23631, -0.24601, -0.25531, -0.27361, -0.29301, -0.31121", \
                  "-0.0722098, -0.11311, -0.15391, -0.17321, -0.18271, -0.19101, -0.22921, -0.23881, -0.24811, -0.26631, -0.28571, -0.29631", \
                  "-0.0629098, -0.10371, -0.14461, -0.16391, -0.17341, -0.18171, -0.21971, -0.22931, -0.23851, -0.25661, -0.26671, -0.26651", \
                  "-0.0575098, -0.0983098, -0.13921, -0.15861, -0.16811, -0.17651, -0.21441, -0.22401, -0.23311, -0.24011, -0.24161, -0.24131", \
                  "-0.0567098, -0.0975098, -0.13841, -0.15781, -0.16731, -0.17561, -0.21361, -0.22321, -0.23101, -0.23391, -0.23541, -0.23511", \
                  "-0.0561098, -0.0969098, -0.13781, -0.15731, -0.16681, -0.17511, -0.21311, -0.22261, -0.22491, -0.22781, -0.22931, -0.22901", \
                  "-0.0559098, -0.0966098, -0.13751, -0.15711, -0.16661, -0.17491, -0.20931, -0.21151, -0.21341, -0.21631, -0.21781, -0.21751", \
                  "-0.0573098, -0.0980098, -0.13891, -0.15851, -0.16811, -0.17641, -0.19701, -0.19921, -0.20111, -0.20391, -0.20541, -0.20511", \
                  "-0.0610098, -0.10151, -0.14251, -0.16211, -0.17121, -0.17431, -0.18611, -0.18831, -0.19021, -0.19301, -0.19451, -0.19421");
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
        cell_rise ("delay_10x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.1988, 0.282311, 0.4396, 0.650743, 0.9807, 1.5");
          index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
          values ("0.303742, 0.312702, 0.33315, 0.380409, 0.496844, 0.794548, 1.5787", \
                  "0.308321, 0.3174, 0.337771, 0.385034, 0.501411, 0.799151, 1.58339", \
                  "0.319365, 0.32835, 0.348798, 0.396035, 0.512462, 0.810157, 1.59433", \
                  "0.344374, 0.353384, 0.373835, 0.421047, 0.537495, 0.835181, 1.61935", \
                  "0.369261, 0.378233, 0.398678, 0.445888, 0.562317, 0.859993, 1.64416", \
                  "0.391461, 0.400424, 0.420887, 0.468092, 0.584517, 0.882203, 1.66637", \
                  "0.423948, 0.432939, 0.453404, 0.500609, 0.617051, 0.914731, 1.69889", \
                  "0.456695, 0.465669, 0.486122, 0.533339, 0.649778, 0.947463, 1.73163", \
                  "0.493863, 0.502862, 0.523327, 0.570552, 0.687001, 0.98471, 1.76887", \
                  "0.532975, 0.541998, 0.562479, 0.609701, 0.726162, 1.02389, 1.80806");
        }
        rise_transition ("delay_10x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.1988, 0.282311, 0.4396, 0.650743, 0.9807, 1.5");
          index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
          values ("0.0337449, 0.0417859, 0.0630768, 0.121152, 0.277821, 0.696546, 1.81281", \
                  "0.0336048, 0.0416471, 0.0630266, 0.121142, 0.277821, 0.696539, 1.81281", \
                  "0.0337363, 0.0413103, 0.0631936, 0.121158, 0.277821, 0.696544, 1.81281", \
                  "0.0336473, 0.041645, 0.0630648, 0.121168, 0.277819, 0.696539, 1.81281", \
                  "0.0335335, 0.0415659, 0.0632354, 0.121166, 0.277815, 0.696544, 1.81281", \
                  "0.0336339, 0.0414137, 0.0632362, 0.121183, 0.277819, 0.696545, 1.81281", \
                  "0.0333925, 0.0417377, 0.0631939, 0.121173, 0.277806, 0.696557, 1.81281", \
                  "0.0335925, 0.0415661, 0.0632595, 0.121277, 0.277783, 0.696565, 1.81281", \
                  "0.0338275, 0.0416224, 0.0631546, 0.121161, 0.27781, 0.69654, 1.81281", \
                  "0.0338404, 0.0418413, 0.0631793, 0.1212, 0.277831, 0.69655, 1.81281");
        }
        cell_fall ("delay_10x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.1988, 0.282311, 0.4396, 0.650743, 0.9807, 1.5");
          index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
          values ("0.324572, 0.337225, 0.363258, 0.412414, 0.501094, 0.659691, 1.01114", \
                  "0.32926, 0.341981, 0.368058, 0.41711, 0.50568, 0.664401, 1.01583", \
                  "0.340234, 0.352867, 0.378984, 0.428046, 0.516703, 0.675308, 1.02671", \
                  "0.364853, 0.377567, 0.403572, 0.452647, 0.541308, 0.699934, 1.0513", \
                  "0.389161, 0.401798, 0.427897, 0.476949, 0.565586, 0.724156, 1.07562", \
                  "0.410918, 0.423544, 0.449608, 0.498637, 0.587273, 0.74586, 1.09732", \
                  "0.443456, 0.45611, 0.482186, 0.531214, 0.619829, 0.778427, 1.12989", \
                  "0.476584, 0.489224, 0.51534, 0.564377, 0.65307, 0.811709, 1.16313", \
                  "0.514689, 0.527327, 0.5534, 0.602444, 0.691144, 0.849807, 1.2013", \
                  "0.555955, 0.568611, 0.594758, 0.64382, 0.732506, 0.891196, 1.24269");
        }
        fall_transition ("delay_10x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.1988, 0.282311, 0.4396, 0.650743, 0.9807, 1.5");
          index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
          values ("0.0542667, 0.0621261, 0.0789006, 0.113381, 0.178266, 0.32463, 0.746904", \
                  "0.0543245, 0.0621138, 0.0789539, 0.113388, 0.178358, 0.324619, 0.746918", \
                  "0.0542355, 0.062047, 0.078924, 0.113331, 0.178274, 0.324628, 0.746902", \
                  "0.0543136, 0.0621164, 0.0789124, 0.113379, 0.178374, 0.324623, 0.746905", \
                  "0.0542428, 0.0620599, 0.0788718, 0.113341, 0.178266, 0.324629, 0.746908", \
                  "0.0541899, 0.0620057, 0.0789118, 0.113317, 0.178294, 0.324627, 0.746898", \
                  "0.0542111, 0.0620562, 0.0788398, 0.113348, 0.178273, 0.324631, 0.74691", \
                  "0.0543566, 0.0621726, 0.078971, 0.113488, 0.178457, 0.324648, 0.746904", \
                  "0.0543901, 0.0622855, 0.0791826, 0.113575, 0.178496, 0.324692, 0.74695", \
                  "0.0546842, 0.0625362, 0.0793723, 0.113747, 0.178505, 0.324734, 0.746954");
        }
      }
    }
  }
}
