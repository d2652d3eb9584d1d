/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261221T114906Z-8612a01e2945 of config tt-nominal-plain. Do not edit. */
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
        rise_constraint ("constraint_10x11") {
          index_1 ("0.01, 0.04949, 0.104, 0.2127, 0.3416, 0.5, 0.7075, 1, 1.233, 1.5");
          index_2 ("0.01, 0.05084, 0.1066, 0.2169, 0.3456, 0.5, 0.7143, 1.012, 1.259, 1.41, 1.5");
          values ("0.192177, 0.20557, 0.216524, 0.229076, 0.236679, 0.241375, 0.243262, 0.240731, 0.235734, 0.233435, 0.236392", \
                  "0.174741, 0.18818, 0.199195, 0.21165, 0.219268, 0.223937, 0.225942, 0.22336, 0.218357, 0.220549, 0.223438", \
                  "0.159528, 0.172945, 0.183932, 0.196363, 0.204062, 0.208772, 0.210669, 0.208114, 0.204576, 0.210176, 0.21296", \
                  "0.143515, 0.156989, 0.167912, 0.180352, 0.187889, 0.192659, 0.194581, 0.192042, 0.19661, 0.201915, 0.204601", \
                  "0.131456, 0.144795, 0.155869, 0.168357, 0.175865, 0.180607, 0.182565, 0.18275, 0.194103, 0.199397, 0.201985", \
                  "0.12165, 0.13522, 0.14606, 0.15865, 0.16619, 0.170968, 0.172798, 0.183696, 0.194911, 0.200164, 0.202783", \
                  "0.114867, 0.128282, 0.139317, 0.151862, 0.159567, 0.164158, 0.169258, 0.18839, 0.199485, 0.204662, 0.207277", \
                  "0.112407, 0.125854, 0.136911, 0.149374, 0.157365, 0.161932, 0.179932, 0.19878, 0.20971, 0.214821, 0.217439", \
                  "0.114664, 0.128124, 0.1392, 0.151731, 0.15968, 0.17123, 0.190537, 0.209157, 0.219932, 0.224993, 0.227606", \
                  "0.120492, 0.134039, 0.145161, 0.157844, 0.165887, 0.184762, 0.203982, 0.222599, 0.23328, 0.238298, 0.240789");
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
          values ("-0.0987531, -0.144657, -0.18289, -0.216015, -0.247418, -0.28441, -0.303408, -0.313689, -0.323227, -0.365845, -0.415474", \
                  "-0.0926753, -0.138656, -0.176852, -0.209955, -0.241372, -0.278285, -0.297252, -0.307529, -0.317059, -0.359822, -0.409426", \
                  "-0.0880613, -0.133922, -0.172097, -0.205255, -0.236673, -0.273641, -0.292607, -0.302917, -0.312379, -0.355046, -0.40462", \
                  "-0.0820023, -0.127924, -0.166068, -0.199125, -0.230489, -0.267434, -0.28641, -0.29667, -0.306198, -0.348778, -0.39832", \
                  "-0.0780419, -0.123223, -0.162097, -0.195203, -0.226564, -0.263485, -0.282443, -0.292717, -0.302224, -0.344798, -0.394325", \
                  "-0.0699358, -0.110683, -0.153376, -0.196162, -0.227524, -0.264453, -0.283404, -0.293673, -0.303185, -0.34577, -0.395307", \
                  "-0.062572, -0.103618, -0.146224, -0.190884, -0.232346, -0.26927, -0.288239, -0.298491, -0.308033, -0.350571, -0.400133", \
                  "-0.058829, -0.100269, -0.142929, -0.187437, -0.232284, -0.279598, -0.298571, -0.308857, -0.318343, -0.360925, -0.410439", \
                  "-0.0617453, -0.103724, -0.146601, -0.191117, -0.235884, -0.28949, -0.317334, -0.330691, -0.340199, -0.382698, -0.43225");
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
