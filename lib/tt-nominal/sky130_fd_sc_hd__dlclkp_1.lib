/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261223T055634Z-6b2cf4b2f9ca of config tt-nominal. Do not edit. */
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
  lu_table_template ("constraint_10x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template ("constraint_8x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template ("constraint_9x10") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  lu_table_template ("delay_7x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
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
        rise_constraint ("constraint_10x9") {
          index_1 ("0.01, 0.04177, 0.07826, 0.1566, 0.2484, 0.3595, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.149, 0.2257, 0.3096, 0.5, 0.7391, 1.051, 1.26, 1.5");
          values ("0.14479, 0.184347, 0.203236, 0.220614, 0.251651, 0.279801, 0.305764, 0.318608, 0.330149", \
                  "0.131982, 0.171594, 0.190473, 0.207691, 0.238702, 0.266882, 0.29305, 0.305882, 0.317295", \
                  "0.120404, 0.159962, 0.17887, 0.196184, 0.227139, 0.255146, 0.280897, 0.293541, 0.30484", \
                  "0.104141, 0.144346, 0.163486, 0.180792, 0.211662, 0.239496, 0.264949, 0.27743, 0.288475", \
                  "0.0971626, 0.137369, 0.156083, 0.1732, 0.2035, 0.230897, 0.255836, 0.267994, 0.278726", \
                  "0.0974347, 0.13737, 0.155779, 0.172588, 0.202471, 0.229399, 0.253855, 0.265715, 0.276103", \
                  "0.104331, 0.143918, 0.161958, 0.178612, 0.208246, 0.234906, 0.259024, 0.270627, 0.2808", \
                  "0.120754, 0.15988, 0.177504, 0.19392, 0.222819, 0.249178, 0.272897, 0.284378, 0.294356", \
                  "0.149017, 0.187815, 0.205403, 0.221432, 0.250176, 0.276188, 0.299624, 0.31096, 0.3207", \
                  "0.204939, 0.243297, 0.260607, 0.27657, 0.305103, 0.330685, 0.353843, 0.364935, 0.374512");
        }
        fall_constraint ("constraint_8x9") {
          index_1 ("0.01, 0.06767, 0.142, 0.3008, 0.5, 0.7155, 1.014, 1.5");
          index_2 ("0.01, 0.1196, 0.2428, 0.3651, 0.5, 0.6379, 0.7904, 1.12, 1.5");
          values ("0.171491, 0.211318, 0.252327, 0.292061, 0.332601, 0.370838, 0.410288, 0.488083, 0.569013", \
                  "0.155129, 0.19498, 0.23597, 0.275657, 0.31623, 0.354499, 0.39392, 0.471715, 0.552637", \
                  "0.138885, 0.178721, 0.219644, 0.259263, 0.3, 0.338422, 0.377994, 0.456072, 0.537278", \
                  "0.117828, 0.157269, 0.197818, 0.237203, 0.278069, 0.316629, 0.356398, 0.434908, 0.516579", \
                  "0.100099, 0.139734, 0.180564, 0.22009, 0.261199, 0.299917, 0.3398, 0.418417, 0.500136", \
                  "0.0872172, 0.127244, 0.168256, 0.207941, 0.249233, 0.288145, 0.328216, 0.407197, 0.489247", \
                  "0.0761392, 0.116657, 0.158024, 0.197869, 0.239435, 0.278516, 0.31875, 0.397975, 0.480284", \
                  "0.0687031, 0.109853, 0.151557, 0.191734, 0.233483, 0.272778, 0.31318, 0.392779, 0.475313");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint glitch bound (10 % of swing), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_9x10") {
          index_1 ("0.01, 0.0497, 0.1011, 0.2079, 0.337, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.07581, 0.1479, 0.2237, 0.3083, 0.5, 0.7354, 1.045, 1.256, 1.5");
          values ("-0.0571094, -0.0767094, -0.0967094, -0.115009, -0.132109, -0.161809, -0.187309, -0.210109, -0.221109, -0.230409", \
                  "-0.0446099, -0.0645099, -0.0849099, -0.10301, -0.11971, -0.14881, -0.17401, -0.19661, -0.20751, -0.21671", \
                  "-0.0368099, -0.0570099, -0.0764099, -0.0936099, -0.10951, -0.13741, -0.16171, -0.18371, -0.19421, -0.20321", \
                  "-0.02951, -0.04941, -0.06791, -0.08411, -0.09891, -0.12511, -0.14811, -0.16901, -0.17901, -0.18741", \
                  "-0.02601, -0.04561, -0.06351, -0.07911, -0.09331, -0.11821, -0.14021, -0.16021, -0.16981, -0.17791", \
                  "-0.02541, -0.04461, -0.06201, -0.07721, -0.09101, -0.11491, -0.13591, -0.15511, -0.16441, -0.17221", \
                  "-0.02821, -0.04691, -0.06381, -0.07881, -0.09231, -0.11551, -0.13571, -0.15401, -0.16281, -0.17031", \
                  "-0.03601, -0.05421, -0.07071, -0.08541, -0.09881, -0.12141, -0.14081, -0.15831, -0.16671, -0.17381", \
                  "-0.05581, -0.07341, -0.08921, -0.10361, -0.11691, -0.13921, -0.15801, -0.17461, -0.18241, -0.18901");
        }
        fall_constraint ("constraint_10x9") {
          index_1 ("0.01, 0.1061, 0.1589, 0.2161, 0.3448, 0.5, 0.7123, 1.008, 1.234, 1.5");
          index_2 ("0.01, 0.1127, 0.2445, 0.5, 0.6438, 0.7959, 0.9465, 1.126, 1.5");
          values ("-0.144222, -0.181622, -0.225621, -0.307114, -0.348608, -0.389161, -0.424597, -0.464481, -0.541084", \
                  "-0.109331, -0.146831, -0.190831, -0.272429, -0.313926, -0.354623, -0.39272, -0.435515, -0.518201", \
                  "-0.0946344, -0.131434, -0.175534, -0.257233, -0.298731, -0.33963, -0.377728, -0.420625, -0.503517", \
                  "-0.082336, -0.119136, -0.162836, -0.244335, -0.285834, -0.326833, -0.364931, -0.40793, -0.490825", \
                  "-0.0609383, -0.0979387, -0.141738, -0.223138, -0.264537, -0.305337, -0.343336, -0.386135, -0.469033", \
                  "-0.0423402, -0.0797398, -0.12364, -0.20504, -0.246439, -0.287239, -0.325339, -0.368138, -0.450737", \
                  "-0.0244407, -0.0624407, -0.106641, -0.187941, -0.229341, -0.27004, -0.30804, -0.35094, -0.433639", \
                  "-0.00834114, -0.0473412, -0.0918411, -0.173141, -0.214341, -0.255041, -0.292941, -0.33574, -0.41824", \
                  "-0.00114136, -0.0405412, -0.085141, -0.166441, -0.207541, -0.248141, -0.285941, -0.32864, -0.41104", \
                  "0.00355944, -0.0362406, -0.0808408, -0.162041, -0.203041, -0.243541, -0.28124, -0.32384, -0.40614");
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
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.122474, 0.282311, 0.4292, 0.650743, 0.9793, 1.5");
          index_2 ("0.0005, 0.00129781, 0.00336862, 0.00874366, 0.0226952, 0.0589081, 0.152903");
          values ("0.0930692, 0.101002, 0.118999, 0.16109, 0.26516, 0.532302, 1.22426", \
                  "0.123629, 0.131542, 0.14954, 0.191463, 0.295592, 0.562957, 1.255", \
                  "0.155946, 0.16432, 0.183008, 0.225554, 0.329911, 0.597435, 1.28966", \
                  "0.176758, 0.185556, 0.204783, 0.247672, 0.352453, 0.620118, 1.31243", \
                  "0.198691, 0.208191, 0.228364, 0.271899, 0.376611, 0.644841, 1.33718", \
                  "0.218934, 0.229513, 0.251206, 0.295933, 0.400774, 0.668942, 1.36171", \
                  "0.234327, 0.246541, 0.270822, 0.317873, 0.423216, 0.691027, 1.38435");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.122474, 0.282311, 0.4292, 0.650743, 0.9793, 1.5");
          index_2 ("0.0005, 0.00129781, 0.00336862, 0.00874366, 0.0226952, 0.0589081, 0.152903");
          values ("0.0295906, 0.0369541, 0.0565013, 0.110573, 0.255416, 0.635004, 1.62081", \
                  "0.0297604, 0.0371339, 0.056678, 0.110639, 0.255413, 0.635005, 1.62082", \
                  "0.0326473, 0.0394154, 0.0593353, 0.112284, 0.255909, 0.63501, 1.62082", \
                  "0.0347619, 0.0419913, 0.0611735, 0.113438, 0.25672, 0.635244, 1.62082", \
                  "0.0389295, 0.0459335, 0.0644353, 0.115039, 0.257459, 0.635922, 1.62082", \
                  "0.0446051, 0.0515281, 0.0690517, 0.11807, 0.258129, 0.636568, 1.62135", \
                  "0.0527873, 0.0599635, 0.0774572, 0.123339, 0.259856, 0.636946, 1.62206");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.122474, 0.282311, 0.4292, 0.650743, 0.9793, 1.5");
          index_2 ("0.0005, 0.00129781, 0.00336862, 0.00874366, 0.0226952, 0.0589081, 0.152903");
          values ("0.09527, 0.100782, 0.112086, 0.134795, 0.183278, 0.300569, 0.602551", \
                  "0.145079, 0.150494, 0.161725, 0.184479, 0.233048, 0.350399, 0.652467", \
                  "0.214234, 0.220047, 0.232154, 0.25555, 0.304521, 0.421996, 0.724128", \
                  "0.265475, 0.271931, 0.285208, 0.310122, 0.360597, 0.478419, 0.780476", \
                  "0.329339, 0.337009, 0.351922, 0.379088, 0.431345, 0.550366, 0.852447", \
                  "0.408266, 0.417111, 0.434345, 0.464687, 0.519641, 0.639521, 0.942346", \
                  "0.512542, 0.522836, 0.542838, 0.577619, 0.637112, 0.75883, 1.06162");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.122474, 0.282311, 0.4292, 0.650743, 0.9793, 1.5");
          index_2 ("0.0005, 0.00129781, 0.00336862, 0.00874366, 0.0226952, 0.0589081, 0.152903");
          values ("0.0208081, 0.0241316, 0.0325717, 0.0539396, 0.109019, 0.258659, 0.654951", \
                  "0.0204305, 0.0241893, 0.0328491, 0.0539683, 0.109119, 0.258653, 0.654973", \
                  "0.0242159, 0.0271851, 0.0355098, 0.055665, 0.109713, 0.258772, 0.654976", \
                  "0.0287243, 0.0316417, 0.0396896, 0.0596218, 0.112309, 0.259416, 0.655013", \
                  "0.0339789, 0.0377192, 0.0459264, 0.0648771, 0.116063, 0.261295, 0.655304", \
                  "0.0411067, 0.0455623, 0.0541627, 0.0726757, 0.121494, 0.263781, 0.656517", \
                  "0.0500478, 0.0553722, 0.0650597, 0.0842221, 0.130278, 0.267287, 0.658093");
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
