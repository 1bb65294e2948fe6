#!/usr/bin/env python3
"""Souva lane: slice A transmits PRBS7 through pads, packages and channel to slice B.

At each corner the bench characterises the blocks, trains the logic on the model and
prints the block figures, then sends PRBS7 on transistors at the codes that the logic
found. Run by signoff as the command benches `lane` (every corner, full speed) and
`lane_half` (typical, half speed), or by hand:
    python3 benches/lane.py --corner typical --dir build/lane [--speed half] [--segments 4]
"""
import argparse
import concurrent.futures
import json
import os
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "budget"))
import bathtub  # noqa: E402
import blocks  # noqa: E402
import icarus  # noqa: E402
import idle  # noqa: E402
import measure  # noqa: E402
import model_eye  # noqa: E402
import ngspice  # noqa: E402
import params  # noqa: E402
import slots  # noqa: E402
import stimulus  # noqa: E402
from stimulus import Pwl  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SLICE = ROOT / "circuits" / "slice.spice"
CHANNEL = ROOT / "benches" / "channel.spice"
PACKAGE = ROOT / "benches" / "package.spice"

CK800 = {"full": 1.25e-9, "half": 2.5e-9}
# the receiver wakes within 26 ns of rx_en, more than five words, before the data
RX_ON_WORD = 1
# slice b asks for the transfer; the first data byte follows four words later
REQUEST_WORD = 3
FIRST_WORD = REQUEST_WORD + 4
SEED_AGGRESSOR = (0x35, 0x4B)
RXD_SETUP = 50e-12
# The strobe path reads 2.3 ps long at a 15 ps step against 5 ps (path deck, typical, code 65),
# and at 25 ps its delay moves by more than 5 ps from one strobe period to the next.
STEP = "10p"
EYE_PHASES = 250
# the bathtub's random jitter and error rate, as the specification's stretch row states them
JITTER_RMS = 5e-12
TARGET_BER = 1e-12
# strobe edges of each kind that find the channel and the delay line at rest
STROBE_SKIP = 2
OPTIONS = [
    "* the delay line's switched capacitors float at dc",
    ".option rshunt=1e9 klu",
]
# the model's pad waveform is sampled this finely for its eye
MODEL_STEP = 5e-12
# the neighbours are bench sources with the driver's impedance, its calibration target,
# and the driver's edges: a linear ramp's 20 to 80 % time is 0.6 of the whole ramp
AGGRESSOR_OHM = 50.0
RAMP_FRACTION = 0.6


def bits(value, width):
    return [(int(value) >> i) & 1 for i in range(width)]


def thermometer(code, width=128):
    return [1 if i < code else 0 for i in range(width)]


def tie(bit):
    return "tie1" if bit else "tie0"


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
        return self.edge(k) + stimulus.LAUNCH


def schedule(timeline, data_bytes, gate_word, vdd):
    """Logic inputs of both slices for one transfer, on the logic's own word-clock edges.

    Slice B asks at REQUEST_WORD. Slice A drives a static-low strobe preamble
    from two words later, one strobed lead byte of zeros, the data (the
    caller's last byte only flushes the receive pipeline), then a driven-low
    postamble of two words, and turns its drivers off. Slice B raises gate_en
    gate_word words after its request and lowers it as the strobe stops."""
    names = ["rx_en", "tx_en", "dqs_en", "gate_en"] + [f"d{i}" for i in range(8)]
    waves = {name: Pwl(vdd) for name in names}
    first = FIRST_WORD
    last = first + len(data_bytes)
    waves["rx_en"].set(timeline.launch(RX_ON_WORD), 1)
    waves["tx_en"].set(timeline.launch(first - 2), 1)
    waves["dqs_en"].set(timeline.launch(first - 1), 1)
    for j, byte in enumerate(data_bytes):
        for i, bit in enumerate(bits(byte, 8)):
            waves[f"d{i}"].set(timeline.launch(first + j), bit)
    waves["dqs_en"].set(timeline.launch(last), 0)
    waves["gate_en"].set(timeline.launch(REQUEST_WORD + gate_word), 1)
    waves["gate_en"].set(timeline.launch(last), 0)
    waves["tx_en"].set(timeline.launch(last + 2), 0)
    return waves, timeline.edge(last + 3)


def strobe_start(found):
    """The times at which the lane raises rx_en, slice A's drivers turn on (ser8's registered
    tx_en) and gate_en rises, its gate code, its first word-clock edge and slice A's first
    strobe edge at the serialiser output, for the strobe path deck at the trained code."""
    timeline = Timeline(found["wclk"], 4 * found["ck800"])
    return {"rx_en": timeline.launch(RX_ON_WORD), "tx_en": timeline.edge(FIRST_WORD - 2) + found["enable"],
            "wclk": timeline.edge(0),
            "gate_en": timeline.launch(REQUEST_WORD + found["gate_word"]), "gate_delay": found["gate_delay"],
            # the lead byte leaves as the timing run's first strobed byte
            "first_edge": timeline.edge(FIRST_WORD - 1) + found["launch"] - found["dqs_skew"]}


def aggressor_pwl(stream, t_first, ui, high, rise, fall):
    """Bench source of one neighbour, idle low before its first bit.

    Bit k's edge is a linear ramp centred at t_first + k ui whose 20 to 80 %
    time is rise or fall, as the driver's edges at its pad."""
    if len(stream) == 0:
        raise ValueError("a neighbour needs bits")
    if not (0 < rise and 0 < fall and max(rise, fall) / RAMP_FRACTION < ui):
        raise ValueError(f"edges of {rise * 1e12:.1f} and {fall * 1e12:.1f} ps do not fit in a bit")
    points, level = [(0.0, 0.0)], 0
    for k, bit in enumerate(stream):
        bit = int(bit)
        if bit == level:
            continue
        whole = (rise if bit else fall) / RAMP_FRACTION
        t = t_first + k * ui
        if t - whole / 2 <= points[-1][0]:
            raise ValueError("the neighbour's first edge starts before time zero")
        points += [(t - whole / 2, level * high), (t + whole / 2, bit * high)]
        level = bit
    return " ".join(f"{t:.5e} {v:.4g}" for t, v in points)


def deck(corner, found, waves, aggressors, stop, probes, name):
    """Lane deck text: slice A's transmit half, neighbours, channel and slice B's receive half."""
    period = found["ck800"]
    vdd = waves["tx_en"].high
    pu, pd = bits(found["pu"], 7), bits(found["pd"], 7)
    lines = stimulus.header_lines(f"* souva lane, {corner}", period, OPTIONS)
    lines += [
        f".include {SLICE}",
        f".include {CHANNEL}",
        f".include {PACKAGE}",
        "",
        "* supplies of the ip, aggressors apart",
        stimulus.supply("vvdd_a", "vdd_a", "vdd"),
        stimulus.supply("vvddq_a", "vddq_a", "vddq"),
        stimulus.supply("vvdd_b", "vdd_b", "vdd"),
        stimulus.supply("vvddq_b", "vddq_b", "vddq"),
        stimulus.supply("vvdd_x", "vdd_x", "vdd"),
        stimulus.supply("vvddq_x", "vddq_x", "vddq"),
        "",
        "* logic inputs",
    ]
    rst = Pwl(vdd, initial=1)
    rst.set(stimulus.RESET_RELEASE, 0)
    lines += stimulus.source_lines(dict(waves, rst=rst))

    lines += ["", "* slice a transmits"]
    a_ports = (["ck800", "rst", "tx_en", "dqs_en"] + [f"d{i}" for i in range(8)]
               + [tie(b) for b in pu] + [tie(b) for b in pd]
               + ["wclk", "a_dq", "a_dqs_t", "a_dqs_c", "vdd_a", "vddq_a", "0", "slice_tx"])
    lines.append("xa " + " ".join(a_ports))
    lines.append(".ic " + " ".join(f"v(xa.xser.{node})={level * vdd}" for node, level in blocks.DIVIDER_STATES[0].items()))
    lines.append("xa_pads a_dq a_dqs_t a_dqs_c vdd_a vddq_a 0 slice_pads")
    for pin in ("dq", "dqs_t", "dqs_c"):
        lines.append(f"xa_odt_{pin} a_{pin} tie0 0 odt")

    lines += ["", "* neighbours: bench sources with the driver's impedance and edges, as the specification's lane"]
    for side, wave in zip(("n1", "n2"), aggressors):
        if wave is None:
            continue
        lines.append(f"v{side} {side}_s 0 pwl({wave})")
        lines.append(f"r{side} {side}_s a_{side} {AGGRESSOR_OHM:g}")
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
    b_ports = (["b_dq", "b_dqs_t", "b_dqs_c", "ck800", "wclk", "tie1"] + vref
               + ["rx_en", "gate_en"] + gate_delay + [tie(found.get("band", 0)), "tie0"]
               + [tie(b) for b in thermometer(found["dly"])] + [f"rxd{i}" for i in range(8)]
               + ["rclk", "cmp", "vdd_b", "vddq_b", "0", "slice_rx"])
    lines.append("xb " + " ".join(b_ports))
    for i in range(8):
        lines.append(f"cl_rxd{i} rxd{i} 0 5f")
    lines.append("cl_rclk rclk 0 10f")
    lines.append("cl_cmp cmp 0 5f")
    lines.append("")
    lines += stimulus.control_lines(stop, f"{name}.txt", probes, STEP)
    return "\n".join(lines) + "\n"


LANE_PROBES = (["v(wclk)", "v(b_dq)", "v(b_dqs_t)", "v(b_dqs_c)", "v(rclk)", "v(xb.clk_r)", "v(xb.rx_rst)",
                "v(xb.xrxfe.pre_p)", "v(xb.xrxfe.pre_n)"]
               + [f"v(rxd{i})" for i in range(8)]
               + ["i(vvdd_a)", "i(vvddq_a)", "i(vvdd_b)", "i(vvddq_b)"])


def transfer(start, count):
    """Bits of one segment: count PRBS7 bits from position start, then a flush byte."""
    total = count + (-count) % 8 + 8
    stream = measure.prbs7(start + total + 127, measure.SEED_DQ)[start:start + total]
    data = [int("".join(str(b) for b in stream[8 * j:8 * j + 8][::-1]), 2) for j in range(total // 8)]
    neighbours = [measure.prbs7(total + 16, seed) for seed in SEED_AGGRESSOR]
    return stream, data, neighbours


def segment(corner, vdd, vddq, found, start, count, rundir):
    """One lane run of count PRBS7 bits from position start of the stream.

    One more byte of the stream follows to flush the receive pipeline.
    Returns the bits sent, the waveforms and the run's timeline."""
    period = found["ck800"]
    ui = period / 2
    stream, data, neighbours = transfer(start, count)
    timeline = Timeline(found["wclk"], 4 * period)
    waves, stop = schedule(timeline, data, found["gate_word"], vdd)
    # neighbours switch at the victim's pad edges, from a byte before its first bit
    t_pad = timeline.edge(FIRST_WORD) + found["launch"] + found["pad_delay"]
    aggressors = [aggressor_pwl(bits_, t_pad - 8 * ui, ui, vddq, found["edge_rise"], found["edge_fall"])
                  for bits_ in neighbours]
    text = deck(corner, found, waves, aggressors, stop, LANE_PROBES, "lane")
    table = stimulus.simulate(text, rundir, "lane")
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


def sampling_offsets(time, slicer_input, edges, stream, t_first, ui, margin=4):
    """Mean distance of each slicer's sampling instants from the middle of the eye at its input.

    slicer_input is the preamplifier's differential output, edges maps a
    slicer to its sampling instants. Only instants inside the bits but the first and
    last margin count. A positive distance is a late sample. The eye's middle is
    found on a 2.5 ps grid. Returns ({slicer: seconds}, eye width in UI)."""
    _, width, middle = measure.eye(time, slicer_input, stream, t_first, ui, 0.0, phases=EYE_PHASES, margin=margin)
    if width == 0.0:
        raise RuntimeError("the eye at the slicer input is closed")
    offsets = {}
    for name, times in edges.items():
        times = np.asarray(times)
        times = times[(times > t_first + margin * ui) & (times < t_first + (len(stream) - margin) * ui)]
        if times.size == 0:
            raise RuntimeError(f"no {name} slicer clock edge inside the bits")
        phase = (times - t_first) / ui - middle
        offsets[name] = float(np.mean(phase - np.round(phase))) * ui
    return offsets, width


def strobe_delays(time, pads, clock, vdd, opened, skip=STROBE_SKIP):
    """Mean delay from slice B's DQS pads crossing zero to the slicer clock, each edge.

    Edges pair in order from the gate's opening, which falls in the driven-low preamble;
    the first skip edges of each kind, which find the channel and the line at rest, are
    left out, as are the last ones of the postamble."""
    delays = {}
    for edge, rising in (("rise", True), ("fall", False)):
        starts = measure.crossings(time, pads, 0.0, rising)
        ends = measure.crossings(time, clock, vdd / 2, rising)
        starts, ends = starts[starts > opened], ends[ends > opened]
        count = min(starts.size, ends.size) - 1
        if count <= skip:
            raise RuntimeError(f"{max(count, 0)} strobe {edge} edges after the gate opened")
        paired = ends[:count] - starts[:count]
        if np.any(paired <= 0):
            raise RuntimeError(f"a slicer clock {edge} comes before its strobe edge")
        delays[edge] = float(np.mean(paired[skip:]))
    return delays


def lane_strobe_error(table, lane):
    """The lane's strobe delay less the model's table at the trained code, each edge, the
    segment furthest from the table (seconds)."""
    if not lane:
        raise ValueError("no lane segment measured the strobe")
    return {edge: max((segment[edge] - table[edge] for segment in lane), key=abs) for edge in ("rise", "fall")}


def rxd_offsets(time, rxd, rclk, level, opened):
    """rxd's changes after the latest rclk rising edge, from the gate's opening to the last rclk edge,
    where the logic samples them."""
    edges = measure.crossings(time, rclk, level)
    edges = edges[edges > opened]
    if edges.size < 2:
        raise RuntimeError("rclk gives fewer than two edges after the gate opens")
    window = (time <= edges[-1])
    return np.concatenate([measure.change_offsets(time[window], line[window], level, edges) for line in rxd])


def evaluate(vdd, vddq, found, results):
    """PRBS compare, eyes, sampling points and energy, summed over the segments."""
    ui = found["ck800"] / 2
    threshold = found["vref"] * vddq / 32
    figures = {"errors": 0, "bits": 0, "heights": [], "widths": [], "energy": 0.0, "energy_bits": 0,
               "last_byte_ok": 1, "offsets": [], "strobe": [], "slips": [], "rxd_after_rclk": []}
    eyes = []
    for stream, table, timeline in results:
        time = table["time"]
        # bytes count from the gate's opening, as the receive FIFO restarts there, and a
        # byte is read on the rclk edge after the one that loads it
        opened = stimulus.after(measure.crossings(time, table["v(xb.rx_rst)"], vdd / 2, rising=False),
                                timeline.launch(REQUEST_WORD + found["gate_word"]), "gate opening")
        rxd = [table[f"v(rxd{i})"] for i in range(8)]
        words = measure.sample_bytes(time, rxd, table["v(rclk)"], vdd / 2, -RXD_SETUP, after=opened)[1:]
        received = [b for word in words for b in word]
        figures["rxd_after_rclk"].append(rxd_offsets(time, rxd, table["v(rclk)"], vdd / 2, opened))
        # bits are compared at the latency that the logic locked on the model, so that a slip
        # between the model and the transistors counts as errors
        offset = -found["latency"]
        errors, compared = measure.compare_at(stream, received, offset)
        figures["errors"] += errors
        figures["bits"] += compared
        figures["slips"].append(offset - measure.compare(stream, received)[2])
        # the flush byte is never read, but the last data byte must be
        if offset + len(received) < len(stream) - 8:
            figures["last_byte_ok"] = 0

        b_dq = table["v(b_dq)"]
        t_first = align(time, b_dq, stream, ui, threshold, timeline.edge(FIRST_WORD))
        height, width, _ = measure.eye(time, b_dq, stream, t_first, ui, threshold, margin=4)
        figures["heights"].append(height)
        figures["widths"].append(width)
        eyes.append((time, b_dq, t_first, len(stream)))

        # sampling points against the eye at the slicer input
        slicer = table["v(xb.xrxfe.pre_p)"] - table["v(xb.xrxfe.pre_n)"]
        t_slicer = align(time, slicer, stream, ui, 0.0, timeline.edge(FIRST_WORD))
        clock = table["v(xb.clk_r)"]
        # each slicer decides its aperture after its clock edge
        edges = {"rise": measure.crossings(time, clock, vdd / 2, rising=True) + found["aperture"]["rise"],
                 "fall": measure.crossings(time, clock, vdd / 2, rising=False) + found["aperture"]["fall"]}
        figures["offsets"].append(sampling_offsets(time, slicer, edges, stream, t_slicer, ui)[0])
        figures["strobe"].append(strobe_delays(time, table["v(b_dqs_t)"] - table["v(b_dqs_c)"], clock, vdd, opened))

        t0 = timeline.edge(FIRST_WORD)
        t1 = timeline.edge(FIRST_WORD + len(stream) // 8 - 1)
        supplies = [(vdd, table["i(vvdd_a)"]), (vddq, table["i(vvddq_a)"]),
                    (vdd, table["i(vvdd_b)"]), (vddq, table["i(vvddq_b)"])]
        figures["energy"] += measure.energy(time, supplies, t0, t1)
        figures["energy_bits"] += len(stream) - 8
    return figures, eyes


def energy_per_bit(figures):
    return figures["energy"] / figures["energy_bits"]


def model_figures(model_dir, rundir, found, segments, vddq):
    """The model's eye at slice B's pad on the lane's own patterns, worst over the segments."""
    ui = found["ck800"] / 2
    threshold = found["vref"] * vddq / 32
    heights, widths = [], []
    for start, count in segments:
        stream, _, neighbours = transfer(start, count)
        # the victim idles low through the byte before its first bit, as the neighbours run
        victim = [0] * 8 + [int(b) for b in stream] + [0] * 8
        time, voltage = model_eye.pad_waveform(model_dir, pathlib.Path(rundir) / f"model{start}", victim,
                                               [list(map(int, n)) for n in neighbours], ui,
                                               found["pu"], found["pd"], MODEL_STEP)
        t_first = align(time, voltage, stream, ui, threshold, time[0] + 4 * ui)
        height, width, _ = measure.eye(time, voltage, stream, t_first, ui, threshold, margin=4)
        heights.append(height)
        widths.append(width)
    return min(heights), min(widths)


def error_pct(model, transistors):
    if transistors <= 0:
        raise ValueError("the transistor eye is closed, so the model has nothing to match")
    return 100.0 * abs(model - transistors) / transistors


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
    ax.set_title(title, fontsize=10)
    ax.legend(loc="upper right")
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def lane_codes(trained, characterised, speed):
    """The codes and timing of one lane run, from a training result at the speed."""
    timing = characterised["timing_half" if speed == "half" else "timing"]
    return {"pu": trained["pu_code"], "pd": trained["pd_code"], "vref": trained["vref_code"],
            "dly": trained["dly_code"], "band": blocks.BAND[speed], "gate_word": trained["gate_word"],
            "latency": trained["latency"], "gate_delay": trained["gate_delay"], "ck800": CK800[speed],
            "wclk": timing["wclk"], "launch": timing["launch"], "dqs_skew": timing["dqs_skew"],
            "enable": timing["enable"], "pad_delay": timing["pad_delay"],
            "edge_rise": timing["edge_rise"], "edge_fall": timing["edge_fall"],
            "aperture": {"rise": characterised["receiver"]["aperture_rise"],
                         "fall": characterised["receiver"]["aperture_fall"]}}


def run_segments(corner, vdd, vddq, found, segments, rundir):
    """Lane runs of the segments side by side, each in its own folder."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(segments)) as pool:
        jobs = [pool.submit(segment, corner, vdd, vddq, found, start, count,
                            ngspice.prepare(rundir / f"segment{s}", corner))
                for s, (start, count) in enumerate(segments)]
        return [job.result() for job in jobs]


def lane_figures(figures, strobe_error, model_eye):
    """The lane's figures by their printed names, in their printed units.

    figures is evaluate's result, strobe_error lane_strobe_error's, and model_eye the
    model's (height, width) on the same patterns."""
    height, width = min(figures["heights"]), min(figures["widths"])
    model_height, model_width = model_eye
    result = {"prbs_errors": figures["errors"], "prbs_bits": figures["bits"],
              "eye_height_mv": round(height * 1e3, 2), "eye_width_ui": round(width, 3),
              "energy_pj_per_bit": round(energy_per_bit(figures) * 1e12, 3),
              "model_height_error_pct": round(error_pct(model_height, height), 2),
              "model_width_error_pct": round(error_pct(model_width, width), 2),
              "model_eye_height_mv": round(model_height * 1e3, 2), "model_eye_width_ui": round(model_width, 3),
              "last_byte_ok": figures["last_byte_ok"],
              # bits by which the transistors' bytes arrive after the latency locked on the model
              "slip_bits": blocks.worst(figures["slips"])}
    changes = np.concatenate(figures["rxd_after_rclk"])
    if changes.size == 0:
        raise RuntimeError("rxd never changes after an rclk edge")
    result["rxd_after_rclk_early_ps"] = round(float(np.min(changes)) * 1e12, 1)
    result["rxd_after_rclk_late_ps"] = round(float(np.max(changes)) * 1e12, 1)
    offsets = {slicer: blocks.worst(o[slicer] for o in figures["offsets"]) for slicer in ("rise", "fall")}
    for slicer in ("rise", "fall"):
        result[f"sample_offset_{slicer}_ps"] = round(offsets[slicer] * 1e12, 1)
    result["sample_offset_worst_ps"] = round(abs(blocks.worst(offsets.values())) * 1e12, 1)
    for edge in ("rise", "fall"):
        result[f"strobe_lane_error_{edge}_ps"] = round(strobe_error[edge] * 1e12, 2)
    result["strobe_lane_error_ps"] = round(abs(blocks.worst(strobe_error.values())) * 1e12, 2)
    return result


def stage_lines(stages, origin):
    """One line a timed stage: its name, start and end in minutes from origin."""
    return [f"{name} {(start - origin) / 60:.2f} {(end - origin) / 60:.2f}"
            for name, start, end in sorted(stages, key=lambda stage: stage[1])]


def main():
    parser = argparse.ArgumentParser(description="Souva lane on transistors, at the codes trained on the model")
    parser.add_argument("--corner", default=None, choices=sorted(ngspice.CORNERS))
    parser.add_argument("--dir", default=None, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--speed", default="full", choices=blocks.SPEEDS)
    parser.add_argument("--bits", type=int, default=128, help="PRBS7 bits sent in all")
    parser.add_argument("--segments", type=int, default=1,
                        help="lane runs side by side, each with its own reset, wake and preamble")
    parser.add_argument("--plot", default=None, help="write the eye plot here")
    parser.add_argument("--bathtub-plot", default=None, help="write the bathtub plot here")
    args = parser.parse_args()
    origin = time.time()
    # the lane is the sign-off run's longest chain, and takes the slots kept for it
    slots.use_reserved()

    rundir = pathlib.Path(args.dir or os.environ.get("SIGNOFF_DIR") or "build/lane").resolve()
    corner = args.corner or ngspice.corner_name()
    vdd, vddq = ngspice.corner_supplies(corner)
    ngspice.prepare(rundir, corner)
    speed = args.speed
    # the full-speed bench characterises both bands and trains at both speeds; half speed
    # characterises and trains its own band alone
    speeds = blocks.SPEEDS if speed == "full" else (speed,)
    characterised, model_dir = blocks.characterise(corner, rundir / "blocks", speeds, timing_half=speed == "half")
    per = -(-args.bits // args.segments)
    segments = [(s * per, per) for s in range(args.segments)]

    with concurrent.futures.ThreadPoolExecutor(max_workers=16) as pool:
        def timed(name, job, *job_args):
            return pool.submit(blocks.timed, name, job, *job_args)

        training = {s: timed(f"train_{s}", icarus.train, model_dir, rundir / f"train_{s}", s) for s in speeds}
        trained = training[speed].result()
        if trained["train_error"] != 0 or trained["assertion_errors"]:
            print(f"training_error = {trained['train_error']}")
            print(f"training_assertions = {trained['assertion_errors']}")
            return 1
        found = lane_codes(trained, characterised, speed)
        (rundir / "codes.json").write_text(json.dumps(found, indent=1))

        # the lane deck, the model's eye and the block runs at the trained codes, side by side
        lane_runs = timed("lane", run_segments, corner, vdd, vddq, found, segments, rundir)
        model_run = timed("model_eye", model_figures, model_dir, rundir, found, segments, vddq)
        after = {}
        if speed == "full":
            idle_run = timed("idle", idle.run, corner, vdd, found, rundir / "idle")
            waits = {s: future.result for s, future in training.items()}
            after = {name: timed(name, job) for name, job in
                     blocks.after_training(corner, rundir / "blocks", waits, lane=strobe_start(found)).items()}
        results = lane_runs.result()
        model_eye = model_run.result()
        measured = {name: future.result() for name, future in after.items()}
        trainings = {s: future.result() for s, future in training.items()}

    figures, eyes = evaluate(vdd, vddq, found, results)
    band = blocks.band_table(characterised["strobe"], found["band"])
    table = {edge: band[edge][found["dly"]] for edge in ("rise", "fall")}
    strobe_error = lane_strobe_error(table, figures["strobe"])
    printed = lane_figures(figures, strobe_error, model_eye)
    if speed == "full":
        committed = params.read(blocks.TYPICAL_PARAMS) if corner == "typical" else None
        printed.update(blocks.block_figures(corner, characterised, trainings, measured,
                                            params.read(model_dir), committed))
        printed.update(idle_run.result())
    else:
        printed.update(blocks.training_figures(trainings))

    # the estimated eye at 1e-12 from the model's pulse responses, at the worse slicer's
    # trained decision instant; the model's steps are timed at full speed
    details = None
    if speed == "full":
        offset = blocks.worst([printed["sample_offset_rise_ps"], printed["sample_offset_fall_ps"]]) * 1e-12
        width, _, details = bathtub.estimate(model_dir, found["vref"] * vddq / 32, offset,
                                             rj_rms=JITTER_RMS, ber=TARGET_BER)
        printed["eye_width_1e12_ui"] = round(width, 3)
        printed["eye_width_deterministic_ui"] = round(details["deterministic_width_ui"], 3)
    for key in ("pu", "pd", "vref", "dly", "gate_delay", "gate_word", "latency"):
        printed[f"code_{key}"] = found[key]
    blocks.print_figures(printed)
    if details:
        print(f"# eye_width_1e12_ui is an estimate from the model: {bathtub.assumptions(JITTER_RMS, TARGET_BER)}")

    if args.plot:
        threshold = found["vref"] * vddq / 32
        speed_name = "1.6 Gb/s" if speed == "full" else "0.8 Gb/s"
        plot_eye(eyes, found["ck800"] / 2, threshold, args.plot,
                 f"slice B dq pad, {corner}, {speed_name}, {figures['bits']} bits compared (extracted receiver)")
    if args.bathtub_plot and details:
        bathtub.plot(details, args.bathtub_plot, f"estimated bathtub, {corner}, model")

    # cost: each stage's wall time and each ngspice run's CPU seconds
    costs = blocks.deck_seconds(rundir)
    (rundir / "cost.txt").write_text("\n".join(stage_lines(blocks.STAGES, origin)
                                               + [f"{path} {seconds:.1f}" for path, seconds in costs.items()]) + "\n")
    print(f"wall_minutes = {(time.time() - origin) / 60:.2f}")
    print(f"cpu_minutes = {stimulus.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
