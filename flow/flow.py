#!/usr/bin/env python3
"""The logic through the kit's stock OpenROAD flow, and its figures from the flow's reports."""
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
NICKNAME = "souva"
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "klayout")

CORNER_LINE = re.compile(r"^worst slack (\w+) (max|min) (-?\d+\.\d+)$")
FINISH_LINE = re.compile(r"^worst slack max (-?\d+\.\d+)$")
PATH_SLACK = re.compile(r"^(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
CPU_LINE = re.compile(r"^Elapsed time: [\d:.]+\[h:\]min:sec\. CPU time: user (\d+\.\d+) sys (\d+\.\d+) \(\d+%\)\. "
                      r"Peak memory: \d+KB\.$")
USAGE_LINE = re.compile(r"^  (\S.*?)\s+(\d+)\s+(\d+\.\d+)$")
TIE_LINE = re.compile(r"^\[INFO RSZ-0042\] Inserted (\d+) tie (\w+) instances\.$")
# physical-only cells, which carry no logic
PHYSICAL = ("Fill cell", "Tap cell", "Endcap cell")


class FlowError(RuntimeError):
    pass


def paths(work):
    work = pathlib.Path(work)
    reports = work / "reports" / PLATFORM / NICKNAME / "base"
    logs = work / "logs" / PLATFORM / NICKNAME / "base"
    return {
        "corners": reports / "6_corners.rpt",
        "finish": reports / "6_finish.rpt",
        "route": logs / "5_2_route.log",
        "report": logs / "6_report.log",
        "floorplan": logs / "2_1_floorplan.log",
        "logs": logs,
    }


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def corner_slacks(text):
    """Worst setup (max) and hold (min) slack of each corner, ns."""
    slacks = {}
    for raw in text.splitlines():
        line = raw.strip()
        if not line:
            continue
        match = CORNER_LINE.match(line)
        if not match:
            raise FlowError(f"garbled corner line: {line}")
        corner, kind, value = match.group(1), match.group(2), float(match.group(3))
        if (corner, kind) in slacks:
            raise FlowError(f"corner {corner} {kind} given twice")
        slacks[(corner, kind)] = value
    missing = [f"{corner} {kind}" for corner in CORNERS for kind in ("max", "min") if (corner, kind) not in slacks]
    if missing:
        raise FlowError("no worst slack for " + ", ".join(missing))
    extra = sorted({corner for corner, _ in slacks} - set(CORNERS))
    if extra:
        raise FlowError("unexpected corners " + ", ".join(extra))
    return slacks


def section(text, title):
    """Lines of one titled section of a flow report."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.strip() == title and index + 1 < len(lines) and set(lines[index + 1].strip()) == {"-"}:
            body = []
            for later in lines[index + 2:]:
                if set(later.strip()) == {"="}:
                    break
                if later.strip():
                    body.append(later.strip())
            return body
    raise FlowError(f"no section '{title}'")


def finish_slacks(text):
    """The finish report's worst setup slack and its worst hold path, over every corner.

    Each comes with its count of printed digits."""
    found = {}
    for line in section(text, "finish report_worst_slack"):
        match = FINISH_LINE.match(line)
        if not match or "max" in found:
            raise FlowError(f"garbled worst slack line: {line}")
        found["max"] = (float(match.group(1)), len(match.group(1).split(".")[1]))
    if "max" not in found:
        raise FlowError("the finish report gives no worst setup slack")

    holds = []
    for line in section(text, "finish report_checks -path_delay min"):
        if "slack" not in line:
            continue
        match = PATH_SLACK.match(line)
        if not match or (match.group(2) == "VIOLATED") != (float(match.group(1)) < 0):
            raise FlowError(f"garbled path slack line: {line}")
        holds.append((float(match.group(1)), len(match.group(1).split(".")[1])))
    if not holds:
        raise FlowError("the finish report gives no hold path")
    found["min"] = min(holds)
    return found


def worst(values):
    if not values:
        raise FlowError("no values to pick the worst of")
    return min(values)


def slacks(corner_text, finish_text):
    """Worse setup and hold slack of the corners, held against the finish report."""
    per_corner = corner_slacks(corner_text)
    overall = finish_slacks(finish_text)
    figures = {}
    for kind, name in (("max", "setup"), ("min", "hold")):
        value = worst([per_corner[(corner, kind)] for corner in CORNERS])
        printed, digits = overall[kind]
        if abs(value - printed) > 0.5 * 10 ** -digits + 1e-4:
            raise FlowError(f"worst {name} slack {value} over the corners, the finish report says {printed}")
        figures[f"{name}_slack_ns"] = value
        for corner in CORNERS:
            figures[f"{name}_slack_{corner}_ns"] = per_corner[(corner, kind)]
    return figures


def route_violations(text):
    """The detailed router's count after its last iteration."""
    counts = []
    for raw in text.splitlines():
        line = raw.strip()
        if "Number of violations" in line:
            match = VIOLATIONS.match(line)
            if not match:
                raise FlowError(f"garbled violation line: {line}")
            counts.append(int(match.group(1)))
    if ROUTE_DONE not in text:
        raise FlowError("the detailed router did not complete")
    if not counts:
        raise FlowError("the detailed router printed no violation count")
    return counts[-1]


def cell_usage(text):
    """Cells with logic and flip-flops from the final cell type report."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Cell type report:")]
    if len(starts) != 1:
        raise FlowError(f"{len(starts)} cell type reports, one expected")
    counts = {}
    for line in lines[starts[0] + 1:]:
        match = USAGE_LINE.match(line)
        if not match:
            raise FlowError(f"garbled cell type line: {line.strip()}")
        counts[match.group(1)] = int(match.group(2))
        if match.group(1) == "Total":
            break
    for key in ("Total", "Sequential cell"):
        if key not in counts:
            raise FlowError(f"the cell type report has no '{key}' line")
    if sum(count for key, count in counts.items() if key != "Total") != counts["Total"]:
        raise FlowError("the cell type report does not add up to its total")
    physical = sum(counts.get(key, 0) for key in PHYSICAL)
    return {"cells": counts["Total"] - physical, "flip_flops": counts["Sequential cell"]}


def tie_cells(text):
    """Tie cells that the floorplan puts in, one for each tied pin."""
    found = {}
    for raw in text.splitlines():
        match = TIE_LINE.match(raw.strip())
        if match:
            found[match.group(2)] = found.get(match.group(2), 0) + int(match.group(1))
    if "Repair tie hi fanout..." not in text or "Repair tie lo fanout..." not in text:
        raise FlowError("the floorplan did not repair its tie cells")
    return sum(found.values())


def cpu_minutes(log_dir):
    """CPU time of every step, from the line that the flow's time command ends each log with."""
    logs = sorted(pathlib.Path(log_dir).glob("*.log"))
    if not logs:
        raise FlowError(f"no flow logs in {log_dir}")
    seconds = 0.0
    for path in logs:
        lines = [line.strip() for line in path.read_text().splitlines() if "CPU time:" in line]
        if len(lines) != 1:
            raise FlowError(f"{path.name} has {len(lines)} CPU time lines, one expected")
        match = CPU_LINE.match(lines[0])
        if not match:
            raise FlowError(f"garbled CPU time line in {path.name}: {lines[0]}")
        seconds += float(match.group(1)) + float(match.group(2))
    return seconds / 60.0


def figures(work):
    where = paths(work)
    result = slacks(read(where["corners"]), read(where["finish"]))
    result["route_violations"] = route_violations(read(where["route"]))
    result.update(cell_usage(read(where["report"])))
    result["tie_cells"] = tie_cells(read(where["floorplan"]))
    if not where["logs"].is_dir():
        raise FlowError(f"missing {where['logs']}")
    result["cpu_minutes"] = cpu_minutes(where["logs"])
    return result


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")
    for name in TOOLS:
        if not shutil.which(name):
            raise FlowError(f"{name} is not installed")
    work = pathlib.Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    # the flow skips a step whose result is there, so each run starts empty
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / name, ignore_errors=True)

    # yosys's abc hangs under a long TMPDIR. The flow's steps must run in order, so a parallel
    # make that calls this script (make -j2 test) must not pass its jobs on to the flow.
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env["TMPDIR"] = "/tmp"
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        tail = "\n".join(read(work / "flow.log").splitlines()[-20:])
        raise FlowError(f"the flow failed with code {done.returncode}, see {work}/flow.log:\n{tail}")
    return work


def default_work():
    base = os.environ.get("SIGNOFF_DIR")
    return pathlib.Path(base) / "flow" if base else ROOT / "build" / "flow"


def main():
    parser = argparse.ArgumentParser(description="the logic through the stock OpenROAD flow")
    parser.add_argument("--work", help="the flow's WORK_HOME")
    parser.add_argument("--read-only", action="store_true", help="read the reports of a finished run")
    args = parser.parse_args()
    work = pathlib.Path(args.work) if args.work else default_work()
    try:
        if not args.read_only:
            run_flow(work)
        for name, value in figures(work).items():
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
        return 0
    except FlowError as error:
        print(error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
