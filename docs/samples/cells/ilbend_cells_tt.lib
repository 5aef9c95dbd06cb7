/*
 * Liberty library ilbend_cells_tt, written by ilbend.liberty.writer.
 * Corner tt: fet tt, rc typical, 25 C, 1.8 V.
 * generator: ilbend 0.1.0
 * model_library: /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice section tt (legacy)
 * netlist: Magic-extracted from the kit's layout
 * settings: corner tt, model_library legacy, netlist extracted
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
  cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
    area : 7.5072;
    cell_footprint : "sky130_fd_sc_hd__lpflow_inputiso0p";
    is_isolation_cell : "true";
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0018723;
      rise_capacitance : 0.0018785;
      fall_capacitance : 0.0018661;
      max_transition : 1.5;
      isolation_cell_data_pin : "true";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : "input";
      capacitance : 0.0018489;
      rise_capacitance : 0.0018497;
      fall_capacitance : 0.0018482;
      max_transition : 1.5;
      isolation_cell_enable_pin : "true";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : "output";
      function : "(A&!SLEEP)";
      max_capacitance : 0.15624;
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
          index_2 ("0.0005, 0.0016547, 0.0043105, 0.011229, 0.023024, 0.04721, 0.15624");
          values ( \
            "0.086364, 0.096774, 0.11717, 0.16474, 0.24315, 0.40344, 1.1268", \
            "0.11224, 0.1226, 0.14295, 0.19062, 0.26931, 0.42983, 1.1533", \
            "0.1407, 0.15165, 0.17267, 0.22102, 0.29988, 0.46057, 1.1841", \
            "0.15971, 0.17116, 0.19271, 0.24147, 0.32086, 0.48162, 1.2053", \
            "0.19094, 0.20386, 0.22697, 0.27671, 0.35622, 0.51763, 1.2415", \
            "0.20935, 0.22409, 0.24922, 0.30036, 0.38005, 0.5413, 1.2657", \
            "0.22005, 0.23725, 0.26577, 0.31959, 0.39979, 0.56088, 1.2857" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.099397, 0.22912, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.0016547, 0.0043105, 0.011229, 0.023024, 0.04721, 0.15624");
          values ( \
            "0.12183, 0.13062, 0.14595, 0.17593, 0.21837, 0.29873, 0.65379", \
            "0.16167, 0.17041, 0.18568, 0.21568, 0.25817, 0.33856, 0.69363", \
            "0.22369, 0.23232, 0.24753, 0.27754, 0.32009, 0.40055, 0.75568", \
            "0.27763, 0.28676, 0.3025, 0.33285, 0.37556, 0.4561, 0.81125", \
            "0.38814, 0.39919, 0.41761, 0.45116, 0.49591, 0.57761, 0.9327", \
            "0.48715, 0.49987, 0.52095, 0.55792, 0.60484, 0.68779, 1.0437", \
            "0.61326, 0.62787, 0.65221, 0.69409, 0.74438, 0.82932, 1.186" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.099397, 0.22912, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.0016547, 0.0043105, 0.011229, 0.023024, 0.04721, 0.15624");
          values ( \
            "0.026583, 0.036827, 0.060433, 0.12382, 0.23463, 0.46387, 1.4988", \
            "0.026628, 0.036928, 0.060467, 0.1238, 0.23463, 0.46387, 1.4988", \
            "0.028875, 0.038985, 0.062331, 0.12472, 0.23482, 0.46387, 1.4988", \
            "0.031149, 0.040975, 0.063702, 0.12582, 0.2356, 0.46411, 1.4988", \
            "0.037061, 0.046492, 0.068024, 0.12785, 0.23666, 0.46503, 1.4988", \
            "0.043172, 0.052903, 0.073422, 0.13069, 0.23765, 0.46549, 1.4994", \
            "0.051263, 0.062012, 0.082092, 0.13591, 0.23971, 0.46586, 1.5" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.099397, 0.22912, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.0016547, 0.0043105, 0.011229, 0.023024, 0.04721, 0.15624");
          values ( \
            "0.025075, 0.030664, 0.042062, 0.06961, 0.11636, 0.21585, 0.68123", \
            "0.025052, 0.030645, 0.04209, 0.069592, 0.11635, 0.21585, 0.68123", \
            "0.025117, 0.030817, 0.042242, 0.069728, 0.11635, 0.21585, 0.68123", \
            "0.027698, 0.033217, 0.044055, 0.070636, 0.11685, 0.21603, 0.68124", \
            "0.036202, 0.042069, 0.052865, 0.078147, 0.12238, 0.21883, 0.68139", \
            "0.043866, 0.050447, 0.061775, 0.086217, 0.12841, 0.22278, 0.68246", \
            "0.053332, 0.060825, 0.073444, 0.097841, 0.13776, 0.22817, 0.68424" \
          );
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.099397, 0.22912, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.0016547, 0.0043105, 0.011229, 0.023024, 0.04721, 0.15624");
          values ( \
            "0.15849, 0.16895, 0.18944, 0.23735, 0.31622, 0.47694, 1.2007", \
            "0.19696, 0.20742, 0.22791, 0.2758, 0.35468, 0.51541, 1.2391", \
            "0.25488, 0.26535, 0.28584, 0.33373, 0.41264, 0.57341, 1.2972", \
            "0.29909, 0.30963, 0.33021, 0.37817, 0.4571, 0.6179, 1.3417", \
            "0.38792, 0.39856, 0.41924, 0.46736, 0.54639, 0.70729, 1.4311", \
            "0.46693, 0.47773, 0.49857, 0.54684, 0.62599, 0.7869, 1.5108", \
            "0.56677, 0.57786, 0.59896, 0.64745, 0.72677, 0.88774, 1.6117" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.099397, 0.22912, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.0016547, 0.0043105, 0.011229, 0.023024, 0.04721, 0.15624");
          values ( \
            "0.14169, 0.15041, 0.16577, 0.19583, 0.2383, 0.31866, 0.67358", \
            "0.17134, 0.18003, 0.19533, 0.22536, 0.26783, 0.34819, 0.70312", \
            "0.19746, 0.20616, 0.22148, 0.25154, 0.29403, 0.37439, 0.72932", \
            "0.21321, 0.2219, 0.23721, 0.26729, 0.30982, 0.39021, 0.74514", \
            "0.23923, 0.24791, 0.26322, 0.29333, 0.33589, 0.4163, 0.77125", \
            "0.25594, 0.26466, 0.27998, 0.31011, 0.35272, 0.43315, 0.78811", \
            "0.26857, 0.27734, 0.29271, 0.32293, 0.36561, 0.4461, 0.80107" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.099397, 0.22912, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.0016547, 0.0043105, 0.011229, 0.023024, 0.04721, 0.15624");
          values ( \
            "0.026978, 0.03722, 0.060712, 0.12392, 0.23466, 0.46387, 1.4988", \
            "0.026926, 0.037201, 0.060659, 0.1239, 0.23467, 0.46388, 1.4988", \
            "0.026983, 0.037271, 0.060701, 0.12391, 0.23467, 0.46388, 1.4988", \
            "0.02739, 0.037594, 0.060987, 0.12406, 0.23472, 0.46388, 1.4988", \
            "0.028171, 0.038168, 0.061492, 0.12441, 0.23492, 0.46396, 1.4988", \
            "0.029117, 0.038899, 0.062056, 0.1248, 0.23511, 0.46401, 1.4988", \
            "0.030522, 0.040177, 0.062909, 0.12533, 0.23549, 0.46413, 1.4988" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.099397, 0.22912, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.0016547, 0.0043105, 0.011229, 0.023024, 0.04721, 0.15624");
          values ( \
            "0.024099, 0.029807, 0.041364, 0.06911, 0.11602, 0.21561, 0.68104", \
            "0.024095, 0.029801, 0.041369, 0.069115, 0.11602, 0.21561, 0.68104", \
            "0.02411, 0.029978, 0.041582, 0.069261, 0.11602, 0.2156, 0.68103", \
            "0.024262, 0.030009, 0.041574, 0.069273, 0.11614, 0.21567, 0.68104", \
            "0.02417, 0.03013, 0.041717, 0.069427, 0.11616, 0.21566, 0.68105", \
            "0.024434, 0.030139, 0.041822, 0.069469, 0.11628, 0.21572, 0.68104", \
            "0.024839, 0.030559, 0.042107, 0.069697, 0.11644, 0.2158, 0.68103" \
          );
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__lpflow_inputiso1n_1") {
    area : 7.5072;
    cell_footprint : "sky130_fd_sc_hd__lpflow_inputiso1n";
    is_isolation_cell : "true";
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0019736;
      rise_capacitance : 0.0019734;
      fall_capacitance : 0.0019739;
      max_transition : 1.5;
      isolation_cell_data_pin : "true";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP_B") {
      direction : "input";
      capacitance : 0.0015998;
      rise_capacitance : 0.0015995;
      fall_capacitance : 0.0016;
      max_transition : 1.5;
      isolation_cell_enable_pin : "true";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : "output";
      function : "(A|!SLEEP_B)";
      max_capacitance : 0.15827;
      max_transition : 1.5;
      power_down_function : "(!VPWR+VGND)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.099397, 0.18595, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.002109, 0.0055057, 0.011308, 0.023223, 0.060626, 0.15827");
          values ( \
            "0.060306, 0.072581, 0.095921, 0.1344, 0.21265, 0.45783, 1.0978", \
            "0.09324, 0.10538, 0.12872, 0.16731, 0.24576, 0.49111, 1.131", \
            "0.11526, 0.12788, 0.15152, 0.19024, 0.26874, 0.51417, 1.1542", \
            "0.14127, 0.15479, 0.17881, 0.21762, 0.29647, 0.54194, 1.182", \
            "0.16756, 0.18319, 0.20841, 0.24736, 0.32599, 0.57196, 1.2119", \
            "0.18079, 0.19882, 0.2259, 0.2653, 0.34378, 0.58952, 1.2298", \
            "0.18463, 0.20573, 0.23619, 0.27684, 0.35526, 0.60067, 1.2412" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.099397, 0.18595, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.002109, 0.0055057, 0.011308, 0.023223, 0.060626, 0.15827");
          values ( \
            "0.19176, 0.20714, 0.23061, 0.26132, 0.31112, 0.4417, 0.76062", \
            "0.2236, 0.23885, 0.26237, 0.29282, 0.34269, 0.47333, 0.79233", \
            "0.2557, 0.27094, 0.29443, 0.32486, 0.37475, 0.50543, 0.82446", \
            "0.31537, 0.33064, 0.35417, 0.38466, 0.43464, 0.56542, 0.88449", \
            "0.40969, 0.42649, 0.45209, 0.48464, 0.53675, 0.66911, 0.98825", \
            "0.49886, 0.51695, 0.54442, 0.57896, 0.63336, 0.76886, 1.0891", \
            "0.61681, 0.63667, 0.6667, 0.70398, 0.76152, 0.90049, 1.2227" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.099397, 0.18595, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.002109, 0.0055057, 0.011308, 0.023223, 0.060626, 0.15827");
          values ( \
            "0.022065, 0.03622, 0.06717, 0.12116, 0.23274, 0.58343, 1.499", \
            "0.022232, 0.036312, 0.067204, 0.12114, 0.23274, 0.58342, 1.499", \
            "0.024352, 0.037874, 0.068103, 0.12154, 0.23277, 0.58343, 1.499", \
            "0.028257, 0.040631, 0.069436, 0.12238, 0.23342, 0.58351, 1.499", \
            "0.034989, 0.04632, 0.072819, 0.12371, 0.234, 0.58422, 1.499", \
            "0.041277, 0.052865, 0.07738, 0.12579, 0.23455, 0.58466, 1.4995", \
            "0.049204, 0.062017, 0.085064, 0.13006, 0.23581, 0.58492, 1.5" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.099397, 0.18595, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.002109, 0.0055057, 0.011308, 0.023223, 0.060626, 0.15827");
          values ( \
            "0.036151, 0.04603, 0.062764, 0.087643, 0.13521, 0.2851, 0.69687", \
            "0.036087, 0.045978, 0.062797, 0.087644, 0.13519, 0.28511, 0.69686", \
            "0.036093, 0.046, 0.062836, 0.08768, 0.13521, 0.2851, 0.69686", \
            "0.036964, 0.046694, 0.063339, 0.088022, 0.1354, 0.28515, 0.69687", \
            "0.042753, 0.053012, 0.069958, 0.09447, 0.14073, 0.28751, 0.69716", \
            "0.048178, 0.058852, 0.076377, 0.10108, 0.14726, 0.29283, 0.69884", \
            "0.055961, 0.067329, 0.085532, 0.11052, 0.15618, 0.29898, 0.70211" \
          );
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.099397, 0.18595, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.002109, 0.0055057, 0.011308, 0.023223, 0.060626, 0.15827");
          values ( \
            "0.12654, 0.13898, 0.1627, 0.20189, 0.28065, 0.52628, 1.1663", \
            "0.16491, 0.17737, 0.20115, 0.2402, 0.31905, 0.56468, 1.2047", \
            "0.2025, 0.21496, 0.23871, 0.27774, 0.35661, 0.60229, 1.2424", \
            "0.2583, 0.27078, 0.29453, 0.33358, 0.41248, 0.65826, 1.2984", \
            "0.33617, 0.34878, 0.37256, 0.4116, 0.49054, 0.73642, 1.3766", \
            "0.40467, 0.41748, 0.44132, 0.48037, 0.55935, 0.80527, 1.4456", \
            "0.49144, 0.50462, 0.52859, 0.56765, 0.64667, 0.89263, 1.533" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.099397, 0.18595, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.002109, 0.0055057, 0.011308, 0.023223, 0.060626, 0.15827");
          values ( \
            "0.19889, 0.21426, 0.23789, 0.26839, 0.31827, 0.44883, 0.76765", \
            "0.22501, 0.24028, 0.26382, 0.29429, 0.34416, 0.47473, 0.79355", \
            "0.24004, 0.2553, 0.27884, 0.3093, 0.35916, 0.48973, 0.80856", \
            "0.25752, 0.27278, 0.29631, 0.3268, 0.37669, 0.50728, 0.82611", \
            "0.27501, 0.29027, 0.31378, 0.34425, 0.39415, 0.52477, 0.84363", \
            "0.28401, 0.29927, 0.32278, 0.35325, 0.40317, 0.53382, 0.85267", \
            "0.2871, 0.30236, 0.32587, 0.35635, 0.4063, 0.53699, 0.85586" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.099397, 0.18595, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.002109, 0.0055057, 0.011308, 0.023223, 0.060626, 0.15827");
          values ( \
            "0.022383, 0.036316, 0.067059, 0.121, 0.23257, 0.58324, 1.4988", \
            "0.02237, 0.03632, 0.067103, 0.12103, 0.23256, 0.58324, 1.4988", \
            "0.022428, 0.03638, 0.067114, 0.12103, 0.23257, 0.58324, 1.4988", \
            "0.02293, 0.036608, 0.06729, 0.12111, 0.23261, 0.58324, 1.4988", \
            "0.023772, 0.037301, 0.067629, 0.12127, 0.23268, 0.58326, 1.4988", \
            "0.02495, 0.03802, 0.068017, 0.12146, 0.23277, 0.58326, 1.4988", \
            "0.026504, 0.039177, 0.068585, 0.12177, 0.23291, 0.58327, 1.4988" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.099397, 0.18595, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.002109, 0.0055057, 0.011308, 0.023223, 0.060626, 0.15827");
          values ( \
            "0.036099, 0.045979, 0.062776, 0.087605, 0.13515, 0.28508, 0.69686", \
            "0.036107, 0.045973, 0.062751, 0.087603, 0.13512, 0.28508, 0.69686", \
            "0.036122, 0.046008, 0.062762, 0.087613, 0.13516, 0.28507, 0.69686", \
            "0.036215, 0.046026, 0.062858, 0.087726, 0.13521, 0.2851, 0.69687", \
            "0.036222, 0.046095, 0.062876, 0.087734, 0.13524, 0.28516, 0.6969", \
            "0.036257, 0.046135, 0.062921, 0.087787, 0.13529, 0.28518, 0.6969", \
            "0.036321, 0.046215, 0.063028, 0.087879, 0.13538, 0.28524, 0.6969" \
          );
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
    area : 6.256;
    cell_footprint : "sky130_fd_sc_hd__lpflow_isobufsrc";
    is_isolation_cell : "true";
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0016487;
      rise_capacitance : 0.0016488;
      fall_capacitance : 0.0016486;
      max_transition : 1.5;
      isolation_cell_data_pin : "true";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : "input";
      capacitance : 0.0025377;
      rise_capacitance : 0.0025379;
      fall_capacitance : 0.0025376;
      max_transition : 1.5;
      isolation_cell_enable_pin : "true";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : "output";
      function : "(!SLEEP&A)";
      max_capacitance : 0.078525;
      max_transition : 1.5;
      power_down_function : "(!VPWR+VGND)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "SLEEP";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.043121, 0.099397, 0.22912, 0.52813, 0.98798, 1.5");
          index_2 ("0.0005, 0.0021851, 0.0050756, 0.011789, 0.022182, 0.041735, 0.078525");
          values ( \
            "0.060566, 0.084594, 0.12437, 0.21514, 0.35469, 0.61671, 1.1093", \
            "0.073817, 0.09748, 0.13733, 0.22862, 0.36872, 0.6312, 1.1241", \
            "0.095049, 0.11867, 0.15825, 0.24938, 0.38964, 0.65246, 1.1457", \
            "0.13301, 0.16306, 0.20616, 0.29724, 0.43739, 0.70032, 1.1939", \
            "0.19467, 0.23871, 0.29762, 0.40604, 0.54851, 0.81156, 1.3053", \
            "0.26563, 0.32639, 0.40626, 0.5448, 0.71362, 0.98333, 1.4775", \
            "0.3357, 0.40876, 0.50643, 0.67447, 0.87192, 1.1723, 1.6695" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.043121, 0.099397, 0.22912, 0.52813, 0.98798, 1.5");
          index_2 ("0.0005, 0.0021851, 0.0050756, 0.011789, 0.022182, 0.041735, 0.078525");
          values ( \
            "0.017969, 0.024163, 0.033958, 0.055569, 0.088265, 0.14927, 0.26369", \
            "0.03029, 0.036805, 0.046315, 0.067907, 0.10062, 0.16164, 0.27606", \
            "0.04306, 0.052825, 0.066027, 0.089234, 0.12185, 0.18283, 0.29724", \
            "0.057699, 0.072739, 0.093197, 0.12892, 0.17018, 0.23207, 0.34628", \
            "0.068324, 0.091603, 0.12355, 0.17953, 0.24388, 0.33432, 0.46035", \
            "0.063815, 0.096132, 0.14076, 0.21927, 0.3096, 0.43609, 0.61051", \
            "0.046502, 0.086771, 0.14247, 0.24069, 0.35396, 0.51256, 0.73055" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.043121, 0.099397, 0.22912, 0.52813, 0.98798, 1.5");
          index_2 ("0.0005, 0.0021851, 0.0050756, 0.011789, 0.022182, 0.041735, 0.078525");
          values ( \
            "0.048965, 0.080085, 0.1334, 0.25689, 0.44779, 0.80677, 1.4821", \
            "0.049013, 0.080109, 0.1334, 0.25688, 0.44779, 0.80678, 1.4821", \
            "0.051665, 0.080792, 0.13347, 0.25689, 0.44778, 0.80677, 1.4821", \
            "0.068637, 0.094689, 0.14115, 0.25782, 0.44779, 0.80677, 1.4821", \
            "0.1059, 0.1357, 0.18208, 0.28391, 0.45728, 0.8068, 1.4821", \
            "0.15391, 0.19009, 0.24322, 0.35046, 0.50572, 0.82749, 1.4823", \
            "0.19618, 0.23914, 0.30144, 0.42024, 0.58101, 0.87794, 1.4999" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.043121, 0.099397, 0.22912, 0.52813, 0.98798, 1.5");
          index_2 ("0.0005, 0.0021851, 0.0050756, 0.011789, 0.022182, 0.041735, 0.078525");
          values ( \
            "0.0144, 0.021402, 0.033045, 0.060327, 0.10269, 0.18267, 0.3334", \
            "0.017698, 0.023272, 0.033578, 0.06018, 0.10267, 0.18267, 0.3334", \
            "0.027849, 0.034625, 0.043577, 0.064921, 0.10348, 0.18268, 0.33341", \
            "0.045356, 0.05556, 0.069117, 0.0932, 0.12358, 0.19005, 0.33342", \
            "0.075966, 0.092228, 0.11344, 0.14952, 0.19109, 0.25105, 0.36487", \
            "0.11358, 0.13699, 0.16704, 0.21731, 0.27395, 0.35384, 0.4676", \
            "0.1495, 0.1795, 0.21766, 0.2808, 0.3512, 0.4493, 0.58675" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.043121, 0.099397, 0.22912, 0.52813, 0.98798, 1.5");
          index_2 ("0.0005, 0.0021851, 0.0050756, 0.011789, 0.022182, 0.041735, 0.078525");
          values ( \
            "0.076878, 0.10173, 0.14252, 0.23421, 0.37418, 0.63635, 1.1289", \
            "0.089228, 0.11378, 0.15441, 0.24627, 0.38648, 0.64882, 1.1415", \
            "0.10766, 0.13184, 0.17225, 0.26419, 0.40471, 0.6674, 1.1603", \
            "0.13479, 0.15873, 0.19897, 0.29068, 0.43129, 0.69429, 1.1876", \
            "0.16845, 0.19224, 0.2319, 0.32333, 0.46401, 0.72704, 1.2205", \
            "0.19176, 0.21665, 0.25601, 0.34671, 0.48694, 0.75011, 1.2437", \
            "0.19934, 0.22663, 0.26642, 0.35651, 0.49629, 0.75913, 1.2529" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.043121, 0.099397, 0.22912, 0.52813, 0.98798, 1.5");
          index_2 ("0.0005, 0.0021851, 0.0050756, 0.011789, 0.022182, 0.041735, 0.078525");
          values ( \
            "0.10078, 0.11159, 0.1261, 0.15328, 0.19017, 0.25574, 0.37726", \
            "0.11443, 0.12522, 0.13974, 0.16697, 0.20385, 0.26943, 0.39095", \
            "0.14006, 0.1508, 0.16531, 0.19255, 0.22947, 0.29507, 0.4166", \
            "0.19939, 0.21026, 0.22493, 0.2524, 0.28946, 0.35515, 0.47673", \
            "0.3031, 0.31651, 0.33364, 0.36384, 0.40263, 0.46932, 0.59087", \
            "0.41805, 0.43444, 0.45507, 0.48939, 0.53077, 0.59896, 0.72137", \
            "0.5202, 0.53886, 0.5625, 0.60115, 0.64547, 0.71549, 0.83823" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.043121, 0.099397, 0.22912, 0.52813, 0.98798, 1.5");
          index_2 ("0.0005, 0.0021851, 0.0050756, 0.011789, 0.022182, 0.041735, 0.078525");
          values ( \
            "0.048797, 0.080083, 0.13343, 0.2569, 0.44779, 0.80677, 1.4821", \
            "0.048779, 0.080078, 0.13343, 0.2569, 0.44779, 0.80677, 1.4821", \
            "0.048953, 0.080068, 0.13342, 0.2569, 0.44778, 0.80677, 1.4821", \
            "0.05013, 0.080835, 0.13384, 0.25704, 0.44779, 0.80677, 1.4821", \
            "0.05395, 0.08248, 0.13452, 0.25772, 0.44834, 0.80698, 1.4821", \
            "0.061768, 0.087288, 0.13643, 0.25814, 0.44878, 0.80753, 1.4825", \
            "0.070331, 0.094369, 0.14003, 0.25897, 0.44914, 0.80786, 1.4829" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.043121, 0.099397, 0.22912, 0.52813, 0.98798, 1.5");
          index_2 ("0.0005, 0.0021851, 0.0050756, 0.011789, 0.022182, 0.041735, 0.078525");
          values ( \
            "0.024522, 0.032189, 0.044469, 0.071699, 0.11413, 0.19645, 0.35523", \
            "0.024534, 0.032184, 0.044457, 0.071659, 0.1141, 0.19644, 0.35523", \
            "0.024582, 0.032264, 0.04452, 0.071721, 0.11413, 0.19645, 0.35523", \
            "0.026167, 0.033465, 0.045342, 0.072116, 0.11432, 0.19653, 0.35524", \
            "0.036169, 0.043553, 0.054695, 0.079619, 0.11985, 0.19943, 0.35613", \
            "0.047917, 0.0565, 0.067947, 0.09134, 0.12875, 0.20534, 0.35964", \
            "0.057855, 0.067627, 0.080154, 0.10339, 0.13865, 0.21163, 0.36262" \
          );
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_4") {
    area : 7.5072;
    cell_footprint : "sky130_fd_sc_hd__lpflow_clkbufkapwr";
    always_on : "true";
    pg_pin ("KAPWR") {
      pg_type : "backup_power";
      voltage_name : "KAPWR";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0024407;
      rise_capacitance : 0.0024413;
      fall_capacitance : 0.00244;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : "output";
      function : "(A)";
      max_capacitance : 0.51681;
      max_transition : 1.5;
      power_down_function : "(!KAPWR+VGND)";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.12247, 0.22912, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.0037858, 0.012038, 0.038278, 0.068256, 0.16253, 0.51681");
          values ( \
            "0.095346, 0.10684, 0.12869, 0.18502, 0.24554, 0.43383, 1.1397", \
            "0.13735, 0.14879, 0.17053, 0.2268, 0.28739, 0.4758, 1.1817", \
            "0.17413, 0.1862, 0.20841, 0.26483, 0.32543, 0.51393, 1.2199", \
            "0.20464, 0.21798, 0.24146, 0.29889, 0.35954, 0.54797, 1.254", \
            "0.25791, 0.27423, 0.30125, 0.36113, 0.42218, 0.61082, 1.3167", \
            "0.29702, 0.31586, 0.34672, 0.40991, 0.47139, 0.65987, 1.3658", \
            "0.33666, 0.35832, 0.3941, 0.46295, 0.52546, 0.71371, 1.4196" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.12247, 0.22912, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.0037858, 0.012038, 0.038278, 0.068256, 0.16253, 0.51681");
          values ( \
            "0.11078, 0.12125, 0.14032, 0.18426, 0.2272, 0.35513, 0.83079", \
            "0.16167, 0.17208, 0.19106, 0.235, 0.27799, 0.40599, 0.8817", \
            "0.21076, 0.22113, 0.24007, 0.28404, 0.32711, 0.45522, 0.93101", \
            "0.25964, 0.27095, 0.29087, 0.33551, 0.37872, 0.50689, 0.98272", \
            "0.35629, 0.37008, 0.39345, 0.44209, 0.48683, 0.61587, 1.0914", \
            "0.43987, 0.45572, 0.48266, 0.53577, 0.58216, 0.7123, 1.1879", \
            "0.54272, 0.56087, 0.59208, 0.65198, 0.70104, 0.8329, 1.3089" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.12247, 0.22912, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.0037858, 0.012038, 0.038278, 0.068256, 0.16253, 0.51681");
          values ( \
            "0.024748, 0.033764, 0.055815, 0.12742, 0.21204, 0.48204, 1.499", \
            "0.024422, 0.033873, 0.05581, 0.12745, 0.21206, 0.48204, 1.499", \
            "0.027827, 0.036305, 0.057291, 0.12786, 0.21219, 0.48204, 1.499", \
            "0.032319, 0.040477, 0.060662, 0.1295, 0.21289, 0.48207, 1.499", \
            "0.041686, 0.050621, 0.069307, 0.13401, 0.21547, 0.48291, 1.499", \
            "0.049807, 0.059915, 0.078746, 0.13951, 0.2184, 0.48391, 1.4993", \
            "0.059864, 0.071541, 0.091803, 0.14873, 0.22364, 0.48528, 1.5" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.12247, 0.22912, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.0037858, 0.012038, 0.038278, 0.068256, 0.16253, 0.51681");
          values ( \
            "0.023992, 0.030717, 0.045563, 0.089255, 0.13976, 0.30471, 0.93868", \
            "0.023912, 0.030902, 0.045654, 0.089299, 0.13981, 0.30469, 0.93867", \
            "0.024393, 0.03135, 0.046015, 0.089488, 0.1399, 0.30471, 0.93867", \
            "0.028442, 0.035089, 0.048996, 0.090877, 0.14057, 0.30485, 0.93868", \
            "0.037921, 0.045365, 0.059095, 0.098735, 0.1464, 0.30687, 0.93869", \
            "0.046531, 0.055109, 0.069737, 0.10749, 0.1529, 0.3103, 0.93929", \
            "0.057326, 0.067122, 0.083756, 0.12071, 0.16324, 0.31496, 0.94072" \
          );
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__lpflow_clkinvkapwr";
    always_on : "true";
    pg_pin ("KAPWR") {
      pg_type : "backup_power";
      voltage_name : "KAPWR";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0059042;
      rise_capacitance : 0.0059058;
      fall_capacitance : 0.0059026;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.41055;
      max_transition : 1.5;
      power_down_function : "(!KAPWR+VGND)";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.028402, 0.080669, 0.18595, 0.42862, 0.80183, 1.5");
          index_2 ("0.0005, 0.00354, 0.010833, 0.025063, 0.057987, 0.13416, 0.41055");
          values ( \
            "0.017618, 0.025719, 0.043981, 0.078688, 0.15853, 0.34295, 1.0121", \
            "0.025673, 0.033788, 0.052146, 0.087048, 0.16702, 0.35156, 1.0207", \
            "0.04201, 0.055309, 0.075802, 0.11075, 0.1909, 0.37558, 1.0448", \
            "0.062111, 0.08386, 0.11726, 0.15915, 0.23922, 0.42398, 1.0933", \
            "0.091514, 0.12636, 0.1811, 0.24972, 0.3513, 0.53595, 1.2053", \
            "0.12342, 0.17125, 0.24899, 0.34832, 0.49515, 0.70896, 1.3777", \
            "0.16921, 0.23325, 0.34046, 0.48196, 0.69455, 1.0009, 1.7011" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.028402, 0.080669, 0.18595, 0.42862, 0.80183, 1.5");
          index_2 ("0.0005, 0.00354, 0.010833, 0.025063, 0.057987, 0.13416, 0.41055");
          values ( \
            "0.019899, 0.02926, 0.049627, 0.088128, 0.17651, 0.38061, 1.1209", \
            "0.025771, 0.035073, 0.055901, 0.09482, 0.18347, 0.38771, 1.1281", \
            "0.038092, 0.051935, 0.074849, 0.11403, 0.20309, 0.40763, 1.1482", \
            "0.050661, 0.072108, 0.10729, 0.15408, 0.24309, 0.44785, 1.1886", \
            "0.06316, 0.096342, 0.151, 0.2234, 0.33645, 0.54134, 1.2821", \
            "0.06895, 0.1143, 0.18984, 0.29054, 0.44737, 0.6869, 1.4264", \
            "0.065482, 0.12665, 0.22964, 0.36874, 0.58673, 0.91823, 1.698" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.028402, 0.080669, 0.18595, 0.42862, 0.80183, 1.5");
          index_2 ("0.0005, 0.00354, 0.010833, 0.025063, 0.057987, 0.13416, 0.41055");
          values ( \
            "0.011833, 0.022383, 0.047637, 0.097146, 0.21163, 0.47648, 1.4375", \
            "0.013232, 0.02229, 0.047671, 0.097153, 0.21163, 0.47649, 1.4375", \
            "0.024157, 0.032135, 0.050973, 0.097154, 0.21163, 0.47649, 1.4375", \
            "0.04009, 0.052515, 0.073447, 0.10853, 0.2121, 0.47649, 1.4375", \
            "0.067442, 0.088295, 0.12023, 0.16193, 0.24219, 0.47837, 1.4375", \
            "0.099781, 0.13012, 0.17699, 0.23495, 0.32502, 0.51898, 1.4375", \
            "0.14996, 0.19177, 0.26011, 0.34511, 0.46934, 0.66156, 1.4566" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.028402, 0.080669, 0.18595, 0.42862, 0.80183, 1.5");
          index_2 ("0.0005, 0.00354, 0.010833, 0.025063, 0.057987, 0.13416, 0.41055");
          values ( \
            "0.011555, 0.022204, 0.04809, 0.098798, 0.21617, 0.48772, 1.4731", \
            "0.012288, 0.022218, 0.048119, 0.098825, 0.21616, 0.48771, 1.4731", \
            "0.02184, 0.030951, 0.051099, 0.098813, 0.21615, 0.48771, 1.4731", \
            "0.036073, 0.050184, 0.073359, 0.11067, 0.21686, 0.48772, 1.4731", \
            "0.060665, 0.082881, 0.11799, 0.16472, 0.24988, 0.49067, 1.4731", \
            "0.090508, 0.1214, 0.1706, 0.23444, 0.33576, 0.53682, 1.4731", \
            "0.13761, 0.17942, 0.24786, 0.33713, 0.47459, 0.69085, 1.4997" \
          );
        }
      }
    }
  }
}
