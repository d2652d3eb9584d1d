/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261220T031333Z-642aeb11636a of config tt-nominal-plain. Do not edit. */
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
  lu_table_template ("constraint_8x10") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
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
          index_1 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("0.0426573, 0.0623012, 0.0785512, 0.101051, 0.117801, 0.129301, 0.145051, 0.154301, 0.158801, 0.159301", \
                  "0.0317106, 0.0513484, 0.0678484, 0.0905984, 0.105348, 0.116848, 0.133348, 0.142098, 0.146598, 0.147098", \
                  "0.025188, 0.0458195, 0.0603195, 0.0815695, 0.0963195, 0.107069, 0.122069, 0.130819, 0.135319, 0.135819", \
                  "0.0184527, 0.0383217, 0.0530717, 0.0725717, 0.0860717, 0.0960717, 0.109322, 0.116822, 0.119572, 0.120072", \
                  "0.0136177, 0.0324618, 0.0459618, 0.0644618, 0.0767118, 0.0864618, 0.0982118, 0.103962, 0.106712, 0.105212", \
                  "0.0113929, 0.0302121, 0.0432121, 0.0609621, 0.0734621, 0.0822121, 0.0927121, 0.0984621, 0.100462, 0.0989621", \
                  "0.0117917, 0.0300859, 0.0428359, 0.0603359, 0.0718359, 0.0803359, 0.0908359, 0.0958359, 0.0978359, 0.0958359", \
                  "0.0151516, 0.0333983, 0.0461483, 0.0628983, 0.0741483, 0.0823983, 0.0918983, 0.0973983, 0.0981483, 0.0956483", \
                  "0.0225684, 0.0407896, 0.0532896, 0.0695396, 0.0805396, 0.0880396, 0.0977896, 0.10204, 0.10304, 0.10054", \
                  "0.0439375, 0.0613579, 0.0736079, 0.0893579, 0.0998579, 0.107108, 0.116108, 0.119858, 0.119608, 0.118108");
        }
        fall_constraint ("constraint_10x9") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("0.083844, 0.140488, 0.195738, 0.245488, 0.288988, 0.367488, 0.435988, 0.496488, 0.552988", \
                  "0.063775, 0.119656, 0.175656, 0.225156, 0.268656, 0.346156, 0.414656, 0.475156, 0.532656", \
                  "0.0516795, 0.107549, 0.163549, 0.212549, 0.255799, 0.333299, 0.401799, 0.463299, 0.520799", \
                  "0.0351001, 0.0916942, 0.146444, 0.195694, 0.238944, 0.316444, 0.384944, 0.447444, 0.504944", \
                  "0.0247323, 0.0813015, 0.135551, 0.184551, 0.227801, 0.305301, 0.373801, 0.436301, 0.494801", \
                  "0.017526, 0.0740703, 0.12832, 0.17632, 0.21957, 0.29707, 0.36657, 0.42907, 0.48657", \
                  "0.00875, 0.0657467, 0.118497, 0.166747, 0.209747, 0.286997, 0.356497, 0.418997, 0.477497", \
                  "0.00459782, 0.0618191, 0.115319, 0.163069, 0.205319, 0.282819, 0.352319, 0.414819, 0.473319", \
                  "0.0048501, 0.0625459, 0.115046, 0.162546, 0.205046, 0.282546, 0.351046, 0.414546, 0.473046", \
                  "0.00818164, 0.0648521, 0.117352, 0.165102, 0.207602, 0.285102, 0.353602, 0.417102, 0.475602");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_8x10") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5");
          index_2 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("-0.0217106, -0.0418167, -0.0555667, -0.0733167, -0.0850667, -0.0923167, -0.100817, -0.103317, -0.101567, -0.0963167", \
                  "-0.011503, -0.0311215, -0.0441215, -0.0603715, -0.0708715, -0.0783715, -0.0858715, -0.0888715, -0.0871215, -0.0821215", \
                  "-0.00764306, -0.026024, -0.038774, -0.054774, -0.065274, -0.072524, -0.079774, -0.082774, -0.081024, -0.076024", \
                  "-0.00343237, -0.0225883, -0.0348383, -0.0500883, -0.0605883, -0.0670883, -0.0750883, -0.0768383, -0.0750883, -0.0710883", \
                  "-0.00341968, -0.0211005, -0.0338505, -0.0493505, -0.0596005, -0.0658505, -0.0733505, -0.0758505, -0.0743505, -0.0701005", \
                  "-0.0048802, -0.0223359, -0.0350859, -0.0505859, -0.0598359, -0.0673359, -0.0740859, -0.0765859, -0.0748359, -0.0705859", \
                  "-0.0207982, -0.0378269, -0.0500769, -0.0655769, -0.0750769, -0.0815769, -0.0880769, -0.0905769, -0.0893269, -0.0855769", \
                  "-0.0448926, -0.0619722, -0.0734722, -0.0887222, -0.0982222, -0.103722, -0.111222, -0.112722, -0.112222, -0.107722");
        }
        fall_constraint ("constraint_11x9") {
          index_1 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("-0.0361404, -0.0922464, -0.142746, -0.183996, -0.220496, -0.283246, -0.337996, -0.386246, -0.431746", \
                  "-0.0270439, -0.0824062, -0.133906, -0.176156, -0.212656, -0.277156, -0.333656, -0.383906, -0.429406", \
                  "-0.019298, -0.0746665, -0.125916, -0.168666, -0.206166, -0.273666, -0.330916, -0.382916, -0.431416", \
                  "-0.00792917, -0.0635601, -0.11456, -0.15831, -0.19581, -0.26431, -0.32431, -0.37781, -0.42806", \
                  "0.00794702, -0.0474589, -0.0989589, -0.142209, -0.180959, -0.250459, -0.310959, -0.366459, -0.417959", \
                  "0.0193616, -0.0378192, -0.0888192, -0.132319, -0.171069, -0.240319, -0.301819, -0.358319, -0.409819", \
                  "0.0268646, -0.0300912, -0.0813412, -0.124841, -0.163591, -0.233091, -0.295591, -0.352091, -0.404591", \
                  "0.0364939, -0.0210094, -0.0720094, -0.115259, -0.154259, -0.224009, -0.286509, -0.343009, -0.396509", \
                  "0.0401056, -0.0169231, -0.0681731, -0.111173, -0.149673, -0.219423, -0.281923, -0.339423, -0.392923", \
                  "0.0402243, -0.0160798, -0.0663298, -0.10958, -0.14883, -0.21883, -0.28133, -0.33883, -0.39233", \
                  "0.0375938, -0.0182358, -0.0682358, -0.111236, -0.149986, -0.219486, -0.281986, -0.339486, -0.392986");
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
