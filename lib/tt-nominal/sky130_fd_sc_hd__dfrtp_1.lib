/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261220T232855Z-9e130575f403 of config tt-nominal. Do not edit. */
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
          values ("0.0764538, 0.116787, 0.148013, 0.17145, 0.190278, 0.219509, 0.24049, 0.255981, 0.267517", \
                  "0.0528374, 0.0934285, 0.124621, 0.147993, 0.166702, 0.195576, 0.216323, 0.231511, 0.242785", \
                  "0.0366013, 0.0773899, 0.10726, 0.129595, 0.147594, 0.175472, 0.195543, 0.210282, 0.221149", \
                  "0.0260685, 0.0667148, 0.095771, 0.117323, 0.134623, 0.161493, 0.180779, 0.194978, 0.205379", \
                  "0.0187203, 0.0591281, 0.0877433, 0.108801, 0.125603, 0.151654, 0.170311, 0.183983, 0.193932", \
                  "0.00871511, 0.0486567, 0.0767852, 0.0973294, 0.113601, 0.138629, 0.156426, 0.169313, 0.178564", \
                  "0.00218288, 0.0416458, 0.0695247, 0.0898069, 0.105777, 0.130243, 0.147556, 0.160005, 0.168844", \
                  "-0.00535606, 0.0332963, 0.0607595, 0.0808838, 0.0964977, 0.12025, 0.136961, 0.148903, 0.157312", \
                  "-0.00796671, 0.0300514, 0.0571946, 0.0772461, 0.0927109, 0.116042, 0.132391, 0.144026, 0.152187", \
                  "-0.00732379, 0.0301478, 0.0570272, 0.077036, 0.0924401, 0.115518, 0.131559, 0.142968, 0.15094", \
                  "-0.00436936, 0.0326519, 0.0592833, 0.0792777, 0.0946548, 0.117532, 0.133396, 0.14462, 0.152449");
        }
        fall_constraint ("constraint_10x8") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("0.112584, 0.224724, 0.281052, 0.334244, 0.431765, 0.517803, 0.595949, 0.668066", \
                  "0.09163, 0.204014, 0.260272, 0.312939, 0.409543, 0.494907, 0.572638, 0.644583", \
                  "0.0741894, 0.186198, 0.242055, 0.29427, 0.390416, 0.475342, 0.552655, 0.624357", \
                  "0.0465397, 0.157691, 0.212626, 0.264195, 0.359643, 0.444186, 0.521406, 0.593052", \
                  "0.0261973, 0.136925, 0.191267, 0.242324, 0.337127, 0.421381, 0.498439, 0.570083", \
                  "0.0096413, 0.120396, 0.174175, 0.224816, 0.319221, 0.403185, 0.480034, 0.551569", \
                  "-0.0161846, 0.0950875, 0.148058, 0.19805, 0.291653, 0.375116, 0.451723, 0.523103", \
                  "-0.0346522, 0.0769943, 0.129471, 0.179066, 0.271995, 0.355047, 0.43132, 0.5025", \
                  "-0.0479638, 0.0637014, 0.115826, 0.165062, 0.257604, 0.340243, 0.416275, 0.487248", \
                  "-0.0574406, 0.0539681, 0.105788, 0.154816, 0.246953, 0.329349, 0.405087, 0.475897");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_10x9") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("-0.0372324, -0.0773291, -0.104227, -0.123703, -0.138606, -0.16025, -0.174262, -0.183196, -0.188357", \
                  "-0.0197903, -0.0602315, -0.0862892, -0.104998, -0.11948, -0.140612, -0.15439, -0.163177, -0.168317", \
                  "-0.00835835, -0.0484471, -0.0741716, -0.0924623, -0.10657, -0.127224, -0.140728, -0.149378, -0.15444", \
                  "0.00581915, -0.0335937, -0.0592122, -0.0772284, -0.0910472, -0.111237, -0.124461, -0.132961, -0.13797", \
                  "0.0146802, -0.0240692, -0.0496783, -0.0676156, -0.0813351, -0.101322, -0.114405, -0.122839, -0.127836", \
                  "0.0206609, -0.0175999, -0.0432037, -0.0611418, -0.0748096, -0.0946974, -0.107707, -0.116111, -0.121112", \
                  "0.0273526, -0.0100713, -0.0356468, -0.0536468, -0.0673119, -0.0871134, -0.100036, -0.108411, -0.113432", \
                  "0.0293821, -0.00740651, -0.0329164, -0.0510212, -0.064742, -0.0845336, -0.0974266, -0.105784, -0.110827", \
                  "0.0283241, -0.00802548, -0.0334, -0.0516057, -0.0653926, -0.0852278, -0.0981141, -0.106466, -0.111517", \
                  "0.0249791, -0.0110448, -0.0362114, -0.0544981, -0.0683576, -0.0882757, -0.101175, -0.109525, -0.114585");
        }
        fall_constraint ("constraint_10x9") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("-0.026658, -0.0806088, -0.134162, -0.181756, -0.224081, -0.298128, -0.360563, -0.414606, -0.463575", \
                  "-0.00782867, -0.060406, -0.113971, -0.162117, -0.204789, -0.280202, -0.344448, -0.400637, -0.450934", \
                  "0.0101011, -0.0430003, -0.0960893, -0.144474, -0.187777, -0.264925, -0.331529, -0.390883, -0.444502", \
                  "0.0389302, -0.015851, -0.0688087, -0.117418, -0.160896, -0.239287, -0.307964, -0.370014, -0.427053", \
                  "0.0601241, 0.00442089, -0.0486969, -0.0973738, -0.14099, -0.21992, -0.289531, -0.352583, -0.410792", \
                  "0.0767543, 0.0207612, -0.0325644, -0.0813068, -0.124972, -0.204138, -0.274174, -0.337813, -0.396688", \
                  "0.1014, 0.0456534, -0.00786513, -0.0566939, -0.100527, -0.179975, -0.250429, -0.314658, -0.374275", \
                  "0.118334, 0.0632192, 0.00978319, -0.0389223, -0.0828267, -0.162456, -0.233106, -0.297613, -0.357565", \
                  "0.130273, 0.0757325, 0.0225767, -0.025899, -0.0697802, -0.149445, -0.220227, -0.284923, -0.345132", \
                  "0.138527, 0.0845777, 0.0317559, -0.0164278, -0.0601977, -0.139727, -0.210545, -0.275383, -0.33567");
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
