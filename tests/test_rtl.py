import os
import pathlib
import re
import subprocess

import numpy as np
import pytest

import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
CASES = ROOT / "tests" / "cases" / "rtl"


def run(command, **options):
    result = subprocess.run(command, capture_output=True, text=True, timeout=300, **options)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} failed:\n{result.stdout}\n{result.stderr}")
    return result.stdout


def compile_bench(tmp_path, bench, modules):
    image = tmp_path / f"{bench}.vvp"
    sources = [str(CASES / f"{bench}.sv")] + [str(ROOT / "rtl" / f"{name}.sv") for name in modules]
    run(["iverilog", "-g2012", "-o", str(image)] + sources)
    return image


def simulate(image, *arguments):
    # an assertion of the logic prints ERROR and lets the run go on, so it is caught here
    text = run(["vvp", "-n", str(image)] + list(arguments))
    if re.search(r"^(ERROR|FATAL)", text, re.MULTILINE):
        raise RuntimeError(text)
    return text


def figure(text, name):
    found = re.findall(rf"\b{name} (-?\d+)", text)
    if not found:
        raise ValueError(f"no {name} in the bench output:\n{text}")
    return int(found[-1])


def user_words(text):
    found = re.search(r"^user words sent (\d+) received (\d+) lost (\d+) errors (\d+)$", text, re.MULTILINE)
    if not found:
        raise ValueError(f"no user word line in the bench output:\n{text}")
    return tuple(int(value) for value in found.groups())


def transfer_edges(text):
    found = re.search(r"^transfer tx_en (-?\d+) strobe (-?\d+) data (-?\d+) strobe_off (-?\d+) tx_off (-?\d+) "
                      r"gate_on (-?\d+) gate_off (-?\d+)$", text, re.MULTILINE)
    if not found:
        raise ValueError(f"no transfer line in the bench output:\n{text}")
    names = ("tx_en", "strobe", "data", "strobe_off", "tx_off", "gate_on", "gate_off")
    return dict(zip(names, (int(value) for value in found.groups())))


@pytest.fixture(scope="module")
def link(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("link"), "link_tb", [path.stem for path in RTL])


def test_generator_matches_the_lane_sequence(tmp_path):
    text = simulate(compile_bench(tmp_path, "prbs_gen_tb", ["prbs_gen"]))
    byte_stream = "".join(re.findall(r"^byte ([01]{8})$", text, re.MULTILINE))
    word_stream = "".join(re.findall(r"^word ([01]{16})$", text, re.MULTILINE))
    assert len(byte_stream) == 320 and len(word_stream) == 640
    assert byte_stream == "".join(map(str, measure.prbs7(320)))
    assert word_stream == "".join(map(str, measure.prbs7(640)))


@pytest.mark.parametrize("flips", [[], [100], [100, 101, 102, 103, 104, 105, 106], [64, 200, 257, 300, 301]])
def test_checker_counts_each_injected_error_once(tmp_path, flips):
    image = compile_bench(tmp_path, "prbs_check_tb", ["prbs_gen", "prbs_check"])
    arguments = [f"+flips={','.join(map(str, flips))}"] if flips else []
    text = simulate(image, *arguments)
    assert figure(text, "locked") == 1
    assert figure(text, "errors") == len(flips)
    assert figure(text, "compared") >= 320 - 32


def test_checker_locks_after_a_zero_preamble(tmp_path):
    text = simulate(compile_bench(tmp_path, "prbs_check_tb", ["prbs_gen", "prbs_check"]), "+lead=3", "+flips=60")
    assert figure(text, "locked") == 1
    assert figure(text, "errors") == 1


def test_checker_never_locks_on_random_bytes(tmp_path):
    text = simulate(compile_bench(tmp_path, "prbs_check_tb", ["prbs_gen", "prbs_check"]), "+mode=random")
    assert figure(text, "locked") == 0
    assert figure(text, "compared") == 0


@pytest.mark.parametrize("latency", [-3, 0, 1, 7, 8, 9, 15, 16, 31, 75])
def test_rotation_rebuilds_words(tmp_path, latency):
    text = simulate(compile_bench(tmp_path, "gearbox_rx_tb", ["gearbox_rx"]), f"+latency={latency}")
    assert figure(text, "wrong") == 0
    assert figure(text, "matched") == (7 if latency < 0 else 8)
    assert figure(text, "marker_found") == 1
    assert figure(text, "marker_position") == latency + 16


def test_rotation_within_a_byte_fails_at_75_bits(tmp_path):
    text = simulate(compile_bench(tmp_path, "gearbox_rx_tb", ["gearbox_rx"]), "+latency=75", "+rotation=3")
    assert figure(text, "matched") == 0


@pytest.mark.parametrize("period_ps, seed", [(5000, 1), (5000, 2), (4900, 3), (5370, 4), (10000, 5)])
def test_fifo_between_unrelated_clocks(tmp_path, period_ps, seed):
    text = simulate(compile_bench(tmp_path, "rx_fifo_tb", ["rx_fifo", "reset_sync"]), f"+rclk_ps={period_ps}", f"+seed={seed}")
    assert figure(text, "bursts") == 20
    assert figure(text, "errors") == 0


def test_fifo_bench_sees_an_overrun(tmp_path):
    # rclk faster than wclk is outside the design and must show up as lost bytes
    text = simulate(compile_bench(tmp_path, "rx_fifo_tb", ["rx_fifo", "reset_sync"]), "+rclk_ps=4000")
    assert figure(text, "errors") > 0


def test_training_on_a_behavioural_link(link):
    text = simulate(link)
    assert "outputs known after reset" in text
    assert figure(text, "train_done") == 1
    assert figure(text, "train_error") == 0
    assert figure(text, "cycles") < 50000
    assert (figure(text, "pu_code"), figure(text, "pd_code")) == (45, 70)
    assert figure(text, "vref_code") == 9
    # sampling point delay0 + code * step UI: eye middle at 1.5 UI is code 38
    assert abs(figure(text, "dly_code") - 38) <= 1
    # the lead byte less the one bit that the strobe delay skips
    assert figure(text, "latency") == 7
    assert figure(text, "gate_misses") == 0
    assert figure(text, "gate_late") == 0
    assert user_words(text) == (24, 24, 0, 0)
    # eight words: lead byte on edge 3, data from 4 to 19, flush on 20, gate word 2, and the
    # gate closing with the strobe
    assert transfer_edges(text) == {"tx_en": 2, "strobe": 3, "data": 4, "strobe_off": 21, "tx_off": 23,
                                    "gate_on": 2, "gate_off": 21}
    assert figure(text, "transfer_bytes") == 18 and figure(text, "transfer_lead") == 0
    # idle exit after an even and an odd count of wclk: first whole word within 32 wclk
    assert figure(text, "idle_exit_0") <= 32 and figure(text, "idle_exit_1") <= 32
    assert figure(text, "received") == 40 and figure(text, "errors") == 0


# sampling point at the trained code 7.5 UI after the bit's start at full speed (4.7 ns) and
# 5.5 UI at half speed (6.9 ns), both inside the lead byte
@pytest.mark.parametrize("arguments, dly_code, latency", [
    (["+delay0=6700"], 51, 1),
    (["+half", "+delay0=5000"], 32, 3),
])
def test_every_user_word_arrives_behind_a_long_strobe_path(link, arguments, dly_code, latency):
    text = simulate(link, *arguments)
    assert figure(text, "train_error") == 0
    assert abs(figure(text, "dly_code") - dly_code) <= 1
    assert figure(text, "latency") == latency
    assert figure(text, "gate_misses") == 0 and figure(text, "gate_late") == 0
    assert user_words(text) == (24, 24, 0, 0)
    assert figure(text, "idle_exit_0") <= 32 and figure(text, "idle_exit_1") <= 32
    assert figure(text, "received") == 40 and figure(text, "errors") == 0


def test_training_keeps_codes_when_calibration_cannot_succeed(link):
    # the first rclk edge here comes 12 ns after the first strobed byte is launched
    text = simulate(link, "+open=1", "+first_rclk_ps=12000")
    assert figure(text, "train_error") == 2
    assert (figure(text, "pu_code"), figure(text, "pd_code")) == (64, 64)
    assert 30000 < figure(text, "cycles") < 50000
    # 256 steps of 24 wclk with the bench resistor connected, inside the model's phase limit
    assert 256 * 24 <= figure(text, "zq_phase_max") < 6400
    assert figure(text, "check_errors") == 0 and figure(text, "errors") == 0


def test_training_across_a_transition_with_75_bits_of_latency(link):
    # one whole transition in range and no whole eye: middle of the transition plus half a UI
    # (code 100); 75 bits more in the receive pipeline and the lead byte less the one bit that
    # the strobe delay skips, so three whole words of each burst fall inside the gate
    text = simulate(link, "+delay0=500", "+step=100", "+extra=75")
    assert figure(text, "train_error") == 0
    assert abs(figure(text, "dly_code") - 100) <= 8
    assert figure(text, "latency") == 82
    assert user_words(text) == (24, 9, 0, 0)
    assert figure(text, "errors") == 0


def test_synthesis(tmp_path):
    env = dict(os.environ, TMPDIR="/tmp")
    text = run(["yosys", "-p", f"read_slang {' '.join(map(str, RTL))}; synth -top souva_top; stat"],
               cwd=tmp_path, env=env)
    cells = [int(value) for value in re.findall(r"^\s+(\d+) cells$", text, re.MULTILINE)]
    assert cells and cells[-1] > 1000
    assert "ERROR" not in text


def test_lint():
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "-Wno-fatal", "--top-module", "souva_top"]
                            + [str(path) for path in RTL], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    warnings = re.findall(r"^%Warning-(\w+)", result.stderr, re.MULTILINE)
    assert sorted(warnings) == ["SYNCASYNCNET", "UNUSEDSIGNAL"]


def pass_map(*lengths, first="1"):
    """Pass map of alternating runs, code 0 first; the first run passes unless told."""
    other = "0" if first == "1" else "1"
    return "".join((first if index % 2 == 0 else other) * length for index, length in enumerate(lengths))


@pytest.fixture(scope="module")
def eyescan_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("eyescan"), "eyescan_tb", ["eyescan"])


def eye_choice(image, first, vref, second):
    assert len(first) == 128 and len(second) == 128 and len(vref) == 32
    text = simulate(image, f"+first={first[::-1]}", f"+vref={vref[::-1]}", f"+second={second[::-1]}")
    return {name: figure(text, name) for name in ("first_delay", "vref_code", "dly_code", "failure")}


# pass maps of the lane trained on the model at fast (6.2 ps a code, about 100 codes a UI) and
# typical (10 ps a code, about 62 codes a UI); the model's own burst scan at fast and VREF 6
# fails from code 43 to about 70, so the eye's middle lies half a UI beyond
FAST_VREF = pass_map(2, 10, 20, first="0")
FAST_FIRST = pass_map(37, 37, 54)
FAST_SECOND = pass_map(35, 1, 1, 34, 57)
FAST_MIDDLE = 106


@pytest.mark.parametrize("mirrored", [False, True])
def test_a_pass_inside_the_transition_is_not_an_eye(eyescan_bench, mirrored):
    first, second = (FAST_FIRST[::-1], FAST_SECOND[::-1]) if mirrored else (FAST_FIRST, FAST_SECOND)
    middle = 127 - FAST_MIDDLE if mirrored else FAST_MIDDLE
    found = eye_choice(eyescan_bench, first, FAST_VREF, second)
    assert found["failure"] == 0
    assert found["vref_code"] == 6
    assert abs(found["first_delay"] - middle) <= 10
    assert abs(found["dly_code"] - middle) <= 10


# the model's second sweep at fast and VREF 6 (schematic parameters): on transistors the
# lane's own eye at these codes runs from 56 to 125, so its middle is 90.5
@pytest.mark.parametrize("mirrored", [False, True])
def test_a_partial_eye_at_fast_is_placed_within_the_line_span(eyescan_bench, mirrored):
    second = pass_map(25, 1, 2, 29, 71)
    middle = 90.5
    if mirrored:
        second, middle = second[::-1], 127 - middle
    found = eye_choice(eyescan_bench, FAST_FIRST, FAST_VREF, second)
    assert found["failure"] == 0
    assert abs(found["dly_code"] - middle) <= 3


def test_two_passes_inside_both_transitions_of_slice_a(eyescan_bench):
    found = eye_choice(eyescan_bench, pass_map(35, 2, 1, 31, 59), FAST_VREF, pass_map(32, 34, 2, 1, 59))
    assert found["failure"] == 0
    assert abs(found["first_delay"] - FAST_MIDDLE) <= 10
    assert abs(found["dly_code"] - FAST_MIDDLE) <= 10


@pytest.mark.parametrize("second, middle", [
    (pass_map(33, 21, 42, 21, 11), 74.5),
    (pass_map(28, 1, 2, 23, 36, 1, 1, 2, 1, 21, 12), 71.5),
])
def test_the_whole_eye_is_kept_at_typical(eyescan_bench, second, middle):
    found = eye_choice(eyescan_bench, pass_map(32, 24, 38, 24, 10), pass_map(2, 11, 19, first="0"), second)
    assert found["failure"] == 0
    assert found["vref_code"] == 7
    assert abs(found["first_delay"] - 74.5) <= 1
    assert abs(found["dly_code"] - middle) <= 1


def test_a_sweep_with_only_short_passes_fails(eyescan_bench):
    found = eye_choice(eyescan_bench, pass_map(60, 3, 65, first="0"), FAST_VREF, FAST_SECOND)
    assert found["failure"] == 1
