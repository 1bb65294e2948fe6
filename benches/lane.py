#!/usr/bin/env python3
"""Souva lane: slice A transmits PRBS7 through pads, packages and channel to slice B.

Run by signoff as the command bench `lane` (one corner a run), or by hand:
    python3 benches/lane.py --corner typical --dir build/lane
"""
import argparse
import concurrent.futures
import json
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import codes  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SLICE = ROOT / "circuits" / "slice.spice"
CHANNEL = ROOT / "benches" / "channel.spice"
PACKAGE = ROOT / "benches" / "package.spice"

CK800 = {"full": 1.25e-9, "half": 2.5e-9}
EDGE = 60e-12
SOURCE_OHM = 50
# ser8 takes its byte from 0.4 to 0.8 ns after the word-clock edge
LAUNCH = 500e-12
RESET_RELEASE = 2.1e-9
# the preamplifier wakes within about 14 ns of rx_en
RX_ON_WORD = 1
FIRST_WORD = 4
SEED_DQ = 0x7F
SEED_AGGRESSOR = (0x35, 0x4B)
# ser8 divider nodes of slice a and slice b before reset, set apart on purpose
DIVIDER_STATES = ({"ck400": 1, "div4": 0}, {"ck400": 0, "div4": 1})
# preamplifier delay from the pad to the slicer input, estimated from its 1.8 GHz pole
RX_APERTURE = 80e-12
RXD_SETUP = 50e-12
STEP = "25p"
DLY_CODES = list(range(0, 128, 16)) + [127]
# the delay line and clock buffer settle from the supply ramp with their input low
SETTLE = 5e-9
# supplies ramp up and the run starts from zero: the lane's operating point
# costs a minute of gmin and source stepping, more than the first nanosecond
RAMP = 1e-9
OPTIONS = [
    "* the delay line's switched capacitors float at dc",
    ".option rshunt=1e9 klu",
]


def bits(value, width):
    return [(int(value) >> i) & 1 for i in range(width)]


def thermometer(code, width=128):
    return [1 if i < code else 0 for i in range(width)]


def tie(bit):
    return "tie1" if bit else "tie0"


class Pwl:
    """Piecewise-linear logic waveform with fixed edges.

    A waveform that starts high rises with the supply ramp."""

    def __init__(self, high, initial=0):
        self.high = high
        self.points = [(0.0, 0.0), (RAMP, initial * high)] if initial else [(0.0, 0.0)]
        self.level = initial

    def set(self, time, level):
        if level == self.level:
            return
        start = max(time, self.points[-1][0] + 1e-12)
        self.points.append((start, self.level * self.high))
        self.points.append((start + EDGE, level * self.high))
        self.level = level

    def spice(self):
        return " ".join(f"{t:.5e} {v:.4g}" for t, v in self.points)


class Timeline:
    """Word-clock edges of one lane run, measured, then extended by the word period.

    The bench changes logic inputs LAUNCH after an edge, as the logic would."""

    def __init__(self, wclk_edges, word_period):
        self.edges = [float(t) for t in wclk_edges]
        self.word = word_period

    def edge(self, k):
        if k < len(self.edges):
            return self.edges[k]
        return self.edges[-1] + (k - len(self.edges) + 1) * self.word

    def launch(self, k):
        return self.edge(k) + LAUNCH


def schedule(timeline, data_bytes, gate_word, vdd):
    """Logic inputs of both slices for one transfer.

    rx_en wakes the receiver early. tx_en turns the drivers on one word
    before the strobe (a driven static-low preamble), the data words go
    with the strobe (the caller's last byte only flushes the receive
    pipeline), the strobe then stays driven low for a word in which the gate
    closes, and the drivers turn off a word later."""
    names = ["rx_en", "tx_en", "dqs_en", "gate_en"] + [f"d{i}" for i in range(8)]
    waves = {name: Pwl(vdd) for name in names}
    first = FIRST_WORD
    last = first + len(data_bytes)
    waves["rx_en"].set(timeline.launch(RX_ON_WORD), 1)
    waves["tx_en"].set(timeline.launch(first - 1), 1)
    waves["dqs_en"].set(timeline.launch(first), 1)
    for j, byte in enumerate(data_bytes):
        for i, bit in enumerate(bits(byte, 8)):
            waves[f"d{i}"].set(timeline.launch(first + j), bit)
    waves["dqs_en"].set(timeline.launch(last), 0)
    waves["gate_en"].set(timeline.launch(gate_word), 1)
    waves["gate_en"].set(timeline.launch(last + 1), 0)
    waves["tx_en"].set(timeline.launch(last + 2), 0)
    return waves, timeline.edge(last + 3)


def serial_pwl(stream, t_first, ui, vdd):
    wave = Pwl(vdd)
    for k, bit in enumerate(stream):
        wave.set(t_first + k * ui, int(bit))
    return wave


def supply(name, node, value):
    return f"{name} {node} 0 pwl(0 0 {RAMP:.3e} {{{value}}})"


def header_lines(title, period, vdd):
    lines = [title, ".include header.spice", ".include cells.spice"] + OPTIONS
    lines += [
        supply("vtie1", "tie1s", "vdd"),
        "rtie1 tie1s tie1 100",
        "vtie0 tie0s 0 0",
        "rtie0 tie0s tie0 100",
        f"vck ck_s 0 pulse(0 {{vdd}} {period / 4:.4e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e})",
        f"rck ck_s ck800 {SOURCE_OHM}",
    ]
    return lines


def control_lines(stop, table, probes):
    return [f".tran {STEP} {stop:.4e} uic", ".control", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=7", "save " + " ".join(probes), "run", f"wrdata {table} " + " ".join(probes),
            "quit", ".endc", ".end"]


def deck(corner, found, waves, aggressors, stop, probes, name, receiver="slice"):
    """Lane deck text.

    receiver "slice" puts slice B's whole receive half at the far end;
    "timing" puts only the blocks that load its pads and make the gated
    strobe (pads, drivers off, odt, vref, rxfe with parked clocks, dqs_rx,
    dqs_gate), for the short run that finds the codes."""
    period = found["ck800"]
    vdd = waves["tx_en"].high
    pu, pd = bits(found["pu"], 7), bits(found["pd"], 7)
    lines = header_lines(f"* souva lane, {corner}", period, vdd)
    lines += [
        f".include {SLICE}",
        f".include {CHANNEL}",
        f".include {PACKAGE}",
        "",
        "* supplies of the ip, aggressors apart",
        supply("vvdd_a", "vdd_a", "vdd"),
        supply("vvddq_a", "vddq_a", "vddq"),
        supply("vvdd_b", "vdd_b", "vdd"),
        supply("vvddq_b", "vddq_b", "vddq"),
        supply("vvdd_x", "vdd_x", "vdd"),
        supply("vvddq_x", "vddq_x", "vddq"),
        "",
        "* logic inputs",
    ]
    rst = Pwl(vdd, initial=1)
    rst.set(RESET_RELEASE, 0)
    for signal, wave in dict(waves, rst=rst).items():
        lines.append(f"v{signal} {signal}_s 0 pwl({wave.spice()})")
        lines.append(f"r{signal} {signal}_s {signal} {SOURCE_OHM}")

    lines += ["", "* slice a transmits"]
    a_ports = (["ck800", "rst", "tx_en", "dqs_en"] + [f"d{i}" for i in range(8)]
               + [tie(b) for b in pu] + [tie(b) for b in pd]
               + ["wclk", "a_dq", "a_dqs_t", "a_dqs_c", "vdd_a", "vddq_a", "0", "slice_tx"])
    lines.append("xa " + " ".join(a_ports))
    lines.append(".ic " + " ".join(f"v(xa.xser.{node})={level * vdd}" for node, level in DIVIDER_STATES[0].items()))
    lines.append("xa_pads a_dq a_dqs_t a_dqs_c vdd_a vddq_a 0 slice_pads")
    for pin in ("dq", "dqs_t", "dqs_c"):
        lines.append(f"xa_odt_{pin} a_{pin} tie0 0 odt")

    lines += ["", "* neighbours, driven by copies of the predriver and driver"]
    code_pins = " ".join([tie(b) for b in pu] + [tie(b) for b in pd])
    for side, wave in zip(("n1", "n2"), aggressors):
        if wave is None:
            continue
        gates_u = " ".join(f"{side}_gu{x}" for x in [""] + list(range(7)))
        gates_d = " ".join(f"{side}_gd{x}" for x in [""] + list(range(7)))
        lines.append(f"v{side} {side}_s 0 pwl({wave.spice()})")
        lines.append(f"r{side} {side}_s {side}_din {SOURCE_OHM}")
        lines.append(f"x{side}_pre {side}_din tx_en {code_pins} {gates_u} {gates_d} vdd_x 0 predrv")
        lines.append(f"x{side}_drv a_{side} {gates_u} {gates_d} vddq_x 0 drv")
    for side in ("n1", "n2"):
        lines.append(f"x{side}_pad_a a_{side} vdd_x vddq_x 0 pad")
        lines.append(f"x{side}_pad_b b_{side} vdd_x vddq_x 0 pad")
        lines.append(f"x{side}_odt b_{side} tie1 0 odt")

    lines += ["", "* packages and channel"]
    for pin in ("dq", "dqs_t", "dqs_c", "n1", "n2"):
        lines.append(f"xpk_a_{pin} a_{pin} ca_{pin} 0 package")
        lines.append(f"xpk_b_{pin} b_{pin} cb_{pin} 0 package")
    lines.append("xch_dq ca_n1 ca_dq ca_n2 cb_n1 cb_dq cb_n2 0 channel_dq")
    lines.append("xch_dqs ca_dqs_t ca_dqs_c cb_dqs_t cb_dqs_c 0 channel_dqs")

    lines += ["", "* slice b receives; its drivers are off and load the pads"]
    lines.append("xb_pads b_dq b_dqs_t b_dqs_c vdd_b vddq_b 0 slice_pads")
    off = " ".join(["tie0"] * 16)
    for pin in ("dq", "dqs_t", "dqs_c"):
        lines.append(f"xb_drv_{pin} b_{pin} {off} vddq_b 0 drv")
    vref = [tie(b) for b in bits(found["vref"], 5)]
    gate_delay = [tie(b) for b in bits(found["gate_delay"], 3)]
    if receiver == "slice":
        b_ports = (["b_dq", "b_dqs_t", "b_dqs_c", "ck800", "wclk", "tie1"] + vref
                   + ["rx_en", "gate_en"] + gate_delay + [tie(found.get("band", 0)), "tie0"]
                   + [tie(b) for b in thermometer(found["dly"])] + [f"rxd{i}" for i in range(8)]
                   + ["rclk", "cmp", "vdd_b", "vddq_b", "0", "slice_rx"])
        lines.append("xb " + " ".join(b_ports))
        for i in range(8):
            lines.append(f"cl_rxd{i} rxd{i} 0 5f")
        lines.append("cl_rclk rclk 0 10f")
        lines.append("cl_cmp cmp 0 5f")
    else:
        for pin in ("dq", "dqs_t", "dqs_c"):
            lines.append(f"xb_odt_{pin} b_{pin} tie1 0 odt")
        lines.append(f"xb_vref b_vref {' '.join(vref)} vddq_b vdd_b 0 vref")
        lines.append("xb_rxfe b_dq b_vref rx_en tie0 tie1 b_q_r b_q_f vdd_b 0 rxfe")
        lines.append("xb_dqsrx b_dqs_t b_dqs_c rx_en b_dqs_rx vdd_b 0 dqs_rx")
        lines.append(f"xb_gate b_dqs_rx gate_en ck800 {' '.join(gate_delay)} b_gated b_rx_rst vdd_b 0 dqs_gate")
        lines.append("cl_gated b_gated 0 20f")
        lines.append("cl_rx_rst b_rx_rst 0 10f")
    lines.append("")
    lines += control_lines(stop, f"{name}.txt", probes)
    return "\n".join(lines) + "\n"


LANE_PROBES = (["v(wclk)", "v(b_dq)", "v(rclk)", "v(xb.clk_r)", "v(xb.rx_rst)"]
               + [f"v(rxd{i})" for i in range(8)]
               + ["i(vvdd_a)", "i(vvddq_a)", "i(vvdd_b)", "i(vvddq_b)"])
TIMING_PROBES = ["v(wclk)", "v(xa.ser_dq)", "v(b_dq)", "v(b_dqs_t)", "v(b_dqs_c)", "v(b_dqs_rx)",
                 "v(b_gated)", "v(b_rx_rst)"]


def simulate(text, rundir, name):
    """Run a deck that writes its waveforms to NAME.txt, and read them back.

    Decks that run side by side in one folder need names of their own."""
    ngspice.run(text, rundir, name)
    return measure.read_table(pathlib.Path(rundir) / f"{name}.txt")


def after(times, t, what):
    later = times[times > t]
    if later.size == 0:
        raise RuntimeError(f"no {what} after {t * 1e9:.2f} ns")
    return float(later[0])


def clock_run(corner, vdd, mode, rundir):
    """Both slices' dividers from different start states, released by one reset.

    Returns the rising edges of slice A's word clock after reset release and
    the largest skew between the two word clocks."""
    period = CK800[mode]
    rst = Pwl(vdd, initial=1)
    rst.set(RESET_RELEASE, 0)
    lines = header_lines(f"* souva word clocks, {corner}", period, vdd)
    lines += [supply("vvdd", "vdd", "vdd"), f"vrst rst_s 0 pwl({rst.spice()})", f"rrst rst_s rst {SOURCE_OHM}"]
    for name in ("a", "b"):
        lines.append(f"xser_{name} ck800 rst tie0 tie0 " + " ".join(["tie0"] * 8)
                     + f" wclk_{name} dq_{name} dqs_{name} dqsb_{name} vdd 0 ser8")
        lines.append(f"cl_wclk_{name} wclk_{name} 0 20f")
        for pin in ("dq", "dqs", "dqsb"):
            lines.append(f"cl_{pin}_{name} {pin}_{name} 0 10f")
    lines.append(".ic " + " ".join(f"v(xser_{name}.{node})={level * vdd}"
                                   for name, state in zip("ab", DIVIDER_STATES) for node, level in state.items()))
    stop = RESET_RELEASE + 6 * 4 * period
    lines += control_lines(stop, "clocks.txt", ["v(wclk_a)", "v(wclk_b)"])
    table = simulate("\n".join(lines) + "\n", rundir, "clocks")
    time = table["time"]
    edges = []
    for name in ("a", "b"):
        rising = measure.crossings(time, table[f"v(wclk_{name})"], vdd / 2)
        edges.append(rising[rising > RESET_RELEASE])
    if min(edges[0].size, edges[1].size) < 4:
        raise RuntimeError("the word clock does not run after reset")
    count = min(edges[0].size, edges[1].size)
    skew = float(np.max(np.abs(edges[0][:count] - edges[1][:count])))
    return edges[0], skew


def strobe_delay_table(corner, vdd, mode, rundir):
    """dly and clkbuf from the gated strobe to the slicer clock, at sampled codes.

    Returns (code, rise delay, fall delay): dly input rising to clk_r rising
    (the rise slicer's decision) and falling to clk_r falling (the fall
    slicer's)."""
    period = CK800[mode]
    band = 1 if mode == "half" else 0

    def one(code):
        lines = header_lines(f"* strobe path at code {code}, {corner}", period, vdd)
        lines += [
            supply("vvdd", "vcore", "vdd"),
            f"vin in_s 0 pulse(0 {{vdd}} {SETTLE:.3e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e})",
            f"rin in_s in {SOURCE_OHM}",
            f"xdly in delayed {tie(band)} " + " ".join(tie(b) for b in thermometer(code)) + " vcore 0 dly",
            "xclk delayed tie0 tie0 clk_r clk_f vcore 0 clkbuf",
            "cl_r clk_r 0 30f",
            "cl_f clk_f 0 30f",
        ]
        # up to 3 ns of insertion and 2 ns of range at the slow corner in the half band
        lines += control_lines(SETTLE + period + 6e-9, f"strobe{code}.txt", ["v(in)", "v(clk_r)"])
        table = simulate("\n".join(lines) + "\n", rundir, f"strobe{code}")
        time = table["time"]
        delays = []
        for rising in (True, False):
            t_in = measure.crossings(time, table["v(in)"], vdd / 2, rising)
            t_in = t_in[t_in > SETTLE - EDGE]
            if t_in.size == 0:
                raise RuntimeError(f"strobe path at code {code}: no input edge")
            # the line has settled with its input low, so the first output edge after the
            # first input edge is that edge's own, however long the delay
            delays.append(after(measure.crossings(time, table["v(clk_r)"], vdd / 2, rising), t_in[0],
                                "slicer clock edge") - t_in[0])
        return delays

    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        results = list(pool.map(one, DLY_CODES))
    return [(code, rise, fall) for code, (rise, fall) in zip(DLY_CODES, results)]


def unwrap(delays, period):
    """A delay table measured modulo the strobe period, made to rise with the code."""
    out = [delays[0]]
    for value in delays[1:]:
        while value < out[-1] - period / 2:
            value += period
        out.append(value)
    return out


def choose_delay(table, strobe_to_gate, skew, ui):
    """Delay code whose slicer clocks fall nearest the middle of the data bits.

    table holds (code, rise, fall) at sampled codes, interpolated in between.
    strobe_to_gate is (rise, fall) from the strobe's pad crossing to the gated
    strobe, skew is the data edge's lead over the strobe edge at the pads.
    Both slicers must sample near the bit middle, so the code with the
    smaller worse error of the two wins. Returns (code, worse error)."""
    if not table:
        raise ValueError("empty strobe delay table")
    sampled = np.array([row[0] for row in table], dtype=float)
    if np.any(np.diff(sampled) <= 0):
        raise ValueError("strobe delay table codes must rise")
    paths = [np.interp(np.arange(int(sampled[0]), int(sampled[-1]) + 1), sampled,
                       unwrap([row[i] for row in table], 2 * ui)) for i in (1, 2)]
    best = None
    for index, code in enumerate(range(int(sampled[0]), int(sampled[-1]) + 1)):
        errors = []
        for path, gate in ((paths[0][index], strobe_to_gate[0]), (paths[1][index], strobe_to_gate[1])):
            error = (gate + path + skew - ui / 2 - RX_APERTURE) % ui
            errors.append(min(error, ui - error))
        worse = max(errors)
        if best is None or worse < best[1] - 1e-15:
            best = (code, worse)
    return best


def choose_gate(timeline, offset, target, period):
    """Gate word and gate_delay whose opening lands nearest the target time."""
    choices = []
    for word in range(RX_ON_WORD + 1, FIRST_WORD + 1):
        for delay in range(8):
            t_open = timeline.edge(word) + offset + delay * period / 2
            choices.append((abs(t_open - target), word, delay, t_open))
    _, word, delay, t_open = min(choices)
    return word, delay, t_open


def find_codes(corner, vdd, vddq, mode, rundir):
    """Codes from block sweeps and a short run at the corner, until the logic finds them."""
    rundir = pathlib.Path(rundir)
    period = CK800[mode]
    ui = period / 2
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        drivers = pool.submit(codes.driver_codes, ngspice.prepare(rundir / "codes", corner), corner)
        clocks = pool.submit(clock_run, corner, vdd, mode, ngspice.prepare(rundir / "clocks", corner))
        strobe = pool.submit(strobe_delay_table, corner, vdd, mode, ngspice.prepare(rundir / "strobe", corner))
        found = drivers.result()
        wclk, skew = clocks.result()
        timeline = Timeline(wclk, 4 * period)

        # short run: ones, zeros, ones, with the gate launched on the first data word
        probe = {"pu": found["pu_code"], "pd": found["pd_code"], "vref": 8, "gate_delay": 0, "dly": 0,
                 "ck800": period}
        waves, stop = schedule(timeline, [0xFF, 0x00, 0xFF], FIRST_WORD, vdd)
        text = deck(corner, probe, waves, (None, None), stop, TIMING_PROBES, "timing", receiver="timing")
        table = simulate(text, ngspice.prepare(rundir / "timing", corner), "timing")
        sweep = strobe.result()
    time = table["time"]

    # levels of the ones and zeros bytes at slice b's pad
    ser = measure.crossings(time, table["v(xa.ser_dq)"], vdd / 2)
    t_one = after(ser, timeline.edge(FIRST_WORD), "serialiser output")
    b_dq = table["v(b_dq)"]
    t_pad = after(measure.crossings(time, b_dq, 0.5 * float(np.max(b_dq))), t_one, "data at slice b")
    ones = (time > t_pad + 3 * ui) & (time < t_pad + 7 * ui)
    zeros = (time > t_pad + 11 * ui) & (time < t_pad + 15 * ui)
    high, low = float(np.mean(b_dq[ones])), float(np.mean(b_dq[zeros]))
    middle = (high + low) / 2
    vref_code = int(np.clip(round(middle / (vddq / 32)), 0, 31))
    t_pad = after(measure.crossings(time, b_dq, middle), t_one, "data at slice b")

    # strobe at the pads and through dqs_rx and the open gate
    differential = table["v(b_dqs_t)"] - table["v(b_dqs_c)"]
    t_rise = after(measure.crossings(time, differential, 0.0), t_one, "strobe at slice b")
    t_fall = after(measure.crossings(time, differential, 0.0, rising=False), t_rise, "strobe fall")
    gated = table["v(b_gated)"]
    gate_rise = after(measure.crossings(time, gated, vdd / 2), t_rise, "gated strobe") - t_rise
    gate_fall = after(measure.crossings(time, gated, vdd / 2, rising=False), t_fall, "gated strobe fall") - t_fall
    preamble = after(measure.crossings(time, table["v(b_dqs_c)"], middle), timeline.edge(FIRST_WORD - 1),
                     "driven preamble")
    opened = after(measure.crossings(time, table["v(b_rx_rst)"], vdd / 2, rising=False),
                   timeline.edge(FIRST_WORD), "gate opening")
    offset = opened - timeline.edge(FIRST_WORD)
    gate_word, gate_delay, t_open = choose_gate(timeline, offset, t_rise - period, period)

    code, error = choose_delay(sweep, (gate_rise, gate_fall), t_pad - t_rise, ui)
    return {
        "pu": found["pu_code"], "pd": found["pd_code"], "pu_ohm": found["pu_ohm"], "pd_ohm": found["pd_ohm"],
        "vref": vref_code, "gate_delay": gate_delay, "gate_word": gate_word, "dly": code,
        "ck800": period, "wclk": [float(t) for t in wclk], "wclk_skew_ps": skew * 1e12,
        "ser_latency": t_one - timeline.edge(FIRST_WORD),
        "gate_margin_ps": min(t_rise - t_open, t_open - max(preamble, t_rise - 2 * period)) * 1e12,
        "level_high": high, "level_low": low, "sample_error_ps": error * 1e12,
        "strobe_table": sweep,
    }


def segment(corner, vdd, vddq, found, start, count, rundir):
    """One lane run of count PRBS7 bits from position start of the stream.

    One more byte of the stream follows to flush the receive pipeline.
    Returns the bits sent, the waveforms and the run's timeline."""
    period = found["ck800"]
    ui = period / 2
    total = count + (-count) % 8 + 8
    stream = measure.prbs7(start + total + 127, SEED_DQ)[start:start + total]
    data = [int("".join(str(b) for b in stream[8 * j:8 * j + 8][::-1]), 2) for j in range(total // 8)]
    timeline = Timeline(found["wclk"], 4 * period)
    waves, stop = schedule(timeline, data, found["gate_word"], vdd)
    # neighbours switch in step with dq's bits
    t_bits = timeline.edge(FIRST_WORD) + found["ser_latency"]
    aggressors = [serial_pwl(measure.prbs7(total + 16, seed), t_bits - 8 * ui, ui, vdd) for seed in SEED_AGGRESSOR]
    text = deck(corner, found, waves, aggressors, stop, LANE_PROBES, "lane")
    table = simulate(text, rundir, "lane")
    return stream, table, timeline


def align(time, voltage, stream, ui, threshold, t_min, span=12e-9, step=5e-12):
    """Start time of bit 0 of stream at a pad.

    Every shift is scored by how many bit middles agree with the stream; the
    middle of the best-scoring run of shifts is taken, so that bit 0 starts
    at the data edge and not anywhere in the eye."""
    starts = np.arange(t_min, t_min + span, step)
    starts = starts[starts + len(stream) * ui <= time[-1]]
    if starts.size == 0:
        raise RuntimeError("the waveform is too short to align the stream")
    wanted = np.asarray(stream) == 1
    scores = np.empty(starts.size, dtype=int)
    for i, t_first in enumerate(starts):
        centres = t_first + (np.arange(len(stream)) + 0.5) * ui
        scores[i] = np.count_nonzero((np.interp(centres, time, voltage) > threshold) == wanted)
    best = int(np.argmax(scores))
    right = best
    while right + 1 < scores.size and scores[right + 1] == scores[best]:
        right += 1
    return float((starts[best] + starts[right]) / 2)


def evaluate(vdd, vddq, found, results):
    """PRBS compare, eye at slice B's pad and energy, summed over the segments."""
    ui = found["ck800"] / 2
    threshold = found["vref"] * vddq / 32
    figures = {"errors": 0, "bits": 0, "heights": [], "widths": [], "energy": 0.0, "energy_bits": 0,
               "last_byte_ok": 1}
    eyes = []
    for stream, table, timeline in results:
        time = table["time"]
        # bytes count from the gate's opening, as the receive FIFO restarts there, and a
        # byte is read on the rclk edge after the one that loads it
        opened = after(measure.crossings(time, table["v(xb.rx_rst)"], vdd / 2, rising=False),
                       timeline.launch(found["gate_word"]), "gate opening")
        rxd = [table[f"v(rxd{i})"] for i in range(8)]
        words = measure.sample_bytes(time, rxd, table["v(rclk)"], vdd / 2, -RXD_SETUP, after=opened)[1:]
        received = [b for word in words for b in word]
        errors, compared, offset = measure.compare(stream, received)
        figures["errors"] += errors
        figures["bits"] += compared
        # the flush byte is never read, but the last data byte must be
        if offset + len(received) < len(stream) - 8:
            figures["last_byte_ok"] = 0

        b_dq = table["v(b_dq)"]
        t_first = align(time, b_dq, stream, ui, threshold, timeline.edge(FIRST_WORD))
        height, width, _ = measure.eye(time, b_dq, stream, t_first, ui, threshold, margin=4)
        figures["heights"].append(height)
        figures["widths"].append(width)
        eyes.append((time, b_dq, t_first, len(stream)))

        t0 = timeline.edge(FIRST_WORD)
        t1 = timeline.edge(FIRST_WORD + len(stream) // 8 - 1)
        supplies = [(vdd, table["i(vvdd_a)"]), (vddq, table["i(vvddq_a)"]),
                    (vdd, table["i(vvdd_b)"]), (vddq, table["i(vvddq_b)"])]
        figures["energy"] += measure.energy(time, supplies, t0, t1)
        figures["energy_bits"] += len(stream) - 8
    return figures, eyes


def plot_eye(eyes, ui, threshold, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for time, voltage, t_first, count in eyes:
        for k in range(4, count - 4):
            start = t_first + (k - 0.5) * ui
            mask = (time >= start) & (time <= start + 2 * ui)
            ax.plot((time[mask] - start) / ui - 0.5, voltage[mask] * 1e3, color="tab:blue", lw=0.5, alpha=0.35)
    ax.axhline(threshold * 1e3, color="tab:red", lw=0.8, ls="--", label="VREF")
    ax.set_xlim(-0.5, 1.5)
    ax.set_xlabel("time (UI)")
    ax.set_ylabel("slice B dq pad (mV)")
    ax.set_title(title)
    ax.legend(loc="upper right")
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description="Souva lane on transistors")
    parser.add_argument("--corner", default=None, choices=sorted(ngspice.CORNERS))
    parser.add_argument("--dir", default=None, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--mode", default="full", choices=sorted(CK800))
    parser.add_argument("--bits", type=int, default=208, help="PRBS7 bits sent in all")
    parser.add_argument("--segments", type=int, default=2)
    parser.add_argument("--plot", default=None, help="write the eye plot here")
    args = parser.parse_args()

    rundir = pathlib.Path(args.dir or os.environ.get("SIGNOFF_DIR") or "build/lane").resolve()
    corner = args.corner or ngspice.corner_name()
    vdd, vddq = ngspice.corner_supplies(corner)
    ngspice.prepare(rundir, corner)
    found = find_codes(corner, vdd, vddq, args.mode, rundir)
    (rundir / "codes.json").write_text(json.dumps(found, indent=1))

    per = -(-args.bits // args.segments)
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.segments) as pool:
        jobs = [pool.submit(segment, corner, vdd, vddq, found, s * per, per,
                            ngspice.prepare(rundir / f"segment{s}", corner))
                for s in range(args.segments)]
        results = [job.result() for job in jobs]
    figures, eyes = evaluate(vdd, vddq, found, results)

    print(f"prbs_errors = {figures['errors']}")
    print(f"prbs_bits = {figures['bits']}")
    print(f"eye_height_mv = {min(figures['heights']) * 1e3:.2f}")
    print(f"eye_width_ui = {min(figures['widths']):.3f}")
    print(f"energy_pj_per_bit = {figures['energy'] / figures['energy_bits'] * 1e12:.3f}")
    print(f"last_byte_ok = {figures['last_byte_ok']}")
    for key in ("pu", "pd", "vref", "dly", "gate_delay", "gate_word"):
        print(f"code_{key} = {found[key]}")
    print(f"pu_ohm = {found['pu_ohm']:.2f}")
    print(f"pd_ohm = {found['pd_ohm']:.2f}")
    print(f"wclk_skew_ps = {found['wclk_skew_ps']:.2f}")
    print(f"gate_margin_ps = {found['gate_margin_ps']:.1f}")
    print(f"sample_error_ps = {found['sample_error_ps']:.1f}")
    if args.plot:
        threshold = found["vref"] * vddq / 32
        plot_eye(eyes, found["ck800"] / 2, threshold, args.plot,
                 f"slice B dq pad, {corner}, {figures['bits']} bits compared (schematic)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
