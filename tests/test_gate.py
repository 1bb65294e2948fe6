import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import numpy as np
import pytest

import gate

VDD = 1.2
PERIOD = 1.25e-9


def ramp(time, points):
    """Piecewise-linear waveform through (time, value) points."""
    t, v = zip(*points)
    return np.interp(time, t, v)


def strobe_pair(time, preamble=10e-9, first=15e-9, edges=6, swing=0.2):
    """Pair difference: undriven, a driven-low preamble, then strobe edges every half period."""
    points = [(0, 0.0), (preamble - 30e-12, 0.0), (preamble + 30e-12, -swing)]
    level = -swing
    for k in range(edges):
        t = first + k * PERIOD / 2
        points += [(t - 30e-12, level), (t + 30e-12, -level)]
        level = -level
    points.append((time[-1], level))
    return ramp(time, points)


TIME = np.arange(0, 30e-9, 5e-12)


def test_strobe_start_known_answer():
    preamble, first = gate.strobe_start(TIME, strobe_pair(TIME), 8e-9, PERIOD)
    assert preamble == pytest.approx(10e-9, abs=2e-12)
    assert first == pytest.approx(15e-9, abs=2e-12)


def test_strobe_start_refuses_swapped_pair():
    with pytest.raises(RuntimeError, match="preamble"):
        gate.strobe_start(TIME, -strobe_pair(TIME), 8e-9, PERIOD)


def test_strobe_start_refuses_a_missing_edge():
    with pytest.raises(RuntimeError, match="strobe rise"):
        gate.strobe_start(TIME, strobe_pair(TIME, edges=0), 8e-9, PERIOD)
    # a rise with no fall after it
    with pytest.raises(RuntimeError, match="strobe fall"):
        gate.strobe_start(TIME, strobe_pair(TIME, edges=1), 8e-9, PERIOD)
    # the fall a whole period late, as when one edge is lost
    lost = strobe_pair(TIME, edges=4)
    lost = np.where((TIME > 15.2e-9) & (TIME < 16.2e-9), 0.2, lost)
    with pytest.raises(RuntimeError, match="half a period"):
        gate.strobe_start(TIME, lost, 8e-9, PERIOD)


def test_strobe_start_refuses_a_short_preamble():
    with pytest.raises(RuntimeError, match="shorter than a period"):
        gate.strobe_start(TIME, strobe_pair(TIME, preamble=14.5e-9), 8e-9, PERIOD)


def test_margins_known_answer_and_worse_reference():
    early, late = gate.margins(10e-9, 15e-9, 13.7e-9, 0.2e-9, PERIOD)
    assert early == pytest.approx(1.0e-9)
    assert late == pytest.approx(1.3e-9)
    # a negative receiver delay makes the pads the worse reference at the early end
    early, late = gate.margins(10e-9, 15e-9, 13.7e-9, -0.2e-9, PERIOD)
    assert early == pytest.approx(1.2e-9)
    assert late == pytest.approx(1.1e-9)


def test_margins_use_the_later_window_start():
    # a driven preamble shorter than two periods starts the window
    early, _ = gate.margins(13e-9, 15e-9, 13.7e-9, 0.0, PERIOD)
    assert early == pytest.approx(0.7e-9)


def test_margins_go_negative_past_the_first_edge():
    early, late = gate.margins(10e-9, 15e-9, 15.3e-9, 0.1e-9, PERIOD)
    assert late == pytest.approx(-0.3e-9)
    assert early > 2e-9


def test_opening_times():
    reset = ramp(TIME, [(0, VDD), (7e-9, VDD), (7.06e-9, 0.0), (30e-9, 0.0)])
    assert gate.opening_times(TIME, [reset], 2e-9, VDD)[0] == pytest.approx(7.03e-9, abs=2e-12)
    with pytest.raises(RuntimeError, match="low before"):
        gate.opening_times(TIME, [reset], 8e-9, VDD)
    with pytest.raises(RuntimeError, match="gate opening"):
        gate.opening_times(TIME, [np.full(TIME.size, VDD)], 2e-9, VDD)


def divider(time, rclk_after=0.15e-9, rclk=True):
    enq = ramp(time, [(0, 0), (5e-9, 0), (5.05e-9, VDD), (20e-9, VDD), (20.05e-9, 0), (30e-9, 0)])
    points = [(0, 0.0)]
    for k in range(8):
        t = 6e-9 + k * PERIOD
        points += [(t, 0.0), (t + 0.05e-9, VDD), (t + PERIOD / 2, VDD), (t + PERIOD / 2 + 0.05e-9, 0.0)]
    clk_f = ramp(time, points + [(30e-9, 0.0)])
    fourth = 6e-9 + 3 * PERIOD + 0.025e-9
    rclk_wave = ramp(time, [(0, 0), (fourth + rclk_after - 0.025e-9, 0), (fourth + rclk_after + 0.025e-9, VDD),
                            (fourth + rclk_after + 1e-9, VDD), (fourth + rclk_after + 1.05e-9, 0), (30e-9, 0)])
    if not rclk:
        rclk_wave = np.zeros(time.size)
    rx_rst = ramp(time, [(0, VDD), (5.1e-9, VDD), (5.15e-9, 0), (26e-9, 0), (26.05e-9, VDD), (30e-9, VDD)])
    return enq, rx_rst, clk_f, rclk_wave


def test_hold_figures_known_answer():
    hold, first = gate.hold_figures(TIME, *divider(TIME), 17e-9, VDD)
    assert hold == pytest.approx(6e-9, abs=2e-12)
    assert first == pytest.approx(0.15e-9, abs=2e-12)


def test_hold_figures_refuse_missing_rclk():
    with pytest.raises(RuntimeError, match="rclk"):
        gate.hold_figures(TIME, *divider(TIME, rclk=False), 17e-9, VDD)


def test_hold_figures_refuse_an_early_rclk():
    with pytest.raises(RuntimeError, match="rclk"):
        gate.hold_figures(TIME, *divider(TIME, rclk_after=-1.3e-9), 17e-9, VDD)


def test_hold_figures_refuse_a_gate_that_never_closes():
    enq, rx_rst, clk_f, rclk = divider(TIME)
    enq = np.where(TIME > 5.05e-9, VDD, enq)
    with pytest.raises(RuntimeError, match="closing"):
        gate.hold_figures(TIME, enq, rx_rst, clk_f, rclk, 17e-9, VDD)


def test_clearance_figures_known_answer():
    dqs = ramp(TIME, [(0, 0), (10e-9, 0), (10.05e-9, VDD), (10.6e-9, VDD), (10.65e-9, 0), (30e-9, 0)])
    enq = ramp(TIME, [(0, VDD), (10.8e-9, VDD), (10.85e-9, 0), (30e-9, 0)])
    clk_r = ramp(TIME, [(0, 0), (14e-9, 0), (14.05e-9, VDD), (14.6e-9, VDD), (14.65e-9, 0), (30e-9, 0)])
    clk_f = VDD - clk_r
    rx_rst = ramp(TIME, [(0, 0), (17e-9, 0), (17.05e-9, VDD), (30e-9, VDD)])
    figures = gate.clearance_figures(TIME, dqs, enq, clk_r, clk_f, rx_rst, 9e-9, VDD)
    assert figures["in_flight"] == pytest.approx(4.0e-9, abs=2e-12)
    assert figures["reset_after_last"] == pytest.approx(2.4e-9, abs=2e-12)
    assert figures["hold"] == pytest.approx(6.2e-9, abs=2e-12)
    # a reset that rises while the clocks still move is a negative figure, never a pass
    early = ramp(TIME, [(0, 0), (12e-9, 0), (12.05e-9, VDD), (30e-9, VDD)])
    figures = gate.clearance_figures(TIME, dqs, enq, clk_r, clk_f, early, 9e-9, VDD)
    assert figures["reset_after_last"] < 0


def test_words_extend_by_the_word_period():
    words = gate.Words([3e-9, 8e-9], 5e-9)
    assert words.edge(-1) == pytest.approx(-2e-9)
    assert words.edge(1) == pytest.approx(8e-9)
    assert words.edge(3) == pytest.approx(18e-9)


def test_wave_refuses_out_of_order_changes():
    wave = gate.Wave(VDD)
    wave.set(2e-9, 1)
    with pytest.raises(ValueError):
        wave.set(1e-9, 0)


def test_check_edges():
    gate.check_edges([3e-9, 8e-9], [3.01e-9, 8.01e-9], "deck")
    with pytest.raises(RuntimeError, match="moved"):
        gate.check_edges([3e-9, 8e-9], [3.1e-9, 8.1e-9], "deck")


def test_closed_state_names_nodes_of_the_gate():
    text = (ROOT / "circuits" / "dqs_gate.spice").read_text()
    body = text[text.index(".subckt dqs_gate dqs"):]
    nodes = set(re.findall(r"[\w]+", body))
    assert set(gate.FLUSHED) <= nodes
    lines = gate.closed(["xg"], VDD)
    assert sum(line.count("v(xg.") for line in lines) == len(gate.FLUSHED)
    # the retiming chain alternates, as every latch inverts
    chain = ["s1", "s2", "p1", "p2", "p3", "p4", "a1", "a2", "b1", "b2", "b3", "b4", "c1", "late0"]
    assert [gate.FLUSHED[name] for name in chain] == [1, 0] * 7


def test_open_deck_ties_every_code():
    words = gate.Words([3e-9, 8e-9], 5e-9)
    lines = gate.open_deck("typical", "full", VDD, words, 0)
    instances = [line for line in lines if line.startswith("xg")]
    assert len(instances) == 8
    for code, line in enumerate(instances):
        ports = line.split()
        assert ports[4] == "wclk_g"
        assert ports[5:8] == [gate.tie(code >> k & 1) for k in range(3)]


def transfer_end(time, off=25e-9):
    """Four strobe edges from 15 ns, a driven-low postamble and the drivers off at off."""
    pair = strobe_pair(time, edges=4)
    return np.where(time > off, np.minimum(0.0, -0.2 + (time - off) / 60e-12 * 0.2), pair)


def test_closing_margins_known_answer():
    pair = transfer_end(TIME)
    rx_out = ramp(TIME, [(0, 0), (17.05e-9, VDD), (17.1e-9, 0), (25.3e-9, 0), (25.35e-9, VDD), (30e-9, VDD)])
    enq = ramp(TIME, [(0, VDD), (19.95e-9, VDD), (20e-9, 0), (30e-9, 0)])
    gated = ramp(TIME, [(0, 0), (15.1e-9, 0), (15.15e-9, VDD), (15.7e-9, VDD), (15.75e-9, 0), (16.35e-9, 0),
                        (16.4e-9, VDD), (16.9e-9, VDD), (16.95e-9, 0), (30e-9, 0)])
    figures = gate.closing_margins(TIME, pair, rx_out, enq, gated, 18e-9, PERIOD, VDD)
    assert figures["last_edge"] == pytest.approx(16.875e-9, abs=2e-12)
    assert figures["drivers_off"] == pytest.approx(25.03e-9, abs=2e-12)
    assert figures["close_early"] == pytest.approx(20e-9 - 0.025e-9 - 17.075e-9, abs=3e-12)
    assert figures["close_late"] == pytest.approx(25.03e-9 - 19.975e-9, abs=3e-12)
    assert figures["gated_edges"] == 2 and figures["late_edges"] == 0
    # a gated edge after the closing is counted
    late = np.where(TIME > 21e-9, ramp(TIME, [(0, 0), (22e-9, 0), (22.05e-9, VDD), (30e-9, VDD)]), gated)
    assert gate.closing_margins(TIME, pair, rx_out, enq, late, 18e-9, PERIOD, VDD)["late_edges"] == 1


def test_closing_margins_refuse_drivers_that_never_turn_off():
    pair = strobe_pair(TIME, edges=4)
    rx_out = np.zeros(TIME.size)
    enq = ramp(TIME, [(0, VDD), (19.95e-9, VDD), (20e-9, 0), (30e-9, 0)])
    with pytest.raises(RuntimeError):
        gate.closing_margins(TIME, pair, rx_out, enq, rx_out, 18e-9, PERIOD, VDD)


def test_choose_gate_takes_the_middle_code():
    offsets = [4.47e-9 + 0.625e-9 * d + (0.04e-9 if d % 2 else 0.0) for d in range(8)]
    words = {2: 10e-9, 3: 15e-9}
    # window 20 to 22.5 ns at the pads, 0.2 ns later at the gate's input
    word, delay, early, late = gate.choose_gate(offsets, words, 16e-9, 22.5e-9, 0.2e-9, PERIOD)
    assert (word, delay) == (3, 3)
    assert early == pytest.approx(15e-9 + offsets[3] - 20.2e-9)
    assert late == pytest.approx(22.5e-9 - 15e-9 - offsets[3])
    # a strobe half a period later moves it one code up
    assert gate.choose_gate(offsets, words, 16e-9, 23.1e-9, 0.2e-9, PERIOD)[:2] == (3, 4)
    with pytest.raises(ValueError):
        gate.choose_gate(offsets, {}, 16e-9, 22.5e-9, 0.2e-9, PERIOD)
