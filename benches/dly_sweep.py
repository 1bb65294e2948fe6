#!/usr/bin/env python3
"""Sweep every code of the DQS delay line in both bands and print its figures."""
import argparse
import concurrent.futures
import csv
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngspice  # noqa: E402

CODES = 128
BANDS = (0, 1)
PERIOD = {0: 1.25e-9, 1: 2.5e-9}
START = 100e-12
LINE = re.compile(r"^dly_delay band (\d) code (\d+) rise (\S+) fall (\S+)\s*$")

# rough delay at typical, only to size each run's stop time
TYPICAL_INSERTION = {0: 1.5e-9, 1: 2.0e-9}
TYPICAL_STEP = {0: 10e-12, 1: 18e-12}
CORNER_STRETCH = {"typical": 1.2, "fast": 1.0, "slow": 1.8}


def stop_time(band, code, corner):
    estimate = TYPICAL_INSERTION[band] + code * TYPICAL_STEP[band]
    return START + PERIOD[band] / 2 + CORNER_STRETCH[corner] * estimate


def deck(band, codes, vdd, corner):
    """One deck that steps through consecutive codes by altering the code sources."""
    first = codes[0]
    half = PERIOD[band] / 2
    lines = [
        "dly code sweep",
        ".include header.spice",
        ".include cells.spice",
        ".option rshunt=1e12",
        "vcore vcore 0 {vdd}",
        f"vstrobe strobe 0 pulse({vdd} 0 {START:g} 40p 40p {half - 40e-12:g} {PERIOD[band]:g})",
        "XMPD in strobe vcore vcore sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u",
        "XMND in strobe 0 0 sg13_lv_nmos w=1.13u l=0.13u ng=1 ad=0.3842p as=0.3842p pd=2.94u ps=2.94u",
        "Xdly in out band",
    ]
    lines += ["+ " + " ".join(f"u{i}" for i in range(k, k + 16)) for k in range(0, CODES, 16)]
    lines += ["+ vcore 0 dly", "cload out 0 10f", f"vband band 0 {vdd * band:g}"]
    lines += [f"vu{i} u{i} 0 {vdd if i < first else 0:g}" for i in range(CODES)]
    lines += [".control"]
    for code in codes:
        if code != first:
            lines.append(f"alter vu{code - 1} dc = {vdd:g}")
        lines += [
            f"tran 10p {stop_time(band, code, corner):.4g}",
            f"meas tran rise trig v(in) val={vdd / 2:g} rise=1 targ v(out) val={vdd / 2:g} rise=1",
            f"meas tran fall trig v(in) val={vdd / 2:g} fall=1 targ v(out) val={vdd / 2:g} fall=1",
            f"echo dly_delay band {band} code {code} rise $&rise fall $&fall",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(log):
    """Delay table {(band, code): (rise, fall)} in seconds from a sweep log."""
    table = {}
    for line in log.splitlines():
        if not line.startswith("dly_delay"):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"garbled delay line: {line!r}")
        band, code = int(match.group(1)), int(match.group(2))
        rise, fall = float(match.group(3)), float(match.group(4))
        if not (0 < rise < 20e-9 and 0 < fall < 20e-9):
            raise ValueError(f"delay out of range: {line!r}")
        table[(band, code)] = (rise, fall)
    return table


def figures(table):
    """Step, range, monotonicity and edge figures of a complete delay table, in ps."""
    missing = [(band, code) for band in BANDS for code in range(CODES) if (band, code) not in table]
    if missing:
        raise ValueError(f"{len(missing)} codes missing, first {missing[0]}")
    result = {"dqs_nonmonotonic_steps": 0}
    for band, name in ((0, "full"), (1, "half")):
        steps = []
        spans = []
        for edge in (0, 1):
            delays = [table[(band, code)][edge] for code in range(CODES)]
            steps += [later - earlier for earlier, later in zip(delays, delays[1:])]
            spans.append(delays[-1] - delays[0])
        result["dqs_nonmonotonic_steps"] += sum(1 for step in steps if step <= 0)
        result[f"dqs_step_{name}_ps"] = max(steps) * 1e12
        result[f"dqs_range_{name}_ps"] = min(spans) * 1e12
        rise, fall = table[(band, 0)]
        result[f"dqs_insertion_{name}_ps"] = max(rise, fall) * 1e12
    result["dqs_edge_mismatch_ps"] = max(abs(rise - fall) for rise, fall in table.values()) * 1e12
    return result


def write_table(table, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "code", "rise_ps", "fall_ps"])
        for (band, code), (rise, fall) in sorted(table.items()):
            writer.writerow([band, code, f"{rise * 1e12:.2f}", f"{fall * 1e12:.2f}"])


def read_table(path):
    table = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            table[(int(row["band"]), int(row["code"]))] = (float(row["rise_ps"]) * 1e-12,
                                                           float(row["fall_ps"]) * 1e-12)
    return table


def sweep(rundir, corner, jobs):
    vdd, _ = ngspice.corner_supplies(corner)
    chunk = -(-CODES * len(BANDS) // jobs)
    work = []
    for band in BANDS:
        for start in range(0, CODES, chunk):
            work.append((band, list(range(start, min(start + chunk, CODES)))))
    table = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = [pool.submit(ngspice.run, deck(band, codes, vdd, corner), rundir,
                            f"dly_sweep_b{band}_c{codes[0]}")
                for band, codes in work]
        for run in runs:
            table.update(parse(run.result()))
    return table


def main():
    parser = argparse.ArgumentParser(description="sweep the DQS delay line codes at a corner")
    parser.add_argument("--corner", default=None, choices=sorted(ngspice.CORNERS))
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args()
    corner = args.corner or ngspice.corner_name()
    rundir = ngspice.prepare(args.dir, corner)
    table = sweep(rundir, corner, args.jobs)
    write_table(table, pathlib.Path(rundir) / f"dly_table_{corner}.csv")
    for name, value in figures(table).items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
