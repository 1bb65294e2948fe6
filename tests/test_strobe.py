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
    path.write_text("time v(in)\n" + "\n".join(f"{i}e-12 {'nan' if i == 7 else 0.1}" for i in range(20)))
    with pytest.raises(RuntimeError):
        strobe.read_waves(path, ["v(in)"])


def test_unit_switches_in_the_low_phase_of_its_node():
    nodes, order = strobe.dly_units(cells())
    delay = {node: 100 * PS * (i + 1) for i, node in enumerate(order)}
    path = {0: {"nodes": delay}, 127: {"nodes": {node: 2 * value for node, value in delay.items()}}}
    times = strobe.switch_times(0, 0, 127, path, nodes, order)
    period = strobe.PERIOD[0]
    # unit 0 on s1 with nothing on yet, unit 15 on s1 with 15 of its node's 16 units on
    assert times[0] == pytest.approx(strobe.SWITCH_PHASE * period + 100 * PS - strobe.CODE_EDGE / 2)
    assert times[15] == pytest.approx(strobe.SWITCH_PHASE * period + (100 + 100 * 15 / 16) * PS - strobe.CODE_EDGE / 2)



def wave(time, rises, falls, high, idle_high=False, edge=20 * PS):
    """Linear ramps centred on the given crossing times, between 0 and high."""
    level = high if idle_high else 0.0
    points = [(time[0], level)]
    for t, new in sorted([(t, high) for t in rises] + [(t, 0.0) for t in falls]):
        points += [(t - edge / 2, level), (t + edge / 2, new)]
        level = new
    points.append((time[-1], level))
    return np.interp(time, *zip(*points))


# settled path delays (ps) at codes 0 and 127, rise unequal to fall
PATH = {"to_rx": {0: {"rise": 150, "fall": 162}, 127: {"rise": 151, "fall": 163}},
        "to_gate": {0: {"rise": 310, "fall": 345}, 127: {"rise": 318, "fall": 352}},
        "to_clock": {0: {"rise": 720, "fall": 765}, 127: {"rise": 2960, "fall": 3075}},
        "nodes": {0: {"s1": 40, "s2": 95}, 127: {"s1": 130, "s2": 260}}}
# the periods before START_PERIODS run this much off their settled delays (ps)
SETTLING = {"to_rx": 10, "to_gate": 25, "to_clock": -30, "nodes": 20}


def swapped(delays):
    return {code: {"rise": edges["fall"], "fall": edges["rise"]} for code, edges in delays.items()}


def path_waves(delays=PATH, band=0, vdd=1.2, vddq=0.4, skip=(), extra=None):
    """Probes of a path run and its start times.

    skip holds (signal, code, period) of pulses to leave out, extra maps
    (delay, code, period) to picoseconds added to that period's delay."""
    extra = extra or {}
    period = strobe.PERIOD[band]
    block = strobe.PERIODS * period + strobe.PAUSE[band]
    starts = (8e-9, 8e-9 + block)
    time = np.arange(0.0, starts[1] + block, 2 * PS)
    edges = {name: ([], []) for name in ("pads", "rx", "gated", "clk_r", "s1", "s2")}

    def add(name, code, k, rise, fall):
        if (name, code, k) not in skip:
            edges[name][0].append(rise)
            edges[name][1].append(fall)

    for code, start in zip((0, 127), starts):
        for k in range(strobe.PERIODS):
            settling = k < strobe.START_PERIODS

            def delay(kind, key):
                return (delays[kind][code][key] + settling * SETTLING[kind] + extra.get((kind, code, k), 0)) * PS

            pad = start + k * period
            gated = (pad + delay("to_gate", "rise"), pad + period / 2 + delay("to_gate", "fall"))
            add("pads", code, k, pad, pad + period / 2)
            add("rx", code, k, pad + delay("to_rx", "rise"), pad + period / 2 + delay("to_rx", "fall"))
            add("gated", code, k, *gated)
            add("clk_r", code, k, gated[0] + delay("to_clock", "rise"), gated[1] + delay("to_clock", "fall"))
            # s1 inverts the strobe and s2 follows it
            add("s1", code, k, gated[1] + delay("nodes", "s1"), gated[0] + delay("nodes", "s1"))
            add("s2", code, k, gated[0] + delay("nodes", "s2"), gated[1] + delay("nodes", "s2"))

    true = wave(time, *edges["pads"], vddq)
    waves = {"time": time, "v(dqs_t)": true, "v(dqs_c)": vddq - true, "v(rx_out)": wave(time, *edges["rx"], vdd),
             "v(gated)": wave(time, *edges["gated"], vdd), "v(clk_r)": wave(time, *edges["clk_r"], vdd),
             "v(xdly.s1)": wave(time, *edges["s1"], vdd, idle_high=True),
             "v(xdly.s2)": wave(time, *edges["s2"], vdd)}
    return waves, starts


@pytest.mark.parametrize("order", ["rise_first", "fall_first"])
def test_path_known_delays_per_edge_code_and_node(order):
    delays = dict(PATH)
    if order == "fall_first":
        for key in ("to_rx", "to_gate", "to_clock"):
            delays[key] = swapped(PATH[key])
    waves, starts = path_waves(delays)
    result = strobe.measure_path(waves, 0, 1.2, starts, ["s1", "s2"])
    for code in (0, 127):
        for edge in ("rise", "fall"):
            for key in ("to_rx", "to_gate", "to_clock"):
                assert result[code][edge][key] == pytest.approx(delays[key][code][edge] * PS, abs=0.05 * PS)
        for node in ("s1", "s2"):
            assert result[code]["nodes"][node] == pytest.approx(PATH["nodes"][code][node] * PS, abs=0.05 * PS)


def test_path_half_band():
    waves, starts = path_waves(band=1)
    result = strobe.measure_path(waves, 1, 1.2, starts, ["s1", "s2"])
    assert result[127]["fall"]["to_clock"] == pytest.approx(3075 * PS, abs=0.05 * PS)
    assert result[0]["rise"]["to_gate"] == pytest.approx(310 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("skip", [
    {("gated", 127, k) for k in range(strobe.PERIODS)},
    {("clk_r", 0, strobe.PERIODS - 1)},
    {("pads", 0, k) for k in range(strobe.PERIODS)},
    {("rx", 0, strobe.PERIODS - 1)},
    {("s2", 127, strobe.PERIODS - 1)},
])
def test_path_missing_edges_fail(skip):
    waves, starts = path_waves(skip=skip)
    with pytest.raises(RuntimeError):
        strobe.measure_path(waves, 0, 1.2, starts, ["s1", "s2"])


def test_path_missing_probe_fails():
    waves, starts = path_waves()
    del waves["v(xdly.s2)"]
    with pytest.raises(KeyError):
        strobe.measure_path(waves, 0, 1.2, starts, ["s1", "s2"])


def test_path_unsettled_strobe_fails():
    waves, starts = path_waves(extra={("to_gate", 0, strobe.PERIODS - 1): 8})
    with pytest.raises(RuntimeError):
        strobe.measure_path(waves, 0, 1.2, starts, ["s1", "s2"])
    waves, starts = path_waves(extra={("to_clock", 127, strobe.PERIODS - 1): -8})
    with pytest.raises(RuntimeError):
        strobe.measure_path(waves, 0, 1.2, starts, ["s1", "s2"])


def line_delays(first, last, order="fall_first"):
    """Made-up sweep delays (s): rise and fall apart by 31 to 38 ps at every code."""
    codes = np.arange(first, last)
    early, late = (1462 + 9 * (codes - first)) * PS, (1500 + 10 * (codes - first)) * PS
    return {"rise": late, "fall": early} if order == "fall_first" else {"rise": early, "fall": late}


def sweep_waves(delays, band=0, first=60, last=68, vdd=1.2, moving=None):
    """Probes of a sweep run: warm-up periods 700 ps (rise) and 650 ps (fall), then one code a period.

    Every unit's node rests at its rail, except for a pulse on s2 moving after the origin."""
    period = strobe.PERIOD[band]
    origin = 1e-9 + strobe.WARMUP * period
    total = strobe.WARMUP + last - first
    rises = origin + (np.arange(total) - strobe.WARMUP) * period
    falls = rises + period / 2
    warmup = np.full(strobe.WARMUP, 1.0)
    clock_rises = rises + np.concatenate([warmup * 700 * PS, delays["rise"]])
    clock_falls = falls + np.concatenate([warmup * 650 * PS, delays["fall"]])
    time = np.arange(0.0, origin + (last - first + 2) * period + 2e-9, 2 * PS)
    waves = {"time": time, "v(in)": wave(time, rises, falls, vdd),
             "v(clk_r)": wave(time, clock_rises, clock_falls, vdd),
             "v(xdly.s1)": np.full(time.size, vdd), "v(xdly.s2)": np.zeros(time.size)}
    if moving is not None:
        waves["v(xdly.s2)"] = wave(time, [origin + moving - 50 * PS], [origin + moving + 150 * PS], vdd)
    units = {code: "s1" if code % 2 else "s2" for code in range(128)}
    times = {code: 0.9e-9 for code in range(first, last - 1)}
    return waves, origin, times, units


@pytest.mark.parametrize("order", ["fall_first", "rise_first"])
@pytest.mark.parametrize("band", [0, 1])
def test_sweep_known_delay_of_each_code_and_edge(order, band):
    delays = line_delays(60, 68, order)
    waves, origin, times, units = sweep_waves(delays, band)
    result = strobe.measure_sweep(waves, band, 1.2, 60, 68, origin, times, units)
    for edge in ("rise", "fall"):
        assert len(result[edge]) == 8
        assert result[edge] == pytest.approx(delays[edge], abs=0.05 * PS)


def test_sweep_missing_clock_edge_fails():
    delays = line_delays(60, 68)
    waves, origin, times, units = sweep_waves(delays)
    time = waves["time"]
    # the last clk_r pulse never comes
    waves["v(clk_r)"][time > origin + 7 * strobe.PERIOD[0] + 1e-9] = 0.0
    with pytest.raises(RuntimeError):
        strobe.measure_sweep(waves, 0, 1.2, 60, 68, origin, times, units)


def test_sweep_missing_input_edge_fails():
    delays = line_delays(60, 68)
    waves, origin, times, units = sweep_waves(delays)
    waves["v(in)"][waves["time"] > origin + 6.9 * strobe.PERIOD[0]] = 0.0
    with pytest.raises(RuntimeError):
        strobe.measure_sweep(waves, 0, 1.2, 60, 68, origin, times, units)


def test_sweep_unit_switched_on_a_moving_node_fails():
    delays = line_delays(60, 68)
    # code 62 switches its unit on s2 two periods and 0.9 ns after the origin
    waves, origin, times, units = sweep_waves(delays, moving=2 * strobe.PERIOD[0] + 0.9e-9)
    with pytest.raises(RuntimeError):
        strobe.measure_sweep(waves, 0, 1.2, 60, 68, origin, times, units)
    waves, origin, times, units = sweep_waves(delays)
    del waves["v(xdly.s1)"]
    with pytest.raises(KeyError):
        strobe.measure_sweep(waves, 0, 1.2, 60, 68, origin, times, units)


def made_up_line(band):
    """Sweep delays (s) of every code, rise and fall apart and different in each band."""
    codes = np.arange(128)
    scale = 1 + band
    return {"rise": (900 + 10.5 * scale * codes) * PS, "fall": (870 + 10.9 * scale * codes) * PS}


DATA = {"dq_delay_rise": 101 * PS, "dq_delay_fall": 82 * PS}
DRIVE = (43, 54)


def made_up_path(band):
    """A path run that agrees with the line at both ends, pad-to-gate delays rise unequal to fall."""
    line = made_up_line(band)
    gate = {"rise": (310 + 40 * band) * PS, "fall": (352 + 40 * band) * PS}
    return {code: {edge: {"to_gate": gate[edge], "to_clock": float(line[edge][code])} for edge in ("rise", "fall")}
            | {"nodes": {}} for code in (0, 127)} | {"data": DATA}


def composed(path, line, edge):
    """Pad-to-clk_r table of one edge: the line plus the path's correction, interpolated over the codes."""
    def correction(code):
        return path[code][edge]["to_gate"] + path[code][edge]["to_clock"] - line[edge][code]
    codes = np.arange(128)
    return line[edge] + correction(0) + (correction(127) - correction(0)) * codes / 127


@pytest.fixture
def fake_runs(monkeypatch, tmp_path):
    def prepare(rundir, *args, **kwargs):
        rundir = tmp_path / "strobe"
        rundir.mkdir(exist_ok=True)
        (rundir / "cells.spice").write_text(cells())
        return rundir

    def run_path(*args, **kwargs):
        return made_up_path(args[2])

    def run_sweep(*args, **kwargs):
        band, first, last = args[1], args[3], args[4]
        line = made_up_line(band)
        return {edge: line[edge][first:last].copy() for edge in ("rise", "fall")}

    monkeypatch.setattr(strobe.ngspice, "prepare", prepare)
    monkeypatch.setattr(strobe, "run_path", run_path)
    monkeypatch.setattr(strobe, "run_sweep", run_sweep)
    return tmp_path


def test_table_composes_path_and_line_per_edge(fake_runs):
    result = strobe.strobe_table(fake_runs / "strobe", "typical", DRIVE)
    for band in (0, 1):
        path, line = made_up_path(band), made_up_line(band)
        for edge in ("rise", "fall"):
            assert result[edge][band] == pytest.approx(composed(path, line, edge), abs=0.01 * PS)
    # rise and fall differ by the pad-to-gate delays and the line's own edges
    assert result["rise"][0][0] == pytest.approx(1210 * PS, abs=0.01 * PS)
    assert result["fall"][0][0] == pytest.approx(1222 * PS, abs=0.01 * PS)
    # half band at code 127: 30 - 42 - 127 * 0.8 ps
    assert result["rise_fall_max"][1] == pytest.approx(113.6 * PS, abs=0.01 * PS)
    assert result["data"] == DATA


def test_table_interpolates_the_path_correction(fake_runs, monkeypatch):
    def run_path(*args, **kwargs):
        band = args[2]
        line = made_up_line(band)
        gate = {0: {"rise": 310 * PS, "fall": 352 * PS}, 127: {"rise": 314 * PS, "fall": 341 * PS}}
        # the whole path runs 20 ps (rise) and 17 ps (fall) longer than the line at code 127
        longer = {0: {"rise": 3 * PS, "fall": -4 * PS}, 127: {"rise": 20 * PS, "fall": 17 * PS}}
        return {code: {edge: {"to_gate": gate[code][edge], "to_clock": float(line[edge][code]) + longer[code][edge]}
                       for edge in ("rise", "fall")} for code in (0, 127)} | {"data": DATA}

    monkeypatch.setattr(strobe, "run_path", run_path)
    result = strobe.strobe_table(fake_runs / "strobe", "typical", DRIVE)
    codes = np.arange(128)
    for band in (0, 1):
        line = made_up_line(band)
        assert result["rise"][band] == pytest.approx(line["rise"] + (313 + (334 - 313) * codes / 127) * PS, abs=0.01 * PS)
        assert result["fall"][band] == pytest.approx(line["fall"] + (348 + (358 - 348) * codes / 127) * PS, abs=0.01 * PS)
    assert result["corrections"][0]["rise"] == pytest.approx([313 * PS, 334 * PS])


def test_table_of_the_full_band_alone(fake_runs):
    result = strobe.strobe_table(fake_runs / "strobe", "typical", DRIVE, jobs=1, bands=(0,))
    path, line = made_up_path(0), made_up_line(0)
    assert len(result["rise"]) == 1
    assert result["rise"][0] == pytest.approx(composed(path, line, "rise"), abs=0.01 * PS)
    assert result["fall"][0] == pytest.approx(composed(path, line, "fall"), abs=0.01 * PS)


def test_table_without_a_falling_edge_fails(fake_runs, monkeypatch):
    def run_path(*args, **kwargs):
        path = made_up_path(args[2])
        for code in path:
            del path[code]["fall"]
        return path

    monkeypatch.setattr(strobe, "run_path", run_path)
    with pytest.raises(KeyError):
        strobe.strobe_table(fake_runs / "strobe", "typical", DRIVE)


PERIOD = strobe.PERIOD[0]
UI = PERIOD / 2
VDD = 1.14
START = 8e-9
PAD_DELAY = 1200 * PS
# steady clk_r crossings after the pads' (ps), rising and falling
CLOCK_RISE, CLOCK_FALL = 2500, 2415
# clk_f falls and rises this long after clk_r rises and falls (ps)
SKEW_FALL, SKEW_RISE = 3, 4


def strobe_waves(first_fall=-240, lost=None, periods=strobe.PERIODS):
    """Pads and slicer clocks of the first strobe periods after a pause: the first clk_r pulse
    ends first_fall ps early, and lost, when given, is a clk_r pulse that never comes."""
    time = np.arange(0.0, START + 12e-9, 1 * PS)
    pad_rises = [START + PAD_DELAY + k * PERIOD for k in range(periods)]
    pad_falls = [t + UI for t in pad_rises]
    rises = [t + CLOCK_RISE * PS for t in pad_rises]
    falls = [t + (CLOCK_FALL + (first_fall if k == 0 else 0)) * PS for k, t in enumerate(pad_falls)]
    if lost is not None:
        del rises[lost], falls[lost]
    true = wave(time, pad_rises, pad_falls, 0.2)
    waves = {"time": time, "v(dqs_t)": true, "v(dqs_c)": 0.2 - true, "v(clk_r)": wave(time, rises, falls, VDD),
             "v(clk_f)": wave(time, [t + SKEW_RISE * PS for t in falls], [t + SKEW_FALL * PS for t in rises], VDD,
                              idle_high=True)}
    return waves, rises, falls


def test_windows_known_answer_for_each_slicer():
    waves, rises, falls = strobe_waves()
    found = strobe.pulse_windows(waves, PERIOD, VDD, START)
    assert len(found["windows"]) == strobe.PULSE_EDGES == 9
    # the rise slicer evaluates while clk_f is low: clk_r's high pulse widened by the skews
    assert found["windows"][0] == pytest.approx((625 - 85 - 240 + 1) * PS, abs=0.5 * PS)
    assert found["windows"][2] == pytest.approx((625 - 85 + 1) * PS, abs=0.5 * PS)
    # the fall slicer evaluates while clk_r is low: the first low phase follows the short pulse
    assert found["windows"][1] == pytest.approx((625 + 85 + 240) * PS, abs=0.5 * PS)
    assert found["windows"][3] == pytest.approx((625 + 85) * PS, abs=0.5 * PS)
    assert found["edges"][0] == pytest.approx(rises[0], abs=0.5 * PS)
    assert found["edges"][1] == pytest.approx(falls[0], abs=0.5 * PS)
    assert found["edges"][8] == pytest.approx(rises[4], abs=0.5 * PS)


def test_windows_fail_on_a_lost_pulse_or_a_short_run():
    waves, _, _ = strobe_waves(lost=1)
    with pytest.raises(RuntimeError):
        strobe.pulse_windows(waves, PERIOD, VDD, START)
    waves, _, _ = strobe_waves(periods=4)
    with pytest.raises(RuntimeError):
        strobe.pulse_windows(waves, PERIOD, VDD, START)


def test_windows_fail_without_the_slicer_clock_input():
    waves, _, _ = strobe_waves()
    with pytest.raises(KeyError):
        strobe.pulse_windows({k: v for k, v in waves.items() if k != "v(clk_f)"}, PERIOD, VDD, START)
    stuck = dict(waves, **{"v(clk_f)": np.full_like(waves["time"], VDD)})
    with pytest.raises(RuntimeError):
        strobe.pulse_windows(stuck, PERIOD, VDD, START)


def pulses(first_bit):
    """Clock crossings a UI apart from 10 ns, the falling ones 20 ps early, and windows of
    300, 950, 540, 710, 540 ... ps."""
    edges = [10e-9 + j * UI - (20 * PS if j % 2 else 0.0) for j in range(9)]
    windows = [(300 if j == 0 else 950 if j == 1 else 540 if j % 2 == 0 else 710) * PS for j in range(9)]
    return {"edges": edges, "windows": windows, "first_bit": first_bit, "ui": UI}


APERTURE = {"rise": 80 * PS, "fall": 95 * PS}


def test_first_pulse_known_answer():
    # the first data bit starts 2.9 UI after the first crossing, and the fourth edge, a fall,
    # decides 75 ps after its own place 3 UI on, inside the bit
    found = strobe.first_pulse(pulses(10e-9 + 2.9 * UI), APERTURE, 469 * PS)
    assert found["edge"] == 4
    assert found["window"] == pytest.approx(710 * PS)
    assert found["margin"] == pytest.approx(241 * PS)
    assert found["lead_window"] == pytest.approx(300 * PS)
    # one UI later the rising edge after it samples, with the rise slicer's window
    found = strobe.first_pulse(pulses(10e-9 + 3.9 * UI), APERTURE, 469 * PS)
    assert (found["edge"], found["margin"]) == (5, pytest.approx(71 * PS))


def test_first_pulse_takes_each_slicer_aperture():
    # the fifth edge, a rise, decides 5 ps before the bit with the rise slicer's aperture and
    # inside it with the fall slicer's, so the sixth samples unless the apertures are swapped
    start = 10e-9 + 4 * UI + 85 * PS
    assert strobe.first_pulse(pulses(start), APERTURE, 469 * PS)["edge"] == 6
    assert strobe.first_pulse(pulses(start), {"rise": 95 * PS, "fall": 80 * PS}, 469 * PS)["edge"] == 5


def test_first_pulse_fails_without_a_sample_or_with_a_bad_resolve():
    with pytest.raises(RuntimeError):
        strobe.first_pulse(pulses(20e-9), APERTURE, 469 * PS)
    for resolve in (0.0, np.nan):
        with pytest.raises(ValueError):
            strobe.first_pulse(pulses(10e-9 + 2.9 * UI), APERTURE, resolve)
    with pytest.raises(ValueError):
        strobe.first_pulse(pulses(10e-9 + 2.9 * UI), {"rise": np.nan, "fall": 95 * PS}, 469 * PS)


LANE = {"rx_en": 7.6e-9, "tx_en": 32.9e-9, "gate_en": 25.5e-9, "gate_delay": 3, "first_edge": 39.6e-9, "wclk": 5.6e-9}


def test_path_deck_idles_as_the_lane():
    text, starts, names, changes = strobe.path_deck(0, VDD, ["s1"], (84, 94), codes=(13,), step="5p", lane=LANE)
    assert starts == [pytest.approx(LANE["first_edge"])]
    # DQ keeps its place 8 UI ahead of the strobe
    assert changes[0][0] == pytest.approx(LANE["first_edge"] - 8 * UI)
    for name in ("rx_en", "tx_en", "gate_en"):
        assert f"v{name} {name}_s 0 pwl(0.00000e+00 0 {LANE[name]:.5e} 0 " in text
    assert "vgate " not in text
    # gate code 3, the enables in place of the ties, and the lane's clock a quarter period late
    assert " rx_en gate_en tie1 tie1 tie0 band tie0" in text
    assert text.count("predrv") == 3 and text.count(" ser_t tx_en ") == 1
    assert f"vck ck_s 0 pulse(0 {{vdd}} {PERIOD / 4:.4e} " in text
    # the lane's word clock, which the gate takes gate_en on
    assert f"vwclk wclk_s 0 pulse(0 {{vdd}} {LANE['wclk'] - 30e-12:.5e} " in text
    assert " ck800 wclk tie1 " in text
    first = [line for line in text.splitlines() if line.startswith("vst ")][0]
    assert f"{LANE['first_edge'] - strobe.DRIVE_EDGE / 2:.5e} 0 " in first


def test_path_deck_refuses_a_lane_that_wakes_after_its_strobe():
    with pytest.raises(ValueError):
        strobe.path_deck(0, VDD, ["s1"], (84, 94), codes=(13,), lane=dict(LANE, rx_en=40e-9))
