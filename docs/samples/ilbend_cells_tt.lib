/*
 * Liberty library ilbend_cells_tt, written by ilbend.liberty.writer.
 * Corner tt: fet tt, rc typical, 25 C, 1.8 V.
 * generator: ilbend
 * model_library: /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice section tt
 * settings: corner tt, model_library legacy, cell_netlist extracted, supplies VPWR/VGND, head kit, layout drawn, extracted and checked
 * source: ngspice runs of the project (no shipped table copied)
 */
library ("ilbend_cells_tt") {
  technology ("cmos");
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  default_max_transition : 1.5;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_fanout_load : 1;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  voltage_map (KAPWR, 1.8);
  lu_table_template ("del_1_7_7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
    area : 6.256;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0016448;
      rise_capacitance : 0.0016469;
      fall_capacitance : 0.0016427;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : "input";
      capacitance : 0.002521;
      rise_capacitance : 0.0025199;
      fall_capacitance : 0.002522;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : "output";
      function : "(!SLEEP&A)";
      max_capacitance : 0.077733;
      max_transition : 1.5;
      power_down_function : "(!VPWR+VGND)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "SLEEP";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.053133, 0.12247, 0.28231, 0.52813, 0.98798, 1.5");
          index_2 ("0.0005, 0.0017655, 0.004094, 0.0094934, 0.017839, 0.033522, 0.077733");
          values ( \
            "0.060146, 0.078547, 0.11155, 0.18675, 0.30199, 0.51789, 1.1259", \
            "0.078334, 0.096326, 0.12913, 0.20456, 0.32035, 0.53687, 1.1455", \
            "0.10562, 0.12386, 0.15648, 0.23159, 0.34725, 0.56393, 1.173", \
            "0.15341, 0.17814, 0.21697, 0.29382, 0.40938, 0.62593, 1.2352", \
            "0.20959, 0.2432, 0.29308, 0.38559, 0.50519, 0.72194, 1.3312", \
            "0.29213, 0.3395, 0.40812, 0.52808, 0.67373, 0.90166, 1.5116", \
            "0.37307, 0.43088, 0.51573, 0.66275, 0.83487, 1.0944, 1.7126" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.053133, 0.12247, 0.28231, 0.52813, 0.98798, 1.5");
          index_2 ("0.0005, 0.0017655, 0.004094, 0.0094934, 0.017839, 0.033522, 0.077733");
          values ( \
            "0.016341, 0.020478, 0.027669, 0.043596, 0.067633, 0.11236, 0.23787", \
            "0.030775, 0.036006, 0.043915, 0.059661, 0.083689, 0.12842, 0.25394", \
            "0.042823, 0.050935, 0.06296, 0.084454, 0.10986, 0.15446, 0.2799", \
            "0.054495, 0.067118, 0.086025, 0.11965, 0.15875, 0.21424, 0.34011", \
            "0.057659, 0.07525, 0.10195, 0.14935, 0.2043, 0.28175, 0.43354", \
            "0.045393, 0.070223, 0.10787, 0.17491, 0.25252, 0.36146, 0.57302", \
            "0.019304, 0.050478, 0.097863, 0.18231, 0.28014, 0.41731, 0.68252" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.053133, 0.12247, 0.28231, 0.52813, 0.98798, 1.5");
          index_2 ("0.0005, 0.0017655, 0.004094, 0.0094934, 0.017839, 0.033522, 0.077733");
          values ( \
            "0.048084, 0.071776, 0.11531, 0.216, 0.37142, 0.66337, 1.4862", \
            "0.048106, 0.071798, 0.11533, 0.216, 0.37142, 0.66336, 1.4862", \
            "0.05238, 0.074039, 0.11565, 0.216, 0.37142, 0.66336, 1.4862", \
            "0.07222, 0.093225, 0.12931, 0.22065, 0.37149, 0.66337, 1.4862", \
            "0.1014, 0.12428, 0.16276, 0.24553, 0.38385, 0.66413, 1.4862", \
            "0.14938, 0.17677, 0.22075, 0.30978, 0.43589, 0.69082, 1.4862", \
            "0.19259, 0.22525, 0.27677, 0.37567, 0.50901, 0.74619, 1.4999" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.053133, 0.12247, 0.28231, 0.52813, 0.98798, 1.5");
          index_2 ("0.0005, 0.0017655, 0.004094, 0.0094934, 0.017839, 0.033522, 0.077733");
          values ( \
            "0.012482, 0.017178, 0.025607, 0.045461, 0.0761, 0.13382, 0.2968", \
            "0.018251, 0.021741, 0.028389, 0.046122, 0.076041, 0.13382, 0.2968", \
            "0.029143, 0.034698, 0.043062, 0.057904, 0.082124, 0.13467, 0.29679", \
            "0.048498, 0.057233, 0.069992, 0.09208, 0.11779, 0.1586, 0.30017", \
            "0.072268, 0.084763, 0.10271, 0.13326, 0.16811, 0.21758, 0.33499", \
            "0.109, 0.12714, 0.15277, 0.19568, 0.24381, 0.31102, 0.44406", \
            "0.14411, 0.16751, 0.20032, 0.25462, 0.31481, 0.39802, 0.56076" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.053133, 0.12247, 0.28231, 0.52813, 0.98798, 1.5");
          index_2 ("0.0005, 0.0017655, 0.004094, 0.0094934, 0.017839, 0.033522, 0.077733");
          values ( \
            "0.075271, 0.094209, 0.128, 0.20418, 0.31997, 0.53621, 1.1443", \
            "0.090914, 0.10954, 0.14303, 0.21919, 0.33527, 0.55187, 1.1603", \
            "0.11075, 0.12913, 0.16241, 0.2384, 0.35462, 0.57155, 1.1804", \
            "0.13729, 0.15552, 0.1886, 0.26445, 0.38051, 0.59751, 1.2068", \
            "0.15946, 0.17763, 0.21036, 0.28579, 0.40186, 0.61881, 1.2282", \
            "0.17645, 0.19543, 0.22796, 0.30275, 0.41835, 0.6352, 1.2447", \
            "0.17706, 0.1979, 0.23099, 0.30526, 0.42042, 0.6369, 1.2464" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.053133, 0.12247, 0.28231, 0.52813, 0.98798, 1.5");
          index_2 ("0.0005, 0.0017655, 0.004094, 0.0094934, 0.017839, 0.033522, 0.077733");
          values ( \
            "0.096954, 0.10455, 0.11567, 0.1361, 0.16288, 0.20915, 0.33484", \
            "0.11549, 0.12307, 0.13415, 0.15459, 0.18139, 0.22755, 0.35336", \
            "0.14834, 0.15588, 0.16696, 0.18743, 0.21425, 0.26045, 0.38628", \
            "0.22138, 0.22946, 0.24112, 0.26211, 0.28921, 0.33555, 0.46143", \
            "0.30827, 0.31808, 0.33186, 0.35539, 0.38434, 0.43196, 0.55806", \
            "0.43238, 0.44458, 0.46151, 0.48958, 0.52175, 0.57169, 0.69915", \
            "0.54467, 0.55861, 0.57819, 0.61044, 0.64624, 0.69895, 0.82771" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.053133, 0.12247, 0.28231, 0.52813, 0.98798, 1.5");
          index_2 ("0.0005, 0.0017655, 0.004094, 0.0094934, 0.017839, 0.033522, 0.077733");
          values ( \
            "0.048039, 0.071734, 0.11532, 0.216, 0.37141, 0.66335, 1.4862", \
            "0.048041, 0.071757, 0.11532, 0.21601, 0.37142, 0.66334, 1.4862", \
            "0.048319, 0.071901, 0.11533, 0.21599, 0.37141, 0.66337, 1.4863", \
            "0.049633, 0.07264, 0.11597, 0.21637, 0.37154, 0.66336, 1.4862", \
            "0.052599, 0.074314, 0.11655, 0.21679, 0.37202, 0.66367, 1.4863", \
            "0.060016, 0.079235, 0.11874, 0.21739, 0.37248, 0.66421, 1.4866", \
            "0.068484, 0.086393, 0.12283, 0.21852, 0.37295, 0.66453, 1.4869" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.053133, 0.12247, 0.28231, 0.52813, 0.98798, 1.5");
          index_2 ("0.0005, 0.0017655, 0.004094, 0.0094934, 0.017839, 0.033522, 0.077733");
          values ( \
            "0.022307, 0.027343, 0.035877, 0.054471, 0.082756, 0.13739, 0.29753", \
            "0.022248, 0.027321, 0.035827, 0.054393, 0.082768, 0.1374, 0.29753", \
            "0.02234, 0.027429, 0.035927, 0.054446, 0.082792, 0.1374, 0.29753", \
            "0.025786, 0.030586, 0.038532, 0.056074, 0.083657, 0.13777, 0.29758", \
            "0.034087, 0.039179, 0.046993, 0.06368, 0.089764, 0.14167, 0.29862", \
            "0.045784, 0.051921, 0.060694, 0.076967, 0.10103, 0.1497, 0.3026", \
            "0.0558, 0.062813, 0.072739, 0.090054, 0.11312, 0.15873, 0.30633" \
          );
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
    area : 7.5072;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0018745;
      rise_capacitance : 0.0018798;
      fall_capacitance : 0.0018692;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : "input";
      capacitance : 0.001848;
      rise_capacitance : 0.0018481;
      fall_capacitance : 0.0018478;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : "output";
      function : "(A&!SLEEP)";
      max_capacitance : 0.16037;
      max_transition : 1.5;
      power_down_function : "(!VPWR+VGND)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.099397, 0.22912, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.002116, 0.0055361, 0.011389, 0.029796, 0.061296, 0.16037");
          values ( \
            "0.082093, 0.095697, 0.12065, 0.16058, 0.28288, 0.49076, 1.1437", \
            "0.10791, 0.12145, 0.14626, 0.1861, 0.30853, 0.51659, 1.1697", \
            "0.13612, 0.15038, 0.17576, 0.21589, 0.33832, 0.54652, 1.1998", \
            "0.15464, 0.16953, 0.19537, 0.23566, 0.35849, 0.5667, 1.2201", \
            "0.18466, 0.20131, 0.22851, 0.26926, 0.39214, 0.60087, 1.2543", \
            "0.20198, 0.22082, 0.24981, 0.29133, 0.41417, 0.6228, 1.2767", \
            "0.21136, 0.23336, 0.26551, 0.30857, 0.43164, 0.64004, 1.2943" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.099397, 0.22912, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.002116, 0.0055361, 0.011389, 0.029796, 0.061296, 0.16037");
          values ( \
            "0.11254, 0.1232, 0.13961, 0.16146, 0.21828, 0.30855, 0.58945", \
            "0.15265, 0.16326, 0.17963, 0.20149, 0.25835, 0.34863, 0.62954", \
            "0.21491, 0.22548, 0.24181, 0.26371, 0.32066, 0.411, 0.69195", \
            "0.26778, 0.27922, 0.29635, 0.31867, 0.37591, 0.46633, 0.74729", \
            "0.37532, 0.38952, 0.40988, 0.43488, 0.495, 0.58633, 0.86716", \
            "0.47146, 0.48811, 0.51162, 0.53949, 0.60271, 0.6951, 0.97656", \
            "0.59396, 0.61341, 0.6408, 0.67273, 0.74074, 0.83486, 1.1167" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.099397, 0.22912, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.002116, 0.0055361, 0.011389, 0.029796, 0.061296, 0.16037");
          values ( \
            "0.024508, 0.038298, 0.068167, 0.12091, 0.29039, 0.58186, 1.4989", \
            "0.024505, 0.03848, 0.068194, 0.12092, 0.2904, 0.58188, 1.4989", \
            "0.027017, 0.040435, 0.069737, 0.12172, 0.29047, 0.58188, 1.4989", \
            "0.029105, 0.042387, 0.070983, 0.12274, 0.29102, 0.5819, 1.4989", \
            "0.034706, 0.047415, 0.074578, 0.12456, 0.29194, 0.58273, 1.4989", \
            "0.040884, 0.053428, 0.078994, 0.12705, 0.29242, 0.58328, 1.4994", \
            "0.048989, 0.062263, 0.086498, 0.13168, 0.29355, 0.58357, 1.5" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.099397, 0.22912, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.002116, 0.0055361, 0.011389, 0.029796, 0.061296, 0.16037");
          values ( \
            "0.021941, 0.028761, 0.041173, 0.060938, 0.12367, 0.23615, 0.59983", \
            "0.021968, 0.02884, 0.041202, 0.060972, 0.12369, 0.23615, 0.59984", \
            "0.022256, 0.029013, 0.041436, 0.061111, 0.12372, 0.23616, 0.59984", \
            "0.025644, 0.031996, 0.04362, 0.062629, 0.12427, 0.23632, 0.59985", \
            "0.034028, 0.041295, 0.052752, 0.070717, 0.12949, 0.23866, 0.60005", \
            "0.041732, 0.049874, 0.061997, 0.07934, 0.13532, 0.24218, 0.60124", \
            "0.051196, 0.060637, 0.074035, 0.091529, 0.1444, 0.24693, 0.60306" \
          );
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.099397, 0.22912, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.002116, 0.0055361, 0.011389, 0.029796, 0.061296, 0.16037");
          values ( \
            "0.15232, 0.16596, 0.19086, 0.23077, 0.35326, 0.56136, 1.2145", \
            "0.19201, 0.20564, 0.23055, 0.27045, 0.39294, 0.60104, 1.2542", \
            "0.25184, 0.2655, 0.29039, 0.33027, 0.45275, 0.66087, 1.3141", \
            "0.29837, 0.3121, 0.33706, 0.37695, 0.49944, 0.7076, 1.3608", \
            "0.39353, 0.40741, 0.43247, 0.47244, 0.595, 0.80323, 1.4566", \
            "0.47982, 0.49388, 0.51909, 0.55915, 0.68178, 0.89005, 1.5434", \
            "0.59095, 0.60538, 0.63082, 0.67102, 0.79379, 1.0021, 1.6555" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.099397, 0.22912, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.002116, 0.0055361, 0.011389, 0.029796, 0.061296, 0.16037");
          values ( \
            "0.12606, 0.13645, 0.15259, 0.17422, 0.23073, 0.32082, 0.60156", \
            "0.15358, 0.16395, 0.18007, 0.20168, 0.2582, 0.34829, 0.62903", \
            "0.17555, 0.18594, 0.20207, 0.22373, 0.28028, 0.37037, 0.65111", \
            "0.18789, 0.19826, 0.21437, 0.23603, 0.29262, 0.38274, 0.66348", \
            "0.20541, 0.21578, 0.23191, 0.2536, 0.31024, 0.40037, 0.68113", \
            "0.21289, 0.22331, 0.23949, 0.26122, 0.31792, 0.40807, 0.68883", \
            "0.21181, 0.22233, 0.23859, 0.26041, 0.31722, 0.40741, 0.68818" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.099397, 0.22912, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.002116, 0.0055361, 0.011389, 0.029796, 0.061296, 0.16037");
          values ( \
            "0.024831, 0.038649, 0.068382, 0.12101, 0.2904, 0.58186, 1.4989", \
            "0.024795, 0.038673, 0.068383, 0.12101, 0.2904, 0.58186, 1.4989", \
            "0.025016, 0.038794, 0.068388, 0.12102, 0.29043, 0.58188, 1.4989", \
            "0.025325, 0.038955, 0.068653, 0.12114, 0.29044, 0.58188, 1.4989", \
            "0.026038, 0.039694, 0.069043, 0.12146, 0.29059, 0.58193, 1.4989", \
            "0.026947, 0.040309, 0.069654, 0.12187, 0.2907, 0.58194, 1.4989", \
            "0.028474, 0.041532, 0.07042, 0.12244, 0.29097, 0.58197, 1.4989" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.099397, 0.22912, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.002116, 0.0055361, 0.011389, 0.029796, 0.061296, 0.16037");
          values ( \
            "0.020645, 0.027672, 0.040191, 0.060204, 0.12308, 0.23572, 0.59954", \
            "0.020849, 0.027738, 0.040225, 0.060158, 0.12308, 0.23573, 0.59955", \
            "0.02092, 0.027749, 0.040383, 0.060248, 0.12311, 0.23573, 0.59955", \
            "0.020816, 0.027856, 0.040388, 0.060372, 0.12318, 0.23577, 0.59955", \
            "0.020948, 0.027981, 0.040513, 0.060483, 0.12323, 0.23578, 0.59957", \
            "0.02128, 0.028251, 0.040683, 0.060608, 0.12333, 0.23582, 0.59956", \
            "0.021696, 0.028648, 0.041052, 0.060919, 0.12348, 0.23587, 0.59956" \
          );
        }
      }
    }
  }
}
