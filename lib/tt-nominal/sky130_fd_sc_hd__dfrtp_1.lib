/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261220T032744Z-912b5152b7ba of config tt-nominal. Do not edit. */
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
        rise_constraint ("constraint_11x9") {
          index_1 ("0.01, 0.07125, 0.1325, 0.1938, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("0.076785, 0.116429, 0.148179, 0.171679, 0.190179, 0.219429, 0.240179, 0.255679, 0.267679", \
                  "0.053243, 0.0938745, 0.124874, 0.147624, 0.167124, 0.196124, 0.216874, 0.231374, 0.242874", \
                  "0.0362623, 0.0776313, 0.107131, 0.129881, 0.147631, 0.175131, 0.195631, 0.210381, 0.221131", \
                  "0.0261555, 0.0667621, 0.0960121, 0.117262, 0.134762, 0.161512, 0.181012, 0.195512, 0.205762", \
                  "0.0189353, 0.0595294, 0.0877794, 0.108779, 0.125279, 0.151779, 0.170279, 0.183779, 0.194279", \
                  "0.00860709, 0.0481763, 0.0769263, 0.0974263, 0.113926, 0.138426, 0.156426, 0.169176, 0.178676", \
                  "0.00182814, 0.0413724, 0.0698724, 0.0898724, 0.105872, 0.130622, 0.148122, 0.159622, 0.169122", \
                  "-0.00577686, 0.0329698, 0.0604698, 0.0809698, 0.0964698, 0.12022, 0.13672, 0.14922, 0.15772", \
                  "-0.00747056, 0.0302507, 0.0570007, 0.0772507, 0.0925007, 0.115751, 0.132251, 0.143751, 0.152251", \
                  "-0.00722435, 0.0304715, 0.0569715, 0.0767215, 0.0922215, 0.115971, 0.131721, 0.143221, 0.150721", \
                  "-0.00393457, 0.0324858, 0.0597358, 0.0792358, 0.0947358, 0.117486, 0.132986, 0.144736, 0.151986");
        }
        fall_constraint ("constraint_10x8") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("0.11263, 0.224274, 0.281024, 0.334274, 0.431774, 0.517274, 0.595774, 0.668274", \
                  "0.0911479, 0.203779, 0.260029, 0.313029, 0.409279, 0.494779, 0.572279, 0.644779", \
                  "0.0739299, 0.186549, 0.242049, 0.294049, 0.390299, 0.475799, 0.552299, 0.624799", \
                  "0.0467207, 0.158065, 0.212815, 0.264065, 0.359565, 0.444315, 0.521815, 0.593315", \
                  "0.0264242, 0.136993, 0.191493, 0.241993, 0.337243, 0.421243, 0.498493, 0.569993", \
                  "0.00985417, 0.120398, 0.173898, 0.224398, 0.319148, 0.403148, 0.479898, 0.551398", \
                  "-0.0163757, 0.095121, 0.147871, 0.198371, 0.291621, 0.375121, 0.451871, 0.523371", \
                  "-0.0343262, 0.0771451, 0.129145, 0.178645, 0.272145, 0.354895, 0.431395, 0.502645", \
                  "-0.048115, 0.0638308, 0.115831, 0.164831, 0.257331, 0.339831, 0.416081, 0.486831", \
                  "-0.0573047, 0.0538657, 0.105866, 0.154616, 0.247116, 0.329366, 0.404866, 0.475616");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_10x9") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("-0.0373763, -0.0777324, -0.104482, -0.123982, -0.138482, -0.159982, -0.174232, -0.183232, -0.188482", \
                  "-0.019347, -0.0607155, -0.0864655, -0.104965, -0.119965, -0.140465, -0.154215, -0.163215, -0.168215", \
                  "-0.00792882, -0.0485598, -0.0743098, -0.0923098, -0.10681, -0.12706, -0.14056, -0.14931, -0.15431", \
                  "0.00574707, -0.0334088, -0.0594088, -0.0774088, -0.0909088, -0.111409, -0.124159, -0.132659, -0.138159", \
                  "0.0148126, -0.0238682, -0.0493682, -0.0673682, -0.0813682, -0.101368, -0.114118, -0.123118, -0.127368", \
                  "0.0207292, -0.0177266, -0.0427266, -0.0612266, -0.0747266, -0.0947266, -0.107477, -0.115977, -0.120977", \
                  "0.027323, -0.0099303, -0.0356803, -0.0534303, -0.0676803, -0.0869303, -0.10018, -0.10818, -0.11368", \
                  "0.0295078, -0.0070209, -0.0325209, -0.0512709, -0.0647709, -0.0845209, -0.0972709, -0.105771, -0.110771", \
                  "0.0284076, -0.00764654, -0.0333965, -0.0516465, -0.0651465, -0.0853965, -0.0981465, -0.106647, -0.111647", \
                  "0.0249121, -0.0114175, -0.0361675, -0.0544175, -0.0681675, -0.0881675, -0.101417, -0.109417, -0.114417");
        }
        fall_constraint ("constraint_10x9") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("-0.0270266, -0.0803826, -0.134633, -0.182133, -0.224633, -0.298633, -0.361133, -0.415383, -0.464133", \
                  "-0.00829797, -0.0606665, -0.113666, -0.161916, -0.205416, -0.280416, -0.344666, -0.401166, -0.451666", \
                  "0.0104043, -0.0432267, -0.0962267, -0.144477, -0.187727, -0.264977, -0.332227, -0.390977, -0.445227", \
                  "0.0389941, -0.0159117, -0.0691617, -0.117662, -0.161162, -0.239662, -0.308162, -0.370662, -0.427662", \
                  "0.0599333, 0.00450245, -0.0487476, -0.0972476, -0.141248, -0.220498, -0.289748, -0.352248, -0.411248", \
                  "0.0770729, 0.0206171, -0.0326329, -0.0816329, -0.125133, -0.204383, -0.274633, -0.338133, -0.396633", \
                  "0.101423, 0.0451696, -0.00783044, -0.0568304, -0.10058, -0.18008, -0.25058, -0.31508, -0.37458", \
                  "0.118135, 0.0628566, 0.00935659, -0.0391434, -0.0826434, -0.162143, -0.233643, -0.298143, -0.357643", \
                  "0.130481, 0.0751764, 0.0226764, -0.0258236, -0.0700736, -0.149824, -0.220324, -0.284824, -0.345324", \
                  "0.138583, 0.0842534, 0.0320034, -0.0164966, -0.0604966, -0.140247, -0.210747, -0.275247, -0.335747");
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
