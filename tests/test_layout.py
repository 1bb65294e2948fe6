"""The rxfe layout script: it fails without the kit's PCells, and its GDS carries every port."""
import os
import pathlib
import subprocess

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rxfe.py"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
NETS = {"inp", "vref", "en", "clk_r", "clk_f", "q_r", "q_f", "vdd", "vss", "pre_p", "pre_n"}


def run(klayout_path, *defines):
    environment = dict(os.environ, KLAYOUT_PATH=str(klayout_path))
    command = ["klayout", "-zz", "-r", str(SCRIPT)] + [word for define in defines for word in ("-rd", define)]
    return subprocess.run(command, env=environment, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "rxfe.gds"
    result = run(KIT, f"out={path}")
    assert result.returncode == 0, result.stderr
    drawn = db.Layout()
    drawn.read(str(path))
    return drawn


def test_fails_without_the_pcell_library(tmp_path):
    path = tmp_path / "rxfe.gds"
    result = run(tmp_path, f"out={path}")
    assert result.returncode != 0
    assert "SG13_dev" in result.stderr
    assert not path.exists()


def test_fails_without_an_output_name(tmp_path):
    result = run(KIT)
    assert result.returncode != 0
    assert "out=" in result.stderr


def test_every_port_and_probe_is_labelled_on_metal(layout):
    top = layout.cell("rxfe")
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for text in db.Texts(top.shapes(index)).each():
            found.setdefault(text.string, set()).add((info.layer, info.datatype))
    assert set(found) == NETS
    metals = {(8, 25), (10, 25), (30, 25), (50, 25)}
    assert all(layers <= metals for layers in found.values())


def test_slicers_are_mirror_images(layout):
    top = layout.cell("rxfe")
    placed = [instance for instance in top.each_inst() if instance.cell.name == "rxfe_edge"]
    assert len(placed) == 2
    left, right = sorted(placed, key=lambda instance: instance.dcplx_trans.disp.x)
    assert left.dcplx_trans.is_mirror() != right.dcplx_trans.is_mirror()
    assert left.dcplx_trans.disp.x == pytest.approx(-right.dcplx_trans.disp.x)
    assert left.dcplx_trans.disp.y == pytest.approx(right.dcplx_trans.disp.y)
