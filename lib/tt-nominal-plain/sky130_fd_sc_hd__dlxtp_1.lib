/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261221T044930Z-3274299a1e90 of config tt-nominal-plain. Do not edit. */
library ("etalon_tt_nominal_plain_sky130_fd_sc_hd__dlxtp_1") {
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
  lu_table_template ("constraint_7x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template ("constraint_8x8") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
  }
  lu_table_template ("constraint_9x8") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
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
  cell ("sky130_fd_sc_hd__dlxtp_1") {
    area : 15.0144;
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
    latch ("IQ", "IQ_N") {
      data_in : "D";
      enable : "GATE";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00132709;
      rise_capacitance : 0.00132932;
      fall_capacitance : 0.00132487;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_9x9") {
          index_1 ("0.01, 0.04881, 0.09118, 0.1368, 0.1906, 0.3189, 0.5, 0.839, 1.5");
          index_2 ("0.01, 0.04928, 0.1012, 0.208, 0.337, 0.5, 0.839, 1.122, 1.5");
          values ("0.140834, 0.152692, 0.162744, 0.174522, 0.18211, 0.186562, 0.186969, 0.182263, 0.171871", \
                  "0.125549, 0.137479, 0.14747, 0.159145, 0.166897, 0.171294, 0.171762, 0.167059, 0.156693", \
                  "0.112125, 0.124039, 0.134006, 0.145752, 0.153317, 0.157707, 0.158223, 0.153646, 0.143388", \
                  "0.101584, 0.113546, 0.12336, 0.135285, 0.142619, 0.14717, 0.14763, 0.143028, 0.132787", \
                  "0.0928456, 0.104372, 0.114201, 0.125808, 0.133235, 0.137548, 0.137999, 0.133441, 0.123264", \
                  "0.0789668, 0.0904652, 0.0998859, 0.11107, 0.118224, 0.122317, 0.122475, 0.117829, 0.107665", \
                  "0.0675484, 0.0785233, 0.0875061, 0.0983528, 0.10503, 0.108742, 0.108327, 0.103424, 0.0930746", \
                  "0.0529653, 0.0632467, 0.0716285, 0.0818843, 0.0877887, 0.0908207, 0.0894769, 0.0842184, 0.0735006", \
                  "0.0312679, 0.0403521, 0.0473659, 0.0561738, 0.0611923, 0.0637921, 0.0613866, 0.0553914, 0.0439825");
        }
        fall_constraint ("constraint_9x8") {
          index_1 ("0.01, 0.1053, 0.1595, 0.2148, 0.3437, 0.5, 0.7092, 1.003, 1.5");
          index_2 ("0.01, 0.1035, 0.2119, 0.3409, 0.5, 0.7075, 1, 1.5");
          values ("0.0391107, 0.0787865, 0.115489, 0.149805, 0.18559, 0.226281, 0.27687, 0.35345", \
                  "-0.00171912, 0.0375696, 0.0738543, 0.107774, 0.143228, 0.183438, 0.233606, 0.309717", \
                  "-0.0241372, 0.0153625, 0.0515549, 0.0854617, 0.120808, 0.160948, 0.210976, 0.286899", \
                  "-0.0439193, -0.00421529, 0.0319355, 0.0657702, 0.100975, 0.141006, 0.191022, 0.266728", \
                  "-0.082158, -0.0423361, -0.00620916, 0.0274858, 0.0625487, 0.102435, 0.152097, 0.227467", \
                  "-0.119998, -0.0800573, -0.0441301, -0.0105447, 0.0242778, 0.0638299, 0.113181, 0.188159", \
                  "-0.162487, -0.122627, -0.0868816, -0.0534829, -0.018861, 0.0203247, 0.069289, 0.143781", \
                  "-0.213703, -0.173891, -0.138499, -0.105274, -0.0710337, -0.0320765, 0.0164789, 0.0904794", \
                  "-0.288605, -0.249093, -0.214063, -0.181202, -0.147254, -0.108743, -0.0605958, 0.0127287");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        /* second criterion: rise_constraint glitch bound (10 % of swing), fall_constraint glitch bound (10 % of swing) */
        rise_constraint ("constraint_7x9") {
          index_1 ("0.01, 0.08994, 0.1883, 0.3164, 0.5, 0.839, 1.5");
          index_2 ("0.01, 0.04949, 0.1012, 0.2081, 0.3372, 0.5, 0.839, 1.122, 1.5");
          values ("-0.136116, -0.148305, -0.158441, -0.170322, -0.178172, -0.182598, -0.183092, -0.178319, -0.167751", \
                  "-0.107267, -0.119458, -0.129624, -0.141434, -0.149242, -0.15371, -0.154267, -0.149612, -0.139152", \
                  "-0.085043, -0.0972154, -0.107355, -0.119297, -0.127055, -0.131564, -0.131971, -0.127209, -0.116675", \
                  "-0.0655657, -0.0778084, -0.087931, -0.0998531, -0.107512, -0.111816, -0.111971, -0.106966, -0.096145", \
                  "-0.0448728, -0.0570727, -0.0672075, -0.0790372, -0.086486, -0.0905141, -0.0901452, -0.0847435, -0.0733935", \
                  "-0.0123784, -0.0247199, -0.0348919, -0.0466153, -0.0537633, -0.057719, -0.0567884, -0.0509402, -0.0389566", \
                  "0.0479368, 0.0358337, 0.0257221, 0.0137972, 0.00636081, 0.00237209, 0.00319866, 0.00916215, 0.0213622");
        }
        fall_constraint ("constraint_8x8") {
          index_1 ("0.01, 0.1053, 0.2149, 0.3437, 0.5, 0.7093, 1.003, 1.5");
          index_2 ("0.01, 0.1032, 0.2114, 0.3404, 0.5, 0.7075, 1, 1.5");
          values ("-0.0315028, -0.0724024, -0.109903, -0.144905, -0.181404, -0.222376, -0.273403, -0.350604", \
                  "0.00949539, -0.0312017, -0.0683026, -0.102904, -0.139003, -0.179704, -0.2304, -0.307004", \
                  "0.0502978, 0.00959818, -0.0272574, -0.0616022, -0.0974032, -0.137801, -0.188104, -0.264402", \
                  "0.0875973, 0.0469958, 0.0101988, -0.0239035, -0.0594044, -0.0996002, -0.149604, -0.225402", \
                  "0.124934, 0.0842974, 0.0477968, 0.0138081, -0.0214031, -0.0613006, -0.110937, -0.186302", \
                  "0.167299, 0.126746, 0.0904674, 0.0566647, 0.0216978, -0.0178849, -0.0671744, -0.142042", \
                  "0.218599, 0.178114, 0.142084, 0.108475, 0.0737084, 0.0344808, -0.0144172, -0.0887943", \
                  "0.294194, 0.253804, 0.218026, 0.184662, 0.150181, 0.111279, 0.0627752, -0.0109921");
        }
      }
    }
    pin ("GATE") {
      direction : input;
      capacitance : 0.00132506;
      rise_capacitance : 0.00133016;
      fall_capacitance : 0.00131997;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.160227;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00895062, 0.160227");
          values ("0.187333, 0.253559, 1.36788", \
                  "0.217441, 0.283721, 1.39813", \
                  "0.239657, 0.30599, 1.42057", \
                  "0.263707, 0.330006, 1.4447", \
                  "0.275658, 0.341907, 1.45675");
        }
        rise_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00895062, 0.160227");
          values ("0.0153415, 0.101133, 1.68713", \
                  "0.0158062, 0.100986, 1.68713", \
                  "0.0156681, 0.100977, 1.68712", \
                  "0.0154896, 0.101141, 1.68713", \
                  "0.0154486, 0.101147, 1.68712");
        }
        cell_fall ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00895062, 0.160227");
          values ("0.146877, 0.183572, 0.670824", \
                  "0.178752, 0.215436, 0.702647", \
                  "0.199972, 0.236639, 0.723843", \
                  "0.219958, 0.256659, 0.743893", \
                  "0.218571, 0.255295, 0.742531");
        }
        fall_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00895062, 0.160227");
          values ("0.0113139, 0.0450118, 0.680506", \
                  "0.0111215, 0.0449479, 0.680484", \
                  "0.0113127, 0.0449653, 0.680504", \
                  "0.0113648, 0.0450056, 0.680483", \
                  "0.0113215, 0.0449333, 0.68049");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00895062, 0.160227");
          values ("0.211099, 0.277396, 1.39236", \
                  "0.236587, 0.302823, 1.41783", \
                  "0.250765, 0.317053, 1.43202", \
                  "0.259416, 0.32579, 1.44078", \
                  "0.243634, 0.309939, 1.42494");
        }
        rise_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00895062, 0.160227");
          values ("0.0158553, 0.101065, 1.68712", \
                  "0.0152911, 0.101134, 1.68713", \
                  "0.0156352, 0.101079, 1.68712", \
                  "0.0157888, 0.101128, 1.68713", \
                  "0.0157875, 0.101135, 1.68713");
        }
        cell_fall ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00895062, 0.160227");
          values ("0.138373, 0.174908, 0.662313", \
                  "0.186649, 0.223191, 0.710618", \
                  "0.236359, 0.272842, 0.760298", \
                  "0.317298, 0.353869, 0.841369", \
                  "0.45531, 0.491884, 0.979388");
        }
        fall_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00895062, 0.160227");
          values ("0.0111568, 0.0449758, 0.680486", \
                  "0.0110221, 0.0449755, 0.680489", \
                  "0.0108692, 0.0450342, 0.680507", \
                  "0.0108211, 0.044956, 0.680502", \
                  "0.0108963, 0.0449529, 0.680502");
        }
      }
    }
  }
}
