/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261221T044930Z-3274299a1e90 of config tt-nominal-plain. Do not edit. */
library ("etalon_tt_nominal_plain_sky130_fd_sc_hd__dfxtp_4") {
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
  lu_table_template ("constraint_7x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template ("constraint_8x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template ("constraint_9x8") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
  }
  lu_table_template ("delay_3x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  cell ("sky130_fd_sc_hd__dfxtp_4") {
    area : 23.7728;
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
      next_state : "D";
    }
    pin ("CLK") {
      direction : input;
      capacitance : 0.00125583;
      rise_capacitance : 0.00132597;
      fall_capacitance : 0.00118568;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00101824;
      rise_capacitance : 0.00107782;
      fall_capacitance : 0.000958656;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_10x9") {
          index_1 ("0.01, 0.04983, 0.09752, 0.1434, 0.2018, 0.3308, 0.5, 0.839, 1.12, 1.5");
          index_2 ("0.01, 0.05376, 0.1061, 0.2162, 0.3449, 0.5, 0.7126, 1.009, 1.5");
          values ("0.0342177, 0.0488265, 0.0638791, 0.0859888, 0.103449, 0.117785, 0.130471, 0.13981, 0.142627", \
                  "0.0238586, 0.0386642, 0.0529122, 0.0735362, 0.0900876, 0.103701, 0.115895, 0.124852, 0.127167", \
                  "0.0178908, 0.0325093, 0.0463201, 0.0656689, 0.0808737, 0.0934818, 0.104531, 0.112454, 0.113764", \
                  "0.0143167, 0.0288119, 0.0422601, 0.0610141, 0.0756284, 0.0876349, 0.0979788, 0.105035, 0.105326", \
                  "0.0115303, 0.0258422, 0.0389642, 0.0572992, 0.0714224, 0.0829949, 0.0928604, 0.0993419, 0.0987407", \
                  "0.0086298, 0.0226527, 0.0354141, 0.0531268, 0.0666391, 0.0775825, 0.08684, 0.0926738, 0.0912189", \
                  "0.00870366, 0.0224138, 0.034944, 0.0523643, 0.0653178, 0.0757905, 0.0845643, 0.0899491, 0.0879792", \
                  "0.0158446, 0.0291505, 0.0412439, 0.0581631, 0.0706808, 0.0806346, 0.0888337, 0.0936893, 0.0912862", \
                  "0.025911, 0.0390566, 0.0508346, 0.0675526, 0.0796984, 0.0893453, 0.0972441, 0.10182, 0.099224", \
                  "0.0428257, 0.0557853, 0.0673537, 0.0838877, 0.0958131, 0.105155, 0.11271, 0.116942, 0.114079");
        }
        fall_constraint ("constraint_9x8") {
          index_1 ("0.01, 0.04986, 0.1047, 0.2138, 0.3427, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.1549, 0.3167, 0.5, 0.6906, 0.9117, 1.175, 1.5");
          values ("0.0813249, 0.147535, 0.218432, 0.285218, 0.34511, 0.406623, 0.472241, 0.545468", \
                  "0.0668484, 0.133225, 0.204022, 0.270509, 0.330261, 0.391776, 0.45749, 0.530793", \
                  "0.0537945, 0.120214, 0.190573, 0.256769, 0.316473, 0.378093, 0.444098, 0.517727", \
                  "0.0369038, 0.103557, 0.173269, 0.239345, 0.299166, 0.361165, 0.427758, 0.502359", \
                  "0.0242782, 0.0909041, 0.159951, 0.225931, 0.285741, 0.347877, 0.414879, 0.490108", \
                  "0.0141251, 0.0809002, 0.149236, 0.21495, 0.274711, 0.336997, 0.40426, 0.479898", \
                  "0.0059041, 0.0730459, 0.14074, 0.206177, 0.26579, 0.328079, 0.395456, 0.471367", \
                  "0.000926183, 0.0682082, 0.135492, 0.200683, 0.26009, 0.322329, 0.389757, 0.465831", \
                  "0.00364757, 0.0705356, 0.137337, 0.202314, 0.261534, 0.32368, 0.391158, 0.467362");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_7x9") {
          index_1 ("0.01, 0.05882, 0.1329, 0.2883, 0.5, 0.839, 1.5");
          index_2 ("0.01, 0.05273, 0.1048, 0.2141, 0.3429, 0.5, 0.7075, 1, 1.5");
          values ("-0.021019, -0.0353364, -0.0487515, -0.0667517, -0.0799536, -0.0898072, -0.0967541, -0.0993329, -0.0918664", \
                  "-0.0116653, -0.0258307, -0.0387365, -0.0556703, -0.0682462, -0.0776736, -0.0843949, -0.0869103, -0.0798989", \
                  "-0.00591355, -0.0198071, -0.0323416, -0.0487055, -0.0607418, -0.0699189, -0.0764712, -0.0789716, -0.0721273", \
                  "-0.00194913, -0.0154242, -0.0276691, -0.0436043, -0.0552603, -0.064149, -0.0705438, -0.0730559, -0.0665681", \
                  "-0.00337235, -0.0164838, -0.0284282, -0.0442073, -0.0556662, -0.06437, -0.0706625, -0.0732171, -0.0670573", \
                  "-0.0128732, -0.025563, -0.0372765, -0.0529395, -0.0642085, -0.0727759, -0.0789506, -0.0815279, -0.0757388", \
                  "-0.043042, -0.055426, -0.0666971, -0.0823539, -0.0933473, -0.101709, -0.107703, -0.110159, -0.104586");
        }
        fall_constraint ("constraint_8x9") {
          index_1 ("0.01, 0.06611, 0.1411, 0.2996, 0.5, 0.7126, 1.009, 1.5");
          index_2 ("0.01, 0.1477, 0.2274, 0.308, 0.5, 0.7345, 1.044, 1.253, 1.5");
          values ("-0.0406469, -0.103768, -0.138421, -0.16919, -0.231408, -0.29522, -0.36693, -0.410768, -0.459087", \
                  "-0.0242765, -0.0870101, -0.121871, -0.152933, -0.216338, -0.281639, -0.355936, -0.401177, -0.450782", \
                  "-0.0099402, -0.0727755, -0.107292, -0.13819, -0.20214, -0.268686, -0.345018, -0.391566, -0.442995", \
                  "0.00927328, -0.0539676, -0.0882861, -0.119277, -0.183234, -0.250505, -0.327995, -0.375487, -0.428097", \
                  "0.0235075, -0.0406825, -0.0745168, -0.105527, -0.169386, -0.236903, -0.315171, -0.363144, -0.416341", \
                  "0.0316552, -0.0327605, -0.0666383, -0.0974404, -0.161334, -0.228891, -0.307485, -0.355869, -0.409504", \
                  "0.0358414, -0.0282821, -0.0619128, -0.09269, -0.156661, -0.224267, -0.303081, -0.351714, -0.405695", \
                  "0.0322667, -0.0310062, -0.064188, -0.0947492, -0.158772, -0.226506, -0.305521, -0.354416, -0.408798");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.54658;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("delay_3x3") {
          index_1 ("0.01, 0.122474, 1.5");
          index_2 ("0.0005, 0.0165315, 0.54658");
          values ("0.199237, 0.23784, 1.21639", \
                  "0.235244, 0.273771, 1.25243", \
                  "0.318205, 0.356783, 1.3356");
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.01, 0.122474, 1.5");
          index_2 ("0.0005, 0.0165315, 0.54658");
          values ("0.0166727, 0.0549297, 1.44134", \
                  "0.0169772, 0.0549013, 1.44134", \
                  "0.016432, 0.0549296, 1.44134");
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.01, 0.122474, 1.5");
          index_2 ("0.0005, 0.0165315, 0.54658");
          values ("0.196473, 0.229477, 0.671284", \
                  "0.231692, 0.264743, 0.706541", \
                  "0.300437, 0.333502, 0.775297");
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.01, 0.122474, 1.5");
          index_2 ("0.0005, 0.0165315, 0.54658");
          values ("0.019011, 0.0393248, 0.584789", \
                  "0.0191235, 0.0393355, 0.584784", \
                  "0.019275, 0.0392915, 0.584776");
        }
      }
    }
  }
}
