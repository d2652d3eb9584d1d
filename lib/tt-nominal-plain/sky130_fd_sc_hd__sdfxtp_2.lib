/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261222T232940Z-27d1beb4f029 of config tt-nominal-plain. Do not edit. */
library ("etalon_tt_nominal_plain_sky130_fd_sc_hd__sdfxtp_2") {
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
  lu_table_template ("constraint_10x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template ("constraint_12x15") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
  }
  lu_table_template ("constraint_13x14") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
  }
  lu_table_template ("constraint_14x14") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
  }
  lu_table_template ("constraint_14x15") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
  }
  lu_table_template ("constraint_7x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template ("constraint_8x10") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  lu_table_template ("constraint_9x10") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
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
      capacitance : 0.00131693;
      rise_capacitance : 0.00133064;
      fall_capacitance : 0.00130322;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00124003;
      rise_capacitance : 0.00132171;
      fall_capacitance : 0.00115836;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_10x10") {
          index_1 ("0.01, 0.04821, 0.0973, 0.1422, 0.2014, 0.3304, 0.5, 0.839, 1.119, 1.5");
          index_2 ("0.01, 0.1078, 0.1618, 0.2189, 0.3475, 0.5, 0.7195, 1.02, 1.241, 1.5");
          values ("0.0656607, 0.0972884, 0.112404, 0.12513, 0.148288, 0.168582, 0.189263, 0.207673, 0.216518, 0.223142", \
                  "0.0525932, 0.0844207, 0.0994158, 0.112094, 0.134774, 0.154759, 0.175042, 0.193057, 0.201643, 0.208148", \
                  "0.0452127, 0.0767397, 0.0909165, 0.1028, 0.124233, 0.143071, 0.162429, 0.179793, 0.187877, 0.193954", \
                  "0.0417028, 0.0729551, 0.0866908, 0.0982659, 0.118805, 0.136851, 0.155422, 0.171878, 0.179641, 0.185367", \
                  "0.0389947, 0.0700988, 0.0834548, 0.0947129, 0.114601, 0.131995, 0.149821, 0.16559, 0.172942, 0.178208", \
                  "0.0366689, 0.0673925, 0.080379, 0.0912693, 0.110156, 0.126764, 0.14378, 0.158712, 0.165558, 0.170352", \
                  "0.0374028, 0.0678074, 0.0805466, 0.0912481, 0.109404, 0.125336, 0.141651, 0.155948, 0.162531, 0.167036", \
                  "0.045558, 0.075637, 0.088115, 0.0985851, 0.115852, 0.130946, 0.146485, 0.160039, 0.166294, 0.170553", \
                  "0.055964, 0.0857526, 0.0983517, 0.108688, 0.125668, 0.140374, 0.155346, 0.168487, 0.174504, 0.178652", \
                  "0.0736212, 0.103074, 0.115539, 0.125775, 0.142619, 0.156859, 0.171475, 0.184063, 0.189807, 0.193804");
        }
        fall_constraint ("constraint_9x10") {
          index_1 ("0.01, 0.04792, 0.1038, 0.2124, 0.3414, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.0573, 0.1268, 0.2436, 0.3657, 0.5, 0.7166, 0.9526, 1.212, 1.5");
          values ("0.131617, 0.14709, 0.174852, 0.223781, 0.271358, 0.316499, 0.380268, 0.440994, 0.500465, 0.560175", \
                  "0.116802, 0.132295, 0.160055, 0.208874, 0.256862, 0.302226, 0.366152, 0.426826, 0.486352, 0.546141", \
                  "0.103296, 0.118822, 0.146651, 0.19592, 0.243613, 0.288825, 0.352606, 0.413476, 0.473225, 0.533314", \
                  "0.0873558, 0.102837, 0.13069, 0.179948, 0.227506, 0.272753, 0.336638, 0.398035, 0.458561, 0.519607", \
                  "0.074788, 0.090288, 0.11831, 0.167665, 0.215089, 0.26026, 0.324182, 0.38588, 0.446911, 0.508644", \
                  "0.0647886, 0.0803279, 0.108463, 0.157635, 0.204856, 0.249921, 0.313845, 0.375704, 0.437099, 0.499303", \
                  "0.0571248, 0.0728362, 0.101025, 0.149986, 0.196894, 0.241752, 0.305563, 0.367482, 0.429119, 0.49174", \
                  "0.0526786, 0.0685684, 0.0968924, 0.145689, 0.192212, 0.236921, 0.300512, 0.36242, 0.424153, 0.486987", \
                  "0.055497, 0.0716622, 0.10024, 0.148857, 0.194979, 0.239437, 0.302801, 0.364633, 0.426443, 0.489505");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_7x9") {
          index_1 ("0.01, 0.06013, 0.1364, 0.2933, 0.5, 0.839, 1.5");
          index_2 ("0.01, 0.1057, 0.2155, 0.3443, 0.5, 0.7108, 1.006, 1.232, 1.5");
          values ("-0.0433839, -0.0743552, -0.0985656, -0.11752, -0.132986, -0.146384, -0.156445, -0.159873, -0.160474", \
                  "-0.0344421, -0.0651916, -0.0885055, -0.107026, -0.122417, -0.13621, -0.146957, -0.150773, -0.151764", \
                  "-0.0297619, -0.0600711, -0.0827594, -0.100627, -0.115873, -0.129706, -0.14101, -0.145321, -0.147028", \
                  "-0.0273155, -0.0572048, -0.0793398, -0.096536, -0.111298, -0.124994, -0.136446, -0.141153, -0.143431", \
                  "-0.0299182, -0.05941, -0.0814162, -0.0981276, -0.112513, -0.125946, -0.137357, -0.142203, -0.144777", \
                  "-0.0406856, -0.0698762, -0.0917754, -0.108027, -0.122065, -0.135156, -0.146429, -0.151326, -0.154097", \
                  "-0.0723717, -0.100915, -0.123113, -0.139074, -0.152624, -0.165288, -0.176185, -0.180955, -0.183774");
        }
        fall_constraint ("constraint_8x10") {
          index_1 ("0.01, 0.06613, 0.1414, 0.3, 0.5, 0.7136, 1.01, 1.5");
          index_2 ("0.01, 0.07982, 0.1539, 0.2297, 0.3156, 0.5, 0.6191, 0.7569, 1.077, 1.5");
          values ("-0.0758407, -0.100071, -0.13048, -0.161785, -0.193207, -0.249457, -0.280342, -0.312545, -0.379169, -0.4549", \
                  "-0.0613072, -0.0856082, -0.116077, -0.147467, -0.180107, -0.237861, -0.270281, -0.304283, -0.373565, -0.452003", \
                  "-0.0487055, -0.0729856, -0.103871, -0.135467, -0.16767, -0.227137, -0.260438, -0.295934, -0.368488, -0.45126", \
                  "-0.0318565, -0.0561557, -0.0870851, -0.118727, -0.151644, -0.210873, -0.244769, -0.280909, -0.355697, -0.44156", \
                  "-0.0197393, -0.0444019, -0.0752226, -0.106656, -0.139334, -0.198601, -0.232854, -0.269251, -0.345085, -0.432412", \
                  "-0.012431, -0.0373741, -0.0683303, -0.0997787, -0.132348, -0.191355, -0.225651, -0.262227, -0.338653, -0.427025", \
                  "-0.00831607, -0.0337159, -0.0648618, -0.0962451, -0.128742, -0.187746, -0.221778, -0.258551, -0.335381, -0.424545", \
                  "-0.0114964, -0.0370763, -0.0683797, -0.0997025, -0.132104, -0.191121, -0.225199, -0.261949, -0.339051, -0.428985");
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
          values ("0.178881, 0.228486, 1.32038", \
                  "0.21477, 0.264415, 1.35626", \
                  "0.243049, 0.292708, 1.38462", \
                  "0.275518, 0.325161, 1.41713", \
                  "0.297803, 0.347427, 1.43947");
        }
        rise_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0124206, 0.308543");
          values ("0.0150721, 0.0732274, 1.62518", \
                  "0.014507, 0.0734202, 1.62518", \
                  "0.0145838, 0.0733218, 1.62517", \
                  "0.0147742, 0.0734003, 1.62518", \
                  "0.0150434, 0.0734208, 1.62517");
        }
        cell_fall ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0124206, 0.308543");
          values ("0.165703, 0.199162, 0.679755", \
                  "0.200876, 0.234391, 0.714939", \
                  "0.227216, 0.26077, 0.741265", \
                  "0.255933, 0.289512, 0.770061", \
                  "0.269459, 0.303057, 0.783605");
        }
        fall_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0124206, 0.308543");
          values ("0.013475, 0.038527, 0.656596", \
                  "0.0132179, 0.0386061, 0.656614", \
                  "0.0132332, 0.0385199, 0.6566", \
                  "0.0133235, 0.0385422, 0.656611", \
                  "0.0133513, 0.0385425, 0.656613");
        }
      }
    }
    pin ("SCD") {
      direction : input;
      capacitance : 0.00115895;
      rise_capacitance : 0.00116767;
      fall_capacitance : 0.00115023;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_10x9") {
          index_1 ("0.01, 0.04768, 0.09698, 0.141, 0.2009, 0.3298, 0.5, 0.839, 1.125, 1.5");
          index_2 ("0.01, 0.1481, 0.2275, 0.3085, 0.5, 0.736, 1.046, 1.259, 1.5");
          values ("0.0870221, 0.12638, 0.145969, 0.162736, 0.194293, 0.223364, 0.251008, 0.265097, 0.277754", \
                  "0.0740556, 0.113398, 0.132854, 0.149578, 0.180962, 0.210006, 0.237445, 0.251535, 0.263921", \
                  "0.0664604, 0.105631, 0.124509, 0.140706, 0.171225, 0.19924, 0.225881, 0.239525, 0.251607", \
                  "0.0628995, 0.102023, 0.12072, 0.136713, 0.166599, 0.193822, 0.219664, 0.232899, 0.244644", \
                  "0.0601991, 0.0992542, 0.117846, 0.133649, 0.163089, 0.189793, 0.214983, 0.227907, 0.239274", \
                  "0.0578349, 0.0968097, 0.115396, 0.130887, 0.159896, 0.186017, 0.210659, 0.223213, 0.234266", \
                  "0.0586428, 0.0975752, 0.115969, 0.131615, 0.160162, 0.185851, 0.209972, 0.222362, 0.233183", \
                  "0.0667609, 0.105634, 0.12398, 0.139577, 0.167863, 0.193127, 0.216738, 0.228772, 0.239441", \
                  "0.0776045, 0.116337, 0.134682, 0.150309, 0.178536, 0.203592, 0.226865, 0.238758, 0.249282", \
                  "0.0947622, 0.133547, 0.151778, 0.167537, 0.195657, 0.220636, 0.243735, 0.255547, 0.265772");
        }
        fall_constraint ("constraint_9x8") {
          index_1 ("0.01, 0.04732, 0.1034, 0.2118, 0.3407, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.2453, 0.3714, 0.5, 0.6417, 0.7988, 1.13, 1.5");
          values ("0.177484, 0.265836, 0.310038, 0.351638, 0.393343, 0.435884, 0.51629, 0.596029", \
                  "0.161976, 0.250395, 0.294927, 0.33633, 0.378155, 0.42063, 0.501075, 0.580732", \
                  "0.148659, 0.237144, 0.281653, 0.323235, 0.365018, 0.407642, 0.488228, 0.568101", \
                  "0.134798, 0.223312, 0.267986, 0.310023, 0.352253, 0.395369, 0.477069, 0.558225", \
                  "0.124093, 0.212849, 0.25773, 0.300124, 0.34265, 0.386197, 0.468816, 0.551059", \
                  "0.115151, 0.204105, 0.249135, 0.291924, 0.334769, 0.378684, 0.461996, 0.545079", \
                  "0.108609, 0.197636, 0.242684, 0.285595, 0.328729, 0.372901, 0.456878, 0.540747", \
                  "0.105483, 0.194701, 0.239676, 0.282598, 0.325916, 0.370237, 0.454647, 0.539088", \
                  "0.110217, 0.199787, 0.244596, 0.287475, 0.330814, 0.375253, 0.460051, 0.545021");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_9x8") {
          index_1 ("0.01, 0.03013, 0.05973, 0.136, 0.2927, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.1474, 0.2268, 0.3077, 0.5, 0.7338, 1.043, 1.5");
          values ("-0.0634904, -0.102406, -0.120457, -0.13593, -0.164164, -0.188348, -0.209774, -0.228306", \
                  "-0.0586995, -0.0976006, -0.115678, -0.131189, -0.15942, -0.183801, -0.205245, -0.223866", \
                  "-0.0547583, -0.0935793, -0.111529, -0.126976, -0.155293, -0.179745, -0.201727, -0.220947", \
                  "-0.0502091, -0.0888552, -0.106838, -0.122082, -0.150256, -0.174826, -0.197362, -0.217649", \
                  "-0.0479913, -0.0864434, -0.104419, -0.119551, -0.147442, -0.17184, -0.1945, -0.215584", \
                  "-0.0506735, -0.0891126, -0.107142, -0.122188, -0.149909, -0.174131, -0.196697, -0.217984", \
                  "-0.0566692, -0.0950672, -0.113123, -0.128167, -0.15576, -0.179899, -0.202378, -0.223659", \
                  "-0.0682958, -0.106561, -0.12467, -0.139806, -0.167398, -0.191351, -0.213724, -0.234967", \
                  "-0.0932344, -0.131315, -0.149432, -0.164652, -0.192298, -0.216266, -0.238461, -0.259502");
        }
        fall_constraint ("constraint_10x8") {
          index_1 ("0.01, 0.03334, 0.06773, 0.1006, 0.1435, 0.3027, 0.5, 0.8575, 1.141, 1.5");
          index_2 ("0.01, 0.1543, 0.316, 0.5, 0.7582, 1.078, 1.274, 1.5");
          values ("-0.104725, -0.159338, -0.215555, -0.270191, -0.335131, -0.40439, -0.442511, -0.484695", \
                  "-0.0989931, -0.15379, -0.210583, -0.265462, -0.330864, -0.400924, -0.440005, -0.482181", \
                  "-0.0933124, -0.148042, -0.205465, -0.261046, -0.327867, -0.399356, -0.439076, -0.481957", \
                  "-0.0886419, -0.143513, -0.201121, -0.257621, -0.32562, -0.398464, -0.438875, -0.482677", \
                  "-0.0845281, -0.139464, -0.197173, -0.254836, -0.323915, -0.397888, -0.438806, -0.483515", \
                  "-0.0716919, -0.126656, -0.185, -0.244127, -0.315306, -0.392002, -0.434734, -0.481078", \
                  "-0.0627646, -0.11764, -0.175997, -0.235827, -0.308223, -0.386504, -0.430224, -0.477667", \
                  "-0.0564579, -0.111696, -0.169978, -0.229928, -0.3032, -0.382973, -0.427682, -0.47634", \
                  "-0.0567621, -0.112479, -0.170865, -0.231026, -0.30426, -0.384729, -0.429856, -0.478948", \
                  "-0.0615994, -0.117699, -0.176309, -0.236702, -0.31037, -0.390787, -0.436213, -0.485725");
        }
      }
    }
    pin ("SCE") {
      direction : input;
      capacitance : 0.00227047;
      rise_capacitance : 0.00226712;
      fall_capacitance : 0.00227382;
      nextstate_type : scan_enable;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_13x14") {
          index_1 ("0.01, 0.05122, 0.101, 0.1477, 0.2077, 0.3367, 0.3843, 0.5, 0.7075, 0.7324, 1, 1.413, 1.5");
          index_2 ("0.01, 0.05612, 0.107, 0.1566, 0.2176, 0.2345, 0.3463, 0.3709, 0.5, 0.5879, 0.7162, 1.015, 1.245, 1.5");
          values ("0.172754, 0.186983, 0.196083, 0.202092, 0.207532, 0.208508, 0.213669, 0.214549, 0.217348, 0.218264, 0.218455, 0.238201, 0.250985, 0.26127", \
                  "0.157037, 0.171366, 0.180424, 0.1864, 0.191587, 0.192749, 0.19789, 0.198778, 0.201642, 0.202512, 0.202686, 0.22251, 0.235126, 0.245234", \
                  "0.145333, 0.159591, 0.168646, 0.174639, 0.180019, 0.181054, 0.186132, 0.186933, 0.189769, 0.190653, 0.190834, 0.210015, 0.222201, 0.231938", \
                  "0.137592, 0.15196, 0.160973, 0.166872, 0.172192, 0.173332, 0.178353, 0.179178, 0.182046, 0.182928, 0.183094, 0.202545, 0.214236, 0.223482", \
                  "0.129824, 0.144083, 0.153161, 0.158964, 0.164328, 0.165554, 0.17047, 0.171269, 0.174077, 0.174967, 0.175714, 0.196845, 0.208152, 0.217047", \
                  "0.117472, 0.131747, 0.14073, 0.146597, 0.152041, 0.15308, 0.158105, 0.15888, 0.16172, 0.162593, 0.170361, 0.190769, 0.201597, 0.210042", \
                  "0.11394, 0.128169, 0.137147, 0.143046, 0.14848, 0.14952, 0.154546, 0.155341, 0.158145, 0.159014, 0.169486, 0.189705, 0.200437, 0.208777", \
                  "0.107157, 0.121402, 0.130346, 0.136272, 0.141736, 0.142681, 0.147829, 0.148573, 0.151421, 0.157258, 0.16872, 0.188579, 0.199028, 0.207271", \
                  "0.0995363, 0.1138, 0.12277, 0.128776, 0.134191, 0.135192, 0.14038, 0.141141, 0.150795, 0.159813, 0.170956, 0.190301, 0.200556, 0.20855", \
                  "0.0989244, 0.113143, 0.12216, 0.128152, 0.133579, 0.134575, 0.139798, 0.140529, 0.15137, 0.160379, 0.171509, 0.190717, 0.200924, 0.208901", \
                  "0.0952001, 0.109564, 0.118585, 0.124709, 0.13014, 0.131088, 0.140392, 0.143752, 0.159298, 0.167993, 0.17884, 0.197603, 0.207578, 0.215377", \
                  "0.0973536, 0.111643, 0.120727, 0.126945, 0.136704, 0.13995, 0.157976, 0.161319, 0.176501, 0.184928, 0.195532, 0.213597, 0.223218, 0.230699", \
                  "0.0986806, 0.112966, 0.122084, 0.128287, 0.140902, 0.14432, 0.162278, 0.165533, 0.180603, 0.189086, 0.199576, 0.217567, 0.227066, 0.234559");
        }
        fall_constraint ("constraint_12x15") {
          index_1 ("0.01, 0.04767, 0.1027, 0.2106, 0.3396, 0.4271, 0.5, 0.6903, 0.7075, 1, 1.346, 1.5");
          index_2 ("0.01, 0.06647, 0.1083, 0.1665, 0.2197, 0.3482, 0.3651, 0.5, 0.5221, 0.7216, 0.7416, 0.8675, 1.024, 1.203, 1.5");
          values ("0.140949, 0.161997, 0.177264, 0.19849, 0.217627, 0.261961, 0.267364, 0.307959, 0.314271, 0.366997, 0.371951, 0.402051, 0.43721, 0.475071, 0.533389", \
                  "0.126207, 0.147388, 0.162655, 0.183857, 0.202925, 0.247332, 0.252823, 0.293417, 0.299617, 0.352466, 0.357361, 0.38752, 0.422806, 0.460539, 0.518944", \
                  "0.112819, 0.133929, 0.149199, 0.170466, 0.189774, 0.234074, 0.23961, 0.280263, 0.28648, 0.339402, 0.344368, 0.374635, 0.409974, 0.447902, 0.506534", \
                  "0.0968424, 0.117949, 0.133225, 0.154491, 0.173808, 0.218208, 0.223834, 0.26475, 0.27105, 0.324311, 0.329324, 0.359801, 0.395472, 0.433842, 0.493236", \
                  "0.0842331, 0.105371, 0.120712, 0.142098, 0.161513, 0.205998, 0.211558, 0.252786, 0.259116, 0.312634, 0.317666, 0.348294, 0.384176, 0.422832, 0.482756", \
                  "0.0780859, 0.100232, 0.118234, 0.13944, 0.156172, 0.199884, 0.205443, 0.246753, 0.25311, 0.306751, 0.311806, 0.342543, 0.378524, 0.417298, 0.477421", \
                  "0.0757732, 0.100868, 0.118886, 0.140069, 0.156831, 0.195879, 0.20144, 0.242782, 0.24914, 0.302806, 0.307865, 0.338664, 0.374731, 0.413609, 0.473913", \
                  "0.0795415, 0.104628, 0.122624, 0.143764, 0.160573, 0.195049, 0.199132, 0.235629, 0.241996, 0.295718, 0.300782, 0.331616, 0.367763, 0.406773, 0.467385", \
                  "0.0799019, 0.105004, 0.123011, 0.144281, 0.160937, 0.195552, 0.199617, 0.235165, 0.241526, 0.295242, 0.3003, 0.331133, 0.367298, 0.406313, 0.466947", \
                  "0.0895682, 0.114642, 0.132608, 0.153753, 0.170519, 0.204914, 0.209071, 0.23948, 0.243981, 0.290954, 0.296015, 0.326853, 0.363045, 0.402147, 0.462953", \
                  "0.104457, 0.129505, 0.147479, 0.1686, 0.185271, 0.219629, 0.223711, 0.254097, 0.258659, 0.297624, 0.301357, 0.327944, 0.364138, 0.403276, 0.46423", \
                  "0.111721, 0.136779, 0.154742, 0.175974, 0.192635, 0.227004, 0.23126, 0.261572, 0.266128, 0.304956, 0.308641, 0.330841, 0.366218, 0.405366, 0.466343");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_14x14") {
          index_1 ("0.01, 0.03359, 0.06415, 0.1417, 0.2546, 0.3004, 0.4442, 0.5, 0.6636, 0.7147, 0.8563, 0.937, 1.012, 1.5");
          index_2 ("0.01, 0.02942, 0.05258, 0.1065, 0.188, 0.2168, 0.3105, 0.3455, 0.4529, 0.5, 0.6001, 0.7141, 1.011, 1.5");
          values ("-0.0505018, -0.0567145, -0.0644542, -0.0820436, -0.103158, -0.109188, -0.125545, -0.130726, -0.14396, -0.148873, -0.157717, -0.16003, -0.157041, -0.145328", \
                  "-0.0450108, -0.0512268, -0.0589792, -0.0765586, -0.0974836, -0.103388, -0.119543, -0.124605, -0.137862, -0.142678, -0.15161, -0.153802, -0.150679, -0.139269", \
                  "-0.0411759, -0.0474741, -0.055079, -0.0724317, -0.0929138, -0.0987337, -0.114697, -0.119703, -0.132921, -0.137803, -0.146831, -0.147079, -0.144029, -0.132299", \
                  "-0.0367869, -0.0429399, -0.0506449, -0.0677919, -0.087844, -0.0934454, -0.108961, -0.113849, -0.126721, -0.131538, -0.134578, -0.134745, -0.131723, -0.120013", \
                  "-0.0347012, -0.0409253, -0.0485483, -0.0655144, -0.08529, -0.0907901, -0.105824, -0.110651, -0.120396, -0.121092, -0.122086, -0.122245, -0.119258, -0.107572", \
                  "-0.0346444, -0.0409256, -0.048492, -0.0654135, -0.085149, -0.0905855, -0.105539, -0.110322, -0.116403, -0.11716, -0.118152, -0.118307, -0.115327, -0.103653", \
                  "-0.0361758, -0.0423979, -0.0499524, -0.0667439, -0.086437, -0.0918341, -0.103147, -0.104372, -0.107386, -0.108152, -0.109143, -0.10931, -0.106304, -0.0945892", \
                  "-0.0372883, -0.0435269, -0.0511001, -0.0678464, -0.0875, -0.0929201, -0.100805, -0.102017, -0.104906, -0.105754, -0.106748, -0.10691, -0.103903, -0.092171", \
                  "-0.0417969, -0.0479025, -0.0554952, -0.0722015, -0.0880857, -0.0903022, -0.0953989, -0.0966386, -0.0995117, -0.10039, -0.101383, -0.101544, -0.0985346, -0.0868194", \
                  "-0.0434813, -0.0496205, -0.0572062, -0.0738434, -0.086902, -0.0891299, -0.0942244, -0.0954369, -0.0983408, -0.0992164, -0.100196, -0.100352, -0.097358, -0.0856473", \
                  "-0.0487605, -0.0550059, -0.0624328, -0.0755681, -0.0847602, -0.0869573, -0.0920054, -0.0934148, -0.0962956, -0.0971382, -0.0981295, -0.0982769, -0.0952962, -0.0835863", \
                  "-0.0514851, -0.058281, -0.0649515, -0.0747733, -0.0841063, -0.0863125, -0.0912497, -0.0927039, -0.0956185, -0.0964601, -0.0974662, -0.0976206, -0.0946382, -0.0829556", \
                  "-0.0510884, -0.0580444, -0.0646003, -0.0745119, -0.0837845, -0.0860123, -0.0908658, -0.0922888, -0.0952788, -0.0961386, -0.0971441, -0.0972768, -0.0942982, -0.0826449", \
                  "-0.0550143, -0.0620808, -0.0685302, -0.0784155, -0.0876724, -0.0898962, -0.0945953, -0.0963406, -0.099272, -0.100191, -0.10116, -0.101373, -0.098453, -0.0868381");
        }
        fall_constraint ("constraint_14x15") {
          index_1 ("0.01, 0.03576, 0.0664, 0.1062, 0.1426, 0.2342, 0.3016, 0.4394, 0.5, 0.679, 0.7176, 0.9293, 1.017, 1.5");
          index_2 ("0.01, 0.1068, 0.2173, 0.2844, 0.346, 0.4203, 0.5, 0.5911, 0.7155, 0.8178, 1.013, 1.048, 1.237, 1.309, 1.5");
          values ("-0.0811571, -0.119077, -0.158648, -0.180048, -0.195651, -0.213184, -0.230399, -0.248938, -0.272555, -0.290845, -0.323765, -0.329351, -0.358985, -0.369897, -0.398029", \
                  "-0.0753082, -0.112074, -0.151583, -0.173356, -0.189642, -0.207188, -0.224436, -0.24306, -0.26666, -0.284893, -0.317963, -0.323484, -0.353102, -0.363996, -0.392207", \
                  "-0.0690192, -0.10453, -0.144375, -0.166745, -0.185777, -0.20366, -0.220949, -0.239428, -0.26305, -0.281354, -0.314235, -0.319878, -0.349479, -0.360365, -0.388522", \
                  "-0.0611153, -0.0967194, -0.136884, -0.159999, -0.179066, -0.200693, -0.218181, -0.236687, -0.26028, -0.278563, -0.311401, -0.317076, -0.346672, -0.357577, -0.385736", \
                  "-0.0561467, -0.0916549, -0.131848, -0.154967, -0.174029, -0.195758, -0.21653, -0.235063, -0.258621, -0.276931, -0.309758, -0.315435, -0.345061, -0.355956, -0.384105", \
                  "-0.0454346, -0.0810777, -0.121124, -0.144481, -0.163915, -0.185793, -0.208149, -0.232035, -0.256679, -0.274974, -0.307817, -0.313464, -0.343085, -0.354003, -0.382135", \
                  "-0.0396396, -0.0751169, -0.11517, -0.138172, -0.157927, -0.18005, -0.202514, -0.226729, -0.256399, -0.27467, -0.307544, -0.31322, -0.342824, -0.353733, -0.381886", \
                  "-0.0308022, -0.0664408, -0.106349, -0.129262, -0.148712, -0.171243, -0.193761, -0.218155, -0.249265, -0.273458, -0.308894, -0.314559, -0.34419, -0.3551, -0.383245", \
                  "-0.0279358, -0.0636969, -0.103602, -0.126542, -0.146039, -0.168606, -0.191096, -0.21555, -0.2467, -0.270957, -0.310074, -0.315745, -0.34536, -0.35627, -0.384419", \
                  "-0.0217259, -0.0578044, -0.0978509, -0.120781, -0.140342, -0.162808, -0.185289, -0.209607, -0.241055, -0.265424, -0.309173, -0.316689, -0.35025, -0.361172, -0.389311", \
                  "-0.020708, -0.056926, -0.0970119, -0.119942, -0.139516, -0.161955, -0.184357, -0.208741, -0.240183, -0.264574, -0.308377, -0.315914, -0.351528, -0.362446, -0.390596", \
                  "-0.0174261, -0.0540101, -0.0942331, -0.117345, -0.137059, -0.159434, -0.181863, -0.20624, -0.237616, -0.262097, -0.306062, -0.313613, -0.353086, -0.367566, -0.398674", \
                  "-0.016855, -0.0535164, -0.0938576, -0.116952, -0.136757, -0.159162, -0.181512, -0.205928, -0.237229, -0.261743, -0.30579, -0.313365, -0.352938, -0.367451, -0.40247", \
                  "-0.0201955, -0.0571581, -0.0976456, -0.120816, -0.140815, -0.163322, -0.185757, -0.210195, -0.241603, -0.26609, -0.310181, -0.317783, -0.357576, -0.37223, -0.409874");
        }
      }
    }
  }
}
