#!/usr/bin/env python3
"""DQS gate timing on transistors: the gate table for the model and the gate's place in the preamble."""
import argparse
import json
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import codes  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "benches" / "channel.spice"
PACKAGE = ROOT / "benches" / "package.spice"

CK800 = {"full": 1.25e-9, "half": 2.5e-9}
EDGE = 60e-12
SOURCE_OHM = 50
STEP = "20p"
# the table's openings move by under 3 ps with 50 ps steps, for a third less time
TABLE_STEP = "50p"
# logic inputs change this long after the word-clock edge that launches them
LAUNCH = 500e-12
RESET_RELEASE = 0.1e-9
# words after the request: rx_en, the driven-low preamble (tx_en), the strobe (dqs_en)
RX_ON_WORD = 1
PREAMBLE_WORD = 3
STROBE_WORD = 4
CODES = range(8)
# a margin below this fails the preamble window at slow and fast
MARGIN_LIMIT = 0.6e-9
# the gate opens (OPEN_HALF_CYCLES + gate_delay) ck800 half cycles after the word-clock edge
# and holds rx_rst HOLD_HALF_CYCLES past its closing
OPEN_HALF_CYCLES = 11
HOLD_HALF_CYCLES = 12
# odd codes close a half cycle later than even ones, so their hold is the shorter
HOLD_CODE = 1

# chosen at typical as the middle of the preamble, checked at slow and fast (gate word, gate_delay)
CONSTANTS = {"full": (3, 3), "half": (3, 2)}

# ser8's word clock follows its ck800 rising edges by about this much
WCLK_LAG = 0.3e-9

# latch outputs of a gate whose enable has been low for a while; each latch inverts
FLUSHED = {"w1": 1, "w2": 0, "w2k": 1, "s1": 1, "s2": 0, "p1": 1, "p2": 0, "p3": 1, "p4": 0, "a1": 1, "a2": 0, "m1": 0,
           "b1": 1, "b2": 0, "b3": 1, "b4": 0, "m2": 0, "m2b": 1, "c1": 1, "late0": 0, "odd": 0,
           "en": 0, "d1": 1, "d2": 0, "d3": 1, "d4": 0, "d5": 1, "d6": 0, "d7": 1, "d8": 0,
           "d9": 1, "d10": 0, "d11": 1, "late": 0, "enqb": 1, "enq": 0}


def bits(value, width):
    return [(int(value) >> i) & 1 for i in range(width)]


def tie(bit):
    return "tie1" if bit else "tie0"


class Wave:
    """Piecewise-linear logic input with EDGE-long transitions, starting at a DC level."""

    def __init__(self, high, level=0):
        self.high = high
        self.level = level
        self.points = [(0.0, level * high)]

    def set(self, time, level):
        if level == self.level:
            return
        if time <= self.points[-1][0]:
            raise ValueError(f"input change at {time * 1e9:.3f} ns is out of order")
        self.points.append((time, self.level * self.high))
        self.points.append((time + EDGE, level * self.high))
        self.level = level

    def spice(self):
        return " ".join(f"{t:.5e} {v:.4g}" for t, v in self.points)


class Words:
    """Word-clock rising edges of a run, extended by the word period past the last one measured."""

    def __init__(self, edges, word):
        if len(edges) == 0:
            raise ValueError("no word-clock edge")
        self.edges = [float(t) for t in edges]
        self.word = word

    def edge(self, k):
        if k < 0:
            return self.edges[0] + k * self.word
        if k < len(self.edges):
            return self.edges[k]
        return self.edges[-1] + (k - len(self.edges) + 1) * self.word


def source(name, node, wave):
    return [f"v{name} {name}_s 0 pwl({wave.spice()})", f"r{name} {name}_s {node} {SOURCE_OHM}"]


def deck_start(title, period, vdd, release):
    """Supplies, ties, ck800, and ser8's reset released at release when one is given."""
    lines = [
        title, ".include header.spice", ".include cells.spice", "",
        "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}",
        "vtie1 tie1s 0 {vdd}", "rtie1 tie1s tie1 100",
        "vtie0 tie0s 0 0", "rtie0 tie0s tie0 100",
        f"vck ck_s 0 pulse(0 {{vdd}} {period / 4:.4e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e})",
        f"rck ck_s ck800 {SOURCE_OHM}",
    ]
    if release is not None:
        rst = Wave(vdd, 1)
        rst.set(release, 0)
        lines += source("rst", "rst", rst)
    return lines


def ser8_lines(tx_en="tie0", dqs_en="tie0"):
    lines = [f"xser ck800 rst {tx_en} {dqs_en} " + " ".join(["tie0"] * 8)
             + " wclk ser_dq ser_dqs ser_dqsb tx_on vdd 0 ser8",
             "* logic and clock buffer on the word clock, dq predriver on the data output",
             "cl_wclk wclk 0 20f", "cl_ser_dq ser_dq 0 15f"]
    if tx_en == "tie0":
        lines += ["cl_ser_dqs ser_dqs 0 15f", "cl_ser_dqsb ser_dqsb 0 15f", "cl_tx_on tx_on 0 25f"]
    return lines


def wclk_lines(period):
    """The word clock as ser8 makes it from ck800, for a deck without ser8."""
    delay = period / 4 + WCLK_LAG
    return [f"vwclk wclk_s 0 pulse(0 {{vdd}} {delay:.4e} {EDGE:.3e} {EDGE:.3e} {2 * period - EDGE:.4e} {4 * period:.4e})",
            f"rwclk wclk_s wclk {SOURCE_OHM}", "cl_wclk wclk 0 20f"]


def closed(instances, vdd):
    """Gates closed with their divider reset high, as after a long idle.

    The latch outputs that float at ck800's starting phase are held by .ic
    while the operating point is found, which also saves gmin stepping."""
    values = []
    for name in instances:
        values += [f"v({name}.{node})={level * vdd:g}" for node, level in FLUSHED.items()]
    return [".ic " + " ".join(values[i:i + 8]) for i in range(0, len(values), 8)]


def control_lines(stop, table, probes, step=STEP):
    return [f".tran {step} {stop:.4e}", ".control", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=7", "save " + " ".join(probes), "run", f"wrdata {table} " + " ".join(probes),
            "quit", ".endc", ".end"]


def simulate(text, rundir, name):
    ngspice.run(text, rundir, name)
    return measure.read_table(pathlib.Path(rundir) / f"{name}.txt")


def after(times, t, what):
    later = times[times > t]
    if later.size == 0:
        raise RuntimeError(f"no {what} after {t * 1e9:.3f} ns")
    return float(later[0])


def word_clock(rundir, corner, mode, vdd, count=2):
    """Rising wclk edges of ser8 after its reset is released, at least count of them."""
    period = CK800[mode]
    lines = deck_start(f"* word clock, {corner}, {mode} speed", period, vdd, RESET_RELEASE)
    lines += ser8_lines()
    stop = RESET_RELEASE + 3.5 * period + (count - 1) * 4 * period
    table = simulate("\n".join(lines + control_lines(stop, "wclk.txt", ["v(wclk)"])) + "\n", rundir, "wclk")
    return wclk_edges(table["time"], table["v(wclk)"], vdd, count, period)


def wclk_edges(time, wclk, vdd, count, period):
    """Edges from a ck800 period after the reset release on; the divider may step once before."""
    edges = measure.crossings(time, wclk, vdd / 2)
    edges = edges[edges > RESET_RELEASE + period]
    if edges.size < count:
        raise RuntimeError(f"the word clock gives {edges.size} edges after reset, {count} needed")
    return edges


def check_edges(measured, expected, what):
    """The deck's own word-clock edges must be near those the schedule was built on.

    Its ck800 load differs from the clock run's, which moves wclk by a few
    picoseconds; 50 ps still keeps every launch well inside its half period."""
    count = min(len(measured), len(expected))
    if count == 0:
        raise RuntimeError(f"{what}: no word-clock edge to check")
    worst = float(np.max(np.abs(np.asarray(measured[:count]) - np.asarray(expected[:count]))))
    if worst > 50e-12:
        raise RuntimeError(f"{what}: word-clock edges moved {worst * 1e12:.1f} ps from the clock run")


# gate table

def gate_line(name, dqs, code, out, rst, clock="ck800", supply="vdd", word_clock="wclk"):
    return (f"x{name} {dqs} gate_en {clock} {word_clock} " + " ".join(tie(b) for b in bits(code, 3))
            + f" {out} {rst} {supply} 0 dqs_gate")


def open_deck(corner, mode, vdd, words, request):
    """ser8 for the word clock and one gate per gate_delay, the strobe parked low."""
    period = CK800[mode]
    gate_en = Wave(vdd)
    gate_en.set(words.edge(request) + LAUNCH, 1)
    lines = deck_start(f"* dqs_gate opening at every gate_delay, {corner}, {mode} speed", period, vdd, RESET_RELEASE)
    lines += ser8_lines() + source("gate_en", "gate_en", gate_en)
    lines += ["* dqs_rx output parked low", "vdqs dqs_s 0 0", f"rdqs dqs_s dqs {SOURCE_OHM}"]
    # the gates take the clock run's word clock from a source, so that eight gates' inputs do not
    # slow the edges of ser8's wclk, which the offsets are measured from
    word_clock = Wave(vdd)
    for k in range(len(words.edges) + 2):
        word_clock.set(words.edge(k) - EDGE / 2, 1)
        word_clock.set(words.edge(k) + 2 * period - EDGE / 2, 0)
    lines += source("wclk_g", "wclk_g", word_clock)
    for code in CODES:
        clock = "ck800"
        if code:
            # one gate on each ck800 source, as in a slice; a capacitor stands in for ser8's clock input
            clock = f"ck800_{code}"
            lines += [f"rck{code} ck_s {clock} {SOURCE_OHM}", f"cl_ck{code} {clock} 0 5f"]
        lines.append(gate_line(f"g{code}", "dqs", code, f"out{code}", f"rst{code}", clock, word_clock="wclk_g"))
        lines += [f"cl_out{code} out{code} 0 20f", f"cl_rst{code} rst{code} 0 10f"]
    lines += closed([f"xg{code}" for code in CODES], vdd)
    return lines


def hold_deck(corner, mode, vdd, t_enable, t_strobe, periods, t_disable):
    """One gate at an odd gate_delay passing a strobe into clkbuf and rx_div.

    The gated strobe goes straight into clkbuf with the delay line's input
    as a load: the divider's first word and its reset are what is timed."""
    period = CK800[mode]
    gate_en = Wave(vdd)
    gate_en.set(t_enable, 1)
    gate_en.set(t_disable, 0)
    strobe = Wave(vdd)
    for k in range(periods):
        strobe.set(t_strobe + k * period, 1)
        strobe.set(t_strobe + (k + 0.5) * period, 0)
    lines = deck_start(f"* dqs_gate divider reset and first rclk, {corner}, {mode} speed", period, vdd, None)
    lines += wclk_lines(period)
    lines += ["* dqs_rx output", *source("dqs", "dqs", strobe), *source("gate_en", "gate_en", gate_en)]
    lines += [gate_line("g0", "dqs", HOLD_CODE, "gated", "rx_rst"),
              "* delay line input", "cl_gated gated 0 20f",
              "xbuf gated tie0 tie0 clk_r clk_f vdd 0 clkbuf",
              "* slicers, deserialisers and wire", "cl_clk_r clk_r 0 25f", "cl_clk_f clk_f 0 25f",
              "xdiv clk_r clk_f rx_rst rclk vdd 0 rx_div",
              "cl_rx_rst rx_rst 0 5f", "* deserialiser enables and byte logic", "cl_rclk rclk 0 10f"]
    lines += closed(["xg0"], vdd)
    return lines


def opening_times(time, resets, t_enable, vdd):
    """rx_rst falling after the enable, for each gate; a gate whose reset never falls raises."""
    opened = []
    for code, reset in enumerate(resets):
        if float(np.interp(t_enable, time, reset)) < vdd / 2:
            raise RuntimeError(f"gate_delay {code}: rx_rst is low before the gate is enabled")
        opened.append(after(measure.crossings(time, reset, vdd / 2, rising=False), t_enable,
                            f"gate opening at gate_delay {code}"))
    return opened


def hold_figures(time, enq, rx_rst, clk_f, rclk, t_disable, vdd):
    """Gate closing to rx_rst rising, and the fourth clk_f rise to the first rclk rise.

    Both need the whole sequence: the opening, four clk_f rises, rclk, the
    closing after the enable falls and then the reset."""
    level = vdd / 2
    opened = measure.crossings(time, enq, level)
    if opened.size == 0 or opened[0] > t_disable:
        raise RuntimeError("the gate never opens")
    rises = measure.crossings(time, clk_f, level)
    rises = rises[(rises > opened[0]) & (rises < t_disable)]
    if rises.size < 4:
        raise RuntimeError(f"{rises.size} clk_f rises while the gate is open, 4 needed")
    first = after(measure.crossings(time, rclk, level), rises[3] - 0.5 * (rises[3] - rises[2]), "rclk rise")
    if first > rises[3] + 0.75 * (rises[3] - rises[2]):
        raise RuntimeError("rclk does not follow the fourth clk_f rise")
    early = measure.crossings(time, rclk, level)
    if np.any((early > opened[0]) & (early < rises[2])):
        raise RuntimeError("rclk rises before the fourth clk_f rise")
    closing = after(measure.crossings(time, enq, level, rising=False), t_disable, "gate closing")
    released = after(measure.crossings(time, rx_rst, level), closing - 1e-12, "rx_rst rise")
    return released - closing, first - rises[3]


def gate_table(rundir, corner, mode):
    """Gate opening for every gate_delay, divider reset hold and first rclk, at a corner.

    open_offset[d]: wclk rising edge at the slice to rx_rst falling, with
    gate_en launched LAUNCH after that edge. rx_rst_hold: the gate closing
    (its internal enable falling) to rx_rst rising, which no gate_delay
    changes. first_rclk: the fourth clk_f rise after the opening to rclk
    rising."""
    period = CK800[mode]
    vdd, _ = ngspice.corner_supplies(corner)
    rundir = ngspice.prepare(rundir, corner)
    words = Words(word_clock(rundir, corner, mode, vdd), 4 * period)

    request = 0
    lines = open_deck(corner, mode, vdd, words, request)
    stop = words.edge(request) + (OPEN_HALF_CYCLES + 7) * period / 2 + 0.8e-9
    probes = ["v(wclk)", "v(ck800)", "v(ck800_7)"] + [f"v(rst{code})" for code in CODES]
    table = simulate("\n".join(lines + control_lines(stop, "open.txt", probes, TABLE_STEP)) + "\n", rundir, "open")
    time = table["time"]
    edges = wclk_edges(time, table["v(wclk)"], vdd, request + 1, period)
    check_edges(edges, words.edges, "opening deck")
    own = measure.crossings(time, table["v(ck800)"], vdd / 2)
    other = measure.crossings(time, table["v(ck800_7)"], vdd / 2)
    if own.size == 0 or own.size != other.size or np.max(np.abs(other - own)) > 3e-12:
        raise RuntimeError("the gates' ck800 edges are not those of the word clock's")
    opened = opening_times(time, [table[f"v(rst{code})"] for code in CODES], edges[request] + LAUNCH, vdd)
    offsets = [t - edges[request] for t in opened]

    # enable in a low phase of ck800, strobe two periods after the opening
    t_enable = 0.875 * period
    t_open = t_enable + (OPEN_HALF_CYCLES + HOLD_CODE + 2) * period / 2
    t_strobe = t_open + 2 * period
    periods = 5
    t_last = t_strobe + (periods - 0.5) * period
    t_disable = t_enable + np.ceil((t_last - t_enable) / period) * period
    stop = t_disable + (OPEN_HALF_CYCLES + HOLD_CODE + 2 + HOLD_HALF_CYCLES) * period / 2 + 1.5e-9
    lines = hold_deck(corner, mode, vdd, t_enable, t_strobe, periods, t_disable)
    probes = ["v(xg0.enq)", "v(rx_rst)", "v(clk_f)", "v(rclk)"]
    table = simulate("\n".join(lines + control_lines(stop, "hold.txt", probes, TABLE_STEP)) + "\n", rundir, "hold")
    hold, first_rclk = hold_figures(table["time"], table["v(xg0.enq)"], table["v(rx_rst)"], table["v(clk_f)"],
                                    table["v(rclk)"], t_disable, vdd)
    return {"corner": corner, "mode": mode, "ck800": period, "open_offset": offsets,
            "rx_rst_hold": hold, "first_rclk": first_rclk}


# divider reset against the strobe still in the delay line

def clearance_deck(corner, mode, vdd, code, t_enable, t_disable, stop):
    """The gate at an odd gate_delay, the delay line at code and clkbuf into rx_div.

    The strobe toggles with ck800 through the closing, so the gate shuts on
    a falling edge and that edge is the last one on its way to rx_div."""
    period = CK800[mode]
    band = 1 if mode == "half" else 0
    gate_en = Wave(vdd)
    gate_en.set(t_enable, 1)
    gate_en.set(t_disable, 0)
    # high from a tenth of a period before each ck800 rise, so that the enable falls while it is high
    first = period / 4 - 0.1 * period + period
    strobe = f"pulse(0 {{vdd}} {first:.4e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e})"
    units = " ".join("tie1" if k < code else "tie0" for k in range(128))
    lines = deck_start(f"* divider reset after the last strobe edge, code {code}, {corner}, {mode} speed",
                       period, vdd, None)
    lines = [line.replace("vvdd vdd 0 {vdd}", "vvdd vcore 0 {vdd}") for line in lines]
    lines += wclk_lines(period)
    lines += ["* the delay line's switched capacitors float at dc", ".option rshunt=1e12",
              f"vdqs dqs_s 0 {strobe}", f"rdqs dqs_s dqs {SOURCE_OHM}", *source("gate_en", "gate_en", gate_en),
              gate_line("g0", "dqs", HOLD_CODE, "gated", "rx_rst", supply="vcore"),
              f"xdly gated delayed {tie(band)} {units} vcore 0 dly",
              "xbuf delayed tie0 tie0 clk_r clk_f vcore 0 clkbuf",
              "* slicers, deserialisers and wire", "cl_clk_r clk_r 0 25f", "cl_clk_f clk_f 0 25f",
              "xdiv clk_r clk_f rx_rst rclk vcore 0 rx_div", "cl_rx_rst rx_rst 0 5f", "cl_rclk rclk 0 10f"]
    lines += closed(["xg0"], vdd)
    probes = ["v(dqs)", "v(xg0.enq)", "v(gated)", "v(clk_r)", "v(clk_f)", "v(rx_rst)"]
    return lines + control_lines(stop, "clearance.txt", probes)


def clearance_figures(time, dqs, enq, clk_r, clk_f, rx_rst, t_disable, vdd):
    """Last strobe fall at the gate's input before it closes, the last slicer clock edge that
    fall makes, and the divider reset rising after both."""
    level = vdd / 2
    closed_at = after(measure.crossings(time, enq, level, rising=False), t_disable, "gate closing")
    falls = measure.crossings(time, dqs, level, rising=False)
    falls = falls[falls <= closed_at + 5e-12]
    if falls.size == 0:
        raise RuntimeError("no strobe fall before the gate closes")
    last_in = float(falls[-1])
    edges = np.concatenate([measure.crossings(time, clk_r, level, rising=False), measure.crossings(time, clk_f, level)])
    edges = edges[edges > last_in]
    if edges.size == 0:
        raise RuntimeError("the last strobe fall never reaches the slicer clocks")
    last_out = float(np.max(edges))
    released = after(measure.crossings(time, rx_rst, level), closed_at, "rx_rst rise")
    return {"closing": closed_at - last_in, "in_flight": last_out - last_in,
            "reset_after_last": released - last_out, "hold": released - closed_at}


def reset_clearance(rundir, corner, mode, code=127):
    """Time from the last slicer clock edge to rx_rst rising, with the gate shut on a strobe edge."""
    period = CK800[mode]
    vdd, _ = ngspice.corner_supplies(corner)
    rundir = ngspice.prepare(rundir, corner)
    t_enable = 0.875 * period
    t_disable = t_enable + 4 * period * 2
    stop = t_disable + (OPEN_HALF_CYCLES + HOLD_CODE + 2 + HOLD_HALF_CYCLES) * period / 2 + 1.5e-9
    lines = clearance_deck(corner, mode, vdd, code, t_enable, t_disable, stop)
    table = simulate("\n".join(lines) + "\n", rundir, "clearance")
    figures = clearance_figures(table["time"], table["v(dqs)"], table["v(xg0.enq)"], table["v(clk_r)"],
                                table["v(clk_f)"], table["v(rx_rst)"], t_disable, vdd)
    return dict(figures, corner=corner, mode=mode, code=code)


# gate in the preamble

def margin_deck(corner, mode, vdd, words, request, gate_word, gate_delay, pu_code, pd_code, stop, ends=None):
    """Slice A's strobe path into slice B's dqs_rx and gate, for one transfer.

    ends, when given, is the words after the request at which dqs_en, gate_en
    and tx_en fall; otherwise the strobe runs to the end of the deck."""
    period = CK800[mode]
    waves = {name: Wave(vdd) for name in ("rx_en", "tx_en", "dqs_en", "gate_en")}
    waves["rx_en"].set(words.edge(request + RX_ON_WORD) + LAUNCH, 1)
    waves["tx_en"].set(words.edge(request + PREAMBLE_WORD) + LAUNCH, 1)
    waves["dqs_en"].set(words.edge(request + STROBE_WORD) + LAUNCH, 1)
    waves["gate_en"].set(words.edge(request + gate_word) + LAUNCH, 1)
    if ends:
        for name, word in zip(("dqs_en", "gate_en", "tx_en"), ends):
            waves[name].set(words.edge(request + word) + LAUNCH, 0)
    pu = " ".join(tie(b) for b in bits(pu_code, 7))
    pd = " ".join(tie(b) for b in bits(pd_code, 7))
    off = " ".join(["tie0"] * 16)
    lines = deck_start(f"* dqs_gate in the preamble, {corner}, {mode} speed", period, vdd, RESET_RELEASE)
    for name, wave in waves.items():
        lines += source(name, name, wave)
    lines += ["", "* slice a sends the strobe"]
    lines += ser8_lines("tx_en", "dqs_en")
    for pin, data in (("dqs_t", "ser_dqs"), ("dqs_c", "ser_dqsb")):
        gu = " ".join(f"a_{pin}_gu{x}" for x in [""] + list(range(7)))
        gd = " ".join(f"a_{pin}_gd{x}" for x in [""] + list(range(7)))
        lines += [f"xa_pre_{pin} {data} tx_on {pu} {pd} {gu} {gd} vdd 0 predrv",
                  f"xa_drv_{pin} a_{pin} {gu} {gd} vddq 0 drv",
                  f"xa_pad_{pin} a_{pin} vdd vddq 0 pad",
                  f"xa_odt_{pin} a_{pin} tie0 0 odt",
                  f"xpk_a_{pin} a_{pin} ca_{pin} 0 package",
                  f"xpk_b_{pin} b_{pin} cb_{pin} 0 package"]
    lines += [f".include {CHANNEL}", f".include {PACKAGE}",
              "xch_dqs ca_dqs_t ca_dqs_c cb_dqs_t cb_dqs_c 0 channel_dqs", "",
              "* slice b receives with its drivers off"]
    for pin in ("dqs_t", "dqs_c"):
        lines += [f"xb_pad_{pin} b_{pin} vdd vddq 0 pad", f"xb_odt_{pin} b_{pin} tie1 0 odt",
                  f"xb_drv_{pin} b_{pin} {off} vddq 0 drv"]
    lines += ["xb_rx b_dqs_t b_dqs_c rx_en b_dqs_rx vdd 0 dqs_rx",
              gate_line("b_gate", "b_dqs_rx", gate_delay, "b_gated", "b_rx_rst"),
              "* delay line input and divider reset", "cl_gated b_gated 0 20f", "cl_rx_rst b_rx_rst 0 10f"]
    lines += closed(["xb_gate"], vdd)
    probes = ["v(wclk)", "v(b_dqs_t)", "v(b_dqs_c)", "v(b_dqs_rx)", "v(b_rx_rst)"]
    if ends:
        probes += ["v(xb_gate.enq)", "v(b_gated)"]
    return lines + control_lines(stop, "closing.txt" if ends else "margin.txt", probes)


def strobe_start(time, differential, t_from, period):
    """Start of the driven-low preamble and the first strobe crossing at the pads.

    The preamble starts where the pair difference falls through half its
    driven-low level; the first strobe edge is its next rising zero crossing,
    which must be followed by a falling one about half a period later."""
    window = time > t_from
    if not np.any(window):
        raise RuntimeError("no waveform after the preamble word")
    low = float(np.min(differential[window]))
    if low > -0.05:
        raise RuntimeError(f"no driven-low preamble: the pair difference only reaches {low * 1e3:.1f} mV")
    preamble = after(measure.crossings(time, differential, low / 2, rising=False), t_from, "preamble")
    first = after(measure.crossings(time, differential, 0.0), preamble, "strobe rise")
    fall = after(measure.crossings(time, differential, 0.0, rising=False), first, "strobe fall")
    if not 0.3 * period < fall - first < 0.7 * period:
        raise RuntimeError(f"strobe high for {(fall - first) * 1e9:.3f} ns, not half a period")
    if first - preamble < period:
        raise RuntimeError(f"preamble of {(first - preamble) * 1e9:.3f} ns is shorter than a period")
    return preamble, first


def margins(preamble, first, opening, rx_delay, period):
    """Distances of the gate opening to both ends of the last two strobe periods.

    The window is taken at the pads and again at the gate's input, a dqs_rx
    delay later, and each margin is the smaller of the two."""
    start = max(preamble, first - 2 * period)
    early = min(opening - start, opening - start - rx_delay)
    late = min(first - opening, first + rx_delay - opening)
    return early, late


def choose_gate(open_offset, word_edges, preamble, first, rx_delay, period):
    """Gate word and gate_delay whose opening best clears both ends of the preamble window.

    open_offset is the gate table at the corner, word_edges maps each gate word
    to its wclk edge and the other times are those of a measured preamble, all
    on one time base. Returns (word, gate_delay, early, late), with the margins
    predicted as margins() takes them."""
    best = None
    for word, edge in word_edges.items():
        for delay, offset in enumerate(open_offset):
            early, late = margins(preamble, first, edge + offset, rx_delay, period)
            if best is None or min(early, late) > min(best[2], best[3]):
                best = (word, delay, early, late)
    if best is None:
        raise ValueError("no gate word to choose from")
    return best


def gate_margin(rundir, corner, mode, gate_word, gate_delay, driver=None):
    """Gate opening against the preamble at slice B, for a gate word and gate_delay.

    Slice A's strobe path sends a driven-low preamble word PREAMBLE_WORD
    words after the request and the strobe from STROBE_WORD; slice B raises
    gate_en gate_word words after the request. driver is (pu_code, pd_code);
    without it the code search of benches/codes.py runs at the corner."""
    period = CK800[mode]
    vdd, _ = ngspice.corner_supplies(corner)
    rundir = ngspice.prepare(rundir, corner)
    if driver is None:
        found = codes.driver_codes(ngspice.prepare(rundir / "codes", corner), corner)
        driver = (found["pu_code"], found["pd_code"])
    if not 1 <= gate_word <= STROBE_WORD or gate_delay not in CODES:
        raise ValueError(f"gate word {gate_word} or gate_delay {gate_delay} out of range")
    words = Words(word_clock(rundir, corner, mode, vdd), 4 * period)

    # the request is a word before the first edge after reset, as nothing happens on it
    request = -1
    # the strobe leaves ser8 three ck800 periods and its gate delays after its word's edge
    t_strobe = words.edge(request + STROBE_WORD)
    stop = t_strobe + 4e-9 + 4 * period
    lines = margin_deck(corner, mode, vdd, words, request, gate_word, gate_delay, *driver, stop)
    table = simulate("\n".join(lines) + "\n", rundir, "margin")
    time = table["time"]
    check_edges(wclk_edges(time, table["v(wclk)"], vdd, 2, period), words.edges, "preamble deck")

    differential = table["v(b_dqs_t)"] - table["v(b_dqs_c)"]
    preamble, first = strobe_start(time, differential, words.edge(request + PREAMBLE_WORD), period)
    t_enable = words.edge(request + gate_word) + LAUNCH
    opened = opening_times(time, [table["v(b_rx_rst)"]], t_enable, vdd)[0]
    rx_first = after(measure.crossings(time, table["v(b_dqs_rx)"], vdd / 2), first - 0.2 * period, "dqs_rx rise")
    early, late = margins(preamble, first, opened, rx_first - first, period)
    return {"corner": corner, "mode": mode, "gate_word": gate_word, "gate_delay": gate_delay,
            "pu_code": int(driver[0]), "pd_code": int(driver[1]),
            "early_margin": early, "late_margin": late, "preamble": preamble - words.edge(request),
            "first_edge": first - words.edge(request), "opening": opened - words.edge(request),
            "rx_delay": rx_first - first}


def closing_margins(time, differential, rx_out, enq, gated, t_disable, period, vdd):
    """The gate's closing against the last strobe edge and the drivers turning off.

    The drivers turn off at the last rise of the pair difference through half
    its driven-low level, and the last strobe edge is the last falling zero
    crossing before that. close_early is taken at the gate's input, a dqs_rx
    delay after the pads, and close_late at the pads, which the gate's input
    follows later."""
    level = vdd / 2
    low = float(np.min(differential))
    if low > -0.05:
        raise RuntimeError(f"no driven-low strobe: the pair difference only reaches {low * 1e3:.1f} mV")
    rises = measure.crossings(time, differential, low / 2)
    if rises.size == 0:
        raise RuntimeError("the drivers never turn off")
    off = float(rises[-1])
    falls = measure.crossings(time, differential, 0.0, rising=False)
    falls = falls[falls < off]
    if falls.size == 0:
        raise RuntimeError("no strobe fall before the drivers turn off")
    last = float(falls[-1])
    if off - last < period:
        raise RuntimeError(f"postamble of {(off - last) * 1e9:.3f} ns is shorter than a period")
    rx_last = after(measure.crossings(time, rx_out, level, rising=False), last - 0.2 * period, "dqs_rx fall")
    closing = after(measure.crossings(time, enq, level, rising=False), t_disable, "gate closing")
    passed = measure.crossings(time, gated, level)
    return {"close_early": closing - rx_last, "close_late": off - closing, "last_edge": last,
            "drivers_off": off, "closing": closing, "late_edges": int(np.count_nonzero(passed > closing)),
            "gated_edges": int(passed.size)}


def gate_closing(rundir, corner, mode, gate_word, gate_delay, close_word, off_word, driver=None):
    """A transfer of one strobed word: the gate's opening and closing margins.

    dqs_en falls STROBE_WORD + 1 words after the request, gate_en at
    close_word and tx_en at off_word."""
    period = CK800[mode]
    vdd, _ = ngspice.corner_supplies(corner)
    rundir = ngspice.prepare(rundir, corner)
    if driver is None:
        found = codes.driver_codes(ngspice.prepare(rundir / "codes", corner), corner)
        driver = (found["pu_code"], found["pd_code"])
    words = Words(word_clock(rundir, corner, mode, vdd), 4 * period)
    request = -1
    ends = (STROBE_WORD + 1, close_word, off_word)
    stop = words.edge(request + off_word) + 4e-9 + 3 * period
    lines = margin_deck(corner, mode, vdd, words, request, gate_word, gate_delay, *driver, stop, ends)
    table = simulate("\n".join(lines) + "\n", rundir, "closing")
    time = table["time"]
    check_edges(wclk_edges(time, table["v(wclk)"], vdd, 2, period), words.edges, "closing deck")
    differential = table["v(b_dqs_t)"] - table["v(b_dqs_c)"]
    preamble, first = strobe_start(time, differential, words.edge(request + PREAMBLE_WORD), period)
    opened = opening_times(time, [table["v(b_rx_rst)"]], words.edge(request + gate_word) + LAUNCH, vdd)[0]
    rx_first = after(measure.crossings(time, table["v(b_dqs_rx)"], vdd / 2), first - 0.2 * period, "dqs_rx rise")
    early, late = margins(preamble, first, opened, rx_first - first, period)
    figures = closing_margins(time, differential, table["v(b_dqs_rx)"], table["v(xb_gate.enq)"], table["v(b_gated)"],
                              words.edge(request + close_word) + LAUNCH, period, vdd)
    for key in ("last_edge", "drivers_off", "closing"):
        figures[key] -= words.edge(request)
    return dict(figures, corner=corner, mode=mode, gate_word=gate_word, gate_delay=gate_delay,
                close_word=close_word, off_word=off_word, early_margin=early, late_margin=late)


def constants(rundir, mode, corners=("slow", "fast")):
    """The gate constant of a speed, chosen at typical from the gate table and
    one preamble run, then measured at its choice at typical and the corners."""
    rundir = pathlib.Path(rundir)
    word_period = 4 * CK800[mode]
    table = gate_table(rundir / "table_typical", "typical", mode)
    probe = gate_margin(rundir / "probe_typical", "typical", mode, *CONSTANTS[mode])
    word_edges = {word: word * word_period for word in range(1, STROBE_WORD + 1)}
    word, delay, early, late = choose_gate(table["open_offset"], word_edges, probe["preamble"],
                                           probe["first_edge"], probe["rx_delay"], CK800[mode])
    if not 0 < delay < 7:
        raise RuntimeError(f"gate_delay {delay} leaves no code on one side")
    results = {"typical": probe if (word, delay) == (probe["gate_word"], probe["gate_delay"]) else
               gate_margin(rundir / "typical", "typical", mode, word, delay)}
    for corner in corners:
        results[corner] = gate_margin(rundir / corner, corner, mode, word, delay)
    return {"mode": mode, "gate_word": word, "gate_delay": delay, "predicted_early": early,
            "predicted_late": late, "margins": results}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description="DQS gate table and preamble margins")
    parser.add_argument("what", choices=["table", "margin", "clearance", "closing", "constants"])
    parser.add_argument("--corner", default=None, choices=sorted(ngspice.CORNERS))
    parser.add_argument("--mode", default="full", choices=sorted(CK800))
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--word", type=int, default=None)
    parser.add_argument("--delay", type=int, default=None)
    parser.add_argument("--driver", type=int, nargs=2, default=None, help="pu_code pd_code")
    parser.add_argument("--close", type=int, nargs=2, default=(STROBE_WORD + 1, STROBE_WORD + 3),
                        help="words after the request at which gate_en and tx_en fall")
    args = parser.parse_args()
    corner = args.corner or ngspice.corner_name()
    start = cpu_seconds()
    if args.what == "table":
        result = gate_table(args.dir, corner, args.mode)
    elif args.what == "clearance":
        result = reset_clearance(args.dir, corner, args.mode)
    elif args.what == "constants":
        result = constants(args.dir, args.mode)
    elif args.what == "closing":
        word, delay = CONSTANTS[args.mode]
        result = gate_closing(args.dir, corner, args.mode, word, delay, *args.close, args.driver)
    else:
        word, delay = CONSTANTS[args.mode]
        word = word if args.word is None else args.word
        delay = delay if args.delay is None else args.delay
        result = gate_margin(args.dir, corner, args.mode, word, delay, args.driver)
    result["cpu_seconds"] = cpu_seconds() - start
    print(json.dumps(result, indent=1))
    found = result["margins"].values() if args.what == "constants" else [result] if args.what == "margin" else []
    if any(min(item["early_margin"], item["late_margin"]) < MARGIN_LIMIT for item in found):
        print(f"gate opening within {MARGIN_LIMIT * 1e9:.1f} ns of an end of the preamble", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
