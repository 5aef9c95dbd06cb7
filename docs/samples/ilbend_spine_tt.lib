/*
 * Liberty library ilbend_spine_tt, written by ilbend.liberty.writer.
 * Corner tt: fet tt, rc typical, 25 C, 1.8 V.
 * generator: ilbend
 * model_library: $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice section tt (legacy)
 * settings: corner tt, model_library legacy, cell_netlist extracted, supplies VPWR/VGND, head kit, layout drawn, extracted and checked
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
      capacitance : 0.0017145;
      rise_capacitance : 0.0017147;
      fall_capacitance : 0.0017143;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : "input";
      capacitance : 0.0047581;
      rise_capacitance : 0.0047583;
      fall_capacitance : 0.0047578;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : "output";
      function : "(A&!SLEEP)";
      max_capacitance : 0.15633;
      max_transition : 1.5;
      power_down_function : "(!VPWR+VGND)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.12247, 0.20641, 0.34785, 0.58624, 0.98798, 1.5");
          index_2 ("0.0005, 0.0016549, 0.0038251, 0.0088411, 0.020435, 0.047232, 0.15633");
          values ( \
            "0.446, 0.45793, 0.4763, 0.51275, 0.5912, 0.76975, 1.4941", \
            "0.48265, 0.49461, 0.51296, 0.54941, 0.62787, 0.80641, 1.5308", \
            "0.50001, 0.51194, 0.5303, 0.56676, 0.64521, 0.82376, 1.5481", \
            "0.5202, 0.53216, 0.55051, 0.58696, 0.66542, 0.84396, 1.5683", \
            "0.54181, 0.55375, 0.57212, 0.60857, 0.68703, 0.86557, 1.5899", \
            "0.56175, 0.57371, 0.59207, 0.62852, 0.70699, 0.88553, 1.6099", \
            "0.57228, 0.58422, 0.60258, 0.63904, 0.7175, 0.89604, 1.6204" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.12247, 0.20641, 0.34785, 0.58624, 0.98798, 1.5");
          index_2 ("0.0005, 0.0016549, 0.0038251, 0.0088411, 0.020435, 0.047232, 0.15633");
          values ( \
            "0.43443, 0.44371, 0.45714, 0.48092, 0.52482, 0.61474, 0.97015", \
            "0.48458, 0.49384, 0.50724, 0.53102, 0.57493, 0.66484, 1.0203", \
            "0.52349, 0.53276, 0.54618, 0.56997, 0.61387, 0.70378, 1.0592", \
            "0.58255, 0.59182, 0.60522, 0.629, 0.67291, 0.76282, 1.1182", \
            "0.6631, 0.67239, 0.68582, 0.70958, 0.7535, 0.84341, 1.1988", \
            "0.77135, 0.78065, 0.79408, 0.81784, 0.86176, 0.95167, 1.3071", \
            "0.88464, 0.89393, 0.90737, 0.93114, 0.97506, 1.065, 1.4204" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.12247, 0.20641, 0.34785, 0.58624, 0.98798, 1.5");
          index_2 ("0.0005, 0.0016549, 0.0038251, 0.0088411, 0.020435, 0.047232, 0.15633");
          values ( \
            "0.032959, 0.042787, 0.061084, 0.10485, 0.21168, 0.46488, 1.4999", \
            "0.032911, 0.042807, 0.061002, 0.1049, 0.2117, 0.46487, 1.4999", \
            "0.032976, 0.042782, 0.061088, 0.10483, 0.21168, 0.46488, 1.4999", \
            "0.032927, 0.042802, 0.060993, 0.1049, 0.2117, 0.46487, 1.4999", \
            "0.03299, 0.042779, 0.061095, 0.10484, 0.21169, 0.46488, 1.4999", \
            "0.032947, 0.042803, 0.061016, 0.1049, 0.21168, 0.46488, 1.4999", \
            "0.032944, 0.042804, 0.061088, 0.10487, 0.21169, 0.46488, 1.4999" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.12247, 0.20641, 0.34785, 0.58624, 0.98798, 1.5");
          index_2 ("0.0005, 0.0016549, 0.0038251, 0.0088411, 0.020435, 0.047232, 0.15633");
          values ( \
            "0.02788, 0.033487, 0.042812, 0.062524, 0.10767, 0.21682, 0.68173", \
            "0.027799, 0.03345, 0.042788, 0.062574, 0.10765, 0.2168, 0.68173", \
            "0.02788, 0.033448, 0.042818, 0.062547, 0.10766, 0.21681, 0.68173", \
            "0.027778, 0.033449, 0.042777, 0.062575, 0.10764, 0.2168, 0.68173", \
            "0.027775, 0.033574, 0.042768, 0.062568, 0.10768, 0.21681, 0.68174", \
            "0.027782, 0.033585, 0.042773, 0.06259, 0.10764, 0.2168, 0.68173", \
            "0.027796, 0.033598, 0.042787, 0.062585, 0.10769, 0.21682, 0.68174" \
          );
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.089545, 0.18595, 0.34785, 0.58624, 0.98798, 1.5");
          index_2 ("0.0005, 0.0016549, 0.0033936, 0.006959, 0.01427, 0.032983, 0.15633");
          values ( \
            "0.42066, 0.43264, 0.44762, 0.47429, 0.5246, 0.64979, 1.4693", \
            "0.45177, 0.46376, 0.47873, 0.50541, 0.55572, 0.68092, 1.5005", \
            "0.48714, 0.49912, 0.5141, 0.54078, 0.59109, 0.71629, 1.5358", \
            "0.54588, 0.5579, 0.57287, 0.59955, 0.64986, 0.77506, 1.5946", \
            "0.62972, 0.64178, 0.6568, 0.6835, 0.73381, 0.85901, 1.6785", \
            "0.755, 0.76724, 0.78245, 0.80934, 0.85976, 0.985, 1.8046", \
            "0.89198, 0.90449, 0.91988, 0.94696, 0.99754, 1.1228, 1.9424" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.089545, 0.18595, 0.34785, 0.58624, 0.98798, 1.5");
          index_2 ("0.0005, 0.0016549, 0.0033936, 0.006959, 0.01427, 0.032983, 0.15633");
          values ( \
            "0.14524, 0.15387, 0.16418, 0.18098, 0.20903, 0.27237, 0.67407", \
            "0.17213, 0.18072, 0.19101, 0.20779, 0.23586, 0.29922, 0.70093", \
            "0.1935, 0.20221, 0.2126, 0.22953, 0.25778, 0.32128, 0.72302", \
            "0.21572, 0.22455, 0.23514, 0.25247, 0.28118, 0.34507, 0.74691", \
            "0.23651, 0.24535, 0.25598, 0.27352, 0.30273, 0.36714, 0.76925", \
            "0.25682, 0.26563, 0.27623, 0.29378, 0.32324, 0.38824, 0.79086", \
            "0.26883, 0.27766, 0.28825, 0.30579, 0.33529, 0.40052, 0.80375" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.089545, 0.18595, 0.34785, 0.58624, 0.98798, 1.5");
          index_2 ("0.0005, 0.0016549, 0.0033936, 0.006959, 0.01427, 0.032983, 0.15633");
          values ( \
            "0.033185, 0.042988, 0.057581, 0.088286, 0.15436, 0.32994, 1.4999", \
            "0.033166, 0.042987, 0.057583, 0.088284, 0.15436, 0.32994, 1.4999", \
            "0.033179, 0.042995, 0.05759, 0.088289, 0.15436, 0.32994, 1.4999", \
            "0.033133, 0.04305, 0.057566, 0.088254, 0.15438, 0.32994, 1.4999", \
            "0.033232, 0.043157, 0.057672, 0.088328, 0.1544, 0.32995, 1.4999", \
            "0.034298, 0.043861, 0.058357, 0.088857, 0.15471, 0.33008, 1.4999", \
            "0.035321, 0.044949, 0.059298, 0.089522, 0.15507, 0.33021, 1.5" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.089545, 0.18595, 0.34785, 0.58624, 0.98798, 1.5");
          index_2 ("0.0005, 0.0016549, 0.0033936, 0.006959, 0.01427, 0.032983, 0.15633");
          values ( \
            "0.024015, 0.029602, 0.036707, 0.050442, 0.078502, 0.15404, 0.6797", \
            "0.024138, 0.029654, 0.036792, 0.050466, 0.078547, 0.15407, 0.6797", \
            "0.024451, 0.029952, 0.037258, 0.05105, 0.078969, 0.15431, 0.67972", \
            "0.024585, 0.030512, 0.03806, 0.052133, 0.08018, 0.1551, 0.67978", \
            "0.024648, 0.030547, 0.038362, 0.052911, 0.081325, 0.1561, 0.67991", \
            "0.02464, 0.030556, 0.038405, 0.053186, 0.082078, 0.15727, 0.68018", \
            "0.025032, 0.030797, 0.038597, 0.053346, 0.082352, 0.15783, 0.68059" \
          );
        }
      }
    }
  }
}
