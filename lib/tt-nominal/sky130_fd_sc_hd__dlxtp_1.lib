/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261223T055634Z-6b2cf4b2f9ca of config tt-nominal. Do not edit. */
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
  lu_table_template ("constraint_14x11") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  lu_table_template ("constraint_15x10") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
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
  lu_table_template ("delay_8x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5");
  }
  lu_table_template ("delay_9x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5");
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
        fall_constraint ("constraint_15x10") {
          index_1 ("0.01, 0.02919, 0.05755, 0.1044, 0.1505, 0.2293, 0.3115, 0.3993, 0.5, 0.6131, 0.7446, 0.8909, 1.059, 1.261, 1.5");
          index_2 ("0.01, 0.05819, 0.1087, 0.2204, 0.3488, 0.5, 0.7233, 1.026, 1.241, 1.5");
          values ("0.0313014, 0.0506325, 0.0731852, 0.118775, 0.161169, 0.203139, 0.256443, 0.31882, 0.358749, 0.403615", \
                  "0.0242961, 0.0434868, 0.0660229, 0.111565, 0.153948, 0.195879, 0.249147, 0.311462, 0.351381, 0.396225", \
                  "0.0119889, 0.0314135, 0.0540963, 0.0995776, 0.141956, 0.183876, 0.237075, 0.299315, 0.339215, 0.384047", \
                  "-0.00975732, 0.0102571, 0.0330088, 0.0786567, 0.121009, 0.162867, 0.215986, 0.278174, 0.318013, 0.362767", \
                  "-0.030916, -0.0111021, 0.0119607, 0.0578207, 0.0998915, 0.14166, 0.194655, 0.256771, 0.296552, 0.3413", \
                  "-0.0651219, -0.0456116, -0.0224903, 0.0234002, 0.0656197, 0.107274, 0.160037, 0.221849, 0.261451, 0.306007", \
                  "-0.096737, -0.0772805, -0.0542117, -0.00821946, 0.0339214, 0.075506, 0.128108, 0.189642, 0.229098, 0.27342", \
                  "-0.126709, -0.107283, -0.084301, -0.0382587, 0.00384717, 0.0453305, 0.0977871, 0.159118, 0.198398, 0.242571", \
                  "-0.157562, -0.138134, -0.115256, -0.0692405, -0.0271716, 0.0142184, 0.0665482, 0.127665, 0.166833, 0.210866", \
                  "-0.188967, -0.169549, -0.146713, -0.100791, -0.0587543, -0.0174432, 0.0347329, 0.0956842, 0.134739, 0.178623", \
                  "-0.222293, -0.202893, -0.18008, -0.134308, -0.0922822, -0.0510312, 0.00100913, 0.061799, 0.100718, 0.144478", \
                  "-0.256377, -0.237006, -0.214187, -0.168571, -0.126566, -0.0853602, -0.0334257, 0.0271742, 0.0660255, 0.10965", \
                  "-0.292574, -0.273216, -0.250439, -0.204975, -0.162997, -0.121809, -0.0699654, -0.0095414, 0.0291946, 0.072731", \
                  "-0.332944, -0.313614, -0.290864, -0.245545, -0.203625, -0.162431, -0.110679, -0.0503584, -0.011742, 0.0316751", \
                  "-0.377439, -0.358114, -0.335396, -0.290171, -0.248345, -0.207133, -0.155424, -0.0952258, -0.0567087, -0.0133975");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        /* second criterion: rise_constraint glitch bound (10 % of swing), fall_constraint glitch bound (10 % of swing) */
        rise_constraint ("constraint_7x9") {
          index_1 ("0.01, 0.09725, 0.2013, 0.3303, 0.5, 0.839, 1.5");
          index_2 ("0.01, 0.103, 0.1536, 0.211, 0.34, 0.5, 0.7075, 1, 1.5");
          values ("-0.192216, -0.221263, -0.231715, -0.240945, -0.25555, -0.267095, -0.276062, -0.281964, -0.281554", \
                  "-0.15789, -0.186963, -0.197362, -0.206554, -0.221332, -0.232843, -0.241775, -0.24767, -0.247342", \
                  "-0.126727, -0.155833, -0.166292, -0.175541, -0.19033, -0.201752, -0.210608, -0.216436, -0.216048", \
                  "-0.0990456, -0.128207, -0.13872, -0.148061, -0.162677, -0.173971, -0.182582, -0.188191, -0.187392", \
                  "-0.0701734, -0.0995147, -0.110185, -0.119466, -0.134037, -0.145122, -0.153534, -0.158894, -0.157681", \
                  "-0.0216254, -0.0510938, -0.0619603, -0.0713426, -0.0860445, -0.0971409, -0.105428, -0.110637, -0.109196", \
                  "0.0604203, 0.0317364, 0.0208868, 0.0114069, -0.00363835, -0.0152313, -0.0239536, -0.0293944, -0.0281806");
        }
        fall_constraint ("constraint_14x11") {
          index_1 ("0.01, 0.03665, 0.08174, 0.1503, 0.2288, 0.3112, 0.3989, 0.5, 0.6129, 0.7437, 0.8896, 1.058, 1.26, 1.5");
          index_2 ("0.01, 0.05907, 0.1084, 0.1621, 0.2199, 0.3484, 0.5, 0.7221, 1.024, 1.24, 1.5");
          values ("-0.0230044, -0.0431031, -0.0655031, -0.0891032, -0.111802, -0.154504, -0.197104, -0.250604, -0.313404, -0.353902, -0.399204", \
                  "-0.012487, -0.0327044, -0.0552032, -0.0788039, -0.101503, -0.144204, -0.186704, -0.240203, -0.302904, -0.343363, -0.388701", \
                  "0.00799603, -0.012802, -0.0355018, -0.0592037, -0.0819041, -0.124604, -0.167104, -0.220503, -0.283104, -0.323503, -0.368802", \
                  "0.0394032, 0.0188567, -0.0041023, -0.0280019, -0.0508002, -0.0935032, -0.135904, -0.189204, -0.251704, -0.292003, -0.337203", \
                  "0.0736971, 0.0533957, 0.0303957, 0.00639631, -0.016404, -0.0592012, -0.101503, -0.154602, -0.216804, -0.257001, -0.302003", \
                  "0.1054, 0.0851957, 0.0621998, 0.0381977, 0.0153972, -0.0273037, -0.0696008, -0.122502, -0.184502, -0.2245, -0.269303", \
                  "0.135399, 0.115196, 0.0923043, 0.0682978, 0.045497, 0.00279692, -0.0394024, -0.0922016, -0.154002, -0.193804, -0.238504", \
                  "0.166596, 0.146298, 0.123526, 0.0995962, 0.0767199, 0.0341021, -0.00810147, -0.0607814, -0.122402, -0.162103, -0.206702", \
                  "0.198197, 0.177898, 0.155196, 0.131296, 0.10842, 0.0656987, 0.0236186, -0.0289035, -0.0904033, -0.130004, -0.174501", \
                  "0.231697, 0.211398, 0.188696, 0.164844, 0.14213, 0.0992968, 0.0571989, 0.00473196, -0.056603, -0.0961036, -0.140501", \
                  "0.266098, 0.245799, 0.223096, 0.199297, 0.176513, 0.133699, 0.0916966, 0.0392482, -0.0220015, -0.0614031, -0.105696", \
                  "0.302897, 0.282598, 0.259829, 0.236097, 0.213397, 0.170502, 0.128445, 0.0760968, 0.0149245, -0.0244029, -0.0686008", \
                  "0.343898, 0.323598, 0.300799, 0.277138, 0.254398, 0.211511, 0.169398, 0.117, 0.0559972, 0.0166979, -0.0274007", \
                  "0.389297, 0.368997, 0.346197, 0.322397, 0.299731, 0.256898, 0.214698, 0.162298, 0.101298, 0.0620971, 0.0180979");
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
        cell_rise ("delay_8x5") {
          index_1 ("0.01, 0.122474, 0.1953, 0.282311, 0.4361, 0.650743, 0.9734, 1.5");
          index_2 ("0.0005, 0.00130797, 0.00342157, 0.00895062, 0.160227");
          values ("0.284076, 0.291274, 0.308273, 0.350166, 1.46611", \
                  "0.322036, 0.329287, 0.346362, 0.388268, 1.50409", \
                  "0.340772, 0.347954, 0.365002, 0.406943, 1.52275", \
                  "0.358191, 0.365477, 0.382552, 0.424491, 1.54022", \
                  "0.381366, 0.388702, 0.405726, 0.447704, 1.56343", \
                  "0.404963, 0.412258, 0.429237, 0.471243, 1.5869", \
                  "0.429325, 0.43657, 0.453616, 0.495493, 1.61123", \
                  "0.453511, 0.460813, 0.477875, 0.519805, 1.63549");
        }
        rise_transition ("delay_8x5") {
          index_1 ("0.01, 0.122474, 0.1953, 0.282311, 0.4361, 0.650743, 0.9734, 1.5");
          index_2 ("0.0005, 0.00130797, 0.00342157, 0.00895062, 0.160227");
          values ("0.0272336, 0.0341223, 0.0540129, 0.1103, 1.69572", \
                  "0.0267037, 0.0336268, 0.0541758, 0.110301, 1.69572", \
                  "0.0265525, 0.0337696, 0.0540879, 0.110291, 1.69572", \
                  "0.0272643, 0.0340512, 0.0541497, 0.110265, 1.69571", \
                  "0.0264985, 0.0340898, 0.054021, 0.110318, 1.69572", \
                  "0.0273605, 0.0340856, 0.0538623, 0.110284, 1.69572", \
                  "0.0265012, 0.0335874, 0.0541941, 0.110286, 1.69572", \
                  "0.0273307, 0.0341653, 0.0541562, 0.110268, 1.69572");
        }
        cell_fall ("delay_8x5") {
          index_1 ("0.01, 0.122474, 0.1953, 0.282311, 0.4361, 0.650743, 0.9734, 1.5");
          index_2 ("0.0005, 0.00130797, 0.00342157, 0.00895062, 0.160227");
          values ("0.25939, 0.264698, 0.27563, 0.297955, 0.786872", \
                  "0.298304, 0.303566, 0.314525, 0.336855, 0.825746", \
                  "0.31689, 0.322115, 0.333059, 0.355408, 0.844312", \
                  "0.333946, 0.339192, 0.350106, 0.372451, 0.861318", \
                  "0.356269, 0.361534, 0.372432, 0.39479, 0.883669", \
                  "0.378369, 0.383618, 0.39452, 0.416868, 0.905752", \
                  "0.400104, 0.405345, 0.416283, 0.438621, 0.9275", \
                  "0.418979, 0.424224, 0.435144, 0.457493, 0.946378");
        }
        fall_transition ("delay_8x5") {
          index_1 ("0.01, 0.122474, 0.1953, 0.282311, 0.4361, 0.650743, 0.9734, 1.5");
          index_2 ("0.0005, 0.00130797, 0.00342157, 0.00895062, 0.160227");
          values ("0.0184642, 0.0219254, 0.0305558, 0.0521104, 0.684206", \
                  "0.0183962, 0.0219411, 0.0304665, 0.0519154, 0.684188", \
                  "0.0184158, 0.0219277, 0.0306295, 0.0519587, 0.684217", \
                  "0.0185012, 0.0219483, 0.0305558, 0.0520966, 0.684213", \
                  "0.0182916, 0.0218732, 0.0304516, 0.052039, 0.684194", \
                  "0.018487, 0.0219916, 0.0305575, 0.052078, 0.684215", \
                  "0.0185422, 0.0220347, 0.0306052, 0.0521205, 0.684214", \
                  "0.0185374, 0.021982, 0.0305682, 0.0521193, 0.684214");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_9x5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.1935, 0.282311, 0.650743, 0.9601, 1.5");
          index_2 ("0.0005, 0.00130797, 0.00342157, 0.00895062, 0.160227");
          values ("0.310662, 0.31788, 0.334886, 0.376858, 1.49251", \
                  "0.314967, 0.322187, 0.339178, 0.381161, 1.49682", \
                  "0.325423, 0.332609, 0.34964, 0.39155, 1.50724", \
                  "0.344309, 0.351477, 0.368423, 0.410419, 1.52609", \
                  "0.357057, 0.364223, 0.381169, 0.423165, 1.53884", \
                  "0.368616, 0.37584, 0.392813, 0.434806, 1.55049", \
                  "0.393278, 0.400508, 0.417448, 0.459481, 1.57514", \
                  "0.400858, 0.408059, 0.425097, 0.467015, 1.58269", \
                  "0.401129, 0.408341, 0.425375, 0.467298, 1.58297");
        }
        rise_transition ("delay_9x5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.1935, 0.282311, 0.650743, 0.9601, 1.5");
          index_2 ("0.0005, 0.00130797, 0.00342157, 0.00895062, 0.160227");
          values ("0.0272098, 0.0338766, 0.0539546, 0.110274, 1.69572", \
                  "0.0272391, 0.0339705, 0.0538821, 0.110238, 1.69571", \
                  "0.0268002, 0.0336485, 0.0541096, 0.110261, 1.69572", \
                  "0.0272002, 0.0341753, 0.0537738, 0.110171, 1.69571", \
                  "0.0271929, 0.0341735, 0.0537766, 0.11017, 1.69571", \
                  "0.0272495, 0.0340318, 0.0538137, 0.110221, 1.69572", \
                  "0.0272416, 0.0341234, 0.0536826, 0.110271, 1.69572", \
                  "0.0269956, 0.0337839, 0.0541207, 0.110288, 1.69572", \
                  "0.0270779, 0.0334843, 0.0541191, 0.110293, 1.69572");
        }
        cell_fall ("delay_9x5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.1935, 0.282311, 0.650743, 0.9601, 1.5");
          index_2 ("0.0005, 0.00130797, 0.00342157, 0.00895062, 0.160227");
          values ("0.211036, 0.216303, 0.227228, 0.249572, 0.738632", \
                  "0.215761, 0.220979, 0.231946, 0.25424, 0.743337", \
                  "0.228741, 0.233934, 0.244892, 0.26724, 0.756327", \
                  "0.260571, 0.265799, 0.276736, 0.299068, 0.788172", \
                  "0.290821, 0.296059, 0.306976, 0.329302, 0.818385", \
                  "0.323157, 0.328419, 0.339352, 0.361659, 0.850741", \
                  "0.425278, 0.430455, 0.441415, 0.463767, 0.952865", \
                  "0.492684, 0.497909, 0.508849, 0.531188, 1.02029", \
                  "0.592525, 0.597762, 0.60871, 0.631061, 1.12016");
        }
        fall_transition ("delay_9x5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.1935, 0.282311, 0.650743, 0.9601, 1.5");
          index_2 ("0.0005, 0.00130797, 0.00342157, 0.00895062, 0.160227");
          values ("0.0183693, 0.0217015, 0.0302339, 0.0519722, 0.684193", \
                  "0.0182958, 0.0217163, 0.0302359, 0.0518978, 0.684202", \
                  "0.0183076, 0.0216687, 0.0304168, 0.052001, 0.684217", \
                  "0.0181656, 0.0216761, 0.0303459, 0.0518979, 0.684204", \
                  "0.0184, 0.0217116, 0.0302401, 0.0519071, 0.68421", \
                  "0.0183636, 0.0216895, 0.0303807, 0.0519663, 0.684216", \
                  "0.0182901, 0.0216741, 0.0304334, 0.0520429, 0.684195", \
                  "0.0182569, 0.0216798, 0.0304128, 0.0519853, 0.684191", \
                  "0.0182955, 0.0217567, 0.0304405, 0.0519646, 0.684191");
        }
      }
    }
  }
}
