/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261222T232940Z-27d1beb4f029 of config tt-nominal-plain. Do not edit. */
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
  lu_table_template ("constraint_13x12") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
  }
  lu_table_template ("constraint_13x15") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
  }
  lu_table_template ("constraint_14x16") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16");
  }
  lu_table_template ("constraint_17x19") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19");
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
          values ("0.0720811, 0.105207, 0.135864, 0.16172, 0.184612, 0.208533, 0.230604, 0.241385, 0.250506", \
                  "0.0607865, 0.0938622, 0.124562, 0.149908, 0.172456, 0.196071, 0.217821, 0.228476, 0.237488", \
                  "0.0548083, 0.087744, 0.117033, 0.141202, 0.162684, 0.185347, 0.206258, 0.216507, 0.225129", \
                  "0.0504855, 0.0830809, 0.111402, 0.134268, 0.154645, 0.176161, 0.195916, 0.205568, 0.213595", \
                  "0.0495869, 0.0819832, 0.109698, 0.131783, 0.15146, 0.172303, 0.19151, 0.200822, 0.20856", \
                  "0.0517309, 0.0841298, 0.111426, 0.132828, 0.151848, 0.172081, 0.19079, 0.199904, 0.207517", \
                  "0.0619623, 0.0942143, 0.121246, 0.142024, 0.160285, 0.179666, 0.197664, 0.206508, 0.213854", \
                  "0.0739683, 0.106098, 0.132966, 0.153669, 0.171547, 0.190451, 0.207893, 0.216564, 0.22378", \
                  "0.0929007, 0.124758, 0.151683, 0.172256, 0.189759, 0.20829, 0.225319, 0.23366, 0.240683");
        }
        fall_constraint ("constraint_10x11") {
          index_1 ("0.01, 0.04929, 0.104, 0.2127, 0.3417, 0.5, 0.7075, 1, 1.234, 1.5");
          index_2 ("0.01, 0.05435, 0.1341, 0.2568, 0.3739, 0.5, 0.6183, 0.7556, 1.007, 1.256, 1.5");
          values ("0.169203, 0.183804, 0.215296, 0.266705, 0.314174, 0.359257, 0.397338, 0.438139, 0.50543, 0.565389, 0.619345", \
                  "0.151826, 0.166406, 0.197996, 0.249401, 0.297108, 0.342315, 0.380694, 0.421644, 0.489258, 0.549356, 0.603419", \
                  "0.136539, 0.151128, 0.182685, 0.234169, 0.282008, 0.327266, 0.365586, 0.406565, 0.474121, 0.534284, 0.588444", \
                  "0.120543, 0.135102, 0.166626, 0.21821, 0.265963, 0.311182, 0.349506, 0.390502, 0.45831, 0.518809, 0.573366", \
                  "0.108448, 0.123017, 0.154648, 0.206321, 0.253792, 0.298995, 0.337372, 0.378361, 0.446373, 0.507175, 0.562086", \
                  "0.0985738, 0.113142, 0.144813, 0.196542, 0.24393, 0.289047, 0.327327, 0.368315, 0.436496, 0.497598, 0.552837", \
                  "0.0916772, 0.106333, 0.138056, 0.189621, 0.236725, 0.281544, 0.319655, 0.360593, 0.428871, 0.490185, 0.545705", \
                  "0.0890963, 0.103883, 0.135752, 0.187088, 0.233816, 0.278427, 0.316173, 0.35699, 0.425056, 0.486356, 0.541981", \
                  "0.0912214, 0.106098, 0.138064, 0.189416, 0.235746, 0.280309, 0.317734, 0.358339, 0.426178, 0.487377, 0.542979", \
                  "0.0970555, 0.112026, 0.144113, 0.195302, 0.241378, 0.285788, 0.322818, 0.363069, 0.430671, 0.491709, 0.547212");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_7x9") {
          index_1 ("0.01, 0.05796, 0.1324, 0.2876, 0.5, 0.839, 1.5");
          index_2 ("0.01, 0.1072, 0.2179, 0.3465, 0.5, 0.7169, 1.016, 1.236, 1.5");
          values ("-0.0546068, -0.0863802, -0.114005, -0.136161, -0.155004, -0.172973, -0.188173, -0.194685, -0.199043", \
                  "-0.0448906, -0.0764689, -0.103297, -0.124866, -0.143311, -0.161232, -0.176368, -0.182815, -0.187077", \
                  "-0.0393381, -0.0707949, -0.0968941, -0.117866, -0.136018, -0.153761, -0.16886, -0.175367, -0.179569", \
                  "-0.0357846, -0.0669673, -0.09254, -0.113006, -0.13094, -0.148911, -0.164665, -0.17172, -0.176541", \
                  "-0.0372587, -0.0681727, -0.0936225, -0.113637, -0.131316, -0.149255, -0.165428, -0.173018, -0.178553", \
                  "-0.0464698, -0.0770807, -0.102485, -0.122234, -0.139642, -0.157413, -0.173772, -0.181663, -0.187778", \
                  "-0.075643, -0.105737, -0.131262, -0.151003, -0.168101, -0.185586, -0.201814, -0.209818, -0.216313");
        }
        fall_constraint ("constraint_9x10") {
          index_1 ("0.01, 0.03389, 0.06527, 0.1418, 0.3005, 0.5, 0.7149, 1.013, 1.5");
          index_2 ("0.01, 0.05504, 0.1284, 0.2448, 0.3673, 0.5, 0.7198, 0.9575, 1.216, 1.5");
          values ("-0.106631, -0.121432, -0.150745, -0.199394, -0.245909, -0.289509, -0.351465, -0.409116, -0.464795, -0.520331", \
                  "-0.0999762, -0.11471, -0.144077, -0.192944, -0.239391, -0.28276, -0.34486, -0.402422, -0.458531, -0.513992", \
                  "-0.0937834, -0.108541, -0.137865, -0.187153, -0.233297, -0.277363, -0.339723, -0.397956, -0.454078, -0.510258", \
                  "-0.0826614, -0.0973033, -0.126753, -0.176105, -0.223403, -0.267884, -0.331737, -0.391321, -0.448827, -0.506123", \
                  "-0.0668042, -0.0814932, -0.111178, -0.160649, -0.20874, -0.253791, -0.319135, -0.380709, -0.440221, -0.499358", \
                  "-0.0555434, -0.0703001, -0.100085, -0.149275, -0.197357, -0.242888, -0.309127, -0.371846, -0.432712, -0.49333", \
                  "-0.0492345, -0.0641172, -0.093934, -0.142969, -0.190847, -0.236387, -0.302981, -0.366313, -0.428033, -0.489624", \
                  "-0.0461734, -0.0612727, -0.0912432, -0.140088, -0.187839, -0.233446, -0.299996, -0.363746, -0.426056, -0.488389", \
                  "-0.0497814, -0.0651593, -0.0953954, -0.144216, -0.19187, -0.237435, -0.303993, -0.367859, -0.430622, -0.493664");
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
        rise_constraint ("constraint_14x16") {
          index_1 ("0.01, 0.04949, 0.104, 0.172, 0.2127, 0.3416, 0.4428, 0.5, 0.7075, 0.8036, 1, 1.2, 1.233, 1.5");
          index_2 ("0.01, 0.05084, 0.1066, 0.2169, 0.3456, 0.455, 0.5, 0.5802, 0.7143, 0.8834, 1.012, 1.15, 1.259, 1.335, 1.41, 1.5");
          values ("0.191946, 0.205484, 0.216375, 0.229004, 0.236574, 0.240258, 0.241282, 0.242509, 0.243219, 0.242296, 0.24065, 0.238072, 0.235655, 0.233782, 0.236627, 0.239635", \
                  "0.174698, 0.188187, 0.199149, 0.211661, 0.219279, 0.223007, 0.223948, 0.225218, 0.225915, 0.225068, 0.223372, 0.22083, 0.218369, 0.220736, 0.223551, 0.226534", \
                  "0.159444, 0.172946, 0.183891, 0.196371, 0.204064, 0.2078, 0.208779, 0.209997, 0.210674, 0.209799, 0.208123, 0.205584, 0.206855, 0.209888, 0.212605, 0.215474", \
                  "0.148316, 0.161797, 0.172904, 0.185312, 0.192951, 0.196706, 0.1977, 0.198955, 0.199592, 0.198701, 0.197031, 0.195686, 0.200445, 0.203361, 0.205931, 0.208719", \
                  "0.143436, 0.156989, 0.167955, 0.180346, 0.187889, 0.19167, 0.192658, 0.193943, 0.194573, 0.193682, 0.192042, 0.193695, 0.198385, 0.201251, 0.203797, 0.206529", \
                  "0.131432, 0.144843, 0.155874, 0.168357, 0.175874, 0.17962, 0.18066, 0.181774, 0.182545, 0.181731, 0.184304, 0.19116, 0.195773, 0.198614, 0.201085, 0.203768", \
                  "0.12481, 0.13826, 0.149264, 0.161703, 0.169263, 0.173007, 0.174031, 0.17523, 0.175962, 0.17694, 0.184545, 0.191347, 0.195882, 0.19872, 0.201202, 0.203845", \
                  "0.121655, 0.135222, 0.146052, 0.158646, 0.166195, 0.169961, 0.170904, 0.172155, 0.172838, 0.177688, 0.185207, 0.191946, 0.196544, 0.199341, 0.201798, 0.204478", \
                  "0.11486, 0.128285, 0.139307, 0.151861, 0.159566, 0.163041, 0.164183, 0.165215, 0.170635, 0.182484, 0.189835, 0.196555, 0.200989, 0.203784, 0.206277, 0.208867", \
                  "0.113403, 0.126805, 0.137807, 0.150353, 0.158087, 0.161709, 0.162615, 0.163789, 0.173767, 0.185559, 0.192855, 0.199544, 0.203951, 0.206745, 0.20919, 0.211805", \
                  "0.112454, 0.125889, 0.136954, 0.149393, 0.157383, 0.160777, 0.16195, 0.169903, 0.181394, 0.192956, 0.200291, 0.206813, 0.211271, 0.213943, 0.216437, 0.218968", \
                  "0.114228, 0.127681, 0.138739, 0.151289, 0.159141, 0.165913, 0.170905, 0.178912, 0.190365, 0.201847, 0.209047, 0.215616, 0.219919, 0.222668, 0.225028, 0.227662", \
                  "0.114668, 0.128149, 0.13921, 0.15174, 0.159688, 0.167589, 0.172571, 0.180572, 0.191855, 0.203488, 0.210646, 0.217116, 0.221531, 0.224205, 0.226621, 0.229167", \
                  "0.120597, 0.13406, 0.145177, 0.157857, 0.167271, 0.181167, 0.186119, 0.194093, 0.205476, 0.216864, 0.223992, 0.230513, 0.234776, 0.2375, 0.239813, 0.24242");
        }
        fall_constraint ("constraint_13x12") {
          index_1 ("0.01, 0.04842, 0.1028, 0.2108, 0.3398, 0.4163, 0.4852, 0.5, 0.7075, 0.7239, 1, 1.13, 1.5");
          index_2 ("0.01, 0.1082, 0.2195, 0.2649, 0.348, 0.4851, 0.5, 0.6594, 0.721, 1.023, 1.246, 1.5");
          values ("0.13839, 0.17589, 0.21669, 0.23309, 0.26209, 0.30569, 0.31019, 0.35569, 0.37219, 0.44709, 0.49729, 0.55059", \
                  "0.12659, 0.16419, 0.20499, 0.22139, 0.25029, 0.29389, 0.29829, 0.34379, 0.36029, 0.43499, 0.48519, 0.53849", \
                  "0.11459, 0.15219, 0.19309, 0.20959, 0.23859, 0.28239, 0.28689, 0.33259, 0.34919, 0.42419, 0.47459, 0.52809", \
                  "0.0987901, 0.13629, 0.17729, 0.19369, 0.22299, 0.26719, 0.27169, 0.31769, 0.33449, 0.41019, 0.46099, 0.51499", \
                  "0.0862901, 0.12389, 0.16499, 0.18149, 0.21079, 0.25519, 0.25969, 0.30589, 0.32269, 0.39879, 0.44989, 0.50439", \
                  "0.0809901, 0.123591, 0.161091, 0.17619, 0.20549, 0.24999, 0.25449, 0.30079, 0.31769, 0.39389, 0.44509, 0.49969", \
                  "0.0814906, 0.124291, 0.161691, 0.174591, 0.20169, 0.24619, 0.25069, 0.29709, 0.31399, 0.39029, 0.44159, 0.49619", \
                  "0.0816906, 0.124491, 0.161891, 0.174791, 0.20089, 0.24539, 0.24999, 0.29639, 0.31319, 0.38959, 0.44089, 0.49559", \
                  "0.0860905, 0.128791, 0.166291, 0.179091, 0.200391, 0.23809, 0.24269, 0.28909, 0.30599, 0.38259, 0.43399, 0.48899", \
                  "0.0864906, 0.129291, 0.166791, 0.179591, 0.200791, 0.23779, 0.24229, 0.28879, 0.30559, 0.38219, 0.43369, 0.48859", \
                  "0.0957905, 0.138491, 0.175991, 0.188791, 0.210091, 0.240991, 0.244191, 0.28519, 0.30209, 0.37879, 0.43029, 0.48539", \
                  "0.100991, 0.143691, 0.181191, 0.193991, 0.215291, 0.246191, 0.249391, 0.28519, 0.30209, 0.37869, 0.43029, 0.48539", \
                  "0.117991, 0.160791, 0.198191, 0.210991, 0.232291, 0.263291, 0.266391, 0.297991, 0.309391, 0.38219, 0.43389, 0.48909");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint glitch bound (10 % of swing), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_17x19") {
          index_1 ("0.01, 0.04887, 0.105, 0.2143, 0.2588, 0.3432, 0.4269, 0.5, 0.6186, 0.708, 0.8414, 1.001, 1.099, 1.255, 1.299, 1.401, 1.5");
          index_2 ("0.01, 0.01981, 0.05622, 0.07248, 0.1194, 0.1662, 0.2367, 0.293, 0.3631, 0.4416, 0.5, 0.5831, 0.6569, 0.722, 0.8305, 0.9593, 1.025, 1.245, 1.5");
          values ("-0.0670098, -0.0700098, -0.0805098, -0.0850098, -0.0977098, -0.10931, -0.12421, -0.13451, -0.14581, -0.15701, -0.16441, -0.17381, -0.18121, -0.18711, -0.19581, -0.20441, -0.206909, -0.202409, -0.195509", \
                  "-0.0573098, -0.0603098, -0.0708098, -0.0753098, -0.0880098, -0.0993098, -0.11401, -0.12411, -0.13531, -0.14621, -0.15351, -0.16281, -0.17011, -0.17591, -0.18451, -0.19311, -0.194109, -0.189609, -0.182709", \
                  "-0.0524098, -0.0554098, -0.0659098, -0.0704098, -0.0829098, -0.0941098, -0.10841, -0.11831, -0.12911, -0.13971, -0.14681, -0.15571, -0.16271, -0.16841, -0.17661, -0.18261, -0.18161, -0.17721, -0.17031", \
                  "-0.0489099, -0.0520099, -0.0624099, -0.0669099, -0.0794099, -0.0905099, -0.10461, -0.11431, -0.12491, -0.13521, -0.14201, -0.15071, -0.15761, -0.16301, -0.16801, -0.16671, -0.16571, -0.16121, -0.15431", \
                  "-0.0485099, -0.0516099, -0.0620099, -0.0665099, -0.0789099, -0.0900099, -0.10411, -0.11381, -0.12431, -0.13451, -0.14131, -0.14991, -0.15671, -0.16221, -0.16311, -0.16181, -0.16081, -0.15641, -0.14951", \
                  "-0.0487099, -0.0518099, -0.0622099, -0.0666099, -0.0790099, -0.0901099, -0.10421, -0.11381, -0.12421, -0.13431, -0.14101, -0.14961, -0.15581, -0.15591, -0.15551, -0.15421, -0.15321, -0.14881, -0.14191", \
                  "-0.0497099, -0.0528099, -0.0631099, -0.0676099, -0.0800099, -0.0911099, -0.10511, -0.11471, -0.12501, -0.13511, -0.14181, -0.14941, -0.15001, -0.15011, -0.14971, -0.14831, -0.14731, -0.14291, -0.13611", \
                  "-0.0510099, -0.0541099, -0.0645099, -0.0690099, -0.0814099, -0.0924099, -0.10651, -0.11601, -0.12641, -0.13641, -0.14301, -0.14541, -0.14591, -0.14611, -0.14561, -0.14431, -0.14331, -0.13891, -0.13201", \
                  "-0.0541099, -0.0572099, -0.0675099, -0.0720099, -0.0844099, -0.0954099, -0.10951, -0.11901, -0.12931, -0.13801, -0.13931, -0.14051, -0.14111, -0.14121, -0.14071, -0.13941, -0.13841, -0.13401, -0.12711", \
                  "-0.05691, -0.06001, -0.07031, -0.07481, -0.08721, -0.09821, -0.11231, -0.12181, -0.13211, -0.13531, -0.13661, -0.13791, -0.13841, -0.13851, -0.13811, -0.13681, -0.13581, -0.13141, -0.12451", \
                  "-0.06181, -0.06491, -0.07521, -0.07961, -0.09201, -0.10301, -0.11711, -0.12661, -0.13011, -0.13271, -0.13401, -0.13521, -0.13581, -0.13591, -0.13551, -0.13411, -0.13321, -0.12881, -0.12191", \
                  "-0.06841, -0.07151, -0.08181, -0.08621, -0.09851, -0.10961, -0.12161, -0.12521, -0.12861, -0.13111, -0.13251, -0.13371, -0.13421, -0.13431, -0.13391, -0.13261, -0.13161, -0.12721, -0.12031", \
                  "-0.07281, -0.07591, -0.08621, -0.09061, -0.10291, -0.11391, -0.12141, -0.12501, -0.12831, -0.13091, -0.13221, -0.13351, -0.13401, -0.13411, -0.13371, -0.13231, -0.13141, -0.12701, -0.12011", \
                  "-0.08031, -0.08341, -0.09361, -0.09811, -0.10971, -0.11551, -0.12181, -0.12541, -0.12881, -0.13141, -0.13271, -0.13401, -0.13451, -0.13461, -0.13421, -0.13281, -0.13191, -0.12751, -0.12061", \
                  "-0.08251, -0.08561, -0.09581, -0.10031, -0.11001, -0.11581, -0.12211, -0.12571, -0.12911, -0.13171, -0.13301, -0.13431, -0.13481, -0.13491, -0.13451, -0.13321, -0.13221, -0.12781, -0.12091", \
                  "-0.0843098, -0.0880098, -0.0993098, -0.10301, -0.11101, -0.11681, -0.12311, -0.12671, -0.13011, -0.13271, -0.13401, -0.13531, -0.13581, -0.13591, -0.13551, -0.13421, -0.13321, -0.12881, -0.12201", \
                  "-0.0856097, -0.0893098, -0.10061, -0.10421, -0.11221, -0.11801, -0.12441, -0.12801, -0.13131, -0.13401, -0.13531, -0.13661, -0.13711, -0.13731, -0.13681, -0.13551, -0.13451, -0.13011, -0.12331");
        }
        fall_constraint ("constraint_13x15") {
          index_1 ("0.01, 0.03217, 0.06257, 0.1427, 0.3017, 0.4441, 0.5, 0.6583, 0.7179, 0.9758, 1.018, 1.304, 1.5");
          index_2 ("0.01, 0.1164, 0.2323, 0.2635, 0.3593, 0.4012, 0.5, 0.5383, 0.6877, 0.7199, 0.7924, 0.8512, 0.9069, 1.17, 1.5");
          values ("-0.0987531, -0.144657, -0.18289, -0.191549, -0.216015, -0.225831, -0.247418, -0.255329, -0.28441, -0.29038, -0.303408, -0.313689, -0.323227, -0.365845, -0.415474", \
                  "-0.0926753, -0.138656, -0.176852, -0.185489, -0.209955, -0.219795, -0.241372, -0.24931, -0.278285, -0.284222, -0.297252, -0.307529, -0.317059, -0.359822, -0.409426", \
                  "-0.0880613, -0.133922, -0.172097, -0.180853, -0.205255, -0.215027, -0.236673, -0.244614, -0.273641, -0.279606, -0.292607, -0.302917, -0.312379, -0.355046, -0.40462", \
                  "-0.0820023, -0.127924, -0.166068, -0.174722, -0.199125, -0.208915, -0.230489, -0.238411, -0.267434, -0.273397, -0.28641, -0.29667, -0.306198, -0.348778, -0.39832", \
                  "-0.0780419, -0.123223, -0.162097, -0.170785, -0.195203, -0.204977, -0.226564, -0.234479, -0.263485, -0.269412, -0.282443, -0.292717, -0.302224, -0.344798, -0.394325", \
                  "-0.0727504, -0.113442, -0.156214, -0.167512, -0.195448, -0.20524, -0.226857, -0.234758, -0.263764, -0.269699, -0.282713, -0.293008, -0.302475, -0.345086, -0.394594", \
                  "-0.0699358, -0.110683, -0.153376, -0.164653, -0.196162, -0.20596, -0.227524, -0.235452, -0.264453, -0.270384, -0.283404, -0.293673, -0.303185, -0.34577, -0.395307", \
                  "-0.0641399, -0.105078, -0.147698, -0.158996, -0.192378, -0.206334, -0.230765, -0.238675, -0.267684, -0.273623, -0.286636, -0.296925, -0.306404, -0.349009, -0.398512", \
                  "-0.062572, -0.103618, -0.146224, -0.157494, -0.190884, -0.204819, -0.232346, -0.240279, -0.26927, -0.275229, -0.288239, -0.298491, -0.308033, -0.350571, -0.400133", \
                  "-0.0590673, -0.100419, -0.143072, -0.154298, -0.187587, -0.201484, -0.232444, -0.243888, -0.278006, -0.28394, -0.296974, -0.307202, -0.31671, -0.359261, -0.40882", \
                  "-0.058829, -0.100269, -0.142929, -0.154167, -0.187437, -0.201331, -0.232284, -0.243711, -0.279598, -0.285546, -0.298571, -0.308857, -0.318343, -0.360925, -0.410439", \
                  "-0.059519, -0.101328, -0.144104, -0.155362, -0.188592, -0.20245, -0.233405, -0.244763, -0.287095, -0.295803, -0.310959, -0.321208, -0.330698, -0.373243, -0.422803", \
                  "-0.0617453, -0.103724, -0.146601, -0.15789, -0.191117, -0.204972, -0.235884, -0.247209, -0.28949, -0.298201, -0.317334, -0.330691, -0.340199, -0.382698, -0.43225");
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
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.1925, 0.282311, 0.4367, 0.650743, 0.9782, 1.5");
          index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
          values ("0.141623, 0.15103, 0.17098, 0.216751, 0.330654, 0.627617, 1.41159", \
                  "0.146278, 0.155603, 0.175547, 0.221373, 0.335247, 0.632216, 1.41615", \
                  "0.157051, 0.166421, 0.186396, 0.232211, 0.346056, 0.643034, 1.42697", \
                  "0.177229, 0.186613, 0.206563, 0.252369, 0.366277, 0.663238, 1.44722", \
                  "0.191246, 0.200573, 0.220525, 0.266338, 0.38023, 0.677217, 1.46122", \
                  "0.204181, 0.213454, 0.233486, 0.279289, 0.393204, 0.690194, 1.47421", \
                  "0.219773, 0.229038, 0.249011, 0.29487, 0.408767, 0.7058, 1.48984", \
                  "0.233357, 0.242693, 0.26266, 0.308498, 0.422402, 0.719417, 1.50346", \
                  "0.244139, 0.253436, 0.27343, 0.319296, 0.433241, 0.730267, 1.51431", \
                  "0.247335, 0.256722, 0.276697, 0.32253, 0.436505, 0.733535, 1.51761");
        }
        rise_transition ("delay_10x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.1925, 0.282311, 0.4367, 0.650743, 0.9782, 1.5");
          index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
          values ("0.0200385, 0.0284193, 0.0497206, 0.108013, 0.265393, 0.686785, 1.8036", \
                  "0.0195449, 0.0282928, 0.0497298, 0.108179, 0.265428, 0.686802, 1.80359", \
                  "0.0201286, 0.0282241, 0.0497062, 0.108161, 0.265371, 0.686801, 1.80359", \
                  "0.0201398, 0.0284111, 0.0495397, 0.108061, 0.265413, 0.686801, 1.80359", \
                  "0.0193905, 0.0281987, 0.0496503, 0.10805, 0.265414, 0.686791, 1.8036", \
                  "0.0195242, 0.0279732, 0.0498248, 0.108032, 0.265412, 0.686793, 1.8036", \
                  "0.0200606, 0.0279829, 0.0495848, 0.108127, 0.265382, 0.686801, 1.8036", \
                  "0.0194668, 0.0283326, 0.0497065, 0.108175, 0.265426, 0.686781, 1.8036", \
                  "0.0201762, 0.0281937, 0.0497304, 0.108113, 0.265424, 0.686794, 1.80359", \
                  "0.0202217, 0.0284634, 0.0496215, 0.108047, 0.265404, 0.686798, 1.80359");
        }
        cell_fall ("delay_10x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.1925, 0.282311, 0.4367, 0.650743, 0.9782, 1.5");
          index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
          values ("0.21624, 0.229561, 0.253892, 0.295642, 0.367071, 0.509525, 0.854206", \
                  "0.220596, 0.234017, 0.25827, 0.299914, 0.371307, 0.51387, 0.858579", \
                  "0.230305, 0.243608, 0.267892, 0.309482, 0.380964, 0.523465, 0.868202", \
                  "0.248483, 0.261853, 0.286147, 0.327706, 0.399097, 0.541637, 0.886333", \
                  "0.261588, 0.275103, 0.299215, 0.34087, 0.412311, 0.554832, 0.899552", \
                  "0.274397, 0.287786, 0.312033, 0.353643, 0.425078, 0.567546, 0.912292", \
                  "0.289957, 0.303437, 0.327608, 0.369325, 0.440692, 0.583237, 0.92796", \
                  "0.304482, 0.317741, 0.341986, 0.383663, 0.455047, 0.597606, 0.942343", \
                  "0.317317, 0.330716, 0.354995, 0.396609, 0.467987, 0.610597, 0.955319", \
                  "0.325554, 0.338898, 0.363138, 0.404758, 0.47617, 0.618786, 0.963548");
        }
        fall_transition ("delay_10x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.1925, 0.282311, 0.4367, 0.650743, 0.9782, 1.5");
          index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
          values ("0.0358504, 0.0434459, 0.0579552, 0.0852102, 0.143149, 0.297306, 0.734797", \
                  "0.0356227, 0.043428, 0.0579285, 0.0851422, 0.143135, 0.297312, 0.734798", \
                  "0.0355687, 0.0434246, 0.0579478, 0.0851902, 0.143128, 0.297308, 0.734798", \
                  "0.0356536, 0.0435041, 0.0578113, 0.0852821, 0.14315, 0.297306, 0.734808", \
                  "0.0360146, 0.0434183, 0.0577735, 0.0852058, 0.143161, 0.297313, 0.734802", \
                  "0.0357587, 0.0434932, 0.0577382, 0.0852796, 0.143153, 0.297315, 0.734807", \
                  "0.0360362, 0.0434659, 0.0579462, 0.0852127, 0.143062, 0.297299, 0.734788", \
                  "0.0356558, 0.0435723, 0.0580566, 0.0853218, 0.143129, 0.297346, 0.73482", \
                  "0.0360325, 0.0435767, 0.0578723, 0.0854033, 0.143244, 0.297376, 0.734836", \
                  "0.0357412, 0.0435936, 0.0581649, 0.0854739, 0.143245, 0.297358, 0.734819");
        }
      }
    }
  }
}
