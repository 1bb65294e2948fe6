import math
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import model_eye  # noqa: E402
import params  # noqa: E402

VDDQ = 0.4
UI = 625e-12
DT = 5e-12
SAMPLES = 420
# the tables start 100 ps before the edge, as the step bench gives them
T0 = 100e-12
# every leg is a linear conductance: base 10 mS, leg k 2^k / 6400 S
BASE = 0.01
UNIT = 1.0 / 6400
REF_CODE = 64
R_BENCH = 50.0
SOURCES = ("souva_divider.sv", "souva_serialiser.sv", "souva_slice.sv", "slice_tb.sv")


def conductance(code):
    return BASE + UNIT * code


def unit_rise(t):
    """Ramp from 0.5 ns to 0.7 ns."""
    return np.clip((t - 0.5e-9) / 0.2e-9, 0.0, 1.0)


def unit_fall(t):
    """Exponential from 0.5 ns with 0.1 ns, unlike the rise on purpose."""
    return np.where(t > 0.5e-9, 1.0 - np.exp(-(np.maximum(t, 0.5e-9) - 0.5e-9) / 0.1e-9), 0.0)


def bump(t, height, centre):
    return height * np.clip(1.0 - np.abs(t - centre) / 0.1e-9, 0.0, None)


def hand_params():
    volts = [VDDQ * k / 20 for k in range(21)]
    t = DT * np.arange(SAMPLES) - T0
    high = VDDQ * R_BENCH * conductance(REF_CODE) / (1 + R_BENCH * conductance(REF_CODE))
    rise = high * unit_rise(t)
    fall = high * (1.0 - unit_fall(t))
    # far-end crosstalk, negative for a rising neighbour and of another size for a falling one
    xt_rise = bump(t, -0.010, 0.6e-9)
    xt_fall = bump(t, 0.006, 0.6e-9)
    codes = np.arange(128)
    return {
        "corner": "hand", "vdd": 1.2, "vddq": VDDQ, "ck800": 2 * UI,
        "driver": {"pad_volts": volts,
                   "pu_base": [BASE * (VDDQ - v) for v in volts],
                   "pu_legs": [[UNIT * 2 ** k * (VDDQ - v) for v in volts] for k in range(7)],
                   "pd_base": [BASE * v for v in volts],
                   "pd_legs": [[UNIT * 2 ** k * v for v in volts] for k in range(7)]},
        "line": {"dt": DT, "t0": T0, "dq_rise": rise.tolist(), "dq_fall": fall.tolist(),
                 "xt_rise": xt_rise.tolist(), "xt_fall": xt_fall.tolist(),
                 "dqs_rise": (2 * rise - high).tolist(), "dqs_fall": (high - 2 * rise).tolist(),
                 "ref_pu_code": REF_CODE, "ref_pd_code": REF_CODE, "level_high": high, "level_low": 0.0},
        "tx": {"launch": 3.5e-9, "dqs_skew": 0.0},
        "rx": {"dq_delay_rise": 50e-12, "dq_delay_fall": 50e-12, "offset_r": 0.0, "offset_f": 0.0,
               "resolve": 200e-12, "wake": 10e-9, "dqs_wake": 10e-9,
               "vref_step": VDDQ / 32, "vref_tau": 10e-9, "pin_cap": 4e-13},
        "strobe": {"rise": [(500e-12 + 5e-12 * codes).tolist(), (900e-12 + 10e-12 * codes).tolist()],
                   "fall": [(500e-12 + 5e-12 * codes).tolist(), (900e-12 + 10e-12 * codes).tolist()]},
        "gate": {"open_offset_full": [4.675e-9 + 0.625e-9 * g for g in range(8)],
                 "open_offset_half": [9.05e-9 + 1.25e-9 * g for g in range(8)],
                 "rx_rst_hold": 2.5e-9, "first_rclk": 150e-12},
        "calibration": {"r_bench": R_BENCH},
    }


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if not (shutil.which("iverilog") and shutil.which("vvp")):
        pytest.fail("Icarus is not installed")
    folder = tmp_path_factory.mktemp("model")
    image = folder / "slice_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "slice_tb"]
                          + [str(ROOT / "model" / s) for s in SOURCES], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    param_dir = params.write(folder / "params", hand_params(), command="pytest tests/test_model.py")
    return image, param_dir


def run(bench, param_dir=None, **plusargs):
    image, default_dir = bench
    command = ["vvp", "-n", str(image), f"+params={param_dir or default_dir}"]
    command += [f"+{key}={value}" for key, value in plusargs.items()]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def errors(log):
    return [line for line in log.splitlines() if line.startswith(("ERROR", "FATAL"))]


def calibration(bench, **plusargs):
    code, log = run(bench, test="zq", **plusargs)
    assert code == 0 and not errors(log), log
    line = next(line for line in log.splitlines() if line.startswith("PAD"))
    fields = line.split()
    return float(fields[1]), int(fields[3])


@pytest.mark.parametrize("pu_code", [37, 100])
def test_pull_up_against_bench_resistor_to_ground(bench, pu_code):
    # 37: 63.4 ohm gives 0.1764 V, so cmp 0 (pull-up too weak); 100: 39.0 ohm gives 0.2247 V
    g = conductance(pu_code)
    expected = VDDQ * R_BENCH * g / (1 + R_BENCH * g)
    pad, cmp = calibration(bench, pu=pu_code, zq_hi=0)
    assert pad == pytest.approx(expected, abs=1e-6)
    assert cmp == (1 if expected > VDDQ / 2 else 0)


@pytest.mark.parametrize("pd_code", [37, 100])
def test_pull_down_against_bench_resistor_to_vddq(bench, pd_code):
    # 37: 0.2236 V, so cmp 1 (pull-down too weak, code must rise); 100: 0.1753 V
    expected = VDDQ / (1 + R_BENCH * conductance(pd_code))
    pad, cmp = calibration(bench, pd=pd_code, zq_hi=1)
    assert pad == pytest.approx(expected, abs=1e-6)
    assert cmp == (1 if expected > VDDQ / 2 else 0)


@pytest.mark.parametrize("zq_hi, level, decision", [(0, VDDQ, 1), (1, 0.0, 0)])
def test_open_bench_resistor(bench, zq_hi, level, decision):
    # with nothing on the pad, the pull-up alone lifts it to vddq and the pull-down holds it at ground
    pad, cmp = calibration(bench, pu=64, pd=64, zq_hi=zq_hi, open=1)
    assert pad == pytest.approx(level, abs=1e-6)
    assert cmp == decision


def test_calibration_time_out(bench):
    # 256 steps of 24 wclk end a phase in the logic, so a bench resistor held past them is flagged
    code, log = run(bench, test="zq", pu=64, zq_hi=0, hold=6100)
    assert code == 0 and not errors(log)
    code, log = run(bench, test="zq", pu=64, zq_hi=0, hold=6300)
    assert any("past its time-out" in line for line in errors(log))


def reference_pad(time, victim, neighbours, high):
    """Superposition of the hand-made steps, with time 0 at the first bit's serialiser edge.

    The lines are low before the pattern and after it."""
    pad = np.zeros_like(time)
    for bits, scale in ((victim, None), (neighbours[0], 1.0), (neighbours[1], 1.0)):
        previous = 0
        for k, bit in enumerate(list(bits) + [0] * 8):
            if bit == previous:
                continue
            tau = time - k * UI
            if scale is None:
                pad += high * (unit_rise(tau) if bit else -unit_fall(tau))
            else:
                pad += bump(tau, -0.010, 0.6e-9) if bit else bump(tau, 0.006, 0.6e-9)
            previous = bit
    return pad


def test_single_edges_superposed(bench, tmp_path):
    victim = [0, 0, 1, 1, 1, 0, 0, 0]
    quiet = [0] * 8
    high = hand_params()["line"]["level_high"]
    time, pad = model_eye.pad_waveform(bench[1], tmp_path, victim, (quiet, quiet), UI, REF_CODE, REF_CODE, DT)
    assert time.size == int(round(16 * UI / DT)) + 1
    expected = reference_pad(time, victim, (quiet, quiet), high)
    assert np.max(np.abs(pad - expected)) < 0.3e-3
    # half-way up the ramp and 0.1 ns down the exponential
    assert np.interp(2 * UI + 0.6e-9, time, pad) == pytest.approx(high / 2, abs=0.3e-3)
    assert np.interp(5 * UI + 0.6e-9, time, pad) == pytest.approx(high * math.exp(-1), abs=0.3e-3)


def test_neighbours_add_their_own_steps(bench, tmp_path):
    victim = [0] * 8
    rising = [0, 0, 0, 1, 1, 1, 1, 1]
    falling = [1, 1, 1, 1, 1, 0, 0, 0]
    high = hand_params()["line"]["level_high"]
    time, pad = model_eye.pad_waveform(bench[1], tmp_path, victim, (rising, falling), UI, REF_CODE, REF_CODE, DT)
    expected = reference_pad(time, victim, (rising, falling), high)
    assert np.max(np.abs(pad - expected)) < 0.3e-3
    assert np.interp(3 * UI + 0.6e-9, time, pad) == pytest.approx(-0.010, abs=0.3e-3)
    assert np.interp(5 * UI + 0.6e-9, time, pad) == pytest.approx(0.006, abs=0.3e-3)


def line_pads(bench, after):
    code, log = run(bench, test="lines", after=after)
    assert code == 0 and not errors(log), log
    rows = [line.split() for line in log.splitlines() if line.startswith("LINE ")]
    assert [int(row[1]) for row in rows] == list(range(8))
    return [float(row[2]) for row in rows]


def test_every_line_with_its_own_neighbours(bench):
    # line 1 rises and line 6 falls together: each couples only into the lines beside it, and
    # lines 0 and 7 have one neighbour each
    high = hand_params()["line"]["level_high"]
    pads = line_pads(bench, 0.6e-9)
    assert pads[1] == pytest.approx(high / 2, abs=1e-6)
    assert pads[6] == pytest.approx(high * math.exp(-1), abs=1e-6)
    for line, expected in ((0, -0.010), (2, -0.010), (3, 0.0), (4, 0.0), (5, 0.006), (7, 0.006)):
        assert pads[line] == pytest.approx(expected, abs=1e-6), line
    # settled: line 1 high, the rest low, no crosstalk left
    pads = line_pads(bench, 2e-9)
    assert pads == pytest.approx([0.0, high, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], abs=1e-9)


def test_unknown_byte_on_a_line_is_reported(bench):
    code, log = run(bench, test="lines", unknown_line=5)
    assert any("line 5's byte unknown while tx_en is high" in line for line in errors(log)), log
    assert not any("line 4's" in line or "line 6's" in line for line in errors(log))


def test_high_level_follows_the_code(bench, tmp_path):
    # code 100 against the 50 ohm far end: 0.2247 V instead of 0.2 V at the reference code 64
    ones = [1] * 16
    quiet = [0] * 16
    time, pad = model_eye.pad_waveform(bench[1], tmp_path, ones, (quiet, quiet), UI, 100, REF_CODE, DT)
    g = conductance(100)
    assert np.interp(12 * UI, time, pad) == pytest.approx(VDDQ * 50 * g / (1 + 50 * g), abs=1e-5)


def test_thermometer_word(bench):
    code, log = run(bench, test="dly", dly_word="0000000000000000000000000000ffff")
    assert code == 0 and not errors(log)
    assert "DLY 16" in log
    code, log = run(bench, test="dly", dly_word="0000000000000000000000000000fff7")
    assert any("not a thermometer word" in line for line in errors(log))


def test_word_clocks_in_phase_after_reset(bench):
    # the dividers start from different states and run apart until reset; reset falls on
    # the ck800 edge at 10.625 ns, so the edge at 11.875 ns retimes it and the first wclk
    # rises three ck800 periods later
    code, log = run(bench, test="dly")
    assert code == 0 and not errors(log)
    before = next(line.split() for line in log.splitlines() if line.startswith("BEFORE"))
    assert float(before[1]) > 0 and float(before[2]) > 0 and float(before[1]) != float(before[2])
    rows = [line.split() for line in log.splitlines() if line.startswith("WCLK")]
    assert len(rows) == 4
    for k, (_, index, a, b) in enumerate(rows):
        assert float(a) == float(b) == pytest.approx(11875.0 + 3 * 1250.0 + 5000.0 * k)


def burst_bytes(log):
    """Bytes sent and received; an unknown received byte is None."""
    sent = [int(line.split()[1], 16) for line in log.splitlines() if line.startswith("TX ")]
    received = [None if "x" in line.split()[1] else int(line.split()[1], 16)
                for line in log.splitlines() if line.startswith("RX ")]
    return sent, received


def stream(values):
    return [value >> i & 1 for value in values for i in range(8)]


def best_shift(sent, received):
    """Shift of the received stream against the sent one with fewest errors, and those errors."""
    best = None
    for shift in range(-16, 17):
        pairs = [(received[i], sent[i + shift]) for i in range(len(received)) if 0 <= i + shift < len(sent)]
        wrong = sum(a != b for a, b in pairs)
        if len(pairs) > len(sent) - 20 and (best is None or wrong < best[1]):
            best = (shift, wrong)
    return best


@pytest.mark.parametrize("latency", [0, 3])
def test_burst_round_trip(bench, latency):
    # gate_delay 5 opens 1.3 ns before the first strobe edge, dly 97 samples mid-bit
    code, log = run(bench, test="burst", words=12, gate_word=0, gate_delay=5, dly=97, vref=8, pu=REF_CODE,
                    pd=REF_CODE, latency=latency)
    assert code == 0 and not errors(log), log
    sent, received = burst_bytes(log)
    assert len(sent) == 12 and len(received) == 13
    shift, wrong = best_shift(stream(sent), stream(received[1:]))
    assert wrong == 0
    assert shift == 1 - latency


BURST = {"test": "burst", "words": 12, "gate_word": 0, "gate_delay": 5, "dly": 97, "vref": 8, "pu": REF_CODE,
         "pd": REF_CODE}


def test_strobe_edges_at_a_sleeping_strobe_receiver(bench):
    # 13 strobed bytes of eight edges each, every one at a receiver that is off
    code, log = run(bench, **BURST, wake="never")
    assert code == 0
    assert len([line for line in errors(log) if "reached dqs_rx" in line]) == 104


def test_strobe_edges_inside_the_strobe_receiver_wake(bench, tmp_path):
    # rx_en rises with the burst's first word; edge j crosses 5 + 4.1 + 0.625 j ns later, so
    # edges 0 to 5 come inside a 12.5 ns wake, the last 0.275 ns before its end
    p = hand_params()
    p["rx"]["dqs_wake"] = 12.5e-9
    params.write(tmp_path, p, command="pytest")
    code, log = run(bench, param_dir=tmp_path, **BURST, wake="late")
    assert code == 0
    early = [float(re.search(r"dqs_rx (\S+) s before", line).group(1)) for line in errors(log)
             if "reached dqs_rx" in line]
    assert len(early) == 6
    assert min(early) == pytest.approx(0.275e-9, abs=2e-12)
    assert max(early) == pytest.approx(3.4e-9, abs=2e-12)


def test_strobe_receiver_awake_after_its_own_wake(bench, tmp_path):
    # the preamplifier woken long ago, dqs_rx not: the edges are lost all the same
    p = hand_params()
    p["rx"]["dqs_wake"] = 400e-9
    params.write(tmp_path, p, command="pytest")
    code, log = run(bench, param_dir=tmp_path, **BURST)
    assert code == 0 and any("reached dqs_rx" in line for line in errors(log))
    code, log = run(bench, **BURST)
    assert code == 0 and not errors(log), log


def test_byte_given_with_tx_en_low(bench):
    code, log = run(bench, **BURST, stray=1)
    assert code == 0
    assert len([line for line in errors(log) if "while tx_en is low" in line]) == 30


def test_deserialiser_bytes_lost_in_idle(bench):
    code, log = run(bench, **BURST, idle=40)
    assert code == 0 and not errors(log), log
    first, second = log.split("SECOND")
    sent, received = burst_bytes(second)
    # the first rclk edge after idle carries the latches' unknown contents
    assert re.search(r"^RX xx$", second, re.M)
    assert received[0] is None
    shift, wrong = best_shift(stream(sent), stream(received[1:]))
    assert wrong == 0 and shift == 1
    # without idle the same edge carries the previous burst's last byte
    assert burst_bytes(first)[1][0] == 0


def test_gate_opening_on_a_strobe_edge(bench, tmp_path):
    # gate_delay 7 opens 9.05 ns after the edge, where a 3.45 ns launch puts the first strobe edge
    p = hand_params()
    p["tx"]["launch"] = 3.45e-9
    params.write(tmp_path, p, command="pytest")
    code, log = run(bench, param_dir=tmp_path, test="burst", words=4, gate_word=0, gate_delay=7, dly=97,
                    pu=REF_CODE, pd=REF_CODE)
    assert any("byte boundary unknown" in line for line in errors(log))
    assert "RX xx" in log


def garble(folder, name, row, text):
    path = folder / name
    lines = path.read_text().splitlines()
    lines[row] = text
    path.write_text("\n".join(lines) + "\n")


def test_parameters_round_trip(tmp_path):
    p = hand_params()
    params.write(tmp_path, p, command="pytest")
    back = params.read(tmp_path)
    assert back["line"]["dq_rise"] == pytest.approx(p["line"]["dq_rise"], rel=1e-9, abs=1e-15)
    assert back["driver"]["pd_legs"][6] == pytest.approx(p["driver"]["pd_legs"][6], rel=1e-9)
    assert back["strobe"]["fall"][1][127] == pytest.approx(p["strobe"]["fall"][1][127])
    assert back["corner"] == "hand" and back["line"]["ref_pu_code"] == REF_CODE
    assert (tmp_path / "main.txt").read_text().startswith("# pytest\n")


@pytest.mark.parametrize("name, row, text", [
    ("line.txt", 5, "0.1 0.2 abc 0.0 0.1 0.1"),
    ("line.txt", 5, "0.1 0.2 0.0 0.1 0.1"),
    ("driver.txt", 0, "0.0 1 2 3"),
    ("main.txt", 3, "vdd_q 0.4"),
    ("main.txt", 20, "rx_vref_step 0.0125"),
])
def test_garbled_parameters_fail(bench, tmp_path, name, row, text):
    params.write(tmp_path, hand_params(), command="pytest")
    garble(tmp_path, name, row, text)
    with pytest.raises(params.ParameterError):
        params.read(tmp_path)
    code, log = run(bench, param_dir=tmp_path, test="dly")
    assert code != 0 and any("model parameters" in line for line in errors(log))


def test_missing_line_of_a_table_fails(bench, tmp_path):
    params.write(tmp_path, hand_params(), command="pytest")
    path = tmp_path / "strobe.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(params.ParameterError):
        params.read(tmp_path)
    code, log = run(bench, param_dir=tmp_path, test="dly")
    assert code != 0


def test_write_refuses_a_short_table(tmp_path):
    p = hand_params()
    p["driver"]["pu_legs"][3] = p["driver"]["pu_legs"][3][:20]
    with pytest.raises(params.ParameterError):
        params.write(tmp_path, p)
    p = hand_params()
    p["line"]["xt_fall"][7] = math.nan
    with pytest.raises(params.ParameterError):
        params.write(tmp_path, p)
    # a launch that a later bit of the previous word gives, 0.11 ns after the edge
    p = hand_params()
    p["tx"]["launch"] = 0.11e-9
    with pytest.raises(params.ParameterError):
        params.write(tmp_path, p)


def test_strobe_arrival_and_gate_choice():
    # launch 3.5 ns plus the strobe step's zero crossing, half-way up its ramp at 0.6 ns
    p = hand_params()
    assert params.strobe_arrival(p) == pytest.approx(4.1e-9, abs=1e-13)
    p["tx"]["dqs_skew"] = 20e-12
    assert params.strobe_arrival(p) == pytest.approx(4.08e-9, abs=1e-13)
    # preamble from 6.6 to 9.1 ns: gate_delay 5 opens at 7.8 ns, 1.2 ns from its start
    extra, delay, margin = params.gate_choice(hand_params(), "full", 1)
    assert (extra, delay) == (0, 5)
    assert margin == pytest.approx(1.2e-9, abs=1e-13)
    # half speed: first edge at 10 + 4.1 + 3 * 1.25 ns, preamble from 12.85 ns; 9.05 + 5 * 1.25 = 15.3 ns
    extra, delay, margin = params.gate_choice(hand_params(), "half", 1)
    assert (extra, delay) == (0, 5)
    assert margin == pytest.approx(2.45e-9, abs=1e-13)


def test_half_speed_pad_waveform(bench, tmp_path):
    # at half speed bit 0 leaves three more full-speed periods after the edge, and the grid follows it
    victim = [0, 0, 1, 1, 1, 0, 0, 0]
    quiet = [0] * 8
    high = hand_params()["line"]["level_high"]
    time, pad = model_eye.pad_waveform(bench[1], tmp_path, victim, (quiet, quiet), 2 * UI, REF_CODE, REF_CODE, DT)
    expected = np.zeros_like(time)
    expected += high * unit_rise(time - 2 * 2 * UI) - high * unit_fall(time - 5 * 2 * UI)
    assert np.max(np.abs(pad - expected)) < 0.3e-3


def test_eye_bench_refuses_bad_patterns(bench, tmp_path):
    quiet = [0] * 8
    with pytest.raises(ValueError):
        model_eye.pad_waveform(bench[1], tmp_path, [0, 2, 1], (quiet, quiet), UI, REF_CODE, REF_CODE, DT)
    with pytest.raises(ValueError):
        model_eye.pad_waveform(bench[1], tmp_path, quiet, (quiet,), UI, REF_CODE, REF_CODE, DT)
    with pytest.raises(ValueError):
        model_eye.pad_waveform(bench[1], tmp_path, quiet, (quiet, quiet), UI, 128, REF_CODE, DT)
    with pytest.raises(model_eye.ModelError):
        model_eye.pad_waveform(tmp_path / "none", tmp_path, quiet, (quiet, quiet), UI, REF_CODE, REF_CODE, DT)
