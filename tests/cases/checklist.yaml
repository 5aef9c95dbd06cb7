# The items of the user's request (../shared/reference/REQUEST.md) and of the timing spec
# (../shared/spec/timing.yaml), a fixed list. Each item either names the tests that show it built
# (`built_by`: file::test) or stands on NOT_YET_MET.md (`rows`: its ids there); tests/test_checklist.py
# holds the two against each other. An item whose figure is judged per cell, arc or net names its
# tests, and the misses those tests find stand on the list by name (held-out:, kit-median:, check:,
# playback:, path: rows).
items:
  # ---------------------------------------------------------------- the request, first release
  - item: a Liberty file and a reduced RC model (SPEF) that OpenSTA reads, for each macro
    built_by: [tests/test_spine_flow.py::test_outputs_written_whole, tests/test_spine_flow.py::test_signoff_paths_within_10_percent]
  - item: predict R, C and delay from a macro description (material, width, legs, U-turns and gap, head)
    built_by: [tests/test_spine_flow.py::test_resistance_gate_and_planted_faults, tests/test_spine_flow.py::test_bandwidth_gate_and_lumped_fault]
  - item: the chapter's layout equation (squares, width bias, head resistance, corner and U-turn squares) and its distributed-RC bandwidth
    built_by: [tests/test_family_layout.py::test_predicted_r_within_2_percent_of_the_kit_device, tests/test_squares.py::test_predicted_r_takes_n_u_from_the_table]
  - item: our own finite-volume Laplace solver reproducing the 0.558-square corner and the 2.11-square U-turn
    built_by: [tests/test_squares.py::test_corner_squares, tests/test_squares.py::test_uturn_squares_gap_equal_width]
  - item: Elmore and moment-matched pi models against ngspice of the resistor in ten or more segments
    built_by: [tests/test_line_models.py::test_models_within_their_bands, tests/test_line_models.py::test_pi_figures_equal_ngspice_of_the_pi]
  - item: a single PDK instance about 20 % low on bandwidth (ours measured)
    built_by: [tests/test_spine_flow.py::test_single_instance_is_low_on_bandwidth]
  - item: the six lpflow cells characterised, with pg_pin data from the kit's headers
    built_by: [tests/test_cells.py::test_one_library_of_the_cells_that_pass, tests/test_cells.py::test_pg_pins_roles_and_footprints, tests/test_cells.py::test_what_is_left_out_is_listed]
  - item: every ngspice run through one job pool, results cached by deck hash
    built_by: [tests/test_jobs.py::test_second_run_is_cached_and_identical, tests/test_jobs.py::test_changed_parameter_misses_the_cache]
  - item: a W or L given with a u suffix rejected
    built_by: [tests/test_bad_inputs.py::test_bad_case_is_rejected]
  - item: the three planted faults fail (a corner counted as a full square, heads dropped, a lumped resistor)
    built_by: [tests/test_family_layout.py::test_each_fault_fails_wherever_it_moves_past_twice_the_tolerance]
    rows: [fault:heads_dropped, fault:corner_full_square]
  - item: test inputs we write in tests/cases/, files taken from elsewhere in tests/fixtures/
    built_by: [tests/test_checklist.py::test_checklist_items_are_built_or_listed]
  # ---------------------------------------------------------------- the request, next release
  - item: temperature and voltage coefficients over -40 to 125 C (spec temperature_range)
    rows: [tc-vc:resistors]
  - item: the hh and ll corners
    rows: [corner:hh, corner:ll]
  # ---------------------------------------------------------------- the request, CI
  - item: CI runs ngspice on a fixed sample of cells and nets and writes the models afresh
    built_by: [tests/test_cells.py::test_one_library_of_the_cells_that_pass, tests/test_spine_flow.py::test_outputs_written_whole]
  - item: OpenSTA reads every Liberty, SPEF and SDF written with no error or warning
    built_by: [tests/test_spine_flow.py::test_signoff_paths_within_10_percent, tests/test_signoff_sta.py::test_liberty_that_makes_sta_warn_fails]
  - item: Yosys maps a small design with every cell library written
    built_by: [tests/test_cells.py::test_signoff_of_the_real_library, tests/test_signoff_yosys.py::test_macro_liberty_maps_and_stats]
  - item: a model that neither tool reads is played back in ngspice against the transistor netlist
    built_by: [tests/test_playback.py::test_playback_of_every_family_member, tests/test_spine_flow.py::test_playback_of_the_written_pi, tests/test_family_flow.py::test_a_reduced_model_that_misses_is_left_out]
  - item: median error at most 10 % (extracted) against the kit's shipped tables
    built_by: [tests/test_cells.py::test_kit_median_extracted, tests/test_cells.py::test_kit_median_at_the_kits_points_extracted, tests/test_tables.py::test_errors_at_the_kits_points_against_arithmetic]
  - item: median error at most 25 % (plain) against the kit's shipped tables
    built_by: [tests/test_cells.py::test_kit_median_plain, tests/test_cells.py::test_plain_left_out_is_listed]
  - item: worst error at most max(5 %, 2 ps) over points the fit never saw
    built_by: [tests/test_cells.py::test_held_out_points, tests/test_cell_checks.py::test_delays_and_transitions_at_held_out_points, tests/test_spine_flow.py::test_macro_held_out_points, tests/test_index_placement.py::test_unseen_cells_cover_every_interval_and_index_point, tests/test_cells.py::test_every_grid_value_is_watched]
  - item: 10 % over whole timed paths
    built_by: [tests/test_spine_flow.py::test_signoff_paths_within_10_percent, tests/test_family_flow.py::test_signoff_within_10_percent]
  - item: a wider bound only with a measured reason, one figure per arc class, at most twice the brief's
    built_by: [tests/test_checklist.py::test_no_bound_is_widened]
  - item: planted faults caught by value on that arc (rise and fall swapped, a unit off by 1000, a wrong timing sense, one transistor's length doubled)
    built_by: [tests/test_cell_checks.py::test_fault_rise_fall_swapped, tests/test_cell_checks.py::test_fault_tables_unit_off_by_1000, tests/test_cell_checks.py::test_fault_wrong_timing_sense, tests/test_cell_checks.py::test_fault_one_transistor_length_doubled]
  - item: CI ends within 60 minutes on two cores
    rows: [ci:two-core-time]
  - item: every gate has a case just past its limit for each side and kind, and fails on removed or garbled input
    rows: [gates:past-limit-cases]
  - item: a test compares the SDC, derates and limits we write with the spec
    built_by: [tests/test_spec.py::test_written_sdc_equals_spec, tests/test_spec.py::test_changed_sdc_value_fails, tests/test_spec.py::test_written_liberty_equals_spec]
  - item: a test compares the corner-RC pairs we use with the spec (corners, rc_corner_files)
    built_by: [tests/test_spec.py::test_liberty_rc_corner_pair_fails]
    rows: [corner:rc-files]
  - item: each reported figure and Liberty entry type against an independent simulation, catching a factor of 2, a swapped edge or sense, and min for max
    built_by: [tests/test_cell_checks.py::test_pin_capacitance_by_ac_and_by_edge, tests/test_cell_checks.py::test_max_capacitance_by_a_direct_run, tests/test_cell_checks.py::test_timing_sense_from_simulation, tests/test_stage_check.py::test_planted_stage_nodes_off_50_is_caught, tests/test_stage_check.py::test_one_sdf_entry_past_its_limit, tests/test_stage_check.py::test_one_liberty_table_past_its_limit, tests/test_stage_check.py::test_macro_max_capacitance_moved_misses, tests/test_playback.py::test_playback_against_the_independent_deck]
    rows: [fault:pin-caps-swapped, fault:max-capacitance-fastest-slew, power:cells, decks:step-limit, independent:unchecked-figures]
  - item: a test of an unknown kit calls it nokit
    built_by: [tests/test_kit.py::test_unknown_kit_is_nokit]
  # ---------------------------------------------------------------- the macro as delivered
  - item: the macro's Liberty, SPEF, SDF and Verilog written (the mission's formats)
    built_by: [tests/test_spine_flow.py::test_outputs_written_whole, tests/test_macro_pin_caps.py::test_spine_pin_caps_hold_the_wiring, tests/test_family_flow.py::test_member_pin_caps_against_its_flat_extraction]
    rows: [lef:macro, verilog-model:macro, sdf:hier-sleep, power:macro]
  # ---------------------------------------------------------------- the spec
  - item: spec units, thresholds, sdc, derates and limits in what we write
    built_by: [tests/test_spec.py::test_written_sdc_equals_spec, tests/test_cells.py::test_liberty_against_the_spec]
  - item: spec units.leakage_power (power in the Liberty)
    rows: [power:cells]
  - item: spec cells (the six)
    built_by: [tests/test_cells.py::test_one_library_of_the_cells_that_pass]
  - item: spec tolerances, each read from the spec by the gate that applies it
    built_by: [tests/test_checklist.py::test_no_limit_repeated_in_the_code]
  - item: spec corners tt
    built_by: [tests/test_spine_flow.py::test_written_sdc_and_liberty_match_spec]
  - item: spec corners ss and ff (composed with rc high and low), multi-corner STA with the derates
    rows: [corner:ss, corner:ff, sta:multi-corner]
  - item: spec corners hh and ll
    rows: [corner:hh, corner:ll]
  - item: spec rc_corner_files (the RC corner files composed into each corner)
    rows: [corner:rc-files]
  - item: spec temperature_range (coefficients over it)
    rows: [tc-vc:resistors]
