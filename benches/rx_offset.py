#!/usr/bin/env python3
"""Receiver offset left after VREF training, in one mismatch sample.

signoff runs this once for each sample at each corner, with the sample's mismatch in
$SIGNOFF_HEADER. By hand it runs the corner without mismatch.
"""
import argparse
import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngspice  # noqa: E402

BLOCKS = pathlib.Path(__file__).resolve().parent / "blocks"
THRESHOLD_DECK = BLOCKS / "rx_offset.cir"
LADDER_DECK = BLOCKS / "rx_offset_vref.cir"
EDGES = "rx_offset_edges.txt"
CODES = 32
# the ladder run sets this code, whose output must be its tap
OUTPUT_CODE = 8
OUTPUT_TOLERANCE = 0.1e-3

# The specification's eye at the receiver pad is at least 60 mV high at the slow corner, so
# the data at the slicer input is taken as two levels 30 mV either side of the eye's centre.
EYE_HALF_HEIGHT = 30e-3
# eye centres across one ladder step about vddq/4, the slice's nominal VREF
CENTRES = 16
# widest step between the two decisions that a threshold crossing lies between
RESOLUTION = 0.5e-3
# a slicer output read at a clock edge is within this share of the swing from a rail,
# but for this share of the edges
RAIL_SHARE = 0.1
MOVING_SHARE = 0.1
GRID_TOLERANCE = 1e-12


def read_edges(path):
    """Time, the pin's level against VREF, q_r and q_f at every clock edge, from the deck's table.

    The pin's level is the source's, referred to the pin by the divider at the operating point,
    where the loops are at rest. The pin itself carries 0.1 to 0.3 mV of the preamplifier's
    kickback at the edges, which belongs to the receiver and not to the data."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"can't read the edge table {path}: {error}") from None
    if data.shape[1] != 10 or len(data) < 8:
        raise ValueError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not five time and value pairs")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not a finite number")
    time = data[:, 0]
    if any(not np.array_equal(data[:, column], time) for column in (2, 4, 6, 8)):
        raise ValueError(f"{path} has vectors on different time points")
    source, pin, vref = data[:, 1], data[:, 3], data[:, 5]
    if not source[0] > pin[0] > 0:
        raise ValueError(f"{path} starts with the pin at {pin[0]:g} V from a source at {source[0]:g} V")
    return time, source * pin[0] / source[0] - vref, data[:, 7], data[:, 9]


def deck_value(log, name):
    value = ngspice.measures(log).get(name)
    if value is None or not math.isfinite(value):
        raise ValueError(f"the threshold run printed no {name}")
    return value


def decisions(time, overdrive, output, first_row, vdd):
    """(time, overdrive, high) at one slicer's clock edges, rows first_row, first_row + 2 and on.

    The slicer's decision is read from its output at its next edge."""
    rows = np.arange(first_row, len(time) - 2, 2)
    read = output[rows + 2]
    if np.any((read < -RAIL_SHARE * vdd) | (read > (1 + RAIL_SHARE) * vdd)):
        raise ValueError("a slicer output is outside the supply at a clock edge")
    # A decision on the threshold can take most of a period to resolve, so its output may
    # still be moving at the next edge, and it counts by the middle of the swing.
    moving = np.count_nonzero((read > RAIL_SHARE * vdd) & (read < (1 - RAIL_SHARE) * vdd))
    if moving > MOVING_SHARE * len(rows):
        raise ValueError(f"a slicer output is between the rails at {moving} of {len(rows)} clock edges")
    return time[rows], overdrive[rows], read > vdd / 2


def slicer_threshold(times, overdrive, high, windows):
    """Threshold and hysteresis of one slicer from the loops' fine steps.

    windows are the (first, last) decision times between which the pin moves in fine steps
    on one level for both slicers. Each crossing is taken halfway between the two decisions
    that it lies between, and the threshold is the middle of the mean upward and the mean
    downward crossing."""
    ups, downs = [], []
    for index in range(1, len(times)):
        inside = any(first <= times[index - 1] and times[index] <= last for first, last in windows)
        if not inside or high[index] == high[index - 1]:
            continue
        if abs(overdrive[index] - overdrive[index - 1]) > RESOLUTION:
            raise ValueError(f"a crossing at {times[index]:.4g} s lies between decisions "
                             f"{abs(overdrive[index] - overdrive[index - 1]) * 1e3:.2f} mV apart")
        middle = (overdrive[index] + overdrive[index - 1]) / 2
        (ups if high[index] else downs).append(middle)
    if not ups or not downs:
        raise ValueError("the slicer's decisions do not cross its threshold both ways in the fine steps, "
                         "so the threshold lies outside the loops' reach")
    up, down = float(np.mean(ups)), float(np.mean(downs))
    return (up + down) / 2, up - down


def thresholds(edges_path, threshold_log, vdd):
    """{"rise": (threshold, hysteresis), "fall": ...} in volts, input-referred against VREF."""
    period = deck_value(threshold_log, "period")
    rise_start = deck_value(threshold_log, "rise_start")
    fall_start = deck_value(threshold_log, "fall_start")
    time, overdrive, q_rise, q_fall = read_edges(edges_path)
    if np.any(np.abs(time - np.arange(len(time)) * period / 2) > GRID_TOLERANCE):
        raise ValueError(f"{edges_path} is not on the clock edges, every {period / 2:.4g} s from 0")
    # the first decision after the pin changes loops is left out
    windows = [(rise_start + period, fall_start), (fall_start + period, time[-1])]
    found = {}
    # clk_r rises at the even rows and falls at the odd ones
    for name, output, first_row in (("rise", q_rise, 2), ("fall", q_fall, 3)):
        found[name] = slicer_threshold(*decisions(time, overdrive, output, first_row, vdd), windows)
    return found


def ladder_levels(log, vddq):
    """VREF at every code: the ladder's taps, which the switch tree passes with no current."""
    values = ngspice.measures(log)
    levels = [0.0]
    for code in range(1, CODES):
        level = values.get(f"vref_tap{code}")
        if level is None or not math.isfinite(level):
            raise ValueError(f"the ladder run printed no level for tap {code}")
        if not 0 < level < vddq:
            raise ValueError(f"the ladder's tap {code} is at {level:g} V, outside the rails")
        levels.append(level)
    output = values.get(f"vref_code{OUTPUT_CODE}")
    if output is None or not abs(output - levels[OUTPUT_CODE]) < OUTPUT_TOLERANCE:
        raise ValueError(f"the ladder's output at code {OUTPUT_CODE} is {output} V, not its tap's {levels[OUTPUT_CODE]:g} V")
    return np.array(levels)


def trained_code(passing):
    """The logic's VREF choice: the middle of the longest run of passing codes, rounded down.

    Of two equally long runs the lower one is kept."""
    best_start, best_length, start = 0, 0, None
    for code, good in enumerate([*passing, False]):
        if good and start is None:
            start = code
        elif not good and start is not None:
            if code - start > best_length:
                best_start, best_length = start, code - start
            start = None
    if best_length == 0:
        raise ValueError("no VREF code passes, so training fails")
    return (2 * best_start + best_length - 1) >> 1


def passing_codes(ladder, slicer_thresholds, centre):
    """A code passes when both data levels lie on their own side of both slicers' thresholds."""
    low, high = centre - EYE_HALF_HEIGHT, centre + EYE_HALF_HEIGHT
    return [all(low < level + threshold < high for threshold in slicer_thresholds) for level in ladder]


def trained_offset(ladder, slicer_thresholds, centre):
    """The worse slicer's threshold from the eye's centre at the trained code, and the code."""
    code = trained_code(passing_codes(ladder, slicer_thresholds, centre))
    return max(abs(ladder[code] + threshold - centre) for threshold in slicer_thresholds), code


def eye_centres(vddq):
    step = vddq / CODES
    return vddq / 4 + step * ((np.arange(CENTRES) + 0.5) / CENTRES - 0.5)


def worst_offset(ladder, slicer_thresholds, vddq):
    return max(trained_offset(ladder, slicer_thresholds, centre)[0] for centre in eye_centres(vddq))


def figures(ladder_log, threshold_log, edges_path, vdd, vddq):
    ladder = ladder_levels(ladder_log, vddq)
    found = thresholds(edges_path, threshold_log, vdd)
    offset = worst_offset(ladder, [threshold for threshold, _ in found.values()], vddq)
    result = {"offset_mv": offset * 1e3}
    for name, (threshold, hysteresis) in found.items():
        result[f"threshold_{name}_mv"] = threshold * 1e3
        result[f"hysteresis_{name}_mv"] = hysteresis * 1e3
    return result


def cpu_seconds(*logs):
    total = 0.0
    for path in logs:
        match = re.search(r"^\* cpu ([0-9.]+) s$", pathlib.Path(path).read_text(), re.M)
        total += float(match.group(1)) if match else math.nan
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="receiver offset after VREF training, one mismatch sample")
    parser.add_argument("--corner", default=None, choices=sorted(ngspice.CORNERS))
    parser.add_argument("--dir", required=True, help="run folder")
    args = parser.parse_args(argv)
    vdd, vddq = ngspice.corner_supplies(args.corner)
    try:
        rundir = ngspice.prepare(args.dir, args.corner)
        ladder_log = ngspice.run(LADDER_DECK.read_text(), rundir, "ladder")
        threshold_log = ngspice.run(THRESHOLD_DECK.read_text(), rundir, "threshold")
        result = figures(ladder_log, threshold_log, rundir / EDGES, vdd, vddq)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"rx_offset: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    print(f"cpu_s = {cpu_seconds(rundir / 'ladder.log', rundir / 'threshold.log'):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
