import math

import numpy as np
import pytest

import blocks
import ngspice
import params

PERIOD = 1.25e-9
WORD = 4 * PERIOD


def ramp(time, t_cross, low, high, edge=50e-12):
    return low + (high - low) * np.clip((time - t_cross) / edge + 0.5, 0.0, 1.0)


def clock_table(late=1e-12, count=8):
    time = np.arange(0.0, 45e-9, 2e-12)
    wclk = {"a": np.zeros_like(time), "b": np.zeros_like(time)}
    for k in range(count):
        start = 0.6e-9 + k * WORD
        for name, shift in (("a", 0.0), ("b", late)):
            wclk[name] += ramp(time, start + shift, 0, 1.2) - ramp(time, start + WORD / 2 + shift, 0, 1.2)
    return {"time": time, "v(wclk_a)": wclk["a"], "v(wclk_b)": wclk["b"]}


def timing_table(edges, launch=3.86e-9, skew=5e-12, pad=280e-12, strobe_lead=40e-12, rise=50e-12, fall=50e-12,
                 complement=0.0, enable=2.95e-9):
    time = np.arange(0.0, 45e-9, 2e-12)
    # ser8 takes tx_en, set at edges[0], and turns the predrivers on
    tx_on = ramp(time, edges[0] + enable, 0, 1.2)
    # bit 0 of the byte taken at edges[1], alone high; the strobe toggles from it on
    bit0 = edges[1] + launch
    ser_dq = ramp(time, bit0, 0, 1.2) - ramp(time, bit0 + PERIOD / 2, 0, 1.2)
    ser_dqs = np.zeros_like(time)
    for k in range(8):
        ser_dqs += ramp(time, bit0 - skew + k * PERIOD, 0, 1.2) - ramp(time, bit0 - skew + (k + 0.5) * PERIOD, 0, 1.2)
    # the complement output switches complement later than ser_dqs
    ser_dqsb = 1.2 - np.interp(time - complement, time, ser_dqs)
    dq = ramp(time, bit0 + pad, 0, 0.2, rise) - ramp(time, bit0 + pad + PERIOD / 2, 0, 0.2, fall)
    dqs_t = np.zeros_like(time)
    for k in range(8):
        first = bit0 + pad - strobe_lead + k * PERIOD
        dqs_t += ramp(time, first, 0, 0.2) - ramp(time, first + PERIOD / 2, 0, 0.2)
    return {"time": time, "v(xa.ser_dq)": ser_dq, "v(xa.ser_dqs)": ser_dqs, "v(xa.ser_dqsb)": ser_dqsb, "v(dq)": dq,
            "v(dqs_t)": dqs_t, "v(dqs_c)": 0.2 - dqs_t, "v(xa.tx_on)": tx_on}


def test_clock_figures_known_skew_and_dead_clock():
    edges, skew = blocks.clock_figures(clock_table(late=3e-12), 1.2)
    assert skew == pytest.approx(3e-12, abs=0.5e-12)
    assert edges[0] > 2.1e-9 and np.diff(edges) == pytest.approx(WORD, abs=1e-12)
    table = clock_table()
    table["v(wclk_b)"] = np.zeros_like(table["time"])
    with pytest.raises(RuntimeError):
        blocks.clock_figures(table, 1.2)


def test_timing_figures_known_answer():
    edges = 5.6e-9 + WORD * np.arange(6)
    figures = blocks.timing_figures(timing_table(edges), 1.2, edges)
    assert figures["launch"] == pytest.approx(3.86e-9, abs=2e-12)
    assert figures["enable"] == pytest.approx(2.95e-9, abs=2e-12)
    assert figures["dqs_skew"] == pytest.approx(5e-12, abs=2e-12)
    assert figures["pad_delay"] == pytest.approx(280e-12, abs=2e-12)
    assert figures["pad_skew"] == pytest.approx(40e-12, abs=3e-12)
    assert figures["edge_rise"] == pytest.approx(30e-12, abs=1e-12)
    assert figures["edge_fall"] == pytest.approx(30e-12, abs=1e-12)


@pytest.mark.parametrize("complement", [12e-12, -12e-12])
def test_strobe_skew_from_both_serialiser_outputs(complement):
    edges = 5.6e-9 + WORD * np.arange(6)
    figures = blocks.timing_figures(timing_table(edges, complement=complement), 1.2, edges)
    assert figures["dqs_skew"] == pytest.approx(5e-12 - complement / 2, abs=1e-12)


def test_timing_figures_pad_edges_each_way():
    edges = 5.6e-9 + WORD * np.arange(6)
    figures = blocks.timing_figures(timing_table(edges, rise=120e-12, fall=40e-12), 1.2, edges)
    assert figures["edge_rise"] == pytest.approx(72e-12, abs=1e-12)
    assert figures["edge_fall"] == pytest.approx(24e-12, abs=1e-12)
    figures = blocks.timing_figures(timing_table(edges, rise=40e-12, fall=120e-12), 1.2, edges)
    assert figures["edge_rise"] == pytest.approx(24e-12, abs=1e-12)
    assert figures["edge_fall"] == pytest.approx(72e-12, abs=1e-12)


def test_timing_figures_sign_of_the_skews():
    edges = 5.6e-9 + WORD * np.arange(6)
    figures = blocks.timing_figures(timing_table(edges, skew=-8e-12, strobe_lead=-30e-12), 1.2, edges)
    assert figures["dqs_skew"] == pytest.approx(-8e-12, abs=2e-12)
    assert figures["pad_skew"] == pytest.approx(-30e-12, abs=3e-12)


def test_timing_figures_fail_on_a_dead_pad_or_a_lost_byte():
    edges = 5.6e-9 + WORD * np.arange(6)
    table = timing_table(edges)
    table["v(dq)"] = np.zeros_like(table["time"])
    with pytest.raises(RuntimeError):
        blocks.timing_figures(table, 1.2, edges)
    # a byte that leaves two words late is not the byte that was sent
    with pytest.raises(RuntimeError):
        blocks.timing_figures(timing_table(edges, launch=2 * WORD + 0.2e-9), 1.2, edges)
    # drivers that never turn on, or a word late
    table = timing_table(edges)
    table["v(xa.tx_on)"] = np.zeros_like(table["time"])
    with pytest.raises(RuntimeError):
        blocks.timing_figures(table, 1.2, edges)
    with pytest.raises(RuntimeError):
        blocks.timing_figures(timing_table(edges, enable=WORD + 0.2e-9), 1.2, edges)


def test_drift_holds_timing_to_each_entry_in_picoseconds():
    committed = {"corner": "typical", "rx": {"wake": 10e-9, "pin_cap": 400e-15},
                 "strobe": {"rise": [[1e-9, 2e-9], [1e-9, 3e-9]]}}
    fresh = {"corner": "typical", "rx": {"wake": 10e-9, "pin_cap": 400e-15},
             "strobe": {"rise": [[1e-9, 2e-9], [1.012e-9, 3e-9]]}}
    # 12 ps on one entry of a 3 ns table, 0.4 % of its largest entry
    assert blocks.drift(fresh, committed)["timing_ps"] == pytest.approx(12.0)
    assert blocks.drift(committed, fresh)["timing_ps"] == pytest.approx(12.0)
    fresh["rx"]["wake"] = 10.3e-9
    assert blocks.drift(fresh, committed)["timing_ps"] == pytest.approx(300.0)
    committed["rx"]["dqs_wake"] = 0.11e-9
    fresh["rx"] |= {"wake": 10e-9, "dqs_wake": 0.164e-9}
    assert blocks.drift(fresh, committed)["timing_ps"] == pytest.approx(54.0)
    assert blocks.drift(committed, committed) == {"timing_ps": 0.0, "driver_pct": 0.0, "other_pct": 0.0}


def test_drift_holds_the_driver_to_each_entry_with_a_floor():
    committed = {"driver": {"pu_legs": [[1e-3, 2e-9], [4e-3, 0.0]]}}
    fresh = {"driver": {"pu_legs": [[1.06e-3, 2e-9], [4e-3, 0.0]]}}
    assert blocks.drift(fresh, committed)["driver_pct"] == pytest.approx(6.0)
    assert blocks.drift(committed, fresh)["driver_pct"] == pytest.approx(100 * 0.06 / 1.06)
    # half a nanoampere on a 2 nA entry is 2.5 % of the 20 nA floor, not 25 %
    fresh = {"driver": {"pu_legs": [[1e-3, 2.5e-9], [4e-3, 0.0]]}}
    assert blocks.drift(fresh, committed)["driver_pct"] == pytest.approx(2.5)
    fresh = {"driver": {"pu_legs": [[1e-3, 2e-9], [4e-3, 0.5e-9]]}}
    assert blocks.drift(fresh, committed)["driver_pct"] == pytest.approx(2.5)


def test_drift_holds_other_arrays_to_their_largest_entry():
    committed = {"line": {"dq_rise": [0.0, 0.1, 0.2], "dt": 5e-12}}
    fresh = {"line": {"dq_rise": [0.0, 0.11, 0.2], "dt": 5e-12}}
    assert blocks.drift(fresh, committed) == {"timing_ps": 0.0, "driver_pct": 0.0,
                                              "other_pct": pytest.approx(5.0)}
    assert math.isinf(blocks.drift({"x": 1.0}, {"x": 0.0})["other_pct"])


def test_drift_fails_on_a_changed_shape_or_key():
    committed = {"strobe": {"rise": [1.0, 2.0]}}
    with pytest.raises(ValueError):
        blocks.drift({"strobe": {"rise": [1.0]}}, committed)
    with pytest.raises(ValueError):
        blocks.drift({"strobe": {"fall": [1.0, 2.0]}}, committed)
    with pytest.raises(ValueError):
        blocks.drift({"strobe": [1.0, 2.0]}, committed)


def test_code_spare_from_either_end():
    assert blocks.code_spare_pct(12) == pytest.approx(100 * 12 / 127)
    assert blocks.code_spare_pct(115) == pytest.approx(100 * 12 / 127)
    assert blocks.code_spare_pct(0) == 0.0
    with pytest.raises(ValueError):
        blocks.code_spare_pct(128)


def test_strobe_parameters_keep_both_bands_or_repeat_the_full_one():
    both = {"rise": [[1.0] * 128, [2.0] * 128], "fall": [[1.5] * 128, [2.5] * 128]}
    assert blocks.strobe_parameters(both, {"rise": 0.0, "fall": 0.0}) == both
    full = {"rise": [[1.0] * 128], "fall": [[1.5] * 128]}
    table = blocks.strobe_parameters(full, {"rise": 0.0, "fall": 0.0})
    assert table["rise"] == [[1.0] * 128, [1.0] * 128] and table["fall"][1] == [1.5] * 128


@pytest.mark.parametrize("aperture", [(0.06, 0.02), (0.02, 0.06)])
def test_strobe_parameters_add_each_slicer_aperture_to_its_own_edge(aperture):
    both = {"rise": [[1.0] * 128, [2.0] * 128], "fall": [[1.5] * 128, [2.5] * 128]}
    table = blocks.strobe_parameters(both, {"rise": aperture[0], "fall": aperture[1]})
    assert table["rise"][1][5] == pytest.approx(2.0 + aperture[0])
    assert table["fall"][0][127] == pytest.approx(1.5 + aperture[1])


def leg_tables():
    """Leg currents as the sweep reads them, the pull-down's negative, and the model's own tables."""
    volts = [0.02 * k for k in range(21)]
    pu_base = [2e-3 * (1 - v / 0.4) + 1e-4 for v in volts]
    pd_base = [2.5e-3 * v / 0.4 + 2e-4 for v in volts]
    pu_legs = [[(k + 1) * 1.1e-4 * (1 - v / 0.4) for v in volts] for k in range(7)]
    pd_legs = [[(k + 1) * 1.3e-4 * v / 0.4 + 1e-6 for v in volts] for k in range(7)]
    raw = {"pub": pu_base, "pdb": [-i for i in pd_base]}
    for k in range(7):
        raw[f"pu{k}"] = [a + b for a, b in zip(pu_base, pu_legs[k])]
        raw[f"pd{k}"] = [-(a + b) for a, b in zip(pd_base, pd_legs[k])]
    model = {"pad_volts": volts, "pu_base": pu_base, "pu_legs": pu_legs, "pd_base": pd_base, "pd_legs": pd_legs}
    return {"pad_volts": volts, "tables": raw, "pu_code": 43, "pd_code": 54}, model


def characterised():
    driver, model = leg_tables()
    line = {key: [0.1 * k + n for k in range(40)] for n, key in enumerate(params.STEPS)}
    line |= {"dt": 5e-12, "t0": 20e-12, "level_high": 0.3, "level_low": 0.1}
    codes = np.arange(128)
    strobe = {"rise": [list(1.2e-9 + 10e-12 * codes), list(1.9e-9 + 18e-12 * codes)],
              "fall": [list(1.21e-9 + 10.2e-12 * codes), list(1.93e-9 + 18.1e-12 * codes)],
              "data": {"dq_delay_rise": 101e-12, "dq_delay_fall": 82e-12}}
    found = {
        "driver": driver, "steps": line, "strobe": strobe,
        # the receiver deck's own dq delays, from ideal edges, must not reach the model
        "receiver": {"dq_delay_rise": 78e-12, "dq_delay_fall": 81e-12, "rx_resolve": 287e-12, "wake": 21e-9,
                     "dqs_wake": 164e-12,
                     "offset_r": 0.8e-3, "offset_f": -0.4e-3, "aperture_rise": 58e-12, "aperture_fall": 64e-12,
                     "vref_step": 12.5e-3, "vref_tau": 40e-9, "pin_cap": 443e-15, "deser_slack": 338e-12},
        "timing": {"launch": 3.86e-9, "dqs_skew": 5e-12, "pad_delay": 280e-12},
        "gate_full": {"open_offset": [1e-9 + 0.625e-9 * d for d in range(8)], "rx_rst_hold": 5.6e-9,
                      "first_rclk": 3.1e-9},
        "gate_half": {"open_offset": [2e-9 + 1.25e-9 * d for d in range(8)], "rx_rst_hold": 11e-9,
                      "first_rclk": 6.2e-9},
    }
    return found, model


def test_model_parameters_known_answer(tmp_path):
    found, model = characterised()
    result = blocks.model_parameters("typical", found)
    assert (result["vdd"], result["vddq"]) == ngspice.corner_supplies("typical")
    for key in ("pad_volts", "pu_base", "pd_base"):
        assert result["driver"][key] == pytest.approx(model[key], rel=1e-12)
    for side in ("pu", "pd"):
        assert len(result["driver"][f"{side}_legs"]) == 7
        for fresh, made in zip(result["driver"][f"{side}_legs"], model[f"{side}_legs"]):
            assert fresh == pytest.approx(made, rel=1e-9)
    assert result["line"]["dq_fall"] == found["steps"]["dq_fall"]
    assert result["line"]["ref_pu_code"] == 43 and result["line"]["ref_pd_code"] == 54
    assert result["tx"] == {"launch": 3.86e-9, "dqs_skew": 5e-12}
    assert result["rx"]["dq_delay_rise"] == 101e-12 and result["rx"]["dq_delay_fall"] == 82e-12
    assert result["rx"]["offset_r"] == 0.8e-3 and result["rx"]["offset_f"] == -0.4e-3
    assert result["rx"]["resolve"] == 287e-12
    assert result["rx"]["wake"] == 21e-9 and result["rx"]["dqs_wake"] == 164e-12
    for edge, aperture in (("rise", 58e-12), ("fall", 64e-12)):
        assert np.asarray(result["strobe"][edge]) == pytest.approx(np.asarray(found["strobe"][edge]) + aperture,
                                                                   abs=1e-18)
    assert result["gate"]["open_offset_half"] == found["gate_half"]["open_offset"]
    assert result["gate"]["rx_rst_hold"] == 5.6e-9 and result["gate"]["first_rclk"] == 3.1e-9

    # the model reads the set back with the same signs
    back = params.read(params.write(tmp_path / "model", result, command="test"))
    assert back["driver"]["pd_base"] == pytest.approx(model["pd_base"], rel=1e-9)
    assert back["driver"]["pd_legs"][6] == pytest.approx(model["pd_legs"][6], rel=1e-9)
    assert back["rx"]["dqs_wake"] == pytest.approx(164e-12, rel=1e-9)


def test_model_parameters_need_every_leg():
    found, _ = characterised()
    del found["driver"]["tables"]["pd6"]
    with pytest.raises(KeyError):
        blocks.model_parameters("typical", found)


@pytest.mark.parametrize("longest", ["rise", "fall"])
@pytest.mark.parametrize("code", [0, 70, 127])
def test_rx_rst_margin_from_the_longest_strobe_path(longest, code):
    tables = {"rise": [2.0e-9 + 1e-12 * k for k in range(128)], "fall": [2.1e-9 - 1e-12 * k for k in range(128)]}
    tables[longest][code] = 2.4e-9
    assert blocks.rx_rst_margin(3.0e-9, tables["rise"], tables["fall"]) == pytest.approx(0.6e-9, abs=1e-15)
    assert blocks.rx_rst_margin(2.0e-9, tables["rise"], tables["fall"]) == pytest.approx(-0.4e-9, abs=1e-15)


def idle_run(clocks, changed, error=0, assertions=0):
    return {"train_error": error, "assertion_errors": assertions, "training_clocks": 27485,
            "idle_exit_clocks": clocks, "idle_codes_changed": changed}


@pytest.mark.parametrize("full, half", [(20, 27), (27, 20)])
def test_idle_exit_takes_the_worse_speed(full, half):
    figures = blocks.idle_figures({"full": idle_run(full, 0), "half": idle_run(half, 0)})
    assert figures == {"idle_exit_clocks": 27, "idle_codes_changed": 0}


@pytest.mark.parametrize("full, half", [(1, 2), (2, 1)])
def test_idle_codes_changed_summed_over_the_speeds(full, half):
    figures = blocks.idle_figures({"full": idle_run(22, full), "half": idle_run(22, half)})
    assert figures["idle_codes_changed"] == 3


def test_idle_figures_of_one_speed():
    assert blocks.idle_figures({"half": idle_run(24, 0)}) == {"idle_exit_clocks": 24, "idle_codes_changed": 0}


def test_idle_figures_fail_on_a_missing_key_or_run():
    run = idle_run(22, 0)
    del run["idle_exit_clocks"]
    with pytest.raises(ValueError):
        blocks.idle_figures({"full": idle_run(22, 0), "half": run})
    with pytest.raises(ValueError):
        blocks.idle_figures({})


@pytest.mark.parametrize("error, assertions", [(5, 0), (0, 2)])
def test_idle_figures_left_out_after_a_failed_training(error, assertions):
    trained = {"full": idle_run(22, 0), "half": idle_run(22, 0, error, assertions)}
    assert blocks.idle_figures(trained) == {}
    figures = blocks.training_figures(trained)
    assert "idle_exit_clocks" not in figures and "idle_codes_changed" not in figures
