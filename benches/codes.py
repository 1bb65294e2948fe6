#!/usr/bin/env python3
"""Driver impedance codes from DC sweeps of predrv and drv at a corner.

Every pull-up and pull-down leg is measured with the pad forced, and the
code that brings each side closest to the target at VDDQ/2 is chosen from
the sum of the base leg and the legs of the set bits.
"""
import argparse
import concurrent.futures
import math
import numbers
import re
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngspice  # noqa: E402

LEGS = 7
CODES = 1 << LEGS
TARGET_OHM = 50.0
SWEEP_POINTS = 20

# one predrv and drv pair for the base leg alone, then one for each binary leg
SETS = [None] + list(range(LEGS))


def check_currents(base, legs):
    if len(legs) != LEGS:
        raise ValueError(f"expected {LEGS} leg currents, got {len(legs)}")
    for value in [base, *legs]:
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"leg current {value!r} is not a positive number")


def side_current(base, legs, code):
    return base + sum(legs[k] for k in range(LEGS) if code >> k & 1)


def choose_code(volts, base, legs, target=TARGET_OHM):
    """Code and ohms of the side closest to target with volts across it.

    Ties go to the lower code."""
    if not isinstance(volts, (int, float)) or not math.isfinite(volts) or volts <= 0:
        raise ValueError(f"voltage {volts!r} is not a positive number")
    check_currents(base, legs)
    best = None
    for code in range(CODES):
        ohm = volts / side_current(base, legs, code)
        if best is None or abs(ohm - target) < abs(best[1] - target):
            best = (code, ohm)
    return best


def code_figures(volts, base, legs, code, target=TARGET_OHM):
    """Spare codes at the nearer end of the range and the largest step next to code, in percent."""
    spare = 100.0 * min(code, CODES - 1 - code) / (CODES - 1)
    ohms = [volts / side_current(base, legs, c) for c in range(max(code - 1, 0), min(code + 2, CODES))]
    step = 100.0 * max(abs(a - b) for a, b in zip(ohms, ohms[1:])) / target
    return spare, step


def choose_codes(vddq, pu_base, pu_legs, pd_base, pd_legs, target=TARGET_OHM):
    """Both sides at a pad held at vddq/2, with the current of each leg in amperes."""
    half = vddq / 2
    pu_code, pu_ohm = choose_code(half, pu_base, pu_legs, target)
    pd_code, pd_ohm = choose_code(half, pd_base, pd_legs, target)
    pu_spare, pu_step = code_figures(half, pu_base, pu_legs, pu_code, target)
    pd_spare, pd_step = code_figures(half, pd_base, pd_legs, pd_code, target)
    return dict(pu_code=pu_code, pd_code=pd_code, pu_ohm=pu_ohm, pd_ohm=pd_ohm,
                pu_spare_pct=pu_spare, pd_spare_pct=pd_spare,
                pu_step_pct=pu_step, pd_step_pct=pd_step,
                pu_base=pu_base, pu_legs=list(pu_legs), pd_base=pd_base, pd_legs=list(pd_legs))


def deck_text(vddq):
    lines = ["driver leg currents against pad voltage",
             ".include header.spice", ".include cells.spice", "",
             "vdd vdd 0 {vdd}", "vq vddq 0 {vddq}",
             "rhi vdd hi 100", "rlo lo 0 100", "vset padset 0 0", ""]
    names = []
    for side in ("pu", "pd"):
        din = "hi" if side == "pu" else "lo"
        for bit in SETS:
            tag = f"{side}{'b' if bit is None else bit}"
            pu = ["hi" if side == "pu" and k == bit else "lo" for k in range(LEGS)]
            pd = ["hi" if side == "pd" and k == bit else "lo" for k in range(LEGS)]
            gates = [f"{tag}_gu"] + [f"{tag}_gu{k}" for k in range(LEGS)] + [f"{tag}_gd"] + [f"{tag}_gd{k}" for k in range(LEGS)]
            lines.append(f"xpre_{tag} {din} hi {' '.join(pu)} {' '.join(pd)} {' '.join(gates)} vdd 0 predrv")
            lines.append(f"xdrv_{tag} {tag}_pad {' '.join(gates)} vddq 0 drv")
            lines.append(f"vam_{tag} {tag}_pad padset 0")
            names.append(tag)
    step = vddq / SWEEP_POINTS
    lines += ["", f".dc vset 0 {vddq + step / 2:.6g} {step:.6g}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata legs.txt " + " ".join(f"i(vam_{name})" for name in names),
              ".endc", ".end", ""]
    return "\n".join(lines), names


def read_table(path, names):
    rows = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    header, data = rows[0], rows[1:]
    wanted = [f"i(vam_{name})" for name in names]
    missing = [name for name in wanted if name not in header]
    if missing or len(data) != SWEEP_POINTS + 1:
        raise RuntimeError(f"leg table {path} is incomplete: missing {missing}, {len(data)} points")
    volts = [float(row[0]) for row in data]
    table = {name: [float(row[header.index(f"i(vam_{name})")]) for row in data] for name in names}
    return volts, table


def crossing_header(corner, vdd, vddq, temp):
    """The header of a corner's process with supplies and temperature of its own."""
    text = ngspice.header_text(corner)
    for pattern, value in ((r"^\.temp .*$", f".temp {temp:g}"),
                           (r"^\.param vdd=.*$", f".param vdd={vdd:g}"),
                           (r"^\.param vddq=.*$", f".param vddq={vddq:g}")):
        text, count = re.subn(pattern, value, text, flags=re.M)
        if count != 1:
            raise RuntimeError(f"corner header has no single line for {pattern}")
    return text


def sweep_codes(rundir, vddq):
    """Leg sweep in a prepared rundir and the codes it gives."""
    text, names = deck_text(vddq)
    table_path = pathlib.Path(rundir) / "legs.txt"
    if table_path.exists():
        table_path.unlink()
    ngspice.run(text, rundir, "codes")
    volts, table = read_table(table_path, names)
    middle = SWEEP_POINTS // 2
    if abs(volts[middle] - vddq / 2) > 1e-6:
        raise RuntimeError(f"sweep point {volts[middle]} V is not at vddq/2")

    # pull-up current leaves the pad, pull-down current enters it
    at = {name: (values[middle] if name.startswith("pu") else -values[middle]) for name, values in table.items()}
    pu_legs = [at[f"pu{k}"] - at["pub"] for k in range(LEGS)]
    pd_legs = [at[f"pd{k}"] - at["pdb"] for k in range(LEGS)]
    result = choose_codes(vddq, at["pub"], pu_legs, at["pdb"], pd_legs)
    result["vddq"] = vddq
    result["pad_volts"] = volts
    result["tables"] = table
    return result


def driver_codes(rundir, corner=None):
    vdd, vddq = ngspice.corner_supplies(corner)
    rundir = ngspice.prepare(rundir, corner)
    return sweep_codes(rundir, vddq)


def crossed_codes(rundir, corner, vdd, vddq, temp):
    """driver_codes at a corner's process with other supplies and temperature, by hand only."""
    rundir = ngspice.prepare(rundir, corner)
    (rundir / "header.spice").write_text(crossing_header(corner, vdd, vddq, temp) + ngspice.TOLERANCES)
    result = sweep_codes(rundir, vddq)
    result.update(vdd=vdd, temp=temp)
    return result


def code_nets(code):
    if not isinstance(code, numbers.Integral) or isinstance(code, bool) or not 0 <= code < CODES:
        raise ValueError(f"code {code!r} is not an integer from 0 to {CODES - 1}")
    return ["hi" if int(code) >> k & 1 else "lo" for k in range(LEGS)]


def impedance_deck(pu_code, pd_code):
    codes = " ".join(code_nets(pu_code) + code_nets(pd_code))
    lines = ["driver impedance at vddq/2 at given codes",
             ".include header.spice", ".include cells.spice", "",
             "vdd vdd 0 {vdd}", "vq vddq 0 {vddq}",
             "rhi vdd hi 100", "rlo lo 0 100", ""]
    for side, din in (("u", "hi"), ("d", "lo")):
        gates = " ".join([f"{side}_gu"] + [f"{side}_gu{k}" for k in range(LEGS)]
                         + [f"{side}_gd"] + [f"{side}_gd{k}" for k in range(LEGS)])
        lines += [f"xpre_{side} {din} hi {codes} {gates} vdd 0 predrv",
                  f"xdrv_{side} pad_{side} {gates} vddq 0 drv",
                  f"vpad_{side} pad_{side} 0 {{vddq/2}}"]
    lines += ["", ".op", ".control", "run",
              "let pu_ohm = (v(vddq) - v(pad_u)) / i(vpad_u)",
              "let pd_ohm = v(pad_d) / (-i(vpad_d))",
              'echo "pu_ohm = $&pu_ohm"', 'echo "pd_ohm = $&pd_ohm"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_impedance(log):
    values = ngspice.measures(log)
    result = {}
    for key in ("pu_ohm", "pd_ohm"):
        value = values.get(key)
        if value is None or not math.isfinite(value) or value <= 0:
            raise RuntimeError(f"driver impedance run gave no valid {key}: {value!r}")
        result[key] = value
    return result


def impedance(rundir, corner, pu_code, pd_code):
    """Transistor driver (predrv and drv) at the codes with the pad held at vddq/2."""
    text = impedance_deck(pu_code, pd_code)
    rundir = ngspice.prepare(rundir, corner)
    return read_impedance(ngspice.run(text, rundir, "impedance"))


def crossings():
    """Process corners at crossed supplies and both temperature ends, the corners themselves left out."""
    cases = []
    for corner in ("typical", "slow", "fast"):
        own = ngspice.CORNERS[corner]
        supplies = [(own["vdd"], own["vddq"])]
        if corner != "typical":
            supplies += [(1.14, 0.42), (1.26, 0.38)]
        for vdd, vddq in supplies:
            for temp in (-40, 105):
                if (vdd, vddq, temp) != (own["vdd"], own["vddq"], own["temp"]):
                    cases.append((corner, vdd, vddq, temp))
    return cases


def print_figures(result):
    for key in ("pu_code", "pd_code", "pu_ohm", "pd_ohm", "pu_spare_pct", "pd_spare_pct",
                "pu_step_pct", "pd_step_pct", "pu_base", "pd_base"):
        print(f"{key} = {result[key]:g}")
    for side in ("pu", "pd"):
        for k, value in enumerate(result[f"{side}_legs"]):
            print(f"{side}_leg{k} = {value:g}")


def main():
    parser = argparse.ArgumentParser(description="driver codes closest to 50 ohm at a corner")
    parser.add_argument("--corner", default=None, choices=sorted(ngspice.CORNERS))
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--crossings", action="store_true",
                        help="every corner, then each process at crossed supplies and both temperature ends")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once with --crossings")
    args = parser.parse_args()
    if not args.crossings:
        print_figures(driver_codes(args.dir, args.corner))
        return 0

    cases = [(corner, *(ngspice.CORNERS[corner][k] for k in ("vdd", "vddq", "temp")))
             for corner in ("typical", "slow", "fast")] + crossings()
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = [pool.submit(crossed_codes, pathlib.Path(args.dir) / f"{c}_{vdd:g}_{vddq:g}_{t:g}", c, vdd, vddq, t)
                for c, vdd, vddq, t in cases]
        results = [run.result() for run in runs]
    print("corner   vdd   vddq  temp  pu_code pu_ohm pu_spare pu_step  pd_code pd_ohm pd_spare pd_step")
    worst = 100.0
    for (corner, vdd, vddq, temp), r in zip(cases, results):
        print(f"{corner:8s} {vdd:4.2f} {vddq:5.2f} {temp:5g}  {r['pu_code']:7d} {r['pu_ohm']:6.2f} {r['pu_spare_pct']:8.1f}"
              f" {r['pu_step_pct']:7.2f}  {r['pd_code']:7d} {r['pd_ohm']:6.2f} {r['pd_spare_pct']:8.1f} {r['pd_step_pct']:7.2f}")
        worst = min(worst, r["pu_spare_pct"], r["pd_spare_pct"])
    print(f"spare_min_pct = {worst:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
