"""Running one deck: the log ends with the run's own CPU seconds, and a failed run raises."""
import re

import pytest

import ngspice

DIVIDER = """divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
print v(b)
.endc
.end
"""


def test_log_ends_with_the_runs_cpu_seconds(tmp_path):
    rundir = ngspice.prepare(tmp_path, "typical")
    log = ngspice.run(DIVIDER, rundir, "divider")
    assert re.search(r"v\(b\) = 7\.50*e-01", log)
    last = (rundir / "divider.log").read_text().splitlines()[-1]
    match = re.fullmatch(r"\* cpu (\d+\.\d) s", last)
    assert match and 0.0 <= float(match.group(1)) < 60.0


def test_a_deck_that_fails_raises(tmp_path):
    rundir = ngspice.prepare(tmp_path, "typical")
    with pytest.raises(RuntimeError):
        ngspice.run(DIVIDER.replace("r2 b 0 3k", "x2 b 0 nosuchcell"), rundir, "broken")
    assert (rundir / "broken.log").read_text().splitlines()[-1].startswith("* cpu ")
