import re

import numpy as np
import pytest

import blocks
import lane
import receiver
import strobe

PS = 1e-12
CODES = strobe.CODES


def path_result(rise=(450, 1870, 3150), fall=(440, 1840, 3130)):
    """Path deck figures at codes 0 and 127: (to_gate, to_clock at 0, to_clock at 127) in ps."""
    result = {}
    for code, index in ((0, 1), (CODES - 1, 2)):
        result[code] = {edge: {"to_gate": values[0] * PS, "to_clock": values[index] * PS}
                        for edge, values in (("rise", rise), ("fall", fall))}
    return result


def sweep(start, step):
    return {edge: np.array([(start[i] + code * step[i]) * PS for code in range(CODES)])
            for i, edge in enumerate(("rise", "fall"))}


def test_compose_moves_the_sweep_onto_the_path_at_both_ends():
    line = sweep((1800, 1790), (10, 10.1))
    table, ends = strobe.compose(path_result(), line)
    assert table["rise"][0] == pytest.approx(2320 * PS)
    assert table["rise"][CODES - 1] == pytest.approx(3600 * PS)
    assert table["fall"][0] == pytest.approx(2280 * PS)
    assert table["fall"][CODES - 1] == pytest.approx(3570 * PS)
    # the correction runs linearly between the ends: 520 ps at code 0, 530 ps at code 127
    assert ends["rise"] == pytest.approx([520 * PS, 530 * PS])
    middle = 64
    assert table["rise"][middle] == pytest.approx((1800 + 640 + 520 + 10 * middle / 127) * PS)


def test_compose_keeps_rise_and_fall_apart():
    table, _ = strobe.compose(path_result(rise=(450, 1870, 3150), fall=(400, 1800, 3080)),
                              sweep((1800, 1800), (10, 10)))
    assert table["rise"][0] - table["fall"][0] == pytest.approx(120 * PS)
    assert table["rise"][CODES - 1] - table["fall"][CODES - 1] == pytest.approx(120 * PS)


def test_compose_refuses_a_sweep_that_drifts_from_the_path():
    line = sweep((1800, 1790), (10, 10))
    line["fall"][CODES - 1] -= 60 * PS
    with pytest.raises(RuntimeError, match="fall"):
        strobe.compose(path_result(), line)


@pytest.mark.parametrize("damage", ["short", "nan"])
def test_compose_refuses_a_garbled_sweep(damage):
    line = sweep((1800, 1790), (10, 10))
    if damage == "short":
        line["rise"] = line["rise"][:-1]
    else:
        line["rise"][5] = np.nan
    with pytest.raises(ValueError):
        strobe.compose(path_result(), line)


UI = strobe.PERIOD[0] / 2
LATENCY = 1.2e-9


def dq_changes(bits=40):
    _, changes = strobe.data_source(0, strobe.DQ_START + bits * UI, 0.4)
    return changes


def dq_waves(changes, pad_offsets, delays):
    """A 0 to 200 mV pad against a 100 mV VREF, crossing it LATENCY plus an offset after each
    source edge, and a preamplifier output that crosses zero a delay after the pad."""
    time = np.arange(0, changes[-1][0] + LATENCY + 2e-9, 1e-12)

    def ramp(t0, t1):
        return np.clip((time - t0) / (t1 - t0), 0, 1) * 0.2
    pad = np.zeros_like(time)
    pre = np.full_like(time, -0.1)
    for (at, rising), offset, delay in zip(changes, pad_offsets, delays):
        sign = 1 if rising else -1
        cross = at + LATENCY + offset
        pad += sign * ramp(cross - 50 * PS, cross + 50 * PS)
        pre += sign * ramp(cross + delay - 20 * PS, cross + delay + 20 * PS)
    return {"time": time, "v(dq)": pad, "v(vref)": np.full_like(time, 0.1),
            "v(xrx.pre_p)": pre / 2 + 0.3, "v(xrx.pre_n)": 0.3 - pre / 2}


def edge_delays(changes, rise, fall):
    return [rise if rising else fall for _, rising in changes]


def test_data_source_is_prbs7_at_the_ui():
    changes = dq_changes()
    assert changes[0] == (pytest.approx(strobe.DQ_START), True)
    assert all(a[1] != b[1] for a, b in zip(changes, changes[1:]))
    stream = np.array(strobe.measure.prbs7(40, strobe.measure.SEED_DQ))
    levels = np.zeros(40, dtype=int)
    for at, rising in changes:
        index = round((at - strobe.DQ_START) / UI)
        assert at == pytest.approx(strobe.DQ_START + index * UI)
        levels[index:] = int(rising)
    assert np.array_equal(levels, stream)


def test_data_delay_known_answer():
    changes = dq_changes()
    rising = [r for _, r in changes]
    # rising crossings 30 ps late at the pad and falling ones 40 ps early, each followed after
    # its own delay: the spread's middle moves by the mean of the two delays
    offsets = [0.0] + [30 * PS if r else -40 * PS for r in rising[1:]]
    for rise, fall in ((100 * PS, 80 * PS), (80 * PS, 100 * PS)):
        found = strobe.measure_data(dq_waves(changes, offsets, edge_delays(changes, rise, fall)), changes, UI)
        assert found["dq_delay_rise"] == pytest.approx(90 * PS, abs=1 * PS)
        assert found["dq_delay_fall"] == found["dq_delay_rise"]
    found = strobe.measure_data(dq_waves(changes, offsets, edge_delays(changes, 200 * PS, 200 * PS)), changes, UI)
    assert found["dq_delay_rise"] == pytest.approx(200 * PS, abs=1 * PS)


def test_data_delay_is_the_shift_of_the_spread_middle():
    changes = dq_changes()
    rises = [k for k, (_, rising) in enumerate(changes) if rising]
    # one slow rising edge: the crossings at the slicer run from 80 to 160 ps after the pad's
    delays = edge_delays(changes, 100 * PS, 80 * PS)
    delays[rises[-2]] = 160 * PS
    found = strobe.measure_data(dq_waves(changes, [0.0] * len(changes), delays), changes, UI)
    assert found["dq_delay_rise"] == pytest.approx(120 * PS, abs=1 * PS)
    # one rising edge 50 ps late at the pad and followed after the usual delay
    offsets = [0.0] * len(changes)
    offsets[rises[-2]] = 50 * PS
    found = strobe.measure_data(dq_waves(changes, offsets, edge_delays(changes, 100 * PS, 80 * PS)), changes, UI)
    assert found["dq_delay_rise"] == pytest.approx(90 * PS, abs=1 * PS)


def test_data_boundary_known_answer():
    changes = dq_changes()
    # rising edges 100 ps and falling ones 80 ps from the pad to the slicer input, behind the
    # first edge's latency: the bits start 90 ps after their pad crossings
    for rise, fall in ((100 * PS, 80 * PS), (80 * PS, 100 * PS)):
        waves = dq_waves(changes, [0.0] * len(changes), edge_delays(changes, rise, fall))
        assert strobe.data_boundary(waves, changes, UI) == pytest.approx(LATENCY + 90 * PS, abs=1 * PS)
    # a first edge 40 ps late at the pad moves every later expected crossing with it
    waves = dq_waves(changes, [40 * PS] + [0.0] * (len(changes) - 1), edge_delays(changes, 100 * PS, 80 * PS))
    assert strobe.data_boundary(waves, changes, UI) == pytest.approx(LATENCY + 90 * PS, abs=1 * PS)


def test_data_delay_fails_without_an_edge_or_a_following_output():
    changes = dq_changes()
    waves = dq_waves(changes, [0.0] * len(changes), edge_delays(changes, 100 * PS, 80 * PS))
    with pytest.raises(RuntimeError):
        strobe.measure_data(waves, [], UI)
    # the pad misses one edge pair
    kept = changes[:5] + changes[7:]
    gone = dq_waves(kept, [0.0] * len(kept), edge_delays(kept, 100 * PS, 80 * PS))
    with pytest.raises(RuntimeError):
        strobe.measure_data(gone, changes, UI)
    flat = dict(waves, **{"v(xrx.pre_p)": np.full_like(waves["time"], 0.3),
                          "v(xrx.pre_n)": np.full_like(waves["time"], 0.3)})
    with pytest.raises(RuntimeError):
        strobe.measure_data(flat, changes, UI)


def test_path_deck_codes_must_rise():
    with pytest.raises(ValueError):
        strobe.path_deck(0, 1.2, ["s1"], (43, 54), codes=(64, 10))
    with pytest.raises(ValueError):
        strobe.path_deck(0, 1.2, ["s1"], (43, 54), codes=(128,))


def test_path_deck_units_follow_the_codes():
    text, starts, names, changes = strobe.path_deck(0, 1.2, ["s1"], (43, 54), codes=(2, 4))
    assert len(starts) == 2 and len(changes) > 20
    assert all(strobe.DQ_START <= at < starts[-1] + strobe.PERIODS * strobe.PERIOD[0] + strobe.PAUSE[0]
               for at, _ in changes)
    assert "vu1 u1 0 pwl(0 0 1e-09 {vdd})" in text
    assert f"vu3 u3 0 pwl(0 0 {starts[1] - strobe.SWITCH_LEAD:.5e}" in text
    assert "vu4 u4 0 0" in text
    # pull-up code 43 is 0101011 from bit 0
    assert "predrv" in text and " tie1 tie1 tie0 tie1 tie0 tie1 tie0 " in text


def test_path_deck_steps_by_band():
    # the full band anchors the table that the lane trains on, at the finer step
    for band, step in ((0, "5p"), (1, "10p")):
        text = strobe.path_deck(band, 1.2, ["s1"], (43, 54), codes=(0,))[0]
        assert re.search(rf"^\.tran {step} ", text, re.M)
    text = strobe.path_deck(1, 1.2, ["s1"], (43, 54), codes=(0,), step="5p")[0]
    assert re.search(r"^\.tran 5p ", text, re.M)


def strobe_wave(delay_rise, delay_fall, period=1.25e-9, periods=12, start=10e-9):
    """Differential pads and a slicer clock that follows each edge after its own delay."""
    time = np.arange(0, start + (periods + 4) * period, 1e-12)
    pads = np.full_like(time, -0.2)
    clock = np.zeros_like(time)
    for k in range(periods):
        rise, fall = start + k * period, start + k * period + period / 2
        pads[(time >= rise) & (time < fall)] = 0.2
        clock[(time >= rise + delay_rise) & (time < fall + delay_fall)] = 1.2
    return time, pads, clock


@pytest.mark.parametrize("rise, fall", [(1500 * PS, 1460 * PS), (1460 * PS, 1500 * PS)])
def test_lane_strobe_delay_known_answer_each_edge(rise, fall):
    time, pads, clock = strobe_wave(rise, fall)
    delays = lane.strobe_delays(time, pads, clock, 1.2, 9e-9)
    assert delays["rise"] == pytest.approx(rise, abs=1 * PS)
    assert delays["fall"] == pytest.approx(fall, abs=1 * PS)


def test_lane_strobe_delay_fails_without_edges():
    time, pads, clock = strobe_wave(1500 * PS, 1460 * PS, periods=2)
    with pytest.raises(RuntimeError):
        lane.strobe_delays(time, pads, clock, 1.2, 9e-9)
    time, pads, clock = strobe_wave(1500 * PS, 1460 * PS)
    with pytest.raises(RuntimeError):
        lane.strobe_delays(time, pads, np.zeros_like(clock), 1.2, 9e-9)


def test_lane_strobe_error_takes_the_worse_segment_with_its_sign():
    table = {"rise": 2000 * PS, "fall": 1980 * PS}
    for lane_delays in ([{"rise": 2003 * PS, "fall": 1975 * PS}, {"rise": 1994 * PS, "fall": 1982 * PS}],
                        [{"rise": 1994 * PS, "fall": 1982 * PS}, {"rise": 2003 * PS, "fall": 1975 * PS}]):
        error = lane.lane_strobe_error(table, lane_delays)
        assert error["rise"] == pytest.approx(-6 * PS)
        assert error["fall"] == pytest.approx(-5 * PS)
    with pytest.raises(ValueError):
        lane.lane_strobe_error(table, [])


def test_table_error_sign_and_edges():
    table = {"rise": [[0.0] * 64 + [2000 * PS] + [0.0] * 63, [0.0] * 128],
             "fall": [[0.0] * 64 + [1990 * PS] + [0.0] * 63, [0.0] * 128]}
    errors = blocks.table_errors(table, 64, {"rise": 1998 * PS, "fall": 1993 * PS})
    assert errors["rise"] == pytest.approx(2 * PS)
    assert errors["fall"] == pytest.approx(-3 * PS)


def test_offsets_read_from_the_threshold_deck():
    log = "rx_threshold_r_mv = 1.25\nrx_threshold_f_mv = -0.5\nrx_hysteresis_r_mv = 0.2\n"
    assert receiver.read_offsets(log) == pytest.approx({"offset_r": 1.25e-3, "offset_f": -0.5e-3})


@pytest.mark.parametrize("log", ["rx_threshold_r_mv = 1.25\n", "rx_threshold_r_mv = 1\nrx_threshold_f_mv = nan\n",
                                 "rx_threshold_r_mv = 1\nrx_threshold_f_mv = 300\n"])
def test_offsets_missing_or_garbled_fail(log):
    with pytest.raises(RuntimeError):
        receiver.read_offsets(log)


def aperture_table(rise, fall, clock_delay=250e-12, shift=0.0, disorder=None, vdd=1.2):
    """A made-up aperture run: slicer clocks, preamplifier edges where the plan puts them
    (shift later), and decisions that follow an edge only when it crosses within each
    slicer's aperture (rise, fall) of its clock. disorder flips the decision of one cycle."""
    _, plan = receiver.aperture_deck(0.4, 250e-12, 86e-12)
    period = receiver.STROBE
    starts = [receiver.FIRST_EDGE + receiver.EDGE / 2 + n * period for n in range(plan[-1][0] + 3)]
    time = np.arange(0.0, starts[-1] + period, 1e-12)
    clock = np.zeros_like(time)
    for start in starts:
        clock[(time >= start + clock_delay) & (time < start + clock_delay + period / 2)] = vdd
    pre = np.full_like(time, -0.1)
    q = {"rise": np.zeros_like(time), "fall": np.zeros_like(time)}
    steps = dict(zip(plan, list(receiver.APERTURE_STEPS) * 2))
    level = -0.1
    for cycle, start in enumerate(starts):
        judged = (cycle, "up") if (cycle, "up") in steps else (cycle, "down") if (cycle, "down") in steps else None
        if judged is None:
            if cycle > plan[0][0] and level < 0 and any(p == "down" for c, p in plan if c > cycle):
                pre[time >= start + clock_delay + period / 4] = 0.1
                level = 0.1
            continue
        step = steps[judged] + shift
        first = 0.1 if judged[1] == "up" else -0.1
        for slicer, offset, new, aperture in (("rise", 0.0, first, rise), ("fall", period / 2, -first, fall)):
            at = start + clock_delay + offset + step
            pre[time >= at] = new
            seen = step < aperture
            if disorder == cycle:
                seen = not seen
            decided = new if seen else -new
            q[slicer][(time >= at + 0.3e-9) & (time < at + 1.2e-9)] = vdd if decided > 0 else 0.0
        level = -first
    return {"time": time, "v(clk_r)": clock, "v(xrx.pre_p)": 0.6 + pre / 2, "v(xrx.pre_n)": 0.6 - pre / 2,
            "v(q_r)": q["rise"], "v(q_f)": q["fall"]}, plan


@pytest.mark.parametrize("rise, fall", [(57e-12, 64e-12), (64e-12, 57e-12)])
def test_aperture_known_answer_each_slicer(rise, fall):
    table, plan = aperture_table(rise, fall)
    found = receiver.aperture_figures(table, plan, 1.2)
    assert found["aperture_rise"] == pytest.approx(rise, abs=2.6e-12)
    assert found["aperture_fall"] == pytest.approx(fall, abs=2.6e-12)


def test_aperture_outside_the_steps_or_disordered_fails():
    table, plan = aperture_table(200e-12, 60e-12)
    with pytest.raises(RuntimeError, match="outside"):
        receiver.aperture_figures(table, plan, 1.2)
    _, plan = receiver.aperture_deck(0.4, 250e-12, 86e-12)
    table, plan = aperture_table(60e-12, 60e-12, disorder=plan[1][0])
    with pytest.raises(RuntimeError, match="ordered"):
        receiver.aperture_figures(table, plan, 1.2)


def test_clock_delay_from_the_timing_run():
    edge = receiver.source_edges()[2]
    time = np.arange(0.0, edge + 2e-9, 1e-12)
    for delay in (180e-12, 320e-12):
        clock = np.where((time > edge + delay) & (time < edge + delay + 0.6e-9), 1.2, 0.0)
        assert receiver.clock_delay({"time": time, "v(clk_r)": clock}, 1.2) == pytest.approx(delay, abs=1.5e-12)
    with pytest.raises(RuntimeError):
        receiver.clock_delay({"time": time, "v(clk_r)": np.zeros_like(time)}, 1.2)
