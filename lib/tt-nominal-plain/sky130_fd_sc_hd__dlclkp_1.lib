/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261220T031333Z-642aeb11636a of config tt-nominal-plain. Do not edit. */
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
          values ("0.0914143, 0.123308, 0.146808, 0.164308, 0.177558, 0.196308, 0.207808, 0.215308, 0.219808", \
                  "0.071717, 0.104098, 0.127848, 0.144598, 0.157598, 0.176348, 0.187848, 0.194598, 0.199098", \
                  "0.063453, 0.0965721, 0.119322, 0.136072, 0.148322, 0.166822, 0.177322, 0.183822, 0.187572", \
                  "0.0634009, 0.0950074, 0.116757, 0.133257, 0.145757, 0.163257, 0.173757, 0.179507, 0.182757", \
                  "0.0653472, 0.0969413, 0.118441, 0.134441, 0.146191, 0.163691, 0.173691, 0.179941, 0.182441", \
                  "0.0693817, 0.100213, 0.121963, 0.137463, 0.149213, 0.165963, 0.175963, 0.181463, 0.183963", \
                  "0.0739646, 0.104784, 0.125784, 0.141784, 0.153784, 0.170534, 0.180284, 0.185784, 0.188284", \
                  "0.0797337, 0.11029, 0.13079, 0.14654, 0.15804, 0.17454, 0.18529, 0.18979, 0.19229", \
                  "0.0856041, 0.116148, 0.136648, 0.152148, 0.163648, 0.180148, 0.189898, 0.195398, 0.196898", \
                  "0.143395, 0.173116, 0.192616, 0.208116, 0.219616, 0.235366, 0.244866, 0.250366, 0.251866", \
                  "0.207036, 0.235707, 0.256207, 0.271707, 0.282207, 0.299207, 0.307957, 0.313207, 0.315207");
        }
        fall_constraint ("constraint_10x9") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("0.115546, 0.15894, 0.19794, 0.23369, 0.26544, 0.32494, 0.37944, 0.42994, 0.47744", \
                  "0.101151, 0.143782, 0.184282, 0.219282, 0.251532, 0.310032, 0.363532, 0.412032, 0.457532", \
                  "0.0914541, 0.133573, 0.173323, 0.209823, 0.241323, 0.300823, 0.354323, 0.402823, 0.449323", \
                  "0.077759, 0.119853, 0.160603, 0.196353, 0.228853, 0.288353, 0.341853, 0.391353, 0.436853", \
                  "0.0680004, 0.11107, 0.15057, 0.18707, 0.22057, 0.28007, 0.33357, 0.38307, 0.42957", \
                  "0.0616041, 0.104898, 0.145398, 0.181148, 0.213648, 0.274398, 0.328648, 0.378148, 0.424648", \
                  "0.0536521, 0.0981488, 0.138649, 0.175149, 0.207649, 0.268399, 0.322399, 0.372149, 0.418649", \
                  "0.0513727, 0.096094, 0.136594, 0.173094, 0.206594, 0.267094, 0.321594, 0.370844, 0.417594", \
                  "0.0513409, 0.0967867, 0.138287, 0.175037, 0.207537, 0.269037, 0.323537, 0.372787, 0.419537", \
                  "0.0550498, 0.10047, 0.14197, 0.17847, 0.21197, 0.27247, 0.32697, 0.37622, 0.42297");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint glitch bound (10 % of swing), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_9x9") {
          index_1 ("0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("-0.0388082, -0.0713082, -0.0938082, -0.110308, -0.121808, -0.137308, -0.146808, -0.151308, -0.152808", \
                  "-0.0322419, -0.0637419, -0.0862419, -0.100742, -0.112492, -0.127742, -0.136242, -0.141742, -0.143242", \
                  "-0.0298485, -0.0603485, -0.0810985, -0.0955985, -0.106848, -0.121348, -0.130098, -0.134598, -0.136098", \
                  "-0.0285721, -0.0578221, -0.0763221, -0.0908221, -0.100322, -0.114822, -0.122572, -0.127072, -0.127572", \
                  "-0.0304413, -0.0579413, -0.0754413, -0.0876913, -0.0971913, -0.109941, -0.117441, -0.120941, -0.121441", \
                  "-0.0340337, -0.0612837, -0.0767837, -0.0890337, -0.0975337, -0.109784, -0.117284, -0.119784, -0.120284", \
                  "-0.0396484, -0.0661484, -0.0816484, -0.0921484, -0.100648, -0.112398, -0.118898, -0.121398, -0.121898", \
                  "-0.0666159, -0.0921159, -0.106616, -0.116116, -0.123866, -0.133366, -0.138866, -0.141366, -0.140866", \
                  "-0.0992065, -0.123707, -0.138207, -0.148707, -0.155207, -0.163457, -0.167957, -0.169457, -0.169957");
        }
        fall_constraint ("constraint_9x9") {
          index_1 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
          values ("-0.104584, -0.14794, -0.18744, -0.22119, -0.25244, -0.30994, -0.36044, -0.40594, -0.44944", \
                  "-0.0765731, -0.119823, -0.160323, -0.197823, -0.230323, -0.289823, -0.341323, -0.389823, -0.434323", \
                  "-0.0588531, -0.102103, -0.142853, -0.180353, -0.213853, -0.276353, -0.329853, -0.379353, -0.424853", \
                  "-0.0478196, -0.0910696, -0.13157, -0.16907, -0.20357, -0.26507, -0.32057, -0.37107, -0.41757", \
                  "-0.0396484, -0.0838984, -0.124648, -0.162148, -0.196648, -0.258148, -0.314648, -0.365148, -0.411648", \
                  "-0.0306488, -0.0761488, -0.117649, -0.154149, -0.188649, -0.251149, -0.306649, -0.357149, -0.405649", \
                  "-0.027594, -0.073094, -0.114594, -0.152094, -0.186594, -0.248094, -0.303594, -0.355094, -0.402594", \
                  "-0.0282867, -0.0747867, -0.116537, -0.154037, -0.187537, -0.250037, -0.305537, -0.356037, -0.404537", \
                  "-0.0319702, -0.0784702, -0.12097, -0.15747, -0.19197, -0.25347, -0.30897, -0.36047, -0.40697");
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
