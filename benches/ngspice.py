#!/usr/bin/env python3
"""Run a plain ngspice deck at a corner, under signoff or by hand.

A bench deck includes header.spice (models, temperature, supplies) and
cells.spice (the circuits). Under signoff both come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST; by hand they are written here from the kit and circuits/, with
the drawn blocks from build/extracted/ (`make extract`).
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys

import slots

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = "ihp-sg13g2/libs.tech/ngspice"

# blocks simulated from their extracted layout, as signoff/souva.toml gives them a layout key
DRAWN = ("rxfe",)

CORNERS = {
    "typical": dict(mos="tt", res="typ", cap="typ", hbt="typ", dio="tt", temp=25, vdd=1.2, vddq=0.4),
    "slow": dict(mos="ss", res="wcs", cap="wcs", hbt="wcs", dio="ss", temp=105, vdd=1.14, vddq=0.38),
    "fast": dict(mos="ff", res="bcs", cap="bcs", hbt="bcs", dio="ff", temp=-40, vdd=1.26, vddq=0.42),
}


def pdk_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    path = pathlib.Path(root) / MODELS
    if not path.is_dir():
        raise SystemExit(f"no ngspice models under {path}")
    return path


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "typical")


def corner_supplies(corner=None):
    """vdd and vddq of a corner, from signoff's environment when it runs us."""
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDQ"])
    c = CORNERS[corner or corner_name()]
    return c["vdd"], c["vddq"]


def header_text(corner):
    c = CORNERS[corner]
    lib = pdk_models() / "models"
    return "\n".join([
        f"* {corner}",
        f".lib {lib}/cornerMOSlv.lib mos_{c['mos']}",
        f".lib {lib}/cornerRES.lib res_{c['res']}",
        f".lib {lib}/cornerCAP.lib cap_{c['cap']}",
        ".option seed=1",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        f".param vddq={c['vddq']}",
        "",
    ])


def extracted(cell):
    """The drawn cell's netlist from `make extract`, refused when older than its layout or schematic."""
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not path.exists():
        raise RuntimeError(f"{cell} is drawn and build/extracted/{cell}.spice is missing: run make extract")
    sources = [ROOT / "layout" / f"{cell}.py", ROOT / "circuits" / f"{cell}.spice"]
    if any(source.stat().st_mtime > path.stat().st_mtime for source in sources):
        raise RuntimeError(f"build/extracted/{cell}.spice is older than its layout or schematic: run make extract")
    return path


def cells_text():
    parts = []
    for path in sorted((ROOT / "circuits").glob("*.spice")):
        if path.name == "slice.spice":
            continue
        if path.stem in DRAWN:
            path = extracted(path.stem)
        parts.append(f"* {path.name}\n" + path.read_text())
    return "\n".join(parts)


def spiceinit_text():
    osdi = pdk_models() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines) + "\n"


# Every bench deck includes header.spice. Newton's absolute tolerances are raised to 1 nA and
# 10 uV, far below the microamperes and millivolts that the benches measure (the VREF ladder
# carries 32 uA): the full-band delay sweep then reads within 0.05 ps and takes 10 % fewer
# Newton iterations. KLU is left to the decks that choose it, as it finds the gate bench's
# idle ODT tails singular.
TOLERANCES = "\n".join([
    "* bench tolerances (benches/ngspice.py)",
    ".option abstol=1e-9 vntol=1e-5",
    "",
])


def prepare(rundir, corner=None):
    """Write header.spice (the corner and the bench tolerances), cells.spice and .spiceinit into rundir."""
    rundir = pathlib.Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    corner = corner or corner_name()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    text = pathlib.Path(header).read_text() if header else header_text(corner)
    (rundir / "header.spice").write_text(text.rstrip("\n") + "\n" + TOLERANCES)
    (rundir / "cells.spice").write_text(pathlib.Path(netlist).read_text() if netlist else cells_text())
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (rundir / ".spiceinit").write_text(spiceinit_text())
    return rundir


def run(deck_text, rundir, name="deck"):
    """Run one deck in rundir (prepared) and return its log text.

    The log ends with the run's own CPU seconds (user and system, this ngspice alone, so that
    runs side by side are not counted twice). Raises RuntimeError when ngspice fails or
    reports an error."""
    rundir = pathlib.Path(rundir)
    deck = rundir / f"{name}.cir"
    deck.write_text(deck_text)
    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", str(rundir))
    if not (pathlib.Path(env["SPICE_USERINIT_DIR"]) / ".spiceinit").exists():
        env["SPICE_USERINIT_DIR"] = str(rundir)
        (rundir / ".spiceinit").write_text(spiceinit_text())
    path = rundir / f"{name}.log"
    with slots.slot(), open(path, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=rundir, env=env,
                                   stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    log = path.read_text(errors="replace")
    with open(path, "a") as stream:
        stream.write(f"* cpu {usage.ru_utime + usage.ru_stime:.1f} s\n")
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|singular matrix|timestep too small|unable to find definition", line, re.I)
           and "no error" not in line.lower()]
    if code != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck} (exit {code}): " + "; ".join(bad[:5]))
    return log


def measures(log):
    """name = value lines of a log, as floats."""
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)", log, re.M):
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            pass
    return values


def main():
    parser = argparse.ArgumentParser(description="run a bench deck at a corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default=None, choices=sorted(CORNERS))
    parser.add_argument("--dir", required=True, help="run folder")
    args = parser.parse_args()
    rundir = prepare(args.dir, args.corner)
    text = pathlib.Path(args.deck).read_text()
    try:
        log = run(text, rundir, pathlib.Path(args.deck).stem)
    except RuntimeError as err:
        print(err, file=sys.stderr)
        return 1
    for name, value in measures(log).items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
