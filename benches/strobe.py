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
import ngspice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

CODES = 128
BANDS = (0, 1)
NAMES = {0: "full", 1: "half"}
PERIOD = {0: 1.25e-9, 1: 2.5e-9}
STEP = "10p"
PAD_EDGE = 80e-12
CODE_EDGE = 100e-12
CODE_OHM = 1000
SOURCE_OHM = 50
RAMP = 1e-9
GATE_ON = 2e-9
# the gate opens within about 3.5 ck800 half cycles of gate_en
FIRST_EDGE = {0: 8e-9, 1: 13e-9}
PERIODS = 5
# periods of each path block left out of its means: the line's and the channel's start from rest
START_PERIODS = 2
WARMUP = 3
# long enough for the line to empty at code 0 and to switch every unit at once: the whole
# path at code 127 takes up to 5.3 ns in the full band and 7.9 ns in the half band (slow)
PAUSE = {0: 7e-9, 1: 10e-9}
TAIL = 1.5e-9
# a unit switches late in its node's low phase, and only while the node is this close to its rail
SWITCH_PHASE = 0.8
QUIET = 0.25
# The whole path and the line alone must agree within this at code 127. At code 0 the
# off units' floating plates start from the supply ramp in the path deck, not from
# their leakage levels, so that code is not compared.
PATH_TOLERANCE = 5e-12
SETTLED = 5e-12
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


def pad_sources(band, times):
    """dqs_t and dqs_c source points: driven low, then strobe periods at the given start times."""
    period = PERIOD[band]
    true, comp = [(0.0, 0.0)], [(0.0, 0.0), (RAMP, 1.0)]
    for start in times:
        for k in range(PERIODS):
            for offset, level in ((0.0, 1.0), (period / 2, 0.0)):
                t = start + k * period + offset
                true += [(t - PAD_EDGE / 2, 1.0 - level), (t + PAD_EDGE / 2, level)]
                comp += [(t - PAD_EDGE / 2, level), (t + PAD_EDGE / 2, 1.0 - level)]

    def text(points):
        return " ".join(f"{t:.5e} {{{level:g}*vddq}}" for t, level in points)
    return text(true), text(comp)


def path_deck(band, vdd, nodes):
    """Pads through dqs_rx, the open gate, dly and clkbuf, first at code 0 and then at code 127."""
    period = PERIOD[band]
    first = FIRST_EDGE[band]
    second = first + PERIODS * period + PAUSE[band]
    switch = second - 2e-9
    stop = second + PERIODS * period + PAUSE[band]
    true, comp = pad_sources(band, (first, second))
    units = [f"u{i}" for i in range(CODES)]
    lines = [
        f"strobe path, band {band}",
        ".include header.spice",
        ".include cells.spice",
        "* the delay line's switched capacitors float at dc; KLU reads the same delays to 0.01 ps",
        "* in 10 to 15 % less time",
        ".option rshunt=1e12 klu",
        "* no operating point is found for the gate at the fast corner, so the supplies ramp from zero",
        f"vcore vcore 0 pwl(0 0 {RAMP:g} {{vdd}})",
        f"vio vio 0 pwl(0 0 {RAMP:g} {{vddq}})",
        f"vck ck 0 pulse(0 {{vdd}} 0 40p 40p {period / 2 - 40e-12:.4e} {period:.4e})",
        "rck ck ck800 100",
        f"vgate gate_src 0 pwl(0 0 {GATE_ON:g} 0 {GATE_ON + 50e-12:g} {{vdd}})",
        "rgate gate_src gate_en 100",
        f"ven en 0 pwl(0 0 {RAMP:g} {{vdd}})",
        "",
        "* strobe driver of slice a, the package of each slice and the channel between them, so that",
        "* the edges reach dqs_rx as slow as in the lane",
        f"vt srct 0 pwl({true})",
        f"vc srcc 0 pwl({comp})",
        f"rst srct drvt {SOURCE_OHM}",
        f"rsc srcc drvc {SOURCE_OHM}",
        f".include {ROOT / 'benches' / 'package.spice'}",
        f".include {ROOT / 'benches' / 'channel.spice'}",
        "xpkgta drvt balt_a 0 package",
        "xpkgca drvc balc_a 0 package",
        "xch balt_a balc_a balt_b balc_b 0 channel_dqs",
        "xpkgtb dqs_t balt_b 0 package",
        "xpkgcb dqs_c balc_b 0 package",
        "xpadt dqs_t vcore vio 0 pad",
        "xpadc dqs_c vcore vio 0 pad",
        "xodtt dqs_t en 0 odt",
        "xodtc dqs_c en 0 odt",
        "",
        "xrx dqs_t dqs_c en dqs vcore 0 dqs_rx",
        "xgate dqs gate_en ck800 0 0 0 gated rx_rst vcore 0 dqs_gate",
        "xdly gated delayed band",
        *thermometer_line(units, CODES),
        "+ vcore 0 dly",
        "xbuf delayed 0 0 clk_r clk_f vcore 0 clkbuf",
        "cr clk_r 0 30f",
        "cf clk_f 0 30f",
        f"vband band 0 {{{band}*vdd}}",
    ]
    lines += [f"vu{i} u{i} 0 pwl(0 0 {switch:.5e} 0 {switch + CODE_EDGE:.5e} {{vdd}})" for i in range(CODES - 1)]
    lines.append(f"vu{CODES - 1} u{CODES - 1} 0 0")
    probes = ["v(dqs_t)", "v(dqs_c)", "v(gated)", "v(clk_r)"] + [f"v(xdly.{node})" for node in nodes]
    lines += [
        f".tran {STEP} {stop:.5e} uic",
        ".control",
        "* only the probes are kept: the whole line's vectors would take 0.4 GB",
        "save " + " ".join(probes),
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata path_b{band}.txt " + " ".join(probes),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), (first, second), probes


def measure_path(waves, band, vdd, starts, nodes):
    """Pad to gated strobe, gated strobe to clk_r and to every loaded node, per edge and code 0 and 127."""
    period = PERIOD[band]
    time = waves["time"]
    differential = waves["v(dqs_t)"] - waves["v(dqs_c)"]
    result = {}
    for label, start in zip((0, CODES - 1), starts):
        window = (time > start - period / 4) & (time < start + PERIODS * period + PAUSE[band] - 1e-9)
        t, diff, gated, clk = time[window], differential[window], waves["v(gated)"][window], waves["v(clk_r)"][window]
        entry = {}
        for edge, rising in (("rise", True), ("fall", False)):
            pads = crossings(t, diff, 0.0, rising)
            pads = pads[pads > start - period / 4]
            gates = crossings(t, gated, vdd / 2, rising)
            clocks = crossings(t, clk, vdd / 2, rising)
            to_gate = pair_edges(pads, gates, PERIODS)
            if np.any(to_gate > period / 2):
                raise RuntimeError(f"band {band}: gated strobe more than half a period after the pads, "
                                   "or the gate was not open")
            inputs = pads[:PERIODS] + to_gate
            to_clock = pair_edges(inputs, clocks, PERIODS)
            settled = slice(START_PERIODS, None)
            entry[edge] = {"to_gate": float(np.mean(to_gate[settled])), "to_clock": float(np.mean(to_clock[settled]))}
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


def run_path(rundir, corner, band, vdd, nodes):
    text, starts, probes = path_deck(band, vdd, nodes)
    ngspice.run(text, rundir, f"path_b{band}")
    waves = read_waves(pathlib.Path(rundir) / f"path_b{band}.txt", probes)
    return measure_path(waves, band, vdd, starts, nodes)


def run_sweep(rundir, band, vdd, first, last, path, unit_nodes, order, plates):
    times = switch_times(band, first, last, path, unit_nodes, order)
    stop_delay = max(path[CODES - 1]["rise"]["to_clock"], path[CODES - 1]["fall"]["to_clock"])
    text, origin, probes = sweep_deck(band, vdd, first, last, times, stop_delay, order, plates)
    ngspice.run(text, rundir, f"sweep_b{band}_c{first}")
    waves = read_waves(pathlib.Path(rundir) / f"sweep_b{band}_c{first}.txt", probes)
    return measure_sweep(waves, band, vdd, first, last, origin, times, unit_nodes)


def chunks(band, jobs):
    """Code ranges of the sweep runs, the half band split in two to balance the runs."""
    if jobs < 2 or band == 0:
        return [(0, CODES)]
    return [(0, CODES // 2), (CODES // 2, CODES)]


def strobe_table(rundir, corner, jobs=2, bands=BANDS):
    """Pad-to-clk_r delay of every code in the bands asked for, and, with both bands, the
    delay line's figures."""
    rundir = ngspice.prepare(rundir, corner)
    vdd, _ = ngspice.corner_supplies(corner)
    cells = (pathlib.Path(rundir) / "cells.spice").read_text()
    unit_nodes, order = dly_units(cells)
    plates = plate_levels(cells, vdd)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        paths = {band: pool.submit(run_path, rundir, corner, band, vdd, order) for band in bands}
        paths = {band: future.result() for band, future in paths.items()}
        runs = [(band, first, last, pool.submit(run_sweep, rundir, band, vdd, first, last, paths[band],
                                                unit_nodes, order, plates))
                for band in bands for first, last in chunks(band, jobs)]
        line = {band: {"rise": np.zeros(CODES), "fall": np.zeros(CODES)} for band in bands}
        for band, first, last, future in runs:
            delays = future.result()
            for edge in ("rise", "fall"):
                line[band][edge][first:last] = delays[edge]

    rise, fall, check = [], [], []
    for band in bands:
        for code in (CODES - 1,):
            for edge in ("rise", "fall"):
                error = paths[band][code][edge]["to_clock"] - line[band][edge][code]
                check.append(abs(error))
                if abs(error) > PATH_TOLERANCE:
                    raise RuntimeError(f"band {band} code {code} {edge}: the line alone is {error * 1e12:.1f} ps "
                                       "away from the whole path")
        rise.append([paths[band][0]["rise"]["to_gate"] + float(d) for d in line[band]["rise"]])
        fall.append([paths[band][0]["fall"]["to_gate"] + float(d) for d in line[band]["fall"]])
    result = {"rise": rise, "fall": fall}
    if tuple(bands) == tuple(BANDS):
        result.update(figures(rise, fall))
    result["pad_to_gate"] = [[paths[band][0][edge]["to_gate"] for edge in ("rise", "fall")] for band in bands]
    result["path_error"] = max(check)
    return result


def main():
    parser = argparse.ArgumentParser(description="strobe delay table of slice b at a corner")
    parser.add_argument("--corner", default=None, choices=sorted(ngspice.CORNERS))
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    corner = args.corner or ngspice.corner_name()
    result = strobe_table(args.dir, corner, args.jobs)
    (pathlib.Path(args.dir) / f"strobe_{corner}.json").write_text(json.dumps(result))
    print(f"dqs_nonmonotonic_steps = {result['nonmonotonic_steps']}")
    for name in ("step_full", "range_full", "step_half", "range_half"):
        print(f"dqs_{name}_ps = {result[name] * 1e12:.2f}")
    for band in BANDS:
        print(f"dqs_rise_fall_{NAMES[band]}_ps = {result['rise_fall_max'][band] * 1e12:.2f}")
    print(f"dqs_path_error_ps = {result['path_error'] * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
