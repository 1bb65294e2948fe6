"""Parameter files of the real-number model.

The model reads a folder of plain text files with $fscanf at time 0. Each
file opens with one comment line that names the command which wrote it.

| File | Rows | Columns |
|---|---|---|
| main.txt | one a scalar | key, value (SI units) |
| driver.txt | 21 pad voltages | pad_volts, pu_base, pu_leg0..6, pd_base, pd_leg0..6 |
| line.txt | line_samples | dq_rise, dq_fall, xt_rise, xt_fall, dqs_rise, dqs_fall |
| strobe.txt | 128 codes | rise_full, fall_full, rise_half, fall_half |
| gate.txt | 8 gate_delay codes | open_offset_full, open_offset_half |

Pull-up currents leave the pad and pull-down currents enter it. Sample k of
a step response lies k * dt - t0 after the driver's data edge at the
serialiser output.
"""
import math
import pathlib
import sys

LEGS = 7
PAD_POINTS = 21
CODES = 128
GATE_CODES = 8

# main.txt, in file order: (key in the file, group, name in the group)
SCALARS = (
    ("corner", None, "corner"),
    ("vdd", None, "vdd"),
    ("vddq", None, "vddq"),
    ("ck800", None, "ck800"),
    ("line_dt", "line", "dt"),
    ("line_t0", "line", "t0"),
    ("line_samples", "line", None),
    ("line_ref_pu_code", "line", "ref_pu_code"),
    ("line_ref_pd_code", "line", "ref_pd_code"),
    ("line_level_high", "line", "level_high"),
    ("line_level_low", "line", "level_low"),
    ("tx_launch", "tx", "launch"),
    ("tx_dqs_skew", "tx", "dqs_skew"),
    ("rx_dq_delay_rise", "rx", "dq_delay_rise"),
    ("rx_dq_delay_fall", "rx", "dq_delay_fall"),
    ("rx_offset_r", "rx", "offset_r"),
    ("rx_offset_f", "rx", "offset_f"),
    ("rx_resolve", "rx", "resolve"),
    ("rx_wake", "rx", "wake"),
    ("dqs_wake", "rx", "dqs_wake"),
    ("rx_vref_step", "rx", "vref_step"),
    ("rx_vref_tau", "rx", "vref_tau"),
    ("rx_pin_cap", "rx", "pin_cap"),
    ("gate_rx_rst_hold", "gate", "rx_rst_hold"),
    ("gate_first_rclk", "gate", "first_rclk"),
    ("calibration_r_bench", "calibration", "r_bench"),
)
STEPS = ("dq_rise", "dq_fall", "xt_rise", "xt_fall", "dqs_rise", "dqs_fall")
CODE_KEYS = ("line_ref_pu_code", "line_ref_pd_code")
# scalars that must be above zero
POSITIVE = ("vdd", "vddq", "ck800", "line_dt", "rx_vref_step", "rx_vref_tau", "rx_resolve",
            "gate_rx_rst_hold", "calibration_r_bench")
NOT_NEGATIVE = ("line_t0", "tx_launch", "rx_dq_delay_rise", "rx_dq_delay_fall", "rx_wake", "dqs_wake",
                "rx_pin_cap", "gate_first_rclk")
MAX_SAMPLES = 20000
# ser8 takes its byte two ck800 periods, half a word, after the wclk edge
TAKE_PERIODS = 2


class ParameterError(ValueError):
    pass


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{where} is not finite: {value!r}")
    return value


def vector(values, length, where):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise ParameterError(f"{where} is not a list")
    if length is not None and len(values) != length:
        raise ParameterError(f"{where} has {len(values)} entries, not {length}")
    return [number(v, f"{where}[{k}]") for k, v in enumerate(values)]


def group(p, name):
    if not isinstance(p.get(name), dict):
        raise ParameterError(f"parameter group {name} is missing")
    return p[name]


def entry(source, key, where):
    if key not in source:
        raise ParameterError(f"{where} is missing")
    return source[key]


def scalars(p):
    """The values of main.txt in file order, checked."""
    line = group(p, "line")
    samples = len(entry(line, "dq_rise", "line.dq_rise"))
    values = {}
    for key, name_group, name in SCALARS:
        if key == "line_samples":
            values[key] = samples
            continue
        source = p if name_group is None else group(p, name_group)
        value = entry(source, name, key)
        if key == "corner":
            if not isinstance(value, str) or not value or any(c.isspace() for c in value):
                raise ParameterError(f"corner must be one word, not {value!r}")
            values[key] = value
        else:
            values[key] = number(value, key)
    for key in CODE_KEYS:
        if values[key] != int(values[key]) or not 0 <= values[key] < CODES:
            raise ParameterError(f"{key} must be a code 0..{CODES - 1}, not {values[key]}")
        values[key] = int(values[key])
    for key in POSITIVE:
        if values[key] <= 0:
            raise ParameterError(f"{key} must be above zero, not {values[key]}")
    for key in NOT_NEGATIVE:
        if values[key] < 0:
            raise ParameterError(f"{key} must not be negative, not {values[key]}")
    if not 2 <= samples <= MAX_SAMPLES:
        raise ParameterError(f"step responses need 2 to {MAX_SAMPLES} samples, not {samples}")
    # the model takes the byte half a word after the wclk edge, as ser8 does, so bit 0 must leave later
    take = TAKE_PERIODS * values["ck800"]
    if values["tx_launch"] - values["tx_dqs_skew"] <= take:
        raise ParameterError(f"tx launch {values['tx_launch']:.3g} s comes before ser8 takes its byte "
                             f"{take:.3g} s after the wclk edge; bit 0 of a byte set at an edge leaves later")
    if values["line_t0"] > (samples - 2) * values["line_dt"]:
        raise ParameterError("line t0 lies past the end of the step responses")
    if values["line_level_high"] <= values["line_level_low"]:
        raise ParameterError("line level_high must lie above level_low")
    return values


def tables(p):
    """Rows of driver.txt, line.txt, strobe.txt and gate.txt, checked."""
    driver = group(p, "driver")
    volts = vector(entry(driver, "pad_volts", "driver.pad_volts"), PAD_POINTS, "driver.pad_volts")
    if any(b <= a for a, b in zip(volts, volts[1:])):
        raise ParameterError("driver.pad_volts must rise")
    columns = [volts]
    for side in ("pu", "pd"):
        columns.append(vector(entry(driver, f"{side}_base", f"driver.{side}_base"), PAD_POINTS,
                              f"driver.{side}_base"))
        legs = entry(driver, f"{side}_legs", f"driver.{side}_legs")
        if isinstance(legs, (str, bytes)) or len(legs) != LEGS:
            raise ParameterError(f"driver.{side}_legs must hold {LEGS} tables")
        columns += [vector(leg, PAD_POINTS, f"driver.{side}_legs[{k}]") for k, leg in enumerate(legs)]
    driver_rows = list(zip(*columns))

    line = group(p, "line")
    samples = len(entry(line, "dq_rise", "line.dq_rise"))
    line_rows = list(zip(*[vector(entry(line, key, f"line.{key}"), samples, f"line.{key}") for key in STEPS]))

    strobe = group(p, "strobe")
    strobe_columns = []
    for band in range(2):
        for key in ("rise", "fall"):
            bands = entry(strobe, key, f"strobe.{key}")
            if isinstance(bands, (str, bytes)) or len(bands) != 2:
                raise ParameterError(f"strobe.{key} must hold two bands")
            column = vector(bands[band], CODES, f"strobe.{key}[{band}]")
            if any(v < 0 for v in column):
                raise ParameterError(f"strobe.{key}[{band}] holds a negative delay")
            strobe_columns.append(column)
    strobe_rows = list(zip(*strobe_columns))

    gate = group(p, "gate")
    gate_columns = [vector(entry(gate, f"open_offset_{speed}", f"gate.open_offset_{speed}"), GATE_CODES,
                           f"gate.open_offset_{speed}") for speed in ("full", "half")]
    if any(v < 0 for column in gate_columns for v in column):
        raise ParameterError("gate offsets must not be negative")
    gate_rows = list(zip(*gate_columns))
    return {"driver.txt": driver_rows, "line.txt": line_rows, "strobe.txt": strobe_rows, "gate.txt": gate_rows}


def format_value(value):
    if isinstance(value, str):
        return value
    if isinstance(value, int):
        return str(value)
    return f"{value:.10e}"


def write(directory, p, command=None):
    """Write the parameter set p into directory, after checking it whole."""
    if not isinstance(p, dict):
        raise ParameterError("the parameter set must be a dict")
    values = scalars(p)
    rows = tables(p)
    command = command or " ".join(["python3"] + sys.argv)
    comment = "# " + " ".join(command.split())
    directory = pathlib.Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    texts = {"main.txt": [f"{key} {format_value(value)}" for key, value in values.items()]}
    for name, table in rows.items():
        texts[name] = [" ".join(format_value(v) for v in row) for row in table]
    for name, lines in texts.items():
        (directory / name).write_text("\n".join([comment] + lines) + "\n")
    return directory


def read_lines(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParameterError(f"missing parameter file {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise ParameterError(f"{path} does not start with its command line")
    return lines[1:]


def parse_float(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ParameterError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ParameterError(f"{where}: {text!r} is not finite")
    return value


def read_rows(path, rows, columns):
    lines = read_lines(path)
    if len(lines) != rows:
        raise ParameterError(f"{path} has {len(lines)} rows, not {rows}")
    table = []
    for k, line in enumerate(lines):
        fields = line.split()
        if len(fields) != columns:
            raise ParameterError(f"{path} row {k + 2} has {len(fields)} columns, not {columns}")
        table.append([parse_float(text, f"{path} row {k + 2}") for text in fields])
    return [list(column) for column in zip(*table)]


def read(directory):
    """The parameter set of directory, in the dict layout that write takes."""
    directory = pathlib.Path(directory)
    lines = read_lines(directory / "main.txt")
    if len(lines) != len(SCALARS):
        raise ParameterError(f"{directory / 'main.txt'} has {len(lines)} entries, not {len(SCALARS)}")
    p = {name: {} for name in ("driver", "line", "tx", "rx", "strobe", "gate", "calibration")}
    samples = None
    for k, ((key, name_group, name), line) in enumerate(zip(SCALARS, lines)):
        fields = line.split()
        if len(fields) != 2 or fields[0] != key:
            raise ParameterError(f"main.txt row {k + 2} should be '{key} value', not {line!r}")
        if key == "corner":
            value = fields[1]
        else:
            value = parse_float(fields[1], f"main.txt {key}")
            if key == "line_samples" or key in CODE_KEYS:
                if value != int(value):
                    raise ParameterError(f"main.txt {key} must be a whole number")
                value = int(value)
        if key == "line_samples":
            samples = value
            continue
        (p if name_group is None else p[name_group])[name] = value
    if not 2 <= samples <= MAX_SAMPLES:
        raise ParameterError(f"line_samples {samples} is out of range")

    columns = read_rows(directory / "driver.txt", PAD_POINTS, 1 + 2 * (LEGS + 1))
    p["driver"] = {"pad_volts": columns[0], "pu_base": columns[1], "pu_legs": columns[2:2 + LEGS],
                   "pd_base": columns[2 + LEGS], "pd_legs": columns[3 + LEGS:3 + 2 * LEGS]}
    columns = read_rows(directory / "line.txt", samples, len(STEPS))
    p["line"].update(dict(zip(STEPS, columns)))
    columns = read_rows(directory / "strobe.txt", CODES, 4)
    p["strobe"] = {"rise": [columns[0], columns[2]], "fall": [columns[1], columns[3]]}
    columns = read_rows(directory / "gate.txt", GATE_CODES, 2)
    p["gate"].update({"open_offset_full": columns[0], "open_offset_half": columns[1]})
    scalars(p)
    tables(p)
    return p


def strobe_arrival(p):
    """First strobe crossing at the partner's pads after the wclk edge at which dqs_en rises, s.

    The byte and dqs_en set at that edge leave the serialiser tx.launch later, the
    strobe tx.dqs_skew ahead of the data, and the pair's rising step crosses zero
    after its own delay."""
    line = p["line"]
    rise = [number(v, "line.dqs_rise") for v in line["dqs_rise"]]
    for k in range(1, len(rise)):
        if rise[k - 1] < 0.0 <= rise[k]:
            crossing = (k - 1 + -rise[k - 1] / (rise[k] - rise[k - 1])) * line["dt"] - line["t0"]
            return p["tx"]["launch"] - p["tx"]["dqs_skew"] + crossing
    raise ParameterError("the strobe's rising step never crosses zero")


def gate_choice(p, speed, strobe_words):
    """gate_word offset and gate_delay that open the gate nearest the middle of the preamble.

    strobe_words counts wclk from the edge that launches gate_en at offset 0 to the
    edge at which the partner raises dqs_en. The preamble is two strobe periods
    before the first strobe edge. Returns (offset in wclk, gate_delay, margin), the
    margin being the opening's distance to the nearer end of the preamble, s."""
    if speed not in ("full", "half"):
        raise ValueError(f"speed must be full or half, not {speed!r}")
    period = p["ck800"] * (2 if speed == "half" else 1)
    word = 4 * period
    # bit 0 leaves six ck800 half periods after the edge, so half speed adds three full-speed periods
    first = strobe_words * word + strobe_arrival(p) + 3 * (period - p["ck800"])
    offsets = p["gate"][f"open_offset_{speed}"]
    best = None
    for extra in range(-2, strobe_words + 1):
        for delay, offset in enumerate(offsets):
            opening = extra * word + offset
            margin = min(first - opening, opening - (first - 2 * period))
            if best is None or margin > best[2]:
                best = (extra, delay, margin)
    return best
