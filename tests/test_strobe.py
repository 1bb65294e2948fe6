import numpy as np
import pytest

import strobe

PS = 1e-12


def linear(base=(1400, 1900), step=(10, 18), offset=(4, -6)):
    """Rise and fall tables in seconds: base + code * step, fall offset from rise."""
    rise = [[(base[b] + code * step[b]) * PS for code in range(128)] for b in (0, 1)]
    fall = [[value + offset[b] * PS for value in rise[b]] for b in (0, 1)]
    return rise, fall


def test_linear_table():
    result = strobe.figures(*linear())
    assert result["nonmonotonic_steps"] == 0
    assert result["step_full"] == pytest.approx(10 * PS)
    assert result["step_half"] == pytest.approx(18 * PS)
    assert result["range_full"] == pytest.approx(1270 * PS)
    assert result["range_half"] == pytest.approx(2286 * PS)
    assert result["rise_fall_max"] == pytest.approx([4 * PS, 6 * PS])


def test_bands_in_both_orders():
    rise, fall = linear()
    swapped = strobe.figures(rise[::-1], fall[::-1])
    assert swapped["step_full"] == pytest.approx(18 * PS)
    assert swapped["step_half"] == pytest.approx(10 * PS)
    assert swapped["range_full"] == pytest.approx(2286 * PS)
    assert swapped["rise_fall_max"] == pytest.approx([6 * PS, 4 * PS])


def test_rise_and_fall_swapped():
    rise, fall = linear()
    fall[1][127] -= 300 * PS
    for first, second in ((rise, fall), (fall, rise)):
        result = strobe.figures(first, second)
        assert result["range_half"] == pytest.approx(1986 * PS)
        assert result["range_full"] == pytest.approx(1270 * PS)
        assert result["rise_fall_max"][1] == pytest.approx(306 * PS)


@pytest.mark.parametrize("code", [1, 126])
@pytest.mark.parametrize("edge", [0, 1])
def test_step_of_known_size(code, edge):
    tables = list(linear())
    for later in range(code, 128):
        tables[edge][0][later] += 25 * PS
    result = strobe.figures(*tables)
    assert result["step_full"] == pytest.approx(35 * PS)
    assert result["step_half"] == pytest.approx(18 * PS)


def test_non_monotonic_steps_are_counted():
    rise, fall = linear()
    rise[0][50] -= 15 * PS
    fall[1][90] = fall[1][89]
    result = strobe.figures(rise, fall)
    assert result["nonmonotonic_steps"] == 2
    assert result["step_full"] == pytest.approx(25 * PS)


@pytest.mark.parametrize("damage", ["short", "band", "nan"])
def test_garbled_table_fails(damage):
    rise, fall = linear()
    if damage == "short":
        del fall[0][64]
    elif damage == "band":
        rise = rise[:1]
    else:
        rise[1][3] = float("nan")
    with pytest.raises(ValueError):
        strobe.figures(rise, fall)


def test_edges_pair_in_order_past_one_period():
    starts = np.array([1.0, 2.0, 3.0]) * 1e-9
    ends = np.array([0.5, 3.3, 4.3, 5.4]) * 1e-9
    assert strobe.pair_edges(starts, ends, 3) == pytest.approx(np.array([2.3, 2.3, 2.4]) * 1e-9)
    with pytest.raises(RuntimeError):
        strobe.pair_edges(starts, ends[:2], 3)


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert strobe.crossings(time, values, 0.25, True) == pytest.approx([0.25])
    assert strobe.crossings(time, values, 0.25, False) == pytest.approx([2.75])


def cells(skip=None):
    lines = [".subckt dly in out band", "XMP1 s1 in vdd vdd sg13_lv_pmos w=2.4u l=0.13u"]
    lines += [f"XCU{k} s{1 + 2 * (k // 16)} m{k} cap_cmim w=2u l=2u" for k in range(128) if k != skip]
    return "\n".join(lines + [".ends dly", ".subckt clkbuf a b", "XCU500 s99 m cap_cmim w=1u l=1u", ".ends"])


def test_plates_idle_at_their_node_level():
    plates = strobe.plate_levels(cells(), 1.2)
    assert plates["m0"] == pytest.approx(1.2)
    assert plates["m16"] == pytest.approx(1.2)
    assert len(plates) == 128
    even = cells().replace("s1 m0 ", "s2 m0 ")
    assert strobe.plate_levels(even, 1.2)["m0"] == 0.0
    with pytest.raises(ValueError):
        strobe.plate_levels("* no delay line\n", 1.2)


def test_units_read_from_the_netlist():
    nodes, order = strobe.dly_units(cells())
    assert nodes[0] == "s1" and nodes[127] == "s15"
    assert order == [f"s{n}" for n in range(1, 16, 2)]


@pytest.mark.parametrize("text", [cells(skip=77), "* no delay line\n"])
def test_missing_units_fail(text):
    with pytest.raises(ValueError):
        strobe.dly_units(text)


def test_waveform_file_checked(tmp_path):
    with pytest.raises(RuntimeError):
        strobe.read_waves(tmp_path / "absent.txt", ["v(in)"])
    path = tmp_path / "short.txt"
    path.write_text("time v(in)\n" + "\n".join(f"{i}e-12 0.1" for i in range(20)))
    with pytest.raises(RuntimeError):
        strobe.read_waves(path, ["v(in)", "v(clk_r)"])
    assert strobe.read_waves(path, ["v(in)"])["v(in)"].size == 20


def test_unit_switches_in_the_low_phase_of_its_node():
    nodes, order = strobe.dly_units(cells())
    delay = {node: 100 * PS * (i + 1) for i, node in enumerate(order)}
    path = {0: {"nodes": delay}, 127: {"nodes": {node: 2 * value for node, value in delay.items()}}}
    times = strobe.switch_times(0, 0, 127, path, nodes, order)
    period = strobe.PERIOD[0]
    # unit 0 on s1 with nothing on yet, unit 15 on s1 with 15 of its node's 16 units on
    assert times[0] == pytest.approx(strobe.SWITCH_PHASE * period + 100 * PS - strobe.CODE_EDGE / 2)
    assert times[15] == pytest.approx(strobe.SWITCH_PHASE * period + (100 + 100 * 15 / 16) * PS - strobe.CODE_EDGE / 2)

