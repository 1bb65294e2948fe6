#!/usr/bin/env python3
"""ser8 and the DQS gate fed by the routed logic's clock tree, flip-flops and output cells.

Run by signoff as the command bench `interface`, at every corner and crossed supply and
temperature that its rows ask for, or by hand:
    python3 benches/interface.py --corner slow --dir build/interface
"""
import argparse
import concurrent.futures
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402
import idle  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402
import stimulus  # noqa: E402
from stimulus import Pwl  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SER8 = ROOT / "circuits" / "ser8.spice"
GATE = ROOT / "circuits" / "dqs_gate.spice"
PATHS = ROOT / "benches" / "logic_paths.spice"
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CK800 = 1.25e-9
WORD = 4 * CK800
UI = CK800 / 2
STEP = "20p"
# word-clock edges after reset: tx_en, then the strobed bytes, then gate_en and the closing
TX_ON_WORD = 1
FIRST_WORD = 2
BYTES = 6
GATE_WORD = 3
GATE_DELAY = 3
# the bytes of the lane's PRBS7 stream from its start; every bit position changes between bytes
DATA_START = 0
# The logic's flip-flops take their D a word-clock edge after it changes, so D moves half a word
# after an edge, clear of the leaf clock's insertion delay.
D_CHANGE = WORD / 2
# the reference gate takes gate_en at the lane bench's launch time
REFERENCE = stimulus.LAUNCH
# The clock run leaves the logic out and loads wclk with its root net instead, which moves
# the edges by a few picoseconds; the flip-flops' inputs move half a word from them.
EDGE_TOLERANCE = 50e-12
# the logic's root clock buffer and its wire, as routed
ROOT_LOAD = "73f"
# KLU gave the same figures as the default solver at slow, in less time
OPTIONS = [".option klu"]
SER8_INPUTS = [f"d{i}" for i in range(8)] + ["tx_en", "dqs_en"]
LOGIC_OUTPUTS = [f"txd{i}" for i in range(8)] + ["tx_en", "dqs_en", "gate_en"]
# the logic's output port of each planned signal
PORTS = {f"d{i}": f"txd{i}" for i in range(8)} | {"tx_en": "tx_en", "dqs_en": "dqs_en", "gate_en": "gate_en"}


def instance(name, cell, ports, nets):
    """An instance line whose nets are given by port name; a port without a net raises."""
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ValueError(f"{cell} ports without a net: " + " ".join(missing))
    return f"{name} " + " ".join(nets[port] for port in ports) + f" {cell}"


def bits(value, width):
    return [(int(value) >> i) & 1 for i in range(width)]


def data_bytes(count=BYTES, start=DATA_START):
    stream = measure.prbs7(start + 8 * count, measure.SEED_DQ)[start:]
    return [int("".join(str(b) for b in stream[8 * j:8 * j + 8][::-1]), 2) for j in range(count)]


def levels(count=BYTES):
    """The level of each ser8 input and of gate_en for every word from 0, as the logic sets them."""
    words = FIRST_WORD + count + 4
    plan = {name: [0] * words for name in SER8_INPUTS + ["gate_en"]}
    last = FIRST_WORD + count
    for k in range(TX_ON_WORD, last + 2):
        plan["tx_en"][k] = 1
    for k in range(FIRST_WORD, last):
        plan["dqs_en"][k] = 1
    for k in range(GATE_WORD, last):
        plan["gate_en"][k] = 1
    for j, byte in enumerate(data_bytes(count)):
        for i, bit in enumerate(bits(byte, 8)):
            plan[f"d{i}"][FIRST_WORD + j] = bit
    return plan


def timed(plan, edges, offset, vdd, signals=None):
    """A source for each signal whose level for word k is set offset(k) after wclk edge k."""
    waves = {}
    for signal in signals or plan:
        wave = Pwl(vdd)
        for k, level in enumerate(plan[signal]):
            edge = edges[k] if k < len(edges) else edges[-1] + (k - len(edges) + 1) * WORD
            wave.set(edge + offset(k), level)
        waves[signal] = wave
    return waves


def flop_inputs(plan, edges, vdd):
    """D of each launching flip-flop, set half a word before the edge that takes it."""
    waves = timed(plan, edges, lambda k: -D_CHANGE, vdd, SER8_INPUTS + ["gate_en"])
    return {f"d_{PORTS[signal]}": wave for signal, wave in waves.items()}


def reference_gate(plan, edges, vdd):
    """gate_en of the reference gate, changed at the lane bench's launch time."""
    return timed(plan, edges, lambda k: REFERENCE, vdd, ["gate_en"])["gate_en"]


def deck(corner, vdd, stop, waves, name, drive="routed"):
    """ser8 with its predrivers' loads and two DQS gates on ser8's wclk.

    drive routed puts the routed logic on wclk, its flip-flops' inputs from waves. held and
    buffered put a capacitor for the logic's root clock net there instead, and feed every input
    low (held) or from its source in waves through a kit buffer (buffered). The reference gate's
    gate_en comes from its source through a kit buffer in every deck."""
    if drive not in ("routed", "held", "buffered"):
        raise ValueError(f"no drive {drive!r}")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    lines = stimulus.header_lines(f"* ser8 and the dqs gate fed by the logic, {drive}, {corner}", CK800, OPTIONS)
    lines += [f".include {pathlib.Path(pdk) / STDCELLS}"] + ([f".include {PATHS}"] if drive == "routed" else [])
    lines += ["", stimulus.supply("vvdd", "vdd", "vdd"), "", "* reset and the logic's sources"]
    rst = Pwl(vdd, initial=1)
    rst.set(stimulus.RESET_RELEASE, 0)
    sources = [f"d_{port}" if drive == "routed" else f"src_{port}" for port in LOGIC_OUTPUTS] + ["src_gate_en_ref"]
    missing = [node for node in waves if node not in sources]
    if missing:
        raise ValueError("no input for the waves " + " ".join(missing))
    lines += stimulus.source_lines({node: Pwl(vdd) for node in sources} | waves | {"rst": rst})
    lines.append("xb_ref gate_en_ref src_gate_en_ref vdd 0 sg13g2_buf_1")

    if drive == "routed":
        lines += ["", "* the logic's clock tree, launching flip-flops and output cells, as routed"]
        nets = {"wclk": "wclk", "vdd": "vdd", "vss": "0"} | {port: port for port in LOGIC_OUTPUTS}
        nets |= {f"d_{port}": f"d_{port}" for port in LOGIC_OUTPUTS}
        lines.append(instance("xlogic", "logic_paths", idle.subckt_ports(PATHS.read_text(), "logic_paths"), nets))
    else:
        lines += ["", "* the logic's root clock net", f"cl_wclk wclk 0 {ROOT_LOAD}", "* the logic's output cells"]
        lines += [f"xb_{port} {port} src_{port} vdd 0 sg13g2_buf_1" for port in LOGIC_OUTPUTS]

    lines += ["", "* ser8 with its predriver inputs and enables as the transmit half loads them"]
    nets = {"ck800": "ck800", "rst": "rst", "tx_en": "tx_en", "dqs_en": "dqs_en", "wclk": "wclk", "dq": "ser_dq",
            "dqs": "ser_dqs", "dqsb": "ser_dqsb", "tx_on": "tx_on", "vdd": "vdd", "vss": "0"}
    nets |= {f"d{i}": f"txd{i}" for i in range(8)}
    lines.append(instance("xser", "ser8", idle.subckt_ports(SER8.read_text(), "ser8"), nets))
    lines.append(".ic " + " ".join(f"v(xser.{node})={level * vdd}" for node, level in blocks.DIVIDER_STATES[0].items()))
    lines += [f"cl_{pin} {pin} 0 15f" for pin in ("ser_dq", "ser_dqs", "ser_dqsb")] + ["cl_tx_on tx_on 0 75f"]

    lines += ["", "* the routed gate and the reference gate at the logic's gate_delay, dqs_rx parked low",
              "vdqs dqs_s 0 0", f"rdqs dqs_s dqs {stimulus.SOURCE_OHM}"]
    gate_ports = idle.subckt_ports(GATE.read_text(), "dqs_gate")
    for label, enable in (("routed", "gate_en"), ("reference", "gate_en_ref")):
        nets = {"dqs": "dqs", "gate_en": enable, "ck800": "ck800", "wclk": "wclk", "out": f"out_{label}",
                "rx_rst": f"rst_{label}", "vdd": "vdd", "vss": "0"}
        nets |= {f"gd{i}": "tie1" if bit else "tie0" for i, bit in enumerate(bits(GATE_DELAY, 3))}
        lines.append(instance(f"xg_{label}", "dqs_gate", gate_ports, nets))
        lines += [f"cl_out_{label} out_{label} 0 20f", f"cl_rst_{label} rst_{label} 0 10f"]
    lines.append("")
    probes = (["v(wclk)", "v(ck800)", "v(ser_dq)", "v(ser_dqs)", "v(gate_en)", "v(gate_en_ref)", "v(xser.take)",
               "v(rst_routed)", "v(rst_reference)", "v(xg_routed.enq)", "v(xg_reference.enq)"]
              + [f"v(txd{i})" for i in range(8)] + ["v(tx_en)", "v(dqs_en)"])
    lines += stimulus.control_lines(stop, f"{name}.txt", probes, STEP)
    return "\n".join(lines) + "\n"


def word_edges(time, wclk, vdd, count):
    """Rising wclk edges after the reset release, at least count of them."""
    edges = measure.crossings(time, wclk, vdd / 2)
    edges = edges[edges > stimulus.RESET_RELEASE]
    if edges.size < count:
        raise RuntimeError(f"the word clock gives {edges.size} edges after reset, {count} needed")
    return edges


def serial_bits(time, dq, dqs, level, start, count, ui=UI):
    """dq and dqs at the middle of count bit slots from the first dqs rise after start.

    Returns the first rise and both lists of levels, one a slot."""
    first = stimulus.after(measure.crossings(time, dqs, level), start, "strobe rise")
    slots = first + (np.arange(count) + 0.5) * ui
    if slots[-1] > time[-1]:
        raise RuntimeError("the run ends before the last bit slot")
    return first, (np.interp(slots, time, dq) > level).astype(int), (np.interp(slots, time, dqs) > level).astype(int)


def bit_errors(expected, received):
    expected, received = np.asarray(expected), np.asarray(received)
    if expected.shape != received.shape or expected.size == 0:
        raise ValueError(f"{received.size} bits received against {expected.size} expected")
    return int(np.count_nonzero(expected != received))


def expected_bits(count=BYTES):
    """ser8's data bits, bit 0 of each byte first, and the strobe in the same slots."""
    data = [bit for byte in data_bytes(count) for bit in bits(byte, 8)]
    strobe = [1 - j % 2 for j in range(8 * count)]
    return data, strobe


def change_window(time, table, names, level, edges):
    """Earliest and latest change of the named inputs after their word-clock edge."""
    offsets = [measure.change_offsets(time, table[name], level, edges) for name in names]
    offsets = np.concatenate(offsets)
    if offsets.size == 0:
        raise RuntimeError("no input changes after the first word-clock edge")
    return float(np.min(offsets)), float(np.max(offsets))


def gate_slip(time, routed, reference, level, start, half, rising):
    """Half cycles between the routed gate's edge and the reference gate's, after start."""
    routed = stimulus.after(measure.crossings(time, routed, level, rising=rising), start, "routed gate edge")
    reference = stimulus.after(measure.crossings(time, reference, level, rising=rising), start, "reference gate edge")
    return int(round((routed - reference) / half))


def evaluate(table, vdd, edges, count=BYTES):
    """Bit and strobe errors of ser8, the gates' slip and the inputs' change times."""
    time = table["time"]
    level = vdd / 2
    data, strobe = expected_bits(count)
    first, dq, dqs = serial_bits(time, table["v(ser_dq)"], table["v(ser_dqs)"], level,
                                 edges[FIRST_WORD], 8 * count)
    # the strobe is low for a byte's slots before the first byte and after the last, and
    # a strobe that starts a word late is wrong in every slot
    around = first + (np.concatenate([np.arange(-8, 0), 8 * count + np.arange(8)]) + 0.5) * UI
    quiet = int(np.count_nonzero(np.interp(around, time, table["v(ser_dqs)"]) > level))
    if first > edges[FIRST_WORD + 1]:
        quiet += 8 * count
    half = CK800 / 2
    opening = gate_slip(time, table["v(rst_routed)"], table["v(rst_reference)"], level, edges[GATE_WORD], half,
                        rising=False)
    closing = gate_slip(time, table["v(xg_routed.enq)"], table["v(xg_reference.enq)"], level,
                        edges[FIRST_WORD + count], half, rising=False)
    early, late = change_window(time, table, [f"v(txd{i})" for i in range(8)] + ["v(tx_en)", "v(dqs_en)"],
                                level, edges)
    gate_early, gate_late = change_window(time, table, ["v(gate_en)"], level, edges)
    take = measure.edge_offsets(measure.crossings(time, table["v(xser.take)"], level), edges)
    if take.size == 0:
        raise RuntimeError("ser8 never takes a byte")
    return {"bits": 8 * count, "bit_errors": bit_errors(data, dq), "strobe_errors": bit_errors(strobe, dqs) + quiet,
            "gate_slip": max(abs(opening), abs(closing)), "latency": first - edges[FIRST_WORD],
            "change_early": early, "change_late": late, "gate_en_early": gate_early, "gate_en_late": gate_late,
            "take": float(np.median(take))}


def clock_edges(rundir, corner, vdd, words):
    """wclk's rising edges after reset, from a run with every input held low."""
    stop = stimulus.RESET_RELEASE + 3 * WORD
    table = stimulus.simulate(deck(corner, vdd, stop, {}, "clocks", "held"), rundir, "clocks")
    first = word_edges(table["time"], table["v(wclk)"], vdd, 2)
    return first[0] + WORD * np.arange(words + 1)


def transfer(rundir, corner, vdd, edges, waves, name, drive):
    """One transfer at the planned edges, evaluated; its word clock must keep those edges."""
    words = len(levels()["tx_en"])
    table = stimulus.simulate(deck(corner, vdd, edges[-1] + WORD, waves, name, drive), rundir, name)
    measured = word_edges(table["time"], table["v(wclk)"], vdd, words)
    if np.max(np.abs(measured[:words] - edges[:words])) > EDGE_TOLERANCE:
        raise RuntimeError(f"the {name} run's word clock left the clock run's edges")
    return evaluate(table, vdd, measured)


def buffered(plan, edges, offset, vdd):
    """The window run's sources: ser8's inputs and gate_en set offset(k) after edge k, and the
    reference gate's at the lane bench's launch time."""
    signals = SER8_INPUTS + ["gate_en"]
    waves = {f"src_{PORTS[signal]}": wave for signal, wave in timed(plan, edges, offset, vdd, signals).items()}
    return waves | {"src_gate_en_ref": reference_gate(plan, edges, vdd)}


def alternate(early, late):
    """Words that change late, each followed by one that changes early, so that every second
    word stands for only the window's width."""
    return lambda k: late if k % 2 == 0 else early


def run(rundir, corner, window):
    """The routed logic's transfer, and one from kit buffers at the edges of window (early, late)."""
    vdd, _ = ngspice.corner_supplies(corner)
    rundir = ngspice.prepare(rundir, corner)
    plan = levels()
    edges = clock_edges(rundir, corner, vdd, len(plan["tx_en"]))
    waves = flop_inputs(plan, edges, vdd) | {"src_gate_en_ref": reference_gate(plan, edges, vdd)}
    found = {"routed": transfer(rundir, corner, vdd, edges, waves, "routed", "routed")}
    waves = buffered(plan, edges, alternate(*window), vdd)
    found["window"] = transfer(rundir, corner, vdd, edges, waves, "window", "buffered")
    return found


def passes(result):
    return result["bit_errors"] + result["strobe_errors"] + result["gate_slip"] == 0


def pin_edge(result, side):
    """Where a run's inputs changed at ser8's and the gate's pins, the latest after the wclk edge
    (side late) or the earliest before the next one (side early)."""
    if side == "late":
        return max(result["change_late"], result["gate_en_late"])
    return min(result["change_early"], result["gate_en_early"]) - WORD


def bisect(probe, start, stop, resolution):
    """The last passing probe's result, halving the interval from start, which must pass, to
    stop, which must fail, down to resolution."""
    passed = probe(start)
    if not passes(passed) or passes(probe(stop)):
        raise RuntimeError(f"the interval {start:.4g} to {stop:.4g} does not hold the edge")
    while abs(stop - start) > resolution:
        middle = (start + stop) / 2
        result = probe(middle)
        if passes(result):
            start, passed = middle, result
        else:
            stop = middle
    return passed


def scan(rundir, corner, side, start, stop, resolution=20e-12):
    """The latest (side late) or earliest (side early) time after wclk at which every input may
    change at the pins, every word at once, with the bytes and the gate's edges still right.

    start and stop are the sources' times, before the kit buffers."""
    vdd, _ = ngspice.corner_supplies(corner)
    rundir = ngspice.prepare(rundir, corner)
    plan = levels()
    edges = clock_edges(rundir, corner, vdd, len(plan["tx_en"]))
    count = 0

    def probe(offset):
        nonlocal count
        count += 1
        waves = buffered(plan, edges, lambda k: offset, vdd)
        return transfer(rundir, corner, vdd, edges, waves, f"{side}{count}", "buffered")

    return pin_edge(bisect(probe, start, stop, resolution), side)


def sdc_window(text):
    """The output window (early, late) of the constraint file, in seconds."""
    found = {}
    for name in ("window_early", "window_late"):
        match = re.findall(rf"^set {name} (-?\d+(?:\.\d+)?)\s*$", text, re.M)
        if len(match) != 1:
            raise ValueError(f"the constraints set {name} {len(match)} times, once expected")
        found[name] = float(match[0]) * 1e-9
    if not found["window_early"] < 0 < found["window_late"] < WORD + found["window_early"]:
        raise ValueError("the constraints' window is not a window around the word-clock edge")
    return found["window_early"], found["window_late"]


def margins(result, window):
    """The routed inputs' distance from each end of the window, the worse of ser8's and gate_en's."""
    early, late = window
    return {"setup": late - max(result["change_late"], result["gate_en_late"]),
            "hold": min(result["change_early"], result["gate_en_early"]) - early}


def main():
    parser = argparse.ArgumentParser(description="ser8 and the DQS gate fed by the routed logic")
    parser.add_argument("--corner", default=None, choices=sorted(ngspice.CORNERS))
    parser.add_argument("--dir", default=None, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--scan", action="store_true", help="find the window's ends on transistors instead")
    args = parser.parse_args()
    rundir = pathlib.Path(args.dir or os.environ.get("SIGNOFF_DIR") or "build/interface").resolve()
    corner = args.corner or ngspice.corner_name()

    if args.scan:
        # both ends side by side, each from an interval that holds it at every corner
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            late = pool.submit(scan, rundir / "late", corner, "late", 1.8e-9, 2.8e-9)
            early = pool.submit(scan, rundir / "early", corner, "early", -1.6e-9, -2.8e-9)
            print(f"scan_early_ps = {early.result() * 1e12:.0f}")
            print(f"scan_late_ps = {late.result() * 1e12:.0f}")
        print(f"cpu_minutes = {stimulus.cpu_minutes():.2f}")
        return 0

    window = sdc_window(CONSTRAINTS.read_text())
    found = run(rundir, corner, window)
    routed, held = found["routed"], found["window"]
    print(f"routed_bits = {routed['bits']}")
    print(f"routed_errors = {routed['bit_errors'] + routed['strobe_errors']}")
    print(f"gate_slip_half_cycles = {routed['gate_slip']}")
    print(f"ser8_latency_ps = {routed['latency'] * 1e12:.1f}")
    print(f"ser8_take_ps = {routed['take'] * 1e12:.1f}")
    print(f"change_early_ps = {routed['change_early'] * 1e12:.1f}")
    print(f"change_late_ps = {routed['change_late'] * 1e12:.1f}")
    print(f"gate_en_early_ps = {routed['gate_en_early'] * 1e12:.1f}")
    print(f"gate_en_late_ps = {routed['gate_en_late'] * 1e12:.1f}")
    spare = margins(routed, window)
    print(f"setup_margin_ps = {spare['setup'] * 1e12:.1f}")
    print(f"hold_margin_ps = {spare['hold'] * 1e12:.1f}")
    print(f"window_errors = {held['bit_errors'] + held['strobe_errors']}")
    print(f"window_gate_slip_half_cycles = {held['gate_slip']}")
    print(f"cpu_minutes = {stimulus.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
