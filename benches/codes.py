#!/usr/bin/env python3
"""Driver impedance codes from DC sweeps of predrv and drv at a corner.

Every pull-up and pull-down leg is measured with the pad forced, and the
code that brings each side closest to the target at VDDQ/2 is chosen from
the sum of the base leg and the legs of the set bits.
"""
import argparse
import math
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


def driver_codes(rundir, corner=None):
    vdd, vddq = ngspice.corner_supplies(corner)
    rundir = ngspice.prepare(rundir, corner)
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


def main():
    parser = argparse.ArgumentParser(description="driver codes closest to 50 ohm at a corner")
    parser.add_argument("--corner", default=None, choices=sorted(ngspice.CORNERS))
    parser.add_argument("--dir", required=True, help="run folder")
    args = parser.parse_args()
    result = driver_codes(args.dir, args.corner)
    for key in ("pu_code", "pd_code", "pu_ohm", "pd_ohm", "pu_spare_pct", "pd_spare_pct",
                "pu_step_pct", "pd_step_pct", "pu_base", "pd_base"):
        print(f"{key} = {result[key]:g}")
    for side in ("pu", "pd"):
        for k, value in enumerate(result[f"{side}_legs"]):
            print(f"{side}_leg{k} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
