/*
 * Liberty library ilbend_cells_tt, written by ilbend.liberty.writer.
 * Corner tt: fet tt, rc typical, 25 C, 1.8 V.
 * generator: ilbend
 * model_library: /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice section tt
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
      capacitance : 0.0011307;
      rise_capacitance : 0.0011325;
      fall_capacitance : 0.0011288;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : "input";
      capacitance : 0.0021474;
      rise_capacitance : 0.0021459;
      fall_capacitance : 0.0021489;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : "output";
      function : "(!SLEEP&A)";
      max_capacitance : 0.078727;
      max_transition : 1.5;
      power_down_function : "(!VPWR+VGND)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "SLEEP";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5");
          index_2 ("0.0005, 0.0011619, 0.0026999, 0.006274, 0.014579, 0.033879, 0.078727");
          values ( \
            "0.04393, 0.053871, 0.076217, 0.12661, 0.24167, 0.50745, 1.1242", \
            "0.049613, 0.059343, 0.081485, 0.13198, 0.24744, 0.5136, 1.1305", \
            "0.062464, 0.07203, 0.093896, 0.14408, 0.25965, 0.52625, 1.1436", \
            "0.086943, 0.09851, 0.12128, 0.17119, 0.28645, 0.55316, 1.1709", \
            "0.12729, 0.14372, 0.17489, 0.23295, 0.34861, 0.61516, 1.2331", \
            "0.19255, 0.21905, 0.26699, 0.34842, 0.48914, 0.75915, 1.3772", \
            "0.31496, 0.35398, 0.42647, 0.5504, 0.75016, 1.0828, 1.7107" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5");
          index_2 ("0.0005, 0.0011619, 0.0026999, 0.006274, 0.014579, 0.033879, 0.078727");
          values ( \
            "0.012789, 0.015066, 0.020081, 0.030925, 0.055008, 0.11005, 0.23733", \
            "0.017733, 0.020127, 0.024959, 0.035749, 0.059854, 0.11491, 0.24219", \
            "0.025391, 0.028981, 0.035468, 0.04709, 0.071103, 0.12615, 0.25343", \
            "0.034534, 0.039891, 0.050027, 0.067785, 0.097199, 0.15221, 0.2794", \
            "0.041505, 0.049702, 0.065559, 0.093551, 0.13949, 0.21178, 0.33962", \
            "0.03547, 0.048305, 0.073256, 0.11752, 0.19019, 0.30338, 0.47604", \
            "-0.013132, 0.0071266, 0.046477, 0.11663, 0.23203, 0.4113, 0.6817" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5");
          index_2 ("0.0005, 0.0011619, 0.0026999, 0.006274, 0.014579, 0.033879, 0.078727");
          values ( \
            "0.029194, 0.041714, 0.070543, 0.13732, 0.29204, 0.65132, 1.486", \
            "0.029205, 0.041724, 0.070521, 0.13731, 0.29204, 0.65132, 1.486", \
            "0.029618, 0.041763, 0.070579, 0.13729, 0.29203, 0.65133, 1.486", \
            "0.036893, 0.047288, 0.073262, 0.1374, 0.29204, 0.65133, 1.486", \
            "0.055278, 0.067247, 0.092915, 0.149, 0.29357, 0.65132, 1.486", \
            "0.095159, 0.1095, 0.13905, 0.19875, 0.32597, 0.6567, 1.486", \
            "0.16345, 0.18302, 0.22389, 0.3007, 0.44325, 0.73664, 1.4999" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5");
          index_2 ("0.0005, 0.0011619, 0.0026999, 0.006274, 0.014579, 0.033879, 0.078727");
          values ( \
            "0.0085161, 0.01083, 0.016847, 0.029718, 0.060171, 0.13124, 0.29657", \
            "0.0093957, 0.011713, 0.017074, 0.029701, 0.060196, 0.13124, 0.29657", \
            "0.015024, 0.017402, 0.021621, 0.03206, 0.060288, 0.13124, 0.29657", \
            "0.023795, 0.027452, 0.034559, 0.046728, 0.069252, 0.13226, 0.29656", \
            "0.039753, 0.045829, 0.056911, 0.075547, 0.10558, 0.15682, 0.30001", \
            "0.068415, 0.078511, 0.096443, 0.12584, 0.17171, 0.24281, 0.36049", \
            "0.12011, 0.13704, 0.16681, 0.21442, 0.28665, 0.39526, 0.56089" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5");
          index_2 ("0.0005, 0.0011619, 0.0026999, 0.006274, 0.014579, 0.033879, 0.078727");
          values ( \
            "0.05029, 0.060613, 0.083584, 0.13467, 0.25018, 0.51609, 1.1328", \
            "0.055115, 0.065345, 0.08816, 0.13922, 0.25491, 0.52097, 1.1377", \
            "0.065175, 0.0752, 0.097764, 0.14869, 0.26462, 0.53109, 1.1481", \
            "0.080679, 0.090573, 0.113, 0.16367, 0.27963, 0.54646, 1.1638", \
            "0.099933, 0.10968, 0.1317, 0.1822, 0.29809, 0.56501, 1.1827", \
            "0.11616, 0.12652, 0.14837, 0.19823, 0.31368, 0.58071, 1.1985", \
            "0.10473, 0.11819, 0.1425, 0.19189, 0.30637, 0.57272, 1.1907" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5");
          index_2 ("0.0005, 0.0011619, 0.0026999, 0.006274, 0.014579, 0.033879, 0.078727");
          values ( \
            "0.067671, 0.072163, 0.080198, 0.094286, 0.1208, 0.1766, 0.30383", \
            "0.073141, 0.077613, 0.085615, 0.099724, 0.12622, 0.18202, 0.30925", \
            "0.087003, 0.09141, 0.099373, 0.11347, 0.13997, 0.19577, 0.323", \
            "0.12014, 0.12452, 0.13244, 0.14658, 0.17316, 0.22901, 0.35628", \
            "0.18532, 0.19059, 0.19974, 0.21516, 0.24286, 0.29903, 0.42627", \
            "0.29075, 0.29769, 0.30975, 0.32886, 0.35973, 0.41791, 0.54588", \
            "0.4644, 0.47349, 0.48944, 0.51484, 0.55311, 0.61577, 0.74414" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5");
          index_2 ("0.0005, 0.0011619, 0.0026999, 0.006274, 0.014579, 0.033879, 0.078727");
          values ( \
            "0.029147, 0.041591, 0.070552, 0.13731, 0.29204, 0.65132, 1.486", \
            "0.029085, 0.041649, 0.070558, 0.1373, 0.29203, 0.65132, 1.486", \
            "0.029104, 0.041646, 0.070549, 0.1373, 0.29202, 0.65132, 1.4861", \
            "0.029641, 0.04202, 0.070746, 0.13734, 0.29204, 0.65132, 1.4861", \
            "0.031017, 0.042824, 0.071111, 0.13787, 0.29231, 0.65132, 1.4861", \
            "0.036532, 0.046683, 0.072771, 0.13826, 0.29281, 0.65178, 1.4861", \
            "0.048706, 0.058883, 0.080977, 0.14086, 0.2936, 0.65239, 1.4867" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5");
          index_2 ("0.0005, 0.0011619, 0.0026999, 0.006274, 0.014579, 0.033879, 0.078727");
          values ( \
            "0.014073, 0.016726, 0.022293, 0.034683, 0.063105, 0.1316, 0.29588", \
            "0.014184, 0.016779, 0.022328, 0.034623, 0.063105, 0.13161, 0.29589", \
            "0.014355, 0.016886, 0.02243, 0.034742, 0.063072, 0.13163, 0.29588", \
            "0.014501, 0.017053, 0.022596, 0.034831, 0.063131, 0.13163, 0.29589", \
            "0.019357, 0.021949, 0.027095, 0.038486, 0.065405, 0.13231, 0.29593", \
            "0.02833, 0.031894, 0.038036, 0.048769, 0.073234, 0.13697, 0.29773", \
            "0.042262, 0.046833, 0.054929, 0.067826, 0.09045, 0.14703, 0.30146" \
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
      capacitance : 0.001104;
      rise_capacitance : 0.0011085;
      fall_capacitance : 0.0010996;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : "input";
      capacitance : 0.0011314;
      rise_capacitance : 0.0011305;
      fall_capacitance : 0.0011323;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : "output";
      function : "(A&!SLEEP)";
      max_capacitance : 0.16124;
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
          index_2 ("0.0005, 0.0013093, 0.0034288, 0.0089789, 0.023513, 0.061573, 0.16124");
          values ( \
            "0.057375, 0.064822, 0.081111, 0.11942, 0.21613, 0.46734, 1.1242", \
            "0.061361, 0.068852, 0.08513, 0.12341, 0.22015, 0.47137, 1.1283", \
            "0.069375, 0.076816, 0.093059, 0.13128, 0.22807, 0.47936, 1.1363", \
            "0.086047, 0.093748, 0.11022, 0.14843, 0.24526, 0.4967, 1.1537", \
            "0.11097, 0.11952, 0.13684, 0.17555, 0.27265, 0.5242, 1.1814", \
            "0.1367, 0.14742, 0.1671, 0.207, 0.30404, 0.55605, 1.2133", \
            "0.13964, 0.15456, 0.18048, 0.22503, 0.32261, 0.57421, 1.232" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5");
          index_2 ("0.0005, 0.0013093, 0.0034288, 0.0089789, 0.023513, 0.061573, 0.16124");
          values ( \
            "0.079717, 0.085777, 0.096876, 0.11777, 0.16199, 0.27052, 0.55304", \
            "0.08553, 0.091581, 0.10268, 0.12359, 0.16781, 0.27634, 0.55886", \
            "0.099348, 0.10535, 0.11647, 0.13736, 0.18159, 0.29013, 0.57265", \
            "0.13245, 0.13843, 0.1495, 0.17037, 0.21464, 0.32322, 0.60577", \
            "0.20367, 0.21045, 0.22245, 0.24413, 0.28878, 0.39744, 0.68002", \
            "0.32148, 0.33075, 0.34652, 0.37219, 0.41982, 0.52953, 0.81204", \
            "0.5131, 0.52572, 0.54744, 0.58132, 0.63578, 0.74759, 1.0303" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5");
          index_2 ("0.0005, 0.0013093, 0.0034288, 0.0089789, 0.023513, 0.061573, 0.16124");
          values ( \
            "0.015052, 0.022097, 0.040475, 0.090405, 0.22442, 0.57667, 1.4991", \
            "0.015395, 0.022153, 0.040363, 0.090424, 0.22443, 0.57668, 1.4991", \
            "0.015, 0.022157, 0.040476, 0.09038, 0.22444, 0.57668, 1.4992", \
            "0.016309, 0.023003, 0.041136, 0.090575, 0.22444, 0.57668, 1.4992", \
            "0.019238, 0.025723, 0.043291, 0.091801, 0.22487, 0.57669, 1.4992", \
            "0.026045, 0.032695, 0.048634, 0.094279, 0.22565, 0.57731, 1.4992", \
            "0.037845, 0.046608, 0.062533, 0.10248, 0.2277, 0.57796, 1.5" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5");
          index_2 ("0.0005, 0.0013093, 0.0034288, 0.0089789, 0.023513, 0.061573, 0.16124");
          values ( \
            "0.014196, 0.017772, 0.025622, 0.044402, 0.094409, 0.23225, 0.5993", \
            "0.014168, 0.017773, 0.025627, 0.044406, 0.094409, 0.23225, 0.5993", \
            "0.014008, 0.01789, 0.02563, 0.044469, 0.094445, 0.23225, 0.5993", \
            "0.014006, 0.017896, 0.025708, 0.044514, 0.094448, 0.23225, 0.5993", \
            "0.017522, 0.021186, 0.028306, 0.046226, 0.095054, 0.23235, 0.59931", \
            "0.026406, 0.030855, 0.038578, 0.054982, 0.10061, 0.23442, 0.59965", \
            "0.040137, 0.046295, 0.056328, 0.073153, 0.11336, 0.23927, 0.60176" \
          );
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5");
          index_2 ("0.0005, 0.0013093, 0.0034288, 0.0089789, 0.023513, 0.061573, 0.16124");
          values ( \
            "0.091673, 0.099121, 0.11537, 0.15364, 0.2504, 0.50167, 1.1586", \
            "0.09718, 0.10464, 0.12089, 0.15916, 0.25592, 0.50718, 1.1641", \
            "0.11118, 0.11867, 0.13492, 0.17316, 0.26994, 0.52121, 1.1781", \
            "0.1429, 0.15039, 0.16663, 0.20483, 0.30162, 0.55293, 1.2099", \
            "0.19864, 0.20613, 0.22241, 0.26065, 0.35748, 0.60887, 1.2658", \
            "0.29051, 0.29811, 0.31447, 0.35279, 0.44966, 0.70118, 1.3583", \
            "0.44772, 0.45564, 0.47231, 0.51086, 0.60793, 0.85952, 1.5167" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5");
          index_2 ("0.0005, 0.0013093, 0.0034288, 0.0089789, 0.023513, 0.061573, 0.16124");
          values ( \
            "0.083266, 0.08908, 0.10003, 0.12066, 0.16458, 0.27289, 0.55526", \
            "0.087631, 0.093425, 0.10433, 0.12496, 0.16889, 0.2772, 0.55957", \
            "0.095913, 0.10175, 0.1126, 0.13322, 0.17714, 0.28547, 0.56783", \
            "0.10703, 0.1128, 0.1237, 0.14431, 0.18824, 0.29656, 0.57893", \
            "0.11902, 0.12479, 0.13567, 0.1563, 0.20027, 0.30861, 0.59097", \
            "0.12488, 0.13068, 0.14152, 0.16217, 0.20619, 0.31455, 0.59693", \
            "0.1022, 0.1081, 0.11906, 0.13987, 0.18406, 0.29247, 0.57486" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5");
          index_2 ("0.0005, 0.0013093, 0.0034288, 0.0089789, 0.023513, 0.061573, 0.16124");
          values ( \
            "0.015327, 0.022058, 0.040507, 0.090439, 0.22441, 0.57667, 1.4991", \
            "0.015396, 0.022121, 0.040486, 0.090443, 0.22442, 0.57668, 1.4991", \
            "0.015472, 0.022242, 0.040396, 0.09044, 0.22443, 0.57667, 1.4991", \
            "0.01536, 0.022287, 0.040493, 0.090423, 0.22443, 0.57667, 1.4991", \
            "0.015481, 0.022485, 0.040754, 0.090596, 0.22446, 0.57669, 1.4992", \
            "0.016306, 0.022931, 0.041189, 0.090878, 0.22454, 0.57671, 1.4992", \
            "0.017822, 0.024387, 0.042209, 0.091554, 0.22484, 0.5767, 1.4992" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.023051, 0.053133, 0.12247, 0.28231, 0.65074, 1.5");
          index_2 ("0.0005, 0.0013093, 0.0034288, 0.0089789, 0.023513, 0.061573, 0.16124");
          values ( \
            "0.01314, 0.016865, 0.024742, 0.043797, 0.093997, 0.23194, 0.59907", \
            "0.013415, 0.016741, 0.024615, 0.043709, 0.09398, 0.23195, 0.59906", \
            "0.013178, 0.0169, 0.024819, 0.043775, 0.093968, 0.23195, 0.59907", \
            "0.013162, 0.016906, 0.024805, 0.043828, 0.094007, 0.23194, 0.59907", \
            "0.01328, 0.01691, 0.02474, 0.043871, 0.094048, 0.23197, 0.59907", \
            "0.01358, 0.017083, 0.025034, 0.043957, 0.09408, 0.23198, 0.59908", \
            "0.014266, 0.017666, 0.025564, 0.044332, 0.09429, 0.23202, 0.59908" \
          );
        }
      }
    }
  }
}
