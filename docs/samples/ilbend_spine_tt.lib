/*
 * Liberty library ilbend_spine_tt, written by ilbend.liberty.writer.
 * Corner tt: fet tt, rc typical, 25 C, 1.8 V.
 * generator: ilbend
 * model_library: /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice section tt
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
      capacitance : 0.0016461;
      rise_capacitance : 0.0016469;
      fall_capacitance : 0.0016453;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : "input";
      capacitance : 0.0043684;
      rise_capacitance : 0.0043676;
      fall_capacitance : 0.0043693;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : "output";
      function : "(A&!SLEEP)";
      max_capacitance : 0.16046;
      max_transition : 1.5;
      power_down_function : "(!VPWR+VGND)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.080669, 0.18595, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.0016639, 0.0043538, 0.0089571, 0.023437, 0.048217, 0.16046");
          values ( \
            "0.44116, 0.45264, 0.47428, 0.50684, 0.60395, 0.76824, 1.5087", \
            "0.46556, 0.47705, 0.49869, 0.53125, 0.62837, 0.79265, 1.5332", \
            "0.48905, 0.50054, 0.52218, 0.55474, 0.65185, 0.81614, 1.5567", \
            "0.51055, 0.52206, 0.5437, 0.57625, 0.67337, 0.83765, 1.5782", \
            "0.5321, 0.5436, 0.56524, 0.5978, 0.69491, 0.8592, 1.5998", \
            "0.54294, 0.55445, 0.57609, 0.60864, 0.70576, 0.87005, 1.6106", \
            "0.546, 0.55751, 0.57916, 0.61171, 0.70882, 0.87311, 1.6137" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.080669, 0.18595, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.0016639, 0.0043538, 0.0089571, 0.023437, 0.048217, 0.16046");
          values ( \
            "0.40709, 0.41571, 0.43037, 0.44951, 0.49706, 0.56931, 0.88782", \
            "0.43854, 0.44712, 0.46181, 0.48097, 0.52851, 0.60076, 0.91927", \
            "0.48904, 0.49766, 0.51233, 0.53147, 0.57901, 0.65126, 0.96977", \
            "0.56059, 0.56918, 0.58386, 0.60302, 0.65056, 0.72281, 1.0413", \
            "0.66689, 0.6755, 0.69018, 0.70933, 0.75687, 0.82912, 1.1476", \
            "0.76324, 0.77182, 0.78651, 0.80567, 0.85319, 0.92544, 1.244", \
            "0.88727, 0.89584, 0.91052, 0.92969, 0.97724, 1.0495, 1.368" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.080669, 0.18595, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.0016639, 0.0043538, 0.0089571, 0.023437, 0.048217, 0.16046");
          values ( \
            "0.030562, 0.04033, 0.062244, 0.1017, 0.23282, 0.46154, 1.4999", \
            "0.030623, 0.040347, 0.06225, 0.1017, 0.23283, 0.46154, 1.4999", \
            "0.030754, 0.040336, 0.062242, 0.10171, 0.23281, 0.46155, 1.4999", \
            "0.030825, 0.040178, 0.062253, 0.1017, 0.23281, 0.46155, 1.4999", \
            "0.030669, 0.040296, 0.06225, 0.10172, 0.23281, 0.46155, 1.4999", \
            "0.030797, 0.040175, 0.062241, 0.10169, 0.2328, 0.46155, 1.4999", \
            "0.030825, 0.040149, 0.062256, 0.1017, 0.23281, 0.46155, 1.4999" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.080669, 0.18595, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.0016639, 0.0043538, 0.0089571, 0.023437, 0.048217, 0.16046");
          values ( \
            "0.024874, 0.029877, 0.039752, 0.055107, 0.10329, 0.1898, 0.60028", \
            "0.024646, 0.029865, 0.039651, 0.055204, 0.10329, 0.18978, 0.60028", \
            "0.024855, 0.029849, 0.039739, 0.05509, 0.10328, 0.1898, 0.60028", \
            "0.024673, 0.029773, 0.039612, 0.055196, 0.10327, 0.18979, 0.60028", \
            "0.024814, 0.0298, 0.039712, 0.055143, 0.10329, 0.1898, 0.60028", \
            "0.024713, 0.029905, 0.039694, 0.055184, 0.1033, 0.1898, 0.60028", \
            "0.024857, 0.029958, 0.039765, 0.055215, 0.10332, 0.1898, 0.60028" \
          );
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.080669, 0.18595, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.0016639, 0.0043538, 0.0089571, 0.023437, 0.048217, 0.16046");
          values ( \
            "0.41728, 0.42881, 0.4505, 0.48308, 0.5802, 0.74453, 1.4853", \
            "0.44664, 0.45818, 0.47987, 0.51245, 0.60958, 0.77392, 1.5147", \
            "0.48755, 0.49908, 0.52077, 0.55334, 0.65048, 0.81482, 1.5556", \
            "0.54954, 0.5611, 0.58279, 0.61537, 0.7125, 0.87684, 1.6176", \
            "0.66193, 0.67351, 0.69524, 0.7278, 0.82492, 0.98925, 1.73", \
            "0.77443, 0.78617, 0.80807, 0.84075, 0.93792, 1.1022, 1.843", \
            "0.92462, 0.93652, 0.95862, 0.99142, 1.0886, 1.2529, 1.9937" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.080669, 0.18595, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.0016639, 0.0043538, 0.0089571, 0.023437, 0.048217, 0.16046");
          values ( \
            "0.12933, 0.13714, 0.15069, 0.16845, 0.21358, 0.28475, 0.60279", \
            "0.15213, 0.15997, 0.17349, 0.19129, 0.23647, 0.30766, 0.6257", \
            "0.17253, 0.18038, 0.1941, 0.21215, 0.25762, 0.32891, 0.64696", \
            "0.18986, 0.19783, 0.21171, 0.2301, 0.27622, 0.34779, 0.66589", \
            "0.20652, 0.21441, 0.22826, 0.24678, 0.29361, 0.36566, 0.684", \
            "0.21352, 0.22137, 0.23522, 0.2537, 0.30067, 0.37307, 0.69177", \
            "0.21192, 0.21982, 0.23371, 0.25223, 0.2992, 0.3717, 0.69095" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.080669, 0.18595, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.0016639, 0.0043538, 0.0089571, 0.023437, 0.048217, 0.16046");
          values ( \
            "0.03093, 0.040512, 0.062365, 0.10179, 0.23284, 0.46156, 1.4999", \
            "0.030987, 0.040489, 0.062377, 0.10179, 0.23284, 0.46157, 1.4999", \
            "0.030786, 0.040499, 0.062374, 0.10177, 0.23285, 0.46156, 1.4999", \
            "0.031029, 0.040488, 0.062395, 0.10179, 0.23283, 0.46157, 1.4999", \
            "0.031188, 0.04063, 0.062496, 0.10185, 0.23285, 0.46157, 1.4999", \
            "0.031778, 0.041332, 0.062953, 0.10217, 0.23301, 0.46162, 1.4999", \
            "0.032898, 0.042223, 0.063749, 0.10269, 0.23316, 0.46174, 1.5" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.080669, 0.18595, 0.34785, 0.65074, 0.98798, 1.5");
          index_2 ("0.0005, 0.0016639, 0.0043538, 0.0089571, 0.023437, 0.048217, 0.16046");
          values ( \
            "0.021082, 0.025992, 0.035548, 0.050609, 0.098894, 0.18677, 0.5984", \
            "0.021156, 0.026079, 0.035553, 0.050665, 0.09899, 0.18681, 0.5984", \
            "0.021279, 0.026339, 0.036219, 0.051351, 0.099476, 0.18708, 0.59843", \
            "0.021536, 0.026715, 0.036827, 0.05238, 0.10055, 0.18774, 0.59851", \
            "0.021387, 0.026605, 0.036915, 0.052996, 0.10182, 0.18885, 0.59875", \
            "0.021463, 0.026652, 0.036975, 0.052983, 0.10232, 0.18969, 0.59909", \
            "0.021831, 0.026989, 0.03723, 0.053151, 0.10246, 0.19018, 0.59965" \
          );
        }
      }
    }
  }
}
