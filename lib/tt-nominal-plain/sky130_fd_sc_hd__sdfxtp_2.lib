/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261220T001811Z-f3c74678e5b0 of config tt-nominal-plain. Do not edit. */
library ("etalon_tt_nominal_plain_sky130_fd_sc_hd__sdfxtp_2") {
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
      capacitance : 0.00131693;
      rise_capacitance : 0.00133064;
      fall_capacitance : 0.00130322;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00124003;
      rise_capacitance : 0.00132171;
      fall_capacitance : 0.00115836;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.0654662, 0.16811, 0.22261", \
                  "0.0373854, 0.12568, 0.16718", \
                  "0.0740098, 0.15668, 0.19418");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.131129, 0.316773, 0.560273", \
                  "0.0650989, 0.249643, 0.499143", \
                  "0.0555742, 0.238995, 0.489745");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.0432092, -0.133315, -0.161065", \
                  "-0.030151, -0.112857, -0.145107", \
                  "-0.0723281, -0.152658, -0.184158");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.0768046, -0.250411, -0.455911", \
                  "-0.0203854, -0.199591, -0.433091", \
                  "-0.0119121, -0.192242, -0.429742");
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
          values ("0.178881, 0.228486, 1.32038", \
                  "0.21477, 0.264415, 1.35626", \
                  "0.243049, 0.292708, 1.38462", \
                  "0.275518, 0.325161, 1.41713", \
                  "0.297803, 0.347427, 1.43947");
        }
        rise_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0124206, 0.308543");
          values ("0.0150721, 0.0732274, 1.62518", \
                  "0.014507, 0.0734202, 1.62518", \
                  "0.0145838, 0.0733218, 1.62517", \
                  "0.0147742, 0.0734003, 1.62518", \
                  "0.0150434, 0.0734208, 1.62517");
        }
        cell_fall ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0124206, 0.308543");
          values ("0.165703, 0.199162, 0.679755", \
                  "0.200876, 0.234391, 0.714939", \
                  "0.227216, 0.26077, 0.741265", \
                  "0.255933, 0.289512, 0.770061", \
                  "0.269459, 0.303057, 0.783605");
        }
        fall_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.0124206, 0.308543");
          values ("0.013475, 0.038527, 0.656596", \
                  "0.0132179, 0.0386061, 0.656614", \
                  "0.0132332, 0.0385199, 0.6566", \
                  "0.0133235, 0.0385422, 0.656611", \
                  "0.0133513, 0.0385425, 0.656613");
        }
      }
    }
    pin ("SCD") {
      direction : input;
      capacitance : 0.00115895;
      rise_capacitance : 0.00116767;
      fall_capacitance : 0.00115023;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.0868285, 0.194473, 0.277723", \
                  "0.0590104, 0.160555, 0.233055", \
                  "0.0951035, 0.195774, 0.265274");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.17699, 0.351634, 0.596134", \
                  "0.114891, 0.292185, 0.544935", \
                  "0.110695, 0.287366, 0.545366");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.0638595, -0.164215, -0.228715", \
                  "-0.0511145, -0.14982, -0.21832", \
                  "-0.0934219, -0.192751, -0.260251");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.105946, -0.272302, -0.485802", \
                  "-0.0647083, -0.238164, -0.479664", \
                  "-0.0633281, -0.239158, -0.488408");
        }
      }
    }
    pin ("SCE") {
      direction : input;
      capacitance : 0.00227047;
      rise_capacitance : 0.00226712;
      fall_capacitance : 0.00227382;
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
          values ("0.172717, 0.217361, 0.260867", \
                  "0.106937, 0.151232, 0.207294", \
                  "0.0988301, 0.180909, 0.234409");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.141386, 0.30803, 0.53353", \
                  "0.0753281, 0.242669, 0.474169", \
                  "0.111583, 0.261253, 0.466382");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.05033, -0.148936, -0.146037", \
                  "-0.0374427, -0.106518, -0.0927682", \
                  "-0.055668, -0.100748, -0.0872476");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.0816993, -0.231305, -0.398305", \
                  "-0.0290885, -0.192794, -0.384638", \
                  "-0.0211406, -0.18747, -0.41097");
        }
      }
    }
  }
}
