/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261220T001835Z-f3c74678e5b0 of config tt-nominal. Do not edit. */
library ("etalon_tt_nominal_sky130_fd_sc_hd__dlxtp_1") {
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
      capacitance : 0.0020243;
      rise_capacitance : 0.00204083;
      fall_capacitance : 0.00200777;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.201609, 0.275253, 0.289753", \
                  "0.0993281, 0.168872, 0.180372", \
                  "0.0341289, 0.0955493, 0.103049");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.0319986, 0.203643, 0.404143", \
                  "-0.157385, 0.014159, 0.211659", \
                  "-0.377416, -0.206996, -0.0132456");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        /* second criterion: rise_constraint glitch bound (10 % of swing), fall_constraint glitch bound (10 % of swing) */
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.192897, -0.268253, -0.281753", \
                  "-0.0714166, -0.145872, -0.158372", \
                  "0.0595303, -0.0167993, -0.0292993");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.0231425, -0.197643, -0.400143", \
                  "0.166341, -0.008159, -0.207659", \
                  "0.389246, 0.214746, 0.0172456");
        }
      }
    }
    pin ("GATE") {
      direction : input;
      capacitance : 0.00190792;
      rise_capacitance : 0.0019774;
      fall_capacitance : 0.00183844;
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
          values ("0.284076, 0.350166, 1.46611", \
                  "0.322036, 0.388268, 1.50409", \
                  "0.358191, 0.424491, 1.54022", \
                  "0.404963, 0.471243, 1.5869", \
                  "0.453511, 0.519805, 1.63549");
        }
        rise_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00895062, 0.160227");
          values ("0.0272336, 0.1103, 1.69572", \
                  "0.0267037, 0.110301, 1.69572", \
                  "0.0272643, 0.110265, 1.69571", \
                  "0.0273605, 0.110284, 1.69572", \
                  "0.0273307, 0.110268, 1.69572");
        }
        cell_fall ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00895062, 0.160227");
          values ("0.25939, 0.297955, 0.786872", \
                  "0.298304, 0.336855, 0.825746", \
                  "0.333946, 0.372451, 0.861318", \
                  "0.378369, 0.416868, 0.905752", \
                  "0.418979, 0.457493, 0.946378");
        }
        fall_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00895062, 0.160227");
          values ("0.0184642, 0.0521104, 0.684206", \
                  "0.0183962, 0.0519154, 0.684188", \
                  "0.0185012, 0.0520966, 0.684213", \
                  "0.018487, 0.052078, 0.684215", \
                  "0.0185374, 0.0521193, 0.684214");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00895062, 0.160227");
          values ("0.310662, 0.376858, 1.49251", \
                  "0.344309, 0.410419, 1.52609", \
                  "0.368616, 0.434806, 1.55049", \
                  "0.393278, 0.459481, 1.57514", \
                  "0.401129, 0.467298, 1.58297");
        }
        rise_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00895062, 0.160227");
          values ("0.0272098, 0.110274, 1.69572", \
                  "0.0272002, 0.110171, 1.69571", \
                  "0.0272495, 0.110221, 1.69572", \
                  "0.0272416, 0.110271, 1.69572", \
                  "0.0270779, 0.110293, 1.69572");
        }
        cell_fall ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00895062, 0.160227");
          values ("0.211036, 0.249572, 0.738632", \
                  "0.260571, 0.299068, 0.788172", \
                  "0.323157, 0.361659, 0.850741", \
                  "0.425278, 0.463767, 0.952865", \
                  "0.592525, 0.631061, 1.12016");
        }
        fall_transition ("delay_5x3") {
          index_1 ("0.01, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00895062, 0.160227");
          values ("0.0183693, 0.0519722, 0.684193", \
                  "0.0181656, 0.0518979, 0.684204", \
                  "0.0183636, 0.0519663, 0.684216", \
                  "0.0182901, 0.0520429, 0.684195", \
                  "0.0182955, 0.0519646, 0.684191");
        }
      }
    }
  }
}
