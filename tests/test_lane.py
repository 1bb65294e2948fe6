import numpy as np
import pytest

import lane
import measure

UI = 625e-12
PERIOD = 1.25e-9


def test_choose_delay_centres_both_slicers():
    # data edge 30 ps ahead of the strobe, 100 ps from strobe to the gated strobe
    table = [(code, 300e-12 + code * 5e-12, 310e-12 + code * 5e-12) for code in range(0, 128, 16)]
    code, error = lane.choose_delay(table, (100e-12, 100e-12), -30e-12, UI)
    # rise: 100 + 300 + 5 c - 30 - 312.5 - 80 = 5 c - 22.5 ps, and the fall slicer is 10 ps
    # later, so code 3 misses by 7.5 and 2.5 ps, code 4 by 2.5 and 7.5 ps
    assert lane.RX_APERTURE == pytest.approx(80e-12)
    assert code == 3
    assert error == pytest.approx(7.5e-12, abs=0.1e-12)


def test_choose_delay_picks_best_in_either_order():
    want = UI / 2 + lane.RX_APERTURE
    # a path of 450 ps plus a gate of want - 450 ps lands exactly at code 32
    gate = (want - 450e-12, want - 450e-12)
    rising = [(16, 400e-12, 400e-12), (32, 450e-12, 450e-12), (48, 500e-12, 500e-12)]
    assert lane.choose_delay(rising, gate, 0.0, UI)[0] == 32
    # the same delays the other way round: the best is still the code that lands
    falling = [(16, 500e-12, 500e-12), (32, 450e-12, 450e-12), (48, 400e-12 + 2 * UI, 400e-12 + 2 * UI)]
    assert lane.choose_delay(falling, gate, 0.0, UI)[0] == 32
    with pytest.raises(ValueError):
        lane.choose_delay(rising[::-1], gate, 0.0, UI)


def test_choose_delay_wraps_modulo_ui():
    want = UI / 2 + lane.RX_APERTURE
    rows = [(0, want + UI + 5e-12, want + UI + 5e-12), (1, want + 2 * UI - 300e-12, want + 2 * UI - 300e-12)]
    code, error = lane.choose_delay(rows, (0.0, 0.0), 0.0, UI)
    assert code == 0 and error == pytest.approx(5e-12)


def test_choose_delay_unwraps_the_period():
    want = UI / 2 + lane.RX_APERTURE
    # measured modulo 1.25 ns: code 32 really lies at want + 2 UI + 200 ps
    rows = [(0, want + 2 * UI - 400e-12, want + 2 * UI - 400e-12), (32, want + 200e-12, want + 200e-12)]
    code, error = lane.choose_delay(rows, (0.0, 0.0), 0.0, UI)
    # rising 600 ps over 32 codes, the error passes zero at code 21 (after 393.75 ps)
    assert code == 21
    assert lane.unwrap([1.0e-9, 0.2e-9, 0.5e-9], 1.25e-9) == pytest.approx([1.0e-9, 1.45e-9, 1.75e-9])


def test_choose_delay_takes_worse_slicer():
    want = UI / 2 + lane.RX_APERTURE
    rows = [(0, want, want + 100e-12), (1, want + 40e-12, want + 40e-12)]
    assert lane.choose_delay(rows, (0.0, 0.0), 0.0, UI)[0] == 1
    assert lane.choose_delay([(1, want, want + 100e-12), (2, want + 40e-12, want + 40e-12)],
                             (0.0, 0.0), 0.0, UI)[0] == 2


def test_choose_delay_empty_fails():
    with pytest.raises(ValueError):
        lane.choose_delay([], (0.0, 0.0), 0.0, UI)


def test_choose_gate_lands_near_target():
    timeline = lane.Timeline([5e-9 + 5e-9 * k for k in range(10)], 5e-9)
    target = timeline.edge(3) + 2.2e-9 + 4 * PERIOD / 2
    word, delay, t_open = lane.choose_gate(timeline, 2.2e-9, target, PERIOD)
    assert (word, delay) == (3, 4)
    assert t_open == pytest.approx(target)
    # a target one word later moves the word, not the delay
    word, delay, _ = lane.choose_gate(timeline, 2.2e-9, target + 5e-9, PERIOD)
    assert (word, delay) == (4, 4)


def test_schedule_orders_the_transfer():
    timeline = lane.Timeline([5e-9 + 5e-9 * k for k in range(20)], 5e-9)
    waves, stop = lane.schedule(timeline, [0xA5, 0x3C], lane.FIRST_WORD, 1.2)

    def rise_fall(name):
        points = waves[name].points
        edges = [(t, v) for t, v in points[1:]]
        return edges

    first = lane.FIRST_WORD
    assert waves["tx_en"].points[1][0] == pytest.approx(timeline.launch(first - 1))
    assert waves["dqs_en"].points[1][0] == pytest.approx(timeline.launch(first))
    # strobe off after the data and the flush word, the gate closes a word later, the drivers last
    assert waves["dqs_en"].points[-2][0] == pytest.approx(timeline.launch(first + 2))
    assert waves["gate_en"].points[-2][0] == pytest.approx(timeline.launch(first + 3))
    assert waves["tx_en"].points[-2][0] == pytest.approx(timeline.launch(first + 4))
    assert stop == pytest.approx(timeline.edge(first + 5))
    # byte 0xA5 puts bit 0 high, bit 1 low
    assert waves["d0"].points[2][1] == pytest.approx(1.2)
    assert waves["d1"].level == 0 or waves["d1"].points[-1][1] == pytest.approx(1.2 * ((0x3C >> 1) & 1))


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
    for name, receiver in (("timing", "timing"), ("lane", "slice")):
        text = lane.deck("typical", found, waves, (None, None), stop, ["v(wclk)"], name, receiver=receiver)
        assert f"wrdata {name}.txt v(wclk)" in text
