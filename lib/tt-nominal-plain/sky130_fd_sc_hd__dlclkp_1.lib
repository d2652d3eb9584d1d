/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261223T054358Z-dad223da92b6 of config tt-nominal-plain. Do not edit. */
library ("etalon_tt_nominal_plain_sky130_fd_sc_hd__dlclkp_1") {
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
  lu_table_template ("constraint_8x8") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
  }
  lu_table_template ("constraint_9x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template ("delay_8x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  cell ("sky130_fd_sc_hd__dlclkp_1") {
    area : 17.5168;
    clock_gating_integrated_cell : "latch_posedge";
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
    statetable ("CLK GATE", "M0") {
      table : "L L : - : L, L H : - : H, H - : - : N";
    }
    pin ("CLK") {
      direction : input;
      capacitance : 0.0026103;
      rise_capacitance : 0.00263512;
      fall_capacitance : 0.00258548;
      clock : true;
      clock_gate_clock_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("GATE") {
      direction : input;
      capacitance : 0.00124311;
      rise_capacitance : 0.00126746;
      fall_capacitance : 0.00121875;
      clock_gate_enable_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint glitch bound (10 % of swing) */
        rise_constraint ("constraint_9x9") {
          index_1 ("0.01, 0.07417, 0.109, 0.149, 0.2387, 0.3507, 0.5, 0.839, 1.5");
          index_2 ("0.01, 0.07493, 0.1446, 0.2202, 0.3041, 0.5, 0.724, 1.027, 1.5");
          values ("0.0914187, 0.109362, 0.12673, 0.141696, 0.155067, 0.177715, 0.194754, 0.209238, 0.21971", \
                  "0.0713632, 0.0893837, 0.106884, 0.121977, 0.135404, 0.157892, 0.174635, 0.18864, 0.198635", \
                  "0.0658967, 0.0839562, 0.101147, 0.116092, 0.129269, 0.151458, 0.168053, 0.181688, 0.191147", \
                  "0.0637027, 0.0814972, 0.0984009, 0.11316, 0.125919, 0.14775, 0.163966, 0.177235, 0.186178", \
                  "0.0651554, 0.0827877, 0.0989857, 0.113011, 0.125587, 0.146717, 0.162348, 0.175103, 0.182989", \
                  "0.0725403, 0.0899632, 0.105818, 0.11935, 0.131227, 0.152394, 0.167527, 0.179625, 0.187124", \
                  "0.0864883, 0.103735, 0.119005, 0.132133, 0.144107, 0.164607, 0.179551, 0.19116, 0.198228", \
                  "0.124343, 0.141314, 0.156176, 0.169237, 0.180831, 0.201273, 0.215606, 0.227484, 0.2341", \
                  "0.207827, 0.224516, 0.239132, 0.25199, 0.263127, 0.282939, 0.297854, 0.309352, 0.315801");
        }
        fall_constraint ("constraint_10x8") {
          index_1 ("0.01, 0.04714, 0.1053, 0.2149, 0.3437, 0.5, 0.7094, 1.003, 1.243, 1.5");
          index_2 ("0.01, 0.07319, 0.1505, 0.3115, 0.5, 0.7445, 1.059, 1.5");
          values ("0.115627, 0.138765, 0.164625, 0.215295, 0.266026, 0.324198, 0.392191, 0.477291", \
                  "0.106333, 0.12947, 0.155327, 0.205902, 0.25664, 0.314264, 0.380117, 0.464492", \
                  "0.0953228, 0.11846, 0.144291, 0.194997, 0.245976, 0.303856, 0.369824, 0.452519", \
                  "0.0819918, 0.105052, 0.130805, 0.181546, 0.232821, 0.29109, 0.357562, 0.440699", \
                  "0.0713839, 0.0945255, 0.120339, 0.171395, 0.222961, 0.28152, 0.348175, 0.43158", \
                  "0.0629777, 0.086467, 0.112464, 0.163669, 0.215381, 0.274152, 0.341084, 0.424763", \
                  "0.056505, 0.0803938, 0.106709, 0.158155, 0.210164, 0.269003, 0.336077, 0.419866", \
                  "0.0532512, 0.0776177, 0.104204, 0.156121, 0.20831, 0.267429, 0.334589, 0.418414", \
                  "0.053824, 0.0785686, 0.105518, 0.157574, 0.209843, 0.269103, 0.336375, 0.420242", \
                  "0.0570139, 0.0819601, 0.108984, 0.161241, 0.213655, 0.27295, 0.340333, 0.42427");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint glitch bound (10 % of swing), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_10x8") {
          index_1 ("0.01, 0.02627, 0.04743, 0.09834, 0.2032, 0.3322, 0.5, 0.839, 1.123, 1.5");
          index_2 ("0.01, 0.1077, 0.2187, 0.3472, 0.5, 0.7189, 1.019, 1.5");
          values ("-0.0390095, -0.0656095, -0.0883095, -0.106509, -0.121609, -0.135809, -0.147009, -0.153009", \
                  "-0.0341098, -0.0609098, -0.0833098, -0.10111, -0.11601, -0.13021, -0.14131, -0.14731", \
                  "-0.0312099, -0.0573099, -0.0787099, -0.0960099, -0.11051, -0.12431, -0.13511, -0.14091", \
                  "-0.0291099, -0.0537099, -0.0732099, -0.0894099, -0.10321, -0.11621, -0.12631, -0.13141", \
                  "-0.0293099, -0.0527099, -0.0703099, -0.0849099, -0.0975099, -0.10961, -0.11891, -0.12311", \
                  "-0.0326099, -0.0553099, -0.0717099, -0.0852099, -0.0969099, -0.10821, -0.11681, -0.12031", \
                  "-0.0392099, -0.0613099, -0.0772099, -0.0897099, -0.10051, -0.11101, -0.11901, -0.12201", \
                  "-0.05691, -0.07821, -0.09361, -0.10531, -0.11491, -0.12421, -0.13121, -0.13351", \
                  "-0.07421, -0.09501, -0.11041, -0.12171, -0.13091, -0.13931, -0.14571, -0.14741", \
                  "-0.09931, -0.11951, -0.13491, -0.14611, -0.15491, -0.16271, -0.16821, -0.16941");
        }
        fall_constraint ("constraint_8x8") {
          index_1 ("0.01, 0.142, 0.2159, 0.3008, 0.5, 0.7156, 1.014, 1.5");
          index_2 ("0.01, 0.1505, 0.3115, 0.5, 0.7446, 1.059, 1.272, 1.5");
          values ("-0.104919, -0.153913, -0.203549, -0.252843, -0.308598, -0.371297, -0.410218, -0.449523", \
                  "-0.0752237, -0.124123, -0.176515, -0.229501, -0.287194, -0.352415, -0.392807, -0.433658", \
                  "-0.0637307, -0.11303, -0.165624, -0.218815, -0.279202, -0.345314, -0.386131, -0.427411", \
                  "-0.0542333, -0.103633, -0.156429, -0.209822, -0.270512, -0.338884, -0.379964, -0.421524", \
                  "-0.0398351, -0.0900349, -0.142932, -0.196228, -0.257321, -0.326511, -0.369503, -0.412028", \
                  "-0.0316345, -0.0827343, -0.135932, -0.189129, -0.250123, -0.319415, -0.362409, -0.405902", \
                  "-0.0274319, -0.0796318, -0.133129, -0.186327, -0.247122, -0.316415, -0.359509, -0.403002", \
                  "-0.0321259, -0.0849257, -0.138523, -0.191621, -0.252216, -0.321409, -0.364502, -0.407428");
        }
      }
    }
    pin ("GCLK") {
      direction : output;
      state_function : "(CLK*M0)";
      max_capacitance : 0.152903;
      clock_gate_out_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_8x7") {
          index_1 ("0.01, 0.122474, 0.1974, 0.282311, 0.4361, 0.650743, 0.9747, 1.5");
          index_2 ("0.0005, 0.00129781, 0.00336862, 0.00874366, 0.0226952, 0.0589081, 0.152903");
          values ("0.061759, 0.069951, 0.0877862, 0.129184, 0.232777, 0.499628, 1.19143", \
                  "0.0899186, 0.0983368, 0.116247, 0.157567, 0.261306, 0.528392, 1.2203", \
                  "0.103379, 0.112153, 0.130423, 0.172057, 0.275893, 0.543065, 1.23506", \
                  "0.115135, 0.124236, 0.142898, 0.184707, 0.288781, 0.55601, 1.24807", \
                  "0.129984, 0.139869, 0.159331, 0.201495, 0.305611, 0.573086, 1.2652", \
                  "0.142459, 0.153517, 0.174243, 0.217057, 0.321062, 0.588834, 1.28098", \
                  "0.151131, 0.16393, 0.186738, 0.230823, 0.334846, 0.602492, 1.29495", \
                  "0.15183, 0.166828, 0.193087, 0.239848, 0.344231, 0.611664, 1.30443");
        }
        rise_transition ("delay_8x7") {
          index_1 ("0.01, 0.122474, 0.1974, 0.282311, 0.4361, 0.650743, 0.9747, 1.5");
          index_2 ("0.0005, 0.00129781, 0.00336862, 0.00874366, 0.0226952, 0.0589081, 0.152903");
          values ("0.0171791, 0.0246019, 0.0453972, 0.100203, 0.245886, 0.625629, 1.61148", \
                  "0.0180821, 0.0259267, 0.0459459, 0.1003, 0.245913, 0.625642, 1.61148", \
                  "0.0195047, 0.0270572, 0.046891, 0.100909, 0.246026, 0.625623, 1.61148", \
                  "0.0210179, 0.0285617, 0.0481111, 0.101507, 0.24635, 0.625639, 1.61148", \
                  "0.0241411, 0.0313306, 0.0501526, 0.102492, 0.246768, 0.625921, 1.61148", \
                  "0.0281346, 0.0351839, 0.0530963, 0.10388, 0.247134, 0.626298, 1.61148", \
                  "0.033126, 0.0406253, 0.0581255, 0.10647, 0.247649, 0.626692, 1.61186", \
                  "0.04013, 0.0487715, 0.0659382, 0.111332, 0.248988, 0.626987, 1.61229");
        }
        cell_fall ("delay_8x7") {
          index_1 ("0.01, 0.122474, 0.1974, 0.282311, 0.4361, 0.650743, 0.9747, 1.5");
          index_2 ("0.0005, 0.00129781, 0.00336862, 0.00874366, 0.0226952, 0.0589081, 0.152903");
          values ("0.0652177, 0.0707103, 0.0813293, 0.102209, 0.148725, 0.265367, 0.567291", \
                  "0.115969, 0.121407, 0.131934, 0.152876, 0.199535, 0.316267, 0.618271", \
                  "0.147175, 0.153141, 0.164227, 0.185553, 0.232353, 0.349133, 0.651162", \
                  "0.177026, 0.183514, 0.195377, 0.217573, 0.265054, 0.381853, 0.683884", \
                  "0.222126, 0.229779, 0.243003, 0.266575, 0.314969, 0.432328, 0.73429", \
                  "0.274405, 0.283246, 0.298386, 0.323937, 0.373456, 0.491154, 0.793397", \
                  "0.340607, 0.350883, 0.36843, 0.396821, 0.448243, 0.566163, 0.868913", \
                  "0.43128, 0.443387, 0.463934, 0.496377, 0.551007, 0.669637, 0.972047");
        }
        fall_transition ("delay_8x7") {
          index_1 ("0.01, 0.122474, 0.1974, 0.282311, 0.4361, 0.650743, 0.9747, 1.5");
          index_2 ("0.0005, 0.00129781, 0.00336862, 0.00874366, 0.0226952, 0.0589081, 0.152903");
          values ("0.0125239, 0.0157242, 0.0242124, 0.0455238, 0.101997, 0.253632, 0.650494", \
                  "0.01242, 0.0159297, 0.0244211, 0.0456498, 0.101944, 0.253621, 0.650488", \
                  "0.0147355, 0.0176588, 0.0258956, 0.0464393, 0.102249, 0.253605, 0.650512", \
                  "0.0171022, 0.0202082, 0.0280919, 0.0482566, 0.103153, 0.253766, 0.650506", \
                  "0.0204955, 0.0242132, 0.031905, 0.0512371, 0.105105, 0.254553, 0.65057", \
                  "0.0249254, 0.0292586, 0.0368961, 0.0552574, 0.107416, 0.255702, 0.65109", \
                  "0.0304341, 0.0355639, 0.0437298, 0.0613417, 0.110808, 0.256848, 0.651981", \
                  "0.0379902, 0.0433928, 0.0527688, 0.0704514, 0.116851, 0.258684, 0.653065");
        }
      }
    }
    pin ("M0") {
      direction : internal;
      internal_node : "M0";
      related_ground_pin : "VGND";
    }
  }
}
