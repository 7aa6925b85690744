import os
import subprocess
import sys

import pytest

from conftest import ROOT, patched_copy

FAULTS = ROOT / "tests" / "faults"

# each probe is planted in a copy, and the named test must then fail
PROBES = {
    "probe_pins_on_metal3.patch": ("tests/test_views.py", "test_pins_drawn_where_listed"),
    "probe_labels_off_pins.patch": ("tests/test_views.py", "test_labels_on_their_pins"),
    "probe_pins_reversed.patch": ("tests/test_views.py", "test_pin_order_is_port_order"),
    "probe_activ_pin.patch": ("tests/test_views.py", "test_pins_drawn_where_listed"),
    "probe_ports_reordered.patch": ("tests/test_views.py", "test_bench_nodes_follow_ports"),
    "probe_strip_split.patch": ("tests/test_views.py", "test_deviceless_nets"),
    "probe_ground_on_strip.patch": ("tests/test_views.py", "test_deviceless_nets"),
    "probe_slit_on_strip_edge.patch": ("tests/test_views.py", "test_strip_over_solid_core"),
    "probe_slits_unbridged.patch": ("tests/test_views.py", "test_plane_one_piece"),
    "probe_rppd_bends.patch": ("tests/test_views.py", "test_device_parameters"),
    "probe_emitter_length.patch": ("tests/test_views.py", "test_device_parameters"),
    "probe_ground_width_loose.patch": ("tests/test_parameters.py", "test_tied_limits"),
    "probe_width_odd_steps.patch": ("tests/test_parameters.py", "test_tied_limits"),
    "probe_views_written_early.patch": ("tests/test_write_views.py", "test_gds_write_failure_writes_nothing"),
    "probe_partial_views_left.patch": ("tests/test_write_views.py", "test_failed_copy_writes_nothing"),
    "probe_off_grid_accepted.patch": ("tests/test_parameters.py", "test_off_grid"),
    "probe_limit_rounded.patch": ("tests/test_parameters.py", "test_limits"),
    "probe_table_columns_reversed.patch": ("tests/test_ptat_spread.py", "test_table_cells_under_their_headers"),
    "probe_ptat_current_inverted.patch": ("tests/test_ptat_spread.py", "test_reported_percent_by_hand"),
    "probe_magic_unit.patch": ("tests/test_magic.py", "test_parallel_plate"),
    "probe_cover_weight_inverted.patch": ("tests/test_linemodel.py", "test_oxide_everywhere_gives_the_oxide"),
    "probe_ladder_capacitance_halved.patch": ("tests/test_linemodel.py", "test_ladder_impedance_and_delay_in_ngspice"),
    "probe_skin_depth_two_pi.patch": ("tests/test_linemodel.py", "test_skin_depth_by_hand"),
    "probe_ladder_dc_at_40_ghz.patch": ("tests/test_linemodel.py", "test_op_drop_through_the_ladder"),
    "probe_attenuation_doubled.patch": ("tests/test_linemodel.py", "test_output_attenuation_of_the_paper"),
    "probe_stack_height_from_bottom.patch": ("tests/test_stack.py", "test_kit_stack"),
    "probe_symbol_ground_pin.patch": ("tests/test_xschem.py", "test_symbol_has_exactly_two_pins"),
    "probe_symbol_kept_in_lvs.patch": ("tests/test_xschem.py", "test_lvs_netlist_shorts_the_line"),
    "probe_measure_short.patch": ("tests/test_extract.py", "test_microstrip_cells"),
    "probe_measure_swapped.patch": ("tests/test_extract.py", "test_microstrip_cells"),
    "probe_rating_larger_limit.patch": ("tests/test_ratings.py", "test_contact_rating_just_past"),
    "probe_ratio_smallest_picked.patch": ("tests/test_ratings.py", "test_worst_picked_either_order"),
    "probe_collector_smallest_picked.patch": ("tests/test_ratings.py", "test_worst_picked_either_order"),
    "probe_emitters_ignored.patch": ("tests/test_ratings.py", "test_emitter_count"),
    "probe_collector_magnitude.patch": ("tests/test_ratings.py", "test_reverse_collector_current"),
    "probe_collector_sense_swapped.patch": ("tests/test_ratings.py", "test_hand_check"),
    "probe_heads_summed.patch": ("tests/test_ratings.py", "test_hand_check"),
    "probe_missing_device_skipped.patch": ("tests/test_ratings.py", "test_bad_operating_point"),
    "probe_garbled_read_as_zero.patch": ("tests/test_ratings.py", "test_bad_operating_point"),
    "probe_bench_devices_judged.patch": ("tests/test_ratings.py", "test_bench_devices_not_judged"),
    "probe_refusal_prints_zero.patch": ("tests/test_ratings.py", "test_script_refuses_without_figures"),
    "probe_cmim_length.patch": ("tests/test_views.py", "test_device_parameters"),
    "probe_cmim_count.patch": ("tests/test_views.py", "test_device_parameters"),
    "probe_decap_one_unit.patch": ("tests/test_views.py", "test_mim_within_mim_g"),
    "probe_vmim_pitch.patch": ("tests/test_views.py", "test_decap_plates_joined"),
    "probe_decap_ring_floating.patch": ("tests/test_primitive_ties.py", "test_decap_distance_by_hand"),
    "probe_area_coefficient_halved.patch": ("tests/test_decap.py", "test_typical_capacitance_by_hand"),
    "probe_corner_ignored.patch": ("tests/test_decap.py", "test_corners_scale_the_area_part"),
    "probe_unit_step_coarse.patch": ("tests/test_decap.py", "test_drawn_capacitance_near_request"),
    "probe_largest_unit_area_only.patch": ("tests/test_decap.py", "test_one_unit_up_to_mim_g"),
    "probe_mirror_probes_swapped.patch": ("tests/test_mirror_heating.py", "test_self_heating_raises_the_ce_current"),
    "probe_rppd_contacts_without_space.patch": ("tests/test_rppd.py", "test_contacts_by_hand"),
    "probe_rppd_rating_larger.patch": ("tests/test_rppd.py", "test_rating_by_hand"),
    "probe_width_rating_dropped.patch": ("tests/test_rppd.py", "test_width_rating_binds_only_below_kit_minimum"),
    "probe_width_rating_per_mm.patch": ("tests/test_rppd.py", "test_just_past_width_rating"),
    "probe_width_for_width_only.patch": ("tests/test_rppd.py", "test_just_past_contact_rating"),
    "probe_width_for_extra_step.patch": ("tests/test_rppd.py", "test_width_for_is_least"),
    "probe_reach_short_body.patch": ("tests/test_rppd.py", "test_reach_width_is_least"),
    "probe_size_ignores_current.patch": ("tests/test_rppd.py", "test_output_termination_size"),
    "probe_rppd_head_halved.patch": ("tests/test_rppd.py", "test_resistance_against_ngspice"),
    "probe_termination_half_length.patch": ("tests/test_rppd.py", "test_termination_view_in_ngspice"),
    "probe_termination_width_rating_only.patch": ("tests/test_rppd.py", "test_drawn_width_carries_current"),
    "probe_divider_lengths_swapped.patch": ("tests/test_views.py", "test_rppd_ends_on_their_nets"),
    "probe_ring_closer.patch": ("tests/test_primitive_ties.py", "test_resistor_distance_by_hand"),
    "probe_decap_spice_wide.patch": ("tests/test_views.py", "test_device_parameters"),
    "probe_damping_length.patch": ("tests/test_views.py", "test_device_parameters"),
    "probe_column_gmd_doubled.patch": ("tests/test_inductance.py", "test_column_by_hand"),
    "probe_heights_from_metal1_bottom.patch": ("tests/test_inductance.py", "test_heights_above_metal1"),
    "probe_caps_ring_wide.patch": ("tests/test_primitive_ties.py", "test_cascode_distance_by_hand"),
    "probe_rail_whole.patch": ("tests/test_inductance.py", "test_rail_by_hand"),
    "probe_ringing_ceiling_ignored.patch": ("tests/test_ringing.py", "test_fit_ceiling_drops_modes_above_it"),
    "probe_stability_unfit_ringing_passes.patch": ("tests/test_stability.py", "test_measure_refuses_a_ringing_node_without_a_mode"),
    "probe_ringing_amplitude_from_baseline.patch": ("tests/test_ringing.py", "test_slow_settling_is_not_ringing"),
    "probe_connection_column_without_vias.patch": ("tests/test_views.py", "test_connection_ends_joined"),
    "probe_coupling_image_height.patch": ("tests/test_inductance.py", "test_coupling_by_hand"),
    "probe_corner_as_edge.patch": ("tests/test_inductance.py", "test_corner_spreading_by_hand"),
    "probe_branch_through_decap_column.patch": ("tests/test_inductance.py", "test_branch_returns_through_its_own_column"),
    "probe_damping_heads_twice.patch": ("tests/test_cascode.py", "test_damping_resistor_over_the_range"),
    "probe_mim_side_area_only.patch": ("tests/test_cascode.py", "test_mim_side_by_hand"),
    "probe_bias_worst_smallest.patch": ("tests/test_bias.py", "test_worst_picks_the_larger_magnitude_either_order"),
    "probe_bias_window_one_sided.patch": ("tests/test_bias.py", "test_window_edges"),
    "probe_bias_garbled_read_as_one.patch": ("tests/test_bias.py", "test_missing_or_garbled_fails"),
    "probe_bias_missing_figure_skipped.patch": ("tests/test_bias.py", "test_figures_incomplete_fail"),
    "probe_bias_settled_first_entry.patch": ("tests/test_bias.py", "test_settling_left_band_again"),
    "probe_bias_ptat_resistors_swapped.patch": ("tests/test_bias.py", "test_ptat_current_by_hand"),
    "probe_bias_vbe_mirror_small.patch": ("tests/test_bias.py", "test_sweep_within_window"),
    "probe_bias_no_startup.patch": ("tests/test_bias.py", "test_startup_injects_when_core_is_off"),
    "probe_bias_pull_down_strong.patch": ("tests/test_bias.py", "test_startup_released_in_operation"),
    "probe_bias_short_sweep_accepted.patch": ("tests/test_bias.py", "test_sweep_stopped_short_fails"),
    "probe_bias_finger_missing.patch": ("tests/test_views.py", "test_device_parameters"),
    "probe_bias_finger_narrow.patch": ("tests/test_views.py", "test_device_parameters"),
    "probe_bias_injector_long.patch": ("tests/test_views.py", "test_device_parameters"),
    "probe_bias_pull_down_as_pmos.patch": ("tests/test_views.py", "test_device_parameters"),
    "probe_bias_emitter_missing.patch": ("tests/test_views.py", "test_device_parameters"),
    "probe_bias_resistor_long.patch": ("tests/test_views.py", "test_device_parameters"),
    "probe_bias_resistors_swapped.patch": ("tests/test_views.py", "test_rppd_ends_on_their_nets"),
    "probe_bias_reach_unchecked.patch": ("tests/test_parameters.py", "test_reach_refused"),
    "probe_ringing_ratio_inverted.patch": ("tests/test_ringing.py", "test_largest_ratio_wherever_it_sits"),
    "probe_ringing_floor_ignored.patch": ("tests/test_ringing.py", "test_floor_counts_as_decayed"),
    "probe_ringing_baseline_zero.patch": ("tests/test_ringing.py", "test_limit_just_under_and_past"),
    "probe_ringing_fit_most_damped.patch": ("tests/test_ringing.py", "test_beating_modes"),
    "probe_ringing_fit_record_step.patch": ("tests/test_ringing.py", "test_tank_ring_down_in_ngspice"),
    "probe_ringing_truncated_accepted.patch": ("tests/test_ringing.py", "test_bad_file_fails"),
    "probe_ringing_worst_first_listed.patch": ("tests/test_ringing.py", "test_worst_either_order"),
    "probe_ringing_agree_side_ignored.patch": ("tests/test_ringing.py", "test_agree"),
    "probe_connection_kept_in_lvs.patch": ("tests/test_connections.py", "test_lvs_netlist_shorts_the_connections"),
    "probe_connection_pins_swapped.patch": ("tests/test_connections.py", "test_simulation_netlist_keeps_the_connections"),
    "probe_connection_value_in_picohenry.patch": ("tests/test_connections.py", "test_simulation_netlist_in_ngspice"),
    "probe_core_keeps_connections.patch": ("tests/test_connections.py", "test_core_taps_the_connections"),
    "probe_core_tap_by_net_number.patch": ("tests/test_connections.py", "test_core_stable_under_renumbering"),
    "probe_core_meeting_ports_twice.patch": ("tests/test_connections.py", "test_core_meeting_ends_give_one_port"),
    "probe_core_pin_count_unchecked.patch": ("tests/test_connections.py", "test_core_refuses"),
    "probe_core_unused_model_accepted.patch": ("tests/test_connections.py", "test_core_refuses"),
    "probe_core_garbled_skipped.patch": ("tests/test_connections.py", "test_core_refuses"),
    "probe_model_zero_accepted.patch": ("tests/test_connections.py", "test_model_refuses"),
    "probe_stitched_decap_branch_swapped.patch": ("tests/test_connections.py", "test_library_models_match_the_stitched_view"),
    "probe_connection_model_decap_high.patch": ("tests/test_connections.py", "test_library_models_match_the_stitched_view"),
    "probe_lvs_view_decap_on_mid.patch": ("tests/test_connections.py", "test_library_lvs_netlist_is_the_lvs_view"),
    "probe_stability_loops_swapped.patch": ("tests/test_stability.py", "test_stitched_base_by_hand"),
    "probe_stability_shared_on_decap.patch": ("tests/test_stability.py", "test_stitched_base_by_hand"),
    "probe_stability_scale_partial.patch": ("tests/test_stability.py", "test_scale_multiplies_every_part"),
    "probe_stability_branch_kept.patch": ("tests/test_stability.py", "test_branch_removed_by_hand"),
    "probe_stability_corner_fallback.patch": ("tests/test_stability.py", "test_missing_corner_fails"),
    "probe_stability_bias_inverted.patch": ("tests/test_stability.py", "test_bias_reaches_the_current"),
    "probe_stability_supply_current_halved.patch": ("tests/test_stability.py", "test_bias_reaches_the_current"),
    "probe_stability_vce_limit_loose.patch": ("tests/test_stability.py", "test_vce_range_edges"),
    "probe_stability_deviation_signed.patch": ("tests/test_stability.py", "test_deviation_largest_magnitude_either_order"),
    "probe_stability_garbled_read_as_zero.patch": ("tests/test_stability.py", "test_figures_missing_or_garbled_fail"),
    "probe_stability_start_one_way.patch": ("tests/test_stability.py", "test_window_start_by_hand"),
    "probe_study_worst_smallest.patch": ("tests/test_stability.py", "test_case_figure_either_order"),
    "probe_study_fit_first_run.patch": ("tests/test_stability.py", "test_case_figure_either_order"),
    "probe_study_partial_case_printed.patch": ("tests/test_stability.py", "test_failed_run_names_the_case"),
    "probe_stability_resonance_decay_two_pi.patch": ("tests/test_stability.py", "test_resonance_against_the_kick"),
    "probe_stability_resonance_most_damped.patch": ("tests/test_stability.py", "test_least_damped_of_overlapping_tanks"),
    "probe_tie_gatpoly_unconnected.patch": ("tests/test_tie_cases.py", "test_gatpoly_bridge"),
    "probe_tie_poly_resistor_joined.patch": ("tests/test_substrate_tie.py", "test_tie_through_gatpoly"),
    "probe_tie_blocked_activ_joined.patch": ("tests/test_substrate_tie.py", "test_contact_under_pwell_block"),
    "probe_tie_substrate_unsplit.patch": ("tests/test_tie_cases.py", "test_pwell_block_over_damping_ring"),
    "probe_tie_diode_counted.patch": ("tests/test_substrate_tie.py", "test_tie_under_diode"),
    "probe_tie_under_gate.patch": ("tests/test_tie_cases.py", "test_gates_across_ring"),
    "probe_tie_slit_ignored.patch": ("tests/test_tie_cases.py", "test_slit_across_ground"),
    "probe_tie_inductor_ignored.patch": ("tests/test_tie_cases.py", "test_ground_through_inductor"),
    "probe_tie_via1_dropped.patch": ("tests/test_tie_cases.py", "test_via1_bridge"),
}


def test_every_probe_listed():
    assert sorted(path.name for path in FAULTS.glob("probe_*.patch")) == sorted(PROBES)


@pytest.mark.parametrize("patch", sorted(PROBES))
def test_probe_fails_its_test(tmp_path, patch):
    copy = patched_copy(tmp_path, patch, parts=("lavwideband", "scripts", "rules", "benches", "tests", "xschem", "signoff"))

    path, name = PROBES[patch]
    env = dict(os.environ, PYTHONPATH=str(copy))
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", path, "-k", name],
                         cwd=copy, env=env, capture_output=True, text=True, timeout=600)
    assert run.returncode == 1, run.stdout[-3000:] + run.stderr[-3000:]
    assert f"FAILED {path}::{name}" in run.stdout, run.stdout[-3000:]
    assert "error" not in run.stdout.splitlines()[-1], run.stdout[-3000:]


@pytest.mark.parametrize("patch", sorted(path.name for path in FAULTS.glob("*.patch")))
def test_patch_applies_exactly(tmp_path, patch):
    """A patch whose context went stale may still apply with fuzz, somewhere else than meant."""
    copy = patched_copy(tmp_path, patch, parts=("lavwideband", "scripts", "rules", "xschem"))
    exact = subprocess.run(["patch", "-p1", "-R", "--dry-run", "-F0", "-i", str(FAULTS / patch)], cwd=copy,
                           capture_output=True, text=True)
    assert exact.returncode == 0 and "fuzz" not in exact.stdout, exact.stdout + exact.stderr
