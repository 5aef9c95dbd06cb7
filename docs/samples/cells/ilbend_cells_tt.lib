/*
 * Liberty library ilbend_cells_tt, written by ilbend.liberty.writer.
 * Corner tt: fet tt, rc typical, 25 C, 1.8 V.
 * generator: ilbend 0.1.0
 * model_library: $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice section tt (legacy)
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
          index_1 ("0.01, 0.11033, 0.25433, 0.42862, 0.72234, 1.0967, 1.5");
          index_2 ("0.0005, 0.0014681, 0.0033929, 0.0088386, 0.020427, 0.04721, 0.15624");
          values ( \
            "0.086364, 0.09519, 0.11042, 0.14864, 0.22593, 0.40344, 1.1268", \
            "0.11508, 0.12388, 0.13907, 0.17736, 0.25496, 0.43277, 1.1562", \
            "0.1452, 0.15458, 0.17043, 0.20951, 0.28752, 0.46551, 1.1891", \
            "0.17004, 0.18009, 0.19665, 0.23634, 0.31483, 0.49325, 1.2169", \
            "0.19595, 0.20731, 0.22525, 0.26619, 0.34492, 0.52368, 1.2477", \
            "0.213, 0.22608, 0.24605, 0.28893, 0.36818, 0.54678, 1.2713", \
            "0.22005, 0.23476, 0.25697, 0.30235, 0.38239, 0.56088, 1.2857" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.11033, 0.25433, 0.42862, 0.72234, 1.0967, 1.5");
          index_2 ("0.0005, 0.0014681, 0.0033929, 0.0088386, 0.020427, 0.04721, 0.15624");
          values ( \
            "0.12183, 0.12932, 0.14112, 0.16639, 0.20941, 0.29873, 0.65379", \
            "0.16682, 0.17428, 0.18598, 0.21125, 0.25433, 0.34371, 0.69878", \
            "0.23567, 0.24305, 0.25474, 0.27999, 0.32315, 0.41261, 0.76775", \
            "0.31016, 0.31842, 0.33116, 0.35774, 0.40164, 0.49132, 0.84646", \
            "0.41075, 0.42054, 0.43534, 0.46485, 0.51131, 0.6027, 0.95791", \
            "0.51585, 0.5271, 0.54416, 0.57738, 0.62684, 0.7199, 1.0761", \
            "0.61326, 0.62574, 0.64472, 0.68154, 0.73429, 0.82932, 1.186" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.11033, 0.25433, 0.42862, 0.72234, 1.0967, 1.5");
          index_2 ("0.0005, 0.0014681, 0.0033929, 0.0088386, 0.020427, 0.04721, 0.15624");
          values ( \
            "0.026583, 0.035286, 0.052281, 0.10167, 0.21011, 0.46387, 1.4988", \
            "0.026753, 0.035432, 0.052376, 0.10168, 0.2101, 0.46387, 1.4988", \
            "0.02925, 0.03784, 0.054499, 0.10315, 0.21062, 0.46388, 1.4988", \
            "0.032582, 0.040731, 0.056993, 0.10461, 0.21165, 0.46442, 1.4988", \
            "0.038379, 0.046421, 0.061682, 0.10732, 0.2126, 0.46517, 1.4989", \
            "0.044952, 0.053508, 0.068224, 0.11142, 0.21408, 0.46555, 1.4996", \
            "0.051263, 0.060346, 0.075311, 0.11648, 0.21611, 0.46586, 1.5" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.11033, 0.25433, 0.42862, 0.72234, 1.0967, 1.5");
          index_2 ("0.0005, 0.0014681, 0.0033929, 0.0088386, 0.020427, 0.04721, 0.15624");
          values ( \
            "0.025075, 0.029876, 0.038251, 0.06019, 0.10598, 0.21585, 0.68123", \
            "0.024951, 0.029811, 0.038267, 0.060257, 0.10596, 0.21585, 0.68123", \
            "0.025312, 0.030127, 0.038511, 0.060357, 0.10603, 0.21587, 0.68123", \
            "0.03027, 0.034917, 0.042916, 0.063678, 0.10778, 0.21637, 0.68126", \
            "0.037962, 0.043063, 0.051323, 0.071281, 0.1138, 0.21973, 0.68149", \
            "0.046055, 0.051833, 0.060794, 0.080523, 0.12096, 0.22389, 0.68286", \
            "0.053332, 0.059704, 0.069534, 0.089887, 0.12876, 0.22817, 0.68424" \
          );
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.089545, 0.18595, 0.34785, 0.58624, 0.98798, 1.5");
          index_2 ("0.0005, 0.0014681, 0.0033929, 0.0069571, 0.014265, 0.032969, 0.15624");
          values ( \
            "0.15849, 0.16737, 0.18267, 0.20819, 0.25776, 0.38235, 1.2007", \
            "0.19239, 0.20127, 0.21656, 0.24207, 0.29166, 0.41626, 1.2346", \
            "0.23652, 0.24541, 0.2607, 0.28622, 0.3358, 0.46042, 1.2788", \
            "0.29909, 0.30804, 0.32341, 0.34898, 0.3986, 0.52328, 1.3417", \
            "0.37088, 0.37989, 0.39533, 0.42097, 0.47069, 0.59547, 1.414", \
            "0.46693, 0.47611, 0.49171, 0.51749, 0.56736, 0.69223, 1.5108", \
            "0.56677, 0.5762, 0.59203, 0.61799, 0.66802, 0.79306, 1.6117" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.089545, 0.18595, 0.34785, 0.58624, 0.98798, 1.5");
          index_2 ("0.0005, 0.0014681, 0.0033929, 0.0069571, 0.014265, 0.032969, 0.15624");
          values ( \
            "0.14169, 0.14912, 0.16092, 0.17824, 0.20732, 0.27178, 0.67358", \
            "0.16862, 0.17603, 0.18778, 0.20508, 0.23415, 0.29861, 0.70042", \
            "0.19028, 0.1977, 0.20941, 0.22671, 0.25577, 0.32024, 0.72206", \
            "0.21321, 0.22061, 0.23238, 0.24968, 0.27879, 0.34332, 0.74514", \
            "0.23484, 0.24224, 0.25401, 0.27131, 0.30044, 0.36498, 0.76683", \
            "0.25594, 0.26338, 0.27513, 0.29247, 0.32164, 0.38624, 0.78811", \
            "0.26857, 0.27603, 0.28785, 0.30523, 0.33448, 0.39916, 0.80107" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.089545, 0.18595, 0.34785, 0.58624, 0.98798, 1.5");
          index_2 ("0.0005, 0.0014681, 0.0033929, 0.0069571, 0.014265, 0.032969, 0.15624");
          values ( \
            "0.026978, 0.035428, 0.052491, 0.084557, 0.15223, 0.3288, 1.4988", \
            "0.026979, 0.035621, 0.052539, 0.084604, 0.15222, 0.32879, 1.4988", \
            "0.027071, 0.035611, 0.052564, 0.084586, 0.15223, 0.32879, 1.4988", \
            "0.02739, 0.035846, 0.052843, 0.084828, 0.15235, 0.32882, 1.4988", \
            "0.027978, 0.03646, 0.05319, 0.085125, 0.15258, 0.32894, 1.4988", \
            "0.029117, 0.037346, 0.054008, 0.085667, 0.15295, 0.32908, 1.4988", \
            "0.030522, 0.038629, 0.054994, 0.086435, 0.15348, 0.32932, 1.4988" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.089545, 0.18595, 0.34785, 0.58624, 0.98798, 1.5");
          index_2 ("0.0005, 0.0014681, 0.0033929, 0.0069571, 0.014265, 0.032969, 0.15624");
          values ( \
            "0.024099, 0.028987, 0.037525, 0.052197, 0.081139, 0.15647, 0.68104", \
            "0.024062, 0.028977, 0.037536, 0.052209, 0.08115, 0.15647, 0.68104", \
            "0.023936, 0.028894, 0.037533, 0.052207, 0.081151, 0.15646, 0.68104", \
            "0.024262, 0.029158, 0.037706, 0.052365, 0.081288, 0.15656, 0.68104", \
            "0.024323, 0.029236, 0.037779, 0.052449, 0.081345, 0.15658, 0.68105", \
            "0.024434, 0.029386, 0.037954, 0.052613, 0.081483, 0.15665, 0.68104", \
            "0.024839, 0.029763, 0.038267, 0.052886, 0.081695, 0.15677, 0.68103" \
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
          index_1 ("0.01, 0.11033, 0.20641, 0.34785, 0.58624, 0.98798, 1.5");
          index_2 ("0.0005, 0.0011578, 0.0023778, 0.0055057, 0.012749, 0.047695, 0.15827");
          values ( \
            "0.060306, 0.065529, 0.074493, 0.095921, 0.14388, 0.37308, 1.0978", \
            "0.096611, 0.10184, 0.11075, 0.13216, 0.18027, 0.4098, 1.1345", \
            "0.11936, 0.12485, 0.13405, 0.15575, 0.20408, 0.43371, 1.1585", \
            "0.14127, 0.1472, 0.15681, 0.17881, 0.22718, 0.45714, 1.182", \
            "0.1635, 0.17028, 0.1808, 0.20354, 0.25199, 0.48218, 1.207", \
            "0.18079, 0.189, 0.2013, 0.2259, 0.27483, 0.5046, 1.2298", \
            "0.18463, 0.19425, 0.20863, 0.23619, 0.28642, 0.51583, 1.2412" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.11033, 0.20641, 0.34785, 0.58624, 0.98798, 1.5");
          index_2 ("0.0005, 0.0011578, 0.0023778, 0.0055057, 0.012749, 0.047695, 0.15827");
          values ( \
            "0.19176, 0.19862, 0.20933, 0.23061, 0.26792, 0.39827, 0.76062", \
            "0.22764, 0.23447, 0.24507, 0.26641, 0.3035, 0.43392, 0.79637", \
            "0.26332, 0.27013, 0.28072, 0.30202, 0.33912, 0.46959, 0.83209", \
            "0.31537, 0.32221, 0.33283, 0.35417, 0.39133, 0.52195, 0.88449", \
            "0.39105, 0.39847, 0.40996, 0.43282, 0.4719, 0.60462, 0.96731", \
            "0.49886, 0.50695, 0.51953, 0.54442, 0.58635, 0.72445, 1.0891", \
            "0.61681, 0.62569, 0.63948, 0.6667, 0.71189, 0.85542, 1.2227" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.11033, 0.20641, 0.34785, 0.58624, 0.98798, 1.5");
          index_2 ("0.0005, 0.0011578, 0.0023778, 0.0055057, 0.012749, 0.047695, 0.15827");
          values ( \
            "0.022065, 0.027651, 0.038538, 0.06717, 0.13461, 0.46218, 1.499", \
            "0.022658, 0.028398, 0.038947, 0.067237, 0.13463, 0.46218, 1.499", \
            "0.025012, 0.03008, 0.040411, 0.068266, 0.13506, 0.46219, 1.499", \
            "0.028257, 0.033186, 0.042775, 0.069436, 0.13579, 0.46244, 1.499", \
            "0.033548, 0.038209, 0.047062, 0.072048, 0.13653, 0.46301, 1.499", \
            "0.041277, 0.046272, 0.054769, 0.07738, 0.13859, 0.46348, 1.4995", \
            "0.049204, 0.054998, 0.063861, 0.085064, 0.14223, 0.46376, 1.5" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.11033, 0.20641, 0.34785, 0.58624, 0.98798, 1.5");
          index_2 ("0.0005, 0.0011578, 0.0023778, 0.0055057, 0.012749, 0.047695, 0.15827");
          values ( \
            "0.036151, 0.040469, 0.04746, 0.062764, 0.093542, 0.23252, 0.69687", \
            "0.036092, 0.04047, 0.047452, 0.062799, 0.093521, 0.23251, 0.69686", \
            "0.036106, 0.040456, 0.047498, 0.062852, 0.093556, 0.2325, 0.69686", \
            "0.036964, 0.04126, 0.048159, 0.063339, 0.09387, 0.23259, 0.69687", \
            "0.041691, 0.046144, 0.053316, 0.068643, 0.098817, 0.23459, 0.69704", \
            "0.048178, 0.052907, 0.060479, 0.076377, 0.10685, 0.24165, 0.69884", \
            "0.055961, 0.060957, 0.068954, 0.085532, 0.11627, 0.24862, 0.70211" \
          );
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.080669, 0.18595, 0.31337, 0.52813, 0.89005, 1.5");
          index_2 ("0.0005, 0.002109, 0.0055057, 0.011308, 0.023223, 0.053773, 0.15827");
          values ( \
            "0.12654, 0.13898, 0.1627, 0.20189, 0.28065, 0.48133, 1.1663", \
            "0.15643, 0.16886, 0.19266, 0.23171, 0.31054, 0.51122, 1.1962", \
            "0.2025, 0.21496, 0.23871, 0.27774, 0.35661, 0.55734, 1.2424", \
            "0.24768, 0.26014, 0.28389, 0.32294, 0.40184, 0.60263, 1.2877", \
            "0.30727, 0.31984, 0.34359, 0.38263, 0.46157, 0.66244, 1.3476", \
            "0.38605, 0.39881, 0.42262, 0.46167, 0.54063, 0.74156, 1.4268", \
            "0.49144, 0.50462, 0.52859, 0.56765, 0.64667, 0.84764, 1.533" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.080669, 0.18595, 0.31337, 0.52813, 0.89005, 1.5");
          index_2 ("0.0005, 0.002109, 0.0055057, 0.011308, 0.023223, 0.053773, 0.15827");
          values ( \
            "0.19889, 0.21426, 0.23789, 0.26839, 0.31827, 0.42594, 0.76765", \
            "0.2207, 0.23597, 0.25954, 0.29001, 0.33988, 0.44755, 0.78927", \
            "0.24004, 0.2553, 0.27884, 0.3093, 0.35916, 0.46684, 0.80856", \
            "0.25451, 0.26978, 0.29335, 0.32382, 0.3737, 0.48138, 0.8231", \
            "0.2694, 0.28466, 0.30821, 0.33867, 0.38857, 0.49629, 0.83804", \
            "0.28214, 0.29739, 0.32093, 0.3514, 0.4013, 0.50904, 0.85081", \
            "0.2871, 0.30236, 0.32587, 0.35635, 0.4063, 0.51408, 0.85586" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.080669, 0.18595, 0.31337, 0.52813, 0.89005, 1.5");
          index_2 ("0.0005, 0.002109, 0.0055057, 0.011308, 0.023223, 0.053773, 0.15827");
          values ( \
            "0.022383, 0.036316, 0.067059, 0.121, 0.23257, 0.51898, 1.4988", \
            "0.022354, 0.03626, 0.067099, 0.12102, 0.23257, 0.51898, 1.4988", \
            "0.022428, 0.03638, 0.067114, 0.12103, 0.23257, 0.51898, 1.4988", \
            "0.022801, 0.036658, 0.067305, 0.12112, 0.23258, 0.51899, 1.4988", \
            "0.023522, 0.037074, 0.067496, 0.12122, 0.23265, 0.519, 1.4988", \
            "0.024659, 0.037819, 0.067876, 0.12141, 0.23274, 0.51901, 1.4988", \
            "0.026504, 0.039177, 0.068585, 0.12177, 0.23291, 0.51904, 1.4988" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.080669, 0.18595, 0.31337, 0.52813, 0.89005, 1.5");
          index_2 ("0.0005, 0.002109, 0.0055057, 0.011308, 0.023223, 0.053773, 0.15827");
          values ( \
            "0.036099, 0.045979, 0.062776, 0.087605, 0.13515, 0.2571, 0.69686", \
            "0.036153, 0.046028, 0.062756, 0.087617, 0.13516, 0.25709, 0.69686", \
            "0.036122, 0.046008, 0.062762, 0.087613, 0.13516, 0.2571, 0.69686", \
            "0.036248, 0.046146, 0.062869, 0.087701, 0.1352, 0.25711, 0.69687", \
            "0.036244, 0.046129, 0.062845, 0.087717, 0.13526, 0.25718, 0.69688", \
            "0.036282, 0.04617, 0.062906, 0.087776, 0.13531, 0.2572, 0.6969", \
            "0.036321, 0.046215, 0.063028, 0.087879, 0.13538, 0.25726, 0.6969" \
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
          index_1 ("0.01, 0.043121, 0.099397, 0.22912, 0.47578, 0.89005, 1.5");
          index_2 ("0.0005, 0.00177, 0.0041114, 0.0085949, 0.017968, 0.037562, 0.078525");
          values ( \
            "0.060566, 0.078777, 0.1112, 0.1721, 0.29815, 0.56081, 1.1093", \
            "0.073817, 0.091705, 0.12409, 0.18532, 0.31201, 0.57523, 1.1241", \
            "0.095049, 0.11294, 0.14509, 0.2061, 0.33285, 0.59644, 1.1457", \
            "0.13301, 0.15614, 0.19268, 0.25403, 0.38062, 0.64425, 1.1939", \
            "0.18534, 0.21768, 0.26581, 0.34098, 0.4722, 0.73596, 1.2857", \
            "0.25152, 0.29639, 0.36194, 0.45907, 0.61793, 0.89059, 1.4407", \
            "0.3357, 0.3923, 0.47651, 0.60122, 0.79711, 1.1125, 1.6695" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.043121, 0.099397, 0.22912, 0.47578, 0.89005, 1.5");
          index_2 ("0.0005, 0.00177, 0.0041114, 0.0085949, 0.017968, 0.037562, 0.078525");
          values ( \
            "0.017969, 0.022692, 0.030772, 0.045388, 0.075053, 0.13628, 0.26369", \
            "0.03029, 0.035345, 0.043157, 0.057718, 0.087406, 0.14864, 0.27606", \
            "0.04306, 0.05065, 0.061953, 0.079014, 0.10865, 0.16984, 0.29724", \
            "0.057699, 0.069304, 0.086923, 0.11332, 0.15476, 0.21912, 0.34628", \
            "0.067621, 0.084646, 0.11058, 0.1497, 0.21097, 0.30291, 0.44028", \
            "0.065958, 0.089555, 0.12572, 0.18054, 0.26652, 0.39516, 0.58293", \
            "0.046502, 0.07758, 0.12522, 0.19773, 0.31174, 0.48244, 0.73055" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.043121, 0.099397, 0.22912, 0.47578, 0.89005, 1.5");
          index_2 ("0.0005, 0.00177, 0.0041114, 0.0085949, 0.017968, 0.037562, 0.078525");
          values ( \
            "0.048965, 0.072405, 0.11566, 0.19819, 0.3704, 0.73017, 1.4821", \
            "0.049013, 0.072446, 0.11567, 0.19818, 0.3704, 0.73017, 1.4821", \
            "0.051665, 0.073427, 0.11579, 0.19819, 0.37039, 0.73017, 1.4821", \
            "0.068637, 0.088464, 0.12524, 0.20135, 0.3704, 0.73017, 1.4821", \
            "0.099628, 0.12192, 0.15973, 0.22723, 0.38092, 0.73019, 1.4821", \
            "0.14466, 0.17132, 0.21447, 0.28752, 0.42776, 0.7485, 1.4821", \
            "0.19618, 0.22911, 0.28188, 0.36645, 0.51749, 0.8118, 1.4999" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.043121, 0.099397, 0.22912, 0.47578, 0.89005, 1.5");
          index_2 ("0.0005, 0.00177, 0.0041114, 0.0085949, 0.017968, 0.037562, 0.078525");
          values ( \
            "0.0144, 0.019826, 0.029175, 0.047372, 0.085497, 0.16561, 0.3334", \
            "0.017698, 0.021911, 0.03, 0.047257, 0.085465, 0.1656, 0.3334", \
            "0.027849, 0.032997, 0.040834, 0.054306, 0.087388, 0.16559, 0.33341", \
            "0.045356, 0.053212, 0.064995, 0.082631, 0.11107, 0.17502, 0.33342", \
            "0.071123, 0.08303, 0.10035, 0.12577, 0.1654, 0.22648, 0.35633", \
            "0.10614, 0.12326, 0.14787, 0.18342, 0.2377, 0.31913, 0.44294", \
            "0.1495, 0.17287, 0.20613, 0.25357, 0.32507, 0.4306, 0.58675" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.089545, 0.18595, 0.34785, 0.58624, 0.98798, 1.5");
          index_2 ("0.0005, 0.00068584, 0.0021851, 0.0050756, 0.013099, 0.033807, 0.078525");
          values ( \
            "0.076878, 0.079682, 0.10173, 0.14252, 0.25192, 0.53012, 1.1289", \
            "0.10481, 0.10751, 0.12904, 0.16948, 0.27922, 0.55819, 1.1575", \
            "0.12724, 0.12996, 0.1513, 0.19154, 0.30112, 0.58041, 1.1801", \
            "0.15113, 0.15381, 0.17491, 0.21487, 0.32441, 0.60369, 1.2036", \
            "0.17274, 0.17548, 0.1966, 0.23619, 0.34527, 0.62468, 1.2247", \
            "0.19176, 0.19475, 0.21665, 0.25601, 0.3644, 0.64348, 1.2437", \
            "0.19934, 0.20276, 0.22663, 0.26642, 0.37412, 0.6526, 1.2529" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.089545, 0.18595, 0.34785, 0.58624, 0.98798, 1.5");
          index_2 ("0.0005, 0.00068584, 0.0021851, 0.0050756, 0.013099, 0.033807, 0.078525");
          values ( \
            "0.10078, 0.10211, 0.11159, 0.1261, 0.15816, 0.22938, 0.37726", \
            "0.13549, 0.13685, 0.14624, 0.16075, 0.19285, 0.26413, 0.41202", \
            "0.18021, 0.18156, 0.19095, 0.2055, 0.23773, 0.30912, 0.45708", \
            "0.24537, 0.24687, 0.25731, 0.27297, 0.3065, 0.3784, 0.52637", \
            "0.31967, 0.32143, 0.33353, 0.35112, 0.38712, 0.46117, 0.6096", \
            "0.41805, 0.42014, 0.43444, 0.45507, 0.49508, 0.57197, 0.72137", \
            "0.5202, 0.52258, 0.53886, 0.5625, 0.60739, 0.68805, 0.83823" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.089545, 0.18595, 0.34785, 0.58624, 0.98798, 1.5");
          index_2 ("0.0005, 0.00068584, 0.0021851, 0.0050756, 0.013099, 0.033807, 0.078525");
          values ( \
            "0.048797, 0.052227, 0.080083, 0.13343, 0.28096, 0.66123, 1.4821", \
            "0.048907, 0.052324, 0.080061, 0.13342, 0.28096, 0.66123, 1.4821", \
            "0.049693, 0.053164, 0.080548, 0.13364, 0.28097, 0.66123, 1.4821", \
            "0.051422, 0.054636, 0.081259, 0.13411, 0.28138, 0.66122, 1.4821", \
            "0.054858, 0.057813, 0.082939, 0.13469, 0.28184, 0.66164, 1.4821", \
            "0.061768, 0.064441, 0.087288, 0.13643, 0.28214, 0.66211, 1.4825", \
            "0.070331, 0.073023, 0.094369, 0.14003, 0.28283, 0.66238, 1.4829" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.089545, 0.18595, 0.34785, 0.58624, 0.98798, 1.5");
          index_2 ("0.0005, 0.00068584, 0.0021851, 0.0050756, 0.013099, 0.033807, 0.078525");
          values ( \
            "0.024522, 0.025387, 0.032189, 0.044469, 0.076984, 0.16276, 0.35523", \
            "0.024359, 0.025472, 0.032207, 0.04441, 0.076972, 0.16277, 0.35522", \
            "0.024827, 0.025844, 0.032612, 0.044657, 0.077116, 0.1628, 0.35522", \
            "0.030404, 0.031269, 0.037666, 0.049007, 0.079885, 0.16369, 0.35534", \
            "0.037813, 0.038757, 0.045347, 0.056475, 0.086038, 0.16766, 0.35657", \
            "0.047917, 0.049, 0.0565, 0.067947, 0.095878, 0.17354, 0.35964", \
            "0.057855, 0.059116, 0.067627, 0.080154, 0.10775, 0.18109, 0.36262" \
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
          index_1 ("0.01, 0.15091, 0.25433, 0.42862, 0.72234, 1.0967, 1.5");
          index_2 ("0.0005, 0.0032761, 0.0090148, 0.024806, 0.059067, 0.14065, 0.51681");
          values ( \
            "0.095346, 0.10524, 0.12128, 0.15707, 0.22709, 0.39019, 1.1397", \
            "0.14807, 0.15791, 0.17384, 0.20953, 0.27962, 0.44288, 1.1925", \
            "0.18137, 0.192, 0.20862, 0.24475, 0.31487, 0.47818, 1.2279", \
            "0.22148, 0.23377, 0.25203, 0.28968, 0.36045, 0.52369, 1.2734", \
            "0.2675, 0.28216, 0.30335, 0.34375, 0.41541, 0.57891, 1.3284", \
            "0.307, 0.32393, 0.3484, 0.39273, 0.46595, 0.62928, 1.3788", \
            "0.33666, 0.3554, 0.3828, 0.43143, 0.50678, 0.67011, 1.4196" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.15091, 0.25433, 0.42862, 0.72234, 1.0967, 1.5");
          index_2 ("0.0005, 0.0032761, 0.0090148, 0.024806, 0.059067, 0.14065, 0.51681");
          values ( \
            "0.11078, 0.11979, 0.13399, 0.16321, 0.21434, 0.32567, 0.83079", \
            "0.17482, 0.18379, 0.19787, 0.22701, 0.27823, 0.38966, 0.89487", \
            "0.22194, 0.23097, 0.24509, 0.27429, 0.3256, 0.43713, 0.94243", \
            "0.28847, 0.29888, 0.31454, 0.34542, 0.39769, 0.50937, 1.0146", \
            "0.3756, 0.38791, 0.4063, 0.44056, 0.49539, 0.60855, 1.1135", \
            "0.46362, 0.4778, 0.49905, 0.53772, 0.59578, 0.71033, 1.2157", \
            "0.54272, 0.55839, 0.5821, 0.6251, 0.68688, 0.80322, 1.3089" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.15091, 0.25433, 0.42862, 0.72234, 1.0967, 1.5");
          index_2 ("0.0005, 0.0032761, 0.0090148, 0.024806, 0.059067, 0.14065, 0.51681");
          values ( \
            "0.024748, 0.032356, 0.047722, 0.090191, 0.18596, 0.41925, 1.499", \
            "0.025084, 0.032663, 0.047965, 0.090315, 0.18598, 0.41925, 1.499", \
            "0.028716, 0.035975, 0.050357, 0.091465, 0.18624, 0.41927, 1.499", \
            "0.035172, 0.042195, 0.055759, 0.094979, 0.18787, 0.41955, 1.499", \
            "0.043632, 0.051344, 0.064709, 0.10114, 0.19076, 0.42061, 1.499", \
            "0.052159, 0.061217, 0.075127, 0.10952, 0.19481, 0.42188, 1.4995", \
            "0.059864, 0.069912, 0.085082, 0.11862, 0.1998, 0.42324, 1.5" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.15091, 0.25433, 0.42862, 0.72234, 1.0967, 1.5");
          index_2 ("0.0005, 0.0032761, 0.0090148, 0.024806, 0.059067, 0.14065, 0.51681");
          values ( \
            "0.023992, 0.029875, 0.040384, 0.066903, 0.12417, 0.26596, 0.93868", \
            "0.024005, 0.029777, 0.040446, 0.067017, 0.12417, 0.26595, 0.93868", \
            "0.025134, 0.030789, 0.041073, 0.067447, 0.12436, 0.26599, 0.93867", \
            "0.031266, 0.037043, 0.046889, 0.071712, 0.12663, 0.26651, 0.93868", \
            "0.039941, 0.046617, 0.056798, 0.080431, 0.13302, 0.26959, 0.93871", \
            "0.049052, 0.056692, 0.068059, 0.09128, 0.14096, 0.27375, 0.93961", \
            "0.057326, 0.065802, 0.078405, 0.10247, 0.14981, 0.27815, 0.94072" \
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
          index_1 ("0.01, 0.038847, 0.099397, 0.22912, 0.47578, 0.89005, 1.5");
          index_2 ("0.0005, 0.0026765, 0.0081903, 0.021793, 0.050422, 0.13416, 0.41055");
          values ( \
            "0.017618, 0.023547, 0.037466, 0.070724, 0.14019, 0.34295, 1.0121", \
            "0.029911, 0.036211, 0.05021, 0.083775, 0.15344, 0.35637, 1.0255", \
            "0.04634, 0.057664, 0.077198, 0.1113, 0.18109, 0.38418, 1.0534", \
            "0.068402, 0.086955, 0.119, 0.16886, 0.24075, 0.44386, 1.1132", \
            "0.096125, 0.12375, 0.17284, 0.24978, 0.35106, 0.55777, 1.227", \
            "0.12991, 0.16752, 0.23634, 0.34717, 0.49391, 0.74991, 1.4185", \
            "0.16921, 0.217, 0.30615, 0.45392, 0.65337, 1.0009, 1.7011" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.038847, 0.099397, 0.22912, 0.47578, 0.89005, 1.5");
          index_2 ("0.0005, 0.0026765, 0.0081903, 0.021793, 0.050422, 0.13416, 0.41055");
          values ( \
            "0.019899, 0.026714, 0.042373, 0.079319, 0.15622, 0.38061, 1.1209", \
            "0.029097, 0.03614, 0.052142, 0.089719, 0.16705, 0.39169, 1.1321", \
            "0.041072, 0.052588, 0.073769, 0.11211, 0.18976, 0.41477, 1.1554", \
            "0.053952, 0.071884, 0.10462, 0.15886, 0.23927, 0.46441, 1.2052", \
            "0.064473, 0.090639, 0.13876, 0.2184, 0.32941, 0.55962, 1.3003", \
            "0.069228, 0.10485, 0.17106, 0.28164, 0.43587, 0.7212, 1.4606", \
            "0.065482, 0.11112, 0.19651, 0.34081, 0.54366, 0.91823, 1.698" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.038847, 0.099397, 0.22912, 0.47578, 0.89005, 1.5");
          index_2 ("0.0005, 0.0026765, 0.0081903, 0.021793, 0.050422, 0.13416, 0.41055");
          values ( \
            "0.011833, 0.019326, 0.038469, 0.085761, 0.18531, 0.47648, 1.4375", \
            "0.015527, 0.021037, 0.03851, 0.08578, 0.18531, 0.47649, 1.4375", \
            "0.027161, 0.03405, 0.047076, 0.087068, 0.18532, 0.47648, 1.4375", \
            "0.045666, 0.056209, 0.07533, 0.10854, 0.19035, 0.47649, 1.4375", \
            "0.071937, 0.088807, 0.11755, 0.16318, 0.2321, 0.48095, 1.4375", \
            "0.10661, 0.13075, 0.17325, 0.23829, 0.32598, 0.53359, 1.4375", \
            "0.14996, 0.18115, 0.23864, 0.32862, 0.44506, 0.66156, 1.4566" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.038847, 0.099397, 0.22912, 0.47578, 0.89005, 1.5");
          index_2 ("0.0005, 0.0026765, 0.0081903, 0.021793, 0.050422, 0.13416, 0.41055");
          values ( \
            "0.011555, 0.019279, 0.038787, 0.087142, 0.1892, 0.48772, 1.4731", \
            "0.013929, 0.02037, 0.038748, 0.087179, 0.18919, 0.48771, 1.4731", \
            "0.024724, 0.032292, 0.04685, 0.088461, 0.1892, 0.48772, 1.4731", \
            "0.041031, 0.052876, 0.074141, 0.11086, 0.19498, 0.48772, 1.4731", \
            "0.06482, 0.08249, 0.11368, 0.16456, 0.24001, 0.4939, 1.4731", \
            "0.096903, 0.12131, 0.16507, 0.23551, 0.33388, 0.55283, 1.4731", \
            "0.13761, 0.16889, 0.2261, 0.31942, 0.44736, 0.69085, 1.4997" \
          );
        }
      }
    }
  }
}
