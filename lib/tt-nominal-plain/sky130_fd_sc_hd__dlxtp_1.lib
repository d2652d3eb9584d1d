/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261221T114906Z-8612a01e2945 of config tt-nominal-plain. Do not edit. */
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
          values ("0.140835, 0.15273, 0.162742, 0.174531, 0.182126, 0.186565, 0.186966, 0.182272, 0.171881", \
                  "0.125553, 0.137486, 0.147477, 0.159151, 0.166898, 0.171298, 0.171737, 0.167061, 0.156696", \
                  "0.112127, 0.124041, 0.134006, 0.145758, 0.153322, 0.157714, 0.158226, 0.15365, 0.143391", \
                  "0.101583, 0.113573, 0.123369, 0.13529, 0.142625, 0.147173, 0.147632, 0.143028, 0.132786", \
                  "0.0928061, 0.104392, 0.114203, 0.12581, 0.133235, 0.13755, 0.137999, 0.133429, 0.123268", \
                  "0.0789703, 0.0904676, 0.0998872, 0.111071, 0.118228, 0.122317, 0.122474, 0.117834, 0.107665", \
                  "0.0675254, 0.0784953, 0.0875668, 0.0983596, 0.105032, 0.108745, 0.108333, 0.10343, 0.0930948", \
                  "0.0529715, 0.0631288, 0.071625, 0.0818821, 0.0877919, 0.090821, 0.0894931, 0.0842192, 0.0734862", \
                  "0.0314196, 0.0405165, 0.0473459, 0.0561788, 0.0611792, 0.0637901, 0.0613584, 0.0553697, 0.0439829");
        }
        fall_constraint ("constraint_9x8") {
          index_1 ("0.01, 0.1053, 0.1595, 0.2148, 0.3437, 0.5, 0.7092, 1.003, 1.5");
          index_2 ("0.01, 0.1035, 0.2119, 0.3409, 0.5, 0.7075, 1, 1.5");
          values ("0.0391334, 0.0787447, 0.115508, 0.149815, 0.185635, 0.226289, 0.2769, 0.353446", \
                  "-0.00181403, 0.0375617, 0.0738536, 0.107821, 0.143243, 0.183447, 0.233603, 0.309709", \
                  "-0.0241437, 0.0154122, 0.051574, 0.0854759, 0.120819, 0.160961, 0.210976, 0.286894", \
                  "-0.0439577, -0.00425497, 0.0319377, 0.0657732, 0.100972, 0.141007, 0.191021, 0.266722", \
                  "-0.0821534, -0.0423325, -0.00618127, 0.0274971, 0.0625245, 0.102412, 0.152099, 0.227463", \
                  "-0.119998, -0.080058, -0.0441268, -0.0105441, 0.0242807, 0.0638127, 0.113189, 0.188161", \
                  "-0.162493, -0.122606, -0.0868801, -0.0534798, -0.0188683, 0.0203266, 0.0692854, 0.143773", \
                  "-0.213712, -0.173888, -0.138483, -0.105284, -0.0710374, -0.0320823, 0.0164675, 0.0904692", \
                  "-0.28863, -0.249093, -0.214064, -0.181207, -0.147264, -0.108746, -0.0606038, 0.0127081");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        /* second criterion: rise_constraint glitch bound (10 % of swing), fall_constraint glitch bound (10 % of swing) */
        rise_constraint ("constraint_7x9") {
          index_1 ("0.01, 0.08994, 0.1883, 0.3164, 0.5, 0.839, 1.5");
          index_2 ("0.01, 0.04949, 0.1012, 0.2081, 0.3372, 0.5, 0.839, 1.122, 1.5");
          values ("-0.136116, -0.148305, -0.158441, -0.170322, -0.178172, -0.182321, -0.183092, -0.178319, -0.167471", \
                  "-0.107267, -0.119117, -0.129284, -0.141434, -0.149242, -0.153411, -0.154267, -0.149275, -0.139152", \
                  "-0.085043, -0.0972154, -0.107355, -0.119297, -0.127055, -0.13122, -0.131938, -0.127209, -0.116411", \
                  "-0.0653452, -0.0776571, -0.0878705, -0.0997293, -0.107285, -0.111666, -0.111948, -0.10694, -0.096145", \
                  "-0.0447699, -0.0570727, -0.0670733, -0.0790372, -0.0863147, -0.0903504, -0.0900517, -0.0846046, -0.0732537", \
                  "-0.0122539, -0.0246112, -0.0348014, -0.046488, -0.0536251, -0.0575912, -0.0566604, -0.050886, -0.0389173", \
                  "0.0479541, 0.0358786, 0.0258012, 0.0138449, 0.00652923, 0.0024385, 0.00329822, 0.00923405, 0.0214961");
        }
        fall_constraint ("constraint_8x8") {
          index_1 ("0.01, 0.1053, 0.2149, 0.3437, 0.5, 0.7093, 1.003, 1.5");
          index_2 ("0.01, 0.1032, 0.2114, 0.3404, 0.5, 0.7075, 1, 1.5");
          values ("-0.0315028, -0.0724024, -0.109903, -0.144905, -0.181404, -0.222376, -0.273403, -0.350604", \
                  "0.00949539, -0.0312017, -0.0683026, -0.102904, -0.139003, -0.179704, -0.2304, -0.307004", \
                  "0.0502978, 0.00959818, -0.0272574, -0.0616022, -0.0974032, -0.137801, -0.188104, -0.264402", \
                  "0.0875973, 0.0469958, 0.0101988, -0.0239035, -0.0594044, -0.0996002, -0.149604, -0.225402", \
                  "0.124934, 0.0842974, 0.0477968, 0.0138081, -0.0214031, -0.0613006, -0.110583, -0.186302", \
                  "0.167299, 0.126746, 0.0904674, 0.0566647, 0.0216978, -0.0178849, -0.0671744, -0.142042", \
                  "0.218599, 0.178114, 0.142485, 0.108475, 0.0737084, 0.0344808, -0.0144172, -0.0887943", \
                  "0.294194, 0.253804, 0.218117, 0.184662, 0.150181, 0.111279, 0.0627752, -0.0109717");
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
