/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261221T044232Z-3595e27257c1 of config tt-nominal. Do not edit. */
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
  lu_table_template ("constraint_10x8") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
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
          values ("0.0727008, 0.106067, 0.135758, 0.160666, 0.183342, 0.208581, 0.232274, 0.244278, 0.254508", \
                  "0.045769, 0.0793684, 0.108756, 0.133573, 0.155866, 0.180649, 0.203895, 0.215592, 0.225595", \
                  "0.0274203, 0.0610601, 0.0890809, 0.112408, 0.133497, 0.157001, 0.179108, 0.190209, 0.199685", \
                  "0.0155214, 0.04891, 0.0761367, 0.0985809, 0.118525, 0.140849, 0.161643, 0.172053, 0.180803", \
                  "0.00667085, 0.0396369, 0.0664135, 0.0883449, 0.107728, 0.129136, 0.148947, 0.158719, 0.166778", \
                  "-0.000395607, 0.0321121, 0.0584859, 0.0801023, 0.0989988, 0.119821, 0.13896, 0.14831, 0.155901", \
                  "-0.006664, 0.0253063, 0.0511668, 0.0725229, 0.091002, 0.111188, 0.129658, 0.138619, 0.14583", \
                  "-0.00973859, 0.0215685, 0.0470244, 0.0681558, 0.0861724, 0.105913, 0.12368, 0.132298, 0.139172", \
                  "-0.00610167, 0.0243137, 0.0492067, 0.0701248, 0.0878291, 0.106809, 0.123879, 0.132035, 0.138477");
        }
        fall_constraint ("constraint_9x9") {
          index_1 ("0.01, 0.1074, 0.2182, 0.3468, 0.5, 0.7176, 1.017, 1.24, 1.5");
          index_2 ("0.01, 0.1661, 0.3292, 0.5, 0.6097, 0.7253, 0.9656, 1.223, 1.5");
          values ("0.109911, 0.180685, 0.25694, 0.331107, 0.374843, 0.417732, 0.499606, 0.57893, 0.657069", \
                  "0.0779354, 0.148762, 0.225039, 0.298177, 0.341391, 0.383782, 0.464853, 0.54367, 0.621636", \
                  "0.0513041, 0.121639, 0.197009, 0.269331, 0.312227, 0.354409, 0.435133, 0.513783, 0.591771", \
                  "0.029088, 0.0993595, 0.173967, 0.245501, 0.288073, 0.329969, 0.410411, 0.489014, 0.567064", \
                  "0.00873323, 0.0794189, 0.153191, 0.224035, 0.266364, 0.308117, 0.388216, 0.46657, 0.544532", \
                  "-0.0130616, 0.0584003, 0.131473, 0.201507, 0.243477, 0.284966, 0.364704, 0.442859, 0.520714", \
                  "-0.0338621, 0.038155, 0.110748, 0.180108, 0.221734, 0.262894, 0.342116, 0.419899, 0.497528", \
                  "-0.0445377, 0.0275693, 0.0998874, 0.168844, 0.210277, 0.251313, 0.330216, 0.407739, 0.48518", \
                  "-0.0532268, 0.0188248, 0.0907962, 0.1594, 0.200637, 0.241469, 0.320094, 0.397389, 0.474634");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_9x9") {
          index_1 ("0.01, 0.05226, 0.1023, 0.21, 0.339, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.107, 0.2175, 0.3462, 0.5, 0.7159, 1.014, 1.237, 1.5");
          values ("-0.0321677, -0.0649099, -0.0904803, -0.111207, -0.129041, -0.146177, -0.16063, -0.166737, -0.170248", \
                  "-0.0196434, -0.0526064, -0.0776614, -0.097883, -0.115252, -0.132252, -0.146654, -0.15283, -0.156412", \
                  "-0.00891743, -0.0417091, -0.0663613, -0.0860854, -0.103116, -0.119798, -0.134054, -0.140232, -0.143912", \
                  "0.00517311, -0.0269126, -0.0514071, -0.0708042, -0.0874667, -0.103742, -0.117746, -0.123863, -0.127594", \
                  "0.0153162, -0.016182, -0.0405509, -0.0598361, -0.076353, -0.0924638, -0.106347, -0.112449, -0.116232", \
                  "0.0229138, -0.00791886, -0.032272, -0.0515385, -0.0679693, -0.0839817, -0.097797, -0.103902, -0.107737", \
                  "0.0280289, -0.00239729, -0.0265391, -0.0458586, -0.0622753, -0.0782362, -0.0920172, -0.0981387, -0.102035", \
                  "0.0295796, -0.000200095, -0.0241894, -0.0436014, -0.0600882, -0.0760535, -0.0898078, -0.0959461, -0.0999052", \
                  "0.0233699, -0.00572731, -0.0294021, -0.0489533, -0.0655832, -0.0816445, -0.0954264, -0.101585, -0.105598");
        }
        fall_constraint ("constraint_10x8") {
          index_1 ("0.01, 0.07484, 0.1454, 0.2202, 0.3052, 0.5, 0.7269, 1.032, 1.247, 1.5");
          index_2 ("0.01, 0.1574, 0.3196, 0.5, 0.6979, 0.9237, 1.186, 1.5");
          values ("-0.035713, -0.102228, -0.172183, -0.237534, -0.299216, -0.361141, -0.425272, -0.493753", \
                  "-0.0160727, -0.08143, -0.151559, -0.217825, -0.280447, -0.343634, -0.409305, -0.48004", \
                  "0.00237187, -0.0628326, -0.132644, -0.199494, -0.263233, -0.327912, -0.395465, -0.4687", \
                  "0.0188513, -0.0471335, -0.116852, -0.183786, -0.247971, -0.313425, -0.382076, -0.45679", \
                  "0.0337177, -0.0331067, -0.102696, -0.169872, -0.234373, -0.30028, -0.369656, -0.445409", \
                  "0.0597347, -0.00830384, -0.0778001, -0.144978, -0.209803, -0.276298, -0.34652, -0.423384", \
                  "0.0802899, 0.0119882, -0.0575416, -0.124854, -0.189749, -0.256455, -0.327097, -0.404673", \
                  "0.0984899, 0.0305833, -0.0386466, -0.106002, -0.170951, -0.237729, -0.308565, -0.386481", \
                  "0.106967, 0.0395646, -0.0294293, -0.0966137, -0.161532, -0.228385, -0.299262, -0.377313", \
                  "0.113542, 0.0467134, -0.0219084, -0.088835, -0.153649, -0.220506, -0.291376, -0.36956");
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
        cell_rise ("delay_3x3") {
          index_1 ("0.01, 0.122474, 1.5");
          index_2 ("0.0005, 0.0165315, 0.54658");
          values ("0.302411, 0.34143, 1.32167", \
                  "0.342922, 0.382034, 1.36217", \
                  "0.515818, 0.554818, 1.53486");
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.01, 0.122474, 1.5");
          index_2 ("0.0005, 0.0165315, 0.54658");
          values ("0.0264826, 0.0629465, 1.44678", \
                  "0.0259343, 0.0627641, 1.44678", \
                  "0.0266282, 0.0628684, 1.44678");
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.01, 0.122474, 1.5");
          index_2 ("0.0005, 0.0165315, 0.54658");
          values ("0.324757, 0.358327, 0.807251", \
                  "0.36511, 0.398602, 0.847628", \
                  "0.52945, 0.563033, 1.01203");
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.01, 0.122474, 1.5");
          index_2 ("0.0005, 0.0165315, 0.54658");
          values ("0.0273434, 0.0478591, 0.588894", \
                  "0.0279054, 0.0478201, 0.588894", \
                  "0.0272416, 0.0479138, 0.58888");
        }
      }
    }
  }
}
