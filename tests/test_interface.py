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


def test_reference_gate_launches_at_the_lane_time():
    plan = interface.levels(2)
    edges = 4e-9 + interface.WORD * np.arange(4)
    wave = interface.reference_gate(plan, edges, VDD)
    assert wave.points[1][0] == pytest.approx(edges[interface.GATE_WORD] + stimulus.LAUNCH)


def result(errors=0, slip=0, early=0.5e-9, late=0.7e-9, gate_early=0.6e-9, gate_late=0.65e-9):
    return {"bit_errors": errors, "strobe_errors": 0, "gate_slip": slip, "change_early": early,
            "change_late": late, "gate_en_early": gate_early, "gate_en_late": gate_late}


def test_bisect_finds_a_known_edge_either_way():
    for edge, start, stop in ((2.37e-9, 1.8e-9, 2.8e-9), (-2.03e-9, -1.6e-9, -2.8e-9)):
        probes = []

        def probe(offset, edge=edge, start=start):
            probes.append(offset)
            inside = offset < edge if start < edge else offset > edge
            return dict(result(errors=0 if inside else 3), at=offset)

        found = interface.bisect(probe, start, stop, 20e-12)
        assert found["at"] == pytest.approx(edge, abs=20e-12)
        assert (found["at"] < edge) == (start < edge)
        assert len(probes) < 10


def test_bisect_refuses_an_interval_without_its_edge():
    with pytest.raises(RuntimeError):
        interface.bisect(lambda offset: result(), 1.8e-9, 2.8e-9, 20e-12)
    with pytest.raises(RuntimeError):
        interface.bisect(lambda offset: result(slip=2), 1.8e-9, 2.8e-9, 20e-12)


def test_pin_edge_takes_the_worse_input_each_side():
    assert interface.pin_edge(result(late=0.7e-9, gate_late=0.9e-9), "late") == pytest.approx(0.9e-9)
    assert interface.pin_edge(result(late=0.9e-9, gate_late=0.7e-9), "late") == pytest.approx(0.9e-9)
    assert interface.pin_edge(result(early=2.9e-9, gate_early=3.1e-9), "early") == pytest.approx(2.9e-9 - interface.WORD)
    assert interface.pin_edge(result(early=3.1e-9, gate_early=2.9e-9), "early") == pytest.approx(2.9e-9 - interface.WORD)


def test_margins_against_the_window_in_both_orders():
    window = (-1.8e-9, 2.0e-9)
    spare = interface.margins(result(early=0.5e-9, late=1.04e-9, gate_early=0.6e-9, gate_late=1.1e-9), window)
    assert spare["setup"] == pytest.approx(0.9e-9)
    assert spare["hold"] == pytest.approx(2.3e-9)
    spare = interface.margins(result(early=0.6e-9, late=1.1e-9, gate_early=0.5e-9, gate_late=1.04e-9), window)
    assert spare["setup"] == pytest.approx(0.9e-9)
    assert spare["hold"] == pytest.approx(2.3e-9)


def test_sdc_window_known_answer_and_refusals():
    text = "set clk_period 5.0\nset window_early -1.8\nset window_late 2.0\n"
    assert interface.sdc_window(text) == (pytest.approx(-1.8e-9), pytest.approx(2.0e-9))
    with pytest.raises(ValueError):
        interface.sdc_window("set window_early -1.8\n")
    with pytest.raises(ValueError):
        interface.sdc_window(text + "set window_late 2.1\n")
    with pytest.raises(ValueError):
        interface.sdc_window("set window_early -1.8\nset window_late two\n")
    with pytest.raises(ValueError):
        interface.sdc_window("set window_early 0.5\nset window_late 2.0\n")


def test_the_project_constraints_hold_a_window():
    early, late = interface.sdc_window(interface.CONSTRAINTS.read_text())
    assert early < 0 < late


def test_alternate_gives_late_then_early_words():
    offset = interface.alternate(-1.8e-9, 2.0e-9)
    assert [offset(k) for k in range(4)] == [2.0e-9, -1.8e-9, 2.0e-9, -1.8e-9]


def test_buffered_sources_follow_the_offsets():
    plan = interface.levels(2)
    edges = 4e-9 + interface.WORD * np.arange(len(plan["tx_en"]) + 1)
    waves = interface.buffered(plan, edges, interface.alternate(-1.8e-9, 2.0e-9), VDD)
    assert set(waves) == {f"src_{port}" for port in interface.LOGIC_OUTPUTS} | {"src_gate_en_ref"}
    # tx_en rises for word 1, which changes early, before its own edge
    assert waves["src_tx_en"].points[1][0] == pytest.approx(edges[interface.TX_ON_WORD] - 1.8e-9)
    assert waves["src_dqs_en"].points[1][0] == pytest.approx(edges[interface.FIRST_WORD] + 2.0e-9)
    assert waves["src_gate_en_ref"].points[1][0] == pytest.approx(edges[interface.GATE_WORD] + stimulus.LAUNCH)
