/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261221T044930Z-3274299a1e90 of config tt-nominal-plain. Do not edit. */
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
  lu_table_template ("constraint_10x11") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  lu_table_template ("constraint_10x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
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
  lu_table_template ("constraint_8x7") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template ("constraint_9x10") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  lu_table_template ("constraint_9x11") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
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
          values ("0.0656203, 0.0973075, 0.112356, 0.125154, 0.148278, 0.168544, 0.189248, 0.207726, 0.21645, 0.223135", \
                  "0.0525663, 0.0843248, 0.099387, 0.112076, 0.134764, 0.154748, 0.175038, 0.193051, 0.201634, 0.208156", \
                  "0.0451826, 0.0767175, 0.0909089, 0.102784, 0.124215, 0.143066, 0.162413, 0.1798, 0.187869, 0.193953", \
                  "0.0416653, 0.072941, 0.0866524, 0.0982354, 0.118779, 0.136836, 0.155393, 0.171865, 0.179628, 0.185357", \
                  "0.0389939, 0.0700681, 0.0834119, 0.0946765, 0.11456, 0.131995, 0.149834, 0.165608, 0.172942, 0.178208", \
                  "0.0366146, 0.0673252, 0.0803109, 0.0912264, 0.110126, 0.126724, 0.143747, 0.158666, 0.165475, 0.170317", \
                  "0.037326, 0.0677685, 0.0804811, 0.091205, 0.109341, 0.125282, 0.141625, 0.155944, 0.162499, 0.167032", \
                  "0.0454196, 0.0755612, 0.0880724, 0.0985323, 0.11584, 0.130941, 0.146417, 0.160029, 0.166236, 0.170527", \
                  "0.0559757, 0.0857677, 0.0982364, 0.108652, 0.125627, 0.140287, 0.155272, 0.168442, 0.174463, 0.178622", \
                  "0.0735899, 0.103034, 0.115425, 0.125816, 0.142558, 0.156888, 0.171374, 0.184039, 0.189805, 0.193797");
        }
        fall_constraint ("constraint_9x10") {
          index_1 ("0.01, 0.04792, 0.1038, 0.2124, 0.3414, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.0573, 0.1268, 0.2436, 0.3657, 0.5, 0.7166, 0.9526, 1.212, 1.5");
          values ("0.131596, 0.147086, 0.174852, 0.223749, 0.271325, 0.316483, 0.380252, 0.440991, 0.500456, 0.560157", \
                  "0.116777, 0.132295, 0.160055, 0.208859, 0.256845, 0.302233, 0.366105, 0.426797, 0.486304, 0.546079", \
                  "0.103282, 0.11876, 0.146593, 0.195931, 0.243598, 0.28883, 0.352601, 0.413494, 0.473252, 0.533304", \
                  "0.0873437, 0.10283, 0.130682, 0.179943, 0.227493, 0.272754, 0.336628, 0.398034, 0.458554, 0.5196", \
                  "0.0747789, 0.0902769, 0.118306, 0.167651, 0.215077, 0.260259, 0.324191, 0.385877, 0.446907, 0.508641", \
                  "0.064784, 0.0803319, 0.108443, 0.157639, 0.204851, 0.249918, 0.313833, 0.375699, 0.437097, 0.499297", \
                  "0.0571301, 0.0728163, 0.101027, 0.149985, 0.196888, 0.241739, 0.305553, 0.367483, 0.42912, 0.491733", \
                  "0.0526536, 0.068549, 0.0968829, 0.14565, 0.192212, 0.236918, 0.300518, 0.362417, 0.424157, 0.486987", \
                  "0.0554928, 0.0716666, 0.100244, 0.148845, 0.194978, 0.239436, 0.302796, 0.364642, 0.426429, 0.489493");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_7x9") {
          index_1 ("0.01, 0.06013, 0.1364, 0.2933, 0.5, 0.839, 1.5");
          index_2 ("0.01, 0.1057, 0.2155, 0.3443, 0.5, 0.7108, 1.006, 1.232, 1.5");
          values ("-0.0434211, -0.0743533, -0.0985533, -0.117553, -0.132987, -0.146366, -0.156454, -0.15987, -0.160443", \
                  "-0.034478, -0.0652935, -0.088514, -0.10703, -0.122433, -0.13622, -0.146955, -0.150803, -0.151763", \
                  "-0.0297897, -0.0600765, -0.0827687, -0.100644, -0.11588, -0.129721, -0.14101, -0.145333, -0.147029", \
                  "-0.0273379, -0.0572219, -0.0793635, -0.0965578, -0.111315, -0.124995, -0.136462, -0.141157, -0.143445", \
                  "-0.02993, -0.0594466, -0.081445, -0.0981349, -0.112533, -0.125948, -0.137382, -0.142219, -0.144785", \
                  "-0.0407276, -0.0698894, -0.0917974, -0.108029, -0.122068, -0.135172, -0.146446, -0.151339, -0.154106", \
                  "-0.0724065, -0.100934, -0.123107, -0.139074, -0.152656, -0.165312, -0.176194, -0.18096, -0.183783");
        }
        fall_constraint ("constraint_8x10") {
          index_1 ("0.01, 0.06613, 0.1414, 0.3, 0.5, 0.7136, 1.01, 1.5");
          index_2 ("0.01, 0.07982, 0.1539, 0.2297, 0.3156, 0.5, 0.6191, 0.7569, 1.077, 1.5");
          values ("-0.0758463, -0.10011, -0.130448, -0.161806, -0.193208, -0.249402, -0.280375, -0.312595, -0.379193, -0.454274", \
                  "-0.0613003, -0.0856151, -0.116268, -0.147433, -0.180112, -0.237854, -0.270181, -0.304277, -0.373687, -0.452003", \
                  "-0.0487116, -0.0729903, -0.103864, -0.135437, -0.167675, -0.227122, -0.260445, -0.295936, -0.368494, -0.45127", \
                  "-0.0318741, -0.0561615, -0.0870857, -0.118748, -0.151654, -0.21088, -0.244785, -0.280912, -0.3557, -0.441566", \
                  "-0.0197743, -0.0444062, -0.0751704, -0.106586, -0.139338, -0.198602, -0.232853, -0.269258, -0.345198, -0.43242", \
                  "-0.012439, -0.0373579, -0.0683102, -0.0997933, -0.132332, -0.191369, -0.225655, -0.262236, -0.338662, -0.427026", \
                  "-0.00831964, -0.0337226, -0.064867, -0.0962595, -0.128748, -0.187754, -0.2218, -0.258573, -0.335336, -0.424569", \
                  "-0.0115162, -0.0370788, -0.068407, -0.0997141, -0.132111, -0.191116, -0.225196, -0.261952, -0.339054, -0.428986");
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
          values ("0.0870199, 0.1264, 0.145967, 0.162726, 0.194315, 0.223385, 0.251005, 0.265085, 0.277785", \
                  "0.0740539, 0.113368, 0.132846, 0.149546, 0.18096, 0.210006, 0.237421, 0.251509, 0.263928", \
                  "0.0664228, 0.105582, 0.124469, 0.140666, 0.171203, 0.199221, 0.225818, 0.239514, 0.251581", \
                  "0.0628722, 0.102019, 0.12068, 0.136666, 0.166572, 0.193807, 0.21964, 0.232886, 0.244621", \
                  "0.060152, 0.0992163, 0.117836, 0.133616, 0.163075, 0.189783, 0.214981, 0.227896, 0.239286", \
                  "0.0578169, 0.0967578, 0.115333, 0.130866, 0.159877, 0.186014, 0.210624, 0.223166, 0.234211", \
                  "0.0586048, 0.0974921, 0.115965, 0.131556, 0.160125, 0.185835, 0.20997, 0.222287, 0.233184", \
                  "0.0667601, 0.105566, 0.123984, 0.139518, 0.167856, 0.193086, 0.216696, 0.228738, 0.239368", \
                  "0.0775355, 0.116227, 0.134644, 0.150203, 0.17846, 0.203529, 0.226864, 0.238731, 0.249207", \
                  "0.0948497, 0.133431, 0.151828, 0.167428, 0.195642, 0.220602, 0.243736, 0.25546, 0.265772");
        }
        fall_constraint ("constraint_9x8") {
          index_1 ("0.01, 0.04732, 0.1034, 0.2118, 0.3407, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.2453, 0.3714, 0.5, 0.6417, 0.7988, 1.13, 1.5");
          values ("0.177524, 0.265809, 0.310039, 0.351629, 0.393327, 0.435881, 0.516286, 0.59604", \
                  "0.161976, 0.250415, 0.294939, 0.336308, 0.37819, 0.420623, 0.501074, 0.580719", \
                  "0.148638, 0.237131, 0.281645, 0.323217, 0.365018, 0.407622, 0.488237, 0.568105", \
                  "0.134787, 0.223308, 0.267986, 0.310023, 0.352255, 0.395359, 0.477066, 0.55821", \
                  "0.12409, 0.212847, 0.257737, 0.300138, 0.342645, 0.3862, 0.468803, 0.551058", \
                  "0.115146, 0.204112, 0.249133, 0.291917, 0.334757, 0.378677, 0.461996, 0.545075", \
                  "0.108602, 0.197656, 0.242679, 0.285586, 0.328716, 0.372898, 0.456873, 0.540745", \
                  "0.10547, 0.194681, 0.239682, 0.282588, 0.325912, 0.370245, 0.454649, 0.539084", \
                  "0.110247, 0.199773, 0.244585, 0.287471, 0.330803, 0.375254, 0.460048, 0.545016");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_9x8") {
          index_1 ("0.01, 0.03013, 0.05973, 0.136, 0.2927, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.1474, 0.2268, 0.3077, 0.5, 0.7338, 1.043, 1.5");
          values ("-0.0635137, -0.102427, -0.120477, -0.135938, -0.164237, -0.188343, -0.209761, -0.228326", \
                  "-0.058709, -0.0976355, -0.115677, -0.131159, -0.159436, -0.183816, -0.205248, -0.22384", \
                  "-0.0548877, -0.0936107, -0.111614, -0.126978, -0.15533, -0.179783, -0.201783, -0.220953", \
                  "-0.0501928, -0.0888747, -0.106858, -0.122091, -0.150278, -0.17484, -0.197377, -0.217668", \
                  "-0.0479928, -0.086478, -0.104446, -0.11958, -0.147466, -0.171853, -0.194522, -0.215605", \
                  "-0.0507124, -0.0891184, -0.107142, -0.1222, -0.149921, -0.174146, -0.196714, -0.217985", \
                  "-0.0566708, -0.0950623, -0.113119, -0.128172, -0.155783, -0.179913, -0.2024, -0.223681", \
                  "-0.0682826, -0.106601, -0.124714, -0.139826, -0.16743, -0.191386, -0.213751, -0.234971", \
                  "-0.0932201, -0.131333, -0.149471, -0.164699, -0.192325, -0.216283, -0.238494, -0.259532");
        }
        fall_constraint ("constraint_8x7") {
          index_1 ("0.01, 0.06773, 0.1435, 0.3027, 0.5, 0.8575, 1.141, 1.5");
          index_2 ("0.01, 0.1543, 0.316, 0.5, 0.7582, 1.078, 1.5");
          values ("-0.104717, -0.159385, -0.215558, -0.270263, -0.33516, -0.40417, -0.484198", \
                  "-0.0932997, -0.148043, -0.205618, -0.261046, -0.327805, -0.39936, -0.481978", \
                  "-0.0844426, -0.139471, -0.197199, -0.254846, -0.323917, -0.39789, -0.48352", \
                  "-0.0717126, -0.126613, -0.185, -0.244129, -0.315309, -0.392002, -0.48108", \
                  "-0.062672, -0.117664, -0.175997, -0.23584, -0.30823, -0.386514, -0.477674", \
                  "-0.0564685, -0.111685, -0.169977, -0.22993, -0.303208, -0.382974, -0.476352", \
                  "-0.0567612, -0.112422, -0.170841, -0.231026, -0.304259, -0.384741, -0.478951", \
                  "-0.0615749, -0.117676, -0.176348, -0.236676, -0.310387, -0.390789, -0.485717");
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
        rise_constraint ("constraint_10x11") {
          index_1 ("0.01, 0.05122, 0.101, 0.1477, 0.2077, 0.3367, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.05612, 0.107, 0.1566, 0.2176, 0.3463, 0.5, 0.7162, 1.015, 1.245, 1.5");
          values ("0.172758, 0.186987, 0.196094, 0.202096, 0.207534, 0.213677, 0.217376, 0.218467, 0.238208, 0.250986, 0.261314", \
                  "0.157033, 0.171304, 0.180416, 0.186393, 0.191583, 0.197887, 0.201647, 0.20267, 0.222477, 0.23512, 0.24526", \
                  "0.14531, 0.159562, 0.168616, 0.174617, 0.180021, 0.186123, 0.189737, 0.19083, 0.210014, 0.22221, 0.231937", \
                  "0.137609, 0.151941, 0.160972, 0.166871, 0.172198, 0.178349, 0.182048, 0.183102, 0.202528, 0.214211, 0.223464", \
                  "0.129808, 0.144084, 0.153161, 0.158965, 0.164329, 0.170463, 0.174085, 0.175688, 0.19684, 0.208149, 0.217043", \
                  "0.117445, 0.131725, 0.140705, 0.146604, 0.152034, 0.158116, 0.161704, 0.170317, 0.190753, 0.201566, 0.210058", \
                  "0.107165, 0.121408, 0.130356, 0.136282, 0.14173, 0.147802, 0.151406, 0.168697, 0.188517, 0.199021, 0.207259", \
                  "0.0995448, 0.113793, 0.122775, 0.128746, 0.13418, 0.140382, 0.150758, 0.170952, 0.190251, 0.200509, 0.208504", \
                  "0.0952101, 0.109565, 0.118564, 0.124679, 0.130146, 0.140314, 0.159226, 0.178826, 0.197556, 0.20753, 0.2153", \
                  "0.098677, 0.112961, 0.122085, 0.128271, 0.140939, 0.162164, 0.180539, 0.199506, 0.217493, 0.227042, 0.2345");
        }
        fall_constraint ("constraint_9x11") {
          index_1 ("0.01, 0.04767, 0.1027, 0.2106, 0.3396, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.1083, 0.1665, 0.2197, 0.3482, 0.5, 0.7216, 0.8675, 1.024, 1.203, 1.5");
          values ("0.140959, 0.177252, 0.19848, 0.217617, 0.261956, 0.307957, 0.366996, 0.402053, 0.437221, 0.475101, 0.533359", \
                  "0.126205, 0.162683, 0.183873, 0.202938, 0.247304, 0.293364, 0.352481, 0.387522, 0.422823, 0.460544, 0.51895", \
                  "0.1128, 0.149185, 0.170441, 0.18973, 0.23409, 0.280268, 0.339407, 0.37463, 0.409972, 0.447869, 0.506555", \
                  "0.0968494, 0.133213, 0.154484, 0.173794, 0.218203, 0.264753, 0.324299, 0.359798, 0.39547, 0.433839, 0.493221", \
                  "0.0842198, 0.120698, 0.142112, 0.161501, 0.205997, 0.252788, 0.312594, 0.348304, 0.384187, 0.422829, 0.48275", \
                  "0.075729, 0.118856, 0.140046, 0.15679, 0.195876, 0.242787, 0.302801, 0.338651, 0.374719, 0.413603, 0.473913", \
                  "0.0799008, 0.123007, 0.144193, 0.160942, 0.195472, 0.235163, 0.295241, 0.331153, 0.367297, 0.406313, 0.466945", \
                  "0.0894691, 0.132546, 0.153738, 0.170419, 0.204911, 0.239376, 0.290952, 0.326851, 0.363046, 0.402153, 0.46295", \
                  "0.111798, 0.154802, 0.175986, 0.192607, 0.227002, 0.261465, 0.304976, 0.330898, 0.366213, 0.405331, 0.46633");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_10x10") {
          index_1 ("0.01, 0.06415, 0.1417, 0.3004, 0.5, 0.7147, 0.8563, 0.937, 1.012, 1.5");
          index_2 ("0.01, 0.05258, 0.1065, 0.2168, 0.3455, 0.5, 0.6001, 0.7141, 1.011, 1.5");
          values ("-0.0505571, -0.0644985, -0.0820473, -0.109177, -0.130703, -0.148872, -0.157719, -0.160026, -0.157038, -0.145348", \
                  "-0.0411962, -0.0550909, -0.0724597, -0.09876, -0.11975, -0.13787, -0.146814, -0.147079, -0.144028, -0.132336", \
                  "-0.036802, -0.0506634, -0.0678065, -0.0934614, -0.113851, -0.131547, -0.134588, -0.134751, -0.13173, -0.120013", \
                  "-0.0346765, -0.0485244, -0.0654502, -0.0906111, -0.110344, -0.117166, -0.118157, -0.11832, -0.115341, -0.103674", \
                  "-0.0373115, -0.0511045, -0.0678689, -0.0929315, -0.102017, -0.105761, -0.106755, -0.106916, -0.103906, -0.092176", \
                  "-0.0435141, -0.0572055, -0.0738622, -0.0891413, -0.0954548, -0.0992307, -0.100209, -0.100387, -0.0973798, -0.0856665", \
                  "-0.0487695, -0.0624728, -0.0755787, -0.086958, -0.0934083, -0.0971451, -0.0981355, -0.0982858, -0.0952669, -0.0835966", \
                  "-0.0515013, -0.0649221, -0.0748429, -0.0863215, -0.0927117, -0.0964605, -0.0974799, -0.0976336, -0.0946506, -0.0829579", \
                  "-0.0510842, -0.0645773, -0.0745392, -0.0860131, -0.092298, -0.0961488, -0.0971438, -0.097304, -0.0943253, -0.082652", \
                  "-0.0550653, -0.0685605, -0.0784317, -0.0899012, -0.0963476, -0.100244, -0.101181, -0.101411, -0.0984777, -0.0868492");
        }
        fall_constraint ("constraint_8x10") {
          index_1 ("0.01, 0.0664, 0.1426, 0.3016, 0.5, 0.7176, 1.017, 1.5");
          index_2 ("0.01, 0.1068, 0.2173, 0.2844, 0.346, 0.5, 0.7155, 1.013, 1.237, 1.5");
          values ("-0.0811738, -0.11907, -0.158677, -0.180054, -0.195664, -0.230443, -0.272565, -0.323779, -0.358986, -0.39803", \
                  "-0.0690196, -0.104369, -0.144469, -0.166761, -0.185782, -0.220961, -0.263054, -0.31425, -0.349506, -0.388548", \
                  "-0.0561508, -0.0916996, -0.131845, -0.154969, -0.174027, -0.216559, -0.258635, -0.309772, -0.345074, -0.384098", \
                  "-0.0396443, -0.0751834, -0.115146, -0.138182, -0.157928, -0.202518, -0.256424, -0.307573, -0.342843, -0.3819", \
                  "-0.027927, -0.0637158, -0.103599, -0.126552, -0.146041, -0.191099, -0.246708, -0.310082, -0.345386, -0.384449", \
                  "-0.0207175, -0.0569314, -0.0970125, -0.119943, -0.139532, -0.184364, -0.24018, -0.308387, -0.351556, -0.390627", \
                  "-0.0169012, -0.0535568, -0.093863, -0.116951, -0.136736, -0.181529, -0.237233, -0.305807, -0.352942, -0.402509", \
                  "-0.0201805, -0.0571647, -0.0976563, -0.120828, -0.140821, -0.185768, -0.241618, -0.310193, -0.357599, -0.409881");
        }
      }
    }
  }
}
