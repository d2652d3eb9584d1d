/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261221T044232Z-3595e27257c1 of config tt-nominal. Do not edit. */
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
  lu_table_template ("constraint_10x8") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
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
          values ("0.0764538, 0.110194, 0.140673, 0.166717, 0.190278, 0.217294, 0.2428, 0.255981, 0.267517", \
                  "0.0498327, 0.0837773, 0.114042, 0.139931, 0.163279, 0.189811, 0.214952, 0.227814, 0.238984", \
                  "0.031079, 0.065266, 0.0943178, 0.11873, 0.140773, 0.166076, 0.190037, 0.202321, 0.212982", \
                  "0.0187691, 0.0527173, 0.0810296, 0.104589, 0.125644, 0.149704, 0.172393, 0.184027, 0.193996", \
                  "0.00954859, 0.043188, 0.0710231, 0.0941441, 0.11461, 0.137785, 0.159518, 0.170504, 0.179814", \
                  "0.00218288, 0.0353633, 0.0628703, 0.0857481, 0.105777, 0.128376, 0.149444, 0.160005, 0.168844", \
                  "-0.00449863, 0.0281012, 0.0552101, 0.0779308, 0.0976019, 0.119616, 0.140061, 0.150248, 0.158715", \
                  "-0.00796671, 0.0240087, 0.0506713, 0.0732832, 0.0927109, 0.114323, 0.134162, 0.144026, 0.152187", \
                  "-0.00436936, 0.0267488, 0.0528504, 0.0753214, 0.0946548, 0.11582, 0.135099, 0.14462, 0.152449");
        }
        fall_constraint ("constraint_9x10") {
          index_1 ("0.01, 0.1077, 0.2187, 0.3473, 0.5, 0.719, 1.019, 1.24, 1.5");
          index_2 ("0.01, 0.1286, 0.2494, 0.375, 0.5, 0.6143, 0.733, 0.9767, 1.232, 1.5");
          values ("0.112584, 0.165192, 0.222063, 0.279957, 0.334244, 0.380676, 0.425608, 0.51013, 0.590539, 0.668066", \
                  "0.0808268, 0.133346, 0.190545, 0.248167, 0.301567, 0.347416, 0.391748, 0.475395, 0.555018, 0.63214", \
                  "0.053772, 0.105785, 0.162464, 0.219183, 0.272041, 0.317473, 0.361546, 0.444771, 0.524209, 0.601212", \
                  "0.0307345, 0.0827233, 0.138954, 0.194924, 0.247162, 0.292199, 0.336049, 0.418916, 0.498174, 0.57517", \
                  "0.0096413, 0.0621127, 0.117852, 0.173113, 0.224816, 0.26958, 0.313193, 0.395658, 0.474695, 0.551569", \
                  "-0.0134253, 0.0398311, 0.0952551, 0.149782, 0.200902, 0.24528, 0.288553, 0.370632, 0.449416, 0.526147", \
                  "-0.0357994, 0.0180163, 0.0733371, 0.127263, 0.177855, 0.221831, 0.264791, 0.346344, 0.424719, 0.501191", \
                  "-0.0475264, 0.00634037, 0.0616775, 0.115268, 0.165537, 0.20932, 0.25216, 0.333346, 0.41147, 0.487739", \
                  "-0.0574406, -0.00369023, 0.0515201, 0.104762, 0.154816, 0.198395, 0.241023, 0.321962, 0.399826, 0.475897");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_9x9") {
          index_1 ("0.01, 0.05253, 0.1022, 0.2098, 0.3388, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.1075, 0.2185, 0.3471, 0.5, 0.7184, 1.018, 1.241, 1.5");
          values ("-0.0372324, -0.0701355, -0.0972319, -0.119358, -0.138606, -0.158029, -0.175077, -0.182944, -0.188357", \
                  "-0.0243402, -0.0577625, -0.0842619, -0.105798, -0.124631, -0.14376, -0.160631, -0.168464, -0.173858", \
                  "-0.0133831, -0.0468263, -0.0728564, -0.0938371, -0.11221, -0.13093, -0.147518, -0.155219, -0.160561", \
                  "0.00140703, -0.0314293, -0.0572829, -0.0778913, -0.0957993, -0.114003, -0.130159, -0.137706, -0.142961", \
                  "0.0122457, -0.0200289, -0.0457619, -0.066285, -0.0840104, -0.101965, -0.117918, -0.125383, -0.130626", \
                  "0.0206609, -0.0109715, -0.0366453, -0.0571703, -0.0748096, -0.092631, -0.108447, -0.115872, -0.121112", \
                  "0.0266115, -0.00446691, -0.029905, -0.0505204, -0.0681609, -0.08591, -0.101647, -0.109049, -0.114305", \
                  "0.0293821, -0.000998832, -0.0262503, -0.0470223, -0.064742, -0.0824781, -0.09816, -0.105546, -0.110827", \
                  "0.0249791, -0.00485513, -0.0295172, -0.0504536, -0.0683576, -0.0862167, -0.101908, -0.109288, -0.114585");
        }
        fall_constraint ("constraint_10x8") {
          index_1 ("0.01, 0.05394, 0.1094, 0.2214, 0.3498, 0.5, 0.7261, 1.031, 1.247, 1.5");
          index_2 ("0.01, 0.1597, 0.3223, 0.5, 0.7051, 0.935, 1.197, 1.5");
          values ("-0.026658, -0.0927482, -0.161258, -0.224081, -0.285827, -0.345253, -0.40371, -0.463575", \
                  "-0.01305, -0.0780838, -0.146668, -0.210042, -0.272513, -0.333046, -0.39297, -0.453916", \
                  "0.00360783, -0.0613382, -0.129858, -0.193853, -0.25746, -0.319976, -0.382806, -0.446977", \
                  "0.0319943, -0.034424, -0.102796, -0.167408, -0.232269, -0.296849, -0.362916, -0.431975", \
                  "0.0557856, -0.0118721, -0.0802579, -0.145118, -0.210591, -0.276091, -0.343432, -0.414344", \
                  "0.0767543, 0.00851137, -0.059995, -0.124972, -0.190733, -0.256666, -0.324759, -0.396688", \
                  "0.0993745, 0.0313043, -0.0372993, -0.102566, -0.168509, -0.234755, -0.303397, -0.376158", \
                  "0.120093, 0.0527742, -0.0156538, -0.0809452, -0.147095, -0.213594, -0.282569, -0.355816", \
                  "0.130151, 0.063413, -0.004704, -0.0699161, -0.136014, -0.20262, -0.271763, -0.345239", \
                  "0.138527, 0.0724847, 0.00475344, -0.0601977, -0.126187, -0.192787, -0.262028, -0.33567");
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
          values ("0.300428, 0.377236, 1.59909", \
                  "0.341557, 0.41841, 1.64017", \
                  "0.388004, 0.46486, 1.68659", \
                  "0.451273, 0.528137, 1.7498", \
                  "0.524095, 0.600952, 1.82262");
        }
        rise_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00935082, 0.174876");
          values ("0.0333779, 0.119187, 1.85057", \
                  "0.0334538, 0.119131, 1.85057", \
                  "0.0337476, 0.11927, 1.85057", \
                  "0.0335696, 0.119289, 1.85057", \
                  "0.0339038, 0.119365, 1.85056");
        }
        cell_fall ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00935082, 0.174876");
          values ("0.347222, 0.403038, 0.951045", \
                  "0.387716, 0.443394, 0.991465", \
                  "0.432651, 0.488428, 1.03646", \
                  "0.493495, 0.549206, 1.09724", \
                  "0.561874, 0.617596, 1.16566");
        }
        fall_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00935082, 0.174876");
          values ("0.0302722, 0.0699497, 0.748683", \
                  "0.031049, 0.069901, 0.748683", \
                  "0.0308835, 0.0699198, 0.748684", \
                  "0.0310015, 0.0699223, 0.748667", \
                  "0.030952, 0.0699866, 0.748661");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall ("delay_3x3") {
          index_1 ("0.01, 0.122474, 1.5");
          index_2 ("0.0005, 0.00935082, 0.174876");
          values ("0.159799, 0.220126, 0.766971", \
                  "0.208127, 0.268413, 0.815364", \
                  "0.691141, 0.782021, 1.33839");
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.01, 0.122474, 1.5");
          index_2 ("0.0005, 0.00935082, 0.174876");
          values ("0.0324741, 0.0760135, 0.746415", \
                  "0.0325182, 0.0759715, 0.746432", \
                  "0.0621913, 0.108595, 0.747169");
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
