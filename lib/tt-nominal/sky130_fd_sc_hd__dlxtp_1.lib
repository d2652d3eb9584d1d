/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261221T044232Z-3595e27257c1 of config tt-nominal. Do not edit. */
library ("etalon_tt_nominal_sky130_fd_sc_hd__dlxtp_1") {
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
  lu_table_template ("constraint_11x8") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
  }
  lu_table_template ("constraint_7x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template ("constraint_8x8") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
  }
  lu_table_template ("delay_5x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3");
  }
  cell ("sky130_fd_sc_hd__dlxtp_1") {
    area : 15.0144;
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
    latch ("IQ", "IQ_N") {
      data_in : "D";
      enable : "GATE";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.0020243;
      rise_capacitance : 0.00204083;
      fall_capacitance : 0.00200777;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_8x8") {
          index_1 ("0.01, 0.09592, 0.147, 0.199, 0.3279, 0.5, 0.839, 1.5");
          index_2 ("0.01, 0.103, 0.2111, 0.34, 0.5, 0.7075, 1, 1.5");
          values ("0.201004, 0.229378, 0.248803, 0.263117, 0.274502, 0.283302, 0.289075, 0.288719", \
                  "0.167487, 0.195813, 0.215235, 0.229638, 0.241001, 0.249776, 0.255551, 0.255221", \
                  "0.151651, 0.18012, 0.199241, 0.213817, 0.225104, 0.233859, 0.239593, 0.239266", \
                  "0.139551, 0.16754, 0.186762, 0.20115, 0.212228, 0.220893, 0.226552, 0.226147", \
                  "0.117858, 0.145276, 0.164278, 0.178272, 0.189041, 0.197319, 0.202617, 0.201878", \
                  "0.0986359, 0.125456, 0.144104, 0.157547, 0.167838, 0.175685, 0.180477, 0.179263", \
                  "0.0723008, 0.097652, 0.115897, 0.128634, 0.138103, 0.145216, 0.14937, 0.147565", \
                  "0.0323095, 0.0562437, 0.0731619, 0.0851828, 0.0937601, 0.100089, 0.103423, 0.100829");
        }
        fall_constraint ("constraint_11x8") {
          index_1 ("0.01, 0.1505, 0.2293, 0.3115, 0.3993, 0.5, 0.6131, 0.7446, 1.059, 1.261, 1.5");
          index_2 ("0.01, 0.1087, 0.2204, 0.3488, 0.5, 0.7233, 1.026, 1.5");
          values ("0.0313262, 0.0731904, 0.118759, 0.161178, 0.203141, 0.25645, 0.318833, 0.403634", \
                  "-0.0309092, 0.0119565, 0.057819, 0.0998936, 0.141665, 0.194661, 0.25678, 0.34131", \
                  "-0.0651243, -0.022508, 0.0234061, 0.0656257, 0.107273, 0.160038, 0.221854, 0.306007", \
                  "-0.0967814, -0.0541837, -0.00821854, 0.0339219, 0.0755123, 0.128109, 0.189652, 0.27343", \
                  "-0.126724, -0.0842865, -0.0382604, 0.00385178, 0.0453365, 0.097794, 0.159121, 0.242583", \
                  "-0.157565, -0.115256, -0.0692377, -0.027167, 0.0142228, 0.0665577, 0.127674, 0.210872", \
                  "-0.188967, -0.146716, -0.10079, -0.0587502, -0.0174366, 0.0347484, 0.0956936, 0.178634", \
                  "-0.222294, -0.180079, -0.134305, -0.0922776, -0.0510301, 0.00100907, 0.0618095, 0.144494", \
                  "-0.292564, -0.250439, -0.204975, -0.162997, -0.121805, -0.0699648, -0.00953209, 0.0727401", \
                  "-0.332942, -0.290865, -0.245542, -0.203623, -0.162425, -0.11067, -0.0503502, 0.0316846", \
                  "-0.377451, -0.335394, -0.290175, -0.248342, -0.20713, -0.15543, -0.0952303, -0.0133868");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        /* second criterion: rise_constraint glitch bound (10 % of swing), fall_constraint glitch bound (10 % of swing) */
        rise_constraint ("constraint_7x9") {
          index_1 ("0.01, 0.09725, 0.2013, 0.3303, 0.5, 0.839, 1.5");
          index_2 ("0.01, 0.103, 0.1536, 0.211, 0.34, 0.5, 0.7075, 1, 1.5");
          values ("-0.192279, -0.221303, -0.23197, -0.241059, -0.255696, -0.267238, -0.276176, -0.282053, -0.281693", \
                  "-0.158056, -0.187071, -0.197759, -0.206857, -0.221573, -0.233117, -0.242031, -0.247928, -0.247591", \
                  "-0.126989, -0.156017, -0.166597, -0.175929, -0.190592, -0.202053, -0.210918, -0.216742, -0.216301", \
                  "-0.0991817, -0.128289, -0.139063, -0.148265, -0.162903, -0.1742, -0.182842, -0.188413, -0.187617", \
                  "-0.0702803, -0.0995676, -0.110474, -0.119698, -0.134183, -0.14534, -0.153754, -0.159051, -0.157868", \
                  "-0.0218544, -0.0513698, -0.0621663, -0.0716308, -0.0861938, -0.0973661, -0.10565, -0.110839, -0.109348", \
                  "0.0602866, 0.0317365, 0.0206274, 0.0112816, -0.00386564, -0.0153986, -0.0240794, -0.029566, -0.0283227");
        }
        fall_constraint ("constraint_11x8") {
          index_1 ("0.01, 0.1503, 0.2288, 0.3112, 0.3989, 0.5, 0.6129, 0.7437, 1.058, 1.26, 1.5");
          index_2 ("0.01, 0.1084, 0.2199, 0.3484, 0.5, 0.7221, 1.024, 1.5");
          values ("-0.0232041, -0.0656681, -0.111904, -0.154867, -0.197401, -0.250901, -0.313604, -0.399404", \
                  "0.0393975, -0.00410455, -0.0508034, -0.0936027, -0.136002, -0.189303, -0.251802, -0.337303", \
                  "0.073498, 0.0300988, -0.016603, -0.0594042, -0.101703, -0.1548, -0.217003, -0.302104", \
                  "0.105223, 0.0619969, 0.0151972, -0.027601, -0.0698028, -0.122703, -0.184703, -0.269503", \
                  "0.135296, 0.092137, 0.0453951, 0.00259593, -0.0396019, -0.0923828, -0.154193, -0.238703", \
                  "0.166448, 0.123396, 0.0765968, 0.0337999, -0.00828175, -0.0609037, -0.122591, -0.20685", \
                  "0.198096, 0.154997, 0.108297, 0.0654999, 0.0234967, -0.029102, -0.0906015, -0.174604", \
                  "0.2316, 0.188498, 0.141898, 0.0990976, 0.0570966, 0.00459772, -0.0567917, -0.140603", \
                  "0.302897, 0.259698, 0.213297, 0.170397, 0.1283, 0.0759648, 0.0147994, -0.0687019", \
                  "0.343897, 0.300698, 0.254298, 0.211397, 0.169298, 0.1169, 0.0558971, -0.0275012", \
                  "0.389297, 0.346097, 0.299657, 0.256797, 0.214598, 0.162199, 0.101198, 0.017998");
        }
      }
    }
    pin ("GATE") {
      direction : input;
      capacitance : 0.00190792;
      rise_capacitance : 0.0019774;
      fall_capacitance : 0.00183844;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.160227;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00895062, 0.160227");
          values ("0.284076, 0.350166, 1.46611", \
                  "0.322036, 0.388268, 1.50409", \
                  "0.358191, 0.424491, 1.54022", \
                  "0.404963, 0.471243, 1.5869", \
                  "0.453511, 0.519805, 1.63549");
        }
        rise_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00895062, 0.160227");
          values ("0.0272336, 0.1103, 1.69572", \
                  "0.0267037, 0.110301, 1.69572", \
                  "0.0272643, 0.110265, 1.69571", \
                  "0.0273605, 0.110284, 1.69572", \
                  "0.0273307, 0.110268, 1.69572");
        }
        cell_fall ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00895062, 0.160227");
          values ("0.25939, 0.297955, 0.786872", \
                  "0.298304, 0.336855, 0.825746", \
                  "0.333946, 0.372451, 0.861318", \
                  "0.378369, 0.416868, 0.905752", \
                  "0.418979, 0.457493, 0.946378");
        }
        fall_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00895062, 0.160227");
          values ("0.0184642, 0.0521104, 0.684206", \
                  "0.0183962, 0.0519154, 0.684188", \
                  "0.0185012, 0.0520966, 0.684213", \
                  "0.018487, 0.052078, 0.684215", \
                  "0.0185374, 0.0521193, 0.684214");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00895062, 0.160227");
          values ("0.310662, 0.376858, 1.49251", \
                  "0.344309, 0.410419, 1.52609", \
                  "0.368616, 0.434806, 1.55049", \
                  "0.393278, 0.459481, 1.57514", \
                  "0.401129, 0.467298, 1.58297");
        }
        rise_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00895062, 0.160227");
          values ("0.0272098, 0.110274, 1.69572", \
                  "0.0272002, 0.110171, 1.69571", \
                  "0.0272495, 0.110221, 1.69572", \
                  "0.0272416, 0.110271, 1.69572", \
                  "0.0270779, 0.110293, 1.69572");
        }
        cell_fall ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00895062, 0.160227");
          values ("0.211036, 0.249572, 0.738632", \
                  "0.260571, 0.299068, 0.788172", \
                  "0.323157, 0.361659, 0.850741", \
                  "0.425278, 0.463767, 0.952865", \
                  "0.592525, 0.631061, 1.12016");
        }
        fall_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00895062, 0.160227");
          values ("0.0183693, 0.0519722, 0.684193", \
                  "0.0181656, 0.0518979, 0.684204", \
                  "0.0183636, 0.0519663, 0.684216", \
                  "0.0182901, 0.0520429, 0.684195", \
                  "0.0182955, 0.0519646, 0.684191");
        }
      }
    }
  }
}
