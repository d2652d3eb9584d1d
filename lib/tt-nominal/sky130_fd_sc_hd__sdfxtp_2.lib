/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261220T001835Z-f3c74678e5b0 of config tt-nominal. Do not edit. */
library ("etalon_tt_nominal_sky130_fd_sc_hd__sdfxtp_2") {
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
  cell ("sky130_fd_sc_hd__sdfxtp_2") {
    area : 27.5264;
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
      clocked_on : "CLK";
      next_state : "(D&!SCE) | (SCD&SCE)";
    }
    pin ("CLK") {
      direction : input;
      capacitance : 0.00192413;
      rise_capacitance : 0.0020259;
      fall_capacitance : 0.00182236;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00163435;
      rise_capacitance : 0.00174213;
      fall_capacitance : 0.00152657;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.134934, 0.270328, 0.387078", \
                  "0.0552083, 0.182503, 0.286003", \
                  "0.0524365, 0.176107, 0.271857");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.206913, 0.406557, 0.732057", \
                  "0.0988385, 0.298633, 0.623133", \
                  "0.0309346, 0.231355, 0.551355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.0779648, -0.203321, -0.286821", \
                  "-0.0276666, -0.149122, -0.235622", \
                  "-0.0297314, -0.148811, -0.235311");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.0928692, -0.280225, -0.512725", \
                  "-0.00809891, -0.202555, -0.486055", \
                  "0.0502969, -0.147783, -0.439033");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.308543;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0124206, 0.308543");
          values ("0.279465, 0.329968, 1.42285", \
                  "0.320359, 0.370871, 1.46362", \
                  "0.366273, 0.416787, 1.50948", \
                  "0.428999, 0.479488, 1.57214", \
                  "0.501046, 0.551606, 1.64424");
        }
        rise_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0124206, 0.308543");
          values ("0.0225433, 0.0790763, 1.62976", \
                  "0.0225771, 0.0790508, 1.62975", \
                  "0.0227369, 0.0792335, 1.62975", \
                  "0.0225676, 0.0791279, 1.62976", \
                  "0.0228722, 0.0792626, 1.62976");
        }
        cell_fall ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0124206, 0.308543");
          values ("0.299808, 0.335572, 0.819987", \
                  "0.340131, 0.376069, 0.860367", \
                  "0.384934, 0.420857, 0.90519", \
                  "0.445307, 0.481104, 0.96548", \
                  "0.512751, 0.548597, 1.03297");
        }
        fall_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0124206, 0.308543");
          values ("0.0190632, 0.0450068, 0.658931", \
                  "0.019609, 0.0450403, 0.65892", \
                  "0.0196633, 0.0450149, 0.658917", \
                  "0.01907, 0.0450063, 0.658907", \
                  "0.0192211, 0.0449357, 0.658908");
        }
      }
    }
    pin ("SCD") {
      direction : input;
      capacitance : 0.00168932;
      rise_capacitance : 0.00169601;
      fall_capacitance : 0.00168263;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.162705, 0.287599, 0.415849", \
                  "0.0826406, 0.203935, 0.322435", \
                  "0.0798037, 0.200474, 0.316474");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.270151, 0.449795, 0.750295", \
                  "0.164713, 0.345258, 0.648758", \
                  "0.102217, 0.282137, 0.586637");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.104274, -0.22288, -0.33163", \
                  "-0.0537604, -0.173466, -0.282966", \
                  "-0.0555986, -0.174678, -0.284928");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.128715, -0.300071, -0.534571", \
                  "-0.0594322, -0.234888, -0.506388", \
                  "-0.0122119, -0.190542, -0.472042");
        }
      }
    }
    pin ("SCE") {
      direction : input;
      capacitance : 0.00373163;
      rise_capacitance : 0.00375451;
      fall_capacitance : 0.00370874;
      nextstate_type : scan_enable;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.27456, 0.357204, 0.420183", \
                  "0.167448, 0.249992, 0.319674", \
                  "0.101467, 0.198927, 0.308427");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.217594, 0.396482, 0.680738", \
                  "0.131609, 0.316154, 0.573247", \
                  "0.127924, 0.311594, 0.532094");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.0866839, -0.21829, -0.261948", \
                  "-0.0387656, -0.156002, -0.183502", \
                  "-0.0194854, -0.103815, -0.130565");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.102126, -0.268982, -0.488232", \
                  "-0.015302, -0.187758, -0.443258", \
                  "0.0443867, -0.131193, -0.393693");
        }
      }
    }
  }
}
