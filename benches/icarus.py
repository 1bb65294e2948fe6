#!/usr/bin/env python3
"""The logic on the real-number model in Icarus: the logic bench and one training run.

    python3 benches/icarus.py logic --params DIR
    python3 benches/icarus.py train --params DIR --speed full
"""
import argparse
import concurrent.futures
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

import slots

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEFAULT_PARAMS = ROOT / "tests" / "cases" / "model_typical"

CASES = (
    "training",
    "retrain_vref",
    "burst_lengths",
    "zq_open",
    "calibrate_only",
    "latency_75",
    "reset_vref",
    "prbs_errors",
    "registers",
    "gate_parity",
    "divider_states",
    "byte_lines",
    "vref_timeout",
    "zq_pull_up_open",
    "zq_timeout",
    "eye_first_sweep",
    "eye_vref_sweep",
    "eye_second_sweep",
    "eye_timeout",
    "lock_missing",
    "lock_timeout",
    "check_timeout",
    "idle_burst",
    "idle_exit_entry",
    "idle_training",
    "idle_partner",
)
RESET_CASE = "reset"
# the training case trains first and prints the codes it found; the later cases that only
# need a trained lane load them through the registers instead of training again
TRAINING_CASE = "training"
CODE_KEYS = ("pu_code", "pd_code", "vref_code", "dly_code", "latency")
WORKERS = 3
SPEEDS = ("full", "half")

TRAIN_KEYS = (
    "pu_code", "pd_code", "vref_code", "dly_code", "band", "gate_word",
    "gate_delay", "rotation", "training_clocks", "train_error", "train_done", "idle_exit_clocks",
    "idle_codes_changed",
)

RESULT = re.compile(r"^(PASS|FAIL) (\w+): (.+)$")
DONE = re.compile(r"^DONE (\w+) checks = (\d+) failures = (\d+)$")
ABORT = re.compile(r"^ABORT (\w+) after (\d+) wclk$")
UNKNOWN = re.compile(r"^UNKNOWN ([\w.\[\]]+) at wclk (\d+)$")
TRAIN = re.compile(r"^TRAIN (\w+) = (\d+)$")
KEYWORDS = ("PASS", "FAIL", "DONE", "ABORT", "UNKNOWN", "TRAIN")
# $error and $fatal of an immediate assertion in the model or the logic
ASSERTION = re.compile(r"^(ERROR|FATAL|Error|Fatal)\b")


class IcarusError(RuntimeError):
    pass


class GarbledOutput(ValueError):
    pass


def tool(name):
    path = shutil.which(name)
    if not path:
        raise IcarusError(f"{name} is not installed")
    return path


def sources(bench):
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    model = sorted(p for p in (ROOT / "model").glob("*.sv") if not p.stem.endswith("_tb"))
    if not rtl:
        raise IcarusError("no logic sources in rtl/")
    if not model:
        raise IcarusError("no model sources in model/")
    tb = [ROOT / "tb" / "lane.sv", ROOT / "tb" / f"{bench}.sv"]
    for path in tb:
        if not path.is_file():
            raise IcarusError(f"missing bench source {path}")
    return rtl + model + tb


def top_outputs(text):
    """Output ports of souva_top, from its module header."""
    header = re.search(r"\bmodule\s+souva_top\b.*?\);", text, re.S)
    if not header:
        raise IcarusError("no module souva_top header found")
    body = re.sub(r"//[^\n]*", "", header.group(0))
    names = []
    for declaration in re.split(r",\s*(?=(?:input|output|inout)\b)", body):
        match = re.search(r"\boutput\s+(?:logic|wire|reg)?\s*(?:\[[^\]]*\]\s*)?(.*)", declaration, re.S)
        if match:
            names += re.findall(r"\b([A-Za-z_]\w*)\b", match.group(1).split(")")[0])
    if not names:
        raise IcarusError("souva_top declares no outputs")
    return names


def output_checks(names):
    """The reset run's check of every souva_top output of both slices, as a task."""
    lines = ["task automatic check_outputs();"]
    for index, slice_name in enumerate("ab"):
        for name in names:
            lines += [
                f"    if (lane.unknown(lane.side[{index}].top.{name})) begin",
                "        unknown_outputs++;",
                f'        $display("UNKNOWN {slice_name}.{name} at wclk %0d", lane.wclk_count);',
                "    end",
            ]
    lines.append("endtask")
    return "\n".join(lines) + "\n"


def compile_bench(bench, rundir):
    rundir = pathlib.Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    image = rundir / f"{bench}.vvp"
    names = top_outputs((ROOT / "rtl" / "souva_top.sv").read_text())
    (rundir / "top_outputs.svh").write_text(output_checks(names))
    command = [tool("iverilog"), "-g2012", "-I", str(rundir), "-o", str(image), "-s", bench]
    command += [str(p) for p in sources(bench)]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    (rundir / f"{bench}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        first = "\n".join(done.stderr.strip().splitlines()[:20])
        raise IcarusError(f"iverilog failed on {bench}, see {rundir}/{bench}.compile.log:\n{first}")
    return image


def simulate(image, plusargs, log):
    """Run one vvp image; returns (return code, printed text, CPU seconds).

    The CPU time is this run's own, so that runs side by side are not counted twice."""
    command = [tool("vvp"), "-n", str(image)] + [f"+{key}={value}" for key, value in plusargs.items()]
    log = pathlib.Path(log)
    with slots.slot(), open(log, "w") as stream:
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT, cwd=ROOT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, log.read_text(), usage.ru_utime + usage.ru_stime


def check_params(param_dir):
    path = pathlib.Path(param_dir).resolve()
    if not path.is_dir() or not any(path.iterdir()):
        raise IcarusError(f"no model parameters in {path}")
    return path


def keyword_line(line):
    return line.startswith(KEYWORDS)


def parse_case(text, case):
    """Checks of one case: passes, failures, assertion errors and whether it ran to its end."""
    passes = failures = errors = 0
    done = None
    aborted = False
    for raw in text.splitlines():
        line = raw.strip()
        if ASSERTION.match(line):
            errors += 1
            continue
        if not keyword_line(line):
            continue
        match = RESULT.match(line)
        if match:
            if match.group(2) != case:
                raise GarbledOutput(f"line of another case in {case}: {line}")
            if match.group(1) == "PASS":
                passes += 1
            else:
                failures += 1
            continue
        match = DONE.match(line)
        if match:
            if match.group(1) != case or done is not None:
                raise GarbledOutput(f"unexpected end line in {case}: {line}")
            done = (int(match.group(2)), int(match.group(3)))
            continue
        match = ABORT.match(line)
        if match:
            if match.group(1) != case:
                raise GarbledOutput(f"unexpected abort line in {case}: {line}")
            aborted = True
            continue
        if UNKNOWN.match(line) or TRAIN.match(line):
            continue
        raise GarbledOutput(f"garbled line in {case}: {line}")
    if done is not None and done != (passes + failures, failures):
        raise GarbledOutput(
            f"{case} printed {passes + failures} checks and {failures} failures, "
            f"but its end line says {done[0]} and {done[1]}")
    if done is not None and aborted:
        raise GarbledOutput(f"{case} printed both its end and an abort")
    return {"passes": passes, "failures": failures, "errors": errors, "done": done is not None,
            "aborted": aborted}


def parse_unknowns(text):
    """Outputs of souva_top seen unknown after reset, each counted once."""
    names = set()
    for raw in text.splitlines():
        match = UNKNOWN.match(raw.strip())
        if match:
            names.add(match.group(1))
        elif raw.startswith("UNKNOWN"):
            raise GarbledOutput(f"garbled line: {raw.strip()}")
    return sorted(names)


def parse_train(text, keys=TRAIN_KEYS):
    """TRAIN lines as values; every one of keys must be there."""
    values = {}
    for raw in text.splitlines():
        line = raw.strip()
        if not line.startswith("TRAIN"):
            continue
        match = TRAIN.match(line)
        if not match:
            raise GarbledOutput(f"garbled line: {line}")
        values[match.group(1)] = int(match.group(2))
    missing = [key for key in keys if key not in values]
    if missing:
        raise GarbledOutput("training printed no " + ", ".join(missing))
    return values


def case_failures(result):
    """A case that never started a check, or did not reach its end, counts as failed."""
    count = result["failures"] + result["errors"]
    if not result["done"] or result["passes"] + result["failures"] == 0:
        count += 1
    return count


def parse_codes(text):
    """The codes that the training case printed, as plusargs for the later cases."""
    values = parse_train(text, CODE_KEYS)
    return {key: values[key] for key in CODE_KEYS}


def run_case(image, params, case, rundir, codes=None):
    """One case of the compiled logic bench; a case that exits with an error has not ended."""
    plusargs = {"params": params, "case": case} | (codes or {})
    code, text, seconds = simulate(image, plusargs, pathlib.Path(rundir) / f"{case}.log")
    result = parse_case(text, case)
    result["return_code"] = code
    result["cpu_seconds"] = seconds
    if code != 0:
        result["done"] = False
        result["aborted"] = False
    if case == RESET_CASE:
        result["unknown"] = parse_unknowns(text)
    return result


def logic(param_dir, rundir):
    params = check_params(param_dir)
    rundir = pathlib.Path(rundir)
    image = compile_bench("logic_tb", rundir)
    results = {TRAINING_CASE: run_case(image, params, TRAINING_CASE, rundir)}
    try:
        codes = parse_codes((rundir / f"{TRAINING_CASE}.log").read_text())
    except GarbledOutput:
        # the cases that need codes then die, and count as failed
        codes = {}
    later = [case for case in CASES + (RESET_CASE,) if case != TRAINING_CASE]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {case: pool.submit(run_case, image, params, case, rundir, codes) for case in later}
        results.update({case: future.result() for case, future in futures.items()})
    results = {case: results[case] for case in CASES + (RESET_CASE,)}
    cpu = sum(result["cpu_seconds"] for result in results.values())
    reset = results[RESET_CASE]
    figures = {
        "failures": sum(case_failures(results[case]) for case in CASES),
        "cases": sum(1 for case in CASES if results[case]["done"]),
        "reset_unknown_outputs": len(reset["unknown"]) + (0 if reset["done"] else 1),
        "reset_assertion_errors": reset["errors"] + (0 if reset["done"] else 1),
        "died": [case for case, result in results.items() if not result["done"] and not result["aborted"]],
        "aborted": [case for case, result in results.items() if result["aborted"]],
        "cpu_seconds": cpu,
        "results": results,
    }
    return figures


def train(param_dir, rundir, speed):
    """Train the lane on the model at one speed; the codes found and the word clocks spent.

    training_clocks counts wclk from train_start to train_done. A training that never
    finishes within the bench's count returns train_done 0 and that count."""
    if speed not in SPEEDS:
        raise ValueError(f"speed must be one of {SPEEDS}, not {speed!r}")
    params = check_params(param_dir)
    rundir = pathlib.Path(rundir)
    image = compile_bench("train_tb", rundir)
    code, text, seconds = simulate(image, {"params": params, "speed": speed}, rundir / f"train_{speed}.log")
    if code != 0:
        raise IcarusError(f"training run failed with code {code}, see {rundir}/train_{speed}.log")
    errors = [line for line in text.splitlines() if ASSERTION.match(line.strip())]
    result = parse_train(text)
    result["assertion_errors"] = len(errors)
    result["cpu_seconds"] = seconds
    result["lines"] = text.splitlines()
    return result


def default_rundir(name):
    base = os.environ.get("SIGNOFF_DIR")
    return pathlib.Path(base) / name if base else ROOT / "build" / name


def main():
    parser = argparse.ArgumentParser(description="the logic bench and training runs in Icarus")
    parser.add_argument("command", choices=["logic", "train"])
    parser.add_argument("--params", default=str(DEFAULT_PARAMS), help="model parameter folder")
    parser.add_argument("--dir", help="run folder")
    parser.add_argument("--speed", choices=SPEEDS, default="full")
    args = parser.parse_args()

    try:
        if args.command == "logic":
            figures = logic(args.params, args.dir or default_rundir("logic"))
            for case in figures["aborted"]:
                print(f"case {case} was stopped by its count of word clocks", file=sys.stderr)
            for case in figures["died"]:
                print(f"case {case} died before its end", file=sys.stderr)
            print(f"failures = {figures['failures']}")
            print(f"cases = {figures['cases']}")
            print(f"reset_unknown_outputs = {figures['reset_unknown_outputs']}")
            print(f"reset_assertion_errors = {figures['reset_assertion_errors']}")
            for case, result in figures["results"].items():
                print(f"{case}: {result['passes']} passed, {result['failures']} failed, "
                      f"{result['errors']} assertion errors, {result['cpu_seconds']:.1f} s", file=sys.stderr)
            print(f"Icarus CPU time {figures['cpu_seconds']:.1f} s", file=sys.stderr)
            return 1 if figures["died"] else 0
        result = train(args.params, args.dir or default_rundir(f"train_{args.speed}"), args.speed)
        result.pop("lines")
        print(json.dumps(result, indent=1))
        return 0
    except (IcarusError, GarbledOutput) as error:
        print(error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
