import json
import math
import re
import shutil

import pytest

import zq_mismatch as zq

ROOT = zq.ROOT
VDD = 1.26
VDDQ = 0.42
# the tables below fall 2 mV a code through VREF
MARGIN = 8e-3


def step_table(last_one, ones_below=True):
    """Every vote 1 at codes up to last_one and 0 above it, or the reverse."""
    return [[int((code <= last_one) == ones_below)] * zq.VOTES for code in range(zq.CODES)]


def needs_icarus():
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog is not installed")


# the logic's search in Icarus

def test_search_stops_at_the_first_code_past_the_crossing(tmp_path):
    needs_icarus()
    # pull-down: pad above VREF (cmp 1) while the side is weak, at codes 0 to 40
    # pull-up: pad above VREF while the side is strong, at codes 26 and up
    tables = {"pd": step_table(40), "pu": step_table(25, ones_below=False)}
    found = zq.search(tables, tmp_path)
    assert (found["pd_code"], found["pu_code"]) == (40, 25)
    assert (found["pd_timeout"], found["pu_timeout"]) == (0, 0)
    assert (found["pd_steps"], found["pu_steps"]) == (25, 40)


def test_search_walks_up_from_the_start(tmp_path):
    needs_icarus()
    tables = {"pd": step_table(90), "pu": step_table(100, ones_below=False)}
    found = zq.search(tables, tmp_path)
    assert (found["pd_code"], found["pu_code"]) == (91, 101)


def test_search_keeps_the_sides_apart(tmp_path):
    needs_icarus()
    tables = {"pd": step_table(40), "pu": step_table(25, ones_below=False)}
    swapped = zq.search({"pd": tables["pu"], "pu": tables["pd"]}, tmp_path)
    assert (swapped["pd_code"], swapped["pu_code"]) != (40, 25)


@pytest.mark.parametrize("votes, stop", [([1, 1, 1, 1, 0, 0, 0, 0], 39), ([0, 0, 0, 1, 1, 1, 1, 1], 40),
                                         ([1, 0, 1, 0, 1, 0, 1, 0], 39), ([0, 1, 1, 1, 0, 1, 0, 1], 40)])
def test_search_takes_the_majority_of_eight_votes(tmp_path, votes, stop):
    needs_icarus()
    # four ones of eight are no majority, five are
    pd = step_table(39)
    pd[40] = votes
    found = zq.search({"pd": pd, "pu": step_table(25, ones_below=False)}, tmp_path)
    assert found["pd_code"] == stop


def test_search_reports_a_time_out(tmp_path):
    needs_icarus()
    # cmp never turns on the pull-down, which runs into code 0
    found = zq.search({"pd": [[0] * zq.VOTES] * zq.CODES, "pu": step_table(25, ones_below=False)}, tmp_path)
    assert found["pd_timeout"] == 1


def test_table_file_holds_the_pull_down_first():
    pd = step_table(40)
    pd[41] = [1, 1, 0, 0, 0, 0, 0, 0]
    lines = zq.table_text({"pd": pd, "pu": step_table(25, ones_below=False)}).split()
    assert len(lines) == 2 * zq.CODES
    assert lines[40] == "11111111" and lines[41] == "00000011" and lines[42] == "00000000"
    assert lines[zq.CODES + 25] == "00000000" and lines[zq.CODES + 26] == "11111111"
    with pytest.raises(zq.SampleError):
        zq.table_text({"pd": step_table(40)[:-1], "pu": step_table(25)})
    with pytest.raises(zq.SampleError):
        zq.table_text({"pd": [[2] * zq.VOTES] * zq.CODES, "pu": step_table(25)})
    with pytest.raises(zq.SampleError):
        zq.table_text({"pd": [[1] * 3] * zq.CODES, "pu": step_table(25)})


@pytest.mark.parametrize("text", [
    "ZQ pd_code = 33\nZQ pu_code = 21\n",
    "ZQ pd_code = 33\nZQ pu_code = twenty\nZQ pd_timeout = 0\nZQ pu_timeout = 0\nZQ pd_steps = 1\nZQ pu_steps = 1\nZQ clocks = 9\n",
    "FATAL: tb/zq_table_tb.sv:40: no decision\n",
    "ZQ pd_code = 140\nZQ pu_code = 21\nZQ pd_timeout = 0\nZQ pu_timeout = 0\nZQ pd_steps = 1\nZQ pu_steps = 1\nZQ clocks = 9\n",
])
def test_missing_or_garbled_search_output_raises(text):
    with pytest.raises(zq.SampleError):
        zq.parse_search(text)


def test_logic_constants_match_the_rtl():
    regs = (ROOT / "rtl" / "regs.sv").read_text()
    assert f"pu_code <= 7'd{zq.RESET_CODE};" in regs and f"pd_code <= 7'd{zq.RESET_CODE};" in regs
    top = (ROOT / "rtl" / "souva_top.sv").read_text()
    assert f"vref_code <= zq_busy ? 5'd{zq.VREF_CODE}" in top
    assert f"VOTES = 4'd{zq.VOTES};" in (ROOT / "rtl" / "zqcal.sv").read_text()


# the deck

def bit_value(expression, code):
    text = expression.replace("{vdd}", "1").replace("v(code)", repr(float(code)))
    return eval(text, {"floor": math.floor})


def test_bit_sources_give_the_code():
    for code in (0, 1, 33, 64, 85, 127):
        assert [bit_value(zq.bit_source(k), code) for k in range(7)] == [code >> k & 1 for k in range(7)]


def test_deck_sets_vref_code_and_reads_every_vote():
    text, intervals = zq.deck_text(VDD, VDDQ, {"pd": (30, 36), "pu": (18, 24)})
    assert re.search(r"^xvref vref 0 0 0 0 vdd vddq vdd 0 vref$", text, re.M)
    assert [item["code"] for item in intervals] == list(range(36, 29, -1)) + list(range(24, 17, -1))
    assert re.search(r"^wrdata slicer.txt v\(q_r\)$", text, re.M)
    assert sum(len(item["reads"]) for item in intervals) == 14 * zq.VOTES
    starts = [item["start"] for item in intervals]
    assert all(later > earlier for earlier, later in zip(starts, starts[1:]))
    for item in intervals:
        assert all(item["start"] + zq.SETTLE_CLOCKS * zq.WCLK < at for at in item["reads"])


# decisions and windows

def levels_around(crossing, slope=-2e-3):
    """pad less VREF falling 2 mV a code through zero between crossing and crossing + 1."""
    return [(code - crossing - 0.5) * slope for code in range(zq.CODES)]


def test_window_holds_the_codes_within_the_margin():
    levels = levels_around(40)
    assert zq.window(levels, margin=MARGIN) == (36, 45)
    with pytest.raises(zq.SampleError):
        zq.window([0.1] * zq.CODES)


def decided_in(span, levels, side="pd", offset=0.0):
    return {(side, code): [int(levels[code] > offset)] * zq.VOTES for code in range(span[0], span[1] + 1)}


def test_decision_table_joins_the_transient_and_the_dc_sign():
    levels = levels_around(40)
    span = zq.window(levels, margin=MARGIN)
    decided = decided_in(span, levels, offset=2.5e-3)
    table = zq.decision_table("pd", levels, decided, span, margin=MARGIN)
    assert table == step_table(39)


def test_decision_table_refuses_a_split_outer_code():
    levels = levels_around(40)
    span = zq.window(levels, margin=MARGIN)
    decided = decided_in(span, levels)
    decided[("pd", span[1])] = [0] * (zq.VOTES - 1) + [1]
    with pytest.raises(zq.SampleError):
        zq.decision_table("pd", levels, decided, span, margin=MARGIN)


def test_decision_table_refuses_an_outer_code_against_its_sign():
    levels = levels_around(40)
    span = zq.window(levels, margin=MARGIN)
    decided = decided_in(span, levels, offset=10e-3)
    with pytest.raises(zq.SampleError):
        zq.decision_table("pd", levels, decided, span, margin=MARGIN)


def test_decision_table_refuses_a_close_code_outside_the_transient():
    levels = levels_around(40)
    decided = decided_in((38, 45), levels)
    with pytest.raises(zq.SampleError):
        zq.decision_table("pd", levels, decided, (38, 45), margin=MARGIN)
    with pytest.raises(zq.SampleError):
        zq.decision_table("pu", levels, decided, (36, 45), margin=MARGIN)


def measured_votes(intervals, levels):
    return {zq.read_name(item, vote): level for item in intervals for vote, level in enumerate(levels)}


def test_votes_read_as_decisions():
    _, intervals = zq.deck_text(VDD, VDDQ, {"pd": (30, 31), "pu": (20, 20)})
    levels = [VDD, 1e-3, VDD, VDD, 0.0, VDD, VDD, 2e-3]
    found = zq.vote_levels(measured_votes(intervals, levels), intervals, VDD)
    assert found[("pu", 20)] == [1, 0, 1, 1, 0, 1, 1, 0]
    assert len(found) == 3


@pytest.mark.parametrize("level", [VDD / 2, math.nan])
def test_undecided_vote_raises(level):
    _, intervals = zq.deck_text(VDD, VDDQ, {"pd": (30, 31), "pu": (20, 20)})
    with pytest.raises(zq.SampleError):
        zq.vote_levels(measured_votes(intervals, [VDD] * (zq.VOTES - 1) + [level]), intervals, VDD)


def write_wave(path, intervals, high_codes, step=50e-12):
    """q_r high through the intervals of high_codes and low elsewhere, at a fixed step."""
    stop = intervals[-1]["reads"][-1] + 1e-9
    lines = [" time v(q_r)"]
    for index in range(int(stop / step) + 1):
        at = index * step
        level = VDD * any(item["start"] <= at < item["start"] + (zq.SETTLE_CLOCKS + zq.VOTES) * zq.WCLK
                          and item["code"] in high_codes for item in intervals)
        lines.append(f" {at:.10e} {level:.6e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_votes_read_from_the_waveform(tmp_path):
    _, intervals = zq.deck_text(VDD, VDDQ, {"pd": (30, 31), "pu": (20, 21)})
    reads = zq.read_reads(write_wave(tmp_path / "slicer.txt", intervals, {31, 20}), intervals)
    found = zq.vote_levels(reads, intervals, VDD)
    assert found == {("pd", 31): [1] * zq.VOTES, ("pd", 30): [0] * zq.VOTES,
                     ("pu", 21): [0] * zq.VOTES, ("pu", 20): [1] * zq.VOTES}


def test_short_missing_or_garbled_waveform_raises(tmp_path):
    _, intervals = zq.deck_text(VDD, VDDQ, {"pd": (30, 31), "pu": (20, 21)})
    with pytest.raises(zq.SampleError):
        zq.read_reads(tmp_path / "absent.txt", intervals)
    path = write_wave(tmp_path / "slicer.txt", intervals, {31})
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(zq.SampleError):
        zq.read_reads(path, intervals)
    path.write_text("\n".join(lines[:5] + [" 1e-9 high"] + lines[6:]) + "\n")
    with pytest.raises(zq.SampleError):
        zq.read_reads(path, intervals)
    path.write_text("\n".join([" time v(q_f)"] + lines[1:]) + "\n")
    with pytest.raises(zq.SampleError):
        zq.read_reads(path, intervals)


def test_missing_vote_raises():
    _, intervals = zq.deck_text(VDD, VDDQ, {"pd": (30, 31), "pu": (20, 20)})
    measured = measured_votes(intervals, [VDD] * zq.VOTES)
    measured.pop(zq.read_name(intervals[-1], 1))
    with pytest.raises(zq.SampleError):
        zq.vote_levels(measured, intervals, VDD)


# sweeps and impedance

def write_sweep(path, pad, current, points=zq.CODES, vref=VDDQ / 2, vddq=VDDQ):
    lines = [" v-sweep v(pad) v(vref) i(vsense) v(vddq)"]
    lines += [f" {code:.6e} {pad:.6e} {vref:.6e} {current:.6e} {vddq:.6e}" for code in range(points)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_impedance_at_half_vddq_keeps_each_side_sign(tmp_path):
    # 4.2 mA at 0.21 V is 50 ohm, into the pull-down and out of the pull-up
    pd = zq.read_sweep(write_sweep(tmp_path / "pd.txt", VDDQ / 2, -4.2e-3))
    pu = zq.read_sweep(write_sweep(tmp_path / "pu.txt", VDDQ / 2, 2.1e-3))
    assert zq.side_ohms(pd, "pd", VDDQ)[33] == pytest.approx(50.0, rel=1e-9)
    assert zq.side_ohms(pu, "pu", VDDQ)[21] == pytest.approx(100.0, rel=1e-9)
    with pytest.raises(zq.SampleError):
        zq.side_ohms(pd, "pu", VDDQ)


def test_pad_off_half_vddq_raises(tmp_path):
    sweep = zq.read_sweep(write_sweep(tmp_path / "pd.txt", 0.25, -4.2e-3))
    with pytest.raises(zq.SampleError):
        zq.side_ohms(sweep, "pd", VDDQ)


def test_overdrive_and_its_supply(tmp_path):
    sweep = zq.read_sweep(write_sweep(tmp_path / "pd.txt", 0.215, -4.2e-3))
    assert zq.overdrive(sweep, VDDQ)[0] == pytest.approx(5e-3)
    with pytest.raises(zq.SampleError):
        zq.overdrive(sweep, 0.40)


def test_short_missing_or_garbled_sweep_raises(tmp_path):
    with pytest.raises(zq.SampleError):
        zq.read_sweep(tmp_path / "absent.txt")
    with pytest.raises(zq.SampleError):
        zq.read_sweep(write_sweep(tmp_path / "short.txt", 0.21, -4e-3, points=100))
    path = write_sweep(tmp_path / "bad.txt", 0.21, -4e-3)
    path.write_text(path.read_text().replace("2.100000e-01", "nan", 1))
    with pytest.raises(zq.SampleError):
        zq.read_sweep(path)
    path.write_text(path.read_text().replace("nan", "x.y", 1))
    with pytest.raises(zq.SampleError):
        zq.read_sweep(path)


def test_receiver_netlist_named_from_its_rxfe():
    own = (ROOT / "circuits" / "rxfe.spice").read_text()
    stripped = "* The cells of bench zq_mismatch\n" + "\n".join(
        line.split(" $ ")[0] for line in own.splitlines() if line.strip() and not line.startswith("*"))
    assert zq.receiver_netlist(stripped) == "schematic"
    flat = ".subckt rxfe inp vref en clk_r clk_f q_r q_f vdd vss\nXMA pre_n inp tail vdd sg13_lv_pmos w=80u l=0.2u\n.ends\n"
    assert zq.receiver_netlist(flat) == "extracted"
    with pytest.raises(zq.SampleError):
        zq.receiver_netlist(".subckt drv pad\n.ends\n")


# the record

def test_worst_is_the_farthest_from_50_ohm_in_either_order():
    values = [50.5, 45.0, 53.0]
    assert values[zq.worst(values)] == 45.0
    assert values[::-1][zq.worst(values[::-1])] == 45.0
    values = [47.0, 54.0]
    assert values[zq.worst(values)] == 54.0
    assert values[::-1][zq.worst(values[::-1])] == 54.0
    with pytest.raises(ValueError):
        zq.worst([])
    with pytest.raises(ValueError):
        zq.worst([50.0, math.nan])


def sample_record(pd_ohm=50.6, pu_ohm=50.5, **changes):
    record = {"corner": "fast", "commit": "abc1234", "dirty": False, "pd_code": 33, "pu_code": 21,
              "pd_ohm": pd_ohm, "pu_ohm": pu_ohm, "netlist": "schematic", "cpu_minutes": 1.0}
    return record | changes


def prose(path):
    return " ".join(path.read_text().split())


def write_runs(folder, records):
    for number, record in enumerate(records, start=1):
        place = folder / f"fast_sample_{number}"
        place.mkdir(parents=True)
        if record is not None:
            (place / zq.RESULT_FILE).write_text(record if isinstance(record, str) else json.dumps(record))
    return folder


def test_record_tables_every_sample_and_the_worst(tmp_path):
    runs = write_runs(tmp_path / "runs", [sample_record(), sample_record(48.0, 53.5), sample_record(51.0, 49.0)])
    rst = tmp_path / "zq.rst"
    status = zq.main(["record", "--runs", str(runs), "--samples", "3", "--rst", str(rst)])
    assert status == 0
    assert re.search(r"^   2\s+33\s+48\.00\s+21\s+53\.50$", rst.read_text(), re.M)
    text = prose(rst)
    assert "worst pull-down is 48.00 ohm (sample 2" in text
    assert "worst pull-up 53.50 ohm (sample 2" in text
    assert "commit abc1234 at the fast corner, with the schematic receiver" in text


def test_record_fails_a_sample_outside_the_goal(tmp_path):
    runs = write_runs(tmp_path / "runs", [sample_record(), sample_record(57.0, 50.0)])
    assert zq.main(["record", "--runs", str(runs), "--samples", "2", "--rst", str(tmp_path / "zq.rst")]) == 1
    assert "Samples 2 miss it." in prose(tmp_path / "zq.rst")


@pytest.mark.parametrize("bad", [None, "{not json", json.dumps(sample_record(pd_ohm="fifty")),
                                 json.dumps(sample_record(pu_code=128)), json.dumps({"failure": "ngspice failed"})])
def test_missing_or_garbled_sample_is_a_failure_without_numbers(tmp_path, bad):
    runs = write_runs(tmp_path / "runs", [sample_record(), bad])
    rst = tmp_path / "zq.rst"
    assert zq.main(["record", "--runs", str(runs), "--samples", "2", "--rst", str(rst)]) == 1
    assert re.search(r"^   2\s+failed$", rst.read_text(), re.M)
    assert "1 of 2 samples failed" in prose(rst)


def test_record_counts_a_sample_without_folder(tmp_path):
    runs = write_runs(tmp_path / "runs", [sample_record()])
    rst = tmp_path / "zq.rst"
    assert zq.main(["record", "--runs", str(runs), "--samples", "2", "--rst", str(rst)]) == 1
    assert "the run left no folder" in prose(rst)


def test_record_of_no_runs_raises(tmp_path):
    rst = tmp_path / "zq.rst"
    assert zq.main(["record", "--runs", str(tmp_path / "absent"), "--samples", "2", "--rst", str(rst)]) == 1
    assert not rst.exists()


def test_samples_of_two_trees_are_not_recorded(tmp_path):
    runs = write_runs(tmp_path / "runs", [sample_record(), sample_record(commit="def5678")])
    rst = tmp_path / "zq.rst"
    assert zq.main(["record", "--runs", str(runs), "--samples", "2", "--rst", str(rst)]) == 1
    assert not rst.exists()


def test_failed_sample_exits_non_zero_and_prints_no_figure(tmp_path, monkeypatch, capsys):
    def broken(rundir, corner):
        raise zq.SampleError("ngspice failed on decide.cir")

    monkeypatch.setattr(zq, "run_sample", broken)
    assert zq.main(["--corner", "fast", "--dir", str(tmp_path)]) == 1
    assert "_ohm =" not in capsys.readouterr().out
    record = json.loads((tmp_path / zq.RESULT_FILE).read_text())
    assert record["failure"] == "ngspice failed on decide.cir"
    assert "pd_ohm" not in record


def test_decision_deck_retried_once_on_a_too_small_time_step(tmp_path, monkeypatch):
    runs = []

    def run(text, folder, name):
        runs.append((re.search(r"method=(\w+)", text).group(1), folder.name))
        if len(runs) == 1:
            raise RuntimeError("ngspice failed on decide.cir (exit 0): doAnalyses: TRAN:  Timestep too small")
        return ""

    monkeypatch.setattr(zq.ngspice, "prepare", lambda folder, corner: folder)
    monkeypatch.setattr(zq.ngspice, "run", run)
    folder, _, method = zq.decide(VDD, VDDQ, {"pd": (30, 31), "pu": (20, 21)}, tmp_path, "fast")
    assert runs == [("gear", "decide"), ("trap", "decide_trap")]
    assert (folder.name, method) == ("decide_trap", "trap")


@pytest.mark.parametrize("messages", [["singular matrix"], ["Timestep too small", "Timestep too small"]])
def test_decision_deck_failure_raises(tmp_path, monkeypatch, messages):
    def run(text, folder, name):
        raise RuntimeError(messages.pop(0))

    monkeypatch.setattr(zq.ngspice, "prepare", lambda folder, corner: folder)
    monkeypatch.setattr(zq.ngspice, "run", run)
    with pytest.raises(RuntimeError):
        zq.decide(VDD, VDDQ, {"pd": (30, 31), "pu": (20, 21)}, tmp_path, "fast")


def test_record_names_the_retried_samples(tmp_path):
    runs = write_runs(tmp_path / "runs", [sample_record(method="gear"), sample_record(method="trap")])
    rst = tmp_path / "zq.rst"
    assert zq.main(["record", "--runs", str(runs), "--samples", "2", "--rst", str(rst)]) == 0
    assert "Sample 2 stopped on a too small time step with Gear's method and was run again" in prose(rst)


def test_record_gives_failure_paths_from_the_sample_folder(tmp_path):
    failure = {"failure": "ngspice failed on /somewhere/build/spec/zq_mismatch/fast_sample_2/decide/decide.cir (exit 0)"}
    runs = write_runs(tmp_path / "runs", [sample_record(), json.dumps(failure)])
    rst = tmp_path / "zq.rst"
    assert zq.main(["record", "--runs", str(runs), "--samples", "2", "--rst", str(rst)]) == 1
    assert "ngspice failed on fast_sample_2/decide/decide.cir (exit 0)" in prose(rst)
    assert "/somewhere" not in rst.read_text()
