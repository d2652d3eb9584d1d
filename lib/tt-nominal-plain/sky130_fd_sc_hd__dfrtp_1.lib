/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261221T044930Z-3274299a1e90 of config tt-nominal-plain. Do not edit. */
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
  lu_table_template ("constraint_7x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template ("constraint_8x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template ("constraint_9x8") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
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
          index_1 ("0.01, 0.04844, 0.09806, 0.1433, 0.2027, 0.3317, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.05455, 0.1068, 0.2173, 0.346, 0.5, 0.7154, 1.013, 1.243, 1.5");
          values ("0.0423809, 0.0573855, 0.0723531, 0.0953004, 0.113445, 0.128973, 0.143257, 0.154272, 0.158365, 0.159545", \
                  "0.0294005, 0.0443842, 0.0591152, 0.0813862, 0.0992223, 0.11402, 0.127946, 0.13871, 0.142586, 0.143568", \
                  "0.021912, 0.0369037, 0.0508127, 0.0714297, 0.0876648, 0.101555, 0.114288, 0.12404, 0.127335, 0.128012", \
                  "0.0181141, 0.0327914, 0.0464635, 0.0661701, 0.0816593, 0.0947101, 0.106574, 0.115455, 0.118243, 0.118248", \
                  "0.0149559, 0.0295361, 0.0428301, 0.0619055, 0.0769006, 0.0892632, 0.100388, 0.1084, 0.110679, 0.110222", \
                  "0.0116975, 0.0260015, 0.0388881, 0.0572284, 0.0714178, 0.0830384, 0.0933774, 0.100466, 0.102036, 0.100923", \
                  "0.011353, 0.0254372, 0.0379675, 0.0559037, 0.0693323, 0.0804057, 0.0900482, 0.0964676, 0.0976435, 0.0961126", \
                  "0.0145015, 0.0282558, 0.0405019, 0.0580085, 0.0710486, 0.0815809, 0.0907248, 0.0965998, 0.0974695, 0.0956605", \
                  "0.0230539, 0.0365976, 0.0484535, 0.0655389, 0.0781087, 0.0881659, 0.096764, 0.10208, 0.102647, 0.100596", \
                  "0.0441352, 0.0573431, 0.0688803, 0.0856475, 0.0977446, 0.107294, 0.115268, 0.119918, 0.120119, 0.117783");
        }
        fall_constraint ("constraint_9x8") {
          index_1 ("0.01, 0.04903, 0.1044, 0.2134, 0.3422, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.1554, 0.3174, 0.5, 0.6922, 0.9143, 1.177, 1.5");
          values ("0.0842832, 0.150799, 0.221994, 0.289351, 0.350444, 0.413014, 0.479429, 0.55313", \
                  "0.0698332, 0.136367, 0.207789, 0.274809, 0.33572, 0.398319, 0.464778, 0.538602", \
                  "0.0566853, 0.123346, 0.194297, 0.26092, 0.321755, 0.384329, 0.450949, 0.525072", \
                  "0.039988, 0.106895, 0.177077, 0.243613, 0.304475, 0.367336, 0.43447, 0.509447", \
                  "0.0276201, 0.0945221, 0.163997, 0.230339, 0.291205, 0.354182, 0.421689, 0.497202", \
                  "0.0177058, 0.0846908, 0.153393, 0.219518, 0.280312, 0.343408, 0.411122, 0.486994", \
                  "0.00978199, 0.0770227, 0.145168, 0.210962, 0.271613, 0.33469, 0.402506, 0.478664", \
                  "0.0049446, 0.072431, 0.140093, 0.20562, 0.266165, 0.329151, 0.396976, 0.473283", \
                  "0.00792058, 0.0752253, 0.142365, 0.207678, 0.267942, 0.330842, 0.39878, 0.47517");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_7x9") {
          index_1 ("0.01, 0.05974, 0.1329, 0.2883, 0.5, 0.839, 1.5");
          index_2 ("0.01, 0.05303, 0.1049, 0.2142, 0.343, 0.5, 0.7075, 1, 1.5");
          values ("-0.0218445, -0.0363004, -0.0498203, -0.0681957, -0.0816914, -0.0919701, -0.0994483, -0.102558, -0.0959828", \
                  "-0.012544, -0.0268099, -0.0398402, -0.0570008, -0.0699072, -0.0797903, -0.086952, -0.0900689, -0.0838083", \
                  "-0.00698812, -0.0210492, -0.0336955, -0.0502333, -0.0625903, -0.0721133, -0.0790535, -0.0820666, -0.0759925", \
                  "-0.003213, -0.0167716, -0.0290332, -0.045253, -0.0571704, -0.0663576, -0.073118, -0.0760825, -0.0702565", \
                  "-0.00471478, -0.0179014, -0.0298974, -0.0459787, -0.0576357, -0.0666106, -0.0732374, -0.0762094, -0.0706656", \
                  "-0.014309, -0.0271589, -0.0388231, -0.054685, -0.0662118, -0.0750249, -0.0814998, -0.0844601, -0.0792347", \
                  "-0.0444929, -0.0570726, -0.0682901, -0.0841615, -0.0953369, -0.103914, -0.110169, -0.112964, -0.10788");
        }
        fall_constraint ("constraint_8x9") {
          index_1 ("0.01, 0.06656, 0.1412, 0.2997, 0.5, 0.713, 1.009, 1.5");
          index_2 ("0.01, 0.1099, 0.2222, 0.3505, 0.5, 0.7281, 1.034, 1.25, 1.5");
          values ("-0.0357002, -0.0809266, -0.129454, -0.17478, -0.219372, -0.27754, -0.343236, -0.385182, -0.430422", \
                  "-0.0196284, -0.064661, -0.113399, -0.160016, -0.206459, -0.267316, -0.337773, -0.382034, -0.429662", \
                  "-0.00593712, -0.0511463, -0.10009, -0.146731, -0.194123, -0.2566, -0.329548, -0.376, -0.426302", \
                  "0.013306, -0.0328376, -0.0817174, -0.128603, -0.176374, -0.239986, -0.314658, -0.362459, -0.414184", \
                  "0.0277181, -0.0192842, -0.0678342, -0.114865, -0.162615, -0.226617, -0.30211, -0.350576, -0.403102", \
                  "0.0359905, -0.0110004, -0.0596632, -0.106618, -0.15408, -0.218308, -0.294162, -0.342974, -0.395956", \
                  "0.0405759, -0.00614041, -0.0542422, -0.101241, -0.148753, -0.212835, -0.288838, -0.337879, -0.391198", \
                  "0.0379243, -0.00803727, -0.0551749, -0.101705, -0.149061, -0.212984, -0.288902, -0.338005, -0.391549");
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
