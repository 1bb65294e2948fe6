import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import receiver  # noqa: E402

VDD = 1.2
VREF = 0.1
T = receiver.STROBE
STEP = 1e-12


def wave(time, events, start):
    """Piecewise-linear wave from (time, level) corners, starting at start."""
    corners = [(time[0], start)] + sorted(events) + [(time[-1], sorted(events)[-1][1] if events else start)]
    xs, ys = zip(*corners)
    return np.interp(time, xs, ys)


def edge(at, low, high, rising, width=20e-12):
    before, after = (low, high) if rising else (high, low)
    return [(at - width / 2, before), (at + width / 2, after)]


def decision_table(resolve_rise, resolve_fall, capture_ok=True, overdrive=receiver.OVERDRIVE, clock_delay=200e-12):
    """Clocks, pad and slicer outputs of the timing run, with known resolve times."""
    edges = receiver.source_edges()
    time = np.arange(0, edges[-1] + T, STEP)
    clk_r, clk_f, pad, q_r, q_f = [], [], [], [], []
    for n in range(len(edges) - 1):
        rise = edges[n] + clock_delay
        fall = rise + T / 2
        clk_r += edge(rise, 0, VDD, True) + edge(fall, 0, VDD, False)
        clk_f += edge(rise, 0, VDD, False) + edge(fall, 0, VDD, True)
    pad_levels = {"p": VREF + overdrive, "n": VREF - overdrive, "lo": 0.0, "hi": 2 * VREF}
    for n in range(1, len(receiver.PATTERN)):
        start = edges[n - 1] + T / 2 + receiver.LEVEL_CHANGE
        pad += [(start, pad_levels[receiver.PATTERN[n - 1]]), (start + 50e-12, pad_levels[receiver.PATTERN[n]])]
    pad_wave = wave(time, pad, pad_levels[receiver.PATTERN[0]])
    state_r = state_f = 0
    s0_r, s0_f = [], []
    for n, level in enumerate(receiver.PATTERN):
        bit = 1 if level in ("p", "hi") else 0
        rise = edges[n] + clock_delay
        fall = rise + T / 2
        if bit != state_r:
            q_r += edge(rise + resolve_rise, 0, VDD, bit == 1)
            state_r = bit
        if bit != state_f:
            q_f += edge(fall + resolve_fall, 0, VDD, bit == 1)
            state_f = bit
        kept = bit if capture_ok else 1 - bit
        s0_r += [(fall + 2 * STEP, s0_r[-1][1] if s0_r else 0.0), (fall + 22e-12, kept * VDD)]
        s0_f += [(rise + T + 2 * STEP, s0_f[-1][1] if s0_f else 0.0), (rise + T + 22e-12, kept * VDD)]
    table = {"time": time, "v(clk_r)": wave(time, clk_r, 0.0), "v(clk_f)": wave(time, clk_f, VDD),
             "v(dq)": pad_wave, "v(vref)": np.full_like(time, VREF),
             "v(q_r)": wave(time, q_r, 0.0), "v(q_f)": wave(time, q_f, 0.0),
             "v(xdes_r.s0)": wave(time, s0_r, 0.0), "v(xdes_f.s0)": wave(time, s0_f, 0.0)}
    return table


def test_resolve_and_lead_known_answer():
    found = receiver.decisions(decision_table(300e-12, 350e-12), VDD, VREF)
    figures = receiver.timing_figures(found)
    # resolve from the clock edge, lead from the q crossing to the capturing edge half a period on
    assert figures["rx_resolve"] == pytest.approx(350e-12, abs=2e-12)
    assert figures["deser_slack"] == pytest.approx(T / 2 - 350e-12, abs=2e-12)
    assert figures["deser_errors"] == 0
    assert figures["rx_overdrive_min"] == pytest.approx(receiver.OVERDRIVE, abs=1e-4)


def test_worst_slicer_in_both_orders():
    slow_rise = receiver.timing_figures(receiver.decisions(decision_table(420e-12, 250e-12), VDD, VREF))
    slow_fall = receiver.timing_figures(receiver.decisions(decision_table(250e-12, 420e-12), VDD, VREF))
    for figures in (slow_rise, slow_fall):
        assert figures["rx_resolve"] == pytest.approx(420e-12, abs=2e-12)
        assert figures["deser_slack"] == pytest.approx(T / 2 - 420e-12, abs=2e-12)


def test_worst_polarity_in_both_orders():
    found = [{"slicer": s, "bit": b, "resolve": 300e-12, "lead": 300e-12, "captured": True, "overdrive": 0.02}
             for s in ("rise", "fall") for b in (0, 1)]
    for index in (0, 3):
        trial = [dict(d) for d in found]
        trial[index]["resolve"] = 500e-12
        trial[index]["lead"] = 100e-12
        figures = receiver.timing_figures(trial)
        assert figures["rx_resolve"] == 500e-12
        assert figures["deser_slack"] == 100e-12


def test_missed_capture_counted():
    figures = receiver.timing_figures(receiver.decisions(decision_table(300e-12, 300e-12, capture_ok=False),
                                                         VDD, VREF))
    assert figures["deser_errors"] == 2 * len(receiver.MEASURED_CYCLES)


def test_wrong_pad_level_fails():
    with pytest.raises(RuntimeError):
        receiver.decisions(decision_table(300e-12, 300e-12, overdrive=10e-3), VDD, VREF)


def test_unresolved_slicer_fails():
    table = decision_table(300e-12, 300e-12)
    table["v(q_f)"] = np.zeros_like(table["time"])
    with pytest.raises(RuntimeError):
        receiver.decisions(table, VDD, VREF)


def test_missing_decision_fails():
    found = [{"slicer": s, "bit": b, "resolve": 3e-10, "lead": 3e-10, "captured": True, "overdrive": 0.02}
             for s in ("rise", "fall") for b in (0, 1)]
    with pytest.raises(RuntimeError):
        receiver.timing_figures([d for d in found if not (d["slicer"] == "fall" and d["bit"] == 1)])
    with pytest.raises(RuntimeError):
        receiver.timing_figures([])


def delay_table(rise_delay, fall_delay, inverted=False):
    time = np.arange(0, 8e-9, STEP)
    pad = wave(time, edge(3e-9, 0, 2 * VREF, True, 100e-12) + edge(5e-9, 0, 2 * VREF, False, 100e-12), 0.0)
    sign = -1 if inverted else 1
    pre = wave(time, edge(3e-9 + rise_delay, -0.3, 0.3, True, 100e-12)
               + edge(5e-9 + fall_delay, -0.3, 0.3, False, 100e-12), -0.3)
    return {"time": time, "v(dq)": pad, "v(vref)": np.full_like(time, VREF),
            "v(xrx.pre_p)": 0.35 + sign * pre / 2, "v(xrx.pre_n)": 0.35 - sign * pre / 2}


CHANGES = [(3e-9, "lo", "hi"), (5e-9, "hi", "lo")]


def test_path_delays_known_answer_and_edges_kept_apart():
    delays = receiver.path_delays(delay_table(70e-12, 90e-12), CHANGES)
    assert delays["dq_delay_rise"] == pytest.approx(70e-12, abs=1e-12)
    assert delays["dq_delay_fall"] == pytest.approx(90e-12, abs=1e-12)


def test_inverted_preamplifier_fails():
    with pytest.raises(RuntimeError):
        receiver.path_delays(delay_table(70e-12, 90e-12, inverted=True), CHANGES)


def test_schedule_without_full_swing_fails():
    with pytest.raises(RuntimeError):
        receiver.path_delays(delay_table(70e-12, 90e-12), [(3e-9, "n", "p")])


def test_missing_column_fails():
    table = delay_table(70e-12, 90e-12)
    del table["v(vref)"]
    with pytest.raises(RuntimeError):
        receiver.path_delays(table, CHANGES)


def static_table(wake_tau, vref_tau, step=12.5e-3, stop=receiver.VREF_STOP):
    time = np.arange(0, stop, 50e-12)
    enable = wave(time, edge(receiver.WAKE_AT + 25e-12, 0, VDD, True, 50e-12), 0.0)
    on = time > receiver.WAKE_AT + 25e-12
    pre = np.where(on, 0.065 * (1 - np.exp(-(time - receiver.WAKE_AT - 25e-12) / wake_tau)), 0.0)
    code = wave(time, edge(receiver.VREF_AT + 25e-12, 0, VDD, True, 50e-12), 0.0)
    moved = time > receiver.VREF_AT + 25e-12
    change = (receiver.VREF_STEP_CODE - receiver.VREF_CODE) * step
    vref = VREF + np.where(moved, change * (1 - np.exp(-(time - receiver.VREF_AT - 25e-12) / vref_tau)), 0.0)
    return {"time": time, "v(en)": enable, "v(c4)": code, "v(vref)": vref,
            "v(xrx.pre_p)": 0.35 + pre / 2, "v(xrx.pre_n)": 0.35 - pre / 2}


def test_wake_and_vref_known_answer():
    figures = receiver.static_figures(static_table(5e-9, 12e-9), VDD)
    assert figures["wake"] == pytest.approx(5e-9 * math.log(10), rel=0.01)
    assert figures["vref_tau"] == pytest.approx(12e-9, rel=0.01)
    assert figures["vref_step"] == pytest.approx(12.5e-3, rel=0.01)


def test_slow_vref_fails():
    with pytest.raises(RuntimeError):
        receiver.static_figures(static_table(5e-9, 40e-9), VDD)


def test_unsettled_wake_fails():
    with pytest.raises(RuntimeError):
        receiver.static_figures(static_table(60e-9, 12e-9), VDD)


def test_falling_vref_fails():
    with pytest.raises(RuntimeError):
        receiver.static_figures(static_table(5e-9, 12e-9, step=-12.5e-3), VDD)


def test_pad_levels_follow_divider_and_vref():
    levels, changes = receiver.pad_schedule(0.4, VREF, 0.5)
    assert levels["p"] == pytest.approx(2 * (VREF + receiver.OVERDRIVE))
    assert levels["n"] == pytest.approx(2 * (VREF - receiver.OVERDRIVE))
    assert levels["hi"] == 0.4 and levels["lo"] == 0.0
    edges = receiver.source_edges()
    first = changes[0]
    assert first[1:] == ("n", "p")
    assert first[0] == pytest.approx(edges[1] + T / 2 + receiver.LEVEL_CHANGE)


PIN_LOG = "pin_amps = 0.002\npin_volts = 0.1\nvref_volts = 0.1001\npin_cap = 4.32e-13\n"


def test_read_pin_known_answer():
    pin = receiver.read_pin(PIN_LOG)
    assert pin["pin_cap"] == pytest.approx(432e-15)
    assert pin["pin_ohm"] == pytest.approx(50.0)
    assert pin["divider"] == pytest.approx(0.5)
    assert pin["vref"] == pytest.approx(0.1001)


@pytest.mark.parametrize("log", [PIN_LOG.replace("pin_cap = 4.32e-13\n", ""),
                                 PIN_LOG.replace("4.32e-13", "nan"),
                                 PIN_LOG.replace("4.32e-13", "4.32e-9"),
                                 PIN_LOG.replace("pin_amps = 0.002", "pin_amps = -0.002"), ""])
def test_read_pin_missing_or_garbled_fails(log):
    with pytest.raises(RuntimeError):
        receiver.read_pin(log)


def test_typical_pin(tmp_path):
    rundir = receiver.ngspice.prepare(tmp_path, "typical")
    pin = receiver.read_pin(receiver.ngspice.run(receiver.pin_deck(0.4), rundir, "pin"))
    # the pad alone is 200 fF, the preamplifier, idle driver and odt add about as much again
    assert 380e-15 < pin["pin_cap"] < 500e-15
    assert pin["divider"] == pytest.approx(0.5, abs=0.03)
    assert pin["vref"] == pytest.approx(0.1, abs=1e-3)


HALF = T / 2
# strobe edges at the pads from 1 ns, one a half period
STROBE_EDGES = 1e-9 + HALF * np.arange(20)
DELAY = {True: 300e-12, False: 280e-12}


def wake_copy(time, enabled, woken, late=20e-12, inverted=False, before=(), slips=()):
    """One dqs_rx copy: the strobe pair, its enable rising at enabled, and an output that follows
    each strobe edge after enabled at DELAY, late by late until the strobe edge at woken.

    inverted swaps the output's edges, before adds output edges ahead of the enable, and the
    strobe edges numbered in slips come 20 ps late."""
    strobe, out = [], []
    for k, t in enumerate(STROBE_EDGES):
        rising = k % 2 == 0
        strobe += edge(t, -0.2, 0.2, rising)
        if t > enabled:
            at = t + DELAY[rising] + (late if t < woken - 1e-15 else 0.0) + (20e-12 if k in slips else 0.0)
            out += edge(at, 0.0, VDD, rising != inverted)
    for t in before:
        out += edge(t, 0.0, VDD, True) + edge(t + 0.1e-9, 0.0, VDD, False)
    difference = wave(time, strobe, -0.2)
    return 0.2 + difference / 2, 0.2 - difference / 2, wave(time, edge(enabled, 0, VDD, True), 0.0), \
        wave(time, sorted(out), VDD if inverted else 0.0)


def test_dqs_rx_wake_known_answer():
    time = np.arange(0, STROBE_EDGES[-1] + HALF, 1e-12)
    enabled = STROBE_EDGES[4] - 100e-12
    # edges 4 and 5 come 20 ps late, so the wake runs to edge 6
    t, c, en, out = wake_copy(time, enabled, STROBE_EDGES[6])
    assert receiver.wake_time(time, t - c, en, out, VDD) == pytest.approx(STROBE_EDGES[6] - enabled, abs=2e-12)
    # 20 ps early is as wrong as 20 ps late
    t, c, en, out = wake_copy(time, enabled, STROBE_EDGES[6], late=-20e-12)
    assert receiver.wake_time(time, t - c, en, out, VDD) == pytest.approx(STROBE_EDGES[6] - enabled, abs=2e-12)
    # 4 ps late is within the tolerance, so the first edge after the enable counts
    t, c, en, out = wake_copy(time, enabled, STROBE_EDGES[6], late=4e-12)
    assert receiver.wake_time(time, t - c, en, out, VDD) == pytest.approx(100e-12, abs=2e-12)
    t, c, en, out = wake_copy(time, enabled, STROBE_EDGES[8], late=-8e-12)
    assert receiver.wake_time(time, t - c, en, out, VDD) == pytest.approx(STROBE_EDGES[8] - enabled, abs=2e-12)
    # an edge that slips after a good one starts the count again
    t, c, en, out = wake_copy(time, enabled, STROBE_EDGES[4], slips=(5,))
    assert receiver.wake_time(time, t - c, en, out, VDD) == pytest.approx(STROBE_EDGES[6] - enabled, abs=2e-12)


@pytest.mark.parametrize("damage", ["inverted", "before", "moving", "enable"])
def test_dqs_rx_wake_fails_on_a_wrong_receiver(damage):
    time = np.arange(0, STROBE_EDGES[-1] + HALF, 1e-12)
    enabled = STROBE_EDGES[4] - 100e-12
    t, c, en, out = wake_copy(time, enabled, STROBE_EDGES[6], inverted=damage == "inverted",
                              before=[STROBE_EDGES[1] + 0.3e-9] if damage == "before" else (),
                              late=20e-12 if damage != "moving" else 0.0)
    if damage == "moving":
        # the output drifts by 2 ps an edge to the end of the run
        strobe = t - c
        out = np.interp(time - 2e-12 * np.floor((time - enabled) / HALF).clip(0), time, out)
        t, c = strobe / 2 + 0.2, 0.2 - strobe / 2
    if damage == "enable":
        en = np.zeros_like(time)
    with pytest.raises(RuntimeError):
        receiver.wake_time(time, t - c, en, out, VDD)


@pytest.mark.parametrize("leads", [(50e-12, 150e-12, 400e-12), (400e-12, 50e-12, 150e-12),
                                   (150e-12, 400e-12, 50e-12)])
def test_dqs_wake_takes_the_shortest_copy(monkeypatch, leads):
    monkeypatch.setattr(receiver, "WAKE_COPIES", 3)
    time = np.arange(0, STROBE_EDGES[-1] + HALF, 1e-12)
    table = {"time": time}
    for k, lead in enumerate(leads):
        # the copy woken 50 ps ahead passes its first edge late, and wakes a half period later
        woken = STROBE_EDGES[4] if lead > 100e-12 else STROBE_EDGES[5]
        t, c, en, out = wake_copy(time, STROBE_EDGES[4] - lead, woken)
        table |= {f"v(dqs_t{k})": t, f"v(dqs_c{k})": c, f"v(en{k})": en, f"v(out{k})": out}
    assert receiver.dqs_wake(table, VDD) == pytest.approx(150e-12, abs=2e-12)
    del table["v(out1)"]
    with pytest.raises(RuntimeError):
        receiver.dqs_wake(table, VDD)


def test_dqs_wake_deck_leads_one_edge_by_a_half_period_in_steps():
    deck = receiver.dqs_wake_deck(0.4)
    leads = receiver.wake_leads()
    assert len(leads) == receiver.WAKE_COPIES and leads[0] == 0.0
    assert leads[-1] + leads[1] == pytest.approx(T / 2)
    edge_at = receiver.FIRST_EDGE + receiver.PAD_EDGE / 2 + receiver.WAKE_EDGE * T / 2
    for k, lead in enumerate(leads):
        line = next(row for row in deck.splitlines() if row.startswith(f"ven{k} "))
        values = [float(v) for v in line[line.index("pwl(") + 4:-1].split()[:5]]
        assert (values[2] + values[4]) / 2 == pytest.approx(edge_at - lead, abs=0.1e-12)
        assert f"xrx{k} dqs_t{k} dqs_c{k} en{k} out{k} vdd 0 dqs_rx" in deck
