import pathlib
import re
import shutil
import subprocess

import pytest

import icarus

CASE_TEXT = """\
VCD info: nothing dumped
PASS training: train_done within 30214 wclk
PASS training: train_error 0
FAIL training: word 3 received 0x1234, expected 0x5678
DONE training checks = 3 failures = 1
tb/logic_tb.sv:210: $finish called at 151000000 (1ps)
"""

TRAIN_TEXT = """\
TRAIN pu_code = 51
TRAIN pd_code = 56
TRAIN vref_code = 8
TRAIN dly_code = 30
TRAIN band = 0
TRAIN gate_word = 3
TRAIN gate_delay = 4
TRAIN rotation = 11
TRAIN training_clocks = 28416
TRAIN train_error = 0
TRAIN train_done = 1
TRAIN idle_exit_clocks = 22
TRAIN idle_codes_changed = 0
"""


CODES_TEXT = """\
TRAIN pu_code = 43
TRAIN pd_code = 54
TRAIN vref_code = 7
TRAIN dly_code = 65
TRAIN latency = 4
"""


def test_codes_from_the_training_case():
    assert icarus.parse_codes(CODES_TEXT + CASE_TEXT) == {
        "pu_code": 43, "pd_code": 54, "vref_code": 7, "dly_code": 65, "latency": 4}


def test_codes_missing_or_garbled_raise():
    with pytest.raises(icarus.GarbledOutput):
        icarus.parse_codes(CODES_TEXT.replace("TRAIN latency = 4\n", ""))
    with pytest.raises(icarus.GarbledOutput):
        icarus.parse_codes(CODES_TEXT.replace("= 65", "= 6x5"))


def test_cases_without_codes_die(tmp_path, monkeypatch):
    """A training case that prints no codes leaves the later cases none."""
    seen = {}

    def fake_simulate(image, plusargs, log):
        seen[plusargs["case"]] = plusargs
        text = f"PASS {plusargs['case']}: fine\nDONE {plusargs['case']} checks = 1 failures = 0\n"
        pathlib.Path(log).write_text(text)
        return 0, text, 0.1

    monkeypatch.setattr(icarus, "compile_bench", lambda bench, rundir: tmp_path / "logic_tb.vvp")
    monkeypatch.setattr(icarus, "simulate", fake_simulate)
    (tmp_path / "params").mkdir()
    (tmp_path / "params" / "main.txt").write_text("# canned\n")
    icarus.logic(tmp_path / "params", tmp_path)
    assert "pu_code" not in seen["latency_75"]


def test_case_counts():
    result = icarus.parse_case(CASE_TEXT, "training")
    assert result == {"passes": 2, "failures": 1, "errors": 0, "done": True, "aborted": False}
    assert icarus.case_failures(result) == 1


def test_assertion_error_counts_as_failure():
    text = "ERROR: model/slice.sv:88: dly_units is not a thermometer word\n" + CASE_TEXT
    result = icarus.parse_case(text, "training")
    assert result["errors"] == 1
    assert icarus.case_failures(result) == 2


def test_case_without_end_fails():
    text = CASE_TEXT.replace("DONE training checks = 3 failures = 1\n", "")
    result = icarus.parse_case(text, "training")
    assert not result["done"]
    assert icarus.case_failures(result) == 2


def test_aborted_case_fails_and_has_not_ended():
    text = CASE_TEXT.replace("DONE training checks = 3 failures = 1", "ABORT training after 150001 wclk")
    result = icarus.parse_case(text, "training")
    assert result["aborted"] and not result["done"]
    assert icarus.case_failures(result) == 2
    with pytest.raises(icarus.GarbledOutput):
        icarus.parse_case(CASE_TEXT + "ABORT training after 3 wclk\n", "training")


def test_case_without_checks_fails():
    result = icarus.parse_case("DONE registers checks = 0 failures = 0\n", "registers")
    assert icarus.case_failures(result) == 1


@pytest.mark.parametrize("line", [
    "PASS training train_done",
    "FAIL: word 3",
    "DONE training checks = three failures = 1",
    "PASS registers: line of another case",
    "ABORT training after many wclk",
])
def test_garbled_case_line_raises(line):
    with pytest.raises(icarus.GarbledOutput):
        icarus.parse_case(CASE_TEXT + line + "\n", "training")


def test_end_line_disagreeing_with_checks_raises():
    text = CASE_TEXT.replace("failures = 1", "failures = 0")
    with pytest.raises(icarus.GarbledOutput):
        icarus.parse_case(text, "training")


def test_unknown_outputs_counted_once():
    text = "UNKNOWN a.rx_word at wclk 3\nUNKNOWN a.rx_word at wclk 4\nUNKNOWN b.burst at wclk 3\n"
    assert icarus.parse_unknowns(text) == ["a.rx_word", "b.burst"]
    with pytest.raises(icarus.GarbledOutput):
        icarus.parse_unknowns("UNKNOWN a.rx_word\n")


def test_train_values():
    values = icarus.parse_train(TRAIN_TEXT)
    assert values["pu_code"] == 51 and values["pd_code"] == 56
    assert values["rotation"] == 11 and values["training_clocks"] == 28416


def test_train_missing_or_garbled_line_raises():
    with pytest.raises(icarus.GarbledOutput):
        icarus.parse_train(TRAIN_TEXT.replace("TRAIN rotation = 11\n", ""))
    with pytest.raises(icarus.GarbledOutput):
        icarus.parse_train(TRAIN_TEXT.replace("TRAIN idle_exit_clocks = 22\n", ""))
    with pytest.raises(icarus.GarbledOutput):
        icarus.parse_train(TRAIN_TEXT.replace("= 8", "= x8"))


def test_missing_params_raise(tmp_path):
    with pytest.raises(icarus.IcarusError):
        icarus.train(tmp_path / "absent", tmp_path / "run", "full")
    with pytest.raises(ValueError):
        icarus.train(tmp_path, tmp_path / "run", "quarter")


HEADER = """
module souva_top (
    input  logic         wclk,
    output logic [15:0]  rx_word,    // ends a word, input logic fake
    output logic         rx_valid, burst,
    input  logic [7:0]   rxd,
    output logic [127:0] dly_units
);
    logic [3:0] output_count;
endmodule
"""


def test_top_outputs_from_header():
    assert icarus.top_outputs(HEADER) == ["rx_word", "rx_valid", "burst", "dly_units"]
    checks = icarus.output_checks(["rx_word"])
    assert "lane.side[0].top.rx_word" in checks and "lane.side[1].top.rx_word" in checks
    assert 'UNKNOWN b.rx_word at wclk' in checks


def test_top_without_outputs_raises():
    with pytest.raises(icarus.IcarusError):
        icarus.top_outputs("module other (input logic a);\nendmodule\n")
    with pytest.raises(icarus.IcarusError):
        icarus.top_outputs("module souva_top (input logic a);\nendmodule\n")


def test_every_case_has_a_branch_in_the_bench():
    text = (icarus.ROOT / "tb" / "logic_tb.sv").read_text()
    branches = re.findall(r'\bname == "(\w+)"', text)
    assert len(branches) == len(set(branches))
    assert sorted(branches) == sorted(icarus.CASES + (icarus.RESET_CASE,))


def test_register_case_on_the_typical_set(tmp_path):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    if not icarus.DEFAULT_PARAMS.is_dir():
        pytest.fail(f"the committed typical parameter set {icarus.DEFAULT_PARAMS} is missing")
    image = icarus.compile_bench("logic_tb", tmp_path)
    result = icarus.run_case(image, icarus.DEFAULT_PARAMS, "registers", tmp_path)
    assert result["done"] and result["passes"] > 20
    assert result["failures"] == 0 and result["errors"] == 0


def test_logic_figures_from_canned_runs(tmp_path, monkeypatch):
    def fake_compile(bench, rundir):
        return tmp_path / "logic_tb.vvp"

    seen = {}

    def fake_simulate(image, plusargs, log):
        case = plusargs["case"]
        seen[case] = plusargs
        if case == "training":
            # the real run writes its log, which the runner reads the codes from
            text = CODES_TEXT + "PASS training: fine\nDONE training checks = 1 failures = 0\n"
            pathlib.Path(log).write_text(text)
            return 0, text, 0.1
        if case == "zq_open":
            return 1, "FATAL: model parameters missing\n", 0.1
        if case == "registers":
            return 0, "PASS registers: one\nFAIL registers: two\nDONE registers checks = 2 failures = 1\n", 0.1
        if case == "gate_parity":
            return 0, "PASS gate_parity: one\nFAIL gate_parity: late\nABORT gate_parity after 9 wclk\n", 0.1
        if case == "reset":
            return 0, ("UNKNOWN a.rx_word at wclk 2\nUNKNOWN a.rx_word at wclk 3\n"
                       "FAIL reset: 2 unknown output samples after reset\nDONE reset checks = 1 failures = 1\n"), 0.1
        return 0, f"PASS {case}: fine\nDONE {case} checks = 1 failures = 0\n", 0.1

    monkeypatch.setattr(icarus, "compile_bench", fake_compile)
    monkeypatch.setattr(icarus, "simulate", fake_simulate)
    params = tmp_path / "params"
    params.mkdir()
    (params / "main.txt").write_text("# canned\n")
    figures = icarus.logic(params, tmp_path)
    # zq_open died (1 for the error line, 1 for no end), registers failed once, gate_parity twice
    assert figures["failures"] == 5
    assert figures["cases"] == len(icarus.CASES) - 2
    assert figures["reset_unknown_outputs"] == 1
    assert figures["died"] == ["zq_open"]
    assert figures["aborted"] == ["gate_parity"]
    # the later cases get the training case's codes, and the training case none
    assert seen["latency_75"]["pu_code"] == 43 and seen["latency_75"]["latency"] == 4
    assert "pu_code" not in seen["training"]


def canned_logic(tmp_path, monkeypatch, reset_text):
    """Figures of a logic run whose cases all pass, with the reset run's log given."""
    def fake_simulate(image, plusargs, log):
        case = plusargs["case"]
        if case == "reset":
            return 0, reset_text, 0.1
        text = f"PASS {case}: fine\nDONE {case} checks = 1 failures = 0\n"
        if case == "training":
            text = CODES_TEXT + text
            pathlib.Path(log).write_text(text)
        return 0, text, 0.1

    monkeypatch.setattr(icarus, "compile_bench", lambda bench, rundir: tmp_path / "logic_tb.vvp")
    monkeypatch.setattr(icarus, "simulate", fake_simulate)
    params = tmp_path / "params"
    params.mkdir()
    (params / "main.txt").write_text("# canned\n")
    return icarus.logic(params, tmp_path)


RESET_TEXT = "PASS reset: 0 unknown output samples after reset\nDONE reset checks = 1 failures = 0\n"


def test_reset_run_assertion_errors_are_counted(tmp_path, monkeypatch):
    text = ("ERROR: rtl/souva_top.sv:255: souva_top: driving while the gate is open\n"
            "       Time: 1250000 Scope: logic_tb.lane.side[1].top\n"
            "ERROR: model/souva_slice.sv:955: model: a control input is unknown\n") + RESET_TEXT
    figures = canned_logic(tmp_path, monkeypatch, text)
    assert figures["reset_assertion_errors"] == 2
    assert figures["reset_unknown_outputs"] == 0 and figures["failures"] == 0


def test_clean_reset_run_has_no_assertion_errors(tmp_path, monkeypatch):
    figures = canned_logic(tmp_path, monkeypatch, RESET_TEXT)
    assert figures["reset_assertion_errors"] == 0


def test_reset_run_without_its_end_counts_as_an_error(tmp_path, monkeypatch):
    figures = canned_logic(tmp_path, monkeypatch, "PASS reset: 0 unknown output samples after reset\n")
    assert figures["reset_assertion_errors"] == 1


# the codes that the training case finds at the committed typical set
TYPICAL_CODES = {"pu_code": 43, "pd_code": 54, "vref_code": 7, "dly_code": 57, "latency": 4}


def test_reset_vref_case_catches_a_missing_wait_after_reset(tmp_path, monkeypatch):
    """The reset_vref case on a copy of the logic whose VREF monitor leaves reset ready."""
    for name in ("iverilog", "patch"):
        if not shutil.which(name):
            pytest.fail(f"{name} is not installed")
    tree = tmp_path / "tree"
    for folder in ("rtl", "model", "tb"):
        shutil.copytree(icarus.ROOT / folder, tree / folder)
    patch = icarus.ROOT / "tests" / "faults" / "vref_reset_wait.patch"
    subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=tree, check=True, capture_output=True)
    monkeypatch.setattr(icarus, "ROOT", tree)

    image = icarus.compile_bench("logic_tb", tmp_path / "run")
    result = icarus.run_case(image, icarus.DEFAULT_PARAMS, "reset_vref", tmp_path / "run", TYPICAL_CODES)
    text = (tmp_path / "run" / "reset_vref.log").read_text()
    assert result["done"] and result["errors"] == 0
    assert result["failures"] == 1
    late = r"^FAIL reset_vref: user words after the reset: burst asked for \d+ wclk after the settle began"
    assert re.search(late, text, re.M)
    # the model's ladder settles within the reset, so the words alone cannot show the fault
    assert re.search(r"^PASS reset_vref: user words after the reset: 8 of 8 words", text, re.M)
