/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261220T184605Z-fda7668682e8 of config tt-nominal. Do not edit. */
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
          values ("0.076489, 0.116744, 0.147948, 0.171375, 0.190197, 0.219431, 0.240381, 0.255873, 0.267366", \
                  "0.0528995, 0.0934661, 0.124629, 0.147991, 0.166701, 0.19556, 0.216291, 0.231465, 0.242732", \
                  "0.0366167, 0.0774006, 0.107264, 0.129593, 0.147585, 0.175448, 0.195477, 0.210242, 0.221096", \
                  "0.0260796, 0.0667174, 0.0957771, 0.117326, 0.134618, 0.161483, 0.180756, 0.194947, 0.205349", \
                  "0.0187293, 0.059138, 0.0877503, 0.108805, 0.125605, 0.151648, 0.170295, 0.18396, 0.193912", \
                  "0.00870932, 0.0486686, 0.0767929, 0.0973355, 0.113602, 0.13863, 0.156417, 0.169301, 0.178549", \
                  "0.00218885, 0.0416534, 0.069532, 0.0898149, 0.105783, 0.130244, 0.147555, 0.16, 0.168833", \
                  "-0.00535311, 0.0333003, 0.0607628, 0.0808875, 0.0965011, 0.120252, 0.136963, 0.148901, 0.157304", \
                  "-0.00796299, 0.0300575, 0.0571998, 0.0772522, 0.0927181, 0.11605, 0.132397, 0.14403, 0.152187", \
                  "-0.00732058, 0.0301508, 0.0570298, 0.077039, 0.0924436, 0.115521, 0.131563, 0.142971, 0.150942", \
                  "-0.00437104, 0.0326508, 0.0592825, 0.0792759, 0.0946537, 0.11753, 0.133394, 0.144619, 0.152446");
        }
        fall_constraint ("constraint_10x8") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("0.112529, 0.224675, 0.281003, 0.334196, 0.431712, 0.517741, 0.595896, 0.66801", \
                  "0.0916189, 0.204015, 0.260276, 0.312942, 0.409544, 0.494911, 0.572641, 0.644585", \
                  "0.0741919, 0.186199, 0.242058, 0.294272, 0.390418, 0.475345, 0.552658, 0.624359", \
                  "0.0465397, 0.157691, 0.212628, 0.264196, 0.359643, 0.444188, 0.521408, 0.593052", \
                  "0.0261612, 0.136925, 0.191267, 0.242326, 0.337127, 0.421383, 0.498442, 0.570084", \
                  "0.00964296, 0.120398, 0.174174, 0.224818, 0.319222, 0.403187, 0.480037, 0.551569", \
                  "-0.0161848, 0.0950874, 0.148058, 0.19805, 0.291653, 0.375115, 0.451722, 0.523103", \
                  "-0.0346507, 0.0769958, 0.129473, 0.179068, 0.271996, 0.355049, 0.431322, 0.502501", \
                  "-0.0479624, 0.0637028, 0.115827, 0.165064, 0.257606, 0.340245, 0.416277, 0.487248", \
                  "-0.057442, 0.0539666, 0.105787, 0.154814, 0.246952, 0.329348, 0.405084, 0.475896");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_10x9") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("-0.0372167, -0.0773403, -0.104239, -0.123714, -0.13862, -0.160266, -0.17428, -0.183218, -0.188383", \
                  "-0.0197816, -0.0602354, -0.0862937, -0.105001, -0.119483, -0.140615, -0.154408, -0.16318, -0.16832", \
                  "-0.00836279, -0.0484525, -0.0741752, -0.0924652, -0.106573, -0.127228, -0.14073, -0.14938, -0.154443", \
                  "0.0058175, -0.0335959, -0.0592148, -0.0772302, -0.0910493, -0.111238, -0.124462, -0.132962, -0.137971", \
                  "0.0146788, -0.0240711, -0.049681, -0.067618, -0.0813365, -0.101323, -0.114407, -0.122841, -0.127837", \
                  "0.0206613, -0.0175997, -0.043205, -0.0611435, -0.0748112, -0.0946988, -0.107708, -0.116111, -0.121113", \
                  "0.0273523, -0.0100715, -0.0356471, -0.0536472, -0.0673123, -0.0871139, -0.100036, -0.108411, -0.113432", \
                  "0.0293818, -0.0074067, -0.0329167, -0.0510215, -0.0647424, -0.0845339, -0.0974269, -0.105784, -0.110828", \
                  "0.0283238, -0.00802574, -0.0334002, -0.051605, -0.0653928, -0.085228, -0.0981144, -0.106466, -0.111518", \
                  "0.0249805, -0.011044, -0.0362106, -0.0544973, -0.0683568, -0.0882749, -0.101174, -0.109524, -0.114584");
        }
        fall_constraint ("constraint_10x9") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("-0.0266847, -0.0806837, -0.13424, -0.181882, -0.224163, -0.298319, -0.360826, -0.41509, -0.464054", \
                  "-0.00786838, -0.0604903, -0.11408, -0.162246, -0.204945, -0.280421, -0.34477, -0.401067, -0.451455", \
                  "0.0100369, -0.0430841, -0.0961743, -0.144593, -0.187917, -0.265113, -0.331777, -0.391199, -0.444891", \
                  "0.0388593, -0.0159214, -0.0688832, -0.117506, -0.160992, -0.239401, -0.308128, -0.370212, -0.42728", \
                  "0.0600438, 0.00434444, -0.048774, -0.0974581, -0.141085, -0.220037, -0.289668, -0.352745, -0.410988", \
                  "0.0766775, 0.0206844, -0.0326412, -0.0813866, -0.125081, -0.204245, -0.274288, -0.337945, -0.396845", \
                  "0.10131, 0.0455672, -0.00795383, -0.0567867, -0.10062, -0.180078, -0.250545, -0.314788, -0.374425", \
                  "0.118248, 0.063134, 0.00969496, -0.0390124, -0.0829158, -0.16255, -0.233211, -0.297727, -0.357695", \
                  "0.130176, 0.0756382, 0.0224834, -0.0259985, -0.0698806, -0.149537, -0.220339, -0.285055, -0.345232", \
                  "0.138426, 0.0844784, 0.0316561, -0.0165324, -0.0603059, -0.139854, -0.210662, -0.27548, -0.335799");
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
