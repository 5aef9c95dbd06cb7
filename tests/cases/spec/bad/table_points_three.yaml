# expect: limits.table_points
# three numbers, not two
# Ilbend timing spec: the values that the SDC, derates, limits, tolerances and corners written
# by the project must equal. A test in the project compares what it writes with this file.
# Units are the kit Liberty's: ns, pF, V, kohm, mA, nW; temperatures in degrees C.

kit: sky130A
cell_library: sky130_fd_sc_hd
units: {time: 1ns, capacitive_load: 1pF, voltage: 1V, resistance: 1kohm, current: 1mA, leakage_power: 1nW}

thresholds:                 # percent of the supply, rise and fall alike
  input_delay: 50
  output_delay: 50
  slew_lower: 20
  slew_upper: 80
  slew_derate_from_library: 1.0

cells:                      # the cells characterised for the first release
  - sky130_fd_sc_hd__lpflow_inputiso0p_1
  - sky130_fd_sc_hd__lpflow_inputiso1n_1
  - sky130_fd_sc_hd__lpflow_isobufsrc_1
  - sky130_fd_sc_hd__lpflow_isobufsrc_8
  - sky130_fd_sc_hd__lpflow_clkbufkapwr_4
  - sky130_fd_sc_hd__lpflow_clkinvkapwr_2

sdc:                        # constraints written for a macro on a slow control path
  virtual_clock: {name: vclk, period: 20.0}
  input_delay: 2.0          # set_input_delay -clock vclk, every input
  output_delay: 2.0         # set_output_delay -clock vclk, every output
  input_transition: 0.10    # set_input_transition, every input
  output_load: 0.010        # set_load, every output

derates:                    # set_timing_derate, cell and net delays alike
  early: 0.95
  late: 1.05

limits:
  max_transition: 1.5       # every pin; also the last input-slew index point
  min_input_slew: 0.01      # first input-slew index point
  min_load: 0.0005          # first load index point
  table_points: [7, 7, 7]      # input slew x output load, per delay/transition table
  max_capacitance_rule: "the load at which the output transition reaches max_transition at the slowest input slew"

tolerances:
  transistor_point_worst: {relative: 0.05, absolute_ns: 0.002}   # the larger of the two, points the fit never saw
  transistor_path_worst: {relative: 0.10}                        # whole timed paths
  kit_table_median: {extracted: 0.10, plain: 0.25}
  widened_bound_max_factor: 2                                    # one figure per arc class, with a measured reason
  laplace: {corner_squares: 0.558, uturn_squares_gap_eq_w: 2.11, abs: 0.005}
  distributed_vs_single_instance_bandwidth: 0.20                 # the chapter's figure; ours is measured
  laplace_strip_relative: 1.0e-4             # a straight strip's squares against L/W
  laplace_body_relative: 1.0e-3              # a drawn serpentine solved whole against legs/W + n_U N_U
  resistance_prediction: {relative: 0.02}    # predicted R against ngspice of the kit device at the extracted length
  ladder_convergence: {relative: 0.005}      # 10- against 20-segment ladder: 50 % step delay and f3dB
  pin_capacitance: {relative: 0.05}          # a written pin capacitance against a second method (charge, AC)
  max_capacitance_check: {relative: 0.02}    # transition at the written max_capacitance against max_transition
  planted_fault_margin: 2                    # a planted fault must move its figure past this many tolerances to count

corners:                    # corner-RC pairs: transistor corner, resistor/capacitor corner, T, VDD
  tt: {fet: tt, rc: typical, temperature: 25,  vdd: 1.80, kit_liberty: sky130_fd_sc_hd__tt_025C_1v80.lib}
  ss: {fet: ss, rc: high,    temperature: 100, vdd: 1.60, kit_liberty: sky130_fd_sc_hd__ss_100C_1v60.lib}
  ff: {fet: ff, rc: low,     temperature: -40, vdd: 1.95, kit_liberty: sky130_fd_sc_hd__ff_n40C_1v95.lib}
  hh: {fet: tt, rc: high,    temperature: 25,  vdd: 1.80}
  ll: {fet: tt, rc: low,     temperature: 25,  vdd: 1.80}
rc_corner_files:            # the resistor/capacitor files of each RC corner, per model library
  legacy:                   # under libs.tech/ngspice/ of the kit (sky130.lib.spice)
    typical: [r+c/res_typical__cap_typical.spice, r+c/res_typical__cap_typical__lin.spice]
    high:    [r+c/res_high__cap_high.spice, r+c/res_high__cap_high__lin.spice]
    low:     [r+c/res_low__cap_low.spice, r+c/res_low__cap_low__lin.spice]
  combined:                 # under libs.tech/combined/ of the kit (sky130.lib.spice)
    typical: [continuous/parameters_res_nom.spice, continuous/parameters_cap_nom.spice]
    high:    [continuous/parameters_res_high.spice, continuous/parameters_cap_high.spice]
    low:     [continuous/parameters_res_low.spice, continuous/parameters_cap_low.spice]
# Both libraries' ss and ff sections include the TYPICAL resistor/capacitor files: a corner above is
# the transistor corner's files plus its RC corner's files, composed, not the library's section of that name.

temperature_range: [-40, 125]   # for temperature and voltage coefficients (next release)
