"""The VREF ripple deck: its PRBS7 stimulus and its peak-to-peak measure on known waves."""
import pathlib
import re

import numpy as np
import pytest

import measure
import ngspice

DECK = pathlib.Path(__file__).resolve().parent.parent / "benches" / "blocks" / "vref_ripple.cir"
UI = 625e-12
FIRST_CENTRE = 1e-9
RAMP = 170e-12
SETTLE = 64e-9
STOP = SETTLE + 127 * UI
HIGH = 0.4


def deck_text():
    return DECK.read_text()


def pwl_corners(text):
    """(time, is_high) corners of the pad source, from the deck's continuation lines."""
    match = re.search(r"^vsrc src 0 pwl\((.*?)\)", text, re.M | re.S)
    if not match:
        raise ValueError("no pwl source for the pad")
    words = match.group(1).replace("\n+", " ").split()
    if len(words) % 2:
        raise ValueError("odd number of pwl words")
    corners = []
    for time, level in zip(words[::2], words[1::2]):
        if not time.endswith("n") or level not in ("0", "{high}"):
            raise ValueError(f"unexpected pwl corner {time} {level}")
        corners.append((float(time[:-1]) * 1e-9, level == "{high}"))
    return corners


def bits_at_centres(corners, count):
    times = np.array([t for t, _ in corners])
    levels = np.array([1.0 if high else 0.0 for _, high in corners])
    centres = FIRST_CENTRE + UI * np.arange(count)
    return np.interp(centres, times, levels)


def test_stimulus_is_prbs7_at_the_bit_rate():
    corners = pwl_corners(deck_text())
    count = int((STOP - FIRST_CENTRE) / UI) + 1
    assert corners[-1][0] >= FIRST_CENTRE + (count - 1) * UI
    sampled = bits_at_centres(corners, count)
    assert np.all((sampled == 0) | (sampled == 1))
    assert np.array_equal(sampled.astype(int), measure.prbs7(count, 0x7F))


def test_stimulus_edges_are_ramps_between_bits():
    corners = pwl_corners(deck_text())
    for (start, before), (end, after) in zip(corners[1::2], corners[2::2]):
        assert before != after
        assert end - start == pytest.approx(RAMP, abs=1e-15)
        middle = (start + end) / 2 - (FIRST_CENTRE - UI / 2)
        assert middle / UI == pytest.approx(round(middle / UI), abs=1e-6)


def test_garbled_stimulus_is_refused():
    text = deck_text().replace("{high}", "{hi}", 1)
    with pytest.raises(ValueError):
        pwl_corners(text)
    with pytest.raises(ValueError):
        pwl_corners(text.replace("vsrc src 0 pwl(", "vsrc src 0 dc 0 $ (", 1))


def known_deck(vref_source):
    """The deck's stimulus and measures around a plain divider and a given VREF source."""
    text = deck_text()
    keep = [line for line in text.splitlines()
            if line.startswith((".param", ".csparam", "vsrc", "+ "))]
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    return "\n".join(["known vref ripple"] + keep + [
        "rsrc src inp 50", "rload inp 0 50", vref_source, control, ".end", ""])


def run_known(tmp_path, vref_source):
    rundir = ngspice.prepare(tmp_path, "typical")
    return ngspice.measures(ngspice.run(known_deck(vref_source), rundir, "known"))


def test_measure_of_a_known_ripple(tmp_path):
    # 3 mV peak to peak at 50 MHz, and a 10 mV spike inside the settling time that must not count
    source = "vsin wave 0 sin(0.1 1.5m 50meg)\nvspike vref wave pulse(0 10m 30n 1n 1n 1n 1)"
    values = run_known(tmp_path, source)
    assert values["vref_ripple_mv"] == pytest.approx(3.0, abs=0.02)
    assert values["vref_ripple_mean_mv"] == pytest.approx(100.0, abs=0.1)
    assert values["vref_ripple_swing_mv"] == pytest.approx(200.0, abs=0.5)
    assert values["vref_ripple_edge_ps"] == pytest.approx(0.6 * RAMP * 1e12, abs=2)


def test_measure_of_a_late_step(tmp_path):
    # a 1.2 mV step after the settling time counts in full, whichever way it goes
    for level in ("1.2m", "-1.2m"):
        values = run_known(tmp_path / level, f"vvref vref 0 pwl(0 0.1 100n 0.1 101n {{0.1+{level}}})")
        assert values["vref_ripple_mv"] == pytest.approx(1.2, abs=0.01)


def test_missing_vref_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_known(tmp_path, "* no vref source")
