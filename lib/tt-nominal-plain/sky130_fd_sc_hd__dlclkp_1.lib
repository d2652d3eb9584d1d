/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261220T232855Z-9e130575f403 of config tt-nominal-plain. Do not edit. */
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
          values ("0.0916, 0.123816, 0.147493, 0.16468, 0.177694, 0.196305, 0.208191, 0.21561, 0.219704", \
                  "0.0717842, 0.104554, 0.128324, 0.145421, 0.158442, 0.176706, 0.188273, 0.195354, 0.199189", \
                  "0.0643083, 0.0967015, 0.119564, 0.136377, 0.148935, 0.166839, 0.177914, 0.184438, 0.187886", \
                  "0.0638974, 0.0956457, 0.117723, 0.134446, 0.146622, 0.163941, 0.174491, 0.180548, 0.183788", \
                  "0.0660833, 0.0972006, 0.119264, 0.135221, 0.147037, 0.164126, 0.174448, 0.180491, 0.183226", \
                  "0.0703055, 0.101058, 0.122746, 0.138537, 0.150552, 0.167084, 0.177227, 0.182839, 0.185435", \
                  "0.0750641, 0.10562, 0.126884, 0.14273, 0.154536, 0.170989, 0.180964, 0.186345, 0.188867", \
                  "0.0805083, 0.110747, 0.132061, 0.147802, 0.159478, 0.175911, 0.185639, 0.19069, 0.193201", \
                  "0.0863398, 0.116732, 0.137597, 0.152776, 0.164565, 0.180956, 0.190426, 0.195767, 0.198223", \
                  "0.144297, 0.173362, 0.193637, 0.208486, 0.220374, 0.236329, 0.245712, 0.250909, 0.253047", \
                  "0.207868, 0.236662, 0.256906, 0.271755, 0.282937, 0.299232, 0.308608, 0.31367, 0.315801");
        }
        fall_constraint ("constraint_10x9") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("0.115557, 0.158684, 0.198453, 0.233842, 0.266044, 0.325497, 0.379992, 0.430191, 0.477291", \
                  "0.101139, 0.14409, 0.183939, 0.219313, 0.25155, 0.310551, 0.363345, 0.412096, 0.457973", \
                  "0.0912119, 0.133963, 0.17389, 0.2095, 0.241955, 0.301144, 0.354293, 0.403156, 0.448993", \
                  "0.0776089, 0.120431, 0.160444, 0.196126, 0.228869, 0.288589, 0.341927, 0.391168, 0.437321", \
                  "0.0684971, 0.1116, 0.151323, 0.187577, 0.22041, 0.280253, 0.334016, 0.3834, 0.429578", \
                  "0.0619396, 0.105412, 0.145173, 0.181675, 0.214437, 0.274736, 0.328642, 0.378126, 0.424428", \
                  "0.0541256, 0.0985408, 0.138654, 0.175442, 0.20834, 0.26885, 0.322841, 0.372374, 0.418684", \
                  "0.0512212, 0.0962262, 0.136825, 0.173727, 0.207003, 0.267651, 0.321714, 0.371262, 0.41755", \
                  "0.0517698, 0.0973458, 0.138617, 0.175166, 0.208067, 0.269045, 0.323385, 0.373158, 0.419637", \
                  "0.0553695, 0.100844, 0.142287, 0.179072, 0.212358, 0.272967, 0.32689, 0.376472, 0.42321");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint glitch bound (10 % of swing), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_9x9") {
          index_1 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("-0.0389095, -0.0713095, -0.0940095, -0.109809, -0.121409, -0.137209, -0.146409, -0.151209, -0.152909", \
                  "-0.0320099, -0.0640099, -0.0857099, -0.10091, -0.11231, -0.12771, -0.13661, -0.14121, -0.14291", \
                  "-0.0298099, -0.0604099, -0.0810099, -0.0957099, -0.10661, -0.12151, -0.13011, -0.13451, -0.13601", \
                  "-0.0287099, -0.0577099, -0.0766099, -0.0904099, -0.10071, -0.11481, -0.12281, -0.12671, -0.12791", \
                  "-0.0304099, -0.0580099, -0.0750099, -0.0874099, -0.0969099, -0.10991, -0.11731, -0.12081, -0.12151", \
                  "-0.0342099, -0.0611099, -0.0771099, -0.0888099, -0.0976099, -0.10991, -0.11681, -0.12001, -0.12051", \
                  "-0.0392099, -0.0656099, -0.0812099, -0.0922099, -0.10061, -0.11221, -0.11881, -0.12181, -0.12211", \
                  "-0.06651, -0.0918099, -0.10671, -0.11661, -0.12371, -0.13351, -0.13881, -0.14121, -0.14111", \
                  "-0.09931, -0.12371, -0.13861, -0.14821, -0.15491, -0.16351, -0.16801, -0.16981, -0.16951");
        }
        fall_constraint ("constraint_9x9") {
          index_1 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("-0.104923, -0.147945, -0.187245, -0.221606, -0.252843, -0.309721, -0.360146, -0.406259, -0.449534", \
                  "-0.0769228, -0.119921, -0.15992, -0.197508, -0.23089, -0.289512, -0.341803, -0.389689, -0.434599", \
                  "-0.0590325, -0.102132, -0.142631, -0.180325, -0.21412, -0.275909, -0.330413, -0.379085, -0.424653", \
                  "-0.0476347, -0.0912343, -0.131733, -0.16943, -0.203426, -0.265418, -0.321008, -0.371419, -0.417287", \
                  "-0.0398351, -0.0838351, -0.124834, -0.162331, -0.196228, -0.258521, -0.314113, -0.365104, -0.412028", \
                  "-0.0308343, -0.0759342, -0.117133, -0.154631, -0.188529, -0.250623, -0.306317, -0.35741, -0.405202", \
                  "-0.0276321, -0.073432, -0.115031, -0.152529, -0.186427, -0.248422, -0.304016, -0.355209, -0.403003", \
                  "-0.0283295, -0.0746294, -0.116628, -0.154026, -0.187724, -0.249719, -0.305314, -0.356407, -0.404292", \
                  "-0.0321259, -0.0785263, -0.120625, -0.157922, -0.191621, -0.253516, -0.30901, -0.360203, -0.407439");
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
