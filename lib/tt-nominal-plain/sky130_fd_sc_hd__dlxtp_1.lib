/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261220T001811Z-f3c74678e5b0 of config tt-nominal-plain. Do not edit. */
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
  lu_table_template ("constraint_3x3") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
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
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.140931, 0.186575, 0.172075", \
                  "0.0679843, 0.109529, 0.0940286", \
                  "0.0322666, 0.064937, 0.046187");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.0395435, 0.186187, 0.353687", \
                  "-0.119458, 0.024336, 0.188586", \
                  "-0.288835, -0.147165, 0.0135854");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        /* second criterion: rise_constraint glitch bound (10 % of swing), fall_constraint glitch bound (10 % of swing) */
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.136469, -0.183575, -0.168075", \
                  "-0.0450729, -0.0915286, -0.0740286", \
                  "0.0473926, 0.00131299, 0.020563");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.0316875, -0.181187, -0.350687", \
                  "0.124414, -0.022086, -0.186586", \
                  "0.293665, 0.149915, -0.0115854");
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
