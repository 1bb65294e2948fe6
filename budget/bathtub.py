#!/usr/bin/env python3
"""Bathtub of the model's DQ line at its pad, by peak distortion of its step responses and random jitter."""
import argparse
import dataclasses
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import params  # noqa: E402

# settling tolerances of the model's step tails: 0.2 mV on dq, 0.1 mV of crosstalk
DQ_TOLERANCE = 0.2e-3
XT_TOLERANCE = 0.1e-3
RJ_RMS = 5e-12
BER = 1e-12
# PRBS and random data change level at half their bit boundaries
DENSITY = 0.5
NEIGHBOURS = 2
RESOLUTION = 1e-12
PLOT_FLOOR = -20.0


class EstimateError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Steps:
    """The victim's unit steps and its neighbours' crosstalk steps, as the model uses them.

    rise and fall both run from 0 to 1, the crosstalk steps are in volts at
    the reference swing, and sample k lies k * dt - t0 after the edge at the
    serialiser output. Each step adds nothing before its edge, and its tail
    is dropped from its window on."""
    corner: str
    ui: float
    dt: float
    t0: float
    low: float
    high: float
    vref_step: float
    rise: np.ndarray
    fall: np.ndarray
    xt_rise: np.ndarray
    xt_fall: np.ndarray
    dq_window: float
    xt_window: float

    @property
    def times(self):
        return np.arange(self.rise.size) * self.dt - self.t0

    def victim(self, tau, rising):
        value = np.where(tau >= self.dq_window, 1.0, np.interp(tau, self.times, self.rise if rising else self.fall))
        value = np.where(tau < 0.0, 0.0, value)
        return value if rising else -value

    def crosstalk(self, tau, rising):
        table = self.xt_rise if rising else self.xt_fall
        inside = (tau >= 0.0) & (tau < self.xt_window)
        return np.where(inside, np.interp(tau, self.times, table), 0.0)


def settle_window(values, final, tolerance, dt, t0):
    """Time after the edge past which values stay within tolerance of final, as the model finds it."""
    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    return 0.0 if outside.size == 0 else (outside[-1] + 1) * dt - t0


def load(model_dir):
    """The steps of a model parameter folder, checked as the model checks them."""
    model_dir = pathlib.Path(model_dir)
    if not model_dir.is_dir():
        raise params.ParameterError(f"no model parameter folder {model_dir}")
    p = params.read(model_dir)
    line = p["line"]
    columns = {key: np.asarray(line[key], dtype=float) for key in ("dq_rise", "dq_fall", "xt_rise", "xt_fall")}
    dt, t0 = float(line["dt"]), float(line["t0"])
    low, high = float(line["level_low"]), float(line["level_high"])
    swing = high - low

    units = {}
    for key, sign in (("dq_rise", 1.0), ("dq_fall", -1.0)):
        values = columns[key]
        move = values[-1] - values[0]
        if sign * move <= 0.0:
            raise EstimateError(f"line.{key} does not {'rise' if sign > 0 else 'fall'}")
        units[key] = (values - values[0]) / move

    # the model cuts every window at the last sample but one; a step must also hold still for the
    # last UI before that, because a tail still drifting there would count as settled on its last sample
    ui = p["ck800"] / 2
    limit = (columns["dq_rise"].size - 2) * dt - t0 - ui
    windows = {}
    for key in columns:
        values = columns[key]
        final, tolerance = (1.0, DQ_TOLERANCE / swing) if key.startswith("dq") else (values[-1], XT_TOLERANCE)
        window = settle_window(units.get(key, values), final, tolerance, dt, t0)
        if window > limit:
            raise EstimateError(f"line.{key} does not settle within its {values.size} samples")
        windows[key] = window

    return Steps(corner=p["corner"], ui=ui, dt=dt, t0=t0, low=low, high=high, vref_step=p["rx"]["vref_step"],
                 rise=units["dq_rise"], fall=units["dq_fall"], xt_rise=columns["xt_rise"],
                 xt_fall=columns["xt_fall"], dq_window=max(windows["dq_rise"], windows["dq_fall"]),
                 xt_window=max(windows["xt_rise"], windows["xt_fall"]))


def pattern_extremes(t, ui, edge, start, settled, cursor=None):
    """Least and greatest sum, over every bit pattern, of the edges' contributions at times t.

    Bit n changes at n * ui and edge(tau, rising) gives what its edge adds tau
    later. Bits before start have settled and add settled[bit]. cursor, if
    given, fixes bit 0. Each edge's contribution depends on the bit before it
    as well as its own, so the worst pattern is found over both levels of
    every bit rather than bit by bit."""
    t = np.asarray(t, dtype=float)
    least = [np.full(t.shape, float(settled[0])), np.full(t.shape, float(settled[1]))]
    most = [values.copy() for values in least]
    for n in range(min(start, 0), max(int(math.floor(t.max() / ui)), 0) + 1):
        tau = t - n * ui
        up, down = edge(tau, True), edge(tau, False)
        least = [np.minimum(least[0], least[1] + down), np.minimum(least[1], least[0] + up)]
        most = [np.maximum(most[0], most[1] + down), np.maximum(most[1], most[0] + up)]
        if n == 0 and cursor is not None:
            least[1 - cursor] = np.full(t.shape, np.inf)
            most[1 - cursor] = np.full(t.shape, -np.inf)
    return np.minimum(*least), np.maximum(*most)


def worst_levels(steps, t, neighbours=NEIGHBOURS):
    """Lowest pad voltage of a one and highest of a zero at times t after bit 0's edge, volts."""
    t = np.asarray(t, dtype=float)
    start = int(math.floor((t.min() - steps.dq_window) / steps.ui)) + 1
    one, _ = pattern_extremes(t, steps.ui, steps.victim, start, (0.0, 1.0), cursor=1)
    _, zero = pattern_extremes(t, steps.ui, steps.victim, start, (0.0, 1.0), cursor=0)
    start = int(math.floor((t.min() - steps.xt_window) / steps.ui)) + 1
    xt_low, xt_high = pattern_extremes(t, steps.ui, steps.crosstalk, start, (0.0, 0.0))
    swing = steps.high - steps.low
    high = steps.low + swing * one + neighbours * xt_low
    low = steps.low + swing * zero + neighbours * xt_high
    return high, low


def pad(steps, victim_bits, neighbour_bits, t):
    """Pad voltage at times t for bit n of every line changing at n * ui, the bits before 0 low."""
    t = np.asarray(t, dtype=float)
    swing = steps.high - steps.low
    volts = np.full(t.shape, steps.low)
    for bits, weight, edge in [(victim_bits, swing, steps.victim)] + [(b, 1.0, steps.crosstalk)
                                                                       for b in neighbour_bits]:
        for n, (before, bit) in enumerate(zip([0] + list(bits[:-1]), bits)):
            if bit != before:
                volts = volts + weight * edge(t - n * steps.ui, bool(bit))
    return volts


def deterministic_eye(steps, vref, neighbours=NEIGHBOURS, resolution=RESOLUTION):
    """Left and right edges of the worst-case eye at vref, s after bit 0's edge at the serialiser."""
    if not (math.isfinite(vref) and math.isfinite(resolution) and 0 < resolution < steps.ui / 16):
        raise ValueError("vref must be finite and the resolution a small part of the UI")
    crossing = steps.times[np.argmax(steps.rise >= 0.5)]
    t = np.arange(crossing - steps.ui / 2, crossing + 1.5 * steps.ui, resolution)

    def margin(times):
        high, low = worst_levels(steps, times, neighbours)
        return np.minimum(high - vref, vref - low)

    is_open = margin(t) > 0.0
    changes = np.flatnonzero(np.diff(is_open.astype(np.int8)))
    if not is_open.any():
        raise EstimateError(f"the deterministic eye is closed at VREF {vref * 1e3:.2f} mV")
    if is_open[0] or is_open[-1]:
        raise EstimateError("the deterministic eye reaches past the phases scanned, so the steps are garbled")
    runs = list(zip(changes[::2], changes[1::2]))
    first, last = max(runs, key=lambda run: run[1] - run[0])

    # the first and last open phases are refined by bisection on the exact levels
    def edge(closed, opened):
        for _ in range(60):
            middle = (closed + opened) / 2
            if margin(np.array([middle]))[0] > 0.0:
                opened = middle
            else:
                closed = middle
        return opened

    return edge(t[first], t[first + 1]), edge(t[last + 1], t[last])


def q_function(z):
    return 0.5 * np.vectorize(math.erfc)(np.asarray(z, dtype=float) / math.sqrt(2))


def ber_sides(x, left, right, rj_rms, density=DENSITY):
    """Error rate at sampling instants x from each edge of the deterministic eye."""
    x = np.asarray(x, dtype=float)
    if rj_rms == 0.0:
        return density * np.where(x > left, 0.0, 1.0), density * np.where(x < right, 0.0, 1.0)
    return density * q_function((x - left) / rj_rms), density * q_function((right - x) / rj_rms)


def ber_at(x, left, right, rj_rms, density=DENSITY):
    early, late = ber_sides(x, left, right, rj_rms, density)
    return early + late


def opening(left, right, rj_rms, ber, density=DENSITY):
    """Instants between which the error rate stays at or below ber, or None."""
    middle = (left + right) / 2
    if ber_at(middle, left, right, rj_rms, density) > ber:
        return None
    if rj_rms == 0.0:
        return left, right
    reach = left - 50 * rj_rms

    def solve(outside, inside):
        for _ in range(100):
            point = (outside + inside) / 2
            if ber_at(point, left, right, rj_rms, density) > ber:
                outside = point
            else:
                inside = point
        return inside

    return solve(reach, middle), solve(right + (left - reach), middle)


def check_options(vref_volts, offset_seconds, rj_rms, ber, density, neighbours):
    for name, value in (("vref", vref_volts), ("offset", offset_seconds), ("rj_rms", rj_rms), ("ber", ber),
                        ("density", density)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, not {value!r}")
    if rj_rms < 0.0:
        raise ValueError("rj_rms must not be negative")
    if not 0.0 < density <= 1.0:
        raise ValueError("the transition density must lie in (0, 1]")
    if not 0.0 < ber < density:
        raise ValueError("the target error rate must lie between 0 and the transition density")
    if neighbours not in (1, 2):
        raise ValueError("a line has one or two neighbours")


def estimate(model_dir, vref_volts, offset_seconds, rj_rms=RJ_RMS, ber=BER, density=DENSITY,
             neighbours=NEIGHBOURS):
    """Eye width in UI at the error rate ber around a sampling instant, and the rate at that instant.

    offset_seconds places the instant from the middle of the deterministic eye
    at vref. An instant outside the opening at ber gives width 0, while a
    deterministic eye that is closed at vref raises EstimateError. details
    holds the deterministic eye and the bathtub, phases in UI from the eye's
    middle."""
    check_options(vref_volts, offset_seconds, rj_rms, ber, density, neighbours)
    steps = load(model_dir)
    left, right = deterministic_eye(steps, vref_volts, neighbours)
    middle = (left + right) / 2
    instant = middle + offset_seconds
    bounds = opening(left, right, rj_rms, ber, density)
    full_width = 0.0 if bounds is None else (bounds[1] - bounds[0]) / steps.ui
    ber_instant = float(ber_at(instant, left, right, rj_rms, density))
    width = full_width if ber_instant <= ber else 0.0

    high, low = worst_levels(steps, np.array([middle]), neighbours)
    phase = np.linspace(-0.75, 0.75, 1501)
    early, late = ber_sides(middle + phase * steps.ui, left, right, rj_rms, density)
    details = {
        "ui": steps.ui, "vref": vref_volts, "rj_rms": rj_rms, "ber_target": ber, "density": density,
        "left": left, "right": right, "middle": middle, "instant": instant,
        "deterministic_width_ui": (right - left) / steps.ui,
        "deterministic_height": float(high[0] - low[0]),
        "width_ui": full_width,
        "opening_ui": None if bounds is None else ((bounds[0] - middle) / steps.ui, (bounds[1] - middle) / steps.ui),
        "offset_ui": offset_seconds / steps.ui,
        "phase_ui": phase, "ber": early + late, "ber_left": early, "ber_right": late,
    }
    return width, ber_instant, details


def assumptions(rj_rms=RJ_RMS, ber=BER, density=DENSITY):
    """What the estimate assumes, in words for a bench to print."""
    return (f"{rj_rms * 1e12:g} ps rms Gaussian random jitter, no voltage noise beyond the worst-case "
            f"crosstalk and ISI, BER {ber:g}, transition density {density:g}")


def plot(details, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    with np.errstate(divide="ignore"):
        level = np.maximum(np.log10(details["ber"]), PLOT_FLOOR)
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    ax.plot(details["phase_ui"], level, color="tab:blue", lw=1.2, label="estimated BER")
    ax.axhline(math.log10(details["ber_target"]), color="tab:red", lw=0.8, ls="--",
               label=f"BER {details['ber_target']:g}")
    ax.axvline(details["offset_ui"], color="tab:green", lw=1.0, label="sampling instant")
    for edge, label in ((details["left"], "deterministic edges"), (details["right"], None)):
        ax.axvline((edge - details["middle"]) / details["ui"], color="grey", lw=0.8, ls=":", label=label)
    ax.set_xlim(details["phase_ui"][0], details["phase_ui"][-1])
    ax.set_ylim(PLOT_FLOOR, 0.5)
    ax.set_xlabel("sampling phase from the middle of the eye (UI)")
    ax.set_ylabel("log10 BER")
    ax.set_title(title)
    ax.legend(loc="lower left", fontsize=8)
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description="bathtub of the model's dq line at its pad")
    parser.add_argument("--params", required=True, help="model parameter folder")
    parser.add_argument("--vref-code", type=int, required=True, help="trained VREF code, 0 to 31")
    parser.add_argument("--offset-ps", type=float, default=0.0, help="sampling instant from the eye's middle")
    parser.add_argument("--plot", default=None, help="write the bathtub plot here")
    args = parser.parse_args(argv)
    if not 0 <= args.vref_code < 32:
        parser.error("--vref-code must lie in 0..31")

    # VREF is placed on the model's own ladder step, as the model's slicers see it
    steps = load(args.params)
    vref = args.vref_code * steps.vref_step
    width, ber_instant, details = estimate(args.params, vref, args.offset_ps * 1e-12)
    print(f"eye_width_1e12_ui = {width:.3f}")
    # Q underflows past about 38 sigma, which must not read as an error-free instant
    print(f"ber_at_instant = {ber_instant:.3g}" if ber_instant > 0.0 else "ber_at_instant = below 1e-300")
    print(f"deterministic_width_ui = {details['deterministic_width_ui']:.3f}")
    print(f"deterministic_height_mv = {details['deterministic_height'] * 1e3:.1f}")
    print(f"vref_mv = {vref * 1e3:.2f}")
    print(f"assumptions = {assumptions()}")
    if args.plot:
        plot(details, args.plot, f"model bathtub at the dq pad, {steps.corner}, VREF code {args.vref_code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
