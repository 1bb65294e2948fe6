import numpy as np
import pytest

import lane
import measure

UI = 625e-12
PERIOD = 1.25e-9


def test_schedule_follows_the_logic_transfer():
    timeline = lane.Timeline([5e-9 + 5e-9 * k for k in range(20)], 5e-9)
    waves, stop = lane.schedule(timeline, [0xA5, 0x3C, 0x00], 2, 1.2)
    request, first = lane.REQUEST_WORD, lane.FIRST_WORD
    assert first == request + 4

    def edges(name):
        # (time, level) of every completed edge
        return [(t, round(v / 1.2)) for t, v in waves[name].points[2::2]]

    assert edges("tx_en") == [(pytest.approx(timeline.launch(request + 2) + 60e-12), 1),
                              (pytest.approx(timeline.launch(first + 5) + 60e-12), 0)]
    # the strobe starts a lead byte ahead of the data and stops with the flush byte
    assert edges("dqs_en") == [(pytest.approx(timeline.launch(first - 1) + 60e-12), 1),
                               (pytest.approx(timeline.launch(first + 3) + 60e-12), 0)]
    # the gate opens in the preamble for gate word 2 and closes as the strobe stops
    assert edges("gate_en") == [(pytest.approx(timeline.launch(request + 2) + 60e-12), 1),
                                (pytest.approx(timeline.launch(first + 3) + 60e-12), 0)]
    assert stop == pytest.approx(timeline.edge(first + 6))
    # byte 0xA5 sets bit 0 at the first data word, 0x3C clears it
    assert edges("d0") == [(pytest.approx(timeline.launch(first) + 60e-12), 1),
                           (pytest.approx(timeline.launch(first + 1) + 60e-12), 0)]
    assert waves["rx_en"].points[1][0] == pytest.approx(timeline.launch(lane.RX_ON_WORD))


def test_align_finds_known_start():
    bits = measure.prbs7(40)
    time = np.arange(0, 40e-9, 5e-12)
    start = 3.1e-9
    index = np.clip(((time - start) // UI).astype(int), -1, 39)
    volts = np.where(index >= 0, 0.2 * bits[np.clip(index, 0, 39)], 0.0)
    found = lane.align(time, volts, bits, UI, 0.1, 1e-9)
    assert found == pytest.approx(start, abs=0.3 * UI)


def test_align_too_short_fails():
    bits = measure.prbs7(40)
    time = np.arange(0, 5e-9, 5e-12)
    with pytest.raises(RuntimeError):
        lane.align(time, np.zeros(time.size), bits, UI, 0.1, 1e-9)


def test_thermometer_and_bits():
    assert lane.thermometer(3, 8) == [1, 1, 1, 0, 0, 0, 0, 0]
    assert lane.bits(6, 3) == [0, 1, 1]


def test_deck_writes_its_own_table():
    timeline = lane.Timeline([5e-9 + 5e-9 * k for k in range(10)], 5e-9)
    waves, stop = lane.schedule(timeline, [0x5A], lane.FIRST_WORD, 1.2)
    found = {"pu": 51, "pd": 56, "vref": 8, "gate_delay": 0, "dly": 0, "ck800": PERIOD}
    for name in ("lane", "other"):
        text = lane.deck("typical", found, waves, (None, None), stop, ["v(wclk)"], name)
        assert f"wrdata {name}.txt v(wclk)" in text


def nrz(bits, t_first, ui=UI, step=5e-12):
    time = np.arange(0.0, t_first + (len(bits) + 2) * ui, step)
    index = np.floor((time - t_first) / ui).astype(int)
    inside = (index >= 0) & (index < len(bits))
    volts = np.where(inside, np.where(np.asarray(bits)[np.clip(index, 0, len(bits) - 1)] == 1, 0.1, -0.1), -0.1)
    return time, volts


def test_sampling_offsets_sign_and_size():
    bits = measure.prbs7(64)
    t_first = 2e-9
    time, volts = nrz(bits, t_first)
    middles = t_first + (np.arange(64) + 0.5) * UI
    # the rise slicer samples 60 ps late, the fall slicer 100 ps early
    edges = {"rise": middles[::2] + 60e-12, "fall": middles[1::2] - 100e-12}
    offsets, width = lane.sampling_offsets(time, volts, edges, bits, t_first, UI)
    assert offsets["rise"] == pytest.approx(60e-12, abs=12e-12)
    assert offsets["fall"] == pytest.approx(-100e-12, abs=12e-12)
    assert width == pytest.approx(1.0, abs=1 / 32)
    # swapped, the signs follow the slicers
    offsets, _ = lane.sampling_offsets(time, volts, {"rise": edges["fall"], "fall": edges["rise"]},
                                       bits, t_first, UI)
    assert offsets["rise"] < 0 < offsets["fall"]


def test_sampling_offsets_wrap_to_the_nearest_middle():
    bits = measure.prbs7(64)
    time, volts = nrz(bits, 2e-9)
    # a sample a whole UI and 30 ps late is 30 ps from its own bit's middle
    edges = {"rise": 2e-9 + (np.arange(10, 50, 2) + 1.5) * UI + 30e-12}
    offsets, _ = lane.sampling_offsets(time, volts, edges, bits, 2e-9, UI)
    assert offsets["rise"] == pytest.approx(30e-12, abs=12e-12)


def test_sampling_offsets_fail_without_edges_or_eye():
    bits = measure.prbs7(64)
    time, volts = nrz(bits, 2e-9)
    with pytest.raises(RuntimeError):
        lane.sampling_offsets(time, volts, {"rise": np.array([0.5e-9])}, bits, 2e-9, UI)
    with pytest.raises(RuntimeError):
        lane.sampling_offsets(time, -volts, {"rise": np.array([10e-9])}, bits, 2e-9, UI)


def test_error_pct_both_ways_and_closed_eye():
    assert lane.error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert lane.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert lane.error_pct(50.0, 100.0) == pytest.approx(50.0)
    with pytest.raises(ValueError):
        lane.error_pct(50.0, 0.0)


def test_transfer_appends_a_flush_byte():
    stream, data, neighbours = lane.transfer(0, 64)
    assert len(stream) == 72 and len(data) == 9
    assert data[0] == int("".join(str(b) for b in stream[:8][::-1]), 2)
    assert [len(n) for n in neighbours] == [88, 88]
    assert not np.array_equal(neighbours[0], neighbours[1])


def pwl_points(text):
    values = [float(v) for v in text.split()]
    return list(zip(values[0::2], values[1::2]))


def test_aggressor_edges_known_answer_each_way():
    ui = 625e-12
    for rise, fall in ((60e-12, 30e-12), (30e-12, 60e-12)):
        points = pwl_points(lane.aggressor_pwl([0, 1, 1, 0], 1e-9, ui, 0.4, rise, fall))
        assert points[0] == (0.0, 0.0)
        (t0, v0), (t1, v1), (t2, v2), (t3, v3) = points[1:]
        # bit 1 rises about 1 ns + 1 UI, bit 3 falls about 1 ns + 3 UI
        assert (t0 + t1) / 2 == pytest.approx(1e-9 + ui, abs=0.1e-12)
        assert t1 - t0 == pytest.approx(rise / 0.6, abs=0.1e-12)
        assert (v0, v1) == (0.0, 0.4)
        assert (t2 + t3) / 2 == pytest.approx(1e-9 + 3 * ui, abs=0.1e-12)
        assert t3 - t2 == pytest.approx(fall / 0.6, abs=0.1e-12)
        assert (v2, v3) == (0.4, 0.0)


def test_aggressor_starts_low_and_rises_on_a_first_one():
    points = pwl_points(lane.aggressor_pwl([1, 0], 1e-9, 625e-12, 0.4, 60e-12, 60e-12))
    assert points[1][1] == 0.0 and points[2][1] == 0.4
    assert (points[1][0] + points[2][0]) / 2 == pytest.approx(1e-9, abs=0.1e-12)


def test_aggressor_refuses_missing_bits_or_impossible_edges():
    with pytest.raises(ValueError):
        lane.aggressor_pwl([], 1e-9, 625e-12, 0.4, 60e-12, 60e-12)
    with pytest.raises(ValueError):
        lane.aggressor_pwl([0, 1], 1e-9, 625e-12, 0.4, 400e-12, 60e-12)
    with pytest.raises(ValueError):
        lane.aggressor_pwl([0, 1], 1e-9, 625e-12, 0.4, 60e-12, -1e-12)
    with pytest.raises(ValueError):
        lane.aggressor_pwl([1, 0], 10e-12, 625e-12, 0.4, 60e-12, 60e-12)
