#!/usr/bin/env python3
"""Souva driver at one corner: the code search, its spare and step, and the model's leg tables.

Run by signoff as the command bench `driver`, at the corners and at the
crossed supplies and temperatures that its rows ask for, or by hand:
    python3 benches/driver.py --corner typical --dir build/driver
"""
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import blocks  # noqa: E402
import codes  # noqa: E402
import ngspice  # noqa: E402
import params  # noqa: E402
import stimulus  # noqa: E402


def nominal(corner):
    """True when the run keeps the corner's own supplies and temperature."""
    own = ngspice.CORNERS[corner]
    told = {"vdd": os.environ.get("SIGNOFF_VDD"), "vddq": os.environ.get("SIGNOFF_VDDQ"),
            "temp": os.environ.get("SIGNOFF_TEMP")}
    return all(value is None or abs(float(value) - own[key]) < 1e-9 for key, value in told.items())


def main():
    parser = argparse.ArgumentParser(description="Souva driver codes and leg tables at one corner")
    parser.add_argument("--corner", default=None, choices=sorted(ngspice.CORNERS))
    parser.add_argument("--dir", default=None, help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()

    rundir = pathlib.Path(args.dir or os.environ.get("SIGNOFF_DIR") or "build/driver").resolve()
    corner = args.corner or ngspice.corner_name()
    found = codes.driver_codes(rundir / "driver", corner)
    print(f"pu_code = {found['pu_code']}")
    print(f"pd_code = {found['pd_code']}")
    print(f"spare_pct = {min(found['pu_spare_pct'], found['pd_spare_pct']):.2f}")
    print(f"step_pct = {max(found['pu_step_pct'], found['pd_step_pct']):.3f}")

    # the leg tables are the model's driver, and the committed set is the typical corner's
    if corner == "typical" and nominal(corner):
        committed = params.read(blocks.TYPICAL_PARAMS)["driver"]
        drifted = blocks.drift({"driver": blocks.driver_parameters(found)}, {"driver": committed})
        print(f"legs_drift_pct = {drifted['driver_pct']:.2f}")
    print(f"cpu_minutes = {stimulus.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
