import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dly_sweep  # noqa: E402

CASES = ROOT / "tests" / "cases"


def linear():
    return dly_sweep.read_table(CASES / "dly_linear_table.csv")


def test_known_table():
    result = dly_sweep.figures(linear())
    assert result["dqs_nonmonotonic_steps"] == 0
    assert result["dqs_step_full_ps"] == pytest.approx(10.0, abs=0.01)
    assert result["dqs_step_half_ps"] == pytest.approx(18.0, abs=0.01)
    assert result["dqs_range_full_ps"] == pytest.approx(1270.0, abs=0.01)
    assert result["dqs_range_half_ps"] == pytest.approx(2286.0, abs=0.01)
    assert result["dqs_insertion_full_ps"] == pytest.approx(1400.0, abs=0.01)
    assert result["dqs_insertion_half_ps"] == pytest.approx(1900.0, abs=0.01)
    assert result["dqs_edge_mismatch_ps"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("code", [1, 126])
@pytest.mark.parametrize("edge", [0, 1])
def test_largest_step_anywhere(code, edge):
    table = linear()
    for later in range(code, 128):
        delays = list(table[(0, later)])
        delays[edge] += 25e-12
        table[(0, later)] = tuple(delays)
    result = dly_sweep.figures(table)
    assert result["dqs_step_full_ps"] == pytest.approx(35.0, abs=0.01)
    assert result["dqs_step_half_ps"] == pytest.approx(18.0, abs=0.01)


@pytest.mark.parametrize("edge", [0, 1])
def test_shorter_edge_sets_range(edge):
    table = linear()
    delays = list(table[(1, 127)])
    delays[edge] -= 300e-12
    table[(1, 127)] = tuple(delays)
    result = dly_sweep.figures(table)
    assert result["dqs_range_half_ps"] == pytest.approx(1986.0, abs=0.01)
    assert result["dqs_range_full_ps"] == pytest.approx(1270.0, abs=0.01)


def test_mismatch_takes_the_magnitude():
    table = linear()
    rise, fall = table[(1, 40)]
    table[(1, 40)] = (rise, rise + 30e-12)
    assert dly_sweep.figures(table)["dqs_edge_mismatch_ps"] == pytest.approx(30.0, abs=0.01)


def test_non_monotonic_steps_are_counted():
    table = linear()
    rise, fall = table[(0, 50)]
    table[(0, 50)] = (rise - 15e-12, fall)
    rise, fall = table[(1, 90)]
    table[(1, 90)] = (rise, table[(1, 89)][1])
    result = dly_sweep.figures(table)
    assert result["dqs_nonmonotonic_steps"] == 2


def test_missing_code_fails():
    table = linear()
    del table[(1, 64)]
    with pytest.raises(ValueError):
        dly_sweep.figures(table)


def test_parse_reads_lines():
    log = "noise\ndly_delay band 1 code 7 rise 2.0e-09 fall 2.1e-09\n"
    assert dly_sweep.parse(log) == {(1, 7): (2.0e-09, 2.1e-09)}


@pytest.mark.parametrize("line", [
    "dly_delay band 0 code 3 rise $&rise fall 1e-9",
    "dly_delay band 0 code 3 rise -1e-9 fall 1e-9",
    "dly_delay band 0 code 3 rise 1e-9",
])
def test_parse_rejects_garbled_lines(line):
    with pytest.raises(ValueError):
        dly_sweep.parse(line + "\n")
