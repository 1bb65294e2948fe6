import numpy as np
import pytest

import measure
import steps

VDD = 1.2
HIGH = 0.18
LOW = 0.002
STROBE = 0.17
DELAY = 1.2e-9
TAU = 60e-12
XT = 0.025
INPUT_DELAY = 35e-12


def ramp(time, start, width=40e-12):
    return np.clip((time - start) / width, 0.0, 1.0)


def settle(time, start, tau=TAU):
    return np.where(time > start, 1 - np.exp(-np.clip(time - start, 0, None) / tau), 0.0)


def bump(time, centre, width=80e-12):
    return np.exp(-((time - centre) / width) ** 2)


def synthetic(tau=TAU, complement=0.0):
    """Waveforms of a run with known delay, levels, crosstalk and strobe.

    The strobe complement's driver input switches complement after the others."""
    time = np.arange(0, steps.event_time(len(steps.EVENTS) - 1) + steps.WINDOW + 1e-12, 5e-12)
    edges = [steps.event_time(i) + INPUT_DELAY for i in range(len(steps.EVENTS))]
    table = {"time": time}
    levels = steps.source_levels()
    for name in steps.DRIVERS:
        wave = np.full(time.size, levels[name][0] * VDD)
        for i, edge in enumerate(edges):
            step = levels[name][i + 1] - levels[name][i]
            wave = wave + step * VDD * ramp(time, edge - 20e-12 + (complement if name == "dqs_c" else 0.0))
        table[f"v({name}_din)"] = wave
    rise, fall = edges[2] + DELAY, edges[3] + DELAY
    table["v(b_dq)"] = (LOW + (HIGH - LOW) * settle(time, rise, tau) - (HIGH - LOW) * settle(time, fall, tau)
                        - XT * bump(time, edges[0] + DELAY) + 0.8 * XT * bump(time, edges[1] + DELAY))
    strobe = -STROBE + 2 * STROBE * settle(time, edges[0] + DELAY) - 2 * STROBE * settle(time, edges[1] + DELAY)
    table["v(b_dqs_t)"] = 0.1 + strobe / 2
    table["v(b_dqs_c)"] = 0.1 - strobe / 2
    return table


def index(time):
    return int(round(time / steps.STEP))


# extraction

def test_known_steps():
    result = steps.extract(synthetic(), VDD)
    n = result["samples"]
    assert n == int(round(steps.WINDOW / steps.STEP))
    for key in ("dq_rise", "dq_fall", "xt_rise", "xt_fall", "dqs_rise", "dqs_fall"):
        assert len(result[key]) == n
    assert result["dt"] == steps.STEP and result["t0"] == steps.LEAD
    assert result["level_high"] == pytest.approx(HIGH, abs=1e-6)
    assert result["level_low"] == pytest.approx(LOW, abs=1e-6)

    # the edge at the driver input is t0, the pad follows DELAY later
    rise = np.asarray(result["dq_rise"])
    at = index(result["t0"] + DELAY + TAU)
    assert rise[at] == pytest.approx(LOW + (HIGH - LOW) * (1 - np.exp(-1)), abs=2e-3)
    assert rise[index(result["t0"] + DELAY - 50e-12)] == pytest.approx(LOW, abs=1e-6)
    fall = np.asarray(result["dq_fall"])
    assert fall[index(result["t0"] + DELAY + TAU)] == pytest.approx(HIGH - (HIGH - LOW) * (1 - np.exp(-1)), abs=2e-3)

    # crosstalk is the victim's change, signed, at the delay of the line
    xt_rise = np.asarray(result["xt_rise"])
    xt_fall = np.asarray(result["xt_fall"])
    assert xt_rise.min() == pytest.approx(-XT, rel=0.01)
    assert xt_fall.max() == pytest.approx(0.8 * XT, rel=0.01)
    assert abs(int(np.argmin(xt_rise)) - index(result["t0"] + DELAY)) <= 2

    assert result["dqs_rise"][-1] == pytest.approx(STROBE, abs=1e-6)
    assert result["dqs_fall"][-1] == pytest.approx(-STROBE, abs=1e-6)
    assert result["dqs_rise"][0] == pytest.approx(-STROBE, abs=1e-6)


@pytest.mark.parametrize("complement", [30e-12, -30e-12])
def test_strobe_timed_from_both_driver_inputs(complement):
    # the pair's edge is the mean of both inputs, so the step arrives half the complement's lag early
    plain = steps.extract(synthetic(), VDD)
    late = steps.extract(synthetic(complement=complement), VDD)
    for key in ("dqs_rise", "dqs_fall"):
        times = np.arange(len(plain[key])) * steps.STEP
        level = plain[key][-1] * 0.5
        first, second = (measure.crossings(times, np.asarray(r[key]), level, key == "dqs_rise")[0] for r in (plain, late))
        assert first - second == pytest.approx(complement / 2, abs=1e-12)


def test_missing_waveform_raises():
    table = synthetic()
    del table["v(b_dqs_c)"]
    with pytest.raises(ValueError, match="missing"):
        steps.extract(table, VDD)


def test_garbled_waveform_raises():
    table = synthetic()
    table["v(b_dq)"][100] = np.nan
    with pytest.raises(ValueError):
        steps.extract(table, VDD)
    table = synthetic()
    table["v(b_dq)"] = table["v(b_dq)"][:-5]
    with pytest.raises(ValueError):
        steps.extract(table, VDD)


def test_swapped_edge_raises():
    table = synthetic()
    table["v(dq_din)"] = VDD - table["v(dq_din)"]
    with pytest.raises(ValueError, match="crossing"):
        steps.extract(table, VDD)


def test_inverted_strobe_raises():
    table = synthetic()
    table["v(b_dqs_t)"], table["v(b_dqs_c)"] = table["v(b_dqs_c)"], table["v(b_dqs_t)"]
    with pytest.raises(ValueError, match="strobe"):
        steps.extract(table, VDD)


def test_unsettled_line_raises():
    with pytest.raises(ValueError, match="settled"):
        steps.extract(synthetic(tau=2e-9), VDD)


def test_crosstalk_left_standing_raises():
    table = synthetic()
    table["v(b_dq)"] = table["v(b_dq)"] + 0.01 * settle(table["time"], steps.event_time(0) + DELAY)
    with pytest.raises(ValueError, match="away from its level"):
        steps.extract(table, VDD)


def test_short_run_raises():
    table = synthetic()
    keep = table["time"] < steps.event_time(3) + steps.WINDOW / 2
    with pytest.raises(ValueError):
        steps.extract({key: value[keep] for key, value in table.items()}, VDD)


def test_bad_codes_raise(tmp_path):
    for codes in ((128, 50, 8), (50, -1, 8), (50, 50, 32), (50.0, 50, 8)):
        with pytest.raises(ValueError):
            steps.step_responses(tmp_path, "typical", *codes)


def test_deck_has_every_block():
    text = steps.deck("typical", 44, 55, 8, VDD)
    for pattern in ("predrv", "ser8_inv", "slice_pads", "channel_dq", "channel_dqs", " package",
                    "xb_rxfe b_dq b_vref tie1", " dqs_rx", " vref", " odt"):
        assert pattern in text
    # four driven lines of slice A, three idle drivers at slice B, the quiet neighbour held low
    assert text.count(" drv\n") == 4 + 3
    assert "rn2_low a_n2 0 50" in text
    assert text.startswith("* souva")


# superposition

def ideal(amplitude_rise=0.0, amplitude_fall=0.0, samples=600):
    dt = 5e-12
    lead = 40
    edge = lead + int(DELAY / dt)
    rise = np.full(samples, LOW)
    rise[edge:] = HIGH
    fall = np.full(samples, HIGH)
    fall[edge:] = LOW
    # crosstalk spans exactly one bit after the victim's own edge
    width = int(round(steps.UI / dt))
    xt_rise = np.zeros(samples)
    xt_rise[edge:edge + width] = -amplitude_rise
    xt_fall = np.zeros(samples)
    xt_fall[edge:edge + width] = amplitude_fall
    return {"dt": dt, "t0": lead * dt, "dq_rise": rise, "dq_fall": fall, "xt_rise": xt_rise,
            "xt_fall": xt_fall, "level_high": HIGH, "level_low": LOW, "samples": samples}


def test_superposition_rebuilds_nrz():
    stream = measure.prbs7(60, 0x7F)
    quiet = np.zeros(60, dtype=int)
    time, voltage = steps.superpose(ideal(), [stream, quiet, quiet])
    centres = DELAY + (np.arange(60) + 0.5) * steps.UI
    expected = np.where(stream == 1, HIGH, LOW)
    assert np.allclose(np.interp(centres, time, voltage), expected, atol=1e-9)


def test_eye_of_ideal_steps():
    eye = steps.estimate_eye(ideal())
    assert eye["eye_height"] == pytest.approx(HIGH - LOW, rel=1e-6)
    assert eye["eye_width_ui"] > 0.95
    assert eye["delay"] == pytest.approx(DELAY, abs=5e-12)


@pytest.mark.parametrize("rise, fall", [(0.02, 0.01), (0.01, 0.02)])
def test_eye_loses_worst_crosstalk(rise, fall):
    victim, first, second = (np.asarray(measure.prbs7(127 + 16, seed), dtype=int) for seed in steps.SEEDS)
    k = np.arange(8, victim.size - 8)
    rising = (first[k] > first[k - 1]).astype(int) + (second[k] > second[k - 1])
    falling = (first[k] < first[k - 1]).astype(int) + (second[k] < second[k - 1])
    worst_one = rising[victim[k] == 1].max()
    worst_zero = falling[victim[k] == 0].max()
    assert worst_one > 0 and worst_zero > 0
    eye = steps.estimate_eye(ideal(rise, fall))
    assert eye["eye_height"] == pytest.approx(HIGH - LOW - worst_one * rise - worst_zero * fall, abs=1e-6)


def test_superpose_rejects_garbled_steps():
    result = ideal()
    streams = [measure.prbs7(40, seed) for seed in steps.SEEDS]
    broken = dict(result, xt_rise=result["xt_rise"][:-3])
    with pytest.raises(ValueError):
        steps.superpose(broken, streams)
    broken = dict(result)
    broken["dq_fall"] = result["dq_fall"].copy()
    broken["dq_fall"][7] = np.nan
    with pytest.raises(ValueError):
        steps.superpose(broken, streams)
    with pytest.raises(ValueError):
        steps.superpose({key: value for key, value in result.items() if key != "level_high"}, streams)
    with pytest.raises(ValueError):
        steps.superpose(result, streams[:2])
