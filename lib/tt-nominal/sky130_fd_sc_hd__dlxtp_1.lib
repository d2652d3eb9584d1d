/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261221T114908Z-8612a01e2945 of config tt-nominal. Do not edit. */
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
          values ("0.201004, 0.229378, 0.248802, 0.263118, 0.274506, 0.283302, 0.289072, 0.288718", \
                  "0.167489, 0.195813, 0.215237, 0.229642, 0.241001, 0.249778, 0.255549, 0.255215", \
                  "0.151697, 0.180123, 0.199252, 0.21382, 0.225104, 0.23386, 0.239598, 0.239273", \
                  "0.139552, 0.167645, 0.186763, 0.201067, 0.21223, 0.220888, 0.226554, 0.226148", \
                  "0.117901, 0.145276, 0.16428, 0.178245, 0.189041, 0.197322, 0.202617, 0.201878", \
                  "0.0986657, 0.125448, 0.144106, 0.157528, 0.167839, 0.175684, 0.180478, 0.179264", \
                  "0.0720861, 0.0976529, 0.115898, 0.128592, 0.138104, 0.145272, 0.149372, 0.147569", \
                  "0.0323753, 0.0562276, 0.0731737, 0.0851412, 0.093761, 0.100091, 0.103425, 0.100828");
        }
        fall_constraint ("constraint_11x8") {
          index_1 ("0.01, 0.1505, 0.2293, 0.3115, 0.3993, 0.5, 0.6131, 0.7446, 1.059, 1.261, 1.5");
          index_2 ("0.01, 0.1087, 0.2204, 0.3488, 0.5, 0.7233, 1.026, 1.5");
          values ("0.0313014, 0.0731852, 0.118775, 0.161169, 0.203139, 0.256443, 0.31882, 0.403615", \
                  "-0.030916, 0.0119607, 0.0578207, 0.0998915, 0.14166, 0.194655, 0.256771, 0.3413", \
                  "-0.0651219, -0.0224903, 0.0234002, 0.0656197, 0.107274, 0.160037, 0.221849, 0.306007", \
                  "-0.096737, -0.0542117, -0.00821946, 0.0339214, 0.075506, 0.128108, 0.189642, 0.27342", \
                  "-0.126709, -0.084301, -0.0382587, 0.00384717, 0.0453305, 0.0977871, 0.159118, 0.242571", \
                  "-0.157562, -0.115256, -0.0692405, -0.0271716, 0.0142184, 0.0665482, 0.127665, 0.210866", \
                  "-0.188967, -0.146713, -0.100791, -0.0587543, -0.0174432, 0.0347329, 0.0956842, 0.178623", \
                  "-0.222293, -0.18008, -0.134308, -0.0922822, -0.0510312, 0.00100913, 0.061799, 0.144478", \
                  "-0.292574, -0.250439, -0.204975, -0.162997, -0.121809, -0.0699654, -0.0095414, 0.072731", \
                  "-0.332944, -0.290864, -0.245545, -0.203625, -0.162431, -0.110679, -0.0503584, 0.0316751", \
                  "-0.377439, -0.335396, -0.290171, -0.248345, -0.207133, -0.155424, -0.0952258, -0.0133975");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        /* second criterion: rise_constraint glitch bound (10 % of swing), fall_constraint glitch bound (10 % of swing) */
        rise_constraint ("constraint_7x9") {
          index_1 ("0.01, 0.09725, 0.2013, 0.3303, 0.5, 0.839, 1.5");
          index_2 ("0.01, 0.103, 0.1536, 0.211, 0.34, 0.5, 0.7075, 1, 1.5");
          values ("-0.19222, -0.221235, -0.23196, -0.241047, -0.255622, -0.26719, -0.276134, -0.282041, -0.281642", \
                  "-0.158044, -0.187056, -0.197701, -0.206817, -0.221504, -0.233086, -0.242024, -0.247905, -0.247527", \
                  "-0.126987, -0.156013, -0.166517, -0.175897, -0.190529, -0.202044, -0.210891, -0.216678, -0.216237", \
                  "-0.0991466, -0.128245, -0.139043, -0.148225, -0.162877, -0.17417, -0.182805, -0.188356, -0.187559", \
                  "-0.0702531, -0.0995061, -0.110417, -0.119631, -0.134158, -0.145286, -0.153696, -0.159043, -0.157829", \
                  "-0.021827, -0.0512736, -0.0621351, -0.0715627, -0.0861623, -0.0973143, -0.105588, -0.110794, -0.109302", \
                  "0.0603623, 0.031775, 0.0206881, 0.0113481, -0.00379486, -0.0153439, -0.0240627, -0.0294982, -0.0282689");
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
