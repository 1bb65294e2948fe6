"""Running one deck: the log ends with the run's own CPU seconds, a failed run raises, and drawn blocks come from their extraction."""
import os
import re
import tomllib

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


def drawn_tree(tmp_path):
    for folder in ("circuits", "layout", "build/extracted"):
        (tmp_path / folder).mkdir(parents=True)
    (tmp_path / "circuits" / "rxfe.spice").write_text(".subckt rxfe a b\nr1 a b 1k\n.ends rxfe\n")
    (tmp_path / "circuits" / "odt.spice").write_text(".subckt odt a b\nr1 a b 2k\n.ends odt\n")
    (tmp_path / "layout" / "rxfe.py").write_text("")
    return tmp_path / "build" / "extracted" / "rxfe.spice"


def test_drawn_cells_come_from_their_extraction(tmp_path, monkeypatch):
    netlist = drawn_tree(tmp_path)
    netlist.write_text(".subckt rxfe a b\nr1 a b 1k\nc1 a 0 5f\n.ends rxfe\n")
    monkeypatch.setattr(ngspice, "ROOT", tmp_path)
    text = ngspice.cells_text()
    assert "c1 a 0 5f" in text and "r1 a b 2k" in text
    assert text.count(".subckt rxfe") == 1


def test_a_missing_or_stale_extraction_fails(tmp_path, monkeypatch):
    netlist = drawn_tree(tmp_path)
    monkeypatch.setattr(ngspice, "ROOT", tmp_path)
    with pytest.raises(RuntimeError, match="missing"):
        ngspice.cells_text()
    netlist.write_text(".subckt rxfe a b\n.ends rxfe\n")
    later = netlist.stat().st_mtime + 10
    os.utime(tmp_path / "layout" / "rxfe.py", (later, later))
    with pytest.raises(RuntimeError, match="older"):
        ngspice.cells_text()


def test_drawn_cells_are_those_with_a_layout_key():
    config = tomllib.loads((ngspice.ROOT / "signoff" / "souva.toml").read_text())
    drawn = sorted(cell["name"] for cell in config["cell"] if cell.get("layout"))
    assert drawn == sorted(ngspice.DRAWN)
