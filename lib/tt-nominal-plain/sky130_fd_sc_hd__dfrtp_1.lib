/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261220T184605Z-fda7668682e8 of config tt-nominal-plain. Do not edit. */
library ("etalon_tt_nominal_plain_sky130_fd_sc_hd__dfrtp_1") {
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
  lu_table_template ("constraint_10x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template ("constraint_11x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template ("constraint_8x10") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  lu_table_template ("delay_3x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template ("delay_5x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3");
  }
  cell ("sky130_fd_sc_hd__dfrtp_1") {
    area : 25.024;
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
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      direction : input;
      capacitance : 0.00131772;
      rise_capacitance : 0.00132979;
      fall_capacitance : 0.00130564;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00106077;
      rise_capacitance : 0.00108923;
      fall_capacitance : 0.0010323;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_10x10") {
          index_1 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("0.0424968, 0.0623432, 0.0787048, 0.101423, 0.117384, 0.129107, 0.145034, 0.154119, 0.158541, 0.159646", \
                  "0.03148, 0.051476, 0.0676604, 0.0900206, 0.105741, 0.117226, 0.13301, 0.141773, 0.146049, 0.147112", \
                  "0.0252835, 0.0453816, 0.0604002, 0.0815645, 0.0964534, 0.107477, 0.122325, 0.130705, 0.134776, 0.135447", \
                  "0.0188002, 0.0383748, 0.0528136, 0.0723318, 0.0859563, 0.0959597, 0.109391, 0.116716, 0.119879, 0.119988", \
                  "0.0132136, 0.0323022, 0.0461254, 0.0644378, 0.0769621, 0.0861867, 0.0982084, 0.104328, 0.106447, 0.105634", \
                  "0.0112608, 0.0300155, 0.0434496, 0.061156, 0.0731287, 0.0818682, 0.0931612, 0.0987035, 0.100329, 0.0990567", \
                  "0.0113542, 0.0298496, 0.0429955, 0.0603265, 0.0720295, 0.0804067, 0.0911527, 0.0963179, 0.0976413, 0.0961125", \
                  "0.0155454, 0.0334893, 0.0462987, 0.0630991, 0.0743075, 0.0822418, 0.0923142, 0.0969524, 0.0978833, 0.096059", \
                  "0.0230534, 0.0408452, 0.0533197, 0.0697846, 0.0804972, 0.0881648, 0.0977135, 0.101966, 0.102623, 0.100596", \
                  "0.0441352, 0.0613675, 0.0736331, 0.0897558, 0.100049, 0.107294, 0.116133, 0.119829, 0.120087, 0.117783");
        }
        fall_constraint ("constraint_10x9") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("0.0842914, 0.140089, 0.195821, 0.245589, 0.289387, 0.367501, 0.435535, 0.496676, 0.553162", \
                  "0.063804, 0.119733, 0.175669, 0.22495, 0.268603, 0.346229, 0.414239, 0.47561, 0.532233", \
                  "0.0516497, 0.107465, 0.163079, 0.21233, 0.255696, 0.333507, 0.401663, 0.463396, 0.520346", \
                  "0.0354761, 0.0914849, 0.146572, 0.195529, 0.238743, 0.316628, 0.385197, 0.447413, 0.504967", \
                  "0.0250338, 0.0812935, 0.135666, 0.184481, 0.22752, 0.305415, 0.374146, 0.43664, 0.494544", \
                  "0.0177375, 0.0740962, 0.128093, 0.176575, 0.219549, 0.297388, 0.366243, 0.42891, 0.487012", \
                  "0.00860689, 0.0654619, 0.118831, 0.166944, 0.209738, 0.287432, 0.356305, 0.419127, 0.477469", \
                  "0.0049811, 0.0619843, 0.11512, 0.162992, 0.205659, 0.283163, 0.352013, 0.414849, 0.473308", \
                  "0.00514047, 0.0621251, 0.115001, 0.162717, 0.205342, 0.282762, 0.351551, 0.414443, 0.472969", \
                  "0.00801436, 0.0648531, 0.117548, 0.165053, 0.207716, 0.284922, 0.353701, 0.416695, 0.475201");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_8x10") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5");
          index_2 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("-0.0219376, -0.0419244, -0.055541, -0.0733653, -0.0846645, -0.092257, -0.10065, -0.102938, -0.101124, -0.0964503", \
                  "-0.0114604, -0.0309735, -0.0438786, -0.0604079, -0.0710619, -0.0782638, -0.0862345, -0.0885569, -0.0868407, -0.0823369", \
                  "-0.00722543, -0.0261984, -0.0388747, -0.0549964, -0.0653778, -0.0723872, -0.0802027, -0.0823762, -0.080726, -0.0763039", \
                  "-0.00365722, -0.0222121, -0.0346596, -0.0503631, -0.0604115, -0.0672343, -0.0748889, -0.0770245, -0.075445, -0.0711622", \
                  "-0.00336849, -0.021497, -0.0338805, -0.0493828, -0.0592772, -0.0659848, -0.0735201, -0.0756614, -0.0741581, -0.0699626", \
                  "-0.00488788, -0.0227554, -0.0350801, -0.0504611, -0.0602354, -0.0668646, -0.0743265, -0.0764784, -0.0750326, -0.070935", \
                  "-0.0208281, -0.0380136, -0.0499761, -0.0651308, -0.07471, -0.0811572, -0.0884273, -0.0905667, -0.0892722, -0.0854098", \
                  "-0.0446447, -0.0615246, -0.0733814, -0.0884081, -0.0978046, -0.10412, -0.111172, -0.113214, -0.111912, -0.108155");
        }
        fall_constraint ("constraint_11x9") {
          index_1 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("-0.0361803, -0.0920487, -0.142446, -0.184026, -0.220058, -0.283322, -0.337365, -0.385712, -0.431207", \
                  "-0.0265776, -0.0826103, -0.133502, -0.175862, -0.212578, -0.277466, -0.333295, -0.38341, -0.42981", \
                  "-0.0190758, -0.0748444, -0.125809, -0.168647, -0.206311, -0.273458, -0.331152, -0.383202, -0.431256", \
                  "-0.00791993, -0.0635777, -0.114604, -0.157908, -0.196297, -0.264567, -0.324146, -0.377995, -0.427832", \
                  "0.00832185, -0.0477665, -0.0988107, -0.142434, -0.181057, -0.250113, -0.310888, -0.36623, -0.417686", \
                  "0.0192163, -0.0377043, -0.0888177, -0.132218, -0.170964, -0.240708, -0.302157, -0.358232, -0.410245", \
                  "0.0271051, -0.0302869, -0.0814797, -0.124833, -0.16356, -0.233429, -0.295224, -0.351742, -0.404257", \
                  "0.036497, -0.0210354, -0.0720714, -0.115423, -0.154009, -0.224094, -0.286272, -0.343193, -0.396259", \
                  "0.0402451, -0.0169591, -0.0678223, -0.111134, -0.149761, -0.219836, -0.282168, -0.339288, -0.392653", \
                  "0.0403083, -0.0164185, -0.0668128, -0.11003, -0.148657, -0.218725, -0.281109, -0.338346, -0.391863", \
                  "0.0378332, -0.0184085, -0.0683523, -0.11136, -0.149858, -0.219765, -0.28213, -0.339412, -0.393019");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.174876;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00935082, 0.174876");
          values ("0.163079, 0.238041, 1.45814", \
                  "0.198873, 0.273815, 1.49396", \
                  "0.227106, 0.302008, 1.52221", \
                  "0.259432, 0.334336, 1.55459", \
                  "0.280849, 0.355712, 1.57608");
        }
        rise_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00935082, 0.174876");
          values ("0.0200177, 0.107668, 1.84195", \
                  "0.0201541, 0.107823, 1.84195", \
                  "0.0198123, 0.107847, 1.84195", \
                  "0.0201733, 0.107841, 1.84195", \
                  "0.0195006, 0.107851, 1.84195");
        }
        cell_fall ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00935082, 0.174876");
          values ("0.181805, 0.232195, 0.770966", \
                  "0.216974, 0.267398, 0.806257", \
                  "0.243217, 0.293711, 0.832516", \
                  "0.27174, 0.322353, 0.861191", \
                  "0.284652, 0.33527, 0.874121");
        }
        fall_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00935082, 0.174876");
          values ("0.0188356, 0.0567222, 0.744291", \
                  "0.0189689, 0.0567602, 0.744277", \
                  "0.019136, 0.0566512, 0.744299", \
                  "0.019382, 0.0565542, 0.744285", \
                  "0.0193686, 0.0566002, 0.744299");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall ("delay_3x3") {
          index_1 ("0.01, 0.122474, 1.5");
          index_2 ("0.0005, 0.00935082, 0.174876");
          values ("0.104766, 0.159647, 0.695652", \
                  "0.156185, 0.210753, 0.746959", \
                  "0.579842, 0.667247, 1.20485");
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.01, 0.122474, 1.5");
          index_2 ("0.0005, 0.00935082, 0.174876");
          values ("0.0210205, 0.0588452, 0.742693", \
                  "0.0209718, 0.0587682, 0.742677", \
                  "0.049914, 0.0809014, 0.743261");
        }
      }
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.00188463;
      rise_capacitance : 0.00188317;
      fall_capacitance : 0.00188608;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
}
