/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261223T055634Z-6b2cf4b2f9ca of config tt-nominal. Do not edit. */
library ("etalon_tt_nominal_sky130_fd_sc_hd__dfxtp_4") {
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
  lu_table_template ("constraint_11x11") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  lu_table_template ("constraint_9x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template ("delay_5x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  cell ("sky130_fd_sc_hd__dfxtp_4") {
    area : 23.7728;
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
      next_state : "D";
    }
    pin ("CLK") {
      direction : input;
      capacitance : 0.00181492;
      rise_capacitance : 0.00193314;
      fall_capacitance : 0.00169671;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00156286;
      rise_capacitance : 0.00164383;
      fall_capacitance : 0.00148189;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_9x9") {
          index_1 ("0.01, 0.0804, 0.1605, 0.2533, 0.3637, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.1093, 0.2212, 0.3496, 0.5, 0.7255, 1.03, 1.247, 1.5");
          values ("0.0727036, 0.106068, 0.135765, 0.160663, 0.183337, 0.208584, 0.232277, 0.244253, 0.254516", \
                  "0.045753, 0.0794345, 0.108737, 0.133573, 0.155867, 0.180655, 0.20389, 0.215616, 0.225599", \
                  "0.0274416, 0.0610624, 0.0891048, 0.112412, 0.133501, 0.157001, 0.179083, 0.190213, 0.199686", \
                  "0.0155248, 0.0489089, 0.0761387, 0.0985839, 0.118527, 0.14085, 0.161644, 0.172054, 0.180794", \
                  "0.00665654, 0.0396324, 0.0664166, 0.088357, 0.107741, 0.129134, 0.148948, 0.158726, 0.166784", \
                  "-0.000405966, 0.0321119, 0.058481, 0.0801016, 0.0989988, 0.11982, 0.138959, 0.148309, 0.1559", \
                  "-0.00671397, 0.0252331, 0.0511661, 0.0725202, 0.091002, 0.111185, 0.129659, 0.138615, 0.14583", \
                  "-0.00973181, 0.0215618, 0.0470245, 0.0681556, 0.0861718, 0.105913, 0.123676, 0.132292, 0.13917", \
                  "-0.0061063, 0.0243162, 0.0492347, 0.0701263, 0.0878298, 0.10681, 0.12388, 0.132035, 0.138477");
        }
        fall_constraint ("constraint_11x11") {
          index_1 ("0.01, 0.05733, 0.1074, 0.1585, 0.2182, 0.3468, 0.5, 0.7176, 1.017, 1.24, 1.5");
          index_2 ("0.01, 0.06007, 0.1121, 0.1661, 0.3292, 0.5, 0.6097, 0.7253, 0.9656, 1.223, 1.5");
          values ("0.109912, 0.131246, 0.1553, 0.180714, 0.256946, 0.331111, 0.374861, 0.417753, 0.499608, 0.578943, 0.657071", \
                  "0.0929315, 0.114235, 0.13832, 0.163833, 0.240248, 0.313911, 0.357313, 0.399954, 0.481465, 0.560654, 0.638812", \
                  "0.0779441, 0.0992421, 0.123266, 0.148782, 0.225032, 0.298185, 0.341393, 0.383789, 0.464852, 0.543685, 0.621644", \
                  "0.0645655, 0.0856266, 0.109547, 0.134984, 0.210871, 0.283653, 0.326668, 0.368917, 0.449763, 0.528483, 0.606439", \
                  "0.0513146, 0.0723801, 0.0963049, 0.12166, 0.19701, 0.269344, 0.312236, 0.354417, 0.435136, 0.513785, 0.591774", \
                  "0.0290915, 0.0502844, 0.0741328, 0.0993731, 0.173967, 0.245506, 0.288074, 0.32997, 0.410423, 0.489014, 0.567066", \
                  "0.00873445, 0.0302953, 0.0542816, 0.0794216, 0.153179, 0.224036, 0.26637, 0.30812, 0.388228, 0.466568, 0.54453", \
                  "-0.0130587, 0.00900101, 0.0332184, 0.0584136, 0.131484, 0.201521, 0.243492, 0.284967, 0.364711, 0.442856, 0.520718", \
                  "-0.0338682, -0.0116036, 0.0129084, 0.0381627, 0.11076, 0.180111, 0.22174, 0.262898, 0.34212, 0.419901, 0.497534", \
                  "-0.0445319, -0.0222545, 0.00227396, 0.0275855, 0.0998925, 0.168851, 0.210287, 0.251319, 0.330222, 0.407749, 0.485186", \
                  "-0.0532148, -0.0309524, -0.00647462, 0.0188329, 0.0908054, 0.1594, 0.200638, 0.241484, 0.320097, 0.397397, 0.474641");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_9x9") {
          index_1 ("0.01, 0.05226, 0.1023, 0.21, 0.339, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.107, 0.2175, 0.3462, 0.5, 0.7159, 1.014, 1.237, 1.5");
          values ("-0.0321657, -0.064888, -0.0904389, -0.111185, -0.129037, -0.146163, -0.160622, -0.166724, -0.17022", \
                  "-0.0195914, -0.0525655, -0.0776294, -0.0978663, -0.115232, -0.132222, -0.146635, -0.152816, -0.156392", \
                  "-0.00890338, -0.0416595, -0.066328, -0.0860867, -0.103106, -0.11978, -0.134051, -0.140218, -0.143906", \
                  "0.0052041, -0.0269035, -0.0513734, -0.0707827, -0.0874353, -0.103731, -0.117739, -0.123862, -0.127588", \
                  "0.0153528, -0.0161647, -0.0405145, -0.0598153, -0.0763238, -0.092438, -0.106328, -0.112429, -0.116218", \
                  "0.0229246, -0.00790594, -0.0322483, -0.0515046, -0.0679653, -0.0839796, -0.0977856, -0.103892, -0.107727", \
                  "0.0280341, -0.00232337, -0.0264985, -0.0458354, -0.0622532, -0.0782179, -0.0920161, -0.0981274, -0.102033", \
                  "0.0296104, -0.000219559, -0.0241689, -0.0435586, -0.0600803, -0.0760505, -0.0897849, -0.0959396, -0.0998937", \
                  "0.0234122, -0.00571759, -0.0293633, -0.0489434, -0.0655387, -0.0816016, -0.0953985, -0.101546, -0.105563");
        }
        fall_constraint ("constraint_10x10") {
          index_1 ("0.01, 0.07484, 0.1454, 0.2202, 0.3052, 0.5, 0.7269, 1.032, 1.247, 1.5");
          index_2 ("0.01, 0.0383, 0.08365, 0.1574, 0.3196, 0.5, 0.6979, 0.9237, 1.186, 1.5");
          values ("-0.0356476, -0.0472809, -0.0677982, -0.102246, -0.172175, -0.237671, -0.299255, -0.361089, -0.425233, -0.493594", \
                  "-0.0160687, -0.0272811, -0.0473341, -0.0814265, -0.151552, -0.217809, -0.280456, -0.343641, -0.409287, -0.480041", \
                  "0.00239923, -0.0092173, -0.0292282, -0.062836, -0.13265, -0.19949, -0.263233, -0.327889, -0.395463, -0.468693", \
                  "0.0188525, 0.00690027, -0.0135932, -0.0471314, -0.116849, -0.183785, -0.247971, -0.313423, -0.382075, -0.456788", \
                  "0.0337552, 0.021496, 0.00063627, -0.0331049, -0.102691, -0.169869, -0.234367, -0.300274, -0.369656, -0.445407", \
                  "0.0597354, 0.0472127, 0.0258827, -0.00830045, -0.0777972, -0.144978, -0.209749, -0.276296, -0.346517, -0.423382", \
                  "0.0802963, 0.0677311, 0.0464155, 0.0119884, -0.0575337, -0.124851, -0.189745, -0.256452, -0.327096, -0.404671", \
                  "0.0984903, 0.0860735, 0.0648939, 0.0305899, -0.0386481, -0.106002, -0.17095, -0.237726, -0.308563, -0.386478", \
                  "0.106967, 0.0947079, 0.0737077, 0.0395695, -0.029422, -0.0966085, -0.161526, -0.228383, -0.29926, -0.377311", \
                  "0.113566, 0.101398, 0.0805964, 0.0467162, -0.0218992, -0.0888329, -0.153646, -0.220504, -0.291374, -0.369558");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.54658;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("delay_5x7") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160479, 0.00515068, 0.0165315, 0.053059, 0.170297, 0.54658");
          values ("0.302411, 0.306053, 0.315994, 0.34143, 0.411328, 0.628578, 1.32167", \
                  "0.342922, 0.346672, 0.35669, 0.382034, 0.451954, 0.669169, 1.36217", \
                  "0.387478, 0.391219, 0.401247, 0.426573, 0.496462, 0.713654, 1.40666", \
                  "0.447634, 0.451301, 0.461309, 0.486647, 0.556469, 0.773691, 1.4667", \
                  "0.515818, 0.519492, 0.529475, 0.554818, 0.624663, 0.841841, 1.53486");
        }
        rise_transition ("delay_5x7") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160479, 0.00515068, 0.0165315, 0.053059, 0.170297, 0.54658");
          values ("0.0264826, 0.0283026, 0.0363266, 0.0629465, 0.154226, 0.460319, 1.44678", \
                  "0.0259343, 0.0283817, 0.0363715, 0.0627641, 0.154222, 0.460294, 1.44678", \
                  "0.0261395, 0.0283268, 0.036334, 0.0627275, 0.154262, 0.460291, 1.44678", \
                  "0.0261177, 0.0281703, 0.0364667, 0.062915, 0.154326, 0.460323, 1.44678", \
                  "0.0266282, 0.0285818, 0.0366047, 0.0628684, 0.154319, 0.46031, 1.44678");
        }
        cell_fall ("delay_5x7") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160479, 0.00515068, 0.0165315, 0.053059, 0.170297, 0.54658");
          values ("0.324757, 0.328289, 0.337589, 0.358327, 0.401439, 0.504007, 0.807251", \
                  "0.36511, 0.36862, 0.377921, 0.398602, 0.441745, 0.544345, 0.847628", \
                  "0.408597, 0.412108, 0.421376, 0.442078, 0.485266, 0.587792, 0.891104", \
                  "0.466291, 0.46988, 0.479162, 0.499863, 0.543019, 0.645592, 0.948867", \
                  "0.52945, 0.532996, 0.542317, 0.563033, 0.60617, 0.708756, 1.01203");
        }
        fall_transition ("delay_5x7") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160479, 0.00515068, 0.0165315, 0.053059, 0.170297, 0.54658");
          values ("0.0273434, 0.0293765, 0.0345445, 0.0478591, 0.0836143, 0.197948, 0.588894", \
                  "0.0279054, 0.0294588, 0.0346065, 0.0478201, 0.0836901, 0.197958, 0.588894", \
                  "0.0279551, 0.0294849, 0.0346159, 0.0478115, 0.0836405, 0.197965, 0.588891", \
                  "0.0273956, 0.0293744, 0.0345705, 0.0477465, 0.0836999, 0.197893, 0.588902", \
                  "0.0272416, 0.0294263, 0.0345282, 0.0479138, 0.0836574, 0.197946, 0.58888");
        }
      }
    }
  }
}
