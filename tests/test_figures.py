import math

import numpy as np

import pytest

import blocks
import lane

PS = 1e-12
CODES = 128


@pytest.mark.parametrize("values", [[3.4, -21.7], [-21.7, 3.4], [-3.4, 21.7], [21.7, -3.4]])
def test_worst_keeps_the_sign_of_the_largest_magnitude(values):
    picked = blocks.worst(values)
    assert abs(picked) == 21.7
    assert picked == [v for v in values if abs(v) == 21.7][0]


def test_worst_fails_on_nothing_or_a_number_that_is_not():
    with pytest.raises(ValueError):
        blocks.worst([])
    with pytest.raises(ValueError):
        blocks.worst([1.0, math.nan])


def lane_result(offsets, heights=(0.1361, 0.1402), widths=(0.719, 0.75), rxd=((0.9e-9, 1.5e-9), (1.2e-9, 0.4e-9))):
    return {"errors": 0, "bits": 132, "heights": list(heights), "widths": list(widths),
            "energy": 132 * 4.34e-12 * 2, "energy_bits": 264, "last_byte_ok": 1,
            "offsets": offsets, "slips": [0, -1], "rxd_after_rclk": [np.array(segment) for segment in rxd]}


@pytest.mark.parametrize("rxd", [((0.9e-9, 1.5e-9), (1.2e-9, 0.4e-9)), ((1.2e-9, 0.4e-9), (0.9e-9, 1.5e-9))])
def test_rxd_window_takes_the_earliest_and_latest_change_of_any_segment(rxd):
    figures = lane.lane_figures(lane_result([{"rise": 0.0, "fall": 0.0}], rxd=rxd), {"rise": 0.0, "fall": 0.0},
                                (0.137, 0.72))
    assert figures["rxd_after_rclk_early_ps"] == pytest.approx(400.0)
    assert figures["rxd_after_rclk_late_ps"] == pytest.approx(1500.0)


def test_rxd_window_refuses_no_change():
    with pytest.raises(RuntimeError):
        lane.lane_figures(lane_result([{"rise": 0.0, "fall": 0.0}], rxd=((),)), {"rise": 0.0, "fall": 0.0},
                          (0.137, 0.72))


@pytest.mark.parametrize("offsets", [
    [{"rise": 3.4 * PS, "fall": -21.7 * PS}],
    [{"rise": -21.7 * PS, "fall": 3.4 * PS}],
    [{"rise": 3.4 * PS, "fall": 1.0 * PS}, {"rise": 2.0 * PS, "fall": -21.7 * PS}],
    [{"rise": 2.0 * PS, "fall": -21.7 * PS}, {"rise": 3.4 * PS, "fall": 1.0 * PS}],
])
def test_sample_offset_takes_the_worse_slicer_and_segment_by_magnitude(offsets):
    figures = lane.lane_figures(lane_result(offsets), {"rise": 1.11 * PS, "fall": -0.5 * PS}, (0.137, 0.72))
    assert figures["sample_offset_worst_ps"] == pytest.approx(21.7)
    worst_slicer = "fall" if any(o["fall"] == -21.7 * PS for o in offsets) else "rise"
    assert figures[f"sample_offset_{worst_slicer}_ps"] == pytest.approx(-21.7)


@pytest.mark.parametrize("errors, worst", [
    ({"rise": -4.21 * PS, "fall": 1.11 * PS}, 4.21),
    ({"rise": 1.11 * PS, "fall": -4.21 * PS}, 4.21),
    ({"rise": 4.83 * PS, "fall": -1.2 * PS}, 4.83),
    ({"rise": -1.2 * PS, "fall": 4.83 * PS}, 4.83),
])
def test_strobe_lane_error_takes_the_worse_edge_by_magnitude(errors, worst):
    figures = lane.lane_figures(lane_result([{"rise": 0.0, "fall": 0.0}]), errors, (0.137, 0.72))
    assert figures["strobe_lane_error_ps"] == pytest.approx(worst)
    assert figures["strobe_lane_error_rise_ps"] == pytest.approx(errors["rise"] / PS)


def test_lane_figures_scales_and_worse_segments():
    figures = lane.lane_figures(lane_result([{"rise": 0.0, "fall": 0.0}]), {"rise": 0.0, "fall": 0.0},
                                (0.1224, 0.791))
    assert figures["eye_height_mv"] == pytest.approx(136.1)
    assert figures["eye_width_ui"] == pytest.approx(0.719)
    assert figures["energy_pj_per_bit"] == pytest.approx(4.34)
    assert figures["model_height_error_pct"] == pytest.approx(100 * (136.1 - 122.4) / 136.1, abs=0.01)
    assert figures["model_width_error_pct"] == pytest.approx(100 * (0.791 - 0.719) / 0.719, abs=0.01)
    assert figures["slip_bits"] == -1
    swapped = lane.lane_figures(lane_result([{"rise": 0.0, "fall": 0.0}], heights=(0.1402, 0.1361),
                                            widths=(0.75, 0.719)), {"rise": 0.0, "fall": 0.0}, (0.1224, 0.791))
    assert (swapped["eye_height_mv"], swapped["eye_width_ui"]) == (figures["eye_height_mv"], figures["eye_width_ui"])


def block_inputs(path_error, margins=((1026e-12, 1107e-12), (2235e-12, 2398e-12))):
    """Characterisation, training and transistor results of a made-up corner, with a full band
    of 10 ps steps from 1 ns and a half band of 20 ps steps from 2 ns."""
    full = [1e-9 + 10 * PS * code for code in range(CODES)]
    half = [2e-9 + 20 * PS * code for code in range(CODES)]
    strobe = {"rise": [full, half], "fall": [[d + 5 * PS for d in full], [d - 7 * PS for d in half]], "bands": [0, 1],
              "nonmonotonic_steps": 0, "step_full": 11.7 * PS, "range_full": 1274 * PS, "step_half": 21.7 * PS,
              "range_half": 2400 * PS, "rise_fall_max": [28.9 * PS, 41.6 * PS],
              "data": {"dq_delay_rise": 98 * PS, "dq_delay_fall": 91 * PS}}
    found = {"strobe": strobe,
             "receiver": {"rx_resolve": 330 * PS, "pin_cap": 434e-15, "deser_slack": 292 * PS,
                          "aperture_rise": 79.3 * PS, "aperture_fall": 85.2 * PS, "wake": 4578.6 * PS,
                          "dqs_wake": 111.4 * PS},
             "gate_full": {"rx_rst_hold": 5e-9}, "gate_half": {"rx_rst_hold": 12e-9},
             "timing": {"wclk_skew": 0.0}}
    trained = {speed: {"train_error": 0, "assertion_errors": 0, "training_clocks": 27485, "pu_code": 43,
                       "pd_code": 55, "dly_code": 56, "idle_exit_clocks": 22, "idle_codes_changed": 0}
               for speed in ("full", "half")}
    code_delay = full[56]
    measured = {"zq": {"pu_ohm": 50.381, "pd_ohm": 49.784},
                "path": {"rise": code_delay - path_error["rise"], "fall": code_delay + 5 * PS - path_error["fall"]}}
    for speed, (early, late) in zip(("full", "half"), margins):
        measured[f"margin_{speed}"] = {"early_margin": early, "late_margin": late}
    return found, trained, measured


@pytest.mark.parametrize("path_error, worst", [
    ({"rise": 0.93 * PS, "fall": -2.49 * PS}, 2.49),
    ({"rise": -2.49 * PS, "fall": 0.93 * PS}, 2.49),
    ({"rise": 3.4 * PS, "fall": -1.0 * PS}, 3.4),
    ({"rise": -1.0 * PS, "fall": 3.4 * PS}, 3.4),
])
def test_strobe_table_error_takes_the_worse_edge_by_magnitude(path_error, worst):
    figures = blocks.block_figures("slow", *block_inputs(path_error))
    assert figures["strobe_table_error_ps"] == pytest.approx(worst)
    assert figures["strobe_table_error_rise_ps"] == pytest.approx(path_error["rise"] / PS)
    assert figures["strobe_table_error_fall_ps"] == pytest.approx(path_error["fall"] / PS)


def test_block_figures_scales_and_picks():
    figures = blocks.block_figures("slow", *block_inputs({"rise": 0.0, "fall": 0.0}))
    assert figures["training_clocks_full"] == 27485
    assert (figures["idle_exit_clocks"], figures["idle_codes_changed"]) == (22, 0)
    assert (figures["zq_pullup_ohm"], figures["zq_pulldown_ohm"]) == (50.38, 49.78)
    assert figures["dqs_step_full_ps"] == pytest.approx(11.7)
    assert figures["dqs_range_full_ps"] == pytest.approx(1274)
    assert figures["dqs_step_half_ps"] == pytest.approx(21.7)
    assert figures["dqs_range_half_ps"] == pytest.approx(2400)
    assert figures["dqs_rise_fall_full_ps"] == pytest.approx(28.9)
    assert figures["dqs_rise_fall_half_ps"] == pytest.approx(41.6)
    assert figures["rx_resolve_ps"] == pytest.approx(330)
    assert figures["dq_pin_ff"] == pytest.approx(434)
    assert figures["dq_delay_ps"] == pytest.approx(98)
    assert (figures["rx_aperture_rise_ps"], figures["rx_aperture_fall_ps"]) == (79.3, 85.2)
    assert (figures["rx_wake_ps"], figures["dqs_wake_ps"]) == (4578.6, 111.4)
    assert (figures["gate_early_full_ps"], figures["gate_late_full_ps"]) == (1026, 1107)
    assert (figures["gate_early_half_ps"], figures["gate_late_half_ps"]) == (2235, 2398)
    # full band: longest path is the fall edge at code 127, 1 ns + 1270 ps + 5 ps
    assert figures["rx_rst_margin_full_ps"] == pytest.approx(5000 - 2275)
    # half band: the rise edge at code 127, 2 ns + 2540 ps
    assert figures["rx_rst_margin_half_ps"] == pytest.approx(12000 - 4540)
    assert "params_timing_drift_ps" not in figures


def test_block_figures_give_the_first_pulse_with_the_lane_pause():
    found, trained, measured = block_inputs({"rise": 0.0, "fall": 0.0})
    assert "first_pulse_margin_ps" not in blocks.block_figures("slow", found, trained, measured)
    ui = 625 * PS
    # crossings a UI apart, windows of 300, 950, 540, 710 ... ps, and the first data bit
    # 3.9 UI on: the fifth edge samples it, with the rise slicer (79.3 ps aperture)
    measured["path"]["pulses"] = {"edges": [10e-9 + j * ui for j in range(9)], "ui": ui,
                                  "windows": [w * PS for w in (300, 950, 540, 710, 545, 710, 550, 710, 550)],
                                  "first_bit": 10e-9 + 3.9 * ui}
    figures = blocks.block_figures("slow", found, trained, measured)
    assert figures["first_pulse_edge"] == 5
    assert figures["first_pulse_window_ps"] == pytest.approx(545)
    assert figures["first_pulse_margin_ps"] == pytest.approx(545 - 330)
    assert figures["lead_pulse_window_ps"] == pytest.approx(300)


def test_block_figures_name_each_speed_that_failed():
    found, trained, measured = block_inputs({"rise": 0.0, "fall": 0.0})
    trained["half"] = dict(trained["half"], train_error=5)
    trained["full"] = dict(trained["full"], assertion_errors=2)
    figures = blocks.block_figures("slow", found, trained, measured)
    assert figures["training_error_half"] == 5
    assert figures["training_assertions_full"] == 2
    assert "training_clocks_full" not in figures and "training_clocks_half" not in figures
    assert "idle_exit_clocks" not in figures and "idle_codes_changed" not in figures


def test_band_table_reads_a_lone_band_at_its_own_place():
    table = {"rise": [[1.0]], "fall": [[2.0]], "bands": [1]}
    assert blocks.band_table(table, 1) == {"rise": [1.0], "fall": [2.0]}
    with pytest.raises(ValueError):
        blocks.band_table(table, 0)


def test_deck_seconds_reads_each_log_and_skips_none(tmp_path):
    (tmp_path / "strobe").mkdir()
    (tmp_path / "strobe" / "path_b0.log").write_text("ngspice output\n* cpu 275.4 s\n")
    (tmp_path / "lane.log").write_text("no cpu line here\n")
    seconds = blocks.deck_seconds(tmp_path)
    assert seconds == {"strobe/path_b0.log": 275.4}
