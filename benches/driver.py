#!/usr/bin/env python3
"""Souva driver at one corner: the code search, its spare and step, the model's leg tables and
the logic's calibration on them.

Run by signoff as the command bench `driver`, at the corners and at the
crossed supplies and temperatures that its rows ask for, or by hand:
    python3 benches/driver.py --corner typical --dir build/driver
"""
import argparse
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import blocks  # noqa: E402
import codes  # noqa: E402
import icarus  # noqa: E402
import ngspice  # noqa: E402
import params  # noqa: E402
import stimulus  # noqa: E402

MIDDLE = params.PAD_POINTS // 2
CALIBRATION_KEYS = ("pu_code", "pd_code", "calibration_clocks", "train_error", "train_done")


def nominal(corner):
    """True when the run keeps the corner's own supplies and temperature."""
    own = ngspice.CORNERS[corner]
    told = {"vdd": os.environ.get("SIGNOFF_VDD"), "vddq": os.environ.get("SIGNOFF_VDDQ"),
            "temp": os.environ.get("SIGNOFF_TEMP")}
    return all(value is None or abs(float(value) - own[key]) < 1e-9 for key, value in told.items())


def side_ohms(driver, side):
    """Impedance of one side of the model's driver at VDDQ/2, at every code (ohm).

    The pad is held at the middle point of the leg tables, so both sides see
    VDDQ/2 across them."""
    if side not in ("pu", "pd"):
        raise ValueError(f"side must be pu or pd, not {side!r}")
    if not isinstance(driver, dict):
        raise params.ParameterError("the driver's leg tables are missing")
    volts = params.vector(params.entry(driver, "pad_volts", "driver.pad_volts"), params.PAD_POINTS,
                          "driver.pad_volts")
    half = volts[-1] / 2
    if abs(volts[0]) > 1e-9 or not half > 0 or abs(volts[MIDDLE] - half) > 1e-6:
        raise params.ParameterError(f"the leg tables' middle point {volts[MIDDLE]} V is not at VDDQ/2")
    base = params.vector(params.entry(driver, f"{side}_base", f"driver.{side}_base"), params.PAD_POINTS,
                         f"driver.{side}_base")[MIDDLE]
    tables = params.entry(driver, f"{side}_legs", f"driver.{side}_legs")
    if isinstance(tables, (str, bytes)) or not hasattr(tables, "__len__") or len(tables) != codes.LEGS:
        raise params.ParameterError(f"driver.{side}_legs must hold {codes.LEGS} tables")
    legs = [params.vector(table, params.PAD_POINTS, f"driver.{side}_legs[{k}]")[MIDDLE]
            for k, table in enumerate(tables)]

    ohms = []
    for code in range(codes.CODES):
        current = codes.side_current(base, legs, code)
        if not current > 0:
            raise params.ParameterError(f"driver.{side} carries no current at code {code}")
        ohms.append(half / current)
    return ohms


def nonmonotonic_steps(ohms):
    """Code steps that do not lower the impedance."""
    if len(ohms) < 2 or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in ohms):
        raise ValueError("an impedance table needs two or more finite values")
    return sum(1 for low, high in zip(ohms, ohms[1:]) if high >= low)


def model_figures(driver, found):
    """The model's impedance at the calibrated codes and its non-monotonic steps, worse side."""
    pu, pd = side_ohms(driver, "pu"), side_ohms(driver, "pd")
    return {"pu_ohm": pu[found["pu_code"]], "pd_ohm": pd[found["pd_code"]],
            "nonmonotonic_steps": max(nonmonotonic_steps(pu), nonmonotonic_steps(pd))}


def calibration_set(driver, corner, vdd, vddq):
    """The model's parameters for calibration at this run's corner and supplies.

    Calibration reads the driver, VREF, the slicer offsets and the bench
    resistor. The driver is the fresh leg tables and the rest the committed
    typical set, with VREF's step scaled to this VDDQ because the ladder
    divides VDDQ."""
    p = params.read(blocks.TYPICAL_PARAMS)
    p["rx"]["vref_step"] *= vddq / p["vddq"]
    p.update(corner=corner, vdd=vdd, vddq=vddq, driver=blocks.driver_parameters(driver))
    return p


def calibration_codes(text):
    """Codes of a calibration run's log; a run that did not end cleanly raises."""
    lines = [line.strip() for line in text.splitlines()]
    trouble = [line for line in lines if icarus.ASSERTION.match(line) or icarus.ABORT.match(line)]
    if trouble:
        raise icarus.IcarusError(f"calibration on the model failed: {trouble[0]}")
    values = icarus.parse_train(text, CALIBRATION_KEYS)
    if values["train_done"] != 1:
        raise icarus.IcarusError("calibration on the model never finished")
    if values["train_error"] != 0:
        raise icarus.IcarusError(f"calibration on the model ended with error {values['train_error']}")
    for key in ("pu_code", "pd_code"):
        if not 0 <= values[key] < codes.CODES:
            raise icarus.GarbledOutput(f"calibration printed {key} {values[key]}")
    return values


def calibrate(param_dir, rundir):
    """The logic's calibration alone (MODE bit 2) on the model, in Icarus."""
    rundir = pathlib.Path(rundir)
    image = icarus.compile_bench("zq_tb", rundir)
    status, text, _ = icarus.simulate(image, {"params": pathlib.Path(param_dir).resolve()}, rundir / "zq.log")
    if status != 0:
        raise icarus.IcarusError(f"calibration run exited with {status}, see {rundir}/zq.log")
    return calibration_codes(text)


def side_figures(found):
    """The worse side's code spare (the smaller) and code step (the larger), in percent."""
    return {"spare_pct": min(found["pu_spare_pct"], found["pd_spare_pct"]),
            "step_pct": max(found["pu_step_pct"], found["pd_step_pct"])}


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
    sides = side_figures(found)
    print(f"spare_pct = {sides['spare_pct']:.2f}")
    print(f"step_pct = {sides['step_pct']:.3f}")

    # the leg tables are the model's driver, and the committed set is the typical corner's
    if corner == "typical" and nominal(corner):
        committed = params.read(blocks.TYPICAL_PARAMS)["driver"]
        drifted = blocks.drift({"driver": blocks.driver_parameters(found)}, {"driver": committed})
        print(f"legs_drift_pct = {drifted['driver_pct']:.2f}")

    # calibrate only at the corner's own supplies, where the model's rows are judged. A failed
    # calibration at crossed supplies would void the spare and step figures of its run.
    if nominal(corner):
        vdd, vddq = ngspice.corner_supplies(corner)
        model_dir = params.write(rundir / "model", calibration_set(found, corner, vdd, vddq))
        calibrated = calibrate(model_dir, rundir / "zq")
        figures = model_figures(params.read(model_dir)["driver"], calibrated)
        print(f"model_pu_code = {calibrated['pu_code']}")
        print(f"model_pd_code = {calibrated['pd_code']}")
        print(f"model_zq_pullup_ohm = {figures['pu_ohm']:.2f}")
        print(f"model_zq_pulldown_ohm = {figures['pd_ohm']:.2f}")
        print(f"model_nonmonotonic_steps = {figures['nonmonotonic_steps']}")
    print(f"cpu_minutes = {stimulus.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
