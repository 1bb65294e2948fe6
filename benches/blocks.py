#!/usr/bin/env python3
"""Souva blocks at one corner: characterisation, the model's parameters, training on the model
and the block figures. The lane bench (benches/lane.py) runs all of it before its transistor
lane; by hand, for the characterisation alone:
    python3 benches/blocks.py --corner typical --dir build/blocks
"""
import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import codes  # noqa: E402
import gate  # noqa: E402
import icarus  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402
import params  # noqa: E402
import receiver  # noqa: E402
import steps  # noqa: E402
import strobe  # noqa: E402
import stimulus  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SLICE = ROOT / "circuits" / "slice.spice"
TYPICAL_PARAMS = ROOT / "tests" / "cases" / "model_typical"
CK800 = {"full": 1.25e-9, "half": 2.5e-9}
R_BENCH = 50.0
# ser8 divider nodes of two slices before reset, set apart on purpose
DIVIDER_STATES = ({"ck400": 1, "div4": 0}, {"ck400": 0, "div4": 1})
# the logic's preamble starts two words after its request, gate.py counts three
LOGIC_PREAMBLE_WORD = 2
# bytes of the timing run, bit 0 first: bit 0 of the first strobed byte alone is high
TIMING_BYTES = (0x01, 0x00, 0x00)
SPEEDS = ("full", "half")
BAND = {"full": 0, "half": 1}


def clock_deck(corner, vdd, period, stop):
    """Two slices' serialisers started from different divider states and released by one reset."""
    lines = stimulus.header_lines(f"* souva word clocks, {corner}", period)
    lines.append(stimulus.supply("vvdd", "vdd", "vdd"))
    rst = stimulus.Pwl(vdd, initial=1)
    rst.set(stimulus.RESET_RELEASE, 0)
    lines += stimulus.source_lines({"rst": rst})
    for name in ("a", "b"):
        lines.append(f"xser_{name} ck800 rst tie0 tie0 " + " ".join(["tie0"] * 8)
                     + f" wclk_{name} dq_{name} dqs_{name} dqsb_{name} tx_on_{name} vdd 0 ser8")
        lines.append(f"cl_wclk_{name} wclk_{name} 0 20f")
        lines += [f"cl_{pin}_{name} {pin}_{name} 0 10f" for pin in ("dq", "dqs", "dqsb")]
        lines.append(f"cl_tx_on_{name} tx_on_{name} 0 25f")
    lines.append(".ic " + " ".join(f"v(xser_{name}.{node})={level * vdd}"
                                   for name, state in zip("ab", DIVIDER_STATES) for node, level in state.items()))
    lines += stimulus.control_lines(stop, "clocks.txt", ["v(wclk_a)", "v(wclk_b)"], step="10p")
    return "\n".join(lines) + "\n"


def timing_deck(corner, vdd, period, edges, stop):
    """Slice A's transmit half into 50 ohm pads, sending TIMING_BYTES from word-clock edge 1.

    Inputs change LAUNCH after a word-clock edge, as the logic's do."""
    lines = stimulus.header_lines(f"* souva transmit timing, {corner}", period) + [f".include {SLICE}"]
    lines += [stimulus.supply("vvdd", "vdd_a", "vdd"), stimulus.supply("vvddq", "vddq_a", "vddq")]
    rst = stimulus.Pwl(vdd, initial=1)
    rst.set(stimulus.RESET_RELEASE, 0)
    waves = {"rst": rst, "tx_en": stimulus.Pwl(vdd), "dqs_en": stimulus.Pwl(vdd)}
    waves["tx_en"].set(edges[0] + stimulus.LAUNCH, 1)
    waves["dqs_en"].set(edges[1] + stimulus.LAUNCH, 1)
    for i in range(8):
        waves[f"d{i}"] = stimulus.Pwl(vdd)
        for k, byte in enumerate(TIMING_BYTES):
            waves[f"d{i}"].set(edges[1 + k] + stimulus.LAUNCH, byte >> i & 1)
    lines += stimulus.source_lines(waves)
    ports = (["ck800", "rst", "tx_en", "dqs_en"] + [f"d{i}" for i in range(8)] + ["tie1"] * 7 + ["tie0"] * 7
             + ["wclk", "dq", "dqs_t", "dqs_c", "vdd_a", "vddq_a", "0", "slice_tx"])
    lines.append("xa " + " ".join(ports))
    lines.append(".ic " + " ".join(f"v(xa.xser.{node})={level * vdd}" for node, level in DIVIDER_STATES[0].items()))
    lines.append("xa_pads dq dqs_t dqs_c vdd_a vddq_a 0 slice_pads")
    lines += [f"rline_{pin} {pin} 0 {stimulus.SOURCE_OHM}" for pin in ("dq", "dqs_t", "dqs_c")]
    lines.append("cl_wclk wclk 0 20f")
    probes = ["v(wclk)", "v(xa.ser_dq)", "v(xa.ser_dqs)", "v(xa.ser_dqsb)", "v(dq)", "v(dqs_t)", "v(dqs_c)",
              "v(xa.tx_on)"]
    lines += stimulus.control_lines(stop, "timing.txt", probes, step="10p")
    return "\n".join(lines) + "\n"


def clock_figures(table, vdd):
    """Word-clock rising edges of slice A after reset, and the largest skew to slice B's."""
    time = table["time"]
    edges = []
    for name in ("a", "b"):
        rising = measure.crossings(time, table[f"v(wclk_{name})"], vdd / 2)
        edges.append(rising[rising > stimulus.RESET_RELEASE])
    count = min(edges[0].size, edges[1].size)
    if count < 4:
        raise RuntimeError("the word clock does not run after reset")
    return edges[0], float(np.max(np.abs(edges[0][:count] - edges[1][:count])))


def timing_figures(table, vdd, edges):
    """Launch and strobe skew of the first strobed byte (bit 0 alone high), taken at edges[1].

    launch runs from that word-clock edge to bit 0 at the serialiser output,
    dqs_skew is the DQ edge minus the DQS edge there, pad_skew the same at
    slice A's pads and pad_delay the serialiser output to the pad. edge_rise and
    edge_fall are the pad's 20 to 80 % times. enable runs from edges[0], whose
    word raises tx_en, to ser8's registered tx_en turning the predrivers on."""
    time = table["time"]
    enable = stimulus.after(measure.crossings(time, table["v(xa.tx_on)"], vdd / 2), edges[0], "driver enable")
    if enable > edges[1]:
        raise RuntimeError("ser8 turns the drivers on more than a word after tx_en")
    start = edges[1] + stimulus.LAUNCH
    ser = stimulus.after(measure.crossings(time, table["v(xa.ser_dq)"], vdd / 2), start, "serialiser data edge")
    if ser > edges[3]:
        raise RuntimeError("bit 0 of the first strobed byte never left the serialiser")
    # the strobe leaves as the mean of its two serialiser outputs, as the step responses time it
    ser_dqs = (stimulus.after(measure.crossings(time, table["v(xa.ser_dqs)"], vdd / 2), start, "serialiser strobe edge")
               + stimulus.after(measure.crossings(time, table["v(xa.ser_dqsb)"], vdd / 2, rising=False), start,
                                "serialiser strobe complement edge")) / 2
    pad_level = 0.5 * float(np.max(table["v(dq)"]))
    if pad_level < 0.05:
        raise RuntimeError("slice A's pad never rises")
    dq = stimulus.after(measure.crossings(time, table["v(dq)"], pad_level), ser, "pad data edge")
    differential = table["v(dqs_t)"] - table["v(dqs_c)"]
    dqs = stimulus.after(measure.crossings(time, differential, 0.0), ser_dqs, "pad strobe edge")
    # the pad's own edges into 50 ohm, 20 to 80 % of its swing: the lane's neighbours copy them
    high = float(np.max(table["v(dq)"]))
    edge_rise = measure.edge_time(time, table["v(dq)"], 0.0, high, True, ser)
    edge_fall = measure.edge_time(time, table["v(dq)"], 0.0, high, False, dq)
    return {"launch": ser - edges[1], "dqs_skew": ser - ser_dqs, "pad_delay": dq - ser, "pad_skew": dq - dqs,
            "edge_rise": edge_rise, "edge_fall": edge_fall, "enable": enable - edges[0]}


def check_edges(table, vdd, edges, tolerance=5e-12):
    """The timing run's word clock must keep the clock run's edges, which placed its inputs."""
    rising = measure.crossings(table["time"], table["v(wclk)"], vdd / 2)
    rising = rising[rising > stimulus.RESET_RELEASE]
    count = min(rising.size, edges.size)
    if count < 3 or np.max(np.abs(rising[:count] - edges[:count])) > tolerance:
        raise RuntimeError("the timing run's word clock left the clock run's edges")


def transmit_timing(rundir, corner, mode="full"):
    """Word clocks of two slices released by one reset, then the serialiser's launch and strobe skew."""
    vdd, _ = ngspice.corner_supplies(corner)
    period = CK800[mode]
    word = 4 * period
    rundir = ngspice.prepare(rundir, corner)
    stop = stimulus.RESET_RELEASE + (len(TIMING_BYTES) + 4) * word
    edges, skew = clock_figures(stimulus.simulate(clock_deck(corner, vdd, period, stop), rundir, "clocks"), vdd)
    if edges.size < len(TIMING_BYTES) + 2:
        raise RuntimeError("too few word-clock edges for the timing run")
    table = stimulus.simulate(timing_deck(corner, vdd, period, edges, edges[len(TIMING_BYTES) + 1]), rundir, "timing")
    check_edges(table, vdd, edges)
    figures = timing_figures(table, vdd, edges)
    return figures | {"wclk": [float(t) for t in edges], "wclk_skew": skew, "word": word}


# (name, start, end) of every job that pool_map ran, wall-clock seconds
STAGES = []


def timed(name, job, *args):
    """job(*args), with its start and end in STAGES under name."""
    start = time.time()
    try:
        return job(*args)
    finally:
        STAGES.append((name, start, time.time()))


def pool_map(jobs):
    """Run named zero-argument jobs side by side and return their results by name.

    The ngspice runs inside them wait for simulator slots (benches/slots.py), so the
    pool itself needs no limit."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(jobs))) as pool:
        futures = {name: pool.submit(timed, name, job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def deck_seconds(rundir):
    """CPU seconds of every ngspice run under rundir, from the line that ngspice.run adds to
    each log, by the log's path relative to rundir."""
    rundir = pathlib.Path(rundir)
    seconds = {}
    for log in sorted(rundir.rglob("*.log")):
        match = re.search(r"^\* cpu ([0-9.]+) s$", log.read_text(errors="replace"), re.M)
        if match:
            seconds[str(log.relative_to(rundir))] = float(match.group(1))
    return seconds


def driver_parameters(driver):
    """The model's per-leg I-V tables from the leg sweep of benches/codes.py.

    Each binary leg is swept beside the base leg, so its own current is the
    difference. Pull-up current leaves the pad and pull-down current enters it."""
    tables = driver["tables"]
    return {"pad_volts": driver["pad_volts"],
            "pu_base": tables["pub"], "pd_base": [-v for v in tables["pdb"]],
            "pu_legs": [[a - b for a, b in zip(tables[f"pu{k}"], tables["pub"])] for k in range(codes.LEGS)],
            "pd_legs": [[b - a for a, b in zip(tables[f"pd{k}"], tables["pdb"])] for k in range(codes.LEGS)]}


def strobe_parameters(table, aperture):
    """Both bands of the strobe table, from the pads to each slicer's decision: the clock
    table plus the slicer's aperture (rise slicer on rising strobe edges, fall slicer on
    falling ones).

    A run of one speed alone sweeps only its own band; the other band's columns then
    repeat it, and the model reads them only at the other speed."""
    rise, fall = table["rise"], table["fall"]
    if len(rise) == 1:
        rise, fall = rise * 2, fall * 2
    return {"rise": [[delay + aperture["rise"] for delay in band] for band in rise],
            "fall": [[delay + aperture["fall"] for delay in band] for band in fall]}


def model_parameters(corner, found):
    """The model's parameter set from the characterisation results."""
    vdd, vddq = ngspice.corner_supplies(corner)
    driver, line, rx, tx = found["driver"], found["steps"], found["receiver"], found["timing"]
    table = found["strobe"]
    return {
        "corner": corner, "vdd": vdd, "vddq": vddq, "ck800": CK800["full"],
        "driver": driver_parameters(driver),
        "line": {key: line[key] for key in ("dt", "t0", "dq_rise", "dq_fall", "xt_rise", "xt_fall", "dqs_rise",
                                            "dqs_fall", "level_high", "level_low")}
        | {"ref_pu_code": driver["pu_code"], "ref_pd_code": driver["pd_code"]},
        "tx": {"launch": tx["launch"], "dqs_skew": tx["dqs_skew"]},
        "rx": {"dq_delay_rise": table["data"]["dq_delay_rise"], "dq_delay_fall": table["data"]["dq_delay_fall"],
               "offset_r": rx["offset_r"], "offset_f": rx["offset_f"], "resolve": rx["rx_resolve"], "wake": rx["wake"],
               "dqs_wake": rx["dqs_wake"],
               "vref_step": rx["vref_step"], "vref_tau": rx["vref_tau"], "pin_cap": rx["pin_cap"]},
        "strobe": strobe_parameters(table, {"rise": rx["aperture_rise"], "fall": rx["aperture_fall"]}),
        "gate": {"open_offset_full": found["gate_full"]["open_offset"],
                 "open_offset_half": found["gate_half"]["open_offset"],
                 "rx_rst_hold": found["gate_full"]["rx_rst_hold"],
                 "first_rclk": found["gate_full"]["first_rclk"]},
        "calibration": {"r_bench": R_BENCH},
    }


def characterise(corner, rundir, speeds=SPEEDS, timing_half=False):
    """Every block at the corner for the bands of the speeds asked for, then the model's
    parameters in rundir/model.

    The model's transmit timing is taken at full speed, as the model scales it; with
    timing_half slice A's transmit half is also timed at half speed, for a half-speed lane."""
    rundir = pathlib.Path(rundir)
    if not speeds or any(speed not in SPEEDS for speed in speeds):
        raise ValueError(f"speeds must be taken from {SPEEDS}, not {speeds!r}")
    bands = tuple(sorted(BAND[speed] for speed in speeds))

    # the strobe and step decks drive the pads from slice A's driver at its calibrated codes
    driver = pool_map({"driver": lambda: codes.driver_codes(rundir / "driver", corner)})["driver"]
    drive = (driver["pu_code"], driver["pd_code"])
    jobs = {
        "strobe": lambda: strobe.strobe_table(rundir / "strobe", corner, drive, bands=bands),
        "steps": lambda: steps.step_responses(rundir / "steps", corner, *drive, 16),
        "receiver": lambda: receiver.characterise(rundir / "receiver", corner, jobs=3),
        "timing": lambda: transmit_timing(rundir / "timing", corner),
    }
    for speed in speeds:
        jobs[f"gate_{speed}"] = lambda speed=speed: gate.gate_table(rundir / f"gate_{speed}", corner, speed)
    if timing_half:
        jobs["timing_half"] = lambda: transmit_timing(rundir / "timing_half", corner, "half")
    found = pool_map(jobs)
    # a run of one speed leaves the other speed's gate table to its own, as with the strobe's
    # bands; the model reads it only at that other speed
    for speed in SPEEDS:
        found.setdefault(f"gate_{speed}", found[f"gate_{speeds[0]}"])
    found["driver"] = driver
    found["bands"] = bands
    model_dir = rundir / "model"
    params.write(model_dir, model_parameters(corner, found))
    return found, model_dir


def band_table(strobe_table, band):
    """The rise and fall strobe tables of one band, from a result that holds the bands
    found["bands"] lists, in that order."""
    bands = strobe_table.get("bands", (0, 1))
    if band not in bands:
        raise ValueError(f"band {band} was not characterised")
    index = list(bands).index(band)
    return {edge: strobe_table[edge][index] for edge in ("rise", "fall")}


def trained_path(rundir, corner, code, drive, lane=None):
    """Pad-to-clk_r delay of the full band at one code from the strobe path deck at the
    finer check step, each edge. With the lane's times (strobe.path_deck), the deck idles
    as the lane does and its first strobe pulses come under pulses."""
    vdd, _ = ngspice.corner_supplies(corner)
    rundir = ngspice.prepare(rundir, corner)
    _, order = strobe.dly_units((rundir / "cells.spice").read_text())
    found = strobe.run_path(rundir, corner, 0, vdd, order, drive, codes=(code,), step=strobe.CHECK_STEP, lane=lane)
    result = {edge: found[code][edge]["to_gate"] + found[code][edge]["to_clock"] for edge in ("rise", "fall")}
    if lane is not None:
        result["pulses"] = found["pulses"]
    return result


def table_errors(table, code, path):
    """The strobe table's full band at code less the path deck's delay there, each edge (seconds)."""
    full = band_table(table, 0)
    return {edge: full[edge][code] - path[edge] for edge in ("rise", "fall")}


# parameters in seconds, each entry held within 10 ps of the committed set
TIMING_KEYS = ("ck800", "tx", "strobe", "gate", "line.dt", "line.t0", "rx.dq_delay_rise", "rx.dq_delay_fall",
               "rx.resolve", "rx.wake", "rx.dqs_wake", "rx.vref_tau")
# driver tables, each entry within 5 % of itself; entries below 20 nA are held to 1 nA,
# because the leg sweeps resolve no finer
DRIVER_KEYS = ("driver",)
CURRENT_FLOOR = 20e-9


def parameter_leaves(fresh, committed, path=""):
    """(path, fresh array, committed array) of every numeric parameter of two sets."""
    if isinstance(committed, dict):
        if not isinstance(fresh, dict) or set(fresh) != set(committed):
            raise ValueError(f"parameter sets differ in their keys at {path or 'top'}")
        for key in committed:
            yield from parameter_leaves(fresh[key], committed[key], f"{path}.{key}" if path else key)
        return
    if isinstance(committed, str):
        return
    a = np.asarray(fresh, dtype=float)
    b = np.asarray(committed, dtype=float)
    if a.shape != b.shape:
        raise ValueError(f"parameter {path} has shape {a.shape}, the committed set {b.shape}")
    yield path, a, b


def in_group(path, keys):
    return any(path == key or path.startswith(key + ".") for key in keys)


def scale_pct(a, b):
    """Largest difference in percent of the committed array's largest magnitude."""
    scale = float(np.max(np.abs(b))) if b.size else 0.0
    if scale == 0.0:
        return 0.0 if np.all(a == 0) else math.inf
    return 100.0 * float(np.max(np.abs(a - b))) / scale


def drift(fresh, committed):
    """Drift of a fresh parameter set from the committed one, each group in its own terms.

    timing_ps is the largest difference of any timing entry, driver_pct the largest
    difference of a driver entry in percent of that entry (at least CURRENT_FLOOR), and
    other_pct the largest difference of any other array in percent of its largest entry."""
    figures = {"timing_ps": 0.0, "driver_pct": 0.0, "other_pct": 0.0}
    for path, a, b in parameter_leaves(fresh, committed):
        if a.size == 0:
            continue
        if in_group(path, TIMING_KEYS):
            value, key = 1e12 * float(np.max(np.abs(a - b))), "timing_ps"
        elif in_group(path, DRIVER_KEYS):
            value = 100.0 * float(np.max(np.abs(a - b) / np.maximum(np.abs(b), CURRENT_FLOOR)))
            key = "driver_pct"
        else:
            value, key = scale_pct(a, b), "other_pct"
        figures[key] = max(figures[key], value)
    return figures


def code_spare_pct(code, codes_in_range=128):
    if not 0 <= code < codes_in_range:
        raise ValueError(f"code {code} out of range")
    return 100.0 * min(code, codes_in_range - 1 - code) / (codes_in_range - 1)


def rx_rst_margin(hold, rise, fall):
    """rx_rst's release after the longest strobe path of a band, over both edges and every code."""
    return hold - max(max(rise), max(fall))


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick the worst of")
    if not all(math.isfinite(v) for v in values):
        raise ValueError("a value to pick the worst of is not a number")
    return max(values, key=abs)


def after_training(corner, rundir, trained, submit=None, lane=None):
    """Transistor runs at the codes trained on the model: the gate's margins at both speeds,
    the driver's impedance and the full band's strobe path at the trained code, which idles
    as the lane does when lane holds the lane's times (strobe.path_deck).

    trained maps a speed to its training result, or to a zero-argument call that waits for
    it. Returns zero-argument jobs by name, for pool_map."""
    def result(speed):
        value = trained[speed]
        return value() if callable(value) else value

    shift = gate.PREAMBLE_WORD - LOGIC_PREAMBLE_WORD

    def margin(speed):
        codes_found = result(speed)
        full = result("full")
        return gate.gate_margin(rundir / f"margin_{speed}", corner, speed, codes_found["gate_word"] + shift,
                                codes_found["gate_delay"], (full["pu_code"], full["pd_code"]))

    def zq():
        full = result("full")
        return codes.impedance(rundir / "zq", corner, full["pu_code"], full["pd_code"])

    def path():
        full = result("full")
        return trained_path(rundir / "path", corner, full["dly_code"], (full["pu_code"], full["pd_code"]), lane)

    jobs = {f"margin_{speed}": (lambda speed=speed: margin(speed)) for speed in SPEEDS}
    jobs.update(zq=zq, path=path)
    return jobs


def training_figures(trained):
    """Word clocks of each speed's training, or its error code, or its model assertions, and
    the idle figures."""
    figures = {}
    for speed in (speed for speed in SPEEDS if speed in trained):
        # a model assertion voids the training as an error code does
        if trained[speed]["assertion_errors"]:
            figures[f"training_assertions_{speed}"] = trained[speed]["assertion_errors"]
        elif trained[speed]["train_error"] == 0:
            figures[f"training_clocks_{speed}"] = trained[speed]["training_clocks"]
        else:
            figures[f"training_error_{speed}"] = trained[speed]["train_error"]
    figures.update(idle_figures(trained))
    return figures


def idle_figures(trained):
    """Idle exit at the worse speed and the codes that idle moved, summed over the speeds.

    After training, both slices enter idle, and on one word-clock edge both take the exit
    request and slice B asks for a burst. idle_exit_clocks counts slice B's word clocks from
    that edge to the edge on which gearbox_rx delivers the first word equal to the first one
    sent, the worse of an exit on an even and on an odd count. idle_codes_changed counts both
    slices' pu and pd codes and slice B's VREF, delay, gate delay and latency that idle moved.
    A speed whose training ended in an error or a model assertion leaves both figures out, so
    that their rows fail."""
    runs = [trained[speed] for speed in SPEEDS if speed in trained]
    if not runs:
        raise ValueError("no training run to take the idle figures from")
    for run in runs:
        missing = [key for key in ("idle_exit_clocks", "idle_codes_changed") if key not in run]
        if missing:
            raise ValueError("a training run printed no " + ", ".join(missing))
    if any(run["assertion_errors"] or run["train_error"] != 0 for run in runs):
        return {}
    return {"idle_exit_clocks": max(run["idle_exit_clocks"] for run in runs),
            "idle_codes_changed": sum(run["idle_codes_changed"] for run in runs)}


def block_figures(corner, found, trained, measured, fresh=None, committed=None):
    """Every block figure, by its printed name, in its printed unit.

    found is characterise's result at both speeds, trained the training results by speed,
    measured the results of after_training's jobs, and fresh and committed the model's
    parameter sets compared at typical."""
    table = found["strobe"]
    rx = found["receiver"]
    full = trained["full"]
    figures = training_figures(trained)
    figures["zq_pullup_ohm"] = round(measured["zq"]["pu_ohm"], 2)
    figures["zq_pulldown_ohm"] = round(measured["zq"]["pd_ohm"], 2)
    figures["dqs_nonmonotonic_steps"] = table["nonmonotonic_steps"]
    figures["dqs_step_full_ps"] = round(table["step_full"] * 1e12, 2)
    figures["dqs_range_full_ps"] = round(table["range_full"] * 1e12, 1)
    figures["dqs_step_half_ps"] = round(table["step_half"] * 1e12, 2)
    figures["dqs_range_half_ps"] = round(table["range_half"] * 1e12, 1)
    figures["rx_resolve_ps"] = round(rx["rx_resolve"] * 1e12, 1)
    errors = table_errors(table, full["dly_code"], measured["path"])
    for edge in ("rise", "fall"):
        figures[f"strobe_table_error_{edge}_ps"] = round(errors[edge] * 1e12, 2)
    figures["strobe_table_error_ps"] = round(abs(worst(errors.values())) * 1e12, 2)

    # the project's own figures
    for speed in SPEEDS:
        margin = measured[f"margin_{speed}"]
        figures[f"gate_early_{speed}_ps"] = round(margin["early_margin"] * 1e12, 1)
        figures[f"gate_late_{speed}_ps"] = round(margin["late_margin"] * 1e12, 1)
    if "pulses" in measured["path"]:
        first = strobe.first_pulse(measured["path"]["pulses"], {"rise": rx["aperture_rise"], "fall": rx["aperture_fall"]},
                                   rx["rx_resolve"])
        figures["first_pulse_edge"] = first["edge"]
        figures["first_pulse_window_ps"] = round(first["window"] * 1e12, 1)
        figures["first_pulse_margin_ps"] = round(first["margin"] * 1e12, 1)
        figures["lead_pulse_window_ps"] = round(first["lead_window"] * 1e12, 1)
    figures["pu_code_spare_pct"] = round(code_spare_pct(full["pu_code"]), 1)
    figures["pd_code_spare_pct"] = round(code_spare_pct(full["pd_code"]), 1)
    figures["dqs_rise_fall_full_ps"] = round(table["rise_fall_max"][0] * 1e12, 1)
    figures["dqs_rise_fall_half_ps"] = round(table["rise_fall_max"][1] * 1e12, 1)
    figures["dq_pin_ff"] = round(rx["pin_cap"] * 1e15, 1)
    figures["dq_delay_ps"] = round(max(table["data"].values()) * 1e12, 1)
    figures["deser_slack_ps"] = round(rx["deser_slack"] * 1e12, 1)
    figures["rx_aperture_rise_ps"] = round(rx["aperture_rise"] * 1e12, 1)
    figures["rx_aperture_fall_ps"] = round(rx["aperture_fall"] * 1e12, 1)
    figures["rx_wake_ps"] = round(rx["wake"] * 1e12, 1)
    figures["dqs_wake_ps"] = round(rx["dqs_wake"] * 1e12, 1)
    for speed in SPEEDS:
        band = band_table(table, BAND[speed])
        margin = rx_rst_margin(found[f"gate_{speed}"]["rx_rst_hold"], band["rise"], band["fall"])
        figures[f"rx_rst_margin_{speed}_ps"] = round(margin * 1e12, 1)
    figures["wclk_skew_ps"] = round(found["timing"]["wclk_skew"] * 1e12, 2)
    if committed is not None:
        drifted = drift(fresh, committed)
        figures["params_timing_drift_ps"] = round(drifted["timing_ps"], 2)
        figures["params_driver_drift_pct"] = round(drifted["driver_pct"], 2)
        figures["params_drift_pct"] = round(drifted["other_pct"], 2)
    return figures


def print_figures(figures, stream=sys.stdout):
    for name, value in figures.items():
        print(f"{name} = {value}", file=stream)


def characterise_and_train(corner, rundir, compare=True):
    """Both bands at the corner, training at both speeds, then the transistor runs at the
    codes found. Returns the characterisation, the model's folder, the trainings and the
    block figures, with the drift from the committed typical set where compare holds."""
    found, model_dir = characterise(corner, rundir)
    trained = pool_map({speed: (lambda speed=speed: icarus.train(model_dir, rundir / f"train_{speed}", speed))
                        for speed in SPEEDS})
    measured = pool_map(after_training(corner, rundir, trained))
    committed = params.read(TYPICAL_PARAMS) if corner == "typical" and compare else None
    figures = block_figures(corner, found, trained, measured, params.read(model_dir), committed)
    return found, model_dir, trained, figures


def main():
    parser = argparse.ArgumentParser(description="Souva blocks and the model at one corner")
    parser.add_argument("--corner", default=None, choices=sorted(ngspice.CORNERS))
    parser.add_argument("--dir", default=None, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--write-typical", default=None,
                        help="also copy the parameter set here (the committed typical set)")
    args = parser.parse_args()

    rundir = pathlib.Path(args.dir or os.environ.get("SIGNOFF_DIR") or "build/blocks").resolve()
    corner = args.corner or ngspice.corner_name()
    # a set that replaces the committed one is not held against it, which may no longer read
    found, model_dir, _, figures = characterise_and_train(corner, rundir, compare=not args.write_typical)
    (rundir / "found.json").write_text(json.dumps(found, indent=1, default=float))
    print_figures(figures)
    if args.write_typical:
        params.write(pathlib.Path(args.write_typical), params.read(model_dir),
                     command=f"python3 benches/blocks.py --corner {corner} --write-typical {args.write_typical}")
    print(f"cpu_minutes = {stimulus.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
