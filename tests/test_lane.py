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


def test_strobe_start_follows_the_schedule():
    found = {"wclk": [5.76e-9 + 5e-9 * k for k in range(7)], "ck800": PERIOD, "gate_word": 2, "gate_delay": 3,
             "launch": 3.897e-9, "dqs_skew": 6e-12, "enable": 2.95e-9}
    start = lane.strobe_start(found)
    timeline = lane.Timeline(found["wclk"], 4 * PERIOD)
    waves, _ = lane.schedule(timeline, [0x5A], found["gate_word"], 1.14)
    for name in ("rx_en", "gate_en"):
        assert start[name] == pytest.approx(waves[name].points[1][0])
    # the drivers turn on when ser8 takes tx_en, enable after the edge of tx_en's word
    assert waves["tx_en"].points[1][0] == pytest.approx(timeline.launch(lane.FIRST_WORD - 2))
    assert start["tx_en"] == pytest.approx(5.76e-9 + 5e-9 * (lane.FIRST_WORD - 2) + 2.95e-9)
    assert start["wclk"] == pytest.approx(5.76e-9)
    assert start["gate_delay"] == 3
    # the lead byte is sent from dqs_en's word, its first strobe edge dqs_skew ahead of its bit 0
    assert waves["dqs_en"].points[1][0] == pytest.approx(timeline.launch(lane.FIRST_WORD - 1))
    assert start["first_edge"] == pytest.approx(5.76e-9 + 5e-9 * (lane.FIRST_WORD - 1) + 3.897e-9 - 6e-12)
    assert start["rx_en"] < start["gate_en"] <= start["tx_en"] < start["first_edge"]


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


WORD = 4 * PERIOD
PAD_DELAY = 1.3e-9
SLICER_DELAY = 80e-12
# slice b's strobe path from its pads to clk_r, per edge
STROBE_PATH = {"rise": 1.45e-9, "fall": 1.38e-9}
# supply currents (A) of vvdd_a, vvddq_a, vvdd_b and vvddq_b over the data words
CURRENTS = {"i(vvdd_a)": -2e-3, "i(vvddq_a)": -5e-3, "i(vvdd_b)": -1e-3, "i(vvddq_b)": -0.5e-3}


def wave(time, rises, falls, high, low=0.0, edge=40e-12):
    level = low
    points = [(time[0], low)]
    for t, new in sorted([(t, high) for t in rises] + [(t, low) for t in falls]):
        points += [(t - edge / 2, level), (t + edge / 2, new)]
        level = new
    points.append((time[-1], level))
    return np.interp(time, *zip(*points))


def bit_wave(time, bits, t_first, low, high):
    levels = np.concatenate([[0], bits, [0]])
    change = t_first + np.arange(len(levels) - 1) * UI
    steps = np.diff(levels)
    return wave(time, change[steps > 0], change[steps < 0], high, low)


def timeline():
    return lane.Timeline([2e-9 + WORD * k for k in range(24)], WORD)


def lane_table(stream, late=(30e-12, -20e-12), flips=(), currents=CURRENTS, vdd=1.2, vddq=0.4, latency=0):
    """Probes of a lane run that carries stream, idealised, with the strobe and supplies as given.

    Bits at the indices in flips arrive inverted, and latency ones come ahead of the stream. The slicer clocks sample
    late (rise, fall) after the middle of the eye at the slicer input, and
    the currents flow over the data words, three times as much outside them."""
    times = timeline()
    t_first = times.edge(lane.FIRST_WORD) + PAD_DELAY
    count = len(stream) // 8 - 1
    first_rclk = t_first + 10e-9
    time = np.arange(0.0, first_rclk + (count + 2) * WORD, 5e-12)
    table = {"time": time, "v(b_dq)": bit_wave(time, stream, t_first, 0.1, 0.3)}

    # preamplifier output, 0.1 V either side
    slicer = bit_wave(time, stream, t_first + SLICER_DELAY, -0.05, 0.05)
    table["v(xb.xrxfe.pre_p)"], table["v(xb.xrxfe.pre_n)"] = 0.6 + slicer, 0.6 - slicer

    # slicer clocks, and the clean strobe at slice b's pads that they come from
    # the strobe starts after the gate opens, in the preamble, as the lane's does
    pairs = np.arange(-4, len(stream) // 2 + 4)
    rises = t_first + SLICER_DELAY + (2 * pairs + 0.5) * UI + late[0]
    falls = t_first + SLICER_DELAY + (2 * pairs + 1.5) * UI + late[1]
    table["v(xb.clk_r)"] = wave(time, rises, falls, vdd)
    strobe = wave(time, rises - STROBE_PATH["rise"], falls - STROBE_PATH["fall"], vddq)
    table["v(b_dqs_t)"], table["v(b_dqs_c)"] = strobe, vddq - strobe

    opened = times.launch(lane.REQUEST_WORD + 2) + 2e-9
    table["v(xb.rx_rst)"] = vdd - wave(time, [opened], [], vdd)

    # one byte an rclk edge, the first edge's byte unread
    edges = first_rclk + WORD * np.arange(count + 1)
    table["v(rclk)"] = wave(time, edges, edges + WORD / 2, vdd)
    received = np.concatenate([np.ones(latency, dtype=int), np.array(stream, dtype=int)])[:8 * count]
    received[list(flips)] ^= 1
    word = np.floor((time - first_rclk) / WORD + 0.5).astype(int)
    inside = (word >= 1) & (word <= count)
    for i in range(8):
        table[f"v(rxd{i})"] = np.where(inside, vdd * received[8 * np.clip(word - 1, 0, count - 1) + i], 0.0)

    t0, t1 = times.edge(lane.FIRST_WORD), times.edge(lane.FIRST_WORD + len(stream) // 8 - 1)
    words = (time >= t0) & (time <= t1)
    for name, current in currents.items():
        table[name] = np.where(words, current, 3 * current)
    return stream, table, times


# each slicer decides this long after its clock edge
APERTURE = {"rise": 55e-12, "fall": 63e-12}
FOUND = {"ck800": PERIOD, "vref": 16, "gate_word": 2, "aperture": APERTURE, "latency": 0}


@pytest.mark.parametrize("late", [(30e-12, -20e-12), (-20e-12, 30e-12)])
def test_evaluate_known_lane(late):
    stream = lane.transfer(0, 64)[0]
    figures, eyes = lane.evaluate(1.2, 0.4, FOUND, [lane_table(stream, late, flips=(5, 40))])
    assert (figures["errors"], figures["bits"], figures["last_byte_ok"]) == (2, 64, 1)
    assert figures["heights"] == [pytest.approx(0.2, abs=1e-3)]
    assert figures["widths"] == [pytest.approx(1.0)]
    assert eyes[0][2] == pytest.approx(timeline().edge(lane.FIRST_WORD) + PAD_DELAY, abs=3e-12)
    assert figures["offsets"][0]["rise"] == pytest.approx(late[0] + APERTURE["rise"], abs=1.5e-12)
    assert figures["offsets"][0]["fall"] == pytest.approx(late[1] + APERTURE["fall"], abs=1.5e-12)
    assert figures["strobe"][0]["rise"] == pytest.approx(STROBE_PATH["rise"], abs=1e-12)
    assert figures["strobe"][0]["fall"] == pytest.approx(STROBE_PATH["fall"], abs=1e-12)
    # 5.8 mW over the eight data words of 5 ns
    assert figures["energy"] == pytest.approx(232e-12, rel=1e-3)
    assert figures["energy_bits"] == 64
    assert lane.energy_per_bit(figures) == pytest.approx(3.625e-12, rel=1e-3)
    # the bench's rxd changes half a word after each rclk rise
    changes = np.concatenate(figures["rxd_after_rclk"])
    assert changes.size > 0
    assert changes == pytest.approx(WORD / 2, abs=10e-12)


def test_evaluate_compares_at_the_locked_latency():
    stream = lane.transfer(0, 64)[0]
    figures, _ = lane.evaluate(1.2, 0.4, dict(FOUND, latency=3), [lane_table(stream, flips=(20,), latency=3)])
    assert (figures["errors"], figures["bits"], figures["slips"]) == (1, 61, [0])
    # a bit slip between the locked latency and the lane counts as errors
    for locked in (2, 4):
        figures, _ = lane.evaluate(1.2, 0.4, dict(FOUND, latency=locked), [lane_table(stream, latency=3)])
        assert figures["errors"] > 20 and figures["slips"] == [3 - locked]


def test_evaluate_sums_segments():
    first, second = lane.transfer(0, 64)[0], lane.transfer(64, 32)[0]
    currents = {"i(vvdd_a)": -3e-3, "i(vvddq_a)": -4e-3, "i(vvdd_b)": -0.5e-3, "i(vvddq_b)": -1e-3}
    results = [lane_table(first, flips=(7,)), lane_table(second, flips=(3, 11, 20), currents=currents)]
    figures, _ = lane.evaluate(1.2, 0.4, FOUND, results)
    assert (figures["errors"], figures["bits"]) == (4, 96)
    assert len(figures["heights"]) == len(figures["offsets"]) == 2
    # 232 pJ, then 6.2 mW over four data words
    assert figures["energy"] == pytest.approx(356e-12, rel=1e-3)
    assert figures["energy_bits"] == 96
    assert lane.energy_per_bit(figures) == pytest.approx(356e-12 / 96, rel=1e-3)


def test_evaluate_loses_the_last_byte():
    stream, table, times = lane_table(lane.transfer(0, 64)[0])
    # rclk stops before the edge that reads the last data byte
    last = times.edge(lane.FIRST_WORD) + PAD_DELAY + 10e-9 + 8 * WORD
    table["v(rclk)"][table["time"] > last - 0.3 * WORD] = 0.0
    figures, _ = lane.evaluate(1.2, 0.4, FOUND, [(stream, table, times)])
    assert (figures["bits"], figures["last_byte_ok"]) == (56, 0)


@pytest.mark.parametrize("damage, error", [("v(xb.rx_rst)", RuntimeError), ("v(rclk)", ValueError),
                                           ("v(xb.clk_r)", RuntimeError), ("i(vvddq_b)", KeyError)])
def test_evaluate_fails_on_a_dead_or_missing_probe(damage, error):
    stream, table, times = lane_table(lane.transfer(0, 64)[0])
    if damage.startswith("i("):
        del table[damage]
    else:
        # rx_rst held high is a gate that never opens
        table[damage] = np.full(table["time"].size, 1.2 if damage == "v(xb.rx_rst)" else 0.0)
    with pytest.raises(error):
        lane.evaluate(1.2, 0.4, FOUND, [(stream, table, times)])
