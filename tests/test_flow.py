import importlib.util
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

CASE_FILES = {
    "corners": "6_corners.rpt",
    "finish": "6_finish.rpt",
    "route": "5_2_route.log",
    "report": "6_report.log",
    "floorplan": "2_1_floorplan.log",
}


@pytest.fixture
def work(tmp_path):
    """A work folder laid out as the flow leaves it, holding the case files."""
    where = flow.paths(tmp_path)
    for key, name in CASE_FILES.items():
        where[key].parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, where[key])
    return tmp_path


def corner_text(slow, fast, slow_first=True):
    lines = {
        "slow": [f"worst slack slow max {slow[0]:.4f}", f"worst slack slow min {slow[1]:.4f}"],
        "fast": [f"worst slack fast max {fast[0]:.4f}", f"worst slack fast min {fast[1]:.4f}"],
    }
    order = ("slow", "fast") if slow_first else ("fast", "slow")
    return "\n".join(lines[order[0]] + lines[order[1]]) + "\n"


def finish_text(setup, hold):
    rule = "=" * 74 + "\n"
    dashes = "-" * 74 + "\n"
    verdict = "VIOLATED" if hold < 0 else "MET"
    return (f"\n{rule}finish report_worst_slack\n{dashes}worst slack max {setup:.2f}\n\n"
            f"{rule}finish report_checks -path_delay min\n{dashes}Path Type: min\n"
            f"                                  {hold:.2f}   slack ({verdict})\n\n{rule}")


def test_known_reports(work):
    found = flow.figures(work)
    assert found["setup_slack_ns"] == pytest.approx(0.4123)
    assert found["setup_slack_slow_ns"] == pytest.approx(0.4123)
    assert found["setup_slack_fast_ns"] == pytest.approx(1.8870)
    assert found["hold_slack_ns"] == pytest.approx(0.1345)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.2561)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.1345)
    assert found["route_violations"] == 4
    assert found["cells"] == 25440 - 16325
    assert found["flip_flops"] == 1001
    assert found["tie_cells"] == 966
    # user and system seconds of the three logs: 600.40 + 3.55 + 40.00 + 1.00 + 5.10 + 0.50
    assert found["cpu_minutes"] == pytest.approx(650.55 / 60.0)


# unequal corners of both signs, each corner the worse in turn, and both orders in the file
@pytest.mark.parametrize("slow, fast", [
    ((0.30, 0.25), (-0.20, -0.15)),
    ((-0.20, -0.15), (0.30, 0.25)),
    ((0.25, 0.05), (0.75, 0.45)),
    ((0.75, 0.45), (0.25, 0.05)),
    ((-0.50, -0.35), (-0.10, -0.05)),
    ((-0.10, -0.05), (-0.50, -0.35)),
])
@pytest.mark.parametrize("slow_first", [True, False])
def test_worse_corner(slow, fast, slow_first):
    setup, hold = min(slow[0], fast[0]), min(slow[1], fast[1])
    found = flow.slacks(corner_text(slow, fast, slow_first), finish_text(setup, hold))
    assert found["setup_slack_ns"] == pytest.approx(setup)
    assert found["hold_slack_ns"] == pytest.approx(hold)
    assert found["setup_slack_slow_ns"] == pytest.approx(slow[0])
    assert found["hold_slack_fast_ns"] == pytest.approx(fast[1])


def test_corners_that_disagree_with_the_finish_report():
    text = corner_text((0.30, 0.25), (0.80, 0.40))
    with pytest.raises(flow.FlowError, match="setup"):
        flow.slacks(text, finish_text(-0.30, 0.25))
    with pytest.raises(flow.FlowError, match="hold"):
        flow.slacks(text, finish_text(0.30, 0.52))


@pytest.mark.parametrize("key", sorted(CASE_FILES))
def test_missing_report(work, key):
    flow.paths(work)[key].unlink()
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures(work)


@pytest.mark.parametrize("key, old, new", [
    ("corners", "worst slack fast min 0.1345\n", ""),
    ("corners", "fast min 0.1345", "fast min nan"),
    ("corners", "slow max 0.4123", "slow max 0.4123 ns"),
    ("corners", "worst slack fast max 1.8870", "worst slack slow max 1.8870"),
    ("finish", "finish report_worst_slack", "finish report_tns_again"),
    ("finish", "finish report_checks -path_delay min", "finish report_checks -path_delay min reg to reg"),
    ("finish", "0.13   slack (MET)", "0.13   slack (VIOLATED)"),
    ("finish", "worst slack max 0.41", "worst slack max 0.41 ns"),
    ("route", "[INFO DRT-0198] Complete detail routing.\n", ""),
    ("route", "Number of violations = 4.", "Number of violations = four."),
    ("report", "  Sequential cell                        1001   49083.15\n", ""),
    ("report", "  Inverter                                242", "  Inverter                                240"),
    ("report", "  Clock buffer                            248   10900.92", "  Clock buffer   248 many"),
    ("floorplan", "Repair tie hi fanout...\n", ""),
    ("report", "CPU time: user 40.00 sys 1.00", "CPU time: user forty sys 1.00"),
    ("route", "Elapsed time: 15:28.47[h:]min:sec. CPU time: user 600.40 sys 3.55 (186%). Peak memory: 926600KB.\n",
     ""),
])
def test_garbled_report(work, key, old, new):
    path = flow.paths(work)[key]
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(flow.FlowError):
        flow.figures(work)


def test_worst_of_nothing():
    with pytest.raises(flow.FlowError):
        flow.worst([])


def test_missing_flow_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.run_flow(tmp_path / "work")


def test_missing_tool_fails(monkeypatch, tmp_path):
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(flow.FlowError, match="not installed"):
        flow.run_flow(tmp_path / "work")


def test_script_exits_non_zero_without_reports(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py"), "--work", str(tmp_path), "--read-only"],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "missing" in done.stderr


def test_flow_runs_serially_under_a_parallel_make(monkeypatch, tmp_path):
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("MAKEFLAGS", " -j2 --jobserver-auth=fifo:/tmp/GMfifo1")
    monkeypatch.setenv("MAKELEVEL", "2")
    monkeypatch.setattr(flow.shutil, "which", lambda name: f"/usr/bin/{name}")
    seen = {}

    def run(command, stdout, stderr, env):
        seen.update(env)
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(flow.subprocess, "run", run)
    flow.run_flow(tmp_path / "work")
    assert "MAKEFLAGS" not in seen and "MAKELEVEL" not in seen
    assert seen["TMPDIR"] == "/tmp" and seen["FLOW_HOME"] == str(tmp_path)
