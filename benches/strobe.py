#!/usr/bin/env python3
"""DQS strobe delay from slice B's pads to the slicer clock at every delay code, both bands."""
import argparse
import concurrent.futures
import json
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngspice  # noqa: E402
import stimulus  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

CODES = 128
BANDS = (0, 1)
NAMES = {0: "full", 1: "half"}
PERIOD = {0: 1.25e-9, 1: 2.5e-9}
STEP = "10p"
# The lane-driven path deck sets the table's end-to-end delay. With the drawn receiver on the
# clock lines, a 10 ps step reads 1.7 to 2.0 ps late at slow against a 5 ps step, so the
# full band, where the lane trains, is anchored at 5 ps. The half band keeps 10 ps.
PATH_STEP = {0: "5p", 1: "10p"}
CHECK_STEP = "5p"
PAD_EDGE = 80e-12
CODE_EDGE = 100e-12
CODE_OHM = 1000
# ser8's output into each predriver
DRIVE_EDGE = 60e-12
DRIVE_OHM = 100
RAMP = 1e-9
GATE_ON = 2e-9
# The gate takes gate_en on the next falling edge of wclk and opens about 5 ns (full band)
# and 10 ns (half band) after GATE_ON. These are the predriver inputs' first edges, and the
# driver and channel add about 1.2 ns to the pads.
FIRST_EDGE = {0: 8e-9, 1: 13e-9}
# ser8's word clock follows its ck800 rising edges by about this much
WCLK_LAG = 0.3e-9
PERIODS = 5
# periods of each path block left out of its means: the line's and the channel's start from rest
START_PERIODS = 2
WARMUP = 3
# long enough for the line to empty at code 0 and to switch every unit at once: the whole
# path at code 127 takes up to 5.3 ns in the full band and 7.9 ns in the half band (slow),
# and the driver and channel 1.2 ns more
PAUSE = {0: 8e-9, 1: 11e-9}
SWITCH_LEAD = 2e-9
TAIL = 1.5e-9
# DQ carries the lane's PRBS7 from DQ_START to the deck's end, so that its edges reach the
# slicer input with the lane's intersymbol interference
DQ_START = 3e-9
# the VREF code that training finds at typical and slow (6 at fast)
VREF_CODE = 7
# a unit switches late in its node's low phase, and only while the node is this close to its rail
SWITCH_PHASE = 0.8
QUIET = 0.25
# The path deck's end-to-end delay less the line sweep's, at codes 0 and 127, is the table's
# correction. Its change from one end to the other is the sweep's error along the line
# (time step, start-up plate levels, the gate-like driver), 25.1 ps at slow in the half
# band, and is held to this.
SPREAD_LIMIT = 50e-12
SETTLED = 5e-12
# The line sweep of a band runs as this many code ranges side by side. Each range repeats
# WARMUP periods and the tail, about a quarter of a 32-code range's time in the full band.
SWEEP_RANGES = 4
# the lead byte's strobe edges come ahead of the first data bit
LEAD_BITS = 8
# strobe edges of the path deck whose windows close inside its PERIODS periods
PULSE_EDGES = 2 * PERIODS - 1
UNIT = re.compile(r"^XCU(\d+)\s+(s\d+)\s", re.M | re.I)
PLATE = re.compile(r"^XC\w*\s+(s\d+)\s+(\w+)\s+cap_cmim", re.M | re.I)
SUBCKT = re.compile(r"^\.subckt\s+dly\s.*?^\.ends", re.M | re.S | re.I)


def thermometer_line(units, count):
    return [f"+ {' '.join(units[i:i + 16])}" for i in range(0, count, 16)]


def dly_units(cells):
    """Unit index to stage node, and the stage nodes in chain order, from the dly subcircuit."""
    match = SUBCKT.search(cells)
    if not match:
        raise ValueError("no dly subcircuit in the netlist")
    nodes = {int(k): node.lower() for k, node in UNIT.findall(match.group(0))}
    if sorted(nodes) != list(range(CODES)):
        raise ValueError(f"dly has units {len(nodes)}, expected {CODES}")
    order = sorted(set(nodes.values()), key=lambda name: int(name[1:]))
    return nodes, order


def plate_levels(cells, vdd):
    """Idle level of every switched capacitor's far plate: its stage node's own level.

    An off plate floats and leaks to the supply of its switch, which is the level
    its node idles at. The operating point would otherwise leave it wherever the
    simulator's shunt resistors put it."""
    match = SUBCKT.search(cells)
    if not match:
        raise ValueError("no dly subcircuit in the netlist")
    plates = PLATE.findall(match.group(0))
    if len(plates) < CODES:
        raise ValueError(f"dly has {len(plates)} switched capacitors, expected at least {CODES}")
    return {plate.lower(): (vdd if int(node[1:]) % 2 else 0.0) for node, plate in plates}


def crossings(time, values, level, rising):
    above = values >= level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return time[index] + (level - values[index]) / (values[index + 1] - values[index]) * (
        time[index + 1] - time[index])


def read_waves(path, names):
    """Columns of an ngspice wrdata file (one scale) as a dict of arrays."""
    path = pathlib.Path(path)
    if not path.exists():
        raise RuntimeError(f"no waveform file {path}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) + 1 or data.shape[0] < 10:
        raise RuntimeError(f"waveform file {path} has shape {data.shape}, expected {len(names) + 1} columns")
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"waveform file {path} holds a value that is not a number")
    waves = {"time": data[:, 0]}
    waves.update({name: data[:, i + 1] for i, name in enumerate(names)})
    return waves


def pair_edges(starts, ends, count):
    """Delay from each of the first count start edges to its own end edge.

    The line is idle before the first start edge, so edges pair in order."""
    if starts.size < count:
        raise RuntimeError(f"{starts.size} input edges, expected {count}")
    ends = ends[ends > starts[0]]
    if ends.size < count:
        raise RuntimeError(f"{ends.size} output edges for {count} input edges")
    delays = ends[:count] - starts[:count]
    if np.any(delays <= 0):
        raise RuntimeError("an output edge comes before its input edge")
    return delays


def drive_sources(band, times, high):
    """Inputs of slice A's two strobe predrivers: dqs low, then strobe periods at the given times."""
    period = PERIOD[band]
    true, comp = [(0.0, 0.0)], [(0.0, 0.0), (RAMP, high)]
    for start in times:
        for k in range(PERIODS):
            for offset, level in ((0.0, 1.0), (period / 2, 0.0)):
                t = start + k * period + offset
                true += [(t - DRIVE_EDGE / 2, (1.0 - level) * high), (t + DRIVE_EDGE / 2, level * high)]
                comp += [(t - DRIVE_EDGE / 2, level * high), (t + DRIVE_EDGE / 2, (1.0 - level) * high)]

    def text(points):
        return " ".join(f"{t:.5e} {level:.4g}" for t, level in points)
    return text(true), text(comp)


def data_source(band, stop, high, start=DQ_START):
    """Input of slice A's DQ predriver: PRBS7 at the band's UI from start until a UI before
    stop. Returns the source and the bit changes as (source time, rising)."""
    ui = PERIOD[band] / 2
    count = int((stop - start) / ui) - 1
    stream = measure.prbs7(count, measure.SEED_DQ)
    points, changes, level = [(0.0, 0.0)], [], 0
    for index, bit in enumerate(stream):
        if bit != level:
            t = start + index * ui
            points += [(t - DRIVE_EDGE / 2, level * high), (t + DRIVE_EDGE / 2, bit * high)]
            changes.append((t, bool(bit)))
            level = bit
    return " ".join(f"{t:.5e} {value:.4g}" for t, value in points), changes


def bits(value, width):
    return [(int(value) >> i) & 1 for i in range(width)]


# deck names of the path deck's probes, and the names that the measurements read
PATH_PROBES = {"v(dqs_t)": "v(dqs_t)", "v(dqs_c)": "v(dqs_c)", "v(xb.dqs_rx)": "v(rx_out)",
               "v(xb.dqs_gated)": "v(gated)", "v(xb.clk_r)": "v(clk_r)", "v(xb.clk_f)": "v(clk_f)", "v(dq)": "v(dq)",
               "v(xb.vref)": "v(vref)", "v(xb.xrxfe.pre_p)": "v(xrx.pre_p)", "v(xb.xrxfe.pre_n)": "v(xrx.pre_n)"}


def enable_lines(band, vdd, lane):
    """ck800, the enables of slice A's drivers and of slice B's receiver and gate, and the
    gate code: from the start, or at the lane's own times when lane gives them."""
    period = PERIOD[band]
    if lane is None:
        # wclk falls on the first ck800 edge after gate_en rises
        fall = np.ceil(GATE_ON / period) * period + WCLK_LAG
        return ({"tx_en": "tie1", "rx_en": "tie1", "gate_delay": "tie0 tie0 tie0"}, [
            f"vck ck 0 pulse(0 {{vdd}} 0 40p 40p {period / 2 - 40e-12:.4e} {period:.4e})",
            "rck ck ck800 100",
            f"vwclk wclk_s 0 pulse({{vdd}} 0 {fall:.4e} 40p 40p {2 * period - 40e-12:.4e} {4 * period:.4e})",
            "rwclk wclk_s wclk 100",
            f"vgate gate_src 0 pwl(0 0 {GATE_ON:g} 0 {GATE_ON + 50e-12:g} {{vdd}})",
            "rgate gate_src gate_en 100"])
    if not lane["rx_en"] < lane["first_edge"] or not lane["tx_en"] < lane["first_edge"]:
        raise ValueError("the lane's receiver and drivers must be on before its first strobe edge")
    waves = {name: stimulus.Pwl(vdd) for name in ("tx_en", "rx_en", "gate_en")}
    for name, wave in waves.items():
        wave.set(lane[name], 1)
    gate_delay = " ".join("tie1" if b else "tie0" for b in bits(lane["gate_delay"], 3))
    word = 4 * period
    rise = lane["wclk"] - stimulus.EDGE / 2
    if rise < 0:
        raise ValueError("the lane's first word-clock edge comes before the deck starts")
    return ({"tx_en": "tx_en", "rx_en": "rx_en", "gate_delay": gate_delay},
            ["* the lane's ck800, word clock and enables, so that the strobe idles and starts as in the lane",
             *stimulus.clock_lines(period),
             f"vwclk wclk_s 0 pulse(0 {{vdd}} {rise:.5e} {stimulus.EDGE:.3e} {stimulus.EDGE:.3e} "
             f"{word / 2 - stimulus.EDGE:.5e} {word:.5e})",
             f"rwclk wclk_s wclk {stimulus.SOURCE_OHM}",
             *stimulus.source_lines(waves)])


def path_deck(band, vdd, nodes, drive, codes=(0, CODES - 1), step=None, lane=None):
    """Slice A's strobe and data drivers at the calibrated codes, through packages and channel,
    into slice B's whole receive half, at each code in turn.

    drive is the (pull-up, pull-down) code pair. Each code gets PERIODS strobe periods and a
    pause; the delay units of the next code switch on during the pause. DQ carries PRBS7 on
    the strobe's bit grid from FIRST_EDGE - DQ_START before the first strobe edge, for the
    data's delay from the pad to the slicer input. lane, when given, holds the times at which
    the lane raises tx_en, rx_en and gate_en, its gate code and its first strobe edge at the
    predriver inputs (first_edge), and the deck then idles as the lane does until that edge."""
    step = step or PATH_STEP[band]
    period = PERIOD[band]
    if list(codes) != sorted(codes) or not all(0 <= code < CODES for code in codes):
        raise ValueError(f"path codes {codes} must rise within 0 to {CODES - 1}")
    first = FIRST_EDGE[band] if lane is None else lane["first_edge"]
    starts = [first + k * (PERIODS * period + PAUSE[band]) for k in range(len(codes))]
    stop = starts[-1] + PERIODS * period + PAUSE[band]
    ports, enables = enable_lines(band, vdd, lane)
    true, comp = drive_sources(band, starts, vdd)
    data, changes = data_source(band, stop, vdd, first - FIRST_EDGE[band] + DQ_START)
    pu, pd = bits(drive[0], 7), bits(drive[1], 7)
    ties = " ".join(("tie1" if b else "tie0") for b in pu + pd)
    legs = lambda side: " ".join(f"{side}_{g}" for g in ["gu"] + [f"gu{k}" for k in range(7)]
                                 + ["gd"] + [f"gd{k}" for k in range(7)])
    units = " ".join(f"u{i}" for i in range(CODES))
    lines = [
        f"strobe path, band {band}, codes {' '.join(str(c) for c in codes)}",
        ".include header.spice",
        ".include cells.spice",
        f".include {ROOT / 'circuits' / 'slice.spice'}",
        "* the delay line's switched capacitors float at dc; KLU reads the same delays to 0.01 ps",
        "* in 10 to 15 % less time",
        ".option rshunt=1e12 klu",
        "* no operating point is found for the gate at the fast corner, so the supplies ramp from zero",
        f"vcore vcore 0 pwl(0 0 {RAMP:g} {{vdd}})",
        f"vio vio 0 pwl(0 0 {RAMP:g} {{vddq}})",
        f"vtie1 tie1s 0 pwl(0 0 {RAMP:g} {{vdd}})",
        "rtie1 tie1s tie1 100",
        "rtie0 tie0 0 100",
        *enables,
        "",
        "* slice a's predrivers and drivers at the calibrated codes, fed as ser8 feeds them",
        f"vst st_s 0 pwl({true})",
        f"vsc sc_s 0 pwl({comp})",
        f"vsd sd_s 0 pwl({data})",
        f"rst st_s ser_t {DRIVE_OHM}",
        f"rsc sc_s ser_c {DRIVE_OHM}",
        f"rsd sd_s ser_d {DRIVE_OHM}",
        *[f"xpre_{pin} ser_{pin} {ports['tx_en']} {ties} {legs(pin)} vcore 0 predrv" for pin in ("t", "c", "d")],
        f"xdrv_t a_t {legs('t')} vio 0 drv",
        f"xdrv_c a_c {legs('c')} vio 0 drv",
        f"xdrv_d a_d {legs('d')} vio 0 drv",
        "xpads_a a_d a_t a_c vcore vio 0 slice_pads",
        "xodt_at a_t tie0 0 odt",
        "xodt_ac a_c tie0 0 odt",
        "xodt_ad a_d tie0 0 odt",
        "",
        "* packages and channels; the data line's neighbours idle behind 50 ohm",
        f".include {ROOT / 'benches' / 'package.spice'}",
        f".include {ROOT / 'benches' / 'channel.spice'}",
        "xpkg_at a_t ca_t 0 package",
        "xpkg_ac a_c ca_c 0 package",
        "xpkg_ad a_d ca_d 0 package",
        "xch_dqs ca_t ca_c cb_t cb_c 0 channel_dqs",
        "xch_dq ca_n1 ca_d ca_n2 cb_n1 cb_d cb_n2 0 channel_dq",
        "xpkg_bt dqs_t cb_t 0 package",
        "xpkg_bc dqs_c cb_c 0 package",
        "xpkg_bd dq cb_d 0 package",
    ]
    for side in ("n1", "n2"):
        lines += [f"rn_a_{side} a_{side} 0 50", f"xpkg_a_{side} a_{side} ca_{side} 0 package",
                  f"xpkg_b_{side} b_{side} cb_{side} 0 package", f"xpad_a_{side} a_{side} vcore vio 0 pad",
                  f"xpad_b_{side} b_{side} vcore vio 0 pad", f"xodt_b_{side} b_{side} tie1 0 odt"]
    vref = " ".join("tie1" if b else "tie0" for b in bits(VREF_CODE, 5))
    off = " ".join(["tie0"] * 16)
    lines += [
        "",
        "* slice b: pads, idle drivers and the whole receive half, so that clkbuf drives both",
        "* slicers, rx_div and both deser4 with their wires",
        "xpads_b dq dqs_t dqs_c vcore vio 0 slice_pads",
        *[f"xdrv_b_{pin} {pin} {off} vio 0 drv" for pin in ("dq", "dqs_t", "dqs_c")],
        f"xb dq dqs_t dqs_c ck800 wclk tie1 {vref} {ports['rx_en']} gate_en {ports['gate_delay']} band tie0",
        *thermometer_line(units.split(), CODES),
        "+ " + " ".join(f"rxd{i}" for i in range(8)) + " rclk q_r vcore vio 0 slice_rx",
        *[f"cl_rxd{i} rxd{i} 0 5f" for i in range(8)],
        "cl_rclk rclk 0 10f",
        "cl_q_r q_r 0 5f",
        f"vband band 0 {{{band}*vdd}}",
    ]
    for unit in range(CODES):
        on = [k for k, code in enumerate(codes) if unit < code]
        if not on:
            lines.append(f"vu{unit} u{unit} 0 0")
        elif on[0] == 0:
            lines.append(f"vu{unit} u{unit} 0 pwl(0 0 {RAMP:g} {{vdd}})")
        else:
            at = starts[on[0]] - SWITCH_LEAD
            lines.append(f"vu{unit} u{unit} 0 pwl(0 0 {at:.5e} 0 {at + CODE_EDGE:.5e} {{vdd}})")
    deck_probes = list(PATH_PROBES) + [f"v(xb.xdly.{node})" for node in nodes]
    names = list(PATH_PROBES.values()) + [f"v(xdly.{node})" for node in nodes]
    lines += [
        f".tran {step} {stop:.5e} uic",
        ".control",
        "* only the probes are kept: the whole line's vectors would take 0.4 GB",
        "save " + " ".join(deck_probes),
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata path_b{band}.txt " + " ".join(deck_probes),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), starts, names, changes


def measure_path(waves, band, vdd, starts, nodes, codes=(0, CODES - 1)):
    """Pad to dqs_rx's output, pad to gated strobe, gated strobe to clk_r and to every loaded
    node, per edge and code."""
    period = PERIOD[band]
    time = waves["time"]
    differential = waves["v(dqs_t)"] - waves["v(dqs_c)"]
    result = {}
    for label, start in zip(codes, starts):
        window = (time > start - period / 4) & (time < start + PERIODS * period + PAUSE[band] - 1e-9)
        t, diff, gated, clk = time[window], differential[window], waves["v(gated)"][window], waves["v(clk_r)"][window]
        received = waves["v(rx_out)"][window]
        entry = {}
        for edge, rising in (("rise", True), ("fall", False)):
            pads = crossings(t, diff, 0.0, rising)
            pads = pads[pads > start - period / 4]
            to_rx = pair_edges(pads, crossings(t, received, vdd / 2, rising), PERIODS)
            gates = crossings(t, gated, vdd / 2, rising)
            clocks = crossings(t, clk, vdd / 2, rising)
            to_gate = pair_edges(pads, gates, PERIODS)
            if np.any(to_gate > period / 2):
                raise RuntimeError(f"band {band}: gated strobe more than half a period after the pads, "
                                   "or the gate was not open")
            inputs = pads[:PERIODS] + to_gate
            to_clock = pair_edges(inputs, clocks, PERIODS)
            settled = slice(START_PERIODS, None)
            entry[edge] = {"to_rx": float(np.mean(to_rx[settled])), "to_gate": float(np.mean(to_gate[settled])),
                           "to_clock": float(np.mean(to_clock[settled]))}
            if np.ptp(to_gate[settled]) > SETTLED or np.ptp(to_clock[settled]) > SETTLED:
                raise RuntimeError(f"band {band} code {label}: strobe path not settled after one period")
        inputs = crossings(t, gated, vdd / 2, True)
        inputs = inputs[inputs > start - period / 4]
        entry["nodes"] = {}
        for node in nodes:
            values = waves[f"v(xdly.{node})"][window]
            # odd stage nodes invert the strobe
            rising = int(node[1:]) % 2 == 0
            entry["nodes"][node] = float(np.mean(pair_edges(inputs, crossings(t, values, vdd / 2, rising),
                                                            PERIODS)[START_PERIODS:]))
        result[label] = entry
    return result


def data_crossings(waves, changes, ui):
    """The first DQ change's latency from its source to the pad's crossing of VREF, and every
    later change's crossings of VREF at the pad and of zero at the slicer input, each from
    its source time plus that latency.

    changes holds (source time, rising). The first change follows a quiet line longer than
    any run of PRBS7, so it gives the latency and is left out of the crossings."""
    time = waves["time"]
    pad = waves["v(dq)"] - waves["v(vref)"]
    pre = waves["v(xrx.pre_p)"] - waves["v(xrx.pre_n)"]
    if len(changes) < 3:
        raise RuntimeError(f"the path run has {len(changes)} dq edges, too few for a spread")
    first_at, first_rising = changes[0]
    first = [t for t in crossings(time, pad, 0.0, first_rising) if t > first_at]
    if not first:
        raise RuntimeError("the dq pad never crosses VREF after its first edge")
    latency = first[0] - first_at
    pads, slicers = [], []
    for at, rising in changes[1:]:
        expected = at + latency
        found = [t for t in crossings(time, pad, 0.0, rising) if abs(t - expected) < ui / 2]
        if not found:
            raise RuntimeError(f"the dq pad does not cross VREF within half a UI of {expected * 1e9:.3f} ns")
        # a pad that wavers about VREF is taken at its last crossing
        follow = [t for t in crossings(time, pre, 0.0, rising) if found[-1] - ui / 4 < t < found[-1] + ui / 2]
        if not follow:
            raise RuntimeError(f"the preamplifier does not follow the dq edge at {found[-1] * 1e9:.3f} ns")
        pads.append(found[-1] - expected)
        slicers.append(follow[0] - expected)
    return latency, pads, slicers


def measure_data(waves, changes, ui):
    """DQ delay from the pad to the slicer input: the shift of the middle of the spread of
    every edge's crossing, the pad's of VREF and the preamplifier output's of zero.

    The eye's middle lies half a UI from the middle of the transitions around it, so this is
    the eye middle's own delay, and it serves both edges."""
    _, pads, slicers = data_crossings(waves, changes, ui)
    delay = float((max(slicers) + min(slicers) - max(pads) - min(pads)) / 2)
    return {"dq_delay_rise": delay, "dq_delay_fall": delay}


def data_boundary(waves, changes, ui):
    """Time from the start of a DQ bit at the predriver input to its start at the slicer
    input, the middle of the spread of the slicer input's crossings."""
    latency, _, slicers = data_crossings(waves, changes, ui)
    return float(latency + (max(slicers) + min(slicers)) / 2)


def pulse_windows(waves, period, vdd, start, count=PULSE_EDGES):
    """clk_r's crossing and the slicer's evaluation window of each of the first count strobe
    edges after start, the first rising edge at the predriver inputs.

    Edge 0 is the first rising edge. An even edge raises clk_r, and the rise slicer, whose
    clock input is clk_f, evaluates while clk_f is low; an odd edge lowers clk_r, and the
    fall slicer evaluates while clk_r is low. A window runs from its clock input's falling
    crossing of vdd/2 to the next rising one."""
    time = waves["time"]
    level = vdd / 2
    differential = waves["v(dqs_t)"] - waves["v(dqs_c)"]
    pads = np.sort(np.concatenate([crossings(time, differential, 0.0, rising) for rising in (True, False)]))
    pads = pads[pads > start - period / 4]
    clock = {}
    for name in ("clk_r", "clk_f"):
        clock[name] = {rising: crossings(time, waves[f"v({name})"], level, rising) for rising in (True, False)}
    rises = clock["clk_r"][True][clock["clk_r"][True] > start]
    if rises.size == 0:
        raise RuntimeError("clk_r never rises after the first strobe edge")
    falls = clock["clk_r"][False][clock["clk_r"][False] > rises[0]]
    edges, windows = [], []
    for j in range(count):
        own = rises if j % 2 == 0 else falls
        if own.size <= j // 2 or pads.size <= j:
            raise RuntimeError(f"strobe edge {j + 1} is missing at the pads or at clk_r")
        edge = float(own[j // 2])
        # the rise slicer's clock input clk_f falls as clk_r rises
        name = "clk_f" if j % 2 == 0 else "clk_r"
        opens = clock[name][False]
        opened = opens[np.argmin(np.abs(opens - edge))] if opens.size else np.inf
        if abs(opened - edge) > period / 4:
            raise RuntimeError(f"{name} does not fall with clk_r's crossing of strobe edge {j + 1}")
        closes = clock[name][True][clock[name][True] > opened]
        if closes.size == 0:
            raise RuntimeError(f"the window of strobe edge {j + 1} never closes")
        edges.append(edge)
        windows.append(float(closes[0] - opened))
    # a pulse lost in the line would pair each later clock edge with a strobe edge a period early
    delays = np.asarray(edges) - pads[:count]
    if np.any(delays <= 0) or np.ptp(delays) > period / 2:
        raise RuntimeError("the first strobe edges do not reach clk_r in order")
    return {"edges": edges, "windows": windows}


def first_pulses(waves, band, vdd, start, changes):
    """The first strobe edges' clock crossings and windows (pulse_windows), and the start of the
    first data bit after the lead byte at the slicer input, DQ being sent in step with the
    strobe from LEAD_BITS before it."""
    ui = PERIOD[band] / 2
    found = pulse_windows(waves, PERIOD[band], vdd, start)
    found["first_bit"] = start + LEAD_BITS * ui + data_boundary(waves, changes, ui)
    found["ui"] = ui
    return found


def first_pulse(pulses, aperture, resolve):
    """The strobe edge that samples the first data bit after the lead byte, counted from 1 at
    the first rising edge, its slicer's evaluation window, the window less the slicer's
    resolve time, and the lead byte's first window.

    pulses is first_pulses' result and aperture each slicer's (rise, fall). An edge decides
    at clk_r's crossing plus its slicer's aperture, the rise slicer's on rising edges."""
    if not (resolve > 0 and all(np.isfinite([resolve, aperture["rise"], aperture["fall"]]))):
        raise ValueError("the resolve time and the apertures must be finite and the resolve time positive")
    start, ui = pulses["first_bit"], pulses["ui"]
    for j, edge in enumerate(pulses["edges"]):
        decision = edge + aperture["rise" if j % 2 == 0 else "fall"]
        if start <= decision < start + ui:
            window = pulses["windows"][j]
            return {"edge": j + 1, "window": window, "margin": window - resolve, "lead_window": pulses["windows"][0]}
    raise RuntimeError("no strobe edge of the path deck decides inside the first data bit")


def switch_times(band, first, last, path, unit_nodes, order):
    """Time after its period's rising input edge at which each unit from first to last-1 switches on.

    A unit switches while the strobe's low phase passes its node, so that the
    edges of the code before have left the node and those of the next have not
    arrived. The node's delay is interpolated between codes 0 and 127 by the
    units already on at or before it."""
    period = PERIOD[band]
    position = {node: i for i, node in enumerate(order)}
    times = {}
    for code in range(first, last):
        node = unit_nodes[code]
        before = [k for k in range(CODES - 1) if position[unit_nodes[k]] <= position[node]]
        share = sum(1 for k in before if k < code) / max(len(before), 1)
        delay = path[0]["nodes"][node] + share * (path[CODES - 1]["nodes"][node] - path[0]["nodes"][node])
        times[code] = SWITCH_PHASE * period + delay - CODE_EDGE / 2
    return times


def sweep_deck(band, vdd, first, last, times, stop_delay, nodes, plates):
    """dly and clkbuf from a gate-like driver, one code a strobe period from first to last-1."""
    period = PERIOD[band]
    start = 1e-9
    origin = start + WARMUP * period
    stop = origin + (last - first) * period + stop_delay + TAIL
    units = [f"u{i}" for i in range(CODES)]
    lines = [
        f"dly and clkbuf code sweep, band {band}, codes {first} to {last - 1}",
        ".include header.spice",
        ".include cells.spice",
        "* the delay line's switched capacitors float at dc",
        ".option rshunt=1e12 klu",
        "vcore vcore 0 {vdd}",
        "",
        "* the gate's last two stages",
        f"vstrobe src 0 pulse(0 {{vdd}} {start:.4e} {PAD_EDGE:.3e} {PAD_EDGE:.3e} {period / 2 - PAD_EDGE:.4e} {period:.4e})",
        "rstrobe src dqs 100",
        "XMPD dqsb dqs vcore vcore sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u",
        "XMND dqsb dqs 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u",
        "XMPO1 po 0 vcore vcore sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u",
        "XMPO2 in dqsb po vcore sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u",
        "XMNO1 in dqsb 0 0 sg13_lv_nmos w=1.25u l=0.13u ad=0.425p as=0.425p pd=3.18u ps=3.18u",
        "XMNO2 in 0 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u",
        "cw_in in 0 2f",
        "",
        "xdly in delayed band",
        *thermometer_line(units, CODES),
        "+ vcore 0 dly",
        "xbuf delayed 0 0 clk_r clk_f vcore 0 clkbuf",
        "cr clk_r 0 30f",
        "cf clk_f 0 30f",
        f"vband band 0 {{{band}*vdd}}",
        "",
        "* thermometer code from the logic's flops",
    ]
    for code in range(CODES):
        if code < first:
            lines.append(f"vu{code} u{code}s 0 {{vdd}}")
        elif code < last - 1:
            at = origin + (code - first) * period + times[code]
            lines.append(f"vu{code} u{code}s 0 pwl(0 0 {at:.5e} 0 {at + CODE_EDGE:.5e} {{vdd}})")
        else:
            lines.append(f"vu{code} u{code}s 0 0")
        lines.append(f"ru{code} u{code}s u{code} {CODE_OHM}")
    probes = ["v(in)", "v(clk_r)"] + [f"v(xdly.{node})" for node in nodes]
    lines += ["", "* floating plates at their idle levels"]
    lines += [f".ic v(xdly.{plate})={level:g}" for plate, level in sorted(plates.items())]
    lines += [
        f".tran {STEP} {stop:.5e}",
        ".control",
        "* only the probes are kept: the whole line's vectors would take 0.4 GB",
        "save " + " ".join(probes),
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata sweep_b{band}_c{first}.txt " + " ".join(probes),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), origin, probes


def measure_sweep(waves, band, vdd, first, last, origin, times, unit_nodes):
    """Rise and fall delay of every code from first to last-1, after a check of each switching unit."""
    period = PERIOD[band]
    time = waves["time"]
    total = WARMUP + last - first
    delays = {}
    for edge, rising in (("rise", True), ("fall", False)):
        inputs = crossings(time, waves["v(in)"], vdd / 2, rising)
        outputs = crossings(time, waves["v(clk_r)"], vdd / 2, rising)
        delays[edge] = pair_edges(inputs, outputs, total)[WARMUP:]
    for code in range(first, last - 1):
        node = unit_nodes[code]
        at = origin + (code - first) * period + times[code]
        window = (time >= at - 20e-12) & (time <= at + CODE_EDGE + 20e-12)
        values = waves[f"v(xdly.{node})"][window]
        rail = vdd if int(node[1:]) % 2 else 0.0
        if values.size == 0 or np.max(np.abs(values - rail)) > QUIET * vdd:
            raise RuntimeError(f"band {band}: unit {code} switched while {node} was moving")
    return delays


def figures(rise, fall):
    """Step, range, monotonicity and rise-to-fall figures of complete tables (seconds)."""
    for table in (rise, fall):
        if len(table) != len(BANDS) or any(len(row) != CODES for row in table):
            raise ValueError("a strobe table needs 128 codes in each of two bands")
        if not np.all(np.isfinite(np.asarray(table, dtype=float))):
            raise ValueError("a strobe table holds a value that is not a number")
    result = {"nonmonotonic_steps": 0, "rise_fall_max": []}
    for band in BANDS:
        steps, spans = [], []
        for table in (rise, fall):
            delays = np.asarray(table[band], dtype=float)
            steps.append(np.diff(delays))
            spans.append(delays[-1] - delays[0])
        steps = np.concatenate(steps)
        result["nonmonotonic_steps"] += int(np.sum(steps <= 0))
        result[f"step_{NAMES[band]}"] = float(np.max(steps))
        result[f"range_{NAMES[band]}"] = float(min(spans))
        mismatch = np.abs(np.asarray(rise[band], dtype=float) - np.asarray(fall[band], dtype=float))
        result["rise_fall_max"].append(float(np.max(mismatch)))
    return result


def run_path(rundir, corner, band, vdd, nodes, drive, codes=(0, CODES - 1), step=None, lane=None):
    """The path deck's delays by code and its data delay; with the lane's times, also the
    first strobe pulses (first_pulses)."""
    name = f"path_b{band}"
    text, starts, probes, changes = path_deck(band, vdd, nodes, drive, codes, step, lane)
    ngspice.run(text, rundir, name)
    waves = read_waves(pathlib.Path(rundir) / f"{name}.txt", probes)
    result = measure_path(waves, band, vdd, starts, nodes, codes) | {"data": measure_data(waves, changes, PERIOD[band] / 2)}
    if lane is not None:
        result["pulses"] = first_pulses(waves, band, vdd, starts[0], changes)
    return result


def run_sweep(rundir, band, vdd, first, last, path, unit_nodes, order, plates):
    times = switch_times(band, first, last, path, unit_nodes, order)
    stop_delay = max(path[CODES - 1]["rise"]["to_clock"], path[CODES - 1]["fall"]["to_clock"])
    text, origin, probes = sweep_deck(band, vdd, first, last, times, stop_delay, order, plates)
    ngspice.run(text, rundir, f"sweep_b{band}_c{first}")
    waves = read_waves(pathlib.Path(rundir) / f"sweep_b{band}_c{first}.txt", probes)
    return measure_sweep(waves, band, vdd, first, last, origin, times, unit_nodes)


def chunks(band, jobs):
    """Code ranges of the sweep runs of a band: SWEEP_RANGES runs side by side where jobs
    allow, each repeating the warm-up and the tail."""
    ranges = min(max(jobs, 1), SWEEP_RANGES)
    edges = [round(k * CODES / ranges) for k in range(ranges + 1)]
    return list(zip(edges[:-1], edges[1:]))


def compose(path, line):
    """Table of one band from the path deck's end-to-end delays at codes 0 and 127 and the line
    sweep's per-code delays: the sweep's steps, moved onto the path at both ends.

    The correction between the ends is linear in the code, as the number of units on."""
    last = CODES - 1
    table, corrections = {}, {}
    for edge in ("rise", "fall"):
        delays = np.asarray(line[edge], dtype=float)
        if delays.shape != (CODES,) or not np.all(np.isfinite(delays)):
            raise ValueError(f"the {edge} line sweep needs {CODES} finite delays")
        ends = [path[code][edge]["to_gate"] + path[code][edge]["to_clock"] - delays[code] for code in (0, last)]
        if abs(ends[1] - ends[0]) > SPREAD_LIMIT:
            raise RuntimeError(f"{edge}: the line sweep drifts {(ends[1] - ends[0]) * 1e12:.1f} ps from the path "
                               "deck between codes 0 and 127")
        table[edge] = [float(d) for d in delays + ends[0] + (ends[1] - ends[0]) * np.arange(CODES) / last]
        corrections[edge] = ends
    return table, corrections


def strobe_table(rundir, corner, drive, jobs=SWEEP_RANGES, bands=BANDS):
    """Pad-to-clk_r delay of every code in the bands asked for, and, with both bands, the
    delay line's figures. drive is slice A's calibrated (pull-up, pull-down) code pair."""
    rundir = ngspice.prepare(rundir, corner)
    vdd, _ = ngspice.corner_supplies(corner)
    cells = (pathlib.Path(rundir) / "cells.spice").read_text()
    unit_nodes, order = dly_units(cells)
    plates = plate_levels(cells, vdd)
    # each band's sweep starts as soon as its own path deck has ended
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(bands) * (max(jobs, 1) + 1)) as pool:
        pending = {pool.submit(run_path, rundir, corner, band, vdd, order, drive): band for band in bands}
        paths, runs = {}, []
        for future in concurrent.futures.as_completed(pending):
            band = pending[future]
            paths[band] = future.result()
            runs += [(band, first, last, pool.submit(run_sweep, rundir, band, vdd, first, last, paths[band],
                                                     unit_nodes, order, plates))
                     for first, last in chunks(band, jobs)]
        line = {band: {"rise": np.zeros(CODES), "fall": np.zeros(CODES)} for band in bands}
        for band, first, last, future in runs:
            delays = future.result()
            for edge in ("rise", "fall"):
                line[band][edge][first:last] = delays[edge]

    rise, fall, corrections = [], [], []
    for band in bands:
        table, ends = compose(paths[band], line[band])
        rise.append(table["rise"])
        fall.append(table["fall"])
        corrections.append(ends)
    result = {"rise": rise, "fall": fall, "bands": list(bands)}
    if tuple(bands) == tuple(BANDS):
        result.update(figures(rise, fall))
    result["pad_to_gate"] = [[paths[band][0][edge]["to_gate"] for edge in ("rise", "fall")] for band in bands]
    result["corrections"] = corrections
    result["data"] = paths[bands[0]]["data"]
    return result


def main():
    parser = argparse.ArgumentParser(description="strobe delay table of slice b at a corner")
    parser.add_argument("--corner", default=None, choices=sorted(ngspice.CORNERS))
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--drive", type=int, nargs=2, required=True, metavar=("PU", "PD"),
                        help="slice a's calibrated pull-up and pull-down codes")
    parser.add_argument("--jobs", type=int, default=SWEEP_RANGES)
    args = parser.parse_args()
    corner = args.corner or ngspice.corner_name()
    result = strobe_table(args.dir, corner, tuple(args.drive), args.jobs)
    (pathlib.Path(args.dir) / f"strobe_{corner}.json").write_text(json.dumps(result))
    print(f"dqs_nonmonotonic_steps = {result['nonmonotonic_steps']}")
    for name in ("step_full", "range_full", "step_half", "range_half"):
        print(f"dqs_{name}_ps = {result[name] * 1e12:.2f}")
    for band in BANDS:
        print(f"dqs_rise_fall_{NAMES[band]}_ps = {result['rise_fall_max'][band] * 1e12:.2f}")
        for edge in ("rise", "fall"):
            ends = result["corrections"][band][edge]
            print(f"dqs_correction_{NAMES[band]}_{edge}_ps = {ends[0] * 1e12:.2f} {ends[1] * 1e12:.2f}")
    for key, value in result["data"].items():
        print(f"{key}_ps = {value * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
