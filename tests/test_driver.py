import math

import pytest

import blocks
import codes
import driver
import icarus
import params


def test_nominal_only_at_the_corners_own_supplies(monkeypatch):
    for key in ("SIGNOFF_VDD", "SIGNOFF_VDDQ", "SIGNOFF_TEMP"):
        monkeypatch.delenv(key, raising=False)
    assert driver.nominal("typical")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDDQ", "0.4")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    assert driver.nominal("typical")
    monkeypatch.setenv("SIGNOFF_VDDQ", "0.42")
    assert not driver.nominal("typical")
    monkeypatch.setenv("SIGNOFF_VDDQ", "0.4")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert not driver.nominal("typical")
    with pytest.raises(ValueError):
        monkeypatch.setenv("SIGNOFF_TEMP", "hot")
        driver.nominal("typical")


VDDQ = 0.4


def linear_table(middle):
    """A leg's current over the sweep, zero at 0 V and middle at VDDQ/2."""
    return [middle * k / driver.MIDDLE for k in range(params.PAD_POINTS)]


def leg_tables(pu_base=1.6e-3, pu_unit=40e-6, pd_base=2.0e-3, pd_unit=50e-6, pu_scale=None, pd_scale=None):
    """Binary legs; a scale list multiplies each leg's weight."""
    pu_scale = pu_scale or [1.0] * codes.LEGS
    pd_scale = pd_scale or [1.0] * codes.LEGS
    return {"pad_volts": [VDDQ * k / (params.PAD_POINTS - 1) for k in range(params.PAD_POINTS)],
            "pu_base": linear_table(pu_base),
            "pu_legs": [linear_table(pu_unit * (1 << k) * pu_scale[k]) for k in range(codes.LEGS)],
            "pd_base": linear_table(pd_base),
            "pd_legs": [linear_table(pd_unit * (1 << k) * pd_scale[k]) for k in range(codes.LEGS)]}


def test_model_impedance_at_half_vddq_known_table():
    # 1.6 mA + 60 x 40 uA and 2 mA + 40 x 50 uA are both 4 mA, 50 ohm at 0.2 V
    figures = driver.model_figures(leg_tables(), {"pu_code": 60, "pd_code": 40})
    assert figures["pu_ohm"] == pytest.approx(50.0, rel=1e-9)
    assert figures["pd_ohm"] == pytest.approx(50.0, rel=1e-9)
    assert figures["nonmonotonic_steps"] == 0


def test_model_impedance_keeps_sides_apart():
    tables = leg_tables()
    assert driver.side_ohms(tables, "pu")[0] == pytest.approx(125.0)
    assert driver.side_ohms(tables, "pd")[0] == pytest.approx(100.0)
    figures = driver.model_figures(tables, {"pu_code": 0, "pd_code": 127})
    assert figures["pu_ohm"] == pytest.approx(125.0)
    assert figures["pd_ohm"] == pytest.approx(0.2 / (2.0e-3 + 127 * 50e-6))


def test_nonmonotonic_step_first_and_last():
    falling = [100.0 - k for k in range(10)]
    first = [falling[1], falling[0]] + falling[2:]
    last = falling[:-2] + [falling[-1], falling[-2]]
    assert driver.nonmonotonic_steps(falling) == 0
    assert driver.nonmonotonic_steps(first) == 1
    assert driver.nonmonotonic_steps(last) == 1


def test_flat_step_counts():
    assert driver.nonmonotonic_steps([60.0, 55.0, 55.0, 50.0]) == 1


def test_half_width_top_leg_is_one_step_on_the_worse_side():
    half = [1.0] * (codes.LEGS - 1) + [0.5]
    pull_up = driver.model_figures(leg_tables(pu_scale=half), {"pu_code": 60, "pd_code": 40})
    pull_down = driver.model_figures(leg_tables(pd_scale=half), {"pu_code": 60, "pd_code": 40})
    assert pull_up["nonmonotonic_steps"] == 1
    assert pull_down["nonmonotonic_steps"] == 1
    ohms = driver.side_ohms(leg_tables(pu_scale=half), "pu")
    assert ohms[64] > ohms[63]


@pytest.mark.parametrize("damage", ["no_pd_legs", "six_legs", "short_leg", "nan", "text", "no_current",
                                    "off_middle", "no_table"])
def test_missing_or_garbled_leg_tables_raise(damage):
    tables = leg_tables()
    if damage == "no_pd_legs":
        del tables["pd_legs"]
    elif damage == "six_legs":
        tables["pu_legs"] = tables["pu_legs"][:6]
    elif damage == "short_leg":
        tables["pd_legs"][3] = tables["pd_legs"][3][:-1]
    elif damage == "nan":
        tables["pu_legs"][2][driver.MIDDLE] = math.nan
    elif damage == "text":
        tables["pd_base"][driver.MIDDLE] = "1e-3"
    elif damage == "no_current":
        tables["pu_base"] = [0.0] * params.PAD_POINTS
    elif damage == "off_middle":
        tables["pad_volts"][driver.MIDDLE] = 0.21
    else:
        tables = None
    with pytest.raises(ValueError):
        driver.model_figures(tables, {"pu_code": 60, "pd_code": 40})


def test_empty_or_nan_impedances_raise():
    with pytest.raises(ValueError):
        driver.nonmonotonic_steps([])
    with pytest.raises(ValueError):
        driver.nonmonotonic_steps([50.0, math.nan, 40.0])


LOG = """TRAIN pu_code = 43
TRAIN pd_code = 54
TRAIN calibration_clocks = 1308
TRAIN train_error = 0
TRAIN train_done = 1
model zq_tb.lane.side[0].model: 0 assertion failures
"""


def test_calibration_codes_from_the_log():
    values = driver.calibration_codes(LOG)
    assert (values["pu_code"], values["pd_code"]) == (43, 54)


@pytest.mark.parametrize("text", [
    "",
    LOG.replace("TRAIN pu_code = 43\n", ""),
    LOG.replace("TRAIN pd_code = 54", "TRAIN pd_code = x"),
    LOG.replace("train_done = 1", "train_done = 0"),
    LOG.replace("train_error = 0", "train_error = 2"),
    LOG.replace("pu_code = 43", "pu_code = 200"),
    "ABORT zq after 14001 wclk\n" + LOG,
    "ERROR: model: the calibration pad voltage is not a number\n" + LOG,
])
def test_calibration_without_clean_codes_raises(text):
    with pytest.raises((icarus.IcarusError, icarus.GarbledOutput)):
        driver.calibration_codes(text)


def test_calibration_set_takes_fresh_tables_and_scales_vref(tmp_path):
    typical = params.read(blocks.TYPICAL_PARAMS)
    found = {"pad_volts": [0.38 * k / 20 for k in range(21)],
             "tables": {name: linear_table(1e-3) for name in
                        ["pub", "pdb"] + [f"{side}{k}" for side in ("pu", "pd") for k in range(codes.LEGS)]}}
    found["tables"] = {name: values if name.startswith("pu") else [-v for v in values]
                       for name, values in found["tables"].items()}
    p = driver.calibration_set(found, "slow", 1.14, 0.38)
    assert p["vddq"] == 0.38 and p["corner"] == "slow"
    assert p["rx"]["vref_step"] == pytest.approx(typical["rx"]["vref_step"] * 0.38 / 0.4)
    assert p["driver"]["pd_base"][driver.MIDDLE] == pytest.approx(1e-3)
    assert p["driver"]["pu_legs"][0][driver.MIDDLE] == 0.0
    written = params.read(params.write(tmp_path / "model", p, command="test"))
    assert written["line"]["ref_pu_code"] == typical["line"]["ref_pu_code"]


def test_calibration_on_the_committed_typical_set(tmp_path):
    found = driver.calibrate(blocks.TYPICAL_PARAMS, tmp_path)
    assert (found["pu_code"], found["pd_code"]) == (43, 55)
    figures = driver.model_figures(params.read(blocks.TYPICAL_PARAMS)["driver"], found)
    assert figures["pu_ohm"] == pytest.approx(50.38, abs=0.01)
    assert figures["pd_ohm"] == pytest.approx(49.78, abs=0.01)
    assert figures["nonmonotonic_steps"] == 0


@pytest.mark.parametrize("pu, pd", [((11.81, 1.2), (45.67, 1.971)), ((45.67, 1.971), (11.81, 1.2))])
def test_side_figures_take_the_worse_side_each(pu, pd):
    found = {"pu_spare_pct": pu[0], "pu_step_pct": pu[1], "pd_spare_pct": pd[0], "pd_step_pct": pd[1]}
    assert driver.side_figures(found) == {"spare_pct": 11.81, "step_pct": 1.971}
