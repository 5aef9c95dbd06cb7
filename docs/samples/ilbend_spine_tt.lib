/*
 * Liberty library ilbend_spine_tt, written by ilbend.liberty.writer.
 * Corner tt: fet tt, rc typical, 25 C, 1.8 V.
 * generator: ilbend
 * model_library: /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice section tt
 * source: ngspice runs of the project (no shipped table copied)
 */
library ("ilbend_spine_tt") {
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
  cell ("ilbend_spine") {
    area : 182.9234;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0011344;
      rise_capacitance : 0.0011326;
      fall_capacitance : 0.0011362;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : "input";
      capacitance : 0.0032803;
      rise_capacitance : 0.0032789;
      fall_capacitance : 0.0032817;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : "output";
      function : "(A&!SLEEP)";
      max_capacitance : 0.16131;
      max_transition : 1.5;
      power_down_function : "(!VPWR+VGND)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5");
          index_2 ("0.0005, 0.0013094, 0.0034293, 0.0089808, 0.02352, 0.061595, 0.16131");
          values ( \
            "0.35982, 0.36891, 0.38687, 0.4259, 0.52299, 0.77489, 1.4325", \
            "0.36456, 0.37366, 0.39161, 0.43065, 0.52774, 0.77964, 1.4372", \
            "0.37452, 0.38362, 0.40157, 0.44061, 0.5377, 0.7896, 1.4472", \
            "0.39009, 0.39917, 0.41711, 0.45615, 0.55324, 0.80514, 1.4627", \
            "0.40933, 0.41843, 0.43637, 0.47541, 0.5725, 0.8244, 1.482", \
            "0.42604, 0.43513, 0.45307, 0.49212, 0.5892, 0.8411, 1.4987", \
            "0.42031, 0.42942, 0.44737, 0.48642, 0.5835, 0.8354, 1.493" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5");
          index_2 ("0.0005, 0.0013094, 0.0034293, 0.0089808, 0.02352, 0.061595, 0.16131");
          values ( \
            "0.32804, 0.33468, 0.34659, 0.36831, 0.41324, 0.52207, 0.80477", \
            "0.3335, 0.34012, 0.35206, 0.37377, 0.4187, 0.52753, 0.81022", \
            "0.34732, 0.35393, 0.36584, 0.38756, 0.43249, 0.54132, 0.82402", \
            "0.38052, 0.38713, 0.39906, 0.42077, 0.4657, 0.57454, 0.85723", \
            "0.44946, 0.45608, 0.46802, 0.48972, 0.53465, 0.64348, 0.92618", \
            "0.56524, 0.57184, 0.58375, 0.60549, 0.65041, 0.75925, 1.0419", \
            "0.75777, 0.76438, 0.77629, 0.79803, 0.84296, 0.95179, 1.2345" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5");
          index_2 ("0.0005, 0.0013094, 0.0034293, 0.0089808, 0.02352, 0.061595, 0.16131");
          values ( \
            "0.020908, 0.027639, 0.044591, 0.092428, 0.22521, 0.57727, 1.4999", \
            "0.021049, 0.027558, 0.044685, 0.092408, 0.2252, 0.57727, 1.4999", \
            "0.021053, 0.027541, 0.04469, 0.092411, 0.22521, 0.57726, 1.4999", \
            "0.020716, 0.027631, 0.044623, 0.092433, 0.2252, 0.57727, 1.4999", \
            "0.020962, 0.027582, 0.044694, 0.092436, 0.2252, 0.57727, 1.4999", \
            "0.020802, 0.027636, 0.044657, 0.09239, 0.2252, 0.57727, 1.4999", \
            "0.021071, 0.027573, 0.044701, 0.092415, 0.22521, 0.57727, 1.4999" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5");
          index_2 ("0.0005, 0.0013094, 0.0034293, 0.0089808, 0.02352, 0.061595, 0.16131");
          values ( \
            "0.016681, 0.020495, 0.027955, 0.046258, 0.09555, 0.23268, 0.59962", \
            "0.016714, 0.020525, 0.027952, 0.046284, 0.095538, 0.23268, 0.59962", \
            "0.016821, 0.020488, 0.02803, 0.046328, 0.095525, 0.23268, 0.59962", \
            "0.016789, 0.020526, 0.028, 0.04632, 0.095516, 0.23268, 0.59962", \
            "0.016721, 0.02053, 0.02795, 0.04629, 0.095535, 0.23268, 0.59962", \
            "0.016819, 0.020475, 0.028035, 0.046331, 0.09553, 0.23268, 0.59962", \
            "0.016854, 0.020467, 0.028059, 0.046344, 0.095542, 0.23268, 0.59962" \
          );
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5");
          index_2 ("0.0005, 0.0013094, 0.0034293, 0.0089808, 0.02352, 0.061595, 0.16131");
          values ( \
            "0.34792, 0.35707, 0.37506, 0.41413, 0.51121, 0.76318, 1.4209", \
            "0.35367, 0.36282, 0.3808, 0.41989, 0.51696, 0.76892, 1.4266", \
            "0.36639, 0.37551, 0.39351, 0.43257, 0.52967, 0.78163, 1.4393", \
            "0.39359, 0.40272, 0.42073, 0.45979, 0.55689, 0.80886, 1.4666", \
            "0.45495, 0.46411, 0.4821, 0.52117, 0.61827, 0.87024, 1.528", \
            "0.58984, 0.59906, 0.61714, 0.65623, 0.75331, 1.0053, 1.663", \
            "0.84043, 0.85019, 0.86885, 0.90828, 1.0054, 1.2573, 1.9151" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5");
          index_2 ("0.0005, 0.0013094, 0.0034293, 0.0089808, 0.02352, 0.061595, 0.16131");
          values ( \
            "0.083776, 0.089674, 0.10072, 0.12146, 0.16545, 0.27407, 0.55647", \
            "0.088138, 0.093984, 0.105, 0.12576, 0.16977, 0.27839, 0.56079", \
            "0.096437, 0.10229, 0.11325, 0.13401, 0.17807, 0.28671, 0.56911", \
            "0.1074, 0.11324, 0.12423, 0.14502, 0.18923, 0.29798, 0.58039", \
            "0.11927, 0.12506, 0.13599, 0.15674, 0.20114, 0.31024, 0.59268", \
            "0.12509, 0.13088, 0.14174, 0.16245, 0.20667, 0.31608, 0.59885", \
            "0.10239, 0.10828, 0.11926, 0.1401, 0.18437, 0.29336, 0.57696" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5");
          index_2 ("0.0005, 0.0013094, 0.0034293, 0.0089808, 0.02352, 0.061595, 0.16131");
          values ( \
            "0.021201, 0.027667, 0.044816, 0.092474, 0.22521, 0.57727, 1.4999", \
            "0.021198, 0.027686, 0.044816, 0.092476, 0.22521, 0.57727, 1.4999", \
            "0.020937, 0.027784, 0.044645, 0.092487, 0.22522, 0.57728, 1.4999", \
            "0.021076, 0.027822, 0.044695, 0.092483, 0.22522, 0.57728, 1.4999", \
            "0.021229, 0.027668, 0.044828, 0.092477, 0.22522, 0.57727, 1.4999", \
            "0.021246, 0.028077, 0.044943, 0.092582, 0.22523, 0.57729, 1.4999", \
            "0.02314, 0.029903, 0.046279, 0.093315, 0.22545, 0.57739, 1.5" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5");
          index_2 ("0.0005, 0.0013094, 0.0034293, 0.0089808, 0.02352, 0.061595, 0.16131");
          values ( \
            "0.013237, 0.017041, 0.025035, 0.043937, 0.093975, 0.23166, 0.59822", \
            "0.013448, 0.016932, 0.024825, 0.043901, 0.093995, 0.23168, 0.59821", \
            "0.013523, 0.017039, 0.025014, 0.043914, 0.094021, 0.23172, 0.59823", \
            "0.013171, 0.017111, 0.025092, 0.044166, 0.094337, 0.23188, 0.59826", \
            "0.013296, 0.017043, 0.024936, 0.044211, 0.094816, 0.23239, 0.59837", \
            "0.013648, 0.0171, 0.02507, 0.044059, 0.094727, 0.23314, 0.59883", \
            "0.014303, 0.01767, 0.025575, 0.044377, 0.094549, 0.23334, 0.59978" \
          );
        }
      }
    }
  }
}
