"""One slice on transistors sending data and then in idle: the word clock, the pad and the supply currents.

The lane bench (benches/lane.py) runs the deck at each corner beside the lane deck, at the codes
that the logic found on the model.
"""
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402
import stimulus  # noqa: E402
from stimulus import Pwl  # noqa: E402

# word-clock edges of the transfer and of idle entry, counted from the first edge after reset
TX_ON_WORD = 0
FIRST_WORD = 2
DATA_WORDS = 5
# bits 48 to 79 of the lane's PRBS7 stream hold 16 ones, so the active window, bytes 1 to 4 of
# the transfer at the pad, draws the driver's current for ones and zeros alike
DATA_START = 40
POSTAMBLE_WORDS = 2
IDLE_WORD = FIRST_WORD + DATA_WORDS + POSTAMBLE_WORDS
# the preamplifier and dqs_rx stop and the pad settles before the idle window
SETTLE_WORDS = 1
IDLE_WORDS = 6
STEP = "25p"
PROBES = ["v(wclk)", "v(dq)", "i(vvdd_a)", "i(vvddq_a)"]
SUPPLIES = {"vdd": "i(vvdd_a)", "vddq": "i(vvddq_a)"}
# the pad swings about 200 mV into the partner's termination while the slice sends
ACTIVE_SWING = 0.05


def subckt_ports(text, name):
    """Port names of a subcircuit, from its .subckt line and continuations."""
    match = re.search(rf"^\.subckt\s+{name}\s+((?:.*\n\+.*)*.*)$", text, re.M | re.I)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    return match.group(1).replace("\n+", " ").split()


def slice_line(found, ports):
    """The whole slice as the logic sets it up to send: its own ODT off, the gate shut, the codes trained."""
    nets = {"dq": "dq", "dqs_t": "dqs_t", "dqs_c": "dqs_c", "ck800": "ck800", "rst": "rst", "wclk": "wclk",
            "tx_en": "tx_en", "dqs_en": "dqs_en", "rx_en": "rx_en", "gate_en": "tie0", "odt_en": "tie0",
            "cal": "tie0", "band": lane.tie(found.get("band", 0)), "rclk": "rclk", "cmp": "cmp",
            "vcc": "vdd_a", "vccq": "vddq_a", "vss": "0"}
    nets.update({f"d{i}": f"d{i}" for i in range(8)})
    nets.update({f"rxd{i}": f"rxd{i}" for i in range(8)})
    for key, prefix, width in (("pu", "pu", 7), ("pd", "pd", 7), ("vref", "vref", 5), ("gate_delay", "gd", 3)):
        nets.update({f"{prefix}{i}": lane.tie(b) for i, b in enumerate(lane.bits(found[key], width))})
    nets.update({f"u{i}": lane.tie(b) for i, b in enumerate(lane.thermometer(found["dly"]))})
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ValueError("slice ports without a net: " + " ".join(missing))
    return "xs " + " ".join(nets[port] for port in ports) + " slice"


def windows(timeline, lag):
    """(start, stop) of the active and the idle window, each whole word periods.

    lag runs from a word-clock edge to bit 0 of the byte set at it on the pad. The idle window
    starts half a word after an edge, so that no word-clock edge lies on its ends."""
    half = timeline.word / 2
    active = (timeline.edge(FIRST_WORD + 1) + lag, timeline.edge(FIRST_WORD + DATA_WORDS) + lag)
    start = IDLE_WORD + SETTLE_WORDS
    return {"active": active, "idle": (timeline.edge(start) + half, timeline.edge(start + IDLE_WORDS) + half)}


def schedule(timeline, data_bytes, vdd):
    """Logic inputs of one slice: a transfer as the logic sends it, then idle.

    tx_en rises a word ahead of the strobe preamble and falls after a postamble of two words.
    rx_en is high from reset, as the logic leaves it, and falls with tx_en."""
    waves = {name: Pwl(vdd) for name in ["tx_en", "dqs_en"] + [f"d{i}" for i in range(8)]}
    waves["rx_en"] = Pwl(vdd, initial=1)
    waves["rst"] = Pwl(vdd, initial=1)
    waves["rst"].set(stimulus.RESET_RELEASE, 0)
    last = FIRST_WORD + len(data_bytes)
    waves["tx_en"].set(timeline.launch(TX_ON_WORD), 1)
    waves["dqs_en"].set(timeline.launch(FIRST_WORD - 1), 1)
    for j, byte in enumerate(data_bytes):
        for i, bit in enumerate(lane.bits(byte, 8)):
            waves[f"d{i}"].set(timeline.launch(FIRST_WORD + j), bit)
    waves["dqs_en"].set(timeline.launch(last), 0)
    waves["tx_en"].set(timeline.launch(last + POSTAMBLE_WORDS), 0)
    waves["rx_en"].set(timeline.launch(IDLE_WORD), 0)
    return waves


def data_bytes():
    stream = measure.prbs7(DATA_START + 8 * DATA_WORDS, measure.SEED_DQ)[DATA_START:]
    return [int("".join(str(b) for b in stream[8 * j:8 * j + 8][::-1]), 2) for j in range(DATA_WORDS)]


def deck(corner, found, vdd, stop):
    timeline = lane.Timeline(found["wclk"], 4 * found["ck800"])
    lines = stimulus.header_lines(f"* souva idle, {corner}", found["ck800"], lane.OPTIONS)
    lines += [f".include {lane.SLICE}", f".include {lane.PACKAGE}", "", "* supplies of the ip, the partner's apart"]
    lines += [stimulus.supply(f"v{supply}_{side}", f"{supply}_{side}", supply)
              for side in ("a", "x") for supply in ("vdd", "vddq")]
    lines += ["", "* logic inputs"] + stimulus.source_lines(schedule(timeline, data_bytes(), vdd))

    lines += ["", "* the slice"]
    lines.append(slice_line(found, subckt_ports(lane.SLICE.read_text(), "slice")))
    lines.append(".ic " + " ".join(f"v(xs.xtx.xser.{node})={level * vdd}"
                                   for node, level in blocks.DIVIDER_STATES[0].items()))
    lines.append("cl_wclk wclk 0 20f")
    lines += [f"cl_rxd{i} rxd{i} 0 5f" for i in range(8)]
    lines += ["cl_rclk rclk 0 10f", "cl_cmp cmp 0 5f"]

    lines += ["", "* packages and the partner's terminated pads, without the channel"]
    for pin in ("dq", "dqs_t", "dqs_c"):
        lines.append(f"xpk_a_{pin} {pin} ball_{pin} 0 package")
        lines.append(f"xpk_b_{pin} far_{pin} ball_{pin} 0 package")
        lines.append(f"xodt_{pin} far_{pin} tie1 0 odt")
    lines.append("xfar_pads far_dq far_dqs_t far_dqs_c vdd_x vddq_x 0 slice_pads")
    lines.append("")
    lines += stimulus.control_lines(stop, "idle.txt", PROBES, STEP)
    return "\n".join(lines) + "\n"


def mean(time, values, start, stop):
    """Mean of a piecewise-linear waveform over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def currents(table, window):
    """Mean current drawn from each supply of the ip over the window, and their sum (amperes).

    An ngspice source's current is negative while it delivers."""
    drawn = {name: -mean(table["time"], table[probe], *window) for name, probe in SUPPLIES.items()}
    return drawn | {"sum": sum(drawn.values())}


def excursion(table, name, window):
    inside = (table["time"] >= window[0]) & (table["time"] <= window[1])
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples of {name} in the window")
    return float(np.ptp(table[name][inside]))


def wclk_edges(table, vdd, window):
    rising = measure.crossings(table["time"], table["v(wclk)"], vdd / 2)
    return int(np.count_nonzero((rising >= window[0]) & (rising < window[1])))


def figures(table, vdd, period, spans):
    """The deck's figures by their printed names, in their printed units.

    period is ck800's, spans windows' result."""
    for probe in PROBES:
        if probe not in table:
            raise KeyError(f"the idle run has no {probe}")
    active, idle = spans["active"], spans["idle"]
    swing = excursion(table, "v(dq)", active)
    if swing < ACTIVE_SWING:
        raise RuntimeError(f"dq moves {swing * 1e3:.1f} mV while the slice sends, so it carries no data")
    result = {"idle_wclk_edges": wclk_edges(table, vdd, idle),
              "idle_wclk_expected": int(round((idle[1] - idle[0]) / (4 * period))),
              "idle_dq_mv": round(excursion(table, "v(dq)", idle) * 1e3, 2)}
    for mode, window in (("idle", idle), ("active", active)):
        drawn = currents(table, window)
        result[f"{mode}_current_ua"] = round(drawn["sum"] * 1e6, 1)
        for supply in SUPPLIES:
            result[f"{mode}_{supply}_current_ua"] = round(drawn[supply] * 1e6, 1)
    return result


def run(corner, vdd, found, rundir):
    """The idle deck at the trained codes; returns its figures."""
    rundir = ngspice.prepare(rundir, corner)
    spans = windows(lane.Timeline(found["wclk"], 4 * found["ck800"]), found["launch"] + found["pad_delay"])
    table = stimulus.simulate(deck(corner, found, vdd, spans["idle"][1] + stimulus.LAUNCH), rundir, "idle")
    return figures(table, vdd, found["ck800"], spans)
