/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261223T054358Z-dad223da92b6 of config tt-nominal-plain. Do not edit. */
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
  lu_table_template ("constraint_11x10") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  lu_table_template ("constraint_11x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template ("constraint_7x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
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
  lu_table_template ("delay_5x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3, 4, 5");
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
        fall_constraint ("constraint_11x9") {
          index_1 ("0.01, 0.03559, 0.06228, 0.1053, 0.1595, 0.2148, 0.3437, 0.5, 0.7092, 1.003, 1.5");
          index_2 ("0.01, 0.1035, 0.1592, 0.2119, 0.3409, 0.5, 0.7075, 1, 1.5");
          values ("0.0391334, 0.0787447, 0.0988127, 0.115508, 0.149815, 0.185635, 0.226289, 0.2769, 0.353446", \
                  "0.0288551, 0.0683562, 0.0883866, 0.104975, 0.139144, 0.174843, 0.215272, 0.265728, 0.34226", \
                  "0.0173656, 0.0567593, 0.0767118, 0.0931921, 0.12719, 0.162695, 0.203068, 0.253376, 0.329684", \
                  "-0.00181403, 0.0375617, 0.0573488, 0.0738536, 0.107821, 0.143243, 0.183447, 0.233603, 0.309709", \
                  "-0.0241437, 0.0154122, 0.0351527, 0.051574, 0.0854759, 0.120819, 0.160961, 0.210976, 0.286894", \
                  "-0.0439577, -0.00425497, 0.0156274, 0.0319377, 0.0657732, 0.100972, 0.141007, 0.191021, 0.266722", \
                  "-0.0821534, -0.0423325, -0.0225075, -0.00618127, 0.0274971, 0.0625245, 0.102412, 0.152099, 0.227463", \
                  "-0.119998, -0.080058, -0.0602703, -0.0441268, -0.0105441, 0.0242807, 0.0638127, 0.113189, 0.188161", \
                  "-0.162493, -0.122606, -0.102908, -0.0868801, -0.0534798, -0.0188683, 0.0203266, 0.0692854, 0.143773", \
                  "-0.213712, -0.173888, -0.154351, -0.138483, -0.105284, -0.0710374, -0.0320823, 0.0164675, 0.0904692", \
                  "-0.28863, -0.249093, -0.229782, -0.214064, -0.181207, -0.147264, -0.108746, -0.0606038, 0.0127081");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        /* second criterion: rise_constraint glitch bound (10 % of swing), fall_constraint glitch bound (10 % of swing) */
        rise_constraint ("constraint_7x9") {
          index_1 ("0.01, 0.08994, 0.1883, 0.3164, 0.5, 0.839, 1.5");
          index_2 ("0.01, 0.04949, 0.1012, 0.2081, 0.3372, 0.5, 0.839, 1.122, 1.5");
          values ("-0.136141, -0.14837, -0.15816, -0.170096, -0.178087, -0.18228, -0.182964, -0.178209, -0.167339", \
                  "-0.106672, -0.119097, -0.129226, -0.141235, -0.148636, -0.153394, -0.153634, -0.149129, -0.13835", \
                  "-0.0846519, -0.0970908, -0.107229, -0.119208, -0.126567, -0.131296, -0.131422, -0.126842, -0.11613", \
                  "-0.0652658, -0.0776885, -0.0879158, -0.0997069, -0.107111, -0.111477, -0.111598, -0.106611, -0.0959161", \
                  "-0.0446383, -0.057067, -0.0671556, -0.0790742, -0.0861957, -0.0902888, -0.0900085, -0.0844271, -0.0731269", \
                  "-0.0121994, -0.0245824, -0.0347393, -0.0464332, -0.053614, -0.0575002, -0.056519, -0.0506722, -0.0387105", \
                  "0.0479625, 0.0357879, 0.0256998, 0.013829, 0.00657509, 0.00256509, 0.00345775, 0.00942035, 0.0216407");
        }
        fall_constraint ("constraint_11x10") {
          index_1 ("0.01, 0.06058, 0.1053, 0.1598, 0.2149, 0.3437, 0.5, 0.7093, 1.003, 1.224, 1.5");
          index_2 ("0.01, 0.1032, 0.1604, 0.2114, 0.3404, 0.5, 0.7075, 1, 1.222, 1.5");
          values ("-0.0314027, -0.0724016, -0.0935049, -0.109803, -0.144804, -0.181204, -0.222204, -0.273204, -0.3087, -0.350403", \
                  "-0.0104004, -0.0510035, -0.0719049, -0.0881, -0.122902, -0.159104, -0.200001, -0.250705, -0.286004, -0.327603", \
                  "0.00959541, -0.0311032, -0.0519049, -0.0680026, -0.102664, -0.138802, -0.179504, -0.230182, -0.265305, -0.306803", \
                  "0.0314405, -0.0093019, -0.0300051, -0.0460041, -0.080504, -0.116502, -0.157101, -0.207569, -0.242604, -0.284002", \
                  "0.050496, 0.00979522, -0.0109513, -0.0269021, -0.0612626, -0.0971008, -0.137504, -0.187805, -0.222804, -0.264101", \
                  "0.0876995, 0.0469976, 0.0263966, 0.0105955, -0.0236023, -0.0591038, -0.0992613, -0.149276, -0.184004, -0.2251", \
                  "0.124998, 0.084298, 0.0637973, 0.0480724, 0.0140977, -0.0212004, -0.0610021, -0.110603, -0.145202, -0.186002", \
                  "0.167323, 0.126698, 0.106298, 0.0905997, 0.0568986, 0.0218981, -0.0176021, -0.0669013, -0.101224, -0.141788", \
                  "0.218599, 0.178154, 0.157742, 0.142169, 0.108667, 0.0738996, 0.0346901, -0.0142048, -0.0483002, -0.0885659", \
                  "0.253456, 0.212959, 0.192725, 0.1772, 0.143819, 0.1092, 0.0701556, 0.0214613, -0.0124812, -0.0526076", \
                  "0.294138, 0.253703, 0.233552, 0.21836, 0.184809, 0.150333, 0.111448, 0.0629506, 0.0291399, -0.0108136");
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
        cell_rise ("delay_5x5") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130797, 0.00342157, 0.00895062, 0.160227");
          values ("0.211099, 0.218523, 0.235424, 0.277396, 1.39236", \
                  "0.236587, 0.24387, 0.260878, 0.302823, 1.41783", \
                  "0.250765, 0.258213, 0.275144, 0.317053, 1.43202", \
                  "0.259416, 0.266858, 0.283858, 0.32579, 1.44078", \
                  "0.243634, 0.250959, 0.26801, 0.309939, 1.42494");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130797, 0.00342157, 0.00895062, 0.160227");
          values ("0.0158553, 0.0229537, 0.043924, 0.101065, 1.68712", \
                  "0.0152911, 0.0230519, 0.0437545, 0.101134, 1.68713", \
                  "0.0156352, 0.0231014, 0.0437858, 0.101079, 1.68712", \
                  "0.0157888, 0.0230672, 0.0437773, 0.101128, 1.68713", \
                  "0.0157875, 0.022906, 0.0437751, 0.101135, 1.68713");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130797, 0.00342157, 0.00895062, 0.160227");
          values ("0.138373, 0.143705, 0.154058, 0.174908, 0.662313", \
                  "0.186649, 0.191937, 0.202307, 0.223191, 0.710618", \
                  "0.236359, 0.241611, 0.252011, 0.272842, 0.760298", \
                  "0.317298, 0.32263, 0.333029, 0.353869, 0.841369", \
                  "0.45531, 0.46062, 0.471011, 0.491884, 0.979388");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00130797, 0.00342157, 0.00895062, 0.160227");
          values ("0.0111568, 0.0143052, 0.0231079, 0.0449758, 0.680486", \
                  "0.0110221, 0.0144636, 0.0230933, 0.0449755, 0.680489", \
                  "0.0108692, 0.0143227, 0.0231101, 0.0450342, 0.680507", \
                  "0.0108211, 0.0144462, 0.0230757, 0.044956, 0.680502", \
                  "0.0108963, 0.0145294, 0.0231378, 0.0449529, 0.680502");
        }
      }
    }
  }
}
