import numpy as np
import pytest

import measure

UI = 625e-12


def nrz(bits, t_first, ui=UI, high=0.2, low=0.0, edge=100e-12, step=5e-12, tail=2, late=()):
    """A waveform with linear edges centred on each bit boundary.

    Boundaries listed in late are moved 0.1 UI later."""
    time = np.arange(0.0, t_first + (len(bits) + tail) * ui, step)
    values = np.concatenate([[low], np.where(np.asarray(bits) == 1, high, low), [low]])
    level = np.full(time.size, low)
    for k in range(len(values) - 1):
        start = t_first + k * ui + (0.1 * ui if k in late else 0.0)
        ramp = np.clip((time - start + edge / 2) / edge, 0.0, 1.0)
        after = time >= start - edge / 2
        level[after] = values[k] + (values[k + 1] - values[k]) * ramp[after]
    return time, level


def test_prbs7_period_and_weight():
    bits = measure.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert not np.array_equal(measure.prbs7(127, 0x7F), measure.prbs7(127, 0x15))


def test_prbs7_zero_seed_fails():
    with pytest.raises(ValueError):
        measure.prbs7(10, 0)


def test_compare_finds_offset_and_errors():
    sent = measure.prbs7(200)
    received = sent[37:37 + 120].copy()
    received[[5, 60]] ^= 1
    errors, compared, offset = measure.compare(sent, received)
    assert (errors, compared, offset) == (2, 120, 37)


def test_compare_inverted_stream_is_all_errors():
    sent = measure.prbs7(200)
    errors, compared, _ = measure.compare(sent, 1 - sent[10:150])
    assert errors > compared // 3


def test_compare_guard_and_empty():
    sent = measure.prbs7(100)
    received = sent[20:80].copy()
    received[0] ^= 1
    assert measure.compare(sent, received, guard=1)[:2] == (0, 58)
    with pytest.raises(ValueError):
        measure.compare(sent, [])


def test_compare_at_a_locked_offset_counts_a_slip():
    sent = measure.prbs7(200)
    received = sent[37:37 + 120].copy()
    received[[5, 60]] ^= 1
    assert measure.compare_at(sent, received, 37) == (2, 120)
    # one bit early or late is about half wrong
    for slip in (36, 38):
        errors, compared = measure.compare_at(sent, received, slip)
        assert compared == 120 and errors > 40


def test_compare_at_a_negative_offset_skips_the_leading_bits():
    sent = measure.prbs7(100)
    received = np.concatenate([np.ones(4, dtype=np.int8), sent[:80]])
    assert measure.compare_at(sent, received, -4) == (0, 80)
    assert measure.compare_at(sent, received, -3)[0] > 20


def test_compare_at_fails_without_overlap_or_input():
    sent = measure.prbs7(100)
    with pytest.raises(ValueError):
        measure.compare_at(sent, sent[:60], 75)
    with pytest.raises(ValueError):
        measure.compare_at(sent, [], 0)
    with pytest.raises(ValueError):
        measure.compare_at([], sent, 0)


def test_eye_of_clean_nrz():
    bits = measure.prbs7(64)
    time, volts = nrz(bits, 1e-9, edge=125e-12)
    height, width, phase = measure.eye(time, volts, bits, 1e-9, UI, 0.1)
    assert height == pytest.approx(0.2, abs=0.005)
    # edges centred on the boundaries cross the threshold there, so the eye is a whole UI wide
    assert width == pytest.approx(1.0, abs=1 / 64)
    assert 0.3 < phase < 0.7


def test_eye_width_loses_the_jitter():
    bits = measure.prbs7(64)
    late = {k for k in range(1, 64) if bits[k] != bits[k - 1]}
    late = set(sorted(late)[::2])
    time, volts = nrz(bits, 1e-9, late=late)
    _, width, _ = measure.eye(time, volts, bits, 1e-9, UI, 0.1)
    assert width == pytest.approx(0.9, abs=2 / 64)


def test_eye_height_scales_and_sees_a_shifted_threshold():
    bits = measure.prbs7(64)
    time, volts = nrz(bits, 1e-9, high=0.1)
    height, width, _ = measure.eye(time, volts, bits, 1e-9, UI, 0.05)
    assert height == pytest.approx(0.1, abs=0.005)
    # a threshold above the ones leaves no width, so no sampling point and no height
    height, width, _ = measure.eye(time, volts, bits, 1e-9, UI, 0.15)
    assert width == 0.0 and height == 0.0


def test_eye_height_is_taken_at_the_middle_of_the_width():
    bits = measure.prbs7(64)
    time, volts = nrz(bits, 1e-9)
    # ones sag by 50 mV over the middle fifth of every bit, so the largest
    # opening lies off the middle while the width stays whole
    phase = ((time - 1e-9) / UI) % 1.0
    sag = (np.abs(phase - 0.5) < 0.1) & (volts > 0.1)
    height, width, middle = measure.eye(time, volts - 0.05 * sag, bits, 1e-9, UI, 0.1)
    assert width == pytest.approx(1.0, abs=1 / 64)
    assert middle == pytest.approx(0.5, abs=1 / 64)
    assert height == pytest.approx(0.15, abs=0.005)
    # the same sag early in the bit moves neither the middle nor the height there
    sag = (np.abs(phase - 0.2) < 0.1) & (volts > 0.1)
    height, _, _ = measure.eye(time, volts - 0.05 * sag, bits, 1e-9, UI, 0.1)
    assert height == pytest.approx(0.2, abs=0.005)


def test_eye_with_wrong_start_is_closed():
    bits = measure.prbs7(64)
    time, volts = nrz(bits, 1e-9)
    # bits placed one UI late: the eye must close, not look open
    height, width, _ = measure.eye(time, volts, bits[:-2], 1e-9 + UI, UI, 0.1)
    assert width == 0.0 and height == 0.0


def test_eye_inverted_waveform_is_closed():
    bits = measure.prbs7(64)
    time, volts = nrz(bits, 1e-9)
    height, width, _ = measure.eye(time, 0.2 - volts, bits, 1e-9, UI, 0.1)
    assert (height, width) == (0.0, 0.0)


def test_eye_picks_worst_bit_in_either_order():
    bits = np.array([0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 0, 1] * 2)
    for low_one in (3, 12):
        time, volts = nrz(bits, 1e-9)
        centre = 1e-9 + (low_one + 0.5) * UI
        volts = volts - 0.05 * (np.abs(time - centre) < UI / 2)
        height, _, _ = measure.eye(time, volts, bits, 1e-9, UI, 0.1, margin=0)
        assert height == pytest.approx(0.15, abs=0.005)


def test_eye_rejects_short_or_outside_input():
    bits = measure.prbs7(64)
    time, volts = nrz(bits, 1e-9)
    with pytest.raises(ValueError):
        measure.eye(time, volts, bits[:3], 1e-9, UI, 0.1)
    with pytest.raises(ValueError):
        measure.eye(time, volts, bits, 1e-9 + 10 * UI, UI, 0.1)
    with pytest.raises(ValueError):
        measure.eye(time, volts, np.ones(64, dtype=int), 1e-9, UI, 0.1)


def test_energy_of_constant_and_sign():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full(time.size, -1e-3)
    assert measure.energy(time, [(1.2, current)], 0, 10e-9) == pytest.approx(12e-12)
    # a source that sinks current gives energy back, so the sum drops
    both = [(1.2, current), (0.4, np.full(time.size, 1e-3))]
    assert measure.energy(time, both, 0, 10e-9) == pytest.approx(8e-12)
    half = measure.energy(time, [(1.2, current)], 0, 5e-9)
    assert half == pytest.approx(6e-12)


def test_energy_window_outside_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        measure.energy(time, [(1.2, np.zeros(11))], 5e-9, 20e-9)
    with pytest.raises(ValueError):
        measure.energy(time, [(1.2, np.zeros(11))], 5e-9, 5e-9)


def test_sample_bytes_and_crossings():
    time = np.linspace(0, 20e-9, 2001)
    rclk = 1.2 * ((time % 5e-9) > 2.5e-9)
    rxd = [np.full(time.size, 1.2 * (k % 2)) for k in range(8)]
    words = measure.sample_bytes(time, rxd, rclk, 0.6, 1e-9)
    assert len(words) == 4
    assert len(measure.sample_bytes(time, rxd, rclk, 0.6, 1e-9, after=8e-9)) == 2
    assert words[0] == [0, 1, 0, 1, 0, 1, 0, 1]
    rising = measure.crossings(time, rclk, 0.6)
    falling = measure.crossings(time, rclk, 0.6, rising=False)
    assert rising[0] == pytest.approx(2.5e-9, abs=20e-12)
    assert falling[0] == pytest.approx(5e-9, abs=20e-12)
    with pytest.raises(ValueError):
        measure.sample_bytes(time, rxd[:7], rclk, 0.6, 1e-9)
    with pytest.raises(ValueError):
        measure.sample_bytes(time, rxd, np.zeros(time.size), 0.6, 1e-9)


def test_read_table_rejects_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 1\n1e-9 2\n")
    table = measure.read_table(good)
    assert table["v(a)"][1] == 2
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(a)\n0 1 3\n")
    with pytest.raises(ValueError):
        measure.read_table(bad)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        measure.read_table(empty)
    with pytest.raises(OSError):
        measure.read_table(tmp_path / "missing.txt")


def pulse(rise, fall, start=1e-9, width=2e-9, high=0.2):
    """0 to high with a linear rise of rise seconds, then back with a fall of fall seconds."""
    time = np.arange(0.0, 6e-9, 1e-12)
    up = np.clip((time - start) / rise, 0.0, 1.0)
    down = np.clip((time - start - width) / fall, 0.0, 1.0)
    return time, high * (up - down)


def test_edge_time_known_answer_each_way():
    time, wave = pulse(100e-12, 40e-12)
    assert measure.edge_time(time, wave, 0.0, 0.2, True, 0.0) == pytest.approx(60e-12, abs=1e-12)
    assert measure.edge_time(time, wave, 0.0, 0.2, False, 0.0) == pytest.approx(24e-12, abs=1e-12)
    # the other way round, so that a swapped edge cannot pass
    time, wave = pulse(40e-12, 100e-12)
    assert measure.edge_time(time, wave, 0.0, 0.2, True, 0.0) == pytest.approx(24e-12, abs=1e-12)
    assert measure.edge_time(time, wave, 0.0, 0.2, False, 0.0) == pytest.approx(60e-12, abs=1e-12)


def test_edge_time_takes_the_first_edge_after_the_time_given():
    time, first = pulse(100e-12, 100e-12, start=0.5e-9, width=1e-9)
    _, second = pulse(40e-12, 40e-12, start=3e-9, width=1e-9)
    wave = first + second
    assert measure.edge_time(time, wave, 0.0, 0.2, True, 2e-9) == pytest.approx(24e-12, abs=1e-12)


def test_edge_time_fails_without_an_edge_or_a_swing():
    time, wave = pulse(100e-12, 40e-12)
    with pytest.raises(ValueError):
        measure.edge_time(time, wave, 0.0, 0.2, True, 4e-9)
    with pytest.raises(ValueError):
        measure.edge_time(time, wave, 0.2, 0.2, True, 0.0)
    # a pulse that stops at half its swing never completes the edge
    with pytest.raises(ValueError):
        measure.edge_time(time, wave / 2, 0.0, 0.2, True, 0.0)


def test_edge_offsets_known_answer():
    edges = [1e-9, 6e-9, 11e-9]
    offsets = measure.edge_offsets([0.5e-9, 2.2e-9, 6.0e-9 + 1e-12, 14e-9], edges)
    assert offsets == pytest.approx([1.2e-9, 1e-12, 3e-9])


def test_edge_offsets_refuses_edges_out_of_order():
    with pytest.raises(ValueError):
        measure.edge_offsets([2e-9], [6e-9, 1e-9])
    with pytest.raises(ValueError):
        measure.edge_offsets([2e-9], [])


def test_change_offsets_sees_both_directions():
    time = np.arange(0, 20e-9, 1e-12)
    signal = np.where((time > 3.7e-9) & (time < 9.2e-9), 1.0, 0.0)
    offsets = measure.change_offsets(time, signal, 0.5, [1e-9, 6e-9, 11e-9])
    assert offsets == pytest.approx([2.7e-9, 3.2e-9], abs=2e-12)
