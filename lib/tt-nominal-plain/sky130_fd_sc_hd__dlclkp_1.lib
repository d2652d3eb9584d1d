/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261220T184605Z-fda7668682e8 of config tt-nominal-plain. Do not edit. */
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
  lu_table_template ("constraint_9x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template ("delay_5x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3");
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
        rise_constraint ("constraint_11x9") {
          index_1 ("0.01, 0.07125, 0.1325, 0.1938, 0.255, 0.3163, 0.3775, 0.4387, 0.5, 1, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("0.0918302, 0.124107, 0.147829, 0.164973, 0.177966, 0.196467, 0.208379, 0.215741, 0.219867", \
                  "0.0718488, 0.104618, 0.128376, 0.145483, 0.158523, 0.176786, 0.18835, 0.195439, 0.199296", \
                  "0.0643271, 0.0967237, 0.119579, 0.136385, 0.148965, 0.166863, 0.177931, 0.184454, 0.187922", \
                  "0.0639067, 0.0956339, 0.117734, 0.13445, 0.146614, 0.163955, 0.174496, 0.180553, 0.183761", \
                  "0.0660868, 0.0972057, 0.11927, 0.135219, 0.147053, 0.164135, 0.174442, 0.180486, 0.18324", \
                  "0.0702568, 0.101043, 0.122748, 0.138518, 0.150571, 0.167089, 0.177248, 0.182862, 0.185438", \
                  "0.0750285, 0.105606, 0.126886, 0.142716, 0.154523, 0.170992, 0.18095, 0.186338, 0.188871", \
                  "0.0805225, 0.110754, 0.132085, 0.147817, 0.159485, 0.175923, 0.185659, 0.190709, 0.193204", \
                  "0.0863496, 0.116743, 0.137608, 0.15279, 0.164571, 0.180956, 0.190443, 0.195787, 0.198224", \
                  "0.144316, 0.173382, 0.193655, 0.208504, 0.220396, 0.236329, 0.245735, 0.250931, 0.253047", \
                  "0.207869, 0.236666, 0.256911, 0.271761, 0.282943, 0.299237, 0.308613, 0.313701, 0.315806");
        }
        fall_constraint ("constraint_10x9") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("0.115415, 0.158525, 0.198302, 0.233726, 0.265937, 0.325497, 0.379992, 0.430191, 0.477291", \
                  "0.100952, 0.144, 0.183834, 0.219209, 0.251373, 0.310439, 0.363225, 0.411981, 0.457893", \
                  "0.0910034, 0.133769, 0.17372, 0.209344, 0.241801, 0.301038, 0.354187, 0.403053, 0.448902", \
                  "0.0773712, 0.120075, 0.16022, 0.195953, 0.228695, 0.288424, 0.341786, 0.391045, 0.43721", \
                  "0.0682359, 0.11123, 0.151063, 0.187354, 0.220193, 0.280027, 0.33386, 0.383252, 0.42944", \
                  "0.0616628, 0.105133, 0.144907, 0.181293, 0.214151, 0.274545, 0.328461, 0.377957, 0.424268", \
                  "0.0538074, 0.0982401, 0.138353, 0.175192, 0.208097, 0.268622, 0.322624, 0.372168, 0.418488", \
                  "0.0509969, 0.0959366, 0.136525, 0.173475, 0.206781, 0.267418, 0.321488, 0.371046, 0.417343", \
                  "0.0514097, 0.097109, 0.138385, 0.174886, 0.207896, 0.268865, 0.323203, 0.372983, 0.419468", \
                  "0.0551883, 0.100684, 0.142102, 0.178889, 0.212163, 0.272745, 0.326645, 0.376347, 0.42309");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint glitch bound (10 % of swing), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_9x9") {
          index_1 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("-0.0390095, -0.0714095, -0.0941095, -0.109809, -0.121509, -0.137309, -0.146409, -0.151209, -0.153009", \
                  "-0.0320099, -0.0640099, -0.0857099, -0.10091, -0.11231, -0.12771, -0.13661, -0.14121, -0.14291", \
                  "-0.0298099, -0.0604099, -0.0810099, -0.0957099, -0.10661, -0.12151, -0.13011, -0.13451, -0.13601", \
                  "-0.0287099, -0.0577099, -0.0766099, -0.0904099, -0.10071, -0.11481, -0.12281, -0.12671, -0.12791", \
                  "-0.0304099, -0.0580099, -0.0750099, -0.0874099, -0.0969099, -0.10991, -0.11731, -0.12081, -0.12151", \
                  "-0.0342099, -0.0611099, -0.0771099, -0.0888099, -0.0976099, -0.10991, -0.11681, -0.12001, -0.12051", \
                  "-0.0392099, -0.0656099, -0.0812099, -0.0922099, -0.10061, -0.11221, -0.11881, -0.12181, -0.12211", \
                  "-0.0665099, -0.0918099, -0.10671, -0.11661, -0.12371, -0.13351, -0.13881, -0.14121, -0.14111", \
                  "-0.09931, -0.12371, -0.13861, -0.14821, -0.15491, -0.16351, -0.16801, -0.16981, -0.16951");
        }
        fall_constraint ("constraint_9x9") {
          index_1 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("-0.104709, -0.147825, -0.187105, -0.221519, -0.252766, -0.309678, -0.360127, -0.406277, -0.449601", \
                  "-0.0768224, -0.119921, -0.159919, -0.197508, -0.230784, -0.289466, -0.341755, -0.389676, -0.434601", \
                  "-0.0590324, -0.102132, -0.14263, -0.180324, -0.21402, -0.276008, -0.330335, -0.379036, -0.424628", \
                  "-0.0476344, -0.0912339, -0.131733, -0.169429, -0.203425, -0.265417, -0.321007, -0.371334, -0.417227", \
                  "-0.0398348, -0.0838348, -0.124833, -0.162331, -0.196228, -0.25852, -0.314112, -0.365104, -0.411956", \
                  "-0.030834, -0.0758341, -0.117133, -0.154631, -0.188528, -0.250623, -0.306317, -0.357409, -0.405202", \
                  "-0.0276317, -0.0734318, -0.115031, -0.152529, -0.186326, -0.248422, -0.304016, -0.355209, -0.403002", \
                  "-0.0283292, -0.0746292, -0.116628, -0.154026, -0.187724, -0.249719, -0.305314, -0.356407, -0.404211", \
                  "-0.0321256, -0.0785261, -0.120624, -0.157922, -0.19162, -0.253515, -0.30901, -0.360202, -0.40737");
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
        cell_rise ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00874366, 0.152903");
          values ("0.061759, 0.129184, 1.19143", \
                  "0.0899186, 0.157567, 1.2203", \
                  "0.115135, 0.184707, 1.24807", \
                  "0.142459, 0.217057, 1.28098", \
                  "0.15183, 0.239848, 1.30443");
        }
        rise_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00874366, 0.152903");
          values ("0.0171791, 0.100203, 1.61148", \
                  "0.0180821, 0.1003, 1.61148", \
                  "0.0210179, 0.101507, 1.61148", \
                  "0.0281346, 0.10388, 1.61148", \
                  "0.04013, 0.111332, 1.61229");
        }
        cell_fall ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00874366, 0.152903");
          values ("0.0652177, 0.102209, 0.567291", \
                  "0.115969, 0.152876, 0.618271", \
                  "0.177026, 0.217573, 0.683884", \
                  "0.274405, 0.323937, 0.793397", \
                  "0.43128, 0.496377, 0.972047");
        }
        fall_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00874366, 0.152903");
          values ("0.0125239, 0.0455238, 0.650494", \
                  "0.01242, 0.0456498, 0.650488", \
                  "0.0171022, 0.0482566, 0.650506", \
                  "0.0249254, 0.0552574, 0.65109", \
                  "0.0379902, 0.0704514, 0.653065");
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
