import itertools
import math
import pathlib
import shutil
import statistics
import struct
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import params  # noqa: E402
from budget import bathtub  # noqa: E402

TYPICAL = ROOT / "tests" / "cases" / "model_typical"
UI = 625e-12
SWING = 0.2
DELAY = 1000e-12
# the 1e-12 point of the left wall lies this many sigma inside the deterministic edge
SIGMAS = -statistics.NormalDist().inv_cdf(bathtub.BER / bathtub.DENSITY)


def ramp(tau, start, length):
    return np.clip((tau - start) / length, 0.0, 1.0)


def write_steps(folder, rise, fall, xt_rise=None, xt_fall=None):
    """The committed typical set with the line's steps replaced, each a function of the time after the edge."""
    p = params.read(TYPICAL)
    line = p["line"]
    tau = np.arange(len(line["dq_rise"])) * line["dt"] - line["t0"]
    zero = np.zeros_like(tau)
    line.update({"level_low": 0.0, "level_high": SWING, "dq_rise": (SWING * rise(tau)).tolist(),
                 "dq_fall": (SWING * (1.0 - fall(tau))).tolist(),
                 "xt_rise": (zero if xt_rise is None else xt_rise(tau)).tolist(),
                 "xt_fall": (zero if xt_fall is None else xt_fall(tau)).tolist()})
    params.write(folder, p, command="pytest tests/test_bathtub.py")
    return folder


def ramps(folder, rise_length, fall_length):
    return write_steps(folder, lambda tau: ramp(tau, DELAY, rise_length), lambda tau: ramp(tau, DELAY, fall_length))


def isi_and_crosstalk(folder, isi, length, rise_coupled, fall_coupled):
    """Steps that keep isi of their swing for one UI, and neighbours whose edges couple a flat
    rise_coupled or fall_coupled volts for 725 ps, longer than one UI and shorter than two."""
    def unit(tau):
        return (1 - isi) * ramp(tau, DELAY, length) + isi * ramp(tau, DELAY + UI, length)

    def coupled(size):
        return lambda tau: size * ((tau >= 900e-12 - 1e-15) & (tau <= 1625e-12 + 1e-15))

    return write_steps(folder, unit, unit, coupled(rise_coupled), coupled(fall_coupled))


def isi_edges(threshold, isi, length, least, most, neighbours=2):
    """Deterministic eye edges of isi_and_crosstalk, worked by hand on the pulse response, with
    least and most the lowest and highest coupling of one neighbour."""
    high = threshold - neighbours * least / SWING
    low = threshold - neighbours * most / SWING
    left = DELAY + length * max(high, 1 - low) / (1 - isi)
    right = DELAY + UI + length * min(1 - isi - high, low - isi) / (1 - 2 * isi)
    return left, right


def q_function(z):
    return 0.5 * math.erfc(z / math.sqrt(2))


# known answers

@pytest.mark.parametrize("rise_length, fall_length, left, right", [
    (200e-12, 100e-12, 1080e-12, 1685e-12),
    (100e-12, 200e-12, 1120e-12, 1665e-12),
])
def test_linear_ramps_worst_edges(tmp_path, rise_length, fall_length, left, right):
    ramps(tmp_path, rise_length, fall_length)
    _, _, details = bathtub.estimate(tmp_path, 0.4 * SWING, 0.0, rj_rms=0.0)
    assert details["left"] == pytest.approx(left, abs=0.05e-12)
    assert details["right"] == pytest.approx(right, abs=0.05e-12)
    assert details["deterministic_width_ui"] == pytest.approx((right - left) / UI, abs=1e-4)


def test_zero_jitter_gives_the_deterministic_width(tmp_path):
    ramps(tmp_path, 200e-12, 100e-12)
    width, ber, details = bathtub.estimate(tmp_path, 0.08, 0.0, rj_rms=0.0)
    assert width == pytest.approx(605 / 625, abs=1e-4)
    assert width == pytest.approx(details["deterministic_width_ui"], abs=1e-12)
    assert ber == 0.0


@pytest.mark.parametrize("rj_rms", [5e-12, 10e-12])
def test_random_jitter_closes_each_wall(tmp_path, rj_rms):
    ramps(tmp_path, 200e-12, 100e-12)
    width, _, details = bathtub.estimate(tmp_path, 0.08, 0.0, rj_rms=rj_rms)
    assert width * UI == pytest.approx(605e-12 - 2 * SIGMAS * rj_rms, abs=0.05e-12)
    assert details["deterministic_width_ui"] == pytest.approx(605 / 625, abs=1e-4)


@pytest.mark.parametrize("threshold, rise_coupled, fall_coupled, neighbours", [
    (0.45, -0.010, 0.005, 2),
    (0.45, 0.010, -0.005, 2),
    (0.45, -0.010, 0.005, 1),
    (0.55, -0.005, 0.010, 2),
])
def test_isi_and_crosstalk_edges(tmp_path, threshold, rise_coupled, fall_coupled, neighbours):
    isi_and_crosstalk(tmp_path, 0.1, 100e-12, rise_coupled, fall_coupled)
    _, _, details = bathtub.estimate(tmp_path, threshold * SWING, 0.0, rj_rms=0.0, neighbours=neighbours)
    # a crosstalk step of the wrong sign takes the coupling of the other edge
    worst = (min(rise_coupled, fall_coupled, 0.0), max(rise_coupled, fall_coupled, 0.0))
    left, right = isi_edges(threshold, 0.1, 100e-12, *worst, neighbours=neighbours)
    assert details["left"] == pytest.approx(left, abs=0.05e-12)
    assert details["right"] == pytest.approx(right, abs=0.05e-12)


def test_isi_and_crosstalk_hand_figures(tmp_path):
    isi_and_crosstalk(tmp_path, 0.1, 100e-12, -0.010, 0.005)
    _, _, details = bathtub.estimate(tmp_path, 0.09, 0.0, rj_rms=0.0)
    assert details["left"] == pytest.approx(1066.667e-12, abs=0.01e-12)
    assert details["right"] == pytest.approx(1662.5e-12, abs=0.01e-12)
    # the middle's height: ones at 0.9 less 20 mV, zeros at 0.1 plus 10 mV of the swing
    assert details["deterministic_height"] == pytest.approx(0.8 * SWING - 0.030, abs=1e-9)


def test_crosstalk_alone_closes_the_eye(tmp_path):
    isi_and_crosstalk(tmp_path, 0.1, 100e-12, -0.045, 0.045)
    with pytest.raises(bathtub.EstimateError, match="closed"):
        bathtub.estimate(tmp_path, 0.1, 0.0)
    _, _, details = bathtub.estimate(tmp_path, 0.1, 0.0, neighbours=1)
    assert details["deterministic_height"] == pytest.approx(0.8 * SWING - 0.090, abs=1e-9)


# worst case over patterns

def exponential_steps(folder):
    def rise(tau):
        return np.where(tau > DELAY, 1.0 - np.exp(-np.maximum(tau - DELAY, 0.0) / 150e-12), 0.0)

    def fall(tau):
        return np.where(tau > DELAY, 1.0 - np.exp(-np.maximum(tau - DELAY, 0.0) / 90e-12), 0.0)

    # the rising neighbour's bump is wider than one UI, so two rising edges could both reach it
    def bump(height, centre, half_width):
        return lambda tau: height * np.clip(1.0 - np.abs(tau - centre) / half_width, 0.0, None)

    return write_steps(folder, rise, fall, bump(-0.012, 1300e-12, 500e-12), bump(0.007, 1400e-12, 300e-12))


def test_worst_levels_match_every_pattern(tmp_path):
    steps = bathtub.load(exponential_steps(tmp_path))
    t = np.linspace(900e-12, 2100e-12, 49)
    first = int(math.floor((t.min() - max(steps.dq_window, steps.xt_window)) / UI))
    last = int(math.floor(t.max() / UI))
    count = last - first + 1
    ones, zeros = np.full(t.shape, np.inf), np.full(t.shape, -np.inf)
    coupled_low, coupled_high = np.full(t.shape, np.inf), np.full(t.shape, -np.inf)
    for bits in itertools.product((0, 1), repeat=count):
        # bit n of the pattern is bits[n - first], and every line rests low before it
        shifted = t - first * UI
        victim = bathtub.pad(steps, list(bits), [], shifted)
        if bits[-first]:
            ones = np.minimum(ones, victim)
        else:
            zeros = np.maximum(zeros, victim)
        coupled = bathtub.pad(steps, [0] * count, [list(bits)], shifted)
        coupled_low, coupled_high = np.minimum(coupled_low, coupled), np.maximum(coupled_high, coupled)
    high, low = bathtub.worst_levels(steps, t)
    assert high == pytest.approx(ones + 2 * coupled_low, abs=1e-12)
    assert low == pytest.approx(zeros + 2 * coupled_high, abs=1e-12)
    # every edge's worst taken on its own, as if a line could rise twice in a row, is lower
    each = sum(np.minimum(0.0, np.minimum(steps.crosstalk(t - n * UI, True), steps.crosstalk(t - n * UI, False)))
               for n in range(first, last + 1))
    assert np.min(each - coupled_low) < -1e-3


def test_alternating_edges_do_not_add_twice(tmp_path):
    # two rising neighbour edges one UI apart both couple fully, but a falling edge must lie between them
    isi_and_crosstalk(tmp_path, 0.1, 100e-12, -0.010, 0.005)
    steps = bathtub.load(tmp_path)
    coupled_low, coupled_high = bathtub.pattern_extremes(np.array([1560e-12]), UI, steps.crosstalk, -3, (0.0, 0.0))
    assert coupled_low[0] == pytest.approx(-0.010, abs=1e-12)
    assert coupled_high[0] == pytest.approx(0.005, abs=1e-12)


# sampling instant

@pytest.mark.parametrize("offset, inside", [(0.0, True), (-250e-12, True), (267e-12, True),
                                            (-269e-12, False), (300e-12, False)])
def test_instant_inside_and_outside(tmp_path, offset, inside):
    ramps(tmp_path, 200e-12, 100e-12)
    width, ber, details = bathtub.estimate(tmp_path, 0.08, offset)
    expected = 0.5 * (q_function((302.5e-12 + offset) / 5e-12) + q_function((302.5e-12 - offset) / 5e-12))
    assert ber == pytest.approx(expected, rel=1e-6, abs=1e-300)
    assert details["instant"] == pytest.approx(1382.5e-12 + offset, abs=0.05e-12)
    if inside:
        assert ber <= 1e-12
        assert width * UI == pytest.approx(605e-12 - 2 * SIGMAS * 5e-12, abs=0.05e-12)
    else:
        assert ber > 1e-12 and width == 0.0
        assert details["width_ui"] > 0.8


def test_bathtub_arrays(tmp_path):
    ramps(tmp_path, 200e-12, 100e-12)
    _, _, details = bathtub.estimate(tmp_path, 0.08, 0.0)
    phase, ber = details["phase_ui"], details["ber"]
    assert phase.shape == ber.shape and np.all(np.diff(phase) > 0)
    assert np.all(np.isfinite(ber)) and ber.max() <= 2 * bathtub.DENSITY
    # the walls, each at half the density on its own deterministic edge
    left, right = details["ber_left"], details["ber_right"]
    at_left = np.argmin(np.abs(phase * UI + 302.5e-12))
    assert left[at_left] == pytest.approx(0.25, abs=0.02) and right[at_left] < 1e-100
    assert details["opening_ui"][0] == pytest.approx(-details["opening_ui"][1], abs=1e-6)


# failures

def test_missing_folder_fails(tmp_path):
    with pytest.raises(params.ParameterError):
        bathtub.estimate(tmp_path / "absent", 0.08, 0.0)


@pytest.mark.parametrize("name", ["line.txt", "main.txt"])
def test_missing_file_fails(tmp_path, name):
    folder = tmp_path / "model"
    shutil.copytree(TYPICAL, folder)
    (folder / name).unlink()
    with pytest.raises(params.ParameterError):
        bathtub.estimate(folder, 0.0876, 0.0)


@pytest.mark.parametrize("row, text", [
    (300, "0.1 0.2 abc 0.0 0.1 0.1"),
    (300, "0.1 0.2 0.0 0.1 0.1"),
    (300, "0.1 nan 0.0 0.0 0.1 0.1"),
    (300, "0.1 0.1 inf 0.0 0.1 0.1"),
    (0, "not a comment line"),
])
def test_garbled_steps_fail(tmp_path, row, text):
    folder = tmp_path / "model"
    shutil.copytree(TYPICAL, folder)
    lines = (folder / "line.txt").read_text().splitlines()
    lines[row] = text
    (folder / "line.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(params.ParameterError):
        bathtub.estimate(folder, 0.0876, 0.0)


def test_truncated_step_table_fails(tmp_path):
    folder = tmp_path / "model"
    shutil.copytree(TYPICAL, folder)
    lines = (folder / "line.txt").read_text().splitlines()
    (folder / "line.txt").write_text("\n".join(lines[:-10]) + "\n")
    with pytest.raises(params.ParameterError):
        bathtub.estimate(folder, 0.0876, 0.0)


def test_step_that_never_settles_fails(tmp_path):
    write_steps(tmp_path, lambda tau: ramp(tau, DELAY, 6e-9), lambda tau: ramp(tau, DELAY, 100e-12))
    with pytest.raises(bathtub.EstimateError, match="settle"):
        bathtub.estimate(tmp_path, 0.08, 0.0)


def test_crosstalk_that_never_settles_fails(tmp_path):
    write_steps(tmp_path, lambda tau: ramp(tau, DELAY, 100e-12), lambda tau: ramp(tau, DELAY, 100e-12),
                lambda tau: -0.01 * ramp(tau, DELAY, 6e-9))
    with pytest.raises(bathtub.EstimateError, match="xt_rise"):
        bathtub.estimate(tmp_path, 0.08, 0.0)


def test_rise_that_falls_fails(tmp_path):
    write_steps(tmp_path, lambda tau: 1.0 - ramp(tau, DELAY, 100e-12), lambda tau: ramp(tau, DELAY, 100e-12))
    with pytest.raises(bathtub.EstimateError, match="rise"):
        bathtub.estimate(tmp_path, 0.08, 0.0)


@pytest.mark.parametrize("vref", [0.21, -0.01, 0.0])
def test_threshold_outside_the_levels_is_a_closed_eye(tmp_path, vref):
    ramps(tmp_path, 200e-12, 100e-12)
    with pytest.raises(bathtub.EstimateError, match="closed"):
        bathtub.estimate(tmp_path, vref, 0.0)


def test_isi_that_closes_the_eye_fails(tmp_path):
    # a one after a zero reaches at most 625 / 1600 of the swing
    ramps(tmp_path, 1600e-12, 1600e-12)
    with pytest.raises(bathtub.EstimateError, match="closed"):
        bathtub.estimate(tmp_path, 0.1, 0.0)


@pytest.mark.parametrize("options", [
    {"vref_volts": float("nan")}, {"offset_seconds": float("inf")}, {"rj_rms": -1e-12}, {"ber": 0.6},
    {"ber": 0.0}, {"density": 0.0}, {"neighbours": 3}, {"vref_volts": "0.08"},
])
def test_bad_options_fail(tmp_path, options):
    ramps(tmp_path, 200e-12, 100e-12)
    arguments = {"vref_volts": 0.08, "offset_seconds": 0.0, **options}
    with pytest.raises(ValueError):
        bathtub.estimate(tmp_path, **arguments)


# the committed typical set

def test_typical_set(tmp_path):
    steps = bathtub.load(TYPICAL)
    vref = 7 * steps.vref_step
    width, ber, details = bathtub.estimate(TYPICAL, vref, 0.0)
    assert details["deterministic_width_ui"] == pytest.approx(0.695, abs=0.005)
    assert width == pytest.approx(details["deterministic_width_ui"] - 2 * SIGMAS * 5e-12 / UI, abs=1e-6)
    assert ber < 1e-30

    # no PRBS7 pattern of the model opens narrower than the worst case
    streams = [measure.prbs7(127, seed) for seed in (0x7F, 0x35, 0x4B)]
    t = np.arange(0.0, 150 * UI, 2.5e-12)
    idle = [0] * 8
    volts = bathtub.pad(steps, idle + list(streams[0]) + idle, [idle + list(s) + idle for s in streams[1:]], t)
    _, prbs_width, _ = measure.eye(t, volts, streams[0], 8 * UI + details["middle"] - UI / 2, UI, vref,
                                   phases=250, margin=4)
    assert details["deterministic_width_ui"] <= prbs_width <= details["deterministic_width_ui"] + 0.05


def test_assumption_words():
    words = bathtub.assumptions()
    for part in ("5 ps rms", "Gaussian", "no voltage noise", "crosstalk and ISI", "BER 1e-12",
                 "transition density 0.5"):
        assert part in words
    assert "10 ps rms" in bathtub.assumptions(rj_rms=10e-12)


def test_command_line(tmp_path, capsys):
    png = tmp_path / "bathtub.png"
    assert bathtub.main(["--params", str(TYPICAL), "--vref-code", "7", "--offset-ps", "14.5",
                         "--plot", str(png)]) == 0
    printed = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines())
    assert float(printed["eye_width_1e12_ui"]) == pytest.approx(0.584, abs=0.005)
    assert float(printed["deterministic_width_ui"]) > float(printed["eye_width_1e12_ui"])
    assert float(printed["vref_mv"]) == pytest.approx(87.64, abs=0.01)
    assert printed["assumptions"] == bathtub.assumptions()
    assert struct.unpack(">II", png.read_bytes()[16:24]) == (640, 400)


def test_command_line_refuses_a_code_past_the_ladder(capsys):
    with pytest.raises(SystemExit):
        bathtub.main(["--params", str(TYPICAL), "--vref-code", "32"])
