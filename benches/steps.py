#!/usr/bin/env python3
"""Step responses of the DQ and DQS channels between slice A's drivers and slice B's pins."""
import argparse
import json
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngspice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SLICE = ROOT / "circuits" / "slice.spice"
CHANNEL = ROOT / "benches" / "channel.spice"
PACKAGE = ROOT / "benches" / "package.spice"

EDGE = 60e-12
SOURCE_OHM = 50
# the line's round trip is about 1.85 ns, so a window holds three of them and the skin tail
WINDOW = 6e-9
LEAD = 200e-12
START = 1.5e-9
STEP = 5e-12
# the time step is left to the error control between edges, up to MAX_STEP
MAX_STEP = 10e-12
SETTLE_SPAN = 0.5e-9
SETTLE_LIMIT = 0.02

# one event a window: n1 and the strobe rise, both fall, then dq rises and falls
EVENTS = (("xt_rise", "n1", 1), ("xt_fall", "n1", 0), ("dq_rise", "dq", 1), ("dq_fall", "dq", 0))
STROBE_EVENTS = (("dqs_rise", 1), ("dqs_fall", 0))
DRIVERS = ("dq", "n1", "dqs_t", "dqs_c")
# the second neighbour never switches: its driver holding it low is 50 ohm, its calibrated impedance
QUIET_OHM = 50
PROBES = ["v(b_dq)", "v(b_dqs_t)", "v(b_dqs_c)"] + [f"v({name}_din)" for name in DRIVERS]

UI = 625e-12
SEEDS = (0x7F, 0x35, 0x4B)


def bits(value, width):
    return [(int(value) >> i) & 1 for i in range(width)]


def tie(bit):
    return "tie1" if bit else "tie0"


def event_time(index):
    return START + index * WINDOW


def source_levels():
    """Data level of each driver in each window, the strobe pair complementary."""
    levels = {name: [0] * (len(EVENTS) + 1) for name in DRIVERS}
    for index, (_, driver, level) in enumerate(EVENTS):
        for later in range(index + 1, len(EVENTS) + 1):
            levels[driver][later] = level
    for index, (_, level) in enumerate(STROBE_EVENTS):
        for later in range(index + 1, len(EVENTS) + 1):
            levels["dqs_t"][later] = level
    levels["dqs_c"] = [1 - level for level in levels["dqs_t"]]
    return levels


def pwl(levels, vdd):
    """Source waveform of one driver. The serialiser's output inverter follows it, so it is inverted."""
    points = [(0.0, (1 - levels[0]) * vdd)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            t = event_time(index - 1) - EDGE
            points += [(t - EDGE / 2, (1 - levels[index - 1]) * vdd), (t + EDGE / 2, (1 - levels[index]) * vdd)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def deck(corner, pu_code, pd_code, vref_code, vdd):
    levels = source_levels()
    pu, pd = bits(pu_code, 7), bits(pd_code, 7)
    code_pins = " ".join([tie(b) for b in pu] + [tie(b) for b in pd])
    stop = event_time(len(EVENTS) - 1) + WINDOW
    lines = [
        f"* souva channel step responses, {corner}",
        ".include header.spice",
        ".include cells.spice",
        f".include {SLICE}",
        f".include {CHANNEL}",
        f".include {PACKAGE}",
        "* the vref decoder's off switches float at dc",
        ".option klu rshunt=1e9",
        "",
        "* supplies, neighbours apart",
        "vvdd_a vdd_a 0 {vdd}",
        "vvddq_a vddq_a 0 {vddq}",
        "vvdd_x vdd_x 0 {vdd}",
        "vvddq_x vddq_x 0 {vddq}",
        "vvdd_b vdd_b 0 {vdd}",
        "vvddq_b vddq_b 0 {vddq}",
        "vtie1 tie1s 0 {vdd}",
        "rtie1 tie1s tie1 100",
        "vtie0 tie0s 0 0",
        "rtie0 tie0s tie0 100",
        "",
        "* slice a drivers behind the serialiser's output inverter",
    ]
    for name in DRIVERS:
        supply = "x" if name.startswith("n") else "a"
        gates_u = " ".join(f"{name}_gu{x}" for x in [""] + list(range(7)))
        gates_d = " ".join(f"{name}_gd{x}" for x in [""] + list(range(7)))
        lines += [
            f"v{name} {name}_s 0 pwl({pwl(levels[name], vdd)})",
            f"r{name} {name}_s {name}_in {SOURCE_OHM}",
            f"x{name}_ser {name}_in {name}_din vdd_{supply} 0 ser8_inv wn=1u wp=2.4u",
            f"cw_{name}_din {name}_din 0 3f",
            f"x{name}_pre {name}_din tie1 {code_pins} {gates_u} {gates_d} vdd_{supply} 0 predrv",
            f"x{name}_drv a_{name} {gates_u} {gates_d} vddq_{supply} 0 drv",
        ]
    lines.append(f"rn2_low a_n2 0 {QUIET_OHM}")
    lines.append("xa_pads a_dq a_dqs_t a_dqs_c vdd_a vddq_a 0 slice_pads")
    for pin in ("dq", "dqs_t", "dqs_c"):
        lines.append(f"xa_odt_{pin} a_{pin} tie0 0 odt")
    for side in ("n1", "n2"):
        lines.append(f"x{side}_pad_a a_{side} vdd_x vddq_x 0 pad")

    lines += ["", "* packages and channel"]
    for pin in ("dq", "dqs_t", "dqs_c", "n1", "n2"):
        lines.append(f"xpk_a_{pin} a_{pin} ca_{pin} 0 package")
        lines.append(f"xpk_b_{pin} b_{pin} cb_{pin} 0 package")
    lines.append("xch_dq ca_n1 ca_dq ca_n2 cb_n1 cb_dq cb_n2 0 channel_dq")
    lines.append("xch_dqs ca_dqs_t ca_dqs_c cb_dqs_t cb_dqs_c 0 channel_dqs")

    lines += ["", "* slice b pins: pads, drivers off, odt on, preamplifier and strobe receiver on"]
    lines.append("xb_pads b_dq b_dqs_t b_dqs_c vdd_b vddq_b 0 slice_pads")
    off = " ".join(["tie0"] * 16)
    for pin in ("dq", "dqs_t", "dqs_c"):
        lines.append(f"xb_drv_{pin} b_{pin} {off} vddq_b 0 drv")
        lines.append(f"xb_odt_{pin} b_{pin} tie1 0 odt")
    vref = " ".join(tie(b) for b in bits(vref_code, 5))
    lines += [
        f"xb_vref b_vref {vref} vddq_b vdd_b 0 vref",
        "xb_rxfe b_dq b_vref tie1 tie0 tie1 b_q_r b_q_f vdd_b 0 rxfe",
        "xb_dqsrx b_dqs_t b_dqs_c tie1 b_dqs_rx vdd_b 0 dqs_rx",
        "cl_dqs_rx b_dqs_rx 0 20f",
    ]
    for side in ("n1", "n2"):
        lines.append(f"x{side}_pad_b b_{side} vdd_x vddq_x 0 pad")
        lines.append(f"x{side}_odt b_{side} tie1 0 odt")

    lines += ["", f".tran {STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", "save " + " ".join(PROBES), "run", "wrdata steps.txt " + " ".join(PROBES), "quit",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# measurement

def crossing(time, wave, level, rising, after, before):
    """First crossing of level in one direction between two times."""
    times = measure.crossings(time, wave, level, rising)
    times = times[(times > after) & (times < before)]
    if times.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V "
                         f"between {after * 1e9:.2f} and {before * 1e9:.2f} ns")
    return float(times[0])


def resample(time, wave, start, dt, samples):
    """wave on the grid start + k dt, k < samples."""
    grid = start + dt * np.arange(samples)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise ValueError("the window runs outside the simulation")
    return np.interp(grid, time, wave)


def check_settled(wave, dt, swing, name):
    """The last SETTLE_SPAN must move by less than SETTLE_LIMIT of the swing."""
    span = int(round(SETTLE_SPAN / dt))
    tail = wave[-span:]
    if np.ptp(tail) > SETTLE_LIMIT * abs(swing):
        raise ValueError(f"{name} has not settled: {np.ptp(tail) * 1e3:.2f} mV in the last "
                         f"{SETTLE_SPAN * 1e9:.1f} ns")
    return float(np.mean(tail))


def extract(table, vdd, dt=STEP, lead=LEAD, window=WINDOW):
    """Step responses from the waveforms of one run.

    table maps the probe names to arrays. Each event is timed where the
    driver's input crosses vdd / 2, and its window starts lead before that."""
    missing = [name for name in ["time"] + PROBES if name not in table]
    if missing:
        raise ValueError(f"waveforms missing: {', '.join(missing)}")
    time = np.asarray(table["time"], dtype=float)
    if time.ndim != 1 or time.size < 10 or np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    for name in PROBES:
        if np.shape(table[name]) != time.shape or not np.all(np.isfinite(table[name])):
            raise ValueError(f"{name} is not a finite waveform on the time axis")
    samples = int(round(window / dt))
    victim = np.asarray(table["v(b_dq)"], dtype=float)
    strobe = np.asarray(table["v(b_dqs_t)"], dtype=float) - np.asarray(table["v(b_dqs_c)"], dtype=float)

    out = {}
    for index, (key, driver, level) in enumerate(EVENTS):
        nominal = event_time(index)
        edge = crossing(time, table[f"v({driver}_din)"], vdd / 2, bool(level), nominal - window / 2,
                        nominal + window / 2)
        out[key] = resample(time, victim, edge - lead, dt, samples)
        if driver == "n1":
            out[key] = out[key] - np.mean(out[key][:int(lead / dt / 2)])
        if index < len(STROBE_EVENTS):
            strobe_key, strobe_level = STROBE_EVENTS[index]
            # The pair's edge is the mean of its two driver inputs' crossings, as the model's
            # strobe launch is the mean of ser_dqs and ser_dqsb: each inverter rises and falls
            # about 17 ps apart, so one input alone moves the strobe's falls against its rises.
            strobe_edge = (crossing(time, table["v(dqs_t_din)"], vdd / 2, bool(strobe_level),
                                    nominal - window / 2, nominal + window / 2)
                           + crossing(time, table["v(dqs_c_din)"], vdd / 2, not strobe_level,
                                      nominal - window / 2, nominal + window / 2)) / 2
            out[strobe_key] = resample(time, strobe, strobe_edge - lead, dt, samples)

    high = float(np.mean(out["dq_rise"][-int(SETTLE_SPAN / dt):]))
    low = float(np.mean(out["dq_fall"][-int(SETTLE_SPAN / dt):]))
    swing = high - low
    if swing <= 0:
        raise ValueError(f"the victim's high level {high:.4f} V is not above its low level {low:.4f} V")
    if not np.mean(out["dqs_rise"][-10:]) > 0 > np.mean(out["dqs_fall"][-10:]):
        raise ValueError("the strobe does not swing about zero")
    for key in ("dq_rise", "dq_fall", "xt_rise", "xt_fall", "dqs_rise", "dqs_fall"):
        check_settled(out[key], dt, swing, key)
    for key in ("xt_rise", "xt_fall"):
        if np.max(np.abs(out[key])) > swing:
            raise ValueError(f"{key} exceeds the victim's own swing")
        if abs(np.mean(out[key][-int(SETTLE_SPAN / dt):])) > SETTLE_LIMIT * swing:
            raise ValueError(f"{key} leaves the victim away from its level")

    result = {"dt": dt, "t0": lead, "level_high": high, "level_low": low, "samples": samples}
    for key in ("dq_rise", "dq_fall", "xt_rise", "xt_fall", "dqs_rise", "dqs_fall"):
        result[key] = [float(v) for v in out[key]]
    return result


def step_responses(rundir, corner, pu_code, pd_code, vref):
    """Victim, crosstalk and strobe step responses at slice B's pins, at the corner.

    pu_code and pd_code set the drivers of slice A and of the neighbours,
    vref is slice B's VREF code (0..31)."""
    for name, code, top in (("pu_code", pu_code, 127), ("pd_code", pd_code, 127), ("vref", vref, 31)):
        if not isinstance(code, (int, np.integer)) or not 0 <= code <= top:
            raise ValueError(f"{name} must be an integer code 0..{top}, got {code!r}")
    vdd, _ = ngspice.corner_supplies(corner)
    rundir = ngspice.prepare(rundir, corner)
    data = pathlib.Path(rundir) / "steps.txt"
    if data.exists():
        data.unlink()
    ngspice.run(deck(corner, pu_code, pd_code, vref, vdd), rundir, "steps")
    return extract(measure.read_table(data), vdd)


# eye estimate by superposition

def superpose(result, streams, ui=UI, dt=None):
    """Victim waveform at slice B's pin for bit streams of the victim and its two neighbours.

    Each victim edge adds its rising or falling step less the level it
    leaves, each neighbour edge adds a crosstalk step. Bit k starts at
    k * ui at the drivers' inputs. Returns (time, voltage)."""
    for key in ("dt", "t0", "dq_rise", "dq_fall", "xt_rise", "xt_fall", "level_high", "level_low"):
        if key not in result:
            raise ValueError(f"step responses lack {key}")
    step = result["dt"]
    arrays = {key: np.asarray(result[key], dtype=float)
              for key in ("dq_rise", "dq_fall", "xt_rise", "xt_fall")}
    if len({a.size for a in arrays.values()}) != 1 or not all(np.all(np.isfinite(a)) for a in arrays.values()):
        raise ValueError("step responses must be finite arrays of one length")
    if len(streams) != 3 or len({len(s) for s in streams}) != 1:
        raise ValueError("three bit streams of one length are needed")
    high, low = result["level_high"], result["level_low"]
    lead = int(round(result["t0"] / step))
    count = len(streams[0])
    time = np.arange(int(round(count * ui / step)) + arrays["dq_rise"].size) * step
    voltage = np.full(time.size, low if streams[0][0] == 0 else high)
    contributions = (
        (0, arrays["dq_rise"] - low, arrays["dq_fall"] - high),
        (1, arrays["xt_rise"], arrays["xt_fall"]),
        (2, arrays["xt_rise"], arrays["xt_fall"]),
    )
    for which, rise, fall in contributions:
        stream = np.asarray(streams[which], dtype=int)
        for k in range(1, count):
            if stream[k] == stream[k - 1]:
                continue
            shape = rise if stream[k] else fall
            first = int(round(k * ui / step)) - lead
            index = np.arange(first, time.size)
            offset = np.clip(index - first, 0, shape.size - 1)
            valid = index >= 0
            voltage[index[valid]] += shape[offset[valid]]
    return time, voltage


def estimate_eye(result, ui=UI, count=127 + 16, seeds=SEEDS):
    """Eye height at the middle of the eye width, and the width, of PRBS7 on all three lines."""
    streams = [measure.prbs7(count, seed) for seed in seeds]
    time, voltage = superpose(result, streams, ui)
    high, low = result["level_high"], result["level_low"]
    middle = (high + low) / 2
    rise = np.asarray(result["dq_rise"])
    crossings = measure.crossings(np.arange(rise.size) * result["dt"], rise, middle)
    if crossings.size == 0:
        raise ValueError("the rising step never crosses the middle level")
    delay = float(crossings[0]) - result["t0"]
    height, width, phase = measure.eye(time, voltage, streams[0], delay, ui, middle, margin=8)
    return {"eye_height": height, "eye_width_ui": width, "eye_phase_ui": phase, "threshold": middle,
            "delay": delay}


def main():
    parser = argparse.ArgumentParser(description="channel step responses at a corner, and the eye they give")
    parser.add_argument("--corner", default="typical", choices=sorted(ngspice.CORNERS))
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--pu", type=int, help="pull-up code (default: from benches/codes.py)")
    parser.add_argument("--pd", type=int, help="pull-down code (default: from benches/codes.py)")
    parser.add_argument("--vref", type=int, default=8)
    args = parser.parse_args()
    rundir = pathlib.Path(args.dir)
    pu, pd = args.pu, args.pd
    if pu is None or pd is None:
        import codes
        found = codes.driver_codes(rundir / "codes", args.corner)
        pu, pd = found["pu_code"], found["pd_code"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = step_responses(rundir / "steps", args.corner, pu, pd, args.vref)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    (rundir / "steps.json").write_text(json.dumps(dict(result, pu_code=pu, pd_code=pd, vref=args.vref)))
    eye = estimate_eye(result)
    print(f"pu_code = {pu}")
    print(f"pd_code = {pd}")
    print(f"level_high = {result['level_high']:.5f}")
    print(f"level_low = {result['level_low']:.5f}")
    print(f"xt_peak_mv = {1e3 * max(np.max(np.abs(result['xt_rise'])), np.max(np.abs(result['xt_fall']))):.2f}")
    print(f"eye_height_mv = {eye['eye_height'] * 1e3:.2f}")
    print(f"eye_width_ui = {eye['eye_width_ui']:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
