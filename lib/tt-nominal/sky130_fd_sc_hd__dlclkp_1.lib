/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261220T232855Z-9e130575f403 of config tt-nominal. Do not edit. */
library ("etalon_tt_nominal_sky130_fd_sc_hd__dlclkp_1") {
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
  lu_table_template ("constraint_11x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template ("constraint_9x8") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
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
      capacitance : 0.0045236;
      rise_capacitance : 0.00464948;
      fall_capacitance : 0.00439772;
      clock : true;
      clock_gate_clock_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("GATE") {
      direction : input;
      capacitance : 0.00181208;
      rise_capacitance : 0.00184741;
      fall_capacitance : 0.00177675;
      clock_gate_enable_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint glitch bound (10 % of swing) */
        rise_constraint ("constraint_11x9") {
          index_1 ("0.01, 0.07125, 0.1325, 0.1938, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("0.144802, 0.179915, 0.209652, 0.232668, 0.251662, 0.280898, 0.302141, 0.318071, 0.330145", \
                  "0.1222, 0.157408, 0.187143, 0.210065, 0.228878, 0.257981, 0.279096, 0.294912, 0.306986", \
                  "0.107994, 0.14359, 0.173564, 0.196716, 0.215556, 0.244529, 0.26536, 0.280921, 0.292654", \
                  "0.100389, 0.136118, 0.165906, 0.188778, 0.207487, 0.236209, 0.256897, 0.272244, 0.283706", \
                  "0.0971027, 0.13277, 0.162151, 0.184983, 0.203335, 0.231692, 0.252089, 0.267153, 0.278412", \
                  "0.0982269, 0.133727, 0.162631, 0.18512, 0.203135, 0.231041, 0.251011, 0.265672, 0.276461", \
                  "0.104326, 0.139623, 0.168133, 0.190379, 0.208241, 0.235934, 0.255663, 0.270176, 0.280821", \
                  "0.123999, 0.158902, 0.186844, 0.208647, 0.226395, 0.253502, 0.272962, 0.287142, 0.297484", \
                  "0.149026, 0.183646, 0.211061, 0.232648, 0.250171, 0.277138, 0.296452, 0.310469, 0.320692", \
                  "0.175994, 0.21041, 0.237808, 0.259517, 0.276482, 0.303321, 0.322445, 0.336341, 0.346377", \
                  "0.204941, 0.239213, 0.266478, 0.287548, 0.305128, 0.331665, 0.350657, 0.364447, 0.374505");
        }
        fall_constraint ("constraint_10x8") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.25, 1.5");
          values ("0.171399, 0.215673, 0.256307, 0.33252, 0.400004, 0.460706, 0.516639, 0.569017", \
                  "0.15406, 0.198259, 0.238897, 0.315068, 0.382569, 0.443335, 0.499278, 0.551578", \
                  "0.140334, 0.184496, 0.225092, 0.301381, 0.369259, 0.43009, 0.486108, 0.538742", \
                  "0.122654, 0.166226, 0.206424, 0.282992, 0.351008, 0.412204, 0.468552, 0.521194", \
                  "0.10955, 0.153398, 0.193725, 0.27029, 0.338296, 0.399522, 0.455931, 0.508731", \
                  "0.0992039, 0.143194, 0.183814, 0.260746, 0.328954, 0.390357, 0.446832, 0.499637", \
                  "0.0848309, 0.129307, 0.169705, 0.24724, 0.315843, 0.377442, 0.434082, 0.487167", \
                  "0.0753054, 0.12061, 0.161352, 0.239108, 0.307906, 0.369836, 0.426772, 0.479977", \
                  "0.070345, 0.115718, 0.156504, 0.234533, 0.303706, 0.3656, 0.422442, 0.475808", \
                  "0.0677916, 0.113428, 0.15471, 0.232466, 0.3019, 0.363871, 0.420805, 0.474434");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint glitch bound (10 % of swing), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_11x9") {
          index_1 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("-0.0569094, -0.0924094, -0.121509, -0.143909, -0.161609, -0.188509, -0.207209, -0.220709, -0.230309", \
                  "-0.0470099, -0.0830099, -0.11211, -0.13411, -0.15161, -0.17821, -0.19691, -0.21021, -0.21981", \
                  "-0.0408099, -0.0767099, -0.10491, -0.12641, -0.14351, -0.16961, -0.18801, -0.20121, -0.21061", \
                  "-0.0338099, -0.0694099, -0.0961099, -0.11641, -0.13281, -0.15791, -0.17561, -0.18841, -0.19751", \
                  "-0.02771, -0.06221, -0.08751, -0.10661, -0.12201, -0.14581, -0.16271, -0.17471, -0.18331", \
                  "-0.02551, -0.05931, -0.08391, -0.10221, -0.11701, -0.13991, -0.15611, -0.16781, -0.17611", \
                  "-0.02541, -0.05851, -0.08271, -0.10061, -0.11501, -0.13711, -0.15291, -0.16421, -0.17221", \
                  "-0.02911, -0.06121, -0.08491, -0.10231, -0.11611, -0.13721, -0.15211, -0.16291, -0.17051", \
                  "-0.03601, -0.06741, -0.09081, -0.10801, -0.12151, -0.14191, -0.15631, -0.16661, -0.17381", \
                  "-0.04511, -0.07591, -0.09901, -0.11611, -0.12951, -0.14951, -0.16341, -0.17341, -0.18031", \
                  "-0.05581, -0.08601, -0.10891, -0.12601, -0.13931, -0.15901, -0.17261, -0.18231, -0.18901");
        }
        fall_constraint ("constraint_9x8") {
          index_1 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.25, 1.5");
          values ("-0.144222, -0.188322, -0.229121, -0.307114, -0.377302, -0.436679, -0.490722, -0.541085", \
                  "-0.101133, -0.145233, -0.186133, -0.264231, -0.334527, -0.397723, -0.455818, -0.510311", \
                  "-0.0750374, -0.118637, -0.159137, -0.237037, -0.307335, -0.370533, -0.428831, -0.483429", \
                  "-0.0565391, -0.100239, -0.140839, -0.218739, -0.288938, -0.352037, -0.410136, -0.464634", \
                  "-0.0423402, -0.0864399, -0.12704, -0.20504, -0.275239, -0.338338, -0.396438, -0.450737", \
                  "-0.0218411, -0.0668409, -0.107641, -0.185641, -0.255641, -0.318741, -0.37684, -0.431139", \
                  "-0.00874132, -0.0545414, -0.0955413, -0.173441, -0.243341, -0.306241, -0.36424, -0.41864", \
                  "-0.000741148, -0.0470411, -0.0882412, -0.166041, -0.235741, -0.298541, -0.35644, -0.41064", \
                  "0.00355944, -0.0431406, -0.0843406, -0.162041, -0.231541, -0.29424, -0.35194, -0.40614");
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
          values ("0.0930692, 0.16109, 1.22426", \
                  "0.123629, 0.191463, 1.255", \
                  "0.155946, 0.225554, 1.28966", \
                  "0.198691, 0.271899, 1.33718", \
                  "0.234327, 0.317873, 1.38435");
        }
        rise_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00874366, 0.152903");
          values ("0.0295906, 0.110573, 1.62081", \
                  "0.0297604, 0.110639, 1.62082", \
                  "0.0326473, 0.112284, 1.62082", \
                  "0.0389295, 0.115039, 1.62082", \
                  "0.0527873, 0.123339, 1.62206");
        }
        cell_fall ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00874366, 0.152903");
          values ("0.09527, 0.134795, 0.602551", \
                  "0.145079, 0.184479, 0.652467", \
                  "0.214234, 0.25555, 0.724128", \
                  "0.329339, 0.379088, 0.852447", \
                  "0.512542, 0.577619, 1.06162");
        }
        fall_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00874366, 0.152903");
          values ("0.0208081, 0.0539396, 0.654951", \
                  "0.0204305, 0.0539683, 0.654973", \
                  "0.0242159, 0.055665, 0.654976", \
                  "0.0339789, 0.0648771, 0.655304", \
                  "0.0500478, 0.0842221, 0.658093");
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
