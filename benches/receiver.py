#!/usr/bin/env python3
"""DQ receiver of slice B, characterised at one corner for the model and the lane bench.

The receiver is measured as it sits in the slice: the pad, its ESD, the ODT and
the idle driver on the pin, a 50 ohm source like the channel, VREF from the
ladder, slicer clocks from clkbuf, and deser4 and rx_div behind the slicers.
"""
import argparse
import concurrent.futures
import json
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngspice  # noqa: E402

STROBE = 1.25e-9
EDGE = 50e-12
PAD_EDGE = 100e-12
SOURCE_OHM = 50
TIE_OHM = 100
CLOCK_OHM = 300
OVERDRIVE = 20e-3
OVERDRIVE_TOLERANCE = 1.5e-3
VREF_CODE = 8
VREF_STEP_CODE = 16
PIN_HZ = 100e6
LEGS = 7

# strobe source edges, rx_div released while the strobe is parked
FIRST_EDGE = 1.0e-9
RESET_RELEASE = 0.5e-9
# clkbuf delay assumed when the pad edges are placed; the edges are measured afterwards
CLOCK_DELAY = 230e-12
# small levels change this long after the fall slicer's source edge, after its decision at every corner
LEVEL_CHANGE = 450e-12
# pad levels by strobe cycle: p and n are VREF +- OVERDRIVE, lo and hi the full swing.
# The small levels come first, from an operating point at n, because every pad step kicks
# VREF through the preamplifier's input pair and the ladder takes tens of nanoseconds to recover.
PATTERN = ["n", "n", "p", "n", "p", "n", "lo", "hi", "lo"]
MEASURED_CYCLES = range(2, 6)

# the preamplifier wakes with the strobe parked, then VREF steps from code 8 to 16.
# Waking kicks VREF through the input pair, so the step waits for the ladder to recover.
WAKE_AT = 1e-9
VREF_AT = 130e-9
VREF_STOP = 280e-9
WAKE_FRACTION = 0.9
SETTLED_SPAN = 20e-9
SETTLED_VREF = 0.5e-3

# dqs_rx wakes with the strobe toggling at the lane's rate. Each copy of the pin and dqs_rx has
# its own enable, leading the strobe edge WAKE_EDGE by its share of a half period, so that the
# copies together place the wake within a twelfth of a half period whatever its length.
WAKE_COPIES = 12
WAKE_EDGE = 2
WAKE_STOP = 8e-9
SETTLED_EDGES = 4
# the lane's strobe is held to 5 ps of the model's table
DQS_DELAY_TOLERANCE = 5e-12

PROBES = ["v(dq)", "v(vref)", "v(xrx.pre_p)", "v(xrx.pre_n)", "v(clk_r)", "v(clk_f)",
          "v(q_r)", "v(q_f)", "v(xdes_r.s0)", "v(xdes_f.s0)"]
STATIC_PROBES = ["v(vref)", "v(xrx.pre_p)", "v(xrx.pre_n)", "v(en)", "v(c4)"]

# slicer outputs to rxd bits, first bit on the line is rxd0
SLICER_BITS = {"rise": [0, 2, 4, 6], "fall": [1, 3, 5, 7]}

# A data edge that crosses the slicer input up to the aperture after the slicer's clock still
# sets its decision (about 60 ps at typical), so the model samples that long after the clock.
# The run places edges at these times after each clock, from the timing run's clock and data
# delays.
APERTURE_STEPS = np.arange(25e-12, 125.1e-12, 5e-12)
APERTURE_LEAD = 3
APERTURE_PROBES = ["v(xrx.pre_p)", "v(xrx.pre_n)", "v(clk_r)", "v(q_r)", "v(q_f)"]

# each slicer's threshold without mismatch, the model's receiver offsets
THRESHOLD_DECK = pathlib.Path(__file__).resolve().parent / "blocks" / "rxfe_threshold.cir"
OFFSET_LIMIT = 20e-3


def netlist(title, source, strobe, enable, codes, source_ohm=SOURCE_OHM):
    """The receive path of slice B with the given sources for pad, strobe, enable and VREF code."""
    gates = " ".join(["gu"] + [f"gu{k}" for k in range(LEGS)] + ["gd"] + [f"gd{k}" for k in range(LEGS)])
    lines = [title, ".include header.spice", ".include cells.spice",
             "* latches of deser4 and rx_div float at dc, and the operating point needs a path for them",
             ".option klu rshunt=1e9", "",
             "vdd vdd 0 {vdd}", "vq vddq 0 {vddq}",
             f"rtie1 vdd tie1 {TIE_OHM}", f"rtie0 tie0 0 {TIE_OHM}", "",
             "* channel-like source",
             f"vsrc src 0 {source}", f"rsrc src dq {source_ohm:g}", "",
             "* pin: pad, odt on, idle driver",
             "xpad dq vdd vddq 0 pad",
             "xodt dq tie1 0 odt",
             "xpre tie0 tie0 " + " ".join(["tie0"] * (2 * LEGS)) + f" {gates} vdd 0 predrv",
             f"xdrv dq {gates} vddq 0 drv", "",
             "* vref ladder",
             f"xvref vref {' '.join(codes)} vddq vdd 0 vref",
             "cw_vref vref 0 10f", "",
             "* receiver, strobe buffer, divider and deserialisers",
             f"xrx dq vref {enable} clk_r clk_f q_r q_f vdd 0 rxfe",
             f"vdqs dqs_s 0 {strobe}", f"rdqs dqs_s dqs_d {CLOCK_OHM}",
             "xclk dqs_d tie0 tie0 clk_r clk_f vdd 0 clkbuf",
             "cw_clk_r clk_r 0 10f", "cw_clk_f clk_f 0 10f",
             f"vrst rst_s 0 pwl(0 {{vdd}} {RESET_RELEASE:.4e} {{vdd}} {RESET_RELEASE + EDGE:.4e} 0)",
             "rrst rst_s rst 1k",
             "xdiv clk_r clk_f rst rclk vdd 0 rx_div",
             "xdes_r q_r clk_f rclk rxd0 rxd2 rxd4 rxd6 vdd 0 deser4",
             "xdes_f q_f clk_r rclk rxd1 rxd3 rxd5 rxd7 vdd 0 deser4",
             "* byte logic inputs"]
    lines += [f"cl_rxd{k} rxd{k} 0 2f" for k in range(8)] + ["cl_rclk rclk 0 5f", ""]
    return lines


def pin_deck(vddq):
    """Pin capacitance from an ac source at vddq/4 on the pad, and the dc load of the pin."""
    codes = ["tie0", "tie0", "tie0", "tie1", "tie0"]
    lines = netlist("receiver pin", f"dc {vddq / 4:.6g} ac 1", "dc 0", "tie1", codes, source_ohm=1e-3)
    lines += [".control", "op",
              "let pin_amps = -i(vsrc)",
              "let pin_volts = v(dq)",
              "let vref_volts = v(vref)",
              'echo "pin_amps = $&pin_amps"', 'echo "pin_volts = $&pin_volts"', 'echo "vref_volts = $&vref_volts"',
              f"ac lin 1 {PIN_HZ:g} {PIN_HZ:g}",
              f"let pin_cap = -imag(i(vsrc)) / (2 * pi * {PIN_HZ:g})",
              'echo "pin_cap = $&pin_cap"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_pin(log):
    values = ngspice.measures(log)
    for key in ("pin_amps", "pin_volts", "vref_volts", "pin_cap"):
        if key not in values or not math.isfinite(values[key]):
            raise RuntimeError(f"pin run gave no {key}")
    if values["pin_amps"] <= 0 or values["pin_volts"] <= 0:
        raise RuntimeError("pin run found no dc load on the pad")
    if not 50e-15 < values["pin_cap"] < 5e-12:
        raise RuntimeError(f"pin capacitance {values['pin_cap']:g} F is not plausible")
    load = values["pin_volts"] / values["pin_amps"]
    return {"pin_cap": values["pin_cap"], "pin_ohm": load, "vref": values["vref_volts"],
            "divider": load / (load + SOURCE_OHM)}


def source_edges():
    """Rising edges of the strobe source, half way up, by cycle."""
    return [FIRST_EDGE + EDGE / 2 + n * STROBE for n in range(len(PATTERN) + 2)]


def pad_schedule(vddq, vref, divider):
    """Source levels by pattern name and the times of each level change."""
    levels = {"lo": 0.0, "hi": vddq,
              "p": (vref + OVERDRIVE) / divider, "n": (vref - OVERDRIVE) / divider}
    edges = source_edges()
    changes = []
    for n in range(1, len(PATTERN)):
        if PATTERN[n] == PATTERN[n - 1]:
            continue
        previous = n - 1
        if {PATTERN[n], PATTERN[previous]} <= {"lo", "hi"}:
            # full-swing edges half way between the strobe edges, as in the lane
            at = edges[previous] + 0.75 * STROBE + CLOCK_DELAY
        else:
            at = edges[previous] + 0.5 * STROBE + LEVEL_CHANGE
        changes.append((at, PATTERN[previous], PATTERN[n]))
    return levels, changes


def pwl_text(points):
    return "pwl(" + " ".join(f"{t:.5e} {v:.6g}" for t, v in points) + ")"


def pad_source(levels, changes):
    points = [(0.0, levels[PATTERN[0]])]
    for at, old, new in changes:
        points += [(at - PAD_EDGE / 2, levels[old]), (at + PAD_EDGE / 2, levels[new])]
    return pwl_text(points)


def timing_deck(vddq, vref, divider):
    levels, changes = pad_schedule(vddq, vref, divider)
    stop = source_edges()[len(PATTERN) + 1]
    strobe = (f"pulse(0 {{vdd}} {FIRST_EDGE:.4e} {EDGE:.3e} {EDGE:.3e} "
              f"{STROBE / 2 - EDGE:.4e} {STROBE:.4e})")
    codes = ["tie0", "tie0", "tie0", "tie1", "tie0"]
    lines = netlist("receiver timing", pad_source(levels, changes), strobe, "tie1", codes)
    lines += [f".tran 5p {stop:.4e}", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", "save " + " ".join(PROBES), "run", "wrdata timing.txt " + " ".join(PROBES),
              ".endc", ".end", ""]
    return "\n".join(lines), changes


def static_deck(vddq, vref, divider):
    """Wake with the strobe parked, then a VREF step of eight codes."""
    high = "{vdd}"
    enable = f"pwl(0 0 {WAKE_AT:.4e} 0 {WAKE_AT + EDGE:.4e} {high})"
    falling = f"pwl(0 {high} {VREF_AT:.4e} {high} {VREF_AT + EDGE:.4e} 0)"
    rising = f"pwl(0 0 {VREF_AT:.4e} 0 {VREF_AT + EDGE:.4e} {high})"
    codes = ["tie0", "tie0", "tie0", "c3", "c4"]
    lines = netlist("receiver wake and vref", f"dc {(vref + OVERDRIVE) / divider:.6g}", "dc 0", "en", codes)
    lines += [f"ven en_s 0 {enable}", f"ren en_s en {TIE_OHM}",
              f"vc3 c3_s 0 {falling}", f"rc3 c3_s c3 {TIE_OHM}",
              f"vc4 c4_s 0 {rising}", f"rc4 c4_s c4 {TIE_OHM}", "",
              f".tran 50p {VREF_STOP:.4e}", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", "save " + " ".join(STATIC_PROBES), "run",
              "wrdata static.txt " + " ".join(STATIC_PROBES), ".endc", ".end", ""]
    return "\n".join(lines)


def wake_leads():
    return [k * STROBE / 2 / WAKE_COPIES for k in range(WAKE_COPIES)]


def dqs_wake_deck(vddq):
    """Copies of dqs_rx behind the strobe pads, ODT and idle drivers, each loaded by a shut gate
    and woken by its own enable.

    The strobe pair swings 0 to VDDQ behind 50 ohm into the ODT, as at slice B's pads."""
    off = " ".join(["tie0"] * (2 * LEGS + 2))
    edge = FIRST_EDGE + PAD_EDGE / 2 + WAKE_EDGE * STROBE / 2
    lines = ["dqs_rx wake", ".include header.spice", ".include cells.spice",
             "* the shut gates' latches float at dc. KLU takes a third of the time, but its first Newton",
             "* pass at the operating point finds the ODT tail of a pad at 0 V singular, so the run goes",
             "* straight to gmin stepping.",
             ".option klu rshunt=1e9 noopiter", "",
             "vdd vdd 0 {vdd}", "vq vddq 0 {vddq}",
             f"rtie1 vdd tie1 {TIE_OHM}", f"rtie0 tie0 0 {TIE_OHM}", "",
             "* strobe pair",
             f"vt src_t 0 pulse(0 {vddq:.6g} {FIRST_EDGE:.4e} {PAD_EDGE:.3e} {PAD_EDGE:.3e} "
             f"{STROBE / 2 - PAD_EDGE:.4e} {STROBE:.4e})",
             f"vc src_c 0 pulse({vddq:.6g} 0 {FIRST_EDGE:.4e} {PAD_EDGE:.3e} {PAD_EDGE:.3e} "
             f"{STROBE / 2 - PAD_EDGE:.4e} {STROBE:.4e})"]
    probes = []
    for k, lead in enumerate(wake_leads()):
        lines += ["", f"* copy {k}"]
        for pin in ("t", "c"):
            node = f"dqs_{pin}{k}"
            lines += [f"rsrc_{pin}{k} src_{pin} {node} {SOURCE_OHM}",
                      f"xpad_{pin}{k} {node} vdd vddq 0 pad",
                      f"xodt_{pin}{k} {node} tie1 0 odt",
                      f"xdrv_{pin}{k} {node} {off} vddq 0 drv"]
        at = edge - lead
        lines += [f"ven{k} en{k}_s 0 pwl(0 0 {at - EDGE / 2:.5e} 0 {at + EDGE / 2:.5e} {{vdd}})",
                  f"ren{k} en{k}_s en{k} {TIE_OHM}",
                  f"xrx{k} dqs_t{k} dqs_c{k} en{k} out{k} vdd 0 dqs_rx",
                  f"xgate{k} out{k} tie0 tie0 tie0 tie0 tie0 tie0 gated{k} rx_rst{k} vdd 0 dqs_gate"]
        probes += [f"v(dqs_t{k})", f"v(dqs_c{k})", f"v(en{k})", f"v(out{k})"]
    lines += ["", f".tran 10p {WAKE_STOP:.4e}", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", "save " + " ".join(probes), "run",
              "wrdata dqs_wake.txt " + " ".join(probes), ".endc", ".end", ""]
    return "\n".join(lines)


def wake_time(time, strobe, enable, out, vdd):
    """Time from one dqs_rx's enable to the first strobe edge at its input from which every edge
    is passed correctly: one output edge of the strobe's direction before the next strobe edge,
    and none of the other, at the settled delay of that direction within DQS_DELAY_TOLERANCE.

    The settled delay is the mean over the last SETTLED_EDGES edges of each direction, which
    must agree among themselves."""
    half = vdd / 2
    enabled = measure.crossings(time, enable, half, True)
    if enabled.size != 1:
        raise RuntimeError("dqs_rx's enable does not rise once")
    outputs = {rising: measure.crossings(time, out, half, rising) for rising in (True, False)}
    if any(np.any(crossed < enabled[0]) for crossed in outputs.values()):
        raise RuntimeError("dqs_rx passes the strobe before it is enabled")
    edges = sorted([(t, True) for t in measure.crossings(time, strobe, 0.0, True)]
                   + [(t, False) for t in measure.crossings(time, strobe, 0.0, False)])
    edges = [(t, rising) for t, rising in edges if t > enabled[0]]
    delays = []
    for k, (t, rising) in enumerate(edges[:-1]):
        until = edges[k + 1][0]
        own = outputs[rising][(outputs[rising] > t) & (outputs[rising] < until)]
        other = outputs[not rising][(outputs[not rising] > t) & (outputs[not rising] < until)]
        delays.append((t, rising, float(own[0] - t) if own.size == 1 and other.size == 0 else None))
    settled = {}
    for rising in (True, False):
        last = [delay for _, edge_rising, delay in delays if edge_rising == rising][-SETTLED_EDGES:]
        if len(last) < SETTLED_EDGES or None in last:
            raise RuntimeError("dqs_rx does not pass the last strobe edges of the run")
        if max(last) - min(last) > DQS_DELAY_TOLERANCE:
            raise RuntimeError("dqs_rx's delay is still moving at the end of the run")
        settled[rising] = float(np.mean(last))
    first = None
    for t, rising, delay in delays:
        if delay is None or abs(delay - settled[rising]) > DQS_DELAY_TOLERANCE:
            first = None
        elif first is None:
            first = t
    return first - enabled[0]


def dqs_wake(table, vdd):
    """The shortest wake of the copies: the time from rx_en to the first strobe edge that dqs_rx
    passes correctly, to within the copies' spacing."""
    time = column(table, "time")
    wakes = [wake_time(time, column(table, f"v(dqs_t{k})") - column(table, f"v(dqs_c{k})"),
                       column(table, f"v(en{k})"), column(table, f"v(out{k})"), vdd)
             for k in range(WAKE_COPIES)]
    return min(wakes)


def first_after(times, t, before=math.inf):
    later = times[(times > t) & (times < before)]
    return float(later[0]) if later.size else None


def column(table, name):
    if name not in table:
        raise RuntimeError(f"waveform table has no {name}")
    return table[name]


def path_delays(table, changes):
    """Pad crossing of VREF to the preamplifier's differential output crossing zero, full-swing edges."""
    time = column(table, "time")
    pad = column(table, "v(dq)") - column(table, "v(vref)")
    pre = column(table, "v(xrx.pre_p)") - column(table, "v(xrx.pre_n)")
    delays = {}
    for at, old, new in changes:
        if {old, new} != {"lo", "hi"}:
            continue
        rising = new == "hi"
        window = (at - STROBE / 4, at + STROBE / 2)
        pad_cross = [t for t in measure.crossings(time, pad, 0.0, rising) if window[0] < t < window[1]]
        if len(pad_cross) != 1:
            raise RuntimeError(f"pad crosses VREF {len(pad_cross)} times at the edge near {at:.3e} s")
        pre_cross = [t for t in measure.crossings(time, pre, 0.0, rising)
                     if pad_cross[0] - STROBE / 4 < t < pad_cross[0] + STROBE / 2]
        if not pre_cross:
            raise RuntimeError(f"preamplifier output does not follow the pad edge near {at:.3e} s")
        delays["dq_delay_rise" if rising else "dq_delay_fall"] = pre_cross[-1] - pad_cross[0]
    if set(delays) != {"dq_delay_rise", "dq_delay_fall"}:
        raise RuntimeError("the schedule has no rising and falling full-swing pad edge")
    return delays


def decisions(table, vdd, vref):
    """Resolve time, deserialiser lead and capture of every slicer decision at +-OVERDRIVE about vref."""
    time = column(table, "time")
    half = vdd / 2
    overdrive = column(table, "v(dq)") - vref
    kicked = column(table, "v(dq)") - column(table, "v(vref)")
    clocks = {"r": measure.crossings(time, column(table, "v(clk_r)"), half, True),
              "f": measure.crossings(time, column(table, "v(clk_f)"), half, True)}
    edges = source_edges()
    found = []
    for n in MEASURED_CYCLES:
        level = PATTERN[n]
        if level not in ("p", "n"):
            raise RuntimeError(f"cycle {n} carries no small level")
        bit = level == "p"
        for slicer, own, capture in (("rise", "r", "f"), ("fall", "f", "r")):
            start = edges[n] if slicer == "rise" else edges[n] + STROBE / 2
            edge = first_after(clocks[own], start, start + STROBE / 2)
            if edge is None:
                raise RuntimeError(f"no {slicer} slicer clock edge in cycle {n}")
            seen = float(np.interp(edge, time, overdrive))
            if abs(abs(seen) - OVERDRIVE) > OVERDRIVE_TOLERANCE or (seen > 0) != bit:
                raise RuntimeError(f"pad is {seen * 1e3:.2f} mV from VREF at the {slicer} decision of cycle {n}")
            effective = float(np.interp(edge, time, kicked))
            q = column(table, f"v(q_{own})")
            settle = first_after(measure.crossings(time, q, half, bit), edge, edge + STROBE)
            if settle is None:
                raise RuntimeError(f"{slicer} slicer does not resolve {level} in cycle {n}")
            captured_at = first_after(clocks[capture], edge, edge + STROBE)
            if captured_at is None:
                raise RuntimeError(f"no capturing edge after the {slicer} decision of cycle {n}")
            held = np.interp(captured_at + STROBE / 2, time, column(table, f"v(xdes_{own}.s0)"))
            found.append({"slicer": slicer, "cycle": n, "bit": int(bit), "resolve": settle - edge, "overdrive": abs(effective),
                          "lead": captured_at - settle, "captured": bool((held > half) == bit)})
    return found


def timing_figures(found):
    if not found:
        raise RuntimeError("no slicer decisions to judge")
    for slicer in ("rise", "fall"):
        for bit in (0, 1):
            if not any(d["slicer"] == slicer and d["bit"] == bit for d in found):
                raise RuntimeError(f"no {slicer} slicer decision of a {bit}")
    return {"rx_resolve": max(d["resolve"] for d in found),
            "deser_slack": min(d["lead"] for d in found),
            "deser_errors": sum(0 if d["captured"] else 1 for d in found),
            "rx_overdrive_min": min(d["overdrive"] for d in found)}


def static_figures(table, vdd):
    """Wake time of the preamplifier, and the VREF step and time constant."""
    time = column(table, "time")
    half = vdd / 2
    pre = column(table, "v(xrx.pre_p)") - column(table, "v(xrx.pre_n)")
    enabled = measure.crossings(time, column(table, "v(en)"), half, True)
    if enabled.size != 1:
        raise RuntimeError("the preamplifier enable does not rise once")
    settled = float(np.interp(VREF_AT, time, pre))
    if settled < OVERDRIVE:
        raise RuntimeError(f"preamplifier output settles at {settled * 1e3:.2f} mV, no gain")
    earlier = float(np.interp(VREF_AT - SETTLED_SPAN, time, pre))
    if abs(settled - earlier) > (1 - WAKE_FRACTION) / 2 * settled:
        raise RuntimeError("preamplifier output is still moving when VREF steps")
    woken = first_after(measure.crossings(time, pre, WAKE_FRACTION * settled, True), enabled[0])
    if woken is None or woken > VREF_AT:
        raise RuntimeError("preamplifier output never reaches its settled value")

    vref = column(table, "v(vref)")
    code_edge = measure.crossings(time, column(table, "v(c4)"), half, True)
    if code_edge.size != 1:
        raise RuntimeError("the VREF code does not change once")
    before = float(np.interp(code_edge[0], time, vref))
    if abs(before - float(np.interp(code_edge[0] - SETTLED_SPAN, time, vref))) > SETTLED_VREF:
        raise RuntimeError("VREF is still recovering from the wake when its code steps")
    after = float(vref[-1])
    step = (after - before) / (VREF_STEP_CODE - VREF_CODE)
    if step <= 0:
        raise RuntimeError("VREF does not rise with its code")
    reached = first_after(measure.crossings(time, vref, before + (1 - math.exp(-1)) * (after - before), True),
                          code_edge[0])
    if reached is None:
        raise RuntimeError("VREF never reaches 63 % of its step")
    tau = reached - code_edge[0]
    if time[-1] - code_edge[0] < 6 * tau:
        raise RuntimeError(f"VREF time constant {tau:.3e} s is too long for the run to settle")
    return {"wake": woken - enabled[0], "vref_step": step, "vref_tau": tau}


def read_offsets(log):
    """Both slicers' decision thresholds against VREF from the threshold deck, in volts."""
    values = ngspice.measures(log)
    offsets = {}
    for slicer in ("r", "f"):
        key = f"rx_threshold_{slicer}_mv"
        if key not in values or not math.isfinite(values[key]):
            raise RuntimeError(f"threshold run gave no {key}")
        if abs(values[key]) > OFFSET_LIMIT * 1e3:
            raise RuntimeError(f"{key} = {values[key]:g} is not plausible")
        offsets[f"offset_{slicer}"] = values[key] * 1e-3
    return offsets


def clock_delay(table, vdd):
    """Strobe source edge to the rise slicer's clock, from the timing run."""
    time = column(table, "time")
    clocks = measure.crossings(time, column(table, "v(clk_r)"), vdd / 2, True)
    edge = source_edges()[2]
    later = clocks[(clocks > edge) & (clocks < edge + STROBE / 2)]
    if later.size != 1:
        raise RuntimeError(f"{later.size} rise slicer clock edges after strobe source edge 2")
    return float(later[0] - edge)


def aperture_deck(vddq, clock, path):
    """Full-swing pad edges placed at APERTURE_STEPS after each slicer's clock, one a clock.

    clock is the strobe source edge to the slicer clock, path the pad edge to the
    preamplifier's output crossing, both from the timing run.
    Returns the deck and the plan: (cycle, pattern) for every judged cycle. Pattern up
    rises near the rise slicer's clock and falls back near the fall slicer's, down the
    reverse, so both slicers see an edge of each direction at every step."""
    points, level, plan = [(0.0, 0.0)], 0.0, []
    edges = [FIRST_EDGE + EDGE / 2 + n * STROBE for n in range(APERTURE_LEAD + 2 * len(APERTURE_STEPS) + 3)]

    def move(at, new):
        nonlocal level
        points.extend([(at - PAD_EDGE / 2, level), (at + PAD_EDGE / 2, new)])
        level = new

    cycle = APERTURE_LEAD
    for pattern, first, second in (("up", vddq, 0.0), ("down", 0.0, vddq)):
        if level != second:
            # a level change well away from both clocks, in a cycle of its own
            move(edges[cycle] + clock + STROBE / 4, second)
            cycle += 1
        for step in APERTURE_STEPS:
            move(edges[cycle] + clock + step - path, first)
            move(edges[cycle] + STROBE / 2 + clock + step - path, second)
            plan.append((cycle, pattern))
            cycle += 1
    strobe = (f"pulse(0 {{vdd}} {FIRST_EDGE:.4e} {EDGE:.3e} {EDGE:.3e} "
              f"{STROBE / 2 - EDGE:.4e} {STROBE:.4e})")
    codes = ["tie0", "tie0", "tie0", "tie1", "tie0"]
    lines = netlist("slicer aperture", pwl_text(points), strobe, "tie1", codes)
    lines += [f".tran 5p {edges[cycle + 1]:.4e}", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", "save " + " ".join(APERTURE_PROBES), "run",
              "wrdata aperture.txt " + " ".join(APERTURE_PROBES), ".endc", ".end", ""]
    return "\n".join(lines), plan


def aperture_figures(table, plan, vdd):
    """Time from each slicer's clock edge (vdd/2) to the last instant at which a data edge at
    its input (the preamplifier's output through zero) still sets the decision, averaged over
    the two edge directions. The rise slicer's clock is clk_r rising, the fall slicer's clk_r
    falling, as the lane times them."""
    time = column(table, "time")
    pre = column(table, "v(xrx.pre_p)") - column(table, "v(xrx.pre_n)")
    clock = column(table, "v(clk_r)")
    edges = {"rise": measure.crossings(time, clock, vdd / 2, True),
             "fall": measure.crossings(time, clock, vdd / 2, False)}
    seen = {(slicer, pattern): ([], []) for slicer in ("rise", "fall") for pattern in ("up", "down")}
    for cycle, pattern in plan:
        start = FIRST_EDGE + EDGE / 2 + cycle * STROBE
        for slicer, output, offset in (("rise", "v(q_r)", 0.0), ("fall", "v(q_f)", STROBE / 2)):
            # the rise slicer meets the pattern's first edge, the fall slicer its second
            rising = (pattern == "up") == (slicer == "rise")
            clocks = edges[slicer][(edges[slicer] > start + offset) & (edges[slicer] < start + offset + STROBE / 2)]
            if clocks.size != 1:
                raise RuntimeError(f"{clocks.size} {slicer} slicer clock edges in aperture cycle {cycle}")
            crossings = measure.crossings(time, pre, 0.0, rising)
            crossings = crossings[np.abs(crossings - clocks[0]) < STROBE / 4]
            if crossings.size != 1:
                raise RuntimeError(f"the preamplifier crosses zero {crossings.size} times near the {slicer} "
                                   f"clock of aperture cycle {cycle}")
            decided = np.interp(clocks[0] + 0.9 * STROBE, time, column(table, output)) > vdd / 2
            early, late = seen[(slicer, pattern)]
            (early if decided == rising else late).append(float(crossings[0] - clocks[0]))
    result = {}
    for slicer in ("rise", "fall"):
        middles = []
        for pattern in ("up", "down"):
            early, late = seen[(slicer, pattern)]
            if not early or not late:
                raise RuntimeError(f"the {slicer} slicer's aperture lies outside the run's steps ({pattern} edges)")
            if max(early) >= min(late):
                raise RuntimeError(f"the {slicer} slicer's decisions are not ordered in time ({pattern} edges)")
            middles.append((max(early) + min(late)) / 2)
        result[f"aperture_{slicer}"] = float(np.mean(middles))
    return result


def characterise(rundir, corner=None, jobs=1):
    """Receiver figures at a corner (schematic), all times in seconds.

    jobs is the number of ngspice runs at once: the threshold, static and dqs_rx wake runs go
    beside the chain of the pin, timing and aperture runs."""
    vdd, vddq = ngspice.corner_supplies(corner)
    rundir = ngspice.prepare(rundir, corner)
    for name in ("timing.txt", "static.txt", "aperture.txt", "dqs_wake.txt"):
        if (rundir / name).exists():
            (rundir / name).unlink()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        threshold_run = pool.submit(ngspice.run, THRESHOLD_DECK.read_text(), rundir, "threshold")
        wake_run = pool.submit(ngspice.run, dqs_wake_deck(vddq), rundir, "dqs_wake")
        pin = read_pin(ngspice.run(pin_deck(vddq), rundir, "pin"))
        timing_text, changes = timing_deck(vddq, pin["vref"], pin["divider"])
        static_run = pool.submit(ngspice.run, static_deck(vddq, pin["vref"], pin["divider"]), rundir, "static")
        ngspice.run(timing_text, rundir, "timing")
        timing = measure.read_table(rundir / "timing.txt")
        delays = path_delays(timing, changes)
        # the aperture run places its edges from the timing run's own delays
        aperture_text, plan = aperture_deck(vddq, clock_delay(timing, vdd), np.mean(list(delays.values())))
        ngspice.run(aperture_text, rundir, "aperture")
        static_run.result()
        wake_run.result()
        threshold_log = threshold_run.result()
    static = measure.read_table(rundir / "static.txt")

    result = {"pin_cap": pin["pin_cap"], "pin_ohm": pin["pin_ohm"]}
    result.update(read_offsets(threshold_log))
    result.update(delays)
    result.update(timing_figures(decisions(timing, vdd, pin["vref"])))
    result.update(static_figures(static, vdd))
    result["dqs_wake"] = dqs_wake(measure.read_table(rundir / "dqs_wake.txt"), vdd)
    result.update(aperture_figures(measure.read_table(rundir / "aperture.txt"), plan, vdd))
    result["slicer_bits"] = SLICER_BITS
    return result


def main():
    parser = argparse.ArgumentParser(description="DQ receiver figures at a corner")
    parser.add_argument("--corner", default=None, choices=sorted(ngspice.CORNERS))
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    args = parser.parse_args()
    result = characterise(args.dir, args.corner, args.jobs)
    print(json.dumps(result, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
