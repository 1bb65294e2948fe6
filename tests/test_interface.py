import numpy as np
import pytest

import interface
import stimulus

VDD = 1.2
UI = interface.UI
STEP = 5e-12


def serial(first, data, strobe, stop):
    """dq and dqs as ser8 sends them: one level a slot from first, low before and after."""
    time = np.arange(0, stop, STEP)
    slot = np.floor((time - first) / UI).astype(int)
    inside = (slot >= 0) & (slot < len(data))
    index = np.clip(slot, 0, len(data) - 1)
    dq = np.where(inside, np.asarray(data)[index], 0) * VDD
    dqs = np.where(inside, np.asarray(strobe)[index], 0) * VDD
    return time, dq.astype(float), dqs.astype(float)


def test_serial_bits_known_answer():
    data, strobe = interface.expected_bits(2)
    time, dq, dqs = serial(7.3e-9, data, strobe, 30e-9)
    first, got_dq, got_dqs = interface.serial_bits(time, dq, dqs, VDD / 2, 5e-9, 16)
    assert first == pytest.approx(7.3e-9, abs=STEP)
    assert list(got_dq) == data
    assert list(got_dqs) == strobe
    assert interface.bit_errors(data, got_dq) == 0


def test_serial_bits_at_twice_the_slot_reads_wrong_bits():
    data, strobe = interface.expected_bits(2)
    time, dq, dqs = serial(7.3e-9, data, strobe, 30e-9)
    _, got_dq, got_dqs = interface.serial_bits(time, dq, dqs, VDD / 2, 5e-9, 16, ui=2 * UI)
    assert interface.bit_errors(strobe, got_dqs) > 0


def test_serial_bits_with_swapped_lines_reads_wrong_bits():
    data, strobe = interface.expected_bits(2)
    time, dq, dqs = serial(7.3e-9, data, strobe, 30e-9)
    _, got, _ = interface.serial_bits(time, dqs, dq, VDD / 2, 5e-9, 16)
    assert interface.bit_errors(data, got) > 0


def test_serial_bits_refuses_a_missing_strobe_or_a_short_run():
    data, strobe = interface.expected_bits(2)
    time, dq, dqs = serial(7.3e-9, data, strobe, 30e-9)
    with pytest.raises(RuntimeError, match="strobe rise"):
        interface.serial_bits(time, dq, 0 * dqs, VDD / 2, 5e-9, 16)
    with pytest.raises(RuntimeError, match="ends before"):
        interface.serial_bits(time[time < 15e-9], dq[time < 15e-9], dqs[time < 15e-9], VDD / 2, 5e-9, 16)


def test_bit_errors_counts_and_refuses_unequal_lengths():
    assert interface.bit_errors([1, 0, 1, 1], [1, 1, 0, 1]) == 2
    with pytest.raises(ValueError):
        interface.bit_errors([1, 0, 1], [1, 0])
    with pytest.raises(ValueError):
        interface.bit_errors([], [])


def step_signal(time, changes):
    """A logic level that toggles at each change time, with 60 ps edges."""
    level = np.zeros_like(time)
    for k, at in enumerate(changes):
        level += (-1) ** k * np.clip((time - at) / 60e-12 + 0.5, 0, 1)
    return VDD * level


def test_change_window_known_answer_in_both_orders():
    time = np.arange(0, 40e-9, STEP)
    edges = np.array([3e-9, 8e-9, 13e-9, 18e-9, 23e-9, 28e-9])
    early = step_signal(time, [8e-9 + 0.7e-9, 13e-9 + 0.7e-9])
    late = step_signal(time, [18e-9 + 1.2e-9, 23e-9 + 1.2e-9])
    for names in (["a", "b"], ["b", "a"]):
        table = {"a": early, "b": late}
        low, high = interface.change_window(time, table, names, VDD / 2, edges)
        assert low == pytest.approx(0.7e-9, abs=2 * STEP)
        assert high == pytest.approx(1.2e-9, abs=2 * STEP)


def test_change_window_refuses_a_still_input():
    time = np.arange(0, 40e-9, STEP)
    edges = np.array([3e-9, 8e-9])
    with pytest.raises(RuntimeError):
        interface.change_window(time, {"a": 0 * time}, ["a"], VDD / 2, edges)


def test_gate_slip_sign_and_size():
    time = np.arange(0, 40e-9, STEP)
    half = interface.CK800 / 2
    reference = VDD - step_signal(time, [20e-9])
    later = VDD - step_signal(time, [20e-9 + 2 * half + 30e-12])
    assert interface.gate_slip(time, later, reference, VDD / 2, 10e-9, half, rising=False) == 2
    assert interface.gate_slip(time, reference, later, VDD / 2, 10e-9, half, rising=False) == -2
    assert interface.gate_slip(time, reference, reference, VDD / 2, 10e-9, half, rising=False) == 0
    with pytest.raises(RuntimeError):
        interface.gate_slip(time, reference, reference, VDD / 2, 30e-9, half, rising=False)


def test_levels_follow_the_transfer():
    plan = interface.levels(3)
    last = interface.FIRST_WORD + 3
    assert plan["tx_en"][interface.TX_ON_WORD - 1] == 0
    assert all(plan["tx_en"][k] for k in range(interface.TX_ON_WORD, last + 2))
    assert plan["tx_en"][last + 2] == 0
    assert [plan["dqs_en"][k] for k in range(len(plan["dqs_en"]))].count(1) == 3
    assert plan["dqs_en"][interface.FIRST_WORD] == 1 and plan["dqs_en"][last] == 0
    assert plan["gate_en"][interface.GATE_WORD] == 1 and plan["gate_en"][last] == 0
    byte = interface.data_bytes(3)[1]
    assert [plan[f"d{i}"][interface.FIRST_WORD + 1] for i in range(8)] == interface.bits(byte, 8)


def test_every_bit_changes_between_bytes():
    values = interface.data_bytes()
    for i in range(8):
        column = [byte >> i & 1 for byte in values]
        assert any(a != b for a, b in zip(column, column[1:])), f"bit {i} never changes"


def test_flop_inputs_change_half_a_word_before_their_edge():
    plan = interface.levels(2)
    edges = 4e-9 + interface.WORD * np.arange(4)
    waves = interface.flop_inputs(plan, edges, VDD)
    first = waves["d_tx_en"].points[1][0]
    assert first == pytest.approx(edges[interface.TX_ON_WORD] - interface.WORD / 2)
    assert set(waves) == {f"d_{port}" for port in interface.LOGIC_OUTPUTS}


def test_instance_connects_by_name_and_refuses_a_missing_port():
    line = interface.instance("xa", "cell", ["b", "a"], {"a": "n1", "b": "n2"})
    assert line == "xa n2 n1 cell"
    with pytest.raises(ValueError, match="without a net"):
        interface.instance("xa", "cell", ["a", "c"], {"a": "n1"})


def test_subckt_ports_reads_continuations():
    text = ".subckt thing a b\n+ c d\nx1 a b res\n.ends\n"
    assert interface.subckt_ports(text, "thing") == ["a", "b", "c", "d"]
    with pytest.raises(ValueError):
        interface.subckt_ports(text, "other")


def test_reference_gate_launches_at_the_lane_time():
    plan = interface.levels(2)
    edges = 4e-9 + interface.WORD * np.arange(4)
    wave = interface.reference_gate(plan, edges, VDD)
    assert wave.points[1][0] == pytest.approx(edges[interface.GATE_WORD] + stimulus.LAUNCH)
