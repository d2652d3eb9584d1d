/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run 20261223T054358Z-dad223da92b6 of config tt-nominal-plain. Do not edit. */
library ("etalon_tt_nominal_plain_sky130_fd_sc_hd__dfrtp_1") {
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
  lu_table_template ("constraint_10x10") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  lu_table_template ("constraint_11x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template ("constraint_13x10") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  lu_table_template ("constraint_7x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template ("delay_10x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5");
  }
  lu_table_template ("delay_7x8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
  }
  cell ("sky130_fd_sc_hd__dfrtp_1") {
    area : 25.024;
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
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      direction : input;
      capacitance : 0.00131772;
      rise_capacitance : 0.00132979;
      fall_capacitance : 0.00130564;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00106077;
      rise_capacitance : 0.00108923;
      fall_capacitance : 0.0010323;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_10x10") {
          index_1 ("0.01, 0.04844, 0.09806, 0.1433, 0.2027, 0.3317, 0.5, 0.7075, 1, 1.5");
          index_2 ("0.01, 0.05455, 0.1068, 0.2173, 0.346, 0.5, 0.7154, 1.013, 1.243, 1.5");
          values ("0.0423957, 0.0573413, 0.0723852, 0.0953302, 0.113492, 0.128974, 0.143245, 0.154339, 0.158361, 0.159542", \
                  "0.0294318, 0.0445067, 0.059102, 0.0814138, 0.0990842, 0.114022, 0.127947, 0.138723, 0.142585, 0.143493", \
                  "0.021925, 0.0368954, 0.0508524, 0.0714606, 0.0876973, 0.10154, 0.11434, 0.124042, 0.127343, 0.128015", \
                  "0.0181129, 0.0328373, 0.046462, 0.0661741, 0.0816688, 0.0947123, 0.106585, 0.115462, 0.118237, 0.118302", \
                  "0.0149501, 0.0295159, 0.0428358, 0.0619089, 0.0769086, 0.089243, 0.100413, 0.108437, 0.110694, 0.110189", \
                  "0.0117313, 0.0260017, 0.0388914, 0.0572538, 0.0714307, 0.0830401, 0.0933914, 0.100475, 0.102064, 0.100923", \
                  "0.0114271, 0.0254642, 0.0379685, 0.0559097, 0.0693443, 0.0803831, 0.0900501, 0.0964756, 0.097663, 0.0961153", \
                  "0.014576, 0.0282964, 0.0405435, 0.0580096, 0.0710542, 0.0816095, 0.090744, 0.0966204, 0.0974778, 0.0956698", \
                  "0.0230675, 0.0366652, 0.0484902, 0.0655924, 0.0781283, 0.0881868, 0.0967935, 0.102088, 0.102677, 0.100626", \
                  "0.0441867, 0.0573784, 0.0689024, 0.0857032, 0.0977811, 0.10734, 0.115315, 0.119929, 0.120136, 0.117802");
        }
        fall_constraint ("constraint_11x9") {
          index_1 ("0.01, 0.04903, 0.1044, 0.1513, 0.2134, 0.3422, 0.5, 0.7075, 1, 1.228, 1.5");
          index_2 ("0.01, 0.08405, 0.1554, 0.3174, 0.5, 0.6922, 0.9143, 1.177, 1.5");
          values ("0.0843017, 0.117293, 0.150827, 0.221994, 0.289357, 0.350437, 0.413019, 0.479409, 0.553133", \
                  "0.0698556, 0.102845, 0.136418, 0.207814, 0.274813, 0.335755, 0.398334, 0.464792, 0.538637", \
                  "0.0566882, 0.0895329, 0.123366, 0.194303, 0.260924, 0.321761, 0.384345, 0.450952, 0.525073", \
                  "0.0485731, 0.0815664, 0.115308, 0.185963, 0.252545, 0.313401, 0.376091, 0.442972, 0.517557", \
                  "0.0399888, 0.0730691, 0.106904, 0.177085, 0.243598, 0.304485, 0.367347, 0.434479, 0.509455", \
                  "0.0276611, 0.0609145, 0.0945474, 0.163997, 0.230357, 0.291236, 0.354188, 0.421703, 0.497212", \
                  "0.0177206, 0.0512418, 0.0846894, 0.153414, 0.219533, 0.280326, 0.343422, 0.41113, 0.486994", \
                  "0.00976529, 0.043719, 0.0770248, 0.145184, 0.210962, 0.271619, 0.334697, 0.402512, 0.478663", \
                  "0.00495001, 0.039209, 0.0724535, 0.140101, 0.20563, 0.266168, 0.329147, 0.396975, 0.473295", \
                  "0.00496764, 0.0392417, 0.0724153, 0.139811, 0.205228, 0.265654, 0.328611, 0.396475, 0.472851", \
                  "0.00798239, 0.0421709, 0.0752134, 0.142363, 0.207682, 0.267944, 0.33085, 0.398787, 0.475236");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        /* second criterion: rise_constraint pushout (1.10 x relaxed delay), fall_constraint pushout (1.10 x relaxed delay) */
        rise_constraint ("constraint_7x9") {
          index_1 ("0.01, 0.05974, 0.1329, 0.2883, 0.5, 0.839, 1.5");
          index_2 ("0.01, 0.05303, 0.1049, 0.2142, 0.343, 0.5, 0.7075, 1, 1.5");
          values ("-0.0217395, -0.0362117, -0.0497743, -0.0681665, -0.0816558, -0.0919669, -0.0994316, -0.102545, -0.0959842", \
                  "-0.0125141, -0.0267855, -0.039793, -0.0570007, -0.0698995, -0.0797721, -0.0869504, -0.0900607, -0.0837998", \
                  "-0.0069813, -0.0210447, -0.0336486, -0.0502177, -0.0625685, -0.0721061, -0.0790499, -0.0820625, -0.0759921", \
                  "-0.00318455, -0.0167703, -0.0290306, -0.0452367, -0.0571585, -0.0663369, -0.073116, -0.0760865, -0.0702586", \
                  "-0.00466464, -0.0178855, -0.0298831, -0.0459762, -0.0576034, -0.0665789, -0.0732195, -0.0761944, -0.0706444", \
                  "-0.0142481, -0.0271399, -0.0387913, -0.0546563, -0.0661888, -0.0750192, -0.0814721, -0.0844353, -0.079223", \
                  "-0.0444598, -0.0570693, -0.0682539, -0.0841426, -0.0953043, -0.103896, -0.11016, -0.112958, -0.107875");
        }
        fall_constraint ("constraint_13x10") {
          index_1 ("0.01, 0.03661, 0.06656, 0.1007, 0.1214, 0.1412, 0.2097, 0.2997, 0.5, 0.713, 1.009, 1.235, 1.5");
          index_2 ("0.01, 0.06116, 0.1099, 0.2222, 0.3505, 0.5, 0.7281, 1.034, 1.25, 1.5");
          values ("-0.0356952, -0.0581141, -0.0809382, -0.129527, -0.17489, -0.219395, -0.277459, -0.343207, -0.385095, -0.430418", \
                  "-0.0271511, -0.049718, -0.0727332, -0.121469, -0.167812, -0.21313, -0.27264, -0.340589, -0.38336, -0.429574", \
                  "-0.019585, -0.0417682, -0.0646571, -0.113405, -0.160014, -0.206457, -0.267311, -0.337769, -0.382038, -0.429707", \
                  "-0.0123867, -0.0346898, -0.0576347, -0.106379, -0.153098, -0.199969, -0.261841, -0.333539, -0.379078, -0.428143", \
                  "-0.00907983, -0.0313593, -0.0543432, -0.103224, -0.149943, -0.197043, -0.259399, -0.331923, -0.377952, -0.427694", \
                  "-0.0059678, -0.0283396, -0.0511223, -0.100094, -0.146751, -0.194128, -0.256599, -0.329539, -0.376, -0.426299", \
                  "0.00369222, -0.0191379, -0.0419135, -0.0909092, -0.137753, -0.185255, -0.248375, -0.322317, -0.369551, -0.420626", \
                  "0.0133077, -0.0100529, -0.0328473, -0.0815958, -0.128586, -0.176366, -0.239986, -0.314654, -0.362454, -0.414182", \
                  "0.0276807, 0.00392366, -0.0192713, -0.0678349, -0.114864, -0.162608, -0.226613, -0.302109, -0.350573, -0.4031", \
                  "0.0359874, 0.0121716, -0.0110003, -0.0596486, -0.106585, -0.154138, -0.218303, -0.29416, -0.342974, -0.395955", \
                  "0.0405974, 0.0170664, -0.00609299, -0.0542355, -0.10124, -0.148736, -0.212832, -0.288835, -0.337885, -0.391196", \
                  "0.0406084, 0.0172638, -0.00575805, -0.0535218, -0.100355, -0.147824, -0.211869, -0.287853, -0.336969, -0.390429", \
                  "0.0379308, 0.0148071, -0.00803649, -0.055168, -0.10171, -0.149059, -0.212984, -0.2889, -0.338005, -0.391545");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.174876;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("delay_10x5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.1918, 0.282311, 0.4365, 0.650743, 0.9833, 1.5");
          index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.174876");
          values ("0.163079, 0.172542, 0.192525, 0.238041, 1.45814", \
                  "0.167685, 0.177076, 0.197089, 0.242626, 1.46277", \
                  "0.178472, 0.187927, 0.207919, 0.253396, 1.47353", \
                  "0.198873, 0.208244, 0.228269, 0.273815, 1.49396", \
                  "0.213241, 0.222632, 0.242616, 0.28815, 1.50835", \
                  "0.227106, 0.236417, 0.256391, 0.302008, 1.52221", \
                  "0.243902, 0.253357, 0.273362, 0.318857, 1.5391", \
                  "0.259432, 0.268767, 0.288774, 0.334336, 1.55459", \
                  "0.273188, 0.282569, 0.302578, 0.348108, 1.56838", \
                  "0.280849, 0.290202, 0.310186, 0.355712, 1.57608");
        }
        rise_transition ("delay_10x5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.1918, 0.282311, 0.4365, 0.650743, 0.9833, 1.5");
          index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.174876");
          values ("0.0200177, 0.0284172, 0.0495875, 0.107668, 1.84195", \
                  "0.020159, 0.0283614, 0.0496794, 0.107651, 1.84195", \
                  "0.0200725, 0.0284101, 0.049623, 0.107718, 1.84195", \
                  "0.0201541, 0.0283574, 0.0496743, 0.107823, 1.84195", \
                  "0.0195212, 0.0283174, 0.0494357, 0.107779, 1.84195", \
                  "0.0198123, 0.0282399, 0.0493761, 0.107847, 1.84195", \
                  "0.0201233, 0.0284133, 0.0496282, 0.107662, 1.84195", \
                  "0.0201733, 0.028158, 0.049758, 0.107841, 1.84195", \
                  "0.0195059, 0.0283397, 0.0496498, 0.10785, 1.84195", \
                  "0.0195006, 0.0283853, 0.0497235, 0.107851, 1.84195");
        }
        cell_fall ("delay_10x5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.1918, 0.282311, 0.4365, 0.650743, 0.9833, 1.5");
          index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.174876");
          values ("0.181805, 0.189906, 0.20502, 0.232195, 0.770966", \
                  "0.186312, 0.194501, 0.209466, 0.23674, 0.775653", \
                  "0.19697, 0.205238, 0.220335, 0.247508, 0.786347", \
                  "0.216974, 0.225109, 0.240119, 0.267398, 0.806257", \
                  "0.23045, 0.238591, 0.25364, 0.280872, 0.8197", \
                  "0.243217, 0.251403, 0.266428, 0.293711, 0.832516", \
                  "0.258424, 0.266701, 0.281748, 0.309035, 0.847861", \
                  "0.27174, 0.280019, 0.295057, 0.322353, 0.861191", \
                  "0.28221, 0.290493, 0.305544, 0.332832, 0.871673", \
                  "0.284652, 0.292925, 0.307978, 0.33527, 0.874121");
        }
        fall_transition ("delay_10x5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.1918, 0.282311, 0.4365, 0.650743, 0.9833, 1.5");
          index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.174876");
          values ("0.0188356, 0.0234996, 0.0334103, 0.0567222, 0.744291", \
                  "0.0192355, 0.0234979, 0.0335335, 0.0566723, 0.74428", \
                  "0.0194344, 0.0237314, 0.0333749, 0.0566255, 0.7443", \
                  "0.0189689, 0.0236086, 0.0335608, 0.0567602, 0.744277", \
                  "0.0189769, 0.0239329, 0.0333991, 0.0566834, 0.744291", \
                  "0.019136, 0.023522, 0.0334936, 0.0566512, 0.744299", \
                  "0.0193782, 0.0236738, 0.0334734, 0.0565521, 0.744298", \
                  "0.019382, 0.0236809, 0.0334802, 0.0565542, 0.744285", \
                  "0.0193938, 0.0236946, 0.0334806, 0.056552, 0.7443", \
                  "0.0193686, 0.023659, 0.0335136, 0.0566002, 0.744299");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall ("delay_7x8") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.01551, 0.0248204, 0.0658824, 0.174876");
          values ("0.104766, 0.11384, 0.130129, 0.159647, 0.182801, 0.213847, 0.345807, 0.695652", \
                  "0.11013, 0.119172, 0.135569, 0.165047, 0.188235, 0.219272, 0.351269, 0.701131", \
                  "0.123542, 0.132504, 0.148979, 0.178403, 0.201622, 0.232638, 0.364644, 0.714528", \
                  "0.156185, 0.165123, 0.181367, 0.210753, 0.233969, 0.265002, 0.39703, 0.746959", \
                  "0.230596, 0.239968, 0.256339, 0.285813, 0.308982, 0.340038, 0.472117, 0.82212", \
                  "0.363028, 0.375351, 0.396307, 0.430098, 0.453883, 0.485035, 0.617093, 0.966985", \
                  "0.579842, 0.596416, 0.624885, 0.667247, 0.691844, 0.723158, 0.854819, 1.20485");
        }
        fall_transition ("delay_7x8") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.01551, 0.0248204, 0.0658824, 0.174876");
          values ("0.0210205, 0.0264556, 0.0370982, 0.0588452, 0.0799701, 0.114212, 0.282615, 0.742693", \
                  "0.0211942, 0.0263068, 0.037019, 0.0587735, 0.0799504, 0.114188, 0.28259, 0.742699", \
                  "0.0210649, 0.026032, 0.0370309, 0.0588075, 0.0799549, 0.114166, 0.282615, 0.742689", \
                  "0.0209718, 0.0263577, 0.0369238, 0.0587682, 0.0799903, 0.114113, 0.282624, 0.742677", \
                  "0.0227487, 0.0276088, 0.0377318, 0.0591786, 0.0800335, 0.11417, 0.282596, 0.742702", \
                  "0.0332181, 0.0391053, 0.049909, 0.0665479, 0.0840929, 0.115952, 0.282871, 0.742702", \
                  "0.049914, 0.0576298, 0.0710657, 0.0809014, 0.0921814, 0.119302, 0.283563, 0.743261");
        }
      }
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.00188463;
      rise_capacitance : 0.00188317;
      fall_capacitance : 0.00188608;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
}
