import tomllib

import numpy as np
import pytest

import idle
import lane
import measure

PERIOD = 1.25e-9
WORD = 4 * PERIOD
VDD = 1.2
LAG = 1.6e-9
FOUND = {"pu": 43, "pd": 85, "vref": 7, "dly": 56, "band": 0, "gate_delay": 3, "ck800": PERIOD,
         "wclk": [5.6e-9 + WORD * k for k in range(7)], "launch": 1.36e-9, "pad_delay": 0.24e-9}


def timeline():
    return lane.Timeline(FOUND["wclk"], WORD)


def test_slice_ports_from_the_netlist():
    ports = idle.subckt_ports(lane.SLICE.read_text(), "slice")
    assert ports[:6] == ["dq", "dqs_t", "dqs_c", "ck800", "rst", "wclk"]
    assert ports[-3:] == ["vcc", "vccq", "vss"]
    assert len(ports) == 6 + 8 + 2 + 14 + 1 + 5 + 2 + 3 + 128 + 2 + 8 + 2 + 3
    with pytest.raises(ValueError):
        idle.subckt_ports(lane.SLICE.read_text(), "slices")


def test_slice_line_places_each_code_by_port_name():
    ports = idle.subckt_ports(lane.SLICE.read_text(), "slice")
    nets = dict(zip(ports, idle.slice_line(FOUND, ports).split()[1:-1]))
    assert [nets[f"pu{i}"] for i in range(7)] == ["tie1", "tie1", "tie0", "tie1", "tie0", "tie1", "tie0"]
    assert [nets[f"pd{i}"] for i in range(7)] == ["tie1", "tie0", "tie1", "tie0", "tie1", "tie0", "tie1"]
    assert [nets[f"vref{i}"] for i in range(5)] == ["tie1", "tie1", "tie1", "tie0", "tie0"]
    assert [nets[f"gd{i}"] for i in range(3)] == ["tie1", "tie1", "tie0"]
    assert (nets["u55"], nets["u56"]) == ("tie1", "tie0")
    # the sender's own termination is off and its gate shut
    assert (nets["odt_en"], nets["gate_en"], nets["cal"]) == ("tie0", "tie0", "tie0")
    assert (nets["vcc"], nets["vccq"], nets["vss"]) == ("vdd_a", "vddq_a", "0")
    with pytest.raises(ValueError):
        idle.slice_line(FOUND, ports + ["spare"])
    with pytest.raises(KeyError):
        idle.slice_line({key: value for key, value in FOUND.items() if key != "vref"}, ports)


def test_active_window_holds_as_many_ones_as_zeros():
    stream = measure.prbs7(idle.DATA_START + 8 * idle.DATA_WORDS)[idle.DATA_START:]
    data = idle.data_bytes()
    assert len(data) == idle.DATA_WORDS
    assert lane.bits(data[0], 8) == list(stream[:8])
    window = stream[8:8 * idle.DATA_WORDS]
    assert window.size == 32 and int(window.sum()) == 16


def test_schedule_sends_then_idles():
    times = timeline()
    waves = idle.schedule(times, [0xFF, 0x00, 0x01], VDD)

    def edges(name):
        return [(t, round(v / VDD)) for t, v in waves[name].points[2::2]]

    last = idle.FIRST_WORD + 3
    assert edges("tx_en") == [(pytest.approx(times.launch(idle.TX_ON_WORD) + 60e-12), 1),
                              (pytest.approx(times.launch(last + idle.POSTAMBLE_WORDS) + 60e-12), 0)]
    assert edges("dqs_en") == [(pytest.approx(times.launch(idle.FIRST_WORD - 1) + 60e-12), 1),
                               (pytest.approx(times.launch(last) + 60e-12), 0)]
    assert edges("d0") == [(pytest.approx(times.launch(idle.FIRST_WORD) + 60e-12), 1),
                           (pytest.approx(times.launch(idle.FIRST_WORD + 1) + 60e-12), 0),
                           (pytest.approx(times.launch(idle.FIRST_WORD + 2) + 60e-12), 1)]
    # rx_en is high from reset and falls as the slice enters idle
    assert waves["rx_en"].points[1][1] == VDD
    assert waves["rx_en"].points[-1] == (pytest.approx(times.launch(idle.IDLE_WORD) + 60e-12), 0.0)
    assert idle.IDLE_WORD == idle.FIRST_WORD + idle.DATA_WORDS + idle.POSTAMBLE_WORDS
    assert "gate_en" not in waves


def test_windows_are_whole_words():
    spans = idle.windows(timeline(), LAG)
    start, stop = spans["active"]
    assert start == pytest.approx(timeline().edge(idle.FIRST_WORD + 1) + LAG)
    assert stop - start == pytest.approx((idle.DATA_WORDS - 1) * WORD)
    start, stop = spans["idle"]
    assert start == pytest.approx(timeline().edge(idle.IDLE_WORD + idle.SETTLE_WORDS) + WORD / 2)
    assert stop - start == pytest.approx(idle.IDLE_WORDS * WORD)


def test_deck_measures_the_ip_supplies_alone():
    text = idle.deck("typical", FOUND, VDD, 90e-9)
    ports = idle.subckt_ports(lane.SLICE.read_text(), "slice")
    line = next(row for row in text.splitlines() if row.startswith("xs "))
    assert len(line.split()) == len(ports) + 2
    assert ".ic v(xs.xtx.xser.ck400)=1.2 v(xs.xtx.xser.div4)=0.0" in text
    assert "wrdata idle.txt v(wclk) v(dq) i(vvdd_a) i(vvddq_a)" in text
    assert "xfar_pads far_dq far_dqs_t far_dqs_c vdd_x vddq_x 0 slice_pads" in text


def test_idle_row_counts_the_idle_window():
    config = tomllib.loads((lane.ROOT / "signoff" / "souva.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["figure"] == "lane.idle_wclk_edges")
    assert row["min"] == row["max"] == idle.IDLE_WORDS


def test_mean_known_answer():
    time = np.array([0.0, 1.0, 2.0, 4.0])
    values = np.array([0.0, 1.0, 2.0, 4.0])
    assert idle.mean(time, values, 0.5, 3.5) == pytest.approx(2.0)
    assert idle.mean(time, values, 1.0, 2.0) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        idle.mean(time, values, 3.0, 5.0)
    with pytest.raises(ValueError):
        idle.mean(time, values, 2.0, 2.0)


def square(time, period, start, stop, high=VDD):
    """A clock that runs from start to stop, rising at start."""
    phase = np.mod(time - start, period) / period
    running = (time >= start) & (time < stop)
    return np.where(running & (phase < 0.5), high, 0.0)


def idle_table(wclk_period=WORD, wclk_stop=None, idle_ripple=0.3e-3, active=(-2.5e-3, -5.6e-3),
               asleep=(-0.36e-3, -0.33e-3), swing=0.2):
    """An idle run with known figures: supply currents (vdd, vddq) in each window, three times
    as much outside them, a PRBS7 pad while the slice sends and a ripple in idle."""
    spans = idle.windows(timeline(), LAG)
    stop = spans["idle"][1] + 1e-9
    time = np.arange(0.0, stop, 2e-12)
    table = {"time": time, "v(wclk)": square(time, wclk_period, FOUND["wclk"][0],
                                             wclk_stop if wclk_stop is not None else stop)}
    start = spans["active"][0] - WORD
    bits = measure.prbs7(8 * idle.DATA_WORDS, 0x35)
    index = np.clip(np.floor((time - start) / (WORD / 8)).astype(int), 0, bits.size - 1)
    sending = (time >= start) & (time < spans["active"][1])
    quiet = idle_ripple * np.sin(2 * np.pi * time / 3e-9) / 2
    table["v(dq)"] = np.where(sending, swing * bits[index], quiet)
    for k, probe in enumerate(("i(vvdd_a)", "i(vvddq_a)")):
        inside_active = (time >= spans["active"][0]) & (time <= spans["active"][1])
        inside_idle = (time >= spans["idle"][0]) & (time <= spans["idle"][1])
        table[probe] = np.where(inside_active, active[k], np.where(inside_idle, asleep[k], 3 * active[k]))
    return table, spans


def test_figures_known_answer():
    table, spans = idle_table()
    result = idle.figures(table, VDD, PERIOD, spans)
    assert result["idle_wclk_edges"] == result["idle_wclk_expected"] == idle.IDLE_WORDS
    assert result["idle_dq_mv"] == pytest.approx(0.3, abs=0.01)
    assert result["idle_vdd_current_ua"] == pytest.approx(360.0, abs=1.0)
    assert result["idle_vddq_current_ua"] == pytest.approx(330.0, abs=1.0)
    assert result["idle_current_ua"] == pytest.approx(690.0, abs=1.0)
    assert result["active_vdd_current_ua"] == pytest.approx(2500.0, abs=1.0)
    assert result["active_vddq_current_ua"] == pytest.approx(5600.0, abs=1.0)
    assert result["active_current_ua"] == pytest.approx(8100.0, abs=1.0)


def test_figures_follow_each_supply_and_its_sign():
    # the supplies swapped, doubled and turned round
    table, spans = idle_table(active=(-5.6e-3, -2.5e-3), asleep=(-0.66e-3, 0.33e-3))
    result = idle.figures(table, VDD, PERIOD, spans)
    assert result["active_vdd_current_ua"] == pytest.approx(5600.0, abs=1.0)
    assert result["active_vddq_current_ua"] == pytest.approx(2500.0, abs=1.0)
    assert result["idle_vdd_current_ua"] == pytest.approx(660.0, abs=1.0)
    assert result["idle_vddq_current_ua"] == pytest.approx(-330.0, abs=1.0)
    assert result["idle_current_ua"] == pytest.approx(330.0, abs=1.0)


def test_word_clock_at_half_rate_or_stopped():
    table, spans = idle_table(wclk_period=2 * WORD)
    assert idle.figures(table, VDD, PERIOD, spans)["idle_wclk_edges"] == idle.IDLE_WORDS // 2
    # a word clock that stops two words into idle
    table, spans = idle_table(wclk_stop=spans["idle"][0] + 2 * WORD)
    result = idle.figures(table, VDD, PERIOD, spans)
    assert result["idle_wclk_edges"] == 2
    assert result["idle_wclk_expected"] == idle.IDLE_WORDS
    # the count that ck800/4 gives follows ck800
    assert idle.figures(table, VDD, PERIOD / 2, spans)["idle_wclk_expected"] == 2 * idle.IDLE_WORDS


def test_pad_that_moves_in_idle():
    table, spans = idle_table(idle_ripple=12e-3)
    assert idle.figures(table, VDD, PERIOD, spans)["idle_dq_mv"] == pytest.approx(12.0, abs=0.05)


def test_slice_that_sends_nothing_fails():
    table, spans = idle_table(swing=0.01)
    with pytest.raises(RuntimeError):
        idle.figures(table, VDD, PERIOD, spans)


@pytest.mark.parametrize("probe", idle.PROBES)
def test_missing_probe_fails(probe):
    table, spans = idle_table()
    del table[probe]
    with pytest.raises(KeyError):
        idle.figures(table, VDD, PERIOD, spans)


def test_short_or_garbled_run_fails(tmp_path):
    table, spans = idle_table()
    short = {name: values[table["time"] < spans["idle"][0] + WORD] for name, values in table.items()}
    with pytest.raises(ValueError):
        idle.figures(short, VDD, PERIOD, spans)
    path = tmp_path / "idle.txt"
    path.write_text("time v(wclk) v(dq) i(vvdd_a) i(vvddq_a)\n0 0 0 0 0\n1e-12 0 0 nan\n")
    with pytest.raises(ValueError):
        measure.read_table(path)
