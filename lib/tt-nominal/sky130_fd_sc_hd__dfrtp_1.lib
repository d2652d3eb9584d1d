/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261223T055634Z-6b2cf4b2f9ca of config tt-nominal. Do not edit. */
library ("etalon_tt_nominal_sky130_fd_sc_hd__dfrtp_1") {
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
  lu_table_template ("constraint_10x12") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
  }
  lu_table_template ("constraint_9x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template ("delay_7x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5");
  }
  lu_table_template ("delay_7x8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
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
      capacitance : 0.00195068;
      rise_capacitance : 0.00205543;
      fall_capacitance : 0.00184593;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00206457;
      rise_capacitance : 0.00214211;
      fall_capacitance : 0.00198702;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_9x9") {
          index_1 ("0.01, 0.08105, 0.1616, 0.2547, 0.3649, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.1097, 0.222, 0.3503, 0.5, 0.7275, 1.033, 1.25, 1.5");
          values ("0.0764587, 0.110201, 0.140681, 0.166707, 0.190278, 0.217238, 0.242801, 0.255978, 0.267503", \
                  "0.0498327, 0.0838154, 0.114042, 0.139933, 0.163284, 0.189809, 0.214952, 0.227824, 0.238986", \
                  "0.0310787, 0.0652775, 0.0943279, 0.11874, 0.140777, 0.166078, 0.190038, 0.202325, 0.212982", \
                  "0.0187913, 0.0527203, 0.081031, 0.104588, 0.125653, 0.149711, 0.172414, 0.184028, 0.193997", \
                  "0.00955016, 0.04319, 0.0710239, 0.0941441, 0.114609, 0.137787, 0.159522, 0.170511, 0.179818", \
                  "0.00216646, 0.0353716, 0.0628713, 0.0857544, 0.105782, 0.128383, 0.14945, 0.160005, 0.168847", \
                  "-0.00449488, 0.0281046, 0.0552194, 0.0779326, 0.0976075, 0.119623, 0.140064, 0.150253, 0.15872", \
                  "-0.00794679, 0.0240091, 0.0506743, 0.07329, 0.0927145, 0.114329, 0.134166, 0.144027, 0.15219", \
                  "-0.00435897, 0.0267553, 0.0528518, 0.0753246, 0.094656, 0.115822, 0.13511, 0.144622, 0.152452");
        }
        fall_constraint ("constraint_10x12") {
          index_1 ("0.01, 0.05785, 0.1077, 0.2187, 0.3473, 0.5, 0.719, 1.019, 1.24, 1.5");
          index_2 ("0.01, 0.03043, 0.06071, 0.1286, 0.2494, 0.375, 0.5, 0.6143, 0.733, 0.9767, 1.232, 1.5");
          values ("0.112559, 0.120533, 0.133804, 0.165171, 0.222062, 0.279958, 0.334269, 0.380687, 0.425621, 0.510133, 0.590518, 0.66807", \
                  "0.0957145, 0.103752, 0.116935, 0.148292, 0.205441, 0.263326, 0.31718, 0.363286, 0.407827, 0.491889, 0.571967, 0.649428", \
                  "0.0808356, 0.088794, 0.102041, 0.133371, 0.190537, 0.248177, 0.301604, 0.347408, 0.391737, 0.475386, 0.555019, 0.632154", \
                  "0.0537715, 0.0616114, 0.0746746, 0.105788, 0.162476, 0.219185, 0.272041, 0.317479, 0.361551, 0.444775, 0.52421, 0.601211", \
                  "0.0307203, 0.0386483, 0.0517208, 0.0827095, 0.138951, 0.194915, 0.247173, 0.292212, 0.33605, 0.418917, 0.498184, 0.575179", \
                  "0.00964182, 0.0177462, 0.0310207, 0.0621231, 0.117848, 0.173119, 0.224812, 0.269577, 0.313195, 0.395694, 0.474687, 0.551562", \
                  "-0.0134385, -0.00514141, 0.00846683, 0.03982, 0.095256, 0.149786, 0.200904, 0.24528, 0.288558, 0.370637, 0.44942, 0.526156", \
                  "-0.035801, -0.0274154, -0.0137139, 0.0180171, 0.0733424, 0.127264, 0.177851, 0.221825, 0.264803, 0.346347, 0.424712, 0.501193", \
                  "-0.0475171, -0.0391229, -0.0253624, 0.00635434, 0.0616758, 0.115262, 0.165548, 0.209324, 0.252168, 0.333358, 0.411481, 0.487733", \
                  "-0.0574513, -0.0490877, -0.0353383, -0.00368567, 0.0515192, 0.104769, 0.154819, 0.198387, 0.241023, 0.321963, 0.399827, 0.475897");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_9x9") {
          index_1 ("0.01, 0.05253, 0.1022, 0.2098, 0.3388, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.1075, 0.2185, 0.3471, 0.5, 0.7184, 1.018, 1.241, 1.5");
          values ("-0.0372191, -0.0701291, -0.0972407, -0.119346, -0.138595, -0.158029, -0.175072, -0.182942, -0.188338", \
                  "-0.0243233, -0.0577352, -0.0842451, -0.105785, -0.124618, -0.143742, -0.160599, -0.168442, -0.173851", \
                  "-0.0133474, -0.0468014, -0.0728422, -0.093828, -0.112211, -0.130927, -0.14751, -0.155215, -0.160556", \
                  "0.00141825, -0.0314046, -0.0572636, -0.0778802, -0.0957861, -0.114003, -0.130155, -0.137688, -0.142956", \
                  "0.0122719, -0.0200269, -0.0457394, -0.0662707, -0.0840098, -0.101962, -0.117912, -0.125382, -0.130616", \
                  "0.0206938, -0.0109664, -0.0366227, -0.0571619, -0.0747979, -0.0926144, -0.108435, -0.115867, -0.121109", \
                  "0.0266453, -0.00442167, -0.0298919, -0.050499, -0.0681562, -0.0859014, -0.101629, -0.109046, -0.114292", \
                  "0.0294115, -0.000998367, -0.0262391, -0.0470214, -0.0647212, -0.0824623, -0.098157, -0.105536, -0.110815", \
                  "0.0249883, -0.00482448, -0.0294949, -0.0504339, -0.0683412, -0.0862126, -0.101899, -0.109279, -0.114571");
        }
        fall_constraint ("constraint_10x10") {
          index_1 ("0.01, 0.05394, 0.1094, 0.2214, 0.3498, 0.5, 0.7261, 1.031, 1.247, 1.5");
          index_2 ("0.01, 0.04001, 0.08617, 0.1597, 0.3223, 0.5, 0.7051, 0.935, 1.197, 1.5");
          values ("-0.0266114, -0.038557, -0.0593422, -0.092747, -0.161251, -0.224087, -0.285756, -0.345286, -0.403737, -0.463489", \
                  "-0.0130763, -0.0245832, -0.0447714, -0.0780828, -0.146669, -0.210055, -0.27253, -0.333048, -0.392971, -0.45392", \
                  "0.00359125, -0.00837624, -0.0283769, -0.0613323, -0.129851, -0.193852, -0.25751, -0.319976, -0.382804, -0.446977", \
                  "0.0319944, 0.0192908, -0.0015513, -0.0344181, -0.102792, -0.167383, -0.232266, -0.296847, -0.362915, -0.431974", \
                  "0.0557901, 0.0427532, 0.0213553, -0.0118699, -0.0802533, -0.145114, -0.210624, -0.27609, -0.343429, -0.414337", \
                  "0.076746, 0.0636146, 0.0420504, 0.00854844, -0.0599949, -0.124972, -0.19073, -0.256663, -0.324756, -0.396685", \
                  "0.0994078, 0.0863621, 0.0649083, 0.0313112, -0.0372976, -0.102558, -0.168506, -0.234752, -0.303394, -0.376156", \
                  "0.120094, 0.107229, 0.0861408, 0.0527775, -0.0156502, -0.0809437, -0.147093, -0.21359, -0.282565, -0.355814", \
                  "0.130159, 0.11745, 0.0965776, 0.0634204, -0.00470178, -0.0699139, -0.136014, -0.202616, -0.27176, -0.34523", \
                  "0.138531, 0.126003, 0.105368, 0.0724914, 0.00475841, -0.0601941, -0.126188, -0.192784, -0.262028, -0.335667");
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
        cell_rise ("delay_7x5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.174876");
          values ("0.300428, 0.309635, 0.330375, 0.377236, 1.59909", \
                  "0.305068, 0.314378, 0.334987, 0.381912, 1.60384", \
                  "0.316167, 0.325469, 0.346121, 0.393027, 1.61486", \
                  "0.341557, 0.350841, 0.371544, 0.41841, 1.64017", \
                  "0.388004, 0.397288, 0.417993, 0.46486, 1.68659", \
                  "0.451273, 0.460568, 0.481279, 0.528137, 1.7498", \
                  "0.524095, 0.533374, 0.554088, 0.600952, 1.82262");
        }
        rise_transition ("delay_7x5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.174876");
          values ("0.0333779, 0.041746, 0.0625783, 0.119187, 1.85057", \
                  "0.0335846, 0.0417288, 0.0622597, 0.119298, 1.85057", \
                  "0.0336157, 0.0415794, 0.0625817, 0.119191, 1.85057", \
                  "0.0334538, 0.0417444, 0.0625317, 0.119131, 1.85057", \
                  "0.0337476, 0.0414801, 0.0623476, 0.11927, 1.85057", \
                  "0.0335696, 0.04169, 0.0623701, 0.119289, 1.85057", \
                  "0.0339038, 0.0414595, 0.0624755, 0.119365, 1.85056");
        }
        cell_fall ("delay_7x5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.174876");
          values ("0.347222, 0.355395, 0.371929, 0.403038, 0.951045", \
                  "0.351848, 0.360037, 0.376454, 0.407659, 0.955734", \
                  "0.362741, 0.37091, 0.387383, 0.418559, 0.966576", \
                  "0.387716, 0.395791, 0.412204, 0.443394, 0.991465", \
                  "0.432651, 0.440847, 0.457231, 0.488428, 1.03646", \
                  "0.493495, 0.501491, 0.517981, 0.549206, 1.09724", \
                  "0.561874, 0.569887, 0.586428, 0.617596, 1.16566");
        }
        fall_transition ("delay_7x5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.174876");
          values ("0.0302722, 0.0353578, 0.0459839, 0.0699497, 0.748683", \
                  "0.0308018, 0.0353341, 0.0459028, 0.0699192, 0.74867", \
                  "0.0306837, 0.0354533, 0.045947, 0.0699451, 0.748681", \
                  "0.031049, 0.0352271, 0.0457167, 0.069901, 0.748683", \
                  "0.0308835, 0.0352983, 0.0458819, 0.0699198, 0.748684", \
                  "0.0310015, 0.0354526, 0.0460472, 0.0699223, 0.748667", \
                  "0.030952, 0.0354715, 0.0459951, 0.0699866, 0.748661");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall ("delay_7x8") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.04092, 0.0658824, 0.174876");
          values ("0.159799, 0.168386, 0.186165, 0.220126, 0.283489, 0.336991, 0.417251, 0.766971", \
                  "0.164545, 0.173225, 0.190847, 0.224888, 0.288325, 0.341815, 0.422039, 0.771763", \
                  "0.176914, 0.185516, 0.203182, 0.23726, 0.300671, 0.35419, 0.434446, 0.784165", \
                  "0.208127, 0.216831, 0.234373, 0.268413, 0.331828, 0.38536, 0.465626, 0.815364", \
                  "0.283646, 0.292199, 0.309776, 0.343697, 0.407099, 0.460645, 0.540946, 0.890727", \
                  "0.43782, 0.448117, 0.468557, 0.506192, 0.571116, 0.624615, 0.704857, 1.05456", \
                  "0.691141, 0.705171, 0.732611, 0.782021, 0.854112, 0.908171, 0.988447, 1.33839");
        }
        fall_transition ("delay_7x8") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.04092, 0.0658824, 0.174876");
          values ("0.0324741, 0.0378692, 0.0496046, 0.0760135, 0.130347, 0.189141, 0.288724, 0.746415", \
                  "0.0325512, 0.0378801, 0.0493888, 0.0760165, 0.130457, 0.189274, 0.28871, 0.746424", \
                  "0.0326291, 0.0379122, 0.04957, 0.076028, 0.130471, 0.189243, 0.288692, 0.746431", \
                  "0.0325182, 0.037821, 0.0494949, 0.0759715, 0.130456, 0.189312, 0.288705, 0.746432", \
                  "0.0323401, 0.0379056, 0.0497172, 0.0761345, 0.130238, 0.189168, 0.288711, 0.746413", \
                  "0.0422818, 0.0480816, 0.0592887, 0.0837378, 0.13306, 0.189967, 0.288753, 0.746436", \
                  "0.0621913, 0.0693538, 0.0841841, 0.108595, 0.145238, 0.195117, 0.291194, 0.747169");
        }
      }
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.00386597;
      rise_capacitance : 0.00380894;
      fall_capacitance : 0.00392299;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
}
