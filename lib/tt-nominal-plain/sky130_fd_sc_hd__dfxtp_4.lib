/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261223T054358Z-dad223da92b6 of config tt-nominal-plain. Do not edit. */
library ("etalon_tt_nominal_plain_sky130_fd_sc_hd__dfxtp_4") {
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
  lu_table_template ("constraint_11x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template ("constraint_14x10") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  lu_table_template ("constraint_7x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template ("delay_7x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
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
      capacitance : 0.00125583;
      rise_capacitance : 0.00132597;
      fall_capacitance : 0.00118568;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00101824;
      rise_capacitance : 0.00107782;
      fall_capacitance : 0.000958656;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_10x10") {
          index_1 ("0.01, 0.04983, 0.09752, 0.1434, 0.2018, 0.3308, 0.5, 0.839, 1.12, 1.5");
          index_2 ("0.01, 0.05376, 0.1061, 0.2162, 0.3449, 0.5, 0.7126, 1.009, 1.235, 1.5");
          values ("0.0342241, 0.048839, 0.0638736, 0.0859899, 0.103445, 0.117814, 0.130441, 0.13978, 0.142655, 0.142601", \
                  "0.0239176, 0.0386764, 0.052935, 0.0735504, 0.0900871, 0.103732, 0.115898, 0.124826, 0.127488, 0.127168", \
                  "0.0179121, 0.0325525, 0.0463579, 0.0656959, 0.0809045, 0.0935273, 0.104559, 0.112468, 0.114531, 0.113758", \
                  "0.0144027, 0.0288429, 0.0423027, 0.0610176, 0.0756788, 0.0876826, 0.0979807, 0.105043, 0.106615, 0.105337", \
                  "0.0116055, 0.0258764, 0.0389708, 0.0573292, 0.0714723, 0.0829955, 0.0928724, 0.099372, 0.100465, 0.0987636", \
                  "0.0086948, 0.0227, 0.0355082, 0.053152, 0.0667028, 0.0776507, 0.0868573, 0.0927006, 0.0934111, 0.0912157", \
                  "0.00875431, 0.0225072, 0.0349479, 0.0524298, 0.0653641, 0.0758153, 0.0845966, 0.0899523, 0.090413, 0.0879801", \
                  "0.0158522, 0.02922, 0.0413295, 0.0582288, 0.0707146, 0.0806717, 0.0888499, 0.0937224, 0.0938965, 0.0913295", \
                  "0.0258793, 0.0391113, 0.0507985, 0.0676099, 0.0797165, 0.0894274, 0.0972975, 0.101829, 0.101894, 0.0992528", \
                  "0.0427626, 0.0557295, 0.067487, 0.0838377, 0.0957744, 0.105273, 0.11272, 0.116932, 0.116847, 0.114112");
        }
        fall_constraint ("constraint_11x9") {
          index_1 ("0.01, 0.04986, 0.1047, 0.1514, 0.2138, 0.3427, 0.5, 0.7075, 1, 1.233, 1.5");
          index_2 ("0.01, 0.08392, 0.1549, 0.3167, 0.5, 0.6906, 0.9117, 1.175, 1.5");
          values ("0.0813416, 0.11425, 0.147572, 0.218444, 0.285214, 0.345122, 0.406635, 0.472254, 0.545493", \
                  "0.0668266, 0.0998366, 0.133228, 0.204023, 0.270489, 0.330242, 0.391763, 0.4575, 0.530803", \
                  "0.0537464, 0.086535, 0.12019, 0.19059, 0.256775, 0.316479, 0.378115, 0.444097, 0.517729", \
                  "0.0455456, 0.0784389, 0.112027, 0.18217, 0.248384, 0.308081, 0.369873, 0.436184, 0.510311", \
                  "0.0369011, 0.0699511, 0.103559, 0.173283, 0.239359, 0.299176, 0.361169, 0.427757, 0.502374", \
                  "0.0243015, 0.0574882, 0.0909103, 0.159954, 0.225935, 0.285747, 0.347882, 0.414883, 0.490113", \
                  "0.0141343, 0.0476703, 0.0809024, 0.149253, 0.214951, 0.274722, 0.336998, 0.404265, 0.479897", \
                  "0.00591802, 0.0398588, 0.073063, 0.140757, 0.206188, 0.2658, 0.328079, 0.395462, 0.471375", \
                  "0.000887146, 0.035157, 0.0682249, 0.135502, 0.200697, 0.260094, 0.322349, 0.389766, 0.465834", \
                  "0.000760711, 0.0349391, 0.0679036, 0.134985, 0.200092, 0.259444, 0.32162, 0.389042, 0.465195", \
                  "0.00365521, 0.0377174, 0.0705616, 0.137358, 0.20232, 0.261555, 0.32369, 0.391167, 0.467376");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_7x9") {
          index_1 ("0.01, 0.05882, 0.1329, 0.2883, 0.5, 0.839, 1.5");
          index_2 ("0.01, 0.05273, 0.1048, 0.2141, 0.3429, 0.5, 0.7075, 1, 1.5");
          values ("-0.0210251, -0.0353175, -0.0487191, -0.0667381, -0.0799577, -0.0897812, -0.0967415, -0.0993127, -0.0918668", \
                  "-0.0116026, -0.025803, -0.0387109, -0.0556327, -0.0682256, -0.0776594, -0.0843703, -0.0869021, -0.0798565", \
                  "-0.00591134, -0.0197954, -0.0323216, -0.0486743, -0.0607202, -0.0699139, -0.0764477, -0.0789706, -0.0721209", \
                  "-0.00193999, -0.0153885, -0.0276274, -0.0435655, -0.0552397, -0.0641419, -0.0705188, -0.0730545, -0.0665481", \
                  "-0.00331381, -0.0164419, -0.0283966, -0.0441872, -0.0556439, -0.0643548, -0.07065, -0.0732135, -0.0670577", \
                  "-0.0128381, -0.0255242, -0.0372416, -0.0529251, -0.0641823, -0.0727429, -0.0789412, -0.0814885, -0.075711", \
                  "-0.0430412, -0.0553642, -0.0666047, -0.0823089, -0.0933036, -0.101654, -0.107662, -0.110143, -0.104559");
        }
        fall_constraint ("constraint_14x10") {
          index_1 ("0.01, 0.02549, 0.03118, 0.03688, 0.06611, 0.1007, 0.1411, 0.2089, 0.2996, 0.5, 0.7126, 1.009, 1.232, 1.5");
          index_2 ("0.01, 0.09016, 0.1477, 0.2274, 0.308, 0.5, 0.7345, 1.044, 1.253, 1.5");
          values ("-0.0406667, -0.07661, -0.103698, -0.138431, -0.169209, -0.23134, -0.295199, -0.366943, -0.410735, -0.459073", \
                  "-0.0357876, -0.0715114, -0.0988976, -0.133495, -0.164204, -0.22677, -0.29118, -0.363852, -0.40825, -0.456141", \
                  "-0.0336493, -0.069782, -0.0971159, -0.13163, -0.162491, -0.225193, -0.289602, -0.362606, -0.407058, -0.455338", \
                  "-0.0320107, -0.0680521, -0.0951548, -0.129948, -0.160918, -0.223777, -0.288444, -0.361589, -0.405854, -0.455012", \
                  "-0.0242223, -0.0598823, -0.0870124, -0.12187, -0.152931, -0.216331, -0.281626, -0.355935, -0.401159, -0.450842", \
                  "-0.016492, -0.0523428, -0.0792362, -0.114015, -0.144904, -0.208696, -0.274713, -0.350197, -0.396195, -0.446942", \
                  "-0.00992599, -0.0458337, -0.0727126, -0.1073, -0.138206, -0.202133, -0.268679, -0.345017, -0.391559, -0.442993", \
                  "-0.000427051, -0.0366449, -0.0633902, -0.0978748, -0.128812, -0.192644, -0.259473, -0.33644, -0.383578, -0.435674", \
                  "0.0093098, -0.0273574, -0.0539657, -0.088264, -0.119266, -0.183226, -0.250482, -0.327994, -0.375494, -0.428094", \
                  "0.0235605, -0.0139609, -0.040673, -0.0745392, -0.105513, -0.169389, -0.2369, -0.315103, -0.363141, -0.416336", \
                  "0.0316864, -0.00604216, -0.0327493, -0.0666273, -0.0974248, -0.161343, -0.228889, -0.307471, -0.355864, -0.409491", \
                  "0.035835, -0.00156936, -0.0282529, -0.0619082, -0.0926772, -0.156644, -0.224256, -0.303083, -0.351698, -0.405736", \
                  "0.0355178, -0.00170703, -0.028232, -0.0616884, -0.0923447, -0.156398, -0.224044, -0.302945, -0.35171, -0.405896", \
                  "0.0322751, -0.00479084, -0.0310056, -0.064199, -0.0947379, -0.158755, -0.226486, -0.305501, -0.354397, -0.408787");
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
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160479, 0.00515068, 0.0165315, 0.053059, 0.170297, 0.54658");
          values ("0.199237, 0.203315, 0.213325, 0.23784, 0.306897, 0.523779, 1.21639", \
                  "0.203889, 0.207926, 0.217889, 0.242487, 0.311476, 0.528377, 1.22105", \
                  "0.214658, 0.21867, 0.228684, 0.253206, 0.322355, 0.539124, 1.23184", \
                  "0.235244, 0.239233, 0.249245, 0.273771, 0.342906, 0.559726, 1.25243", \
                  "0.263671, 0.267609, 0.277608, 0.302161, 0.371278, 0.588132, 1.28089", \
                  "0.295879, 0.299906, 0.309925, 0.334496, 0.403607, 0.62046, 1.31327", \
                  "0.318205, 0.322183, 0.332207, 0.356783, 0.425913, 0.642762, 1.3356");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160479, 0.00515068, 0.0165315, 0.053059, 0.170297, 0.54658");
          values ("0.0166727, 0.0192292, 0.0277194, 0.0549297, 0.14794, 0.454713, 1.44134", \
                  "0.0170549, 0.0191792, 0.0277404, 0.0549193, 0.147839, 0.454714, 1.44134", \
                  "0.0165481, 0.0191949, 0.0277415, 0.0549159, 0.147855, 0.454739, 1.44133", \
                  "0.0169772, 0.0193167, 0.0277006, 0.0549013, 0.147844, 0.454712, 1.44134", \
                  "0.0165884, 0.019218, 0.0277466, 0.0548676, 0.14794, 0.454721, 1.44134", \
                  "0.0171185, 0.0193927, 0.0277462, 0.0548938, 0.147943, 0.454718, 1.44134", \
                  "0.016432, 0.0193704, 0.0277643, 0.0549296, 0.147948, 0.454744, 1.44134");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160479, 0.00515068, 0.0165315, 0.053059, 0.170297, 0.54658");
          values ("0.196473, 0.200425, 0.209985, 0.229477, 0.26952, 0.368674, 0.671284", \
                  "0.201094, 0.205016, 0.214499, 0.234092, 0.274042, 0.37334, 0.6758", \
                  "0.21182, 0.215808, 0.225393, 0.244872, 0.284883, 0.384105, 0.686669", \
                  "0.231692, 0.235671, 0.245246, 0.264743, 0.304743, 0.403986, 0.706541", \
                  "0.258115, 0.262106, 0.271672, 0.291156, 0.33116, 0.430355, 0.732955", \
                  "0.286919, 0.290863, 0.300492, 0.319936, 0.359937, 0.459176, 0.761732", \
                  "0.300437, 0.304418, 0.314039, 0.333502, 0.373505, 0.472743, 0.775297");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160479, 0.00515068, 0.0165315, 0.053059, 0.170297, 0.54658");
          values ("0.019011, 0.0211756, 0.0264726, 0.0393248, 0.0746923, 0.19081, 0.584789", \
                  "0.0189653, 0.0211896, 0.0264079, 0.0391205, 0.0747438, 0.19082, 0.584789", \
                  "0.0191656, 0.021211, 0.0265205, 0.0392849, 0.0747077, 0.190892, 0.584775", \
                  "0.0191235, 0.0212733, 0.0264335, 0.0393355, 0.0746637, 0.190886, 0.584784", \
                  "0.0187668, 0.0211163, 0.0264654, 0.0391535, 0.0747827, 0.190913, 0.584768", \
                  "0.0191867, 0.0211806, 0.0265361, 0.0392811, 0.0747215, 0.190882, 0.584785", \
                  "0.019275, 0.0212192, 0.026513, 0.0392915, 0.074678, 0.190894, 0.584776");
        }
      }
    }
  }
}
