import math

import numpy as np
import pytest

import blocks

PERIOD = 1.25e-9
WORD = 4 * PERIOD


def ramp(time, t_cross, low, high, edge=50e-12):
    return low + (high - low) * np.clip((time - t_cross) / edge + 0.5, 0.0, 1.0)


def clock_table(late=1e-12, count=8):
    time = np.arange(0.0, 45e-9, 2e-12)
    wclk = {"a": np.zeros_like(time), "b": np.zeros_like(time)}
    for k in range(count):
        start = 0.6e-9 + k * WORD
        for name, shift in (("a", 0.0), ("b", late)):
            wclk[name] += ramp(time, start + shift, 0, 1.2) - ramp(time, start + WORD / 2 + shift, 0, 1.2)
    return {"time": time, "v(wclk_a)": wclk["a"], "v(wclk_b)": wclk["b"]}


def timing_table(edges, launch=1.36e-9, skew=5e-12, pad=280e-12, strobe_lead=40e-12, rise=50e-12, fall=50e-12):
    time = np.arange(0.0, 45e-9, 2e-12)
    # bit 0 of the byte taken at edges[1], alone high; the strobe toggles from it on
    bit0 = edges[1] + launch
    ser_dq = ramp(time, bit0, 0, 1.2) - ramp(time, bit0 + PERIOD / 2, 0, 1.2)
    ser_dqs = np.zeros_like(time)
    for k in range(8):
        ser_dqs += ramp(time, bit0 - skew + k * PERIOD, 0, 1.2) - ramp(time, bit0 - skew + (k + 0.5) * PERIOD, 0, 1.2)
    dq = ramp(time, bit0 + pad, 0, 0.2, rise) - ramp(time, bit0 + pad + PERIOD / 2, 0, 0.2, fall)
    dqs_t = np.zeros_like(time)
    for k in range(8):
        first = bit0 + pad - strobe_lead + k * PERIOD
        dqs_t += ramp(time, first, 0, 0.2) - ramp(time, first + PERIOD / 2, 0, 0.2)
    return {"time": time, "v(xa.ser_dq)": ser_dq, "v(xa.ser_dqs)": ser_dqs, "v(dq)": dq,
            "v(dqs_t)": dqs_t, "v(dqs_c)": 0.2 - dqs_t}


def test_clock_figures_known_skew_and_dead_clock():
    edges, skew = blocks.clock_figures(clock_table(late=3e-12), 1.2)
    assert skew == pytest.approx(3e-12, abs=0.5e-12)
    assert edges[0] > 2.1e-9 and np.diff(edges) == pytest.approx(WORD, abs=1e-12)
    table = clock_table()
    table["v(wclk_b)"] = np.zeros_like(table["time"])
    with pytest.raises(RuntimeError):
        blocks.clock_figures(table, 1.2)


def test_timing_figures_known_answer():
    edges = 5.6e-9 + WORD * np.arange(6)
    figures = blocks.timing_figures(timing_table(edges), 1.2, edges)
    assert figures["launch"] == pytest.approx(1.36e-9, abs=2e-12)
    assert figures["dqs_skew"] == pytest.approx(5e-12, abs=2e-12)
    assert figures["pad_delay"] == pytest.approx(280e-12, abs=2e-12)
    assert figures["pad_skew"] == pytest.approx(40e-12, abs=3e-12)
    assert figures["edge_rise"] == pytest.approx(30e-12, abs=1e-12)
    assert figures["edge_fall"] == pytest.approx(30e-12, abs=1e-12)


def test_timing_figures_pad_edges_each_way():
    edges = 5.6e-9 + WORD * np.arange(6)
    figures = blocks.timing_figures(timing_table(edges, rise=120e-12, fall=40e-12), 1.2, edges)
    assert figures["edge_rise"] == pytest.approx(72e-12, abs=1e-12)
    assert figures["edge_fall"] == pytest.approx(24e-12, abs=1e-12)
    figures = blocks.timing_figures(timing_table(edges, rise=40e-12, fall=120e-12), 1.2, edges)
    assert figures["edge_rise"] == pytest.approx(24e-12, abs=1e-12)
    assert figures["edge_fall"] == pytest.approx(72e-12, abs=1e-12)


def test_timing_figures_sign_of_the_skews():
    edges = 5.6e-9 + WORD * np.arange(6)
    figures = blocks.timing_figures(timing_table(edges, skew=-8e-12, strobe_lead=-30e-12), 1.2, edges)
    assert figures["dqs_skew"] == pytest.approx(-8e-12, abs=2e-12)
    assert figures["pad_skew"] == pytest.approx(-30e-12, abs=3e-12)


def test_timing_figures_fail_on_a_dead_pad_or_a_lost_byte():
    edges = 5.6e-9 + WORD * np.arange(6)
    table = timing_table(edges)
    table["v(dq)"] = np.zeros_like(table["time"])
    with pytest.raises(RuntimeError):
        blocks.timing_figures(table, 1.2, edges)
    # a byte that leaves two words late is not the byte that was sent
    with pytest.raises(RuntimeError):
        blocks.timing_figures(timing_table(edges, launch=2 * WORD + 0.2e-9), 1.2, edges)


def test_drift_pct_scales_each_entry():
    committed = {"corner": "typical", "rx": {"wake": 10e-9, "pin_cap": 400e-15},
                 "strobe": {"rise": [[1e-9, 2e-9], [1e-9, 3e-9]]}}
    fresh = {"corner": "typical", "rx": {"wake": 10.3e-9, "pin_cap": 400e-15},
             "strobe": {"rise": [[1e-9, 2e-9], [1e-9, 3.3e-9]]}}
    # 0.3 ns of a 3 ns table is 10 %, more than 0.3 ns of the 10 ns wake
    assert blocks.drift_pct(fresh, committed) == pytest.approx(10.0)
    assert blocks.drift_pct(committed, fresh) == pytest.approx(100 * 0.3 / 3.3)
    assert blocks.drift_pct(committed, committed) == 0.0


def test_drift_pct_fails_on_a_changed_shape_or_key():
    committed = {"strobe": {"rise": [1.0, 2.0]}}
    with pytest.raises(ValueError):
        blocks.drift_pct({"strobe": {"rise": [1.0]}}, committed)
    with pytest.raises(ValueError):
        blocks.drift_pct({"strobe": {"fall": [1.0, 2.0]}}, committed)
    assert math.isinf(blocks.drift_pct({"x": 1.0}, {"x": 0.0}))


def test_code_spare_from_either_end():
    assert blocks.code_spare_pct(12) == pytest.approx(100 * 12 / 127)
    assert blocks.code_spare_pct(115) == pytest.approx(100 * 12 / 127)
    assert blocks.code_spare_pct(0) == 0.0
    with pytest.raises(ValueError):
        blocks.code_spare_pct(128)


def test_strobe_parameters_keep_both_bands_or_repeat_the_full_one():
    both = {"rise": [[1.0] * 128, [2.0] * 128], "fall": [[1.5] * 128, [2.5] * 128]}
    assert blocks.strobe_parameters(both) == both
    full = {"rise": [[1.0] * 128], "fall": [[1.5] * 128]}
    table = blocks.strobe_parameters(full)
    assert table["rise"] == [[1.0] * 128, [1.0] * 128] and table["fall"][1] == [1.5] * 128
