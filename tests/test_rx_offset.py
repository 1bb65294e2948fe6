import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rx_offset  # noqa: E402

VDD = 1.2
VDDQ = 0.4
VREF = VDDQ / 4
PERIOD = 1.25e-9
# the deck's loop timing
START = 2 * PERIOD
RISE_START = START + 8 * PERIOD - PERIOD / 4
FALL_START = RISE_START + 26 * PERIOD
STOP = FALL_START + 27 * PERIOD
SCALE = 2.0
IDEAL_LADDER = np.arange(rx_offset.CODES) * VDDQ / rx_offset.CODES


def loop_run(rise, fall, hysteresis=0.0, coarse=2e-3, fine=0.4e-3):
    """Rows of the deck's edge table from two behavioural slicers in the deck's loops.

    A slicer reads high when the pin is above its threshold, which is raised by half the
    hysteresis after a low decision and lowered by as much after a high one."""
    rows = int(STOP / (PERIOD / 2)) + 1
    level = {"rise": 0.0, "fall": 0.0}
    last = {"rise": False, "fall": False}
    thresholds = {"rise": rise, "fall": fall}
    q = {"rise": np.zeros(rows), "fall": np.zeros(rows)}
    pin = np.zeros(rows)
    for row in range(rows):
        time = row * PERIOD / 2
        slicer = "rise" if row % 2 == 0 else "fall"
        if time < RISE_START:
            pin[row] = level[slicer]
        else:
            pin[row] = level["rise"] if time < FALL_START else level["fall"]
        # each output holds its slicer's last decision until the slicer decides again
        for name in q:
            q[name][row] = VDD * last[name]
        if row < 2:
            continue
        shift = -hysteresis / 2 if last[slicer] else hysteresis / 2
        last[slicer] = bool(pin[row] > thresholds[slicer] + shift)
        if time < START:
            step = 0.0
        elif time < RISE_START:
            step = coarse
        elif time < FALL_START:
            step = fine if slicer == "rise" else 0.0
        else:
            step = fine if slicer == "fall" else 0.0
        level[slicer] += -step if last[slicer] else step
    time = np.arange(rows) * PERIOD / 2
    source = SCALE * (VREF + pin)
    # the pin carries kickback, which the measurement leaves out
    kick = 0.2e-3 * np.cos(np.arange(rows))
    kick[0] = 0.0
    return time, source, source / SCALE + kick, np.full(rows, VREF), q["rise"], q["fall"]


def write_table(path, columns):
    time = columns[0]
    with open(path, "w") as stream:
        for index in range(len(time)):
            stream.write(" ".join(f"{time[index]:.10e} {column[index]:.10e}" for column in columns[1:]) + "\n")


THRESHOLD_LOG = f"period = {PERIOD:.6E}\nrise_start = {RISE_START:.6E}\nfall_start = {FALL_START:.6E}\n"


def measured(tmp_path, *args, **kwargs):
    path = tmp_path / rx_offset.EDGES
    write_table(path, loop_run(*args, **kwargs))
    return rx_offset.thresholds(path, THRESHOLD_LOG, VDD)


def ladder_log(levels, output=None):
    lines = [f"vref_code8 = {levels[8] if output is None else output:.6g}"]
    lines += [f"vref_tap{code} = {levels[code]:.6g}" for code in range(1, rx_offset.CODES)]
    return "\n".join(lines) + "\n"


# slicer thresholds

def test_known_thresholds_are_recovered(tmp_path):
    found = measured(tmp_path, 3.1e-3, -1.7e-3, hysteresis=1e-3)
    assert found["rise"][0] == pytest.approx(3.1e-3, abs=0.25e-3)
    assert found["fall"][0] == pytest.approx(-1.7e-3, abs=0.25e-3)
    assert found["rise"][1] == pytest.approx(1e-3, abs=0.4e-3)
    assert found["fall"][1] == pytest.approx(1e-3, abs=0.4e-3)


def test_slicers_are_told_apart_in_both_orders(tmp_path):
    found = measured(tmp_path, -1.7e-3, 3.1e-3)
    assert found["rise"][0] == pytest.approx(-1.7e-3, abs=0.25e-3)
    assert found["fall"][0] == pytest.approx(3.1e-3, abs=0.25e-3)


def test_a_threshold_out_of_reach_fails(tmp_path):
    with pytest.raises(ValueError, match="outside the loops' reach"):
        measured(tmp_path, 0.5e-3, 40e-3)


def test_steps_coarser_than_the_resolution_fail(tmp_path):
    with pytest.raises(ValueError, match="mV apart"):
        measured(tmp_path, 1e-3, -1e-3, fine=1e-3)


def test_a_late_decision_counts_by_the_middle_of_the_swing(tmp_path):
    columns = list(loop_run(1e-3, -1e-3))
    columns[4] = columns[4].copy()
    columns[4][60] = 0.3 * VDD if columns[4][60] < VDD / 2 else 0.7 * VDD
    path = tmp_path / rx_offset.EDGES
    write_table(path, columns)
    found = rx_offset.thresholds(path, THRESHOLD_LOG, VDD)
    assert found["rise"][0] == pytest.approx(1e-3, abs=0.25e-3)


def test_outputs_between_the_rails_or_outside_the_supply_fail(tmp_path):
    columns = list(loop_run(1e-3, -1e-3))
    columns[4] = columns[4].copy()
    columns[4][40:80] = VDD / 2
    path = tmp_path / rx_offset.EDGES
    write_table(path, columns)
    with pytest.raises(ValueError, match="between the rails"):
        rx_offset.thresholds(path, THRESHOLD_LOG, VDD)
    columns[4] = columns[4].copy()
    columns[4][40:80] = VDD
    columns[4][60] = 1.5 * VDD
    write_table(path, columns)
    with pytest.raises(ValueError, match="outside the supply"):
        rx_offset.thresholds(path, THRESHOLD_LOG, VDD)


def test_a_table_off_the_clock_edges_fails(tmp_path):
    columns = list(loop_run(1e-3, -1e-3))
    columns[0] = columns[0] * 1.01
    path = tmp_path / rx_offset.EDGES
    write_table(path, columns)
    with pytest.raises(ValueError, match="not on the clock edges"):
        rx_offset.thresholds(path, THRESHOLD_LOG, VDD)


def test_a_missing_or_garbled_table_fails(tmp_path):
    path = tmp_path / rx_offset.EDGES
    with pytest.raises(ValueError, match="can't read"):
        rx_offset.read_edges(path)
    write_table(path, loop_run(1e-3, -1e-3))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5] + [lines[5].replace("e-", "x-", 1)] + lines[6:]) + "\n")
    with pytest.raises(ValueError, match="can't read"):
        rx_offset.read_edges(path)
    path.write_text("\n".join(lines[:5] + [" ".join(lines[5].split()[:8])] + lines[6:]) + "\n")
    with pytest.raises(ValueError):
        rx_offset.read_edges(path)


def test_a_value_that_is_not_finite_fails(tmp_path):
    columns = list(loop_run(1e-3, -1e-3))
    columns[1] = columns[1].copy()
    columns[1][40] = np.nan
    path = tmp_path / rx_offset.EDGES
    write_table(path, columns)
    with pytest.raises(ValueError, match="not a finite number"):
        rx_offset.read_edges(path)


def test_a_missing_loop_time_fails(tmp_path):
    path = tmp_path / rx_offset.EDGES
    write_table(path, loop_run(1e-3, -1e-3))
    log = THRESHOLD_LOG.replace("fall_start", "fall_begin")
    with pytest.raises(ValueError, match="no fall_start"):
        rx_offset.thresholds(path, log, VDD)


# the ladder

def test_ladder_levels_are_read():
    levels = rx_offset.ladder_levels(ladder_log(IDEAL_LADDER), VDDQ)
    assert levels[0] == 0
    assert levels[8] == pytest.approx(0.1)
    assert levels[31] == pytest.approx(0.3875)


def test_a_missing_or_bad_ladder_level_fails():
    text = ladder_log(IDEAL_LADDER)
    with pytest.raises(ValueError, match="tap 17"):
        rx_offset.ladder_levels(text.replace("vref_tap17 =", "vref_tap17 :"), VDDQ)
    with pytest.raises(ValueError, match="tap 5"):
        rx_offset.ladder_levels(text.replace("vref_tap5 = 0.0625", "vref_tap5 = nan"), VDDQ)
    with pytest.raises(ValueError, match="outside the rails"):
        rx_offset.ladder_levels(text.replace("vref_tap5 = 0.0625", "vref_tap5 = 62.5"), VDDQ)
    with pytest.raises(ValueError, match="code 8"):
        rx_offset.ladder_levels(ladder_log(IDEAL_LADDER, output=0.1125), VDDQ)


# the logic's VREF rule

def passing(*runs):
    codes = [False] * rx_offset.CODES
    for first, last in runs:
        for code in range(first, last + 1):
            codes[code] = True
    return codes


@pytest.mark.parametrize("runs, code", [
    ([(4, 7)], 5),
    ([(3, 7)], 5),
    ([(2, 4), (10, 12)], 3),
    ([(2, 3), (10, 13)], 11),
    ([(5, 9), (20, 22)], 7),
    ([(0, 2)], 1),
    ([(28, 31)], 29),
    ([(0, 31)], 15),
])
def test_vref_rule(runs, code):
    assert rx_offset.trained_code(passing(*runs)) == code


def test_no_passing_code_fails():
    with pytest.raises(ValueError, match="no VREF code passes"):
        rx_offset.trained_code(passing())


@pytest.mark.parametrize("slicer_thresholds, codes, trained", [
    ([4e-3, -1e-3], [6, 7, 8, 9, 10], 8),
    ([8e-3, 7e-3], [6, 7, 8, 9], 7),
    ([-8e-3, -7e-3], [7, 8, 9, 10], 8),
])
def test_a_code_passes_only_inside_both_slicers_eyes(slicer_thresholds, codes, trained):
    good = rx_offset.passing_codes(IDEAL_LADDER, slicer_thresholds, VREF)
    assert [code for code in range(rx_offset.CODES) if good[code]] == codes
    assert rx_offset.trained_offset(IDEAL_LADDER, slicer_thresholds, VREF)[1] == trained


@pytest.mark.parametrize("slicer_thresholds", [[4e-3, -1e-3], [-1e-3, 4e-3], [1e-3, -4e-3], [-4e-3, 1e-3]])
def test_the_worse_slicer_is_taken(slicer_thresholds):
    offset, code = rx_offset.trained_offset(IDEAL_LADDER, slicer_thresholds, VREF)
    assert code == 8
    assert offset == pytest.approx(4e-3)


def test_worst_offset_of_an_ideal_ladder():
    # Below the centre, 5.08 mV down at the second of the 16 eye centres, codes 6 to 9 pass
    # and code 10 is 0.08 mV short of passing, so the rule picks code 7, 7.42 mV from it.
    assert rx_offset.worst_offset(IDEAL_LADDER, [0.0, 0.0], VDDQ) == pytest.approx(7.421875e-3)


def test_eye_centres_span_one_step_about_a_quarter_of_vddq():
    centres = rx_offset.eye_centres(VDDQ)
    assert len(centres) >= 8
    assert np.mean(centres) == pytest.approx(VDDQ / 4)
    assert np.ptp(centres) < VDDQ / rx_offset.CODES
    assert np.ptp(centres) > 0.9 * VDDQ / rx_offset.CODES


# the whole script on made-up runs

@pytest.fixture
def fake_runs(tmp_path, monkeypatch):
    """Replace ngspice by written logs and a written edge table."""
    for name in ("SIGNOFF_VDD", "SIGNOFF_VDDQ", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    outputs = {"ladder": ladder_log(IDEAL_LADDER), "threshold": THRESHOLD_LOG}

    def run(deck_text, rundir, name):
        if name == "threshold":
            write_table(pathlib.Path(rundir) / rx_offset.EDGES, outputs["table"])
        (pathlib.Path(rundir) / f"{name}.log").write_text(outputs[name] + "* cpu 0.1 s\n")
        return outputs[name]

    monkeypatch.setattr(rx_offset.ngspice, "prepare", lambda folder, corner=None: pathlib.Path(folder))
    monkeypatch.setattr(rx_offset.ngspice, "run", run)
    return outputs


def test_main_prints_the_figures(tmp_path, fake_runs, capsys):
    fake_runs["table"] = loop_run(2e-3, -1e-3)
    assert rx_offset.main(["--corner", "typical", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.strip().splitlines())
    assert float(values["threshold_rise_mv"]) == pytest.approx(2.0, abs=0.25)
    assert float(values["threshold_fall_mv"]) == pytest.approx(-1.0, abs=0.25)
    assert float(values["offset_mv"]) == pytest.approx(1e3 * rx_offset.worst_offset(IDEAL_LADDER, [2e-3, -1e-3], VDDQ), abs=0.25)


def test_main_fails_without_figures_on_a_garbled_table(tmp_path, fake_runs, capsys):
    columns = list(loop_run(2e-3, -1e-3))
    columns[3] = columns[3].copy()
    columns[3][12] = np.inf
    fake_runs["table"] = columns
    assert rx_offset.main(["--corner", "typical", "--dir", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert "offset_mv" not in captured.out
    assert "not a finite number" in captured.err


def test_main_fails_without_figures_on_a_missing_ladder(tmp_path, fake_runs, capsys):
    fake_runs["table"] = loop_run(2e-3, -1e-3)
    fake_runs["ladder"] = "no levels\n"
    assert rx_offset.main(["--corner", "typical", "--dir", str(tmp_path)]) != 0
    assert "offset_mv" not in capsys.readouterr().out


def test_residual_adds_the_threshold_to_the_trained_level():
    # trained code 8 (100 mV), eye centre 3 mV above it: the +4 mV slicer decides at 104 mV,
    # 1 mV above the centre, and the -1 mV slicer 4 mV below it
    offset, code = rx_offset.trained_offset(IDEAL_LADDER, [4e-3, -1e-3], VREF + 3e-3)
    assert code == 8
    assert offset == pytest.approx(4e-3)
    offset, code = rx_offset.trained_offset(IDEAL_LADDER, [-1e-3, 4e-3], VREF + 3e-3)
    assert (code, offset) == (8, pytest.approx(4e-3))
