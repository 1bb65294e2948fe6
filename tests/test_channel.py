import dataclasses
import math
import pathlib
import re
import struct

import numpy as np
import pytest

import channel
import ngspice
from budget import link

ROOT = pathlib.Path(__file__).resolve().parent.parent
PEAK_TOLERANCE = 0.02
LOSS_TOLERANCE_DB = 0.1


def subckt_ports(path):
    return {match.group(1): match.group(2).split()
            for match in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", path.read_text(), re.M)}


def elements(path):
    return [line.split()[0] for line in path.read_text().splitlines()
            if line.strip() and line[0] not in "*."]


# generated netlist

def test_generated_file_is_current():
    assert channel.SPICE.read_text() == channel.spice_text()


def test_first_line_says_generated():
    first = channel.SPICE.read_text().splitlines()[0]
    assert first.startswith("*") and "benches/channel.py" in first and "do not edit" in first


def test_port_lists():
    assert subckt_ports(channel.SPICE) == {
        "channel_dq": "a_n1 a_dq a_n2 b_n1 b_dq b_n2 vss".split(),
        "channel_dqs": "a_t a_c b_t b_c vss".split(),
    }
    assert subckt_ports(ROOT / "benches" / "package.spice") == {"package": "die ball vss".split()}


def test_linear_elements_only():
    for path in (channel.SPICE, ROOT / "benches" / "package.spice"):
        assert {name[0].upper() for name in elements(path)} <= set("RLCK")


def test_package_values():
    text = (ROOT / "benches" / "package.spice").read_text()
    assert re.search(r"^L\S* die ball 1n$", text, re.M)
    assert re.search(r"^C\S* ball vss 0\.5p$", text, re.M)


def test_fewest_sections_within_10ps():
    sections = channel.section_count()
    delays = [link.phase_delay(frequency) for frequency in (link.NYQUIST, 2e9, 5e9, 20e9)]
    assert max(delays) == delays[0]
    assert delays[0] / sections <= 10e-12 < delays[0] / (sections - 1)
    for prefix in ("Lx_dq_", "Lx_n1_", "Lx_t_", "Lx_c_"):
        assert len([name for name in elements(channel.SPICE) if name.startswith(prefix)]) == sections


@pytest.mark.parametrize("subckt, label, neighbours, line", [
    ("channel_dq", "dq", 2, link.LINE),
    ("channel_dq", "n1", 1, link.LINE),
    ("channel_dqs", "t", 1, link.STROBE_LINE),
])
def test_ladder_totals_match_line(subckt, label, neighbours, line):
    text = channel.SPICE.read_text()
    text = text[text.index(f".subckt {subckt} "):text.index(f".ends {subckt}")]
    values = {}
    for row in text.splitlines():
        fields = row.split()
        if len(fields) == 4 and fields[0][0] in "RLC":
            values[fields[0]] = float(fields[3])

    def total(prefix):
        return sum(value for name, value in values.items() if name.startswith(prefix))

    length = line.length
    assert total(f"Rdc_{label}_") == pytest.approx(line.r_dc * length, rel=1e-4)
    assert total(f"Lx_{label}_") == pytest.approx(line.l_ext * length, rel=1e-4)
    assert total(f"Rsk_{label}_") == pytest.approx(line.r_skin * length, rel=1e-4)
    assert total(f"C_{label}_") == pytest.approx((line.c_self - neighbours * line.c_mutual) * length, rel=1e-4)
    assert total(f"Cd_{label}_") == pytest.approx(line.c_diel * length, rel=1e-4)
    mutual = [value for name, value in values.items() if name.startswith("Cm_") and f"_{label}_" in name + "_"]
    assert sum(mutual) == pytest.approx(neighbours * line.c_mutual * length, rel=1e-4)


# exact line

def test_loss_at_nyquist():
    assert 2.5 <= link.loss_db(link.NYQUIST)[0] <= 3.5


def test_loss_follows_skin_and_dielectric_laws():
    frequency = np.linspace(0.1e9, 3.2e9, 32)
    law = 2.5 * np.sqrt(frequency / link.NYQUIST) + 0.5 * frequency / link.NYQUIST
    assert np.sqrt(np.mean((link.loss_db(frequency) - law) ** 2)) < 0.2


def test_lossless_matched_line():
    line = dataclasses.replace(link.LINE, r_dc=0, r_skin=0, c_diel=0, l_ext=250e-9, c_self=100e-12)
    frequency = np.array([1e8, 8e8, 3e9])
    delay = line.length * math.sqrt(line.l_ext * line.c_self)
    assert np.allclose(link.s21(frequency, line), np.exp(-2j * np.pi * frequency * delay), atol=1e-9)


def test_dc_is_series_resistance():
    resistance = link.LINE.r_dc * link.LINE.length
    assert link.s21(0.0)[0] == pytest.approx(100 / (100 + resistance))


def test_skin_and_dielectric_rise_with_frequency():
    resistance, inductance, conductance, capacitance = link.per_length([0, 4e8, 8e8, 1.6e9])
    assert resistance[0] == link.LINE.r_dc
    assert np.all(np.diff(resistance) > 0) and np.all(np.diff(conductance) > 0)
    assert np.all(np.diff(inductance) < 0) and np.all(np.diff(capacitance) < 0)


def test_peak_of_known_parabola():
    time = np.arange(0.0, 10.0)
    t, v = link.peak(time, 2.0 - (time - 3.3) ** 2 / 4)
    assert t == pytest.approx(3.3) and v == pytest.approx(2.0)
    t, v = link.peak(time, 2 * (2.0 - (time - 6.6) ** 2 / 4))
    assert t == pytest.approx(6.6) and v == pytest.approx(4.0)


def test_edges_of_known_pulse():
    time = np.arange(0, 2e-9, 1e-12)
    pulse = link.trapezoid(time, width=625e-12, edge=50e-12, start=100e-12)
    assert np.allclose(link.edge_times(time, pulse, 0.5), [125e-12, 750e-12], atol=1e-15)
    with pytest.raises(ValueError):
        link.edge_times(time, -pulse, -0.5)


def test_crosstalk_keeps_larger_excursion_in_either_order():
    assert channel.crosstalk_percent(0.01, -0.02) == pytest.approx(-4.0)
    assert channel.crosstalk_percent(0.02, -0.01) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        channel.crosstalk_percent(-0.02, 0.01)


# missing or garbled input

def test_bad_line_raises():
    for change in (dict(length=-0.15), dict(r_dc=float("nan")), dict(c_self=0.0),
                   dict(l_mutual=400e-9), dict(c_mutual=60e-12)):
        with pytest.raises(ValueError):
            link.s21(8e8, dataclasses.replace(link.LINE, **change))


def test_bad_frequency_raises():
    for frequency in ([], [float("nan")], [-1e9]):
        with pytest.raises(ValueError):
            link.s21(frequency)


def test_nan_s21_raises():
    waveform = np.zeros(64)
    transfer = np.ones(33, dtype=complex)
    transfer[5] = np.nan
    with pytest.raises(ValueError):
        link.apply_s21(waveform, 1e-12, transfer)
    with pytest.raises(ValueError):
        link.apply_s21(waveform, 1e-12, np.ones(20))


def test_garbled_waveform_raises():
    time = np.arange(10.0)
    with pytest.raises(ValueError):
        link.peak(time, np.full(10, np.nan))
    with pytest.raises(ValueError):
        link.peak(time[::-1], time)
    with pytest.raises(ValueError):
        link.peak(time, time)
    with pytest.raises(ValueError):
        link.peak([], [])


def test_plot_size(tmp_path):
    path = tmp_path / "loss.png"
    link.plot_loss(path)
    width, height = struct.unpack(">II", path.read_bytes()[16:24])
    assert (width, height) == (640, 400)


# ngspice ladder against the exact line

@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    rundir = ngspice.prepare(tmp_path_factory.mktemp("channel"), "typical")
    values = ngspice.measures(ngspice.run(channel.ac_deck(), rundir, "ac", timeout=60))
    ngspice.run(channel.pulse_deck("pulse.txt"), rundir, "pulse", timeout=60)
    data = np.loadtxt(rundir / "pulse.txt", skiprows=1)
    assert data.ndim == 2 and data.shape[0] > 100
    return dict(loss=-20 * math.log10(values["s21"]), time=data[:, 0], value=data[:, 1])


def fft_pulse(line=link.LINE):
    time, value = link.pulse_response(line, edge=channel.EDGE, start=channel.START)
    return time, value, link.peak(time, value)[1]


def test_spice_loss_at_nyquist(spice):
    assert 2.5 <= spice["loss"] <= 3.5
    assert spice["loss"] == pytest.approx(link.loss_db(link.NYQUIST)[0], abs=LOSS_TOLERANCE_DB)


def test_spice_pulse_matches_fft(spice):
    time, value, height = fft_pulse()
    spice_height = link.peak(spice["time"], spice["value"])[1]
    assert spice_height == pytest.approx(height, rel=PEAK_TOLERANCE)

    # the top still rises until the falling edge, so timing is held at the half-height edges
    section = link.phase_delay(link.NYQUIST) / channel.section_count()
    spice_edges = link.edge_times(spice["time"], spice["value"], spice_height / 2)
    fft_edges = link.edge_times(time, value, height / 2)
    assert np.all(np.abs(np.subtract(spice_edges, fft_edges)) < section)


def test_wrong_line_is_caught(spice):
    spice_height = link.peak(spice["time"], spice["value"])[1]
    double = dataclasses.replace(link.LINE, r_dc=2 * link.LINE.r_dc, r_skin=2 * link.LINE.r_skin)
    dry = dataclasses.replace(link.LINE, c_diel=0.0)
    for line in (double, dry):
        height = fft_pulse(line)[2]
        loss = link.loss_db(link.NYQUIST, line)[0]
        pulse_off = abs(spice_height / height - 1) > PEAK_TOLERANCE
        loss_off = abs(spice["loss"] - loss) > LOSS_TOLERANCE_DB
        assert pulse_off or loss_off
    assert abs(spice_height / fft_pulse(double)[2] - 1) > PEAK_TOLERANCE
