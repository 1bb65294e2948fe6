#!/usr/bin/env python3
"""The logic's driver calibration against the transistor receiver, one mismatch sample a run.

Run by signoff as the command bench `zq_mismatch` (make zq-mismatch), once a sample:
    signoff sim signoff/souva.toml zq_mismatch --corner fast --samples 20
and its sample folders then written up:
    python3 benches/zq_mismatch.py record --runs DIR --samples 20 --rst doc/zq_mismatch.rst
"""
import argparse
import bisect
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import textwrap

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import codes  # noqa: E402
import icarus  # noqa: E402
import ngspice  # noqa: E402
import stimulus  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CODES = codes.CODES
SIDES = ("pd", "pu")
TARGET_OHM = 50.0
LIMITS_OHM = (44.0, 56.0)

# the logic's starting codes (the registers after reset) and its VREF code in calibration
RESET_CODE = 64
VREF_CODE = 16

# wclk clocks the slicers through clkbuf in calibration, and zqcal votes on 8 decisions a code.
# The slicer's decisions at a code close to VREF depend on the ones before it, so 15 decisions
# precede the votes as in the slice, where zqcal's 16 settling wclk include the code register's.
WCLK = 5e-9
SETTLE_CLOCKS = 15
VOTES = 8
# Decisions at an overdrive beyond this are taken from the DC sweep, not the transient. The
# receiver's threshold lay 3 to 5 mV from VREF at the worst of 20 samples at fast, and
# the transient's end codes prove the margin at every sample.
MARGIN = 5e-3
# Either method stopped on a too small time step while the slicer resolved, at about one
# sample in twenty and never at the same one, so the second is kept for a retry.
METHODS = ("gear", "trap")
# a q_r sample this close to either rail is a decision
LOGIC_BAND = 0.2

RESULT_FILE = "zq_sample.json"
SAMPLE_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")
ZQ_LINE = re.compile(r"^ZQ (\w+) = (\d+)$")
ZQ_KEYS = ("pd_code", "pu_code", "pd_timeout", "pu_timeout", "pd_steps", "pu_steps", "clocks")


class SampleError(RuntimeError):
    pass


# deck

def bit_source(bit):
    """Bit k of the nearest integer to v(code), at vdd."""
    code = "floor(v(code)+0.5)"
    return f"{{vdd}}*(floor({code}/{1 << bit})-2*floor({code}/{2 << bit}))"


def plan(windows):
    """The transient's code intervals: side, code, start and the instants at which q_r is read.

    Each window is walked from the end nearer the starting code, as the logic walks. Codes
    change just after a wclk rising edge, and each vote is read just before a rising edge."""
    intervals = []
    edge = 2 * WCLK
    for side in SIDES:
        low, high = windows[side]
        order = range(high, low - 1, -1) if abs(high - RESET_CODE) <= abs(low - RESET_CODE) else range(low, high + 1)
        for code in order:
            reads = [edge + (SETTLE_CLOCKS + vote + 1) * WCLK - 0.2e-9 for vote in range(VOTES)]
            intervals.append({"side": side, "code": code, "start": edge + 0.1e-9, "reads": reads})
            edge += (SETTLE_CLOCKS + VOTES) * WCLK
    return intervals, edge + WCLK


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def schedules(intervals, vdd, vddq):
    """PWL parts of the code, the data and the bench resistor's far end.

    Every part starts at 0, so that the DC sweeps after the transient see only the DC parts."""
    ramp = 20e-12
    code, data, far = [(0, 0)], [(0, 0)], [(0, 0)]
    level = 0
    pu_start = next(item["start"] for item in intervals if item["side"] == "pu")
    for item in intervals:
        code += [(item["start"], level), (item["start"] + ramp, item["code"])]
        level = item["code"]
    data += [(pu_start, 0), (pu_start + ramp, vdd)]
    far += [(pu_start, 0), (pu_start + ramp, -vddq)]
    return pwl(code), pwl(data), pwl(far)


def circuit(vdd, vddq, intervals=None, method=METHODS[0]):
    """Driver, pad, ODT off, bench resistor, VREF at the logic's code and rxfe clocked by clkbuf."""
    if intervals:
        code, data, far = schedules(intervals, vdd, vddq)
    else:
        code = data = far = "0"
    vref_bits = " ".join("vdd" if VREF_CODE >> k & 1 else "0" for k in range(5))
    bits = " ".join(f"b{k}" for k in range(codes.LEGS))
    gates = " ".join(["gu"] + [f"gu{k}" for k in range(codes.LEGS)] + ["gd"] + [f"gd{k}" for k in range(codes.LEGS)])
    lines = ["zq calibration of the driver against the bench resistor through rxfe",
             ".include header.spice", ".include cells.spice",
             f".option rshunt=1e9 method={method}", "",
             "vdd vdd 0 {vdd}", "vq vddq 0 {vddq}", "",
             "* code, data and far end: the transient's schedule in series with the sweeps' dc",
             f"vcode_step code_step 0 {code}", "vcode code code_step 0",
             f"vdata_step data_step 0 {data}", "vdata din data_step 0",
             f"vfar_step far_step 0 {far}", "vfar far far_step {vddq}",
             "rbench pad far 50"]
    for k in range(codes.LEGS):
        lines += [f"bbit{k} b{k}_src 0 v={bit_source(k)}", f"rbit{k} b{k}_src b{k} 100"]
    lines += ["",
              f"xpre din vdd {bits} {bits} {gates} vdd 0 predrv",
              f"xdrv drv_pad {gates} vddq 0 drv",
              "vsense drv_pad pad 0",
              "xpad pad vdd vddq 0 pad",
              "xodt pad 0 0 odt",
              f"xvref vref {vref_bits} vddq vdd 0 vref",
              "cw_vref vref 0 10f",
              f"vwclk wclk 0 pulse(0 {{vdd}} {WCLK:.6g} 30p 30p {WCLK / 2 - 30e-12:.6g} {WCLK:.6g})",
              "xclk 0 wclk vdd clk_r clk_f vdd 0 clkbuf",
              "xrx pad vref vdd clk_r clk_f q_r q_f vdd 0 rxfe",
              "cqr q_r 0 5f", "cqf q_f 0 5f", ""]
    return lines


def sweeps(vdd, vddq):
    """Every code at both sides, against the bench resistor and with the pad held at VDDQ/2."""
    return [
        "* against the bench resistor",
        "alter @vdata[dc] = 0", f"alter @vfar[dc] = {vddq:.6g}",
        f"dc vcode 0 {CODES - 1} 1", "wrdata pd_bench.txt v(pad) v(vref) i(vsense) v(vddq)",
        f"alter @vdata[dc] = {vdd:.6g}", "alter @vfar[dc] = 0",
        f"dc vcode 0 {CODES - 1} 1", "wrdata pu_bench.txt v(pad) v(vref) i(vsense) v(vddq)",
        "* the pad held at vddq/2",
        "alter @rbench[resistance] = 1m", f"alter @vfar[dc] = {vddq / 2:.6g}",
        "alter @vdata[dc] = 0",
        f"dc vcode 0 {CODES - 1} 1", "wrdata pd_half.txt v(pad) v(vref) i(vsense) v(vddq)",
        f"alter @vdata[dc] = {vdd:.6g}",
        f"dc vcode 0 {CODES - 1} 1", "wrdata pu_half.txt v(pad) v(vref) i(vsense) v(vddq)",
    ]


def read_name(item, vote):
    return f"q_{item['side']}_{item['code']}_{vote}"


def deck_text(vdd, vddq, windows=None, method=METHODS[0]):
    """The scan deck (sweeps alone) or, with windows, the decision deck (transient, then sweeps)."""
    intervals, stop = plan(windows) if windows else ([], 0)
    lines = circuit(vdd, vddq, intervals, method)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    if intervals:
        lines += [f"tran 100p {stop:.6g}", "wrdata slicer.txt v(q_r)"]
    lines += sweeps(vdd, vddq) + [".endc", ".end", ""]
    return "\n".join(lines), intervals


# results of a run

def read_sweep(path):
    """Columns of a 128-point sweep over the code, by vector name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SampleError(f"no sweep {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != CODES + 1:
        raise SampleError(f"sweep {path} has {len(rows) - 1} points, not {CODES}")
    header = rows[0]
    try:
        data = [[float(word) for word in row] for row in rows[1:]]
    except ValueError as error:
        raise SampleError(f"sweep {path} holds a value that is no number: {error}") from None
    if any(len(row) != len(header) for row in data):
        raise SampleError(f"sweep {path} has rows of other lengths than its header")
    if [round(row[0]) for row in data] != list(range(CODES)) or any(abs(row[0] - round(row[0])) > 1e-6 for row in data):
        raise SampleError(f"sweep {path} does not run over codes 0 to {CODES - 1}")
    columns = {name: [row[index] for row in data] for index, name in enumerate(header)}
    for name in ("v(pad)", "v(vref)", "i(vsense)", "v(vddq)"):
        if name not in columns:
            raise SampleError(f"sweep {path} has no {name}")
        if not all(math.isfinite(value) for value in columns[name]):
            raise SampleError(f"sweep {path} has a {name} that is not finite")
    return columns


def overdrive(sweep, vddq):
    """pad less VREF at each code against the bench resistor (V)."""
    if any(abs(value - vddq) > 1e-6 for value in sweep["v(vddq)"]):
        raise SampleError(f"the deck's vddq is not the corner's {vddq} V")
    return [pad - vref for pad, vref in zip(sweep["v(pad)"], sweep["v(vref)"])]


def side_ohms(sweep, side, vddq):
    """Impedance of one side at every code with the pad held at VDDQ/2 (ohm)."""
    ohms = []
    for code, (pad, current) in enumerate(zip(sweep["v(pad)"], sweep["i(vsense)"])):
        if abs(pad - vddq / 2) > 1e-3 * vddq:
            raise SampleError(f"the pad is at {pad} V, not VDDQ/2, at {side} code {code}")
        # i(vsense) runs from the driver's pin to the pad
        across, flowing = (vddq - pad, current) if side == "pu" else (pad, -current)
        if not flowing > 0:
            raise SampleError(f"the {side} side carries {flowing} A at code {code}")
        ohms.append(across / flowing)
    return ohms


def window(levels, margin=MARGIN):
    """Codes from the first to the last within margin of VREF, and one more either side.

    The two end codes lie beyond the margin, so their decisions check the DC sign."""
    if len(levels) != CODES:
        raise SampleError(f"{len(levels)} levels, not {CODES}")
    close = [code for code, value in enumerate(levels) if abs(value) < margin]
    if not close:
        raise SampleError(f"no code comes within {margin * 1e3:g} mV of VREF")
    return max(min(close) - 1, 0), min(max(close) + 1, CODES - 1)


def read_reads(path, intervals):
    """q_r at every read instant of the plan, from the transient's waveform."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SampleError(f"no waveform {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3 or rows[0][-1] != "v(q_r)":
        raise SampleError(f"waveform {path} holds no v(q_r)")
    try:
        times, levels = zip(*((float(row[0]), float(row[-1])) for row in rows[1:]))
    except ValueError as error:
        raise SampleError(f"waveform {path} holds a value that is no number: {error}") from None
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SampleError(f"waveform {path} does not run forward in time")
    reads = {}
    for item in intervals:
        for vote, at in enumerate(item["reads"]):
            if not times[0] <= at <= times[-1]:
                raise SampleError(f"waveform {path} ends before {at:g} s")
            after = bisect.bisect_left(times, at)
            if times[after] == at:
                reads[read_name(item, vote)] = levels[after]
            else:
                share = (at - times[after - 1]) / (times[after] - times[after - 1])
                reads[read_name(item, vote)] = levels[after - 1] + share * (levels[after] - levels[after - 1])
    return reads


def vote_levels(measured, intervals, vdd):
    """The votes at each simulated code from the q_r reads; every read must be a logic level."""
    found = {}
    for item in intervals:
        votes = []
        for vote in range(VOTES):
            name = read_name(item, vote)
            value = measured.get(name)
            if value is None or not math.isfinite(value):
                raise SampleError(f"the run printed no {name}")
            if value > (1 - LOGIC_BAND) * vdd:
                votes.append(1)
            elif value < LOGIC_BAND * vdd:
                votes.append(0)
            else:
                raise SampleError(f"q_r is {value:.3g} V at {name}, no logic level")
        found[(item["side"], item["code"])] = votes
    return found


def decision_table(side, levels, decided, span, margin=MARGIN):
    """The votes at every code of one side: the transient's inside span, the DC sign outside.

    The span must hold every code within margin of VREF, and its end codes, which lie beyond
    the margin, must have decided as their sign says at every vote."""
    low, high = span
    table = []
    for code, value in enumerate(levels):
        if low <= code <= high:
            if (side, code) not in decided:
                raise SampleError(f"no transient decision at {side} code {code}")
            votes = list(decided[(side, code)])
            if len(votes) != VOTES or any(vote not in (0, 1) for vote in votes):
                raise SampleError(f"the votes at {side} code {code} are not {VOTES} decisions")
            table.append(votes)
        else:
            if abs(value) < margin:
                raise SampleError(f"{side} code {code} is {value * 1e3:.2f} mV from VREF, outside the transient's codes")
            table.append([1 if value > 0 else 0] * VOTES)
    for code in (low, high):
        if abs(levels[code]) >= margin and set(table[code]) != {1 if levels[code] > 0 else 0}:
            raise SampleError(f"the slicer decided {table[code]} at {side} code {code}, "
                              f"{levels[code] * 1e3:.2f} mV from VREF")
    return table


# the logic's search

def table_text(tables):
    """$readmemb lines, the pull-down's codes 0 to 127 and then the pull-up's, vote 0 rightmost."""
    lines = []
    for side in SIDES:
        table = tables[side]
        if len(table) != CODES or any(len(votes) != VOTES or set(votes) - {0, 1} for votes in table):
            raise SampleError(f"the {side} decision table is not {VOTES} votes at each of {CODES} codes")
        lines += ["".join(str(vote) for vote in reversed(votes)) for votes in table]
    return "\n".join(lines) + "\n"


def parse_search(text):
    trouble = [line.strip() for line in text.splitlines() if re.match(r"^\s*(FATAL|ERROR|Error|Fatal)", line)]
    if trouble:
        raise SampleError(f"the search failed: {trouble[0]}")
    values = {}
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("ZQ"):
            match = ZQ_LINE.match(line)
            if not match:
                raise SampleError(f"garbled line of the search: {line}")
            values[match.group(1)] = int(match.group(2))
    missing = [key for key in ZQ_KEYS if key not in values]
    if missing:
        raise SampleError("the search printed no " + ", ".join(missing))
    for key in ("pd_code", "pu_code"):
        if not 0 <= values[key] < CODES:
            raise SampleError(f"the search printed {key} {values[key]}")
    return values


def search(tables, rundir, start=RESET_CODE):
    """rtl/zqcal.sv in Icarus on the decision tables, from the start codes."""
    rundir = pathlib.Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    table_path = rundir / "decisions.mem"
    table_path.write_text(table_text(tables))
    image = rundir / "zq_table_tb.vvp"
    command = [icarus.tool("iverilog"), "-g2012", "-o", str(image), "-s", "zq_table_tb",
               str(ROOT / "rtl" / "zqcal.sv"), str(ROOT / "tb" / "zq_table_tb.sv")]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if done.returncode != 0 or not image.is_file():
        raise SampleError(f"iverilog failed on the search bench: {done.stderr.strip()[:400]}")
    status, text, _ = icarus.simulate(image, {"table": table_path, "pu_now": start, "pd_now": start},
                                      rundir / "search.log")
    if status != 0:
        raise SampleError(f"the search exited with {status}, see {rundir}/search.log")
    return parse_search(text)


# one sample

def netlist_lines(text):
    """Element and subcircuit lines without comments, continuations joined, in lower case."""
    text = re.sub(r"\n\+", " ", text)
    lines = [re.sub(r"\s+\$\s.*$|;.*$", "", line).strip().lower() for line in text.splitlines()]
    return [" ".join(line.split()) for line in lines if line and not line.startswith("*")]


def receiver_netlist(cells_text):
    """schematic when the run's rxfe is the one in circuits/, else extracted."""
    own = netlist_lines((ROOT / "circuits" / "rxfe.spice").read_text())
    given = netlist_lines(cells_text)
    if not any(re.match(r"\.subckt rxfe ", line) for line in given):
        raise SampleError("the run's netlist defines no rxfe")
    spans = (given[start:start + len(own)] for start in range(len(given) - len(own) + 1))
    return "schematic" if own in spans else "extracted"


def commit():
    """HEAD of the tree and whether it differs from it."""
    def git(*words):
        done = subprocess.run(["git", *words], capture_output=True, text=True, cwd=ROOT)
        if done.returncode != 0:
            raise SampleError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
        return done.stdout.strip()
    changed = [line for line in git("status", "--porcelain", "--untracked-files=no").splitlines()
               if not line.endswith("doc/zq_mismatch.rst")]
    return git("rev-parse", "--short", "HEAD"), bool(changed)


def decide(vdd, vddq, spans, rundir, corner):
    """The decision deck with Gear's method, and once more with the trapezoidal rule, in a
    folder of its own, when that stops on a too small time step."""
    for method in METHODS:
        folder = pathlib.Path(rundir) / ("decide" if method == METHODS[0] else f"decide_{method}")
        ngspice.prepare(folder, corner)
        text, intervals = deck_text(vdd, vddq, spans, method)
        try:
            ngspice.run(text, folder, "decide")
            return folder, intervals, method
        except RuntimeError as error:
            if method == METHODS[-1] or "timestep too small" not in str(error).lower():
                raise


def run_sample(rundir, corner):
    rundir = pathlib.Path(rundir)
    vdd, vddq = ngspice.corner_supplies(corner)
    ngspice.prepare(rundir / "scan", corner)
    text, _ = deck_text(vdd, vddq)
    ngspice.run(text, rundir / "scan", "scan")
    spans = {side: window(overdrive(read_sweep(rundir / "scan" / f"{side}_bench.txt"), vddq)) for side in SIDES}

    folder, intervals, method = decide(vdd, vddq, spans, rundir, corner)
    netlist = receiver_netlist((folder / "cells.spice").read_text())
    decided = vote_levels(read_reads(folder / "slicer.txt", intervals), intervals, vdd)
    tables, ohms, levels = {}, {}, {}
    for side in SIDES:
        levels[side] = overdrive(read_sweep(folder / f"{side}_bench.txt"), vddq)
        tables[side] = decision_table(side, levels[side], decided, spans[side])
        ohms[side] = side_ohms(read_sweep(folder / f"{side}_half.txt"), side, vddq)

    found = search(tables, rundir / "search")
    if found["pd_timeout"] or found["pu_timeout"]:
        raise SampleError(f"the search timed out (pull-down {found['pd_timeout']}, pull-up {found['pu_timeout']})")
    result = {"pd_code": found["pd_code"], "pu_code": found["pu_code"],
              "pd_ohm": ohms["pd"][found["pd_code"]], "pu_ohm": ohms["pu"][found["pu_code"]],
              "pd_steps": found["pd_steps"], "pu_steps": found["pu_steps"],
              "windows": {side: list(spans[side]) for side in SIDES},
              "overdrive_mv": {side: [round(value * 1e3, 4) for value in levels[side]] for side in SIDES},
              "votes": {side: [sum(votes) for votes in tables[side]] for side in SIDES},
              "netlist": netlist, "method": method}
    return result


def sample_main(args):
    rundir = pathlib.Path(args.dir or os.environ.get("SIGNOFF_DIR") or "build/zq_mismatch/hand").resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    corner = args.corner or ngspice.corner_name()
    record = {"corner": corner, "seed": os.environ.get("SIGNOFF_SEED", "")}
    out = rundir / RESULT_FILE
    out.unlink(missing_ok=True)
    try:
        record["commit"], record["dirty"] = commit()
        record |= run_sample(rundir, corner)
    except (SampleError, RuntimeError, icarus.IcarusError, OSError) as error:
        record["failure"] = str(error).splitlines()[0][:300]
    record["cpu_minutes"] = round(stimulus.cpu_minutes(), 3)
    out.write_text(json.dumps(record, indent=1) + "\n")
    if "failure" in record:
        print(f"zq_mismatch failed: {record['failure']}", file=sys.stderr)
        return 1
    for key in ("pd_code", "pu_code"):
        print(f"{key} = {record[key]}")
    print(f"pd_ohm = {record['pd_ohm']:.3f}")
    print(f"pu_ohm = {record['pu_ohm']:.3f}")
    print(f"cpu_minutes = {record['cpu_minutes']:.2f}")
    return 0


# the record

def worst(values):
    """Index of the value farthest from 50 ohm; the first of equals."""
    if not values:
        raise ValueError("no values to pick the worst of")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{value!r} is not an impedance")
    return max(range(len(values)), key=lambda index: (abs(values[index] - TARGET_OHM), -index))


def read_result(path):
    """One sample's record; a missing or garbled one raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SampleError(f"no {path.name} in {path.parent}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SampleError(f"{path} is garbled: {error}") from None
    if not isinstance(record, dict):
        raise SampleError(f"{path} holds no record")
    if "failure" in record:
        if not isinstance(record["failure"], str) or not record["failure"]:
            raise SampleError(f"{path} holds a failure without its reason")
        return record
    for key in ("pd_code", "pu_code"):
        value = record.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value < CODES:
            raise SampleError(f"{path} holds {key} {value!r}")
    for key in ("pd_ohm", "pu_ohm"):
        value = record.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise SampleError(f"{path} holds {key} {value!r}")
    for key in ("commit", "netlist", "corner"):
        if not isinstance(record.get(key), str) or not record[key]:
            raise SampleError(f"{path} holds no {key}")
    return record


def collect(runs, samples, corner):
    """Records of samples 1 to samples at the corner; a missing or garbled one counts as failed."""
    runs = pathlib.Path(runs)
    if not runs.is_dir():
        raise SampleError(f"no sample folders in {runs}")
    found = {}
    for folder in runs.iterdir():
        match = SAMPLE_FOLDER.match(folder.name)
        if folder.is_dir() and match:
            if match.group(1) != corner:
                raise SampleError(f"{folder} is a run at another corner than {corner}")
            found[int(match.group(2))] = folder
    if extra := sorted(set(found) - set(range(1, samples + 1))):
        raise SampleError(f"{runs} holds samples {extra} beyond the {samples} asked for")
    records = []
    for number in range(1, samples + 1):
        if number not in found:
            records.append({"sample": number, "failure": "the run left no folder"})
            continue
        try:
            record = read_result(found[number] / RESULT_FILE)
        except SampleError as error:
            record = {"failure": str(error)}
        records.append({"sample": number} | record)
    return records


def summary(records):
    """Worst of each side over the samples that ran, and the count of failures."""
    good = [record for record in records if "failure" not in record]
    figures = {"failures": len(records) - len(good)}
    for side in SIDES:
        if good:
            index = worst([record[f"{side}_ohm"] for record in good])
            figures[side] = good[index]
    return figures


def run_line(records, corner):
    """The commit, corner and receiver netlist that the samples share."""
    good = [record for record in records if "failure" not in record]
    if not good:
        return f"the {corner} corner, where no sample ran"
    commits = {record["commit"] + " with changes" * bool(record.get("dirty")) for record in good}
    netlists = {record["netlist"] for record in good}
    if len(commits) != 1 or len(netlists) != 1:
        raise SampleError(f"the samples come from more than one tree or netlist: {sorted(commits)}, {sorted(netlists)}")
    receiver = "schematic" if netlists == {"schematic"} else "extracted"
    return f"commit {commits.pop()} at the {corner} corner, with the {receiver} receiver"


def within(value):
    return LIMITS_OHM[0] <= value <= LIMITS_OHM[1]


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), width=90) + "\n"


def simple_table(header, rows):
    widths = [max(len(row[column]) for row in rows + [header]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(word.ljust(width) for word, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(word.ljust(width) for word, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def shown(failure):
    """A failure as the record gives it, with paths from the sample's own folder on."""
    return re.sub(r"\S*/(\w+_sample_\d+/)", r"\1", failure)


def record_text(records, corner, command):
    figures = summary(records)
    good = [record for record in records if "failure" not in record]
    header = ["Sample", "Pull-down code", "Pull-down (ohm)", "Pull-up code", "Pull-up (ohm)"]
    rows = []
    for record in records:
        if "failure" in record:
            rows.append([str(record["sample"]), "failed", "", "", ""])
        else:
            rows.append([str(record["sample"]), str(record["pd_code"]), f"{record['pd_ohm']:.2f}",
                         str(record["pu_code"]), f"{record['pu_ohm']:.2f}"])

    parts = [
        "Calibration against receiver mismatch\n=====================================\n",
        paragraph(f"""The logic calibrates each side of the driver against the 50 ohm bench resistor
            through the slice's own rise slicer, so the receiver's offset moves the impedance that
            it settles on. This record runs rtl/zqcal.sv on the decisions of the transistor
            receiver at {len(records)} mismatch samples of the {corner} corner."""),
        paragraph(f"""Each sample draws the kit's mismatch models for every device of the calibration
            deck: the predriver and driver, the pad, the ODT (off), the VREF ladder at code
            {VREF_CODE}, clkbuf in calibration mode and rxfe. Sample N is ngspice's seed N. The deck
            steps the code in one transient, in the order that the logic walks, and reads q_r at
            {VOTES} wclk edges after {SETTLE_CLOCKS} settling ones at every code within
            {MARGIN * 1e3:g} mV of VREF and one beyond it on either side. Every decision at the two outer codes must agree
            with the sign of their overdrive. Codes farther from VREF take that sign from a DC sweep
            of the same run. zqcal then runs in Icarus from code {RESET_CODE}, the pull-down first,
            with these decisions as its {VOTES} votes at each code, and each side's impedance is
            read at VDDQ/2 at the code found, from the same run's DC sweep with the pad held."""),
        paragraph(f"""This page is generated by benches/zq_mismatch.py from a run of {command} on
            {run_line(records, corner)}."""),
        ".. table:: Codes found by the logic and impedance at VDDQ/2\n",
        "\n".join("   " + line for line in simple_table(header, rows)) + "\n",
    ]
    if good:
        pd, pu = figures["pd"], figures["pu"]
        parts.append(paragraph(f"""The worst pull-down is {pd['pd_ohm']:.2f} ohm (sample {pd['sample']},
            code {pd['pd_code']}) and the worst pull-up {pu['pu_ohm']:.2f} ohm (sample {pu['sample']},
            code {pu['pu_code']}), each the farthest from 50 ohm of its side. The pull-down spans
            {min(r['pd_ohm'] for r in good):.2f} to {max(r['pd_ohm'] for r in good):.2f} ohm and the
            pull-up {min(r['pu_ohm'] for r in good):.2f} to {max(r['pu_ohm'] for r in good):.2f} ohm."""))
    retried = [record["sample"] for record in good if record.get("method", METHODS[0]) != METHODS[0]]
    if retried:
        parts.append(paragraph(f"""Sample{'s' * (len(retried) > 1)} {', '.join(map(str, retried))}
            stopped on a too small time step with Gear's method and {'were' if len(retried) > 1 else 'was'}
            run again with the trapezoidal rule."""))
    failed = [record for record in records if "failure" in record]
    if failed:
        parts.append(".. table:: Failed samples\n")
        rows = [[str(record["sample"]), shown(record["failure"])] for record in failed]
        parts.append("\n".join("   " + line for line in simple_table(["Sample", "Failure"], rows)) + "\n")
    outside = [record["sample"] for record in good if not within(record["pd_ohm"]) or not within(record["pu_ohm"])]
    verdict = f"The project's goal is 50 ohm within 12 % ({LIMITS_OHM[0]:g} to {LIMITS_OHM[1]:g} ohm) at every sample."
    if failed:
        verdict += f" {len(failed)} of {len(records)} samples failed, so the goal is not shown."
    if outside:
        verdict += " Samples " + ", ".join(map(str, outside)) + " miss it."
    if not failed and not outside:
        verdict += f" All {len(records)} samples meet it."
    cpu = sum(record.get("cpu_minutes", 0.0) for record in records)
    verdict += f" The samples took {cpu:.1f} CPU minutes."
    parts.append(paragraph(verdict))
    return "\n".join(parts), figures, outside


def record_main(args):
    try:
        records = collect(args.runs, args.samples, args.corner)
        text, figures, outside = record_text(records, args.corner, args.command)
    except SampleError as error:
        print(f"zq_mismatch record: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.rst).write_text(text)
    for record in records:
        if "failure" in record:
            print(f"sample {record['sample']}: failed: {record['failure']}")
        else:
            print(f"sample {record['sample']}: pd {record['pd_code']} {record['pd_ohm']:.2f} ohm,"
                  f" pu {record['pu_code']} {record['pu_ohm']:.2f} ohm")
    for side in SIDES:
        if side in figures:
            print(f"worst_{side}_ohm = {figures[side][f'{side}_ohm']:.2f}")
    print(f"failed_samples = {figures['failures']}")
    print(f"samples_outside = {len(outside)}")
    return 1 if figures["failures"] or outside else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="the logic's calibration against the transistor receiver")
    parser.add_argument("--corner", default=None, choices=sorted(ngspice.CORNERS))
    parser.add_argument("--dir", default=None, help="run folder (default $SIGNOFF_DIR)")
    commands = parser.add_subparsers(dest="action")
    written = commands.add_parser("record", help="write the record of a signoff sim run's samples")
    written.add_argument("--runs", required=True, help="the folder of the bench's sample folders")
    written.add_argument("--samples", type=int, required=True)
    written.add_argument("--corner", default="fast", choices=sorted(ngspice.CORNERS))
    written.add_argument("--rst", required=True)
    written.add_argument("--command", default="make zq-mismatch")
    args = parser.parse_args(argv)
    if args.action == "record":
        return record_main(args)
    return sample_main(args)


if __name__ == "__main__":
    sys.exit(main())
