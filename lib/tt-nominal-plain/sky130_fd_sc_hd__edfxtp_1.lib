/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261221T044930Z-3274299a1e90 of config tt-nominal-plain. Do not edit. */
library ("etalon_tt_nominal_plain_sky130_fd_sc_hd__edfxtp_1") {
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
  lu_table_template ("constraint_11x11") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  lu_table_template ("constraint_7x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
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
      capacitance : 0.00131809;
      rise_capacitance : 0.00133275;
      fall_capacitance : 0.00130343;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00122529;
      rise_capacitance : 0.00131616;
      fall_capacitance : 0.00113442;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_9x9") {
          index_1 ("0.01, 0.04696, 0.09756, 0.2019, 0.3309, 0.5, 0.839, 1.123, 1.5");
          index_2 ("0.01, 0.1081, 0.2194, 0.3479, 0.5, 0.7208, 1.022, 1.238, 1.5");
          values ("0.0720747, 0.10518, 0.135875, 0.161681, 0.184576, 0.208485, 0.230588, 0.241375, 0.250486", \
                  "0.0607368, 0.0938357, 0.124505, 0.14989, 0.17242, 0.196063, 0.217819, 0.228463, 0.237478", \
                  "0.0547716, 0.0876908, 0.117026, 0.141175, 0.162644, 0.185331, 0.206228, 0.216482, 0.225118", \
                  "0.0504138, 0.0830618, 0.111342, 0.134214, 0.154588, 0.176129, 0.195903, 0.20553, 0.21356", \
                  "0.0495286, 0.0819822, 0.109661, 0.131752, 0.151406, 0.172262, 0.191468, 0.200798, 0.208525", \
                  "0.0516944, 0.084094, 0.111355, 0.132808, 0.151833, 0.172063, 0.190769, 0.199894, 0.207477", \
                  "0.0619659, 0.0941511, 0.121174, 0.142016, 0.160216, 0.17961, 0.197607, 0.20644, 0.213827", \
                  "0.0739739, 0.106059, 0.132972, 0.153605, 0.171473, 0.19037, 0.207882, 0.216501, 0.223746", \
                  "0.0929211, 0.124748, 0.151632, 0.172164, 0.189725, 0.208208, 0.225232, 0.233596, 0.240624");
        }
        fall_constraint ("constraint_10x11") {
          index_1 ("0.01, 0.04929, 0.104, 0.2127, 0.3417, 0.5, 0.7075, 1, 1.234, 1.5");
          index_2 ("0.01, 0.05435, 0.1341, 0.2568, 0.3739, 0.5, 0.6183, 0.7556, 1.007, 1.256, 1.5");
          values ("0.169205, 0.183826, 0.215371, 0.266698, 0.314163, 0.35925, 0.397334, 0.438155, 0.505414, 0.565364, 0.619323", \
                  "0.151818, 0.166403, 0.197995, 0.2494, 0.297132, 0.34232, 0.380708, 0.421634, 0.489266, 0.549362, 0.603409", \
                  "0.136543, 0.151126, 0.182683, 0.234165, 0.282007, 0.327282, 0.36558, 0.406562, 0.474117, 0.534278, 0.588432", \
                  "0.120568, 0.135111, 0.166664, 0.218203, 0.265962, 0.311176, 0.3495, 0.390507, 0.45831, 0.518804, 0.573365", \
                  "0.108452, 0.123017, 0.154649, 0.206324, 0.25379, 0.298994, 0.337374, 0.378361, 0.446369, 0.507174, 0.562085", \
                  "0.0985651, 0.113136, 0.144807, 0.196563, 0.243928, 0.289045, 0.327318, 0.368306, 0.436488, 0.497589, 0.552835", \
                  "0.0916714, 0.106322, 0.138054, 0.189614, 0.236722, 0.281509, 0.319645, 0.360583, 0.428867, 0.490181, 0.545699", \
                  "0.0890978, 0.103881, 0.135747, 0.187086, 0.233812, 0.278423, 0.31617, 0.35699, 0.425109, 0.486354, 0.541981", \
                  "0.0912125, 0.106095, 0.138062, 0.189429, 0.235736, 0.280287, 0.317731, 0.358335, 0.426179, 0.487377, 0.542978", \
                  "0.0970546, 0.112025, 0.144111, 0.195291, 0.241372, 0.28579, 0.322805, 0.363066, 0.430668, 0.491707, 0.547211");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_7x9") {
          index_1 ("0.01, 0.05796, 0.1324, 0.2876, 0.5, 0.839, 1.5");
          index_2 ("0.01, 0.1072, 0.2179, 0.3465, 0.5, 0.7169, 1.016, 1.236, 1.5");
          values ("-0.0546313, -0.0864152, -0.114007, -0.136174, -0.155004, -0.172974, -0.188217, -0.194655, -0.199048", \
                  "-0.0449128, -0.0765142, -0.103325, -0.124872, -0.143329, -0.161245, -0.176364, -0.182823, -0.187079", \
                  "-0.0393763, -0.0708233, -0.0969074, -0.11788, -0.136019, -0.153776, -0.168867, -0.175385, -0.179583", \
                  "-0.0358154, -0.0669719, -0.0925761, -0.113007, -0.130946, -0.148919, -0.164687, -0.171739, -0.17656", \
                  "-0.0372877, -0.0681899, -0.0936561, -0.113668, -0.131344, -0.149275, -0.165455, -0.173019, -0.178573", \
                  "-0.0465223, -0.077093, -0.102525, -0.122262, -0.139673, -0.157446, -0.173793, -0.181688, -0.187796", \
                  "-0.0757273, -0.105784, -0.131311, -0.151003, -0.168121, -0.185634, -0.20184, -0.209843, -0.216349");
        }
        fall_constraint ("constraint_9x10") {
          index_1 ("0.01, 0.03389, 0.06527, 0.1418, 0.3005, 0.5, 0.7149, 1.013, 1.5");
          index_2 ("0.01, 0.05504, 0.1284, 0.2448, 0.3673, 0.5, 0.7198, 0.9575, 1.216, 1.5");
          values ("-0.106626, -0.121462, -0.150792, -0.199512, -0.245912, -0.289546, -0.351473, -0.409125, -0.464846, -0.520304", \
                  "-0.0999381, -0.114801, -0.144102, -0.192856, -0.239454, -0.282778, -0.344852, -0.402422, -0.45853, -0.513992", \
                  "-0.0937999, -0.108551, -0.137876, -0.187155, -0.233337, -0.27738, -0.33972, -0.397958, -0.454078, -0.51029", \
                  "-0.0826654, -0.0973211, -0.126769, -0.176116, -0.223411, -0.267873, -0.331749, -0.391338, -0.448816, -0.50613", \
                  "-0.0668285, -0.0815148, -0.111187, -0.16068, -0.208751, -0.253811, -0.31914, -0.380724, -0.440232, -0.499372", \
                  "-0.0555679, -0.0703208, -0.100092, -0.149296, -0.197376, -0.242891, -0.309136, -0.371856, -0.432728, -0.493344", \
                  "-0.0492478, -0.0641261, -0.0939394, -0.142972, -0.190862, -0.236407, -0.302982, -0.36633, -0.428034, -0.489637", \
                  "-0.0461892, -0.06129, -0.0912514, -0.140099, -0.187852, -0.233485, -0.299996, -0.363759, -0.426059, -0.488403", \
                  "-0.0497994, -0.0651773, -0.0954118, -0.144238, -0.191884, -0.237458, -0.303993, -0.367868, -0.430632, -0.493671");
        }
      }
    }
    pin ("DE") {
      direction : input;
      capacitance : 0.00256465;
      rise_capacitance : 0.0025956;
      fall_capacitance : 0.0025337;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint glitch bound (10 % of swing) */
        rise_constraint ("constraint_10x11") {
          index_1 ("0.01, 0.04949, 0.104, 0.2127, 0.3416, 0.5, 0.7075, 1, 1.233, 1.5");
          index_2 ("0.01, 0.05084, 0.1066, 0.2169, 0.3456, 0.5, 0.7143, 1.012, 1.259, 1.41, 1.5");
          values ("0.192176, 0.205583, 0.216517, 0.229078, 0.236709, 0.241367, 0.243337, 0.240739, 0.235741, 0.233438, 0.236375", \
                  "0.174737, 0.188173, 0.199207, 0.211686, 0.219254, 0.223935, 0.225952, 0.22336, 0.218346, 0.220554, 0.223415", \
                  "0.159525, 0.172944, 0.183931, 0.196356, 0.204057, 0.208768, 0.210663, 0.208112, 0.204547, 0.210158, 0.212957", \
                  "0.143474, 0.15699, 0.167907, 0.180412, 0.187901, 0.192705, 0.194613, 0.192041, 0.196571, 0.201904, 0.204565", \
                  "0.131484, 0.144904, 0.15587, 0.168352, 0.175801, 0.180645, 0.182606, 0.182707, 0.194084, 0.199356, 0.201983", \
                  "0.121597, 0.135155, 0.146056, 0.158645, 0.166185, 0.170851, 0.172833, 0.183659, 0.1949, 0.200136, 0.202759", \
                  "0.11486, 0.128256, 0.139307, 0.15186, 0.159591, 0.164154, 0.169202, 0.18834, 0.199437, 0.204626, 0.207234", \
                  "0.112375, 0.1259, 0.136915, 0.149372, 0.157371, 0.161936, 0.179929, 0.198754, 0.209677, 0.214801, 0.217383", \
                  "0.114646, 0.128116, 0.139194, 0.151727, 0.159675, 0.171168, 0.190461, 0.209115, 0.219924, 0.224992, 0.227549", \
                  "0.120489, 0.134032, 0.145169, 0.157841, 0.165892, 0.184736, 0.203983, 0.22253, 0.233217, 0.238233, 0.24076");
        }
        fall_constraint ("constraint_10x9") {
          index_1 ("0.01, 0.04842, 0.1028, 0.2108, 0.3398, 0.4163, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.1082, 0.2195, 0.348, 0.5, 0.721, 1.023, 1.246, 1.5");
          values ("0.13839, 0.17599, 0.21669, 0.26199, 0.31019, 0.37229, 0.44709, 0.49719, 0.55069", \
                  "0.12659, 0.16429, 0.20509, 0.25029, 0.29839, 0.36029, 0.43509, 0.48529, 0.53859", \
                  "0.11469, 0.15229, 0.19329, 0.23839, 0.28719, 0.34939, 0.42449, 0.47489, 0.52849", \
                  "0.0990901, 0.13659, 0.17749, 0.22299, 0.27199, 0.33479, 0.41049, 0.46129, 0.51539", \
                  "0.0865901, 0.12419, 0.16519, 0.21089, 0.26009, 0.32309, 0.39919, 0.45029, 0.50479", \
                  "0.0812901, 0.123591, 0.161191, 0.20569, 0.25489, 0.31799, 0.39419, 0.44539, 0.49999", \
                  "0.0816906, 0.124391, 0.162091, 0.20109, 0.25029, 0.31359, 0.38989, 0.44129, 0.49599", \
                  "0.0860907, 0.128791, 0.166491, 0.200491, 0.24299, 0.30629, 0.38289, 0.43439, 0.48929", \
                  "0.0957906, 0.138491, 0.176091, 0.210191, 0.244291, 0.30239, 0.37909, 0.43069, 0.48569", \
                  "0.118091, 0.160691, 0.198391, 0.232391, 0.266391, 0.309491, 0.38249, 0.43419, 0.48939");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint glitch bound (10 % of swing), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_11x11") {
          index_1 ("0.01, 0.04887, 0.105, 0.2143, 0.3432, 0.5, 0.708, 1.001, 1.255, 1.401, 1.5");
          index_2 ("0.01, 0.05622, 0.1194, 0.2367, 0.3631, 0.5, 0.6569, 0.8305, 1.025, 1.245, 1.5");
          values ("-0.0655098, -0.0789098, -0.0962098, -0.12261, -0.14401, -0.16241, -0.17901, -0.19331, -0.20571, -0.202509, -0.195609", \
                  "-0.0563098, -0.0696098, -0.0869098, -0.11291, -0.13401, -0.15201, -0.16841, -0.18261, -0.194309, -0.189809, -0.182809", \
                  "-0.0513098, -0.0648098, -0.0819098, -0.10751, -0.12811, -0.14561, -0.16141, -0.17511, -0.18191, -0.17751, -0.17061", \
                  "-0.0479099, -0.0613099, -0.0783099, -0.10361, -0.12381, -0.14081, -0.15631, -0.16841, -0.16601, -0.16161, -0.15471", \
                  "-0.0475099, -0.0609099, -0.0780099, -0.10311, -0.12301, -0.13981, -0.15501, -0.15591, -0.15361, -0.14921, -0.14231", \
                  "-0.0499099, -0.0632099, -0.0802099, -0.10531, -0.12511, -0.14181, -0.14631, -0.14601, -0.14371, -0.13931, -0.13241", \
                  "-0.0557099, -0.0690099, -0.0860099, -0.11111, -0.13081, -0.13691, -0.13871, -0.13851, -0.13621, -0.13171, -0.12491", \
                  "-0.0671099, -0.0803099, -0.0972099, -0.12191, -0.12881, -0.13271, -0.13451, -0.13421, -0.13191, -0.12751, -0.12071", \
                  "-0.0790099, -0.0922099, -0.10901, -0.12201, -0.12911, -0.13301, -0.13481, -0.13451, -0.13221, -0.12781, -0.12091", \
                  "-0.0846097, -0.0994098, -0.11101, -0.12331, -0.13041, -0.13431, -0.13611, -0.13591, -0.13351, -0.12911, -0.12231", \
                  "-0.0858098, -0.10061, -0.11231, -0.12451, -0.13161, -0.13561, -0.13741, -0.13721, -0.13491, -0.13041, -0.12361");
        }
        fall_constraint ("constraint_9x11") {
          index_1 ("0.01, 0.03217, 0.06257, 0.1427, 0.3017, 0.5, 0.7179, 1.018, 1.5");
          index_2 ("0.01, 0.1164, 0.2323, 0.3593, 0.5, 0.6877, 0.7924, 0.8512, 0.9069, 1.17, 1.5");
          values ("-0.0987943, -0.144688, -0.182897, -0.216017, -0.247454, -0.284469, -0.303449, -0.313684, -0.323254, -0.365874, -0.415555", \
                  "-0.0927063, -0.138641, -0.176877, -0.209965, -0.241401, -0.278327, -0.297259, -0.307547, -0.31706, -0.359857, -0.409489", \
                  "-0.0880671, -0.133956, -0.17211, -0.205307, -0.236682, -0.273673, -0.292647, -0.302929, -0.312415, -0.355053, -0.404659", \
                  "-0.0820021, -0.12793, -0.166091, -0.199141, -0.23053, -0.267475, -0.286438, -0.296699, -0.306213, -0.348806, -0.398355", \
                  "-0.0780423, -0.123239, -0.162107, -0.195222, -0.226595, -0.263525, -0.282483, -0.292748, -0.302251, -0.344823, -0.394354", \
                  "-0.0699401, -0.110707, -0.153402, -0.196181, -0.227563, -0.26449, -0.28344, -0.293705, -0.303208, -0.345797, -0.395343", \
                  "-0.0626029, -0.103644, -0.146241, -0.190889, -0.232384, -0.269302, -0.288269, -0.298532, -0.308038, -0.350611, -0.400152", \
                  "-0.058844, -0.100295, -0.142937, -0.187468, -0.232315, -0.279648, -0.298618, -0.308879, -0.318387, -0.360937, -0.410486", \
                  "-0.0617731, -0.103751, -0.146634, -0.191134, -0.235893, -0.289517, -0.31736, -0.330743, -0.340241, -0.382749, -0.432298");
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
          values ("0.141623, 0.216751, 1.41159", \
                  "0.177229, 0.252369, 1.44722", \
                  "0.204181, 0.279289, 1.47421", \
                  "0.233357, 0.308498, 1.50346", \
                  "0.247335, 0.32253, 1.51761");
        }
        rise_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00925239, 0.171214");
          values ("0.0200385, 0.108013, 1.8036", \
                  "0.0201398, 0.108061, 1.80359", \
                  "0.0195242, 0.108032, 1.8036", \
                  "0.0194668, 0.108175, 1.8036", \
                  "0.0202217, 0.108047, 1.80359");
        }
        cell_fall ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00925239, 0.171214");
          values ("0.21624, 0.295642, 0.854206", \
                  "0.248483, 0.327706, 0.886333", \
                  "0.274397, 0.353643, 0.912292", \
                  "0.304482, 0.383663, 0.942343", \
                  "0.325554, 0.404758, 0.963548");
        }
        fall_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00925239, 0.171214");
          values ("0.0358504, 0.0852102, 0.734797", \
                  "0.0356536, 0.0852821, 0.734808", \
                  "0.0357587, 0.0852796, 0.734807", \
                  "0.0356558, 0.0853218, 0.73482", \
                  "0.0357412, 0.0854739, 0.734819");
        }
      }
    }
  }
}
