#!/usr/bin/env python3
"""Write the bench channel's coupled RLGC ladders from the line in budget/link.py, and measure them."""
import argparse
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from budget import link  # noqa: E402
import ngspice  # noqa: E402

SPICE = ROOT / "benches" / "channel.spice"
MAX_SECTION_DELAY = 10e-12
TERMINATION = 50.0
EDGE = 50e-12
START = 100e-12
TRAN_STOP = 2.5e-9

# pole frequencies of the skin cells and the dielectric branches, placed by a
# search for the smallest error from 100 MHz to 4 GHz; the weights are fitted
SKIN_POLES = (0.35e9, 1.7e9, 14.5e9)
DIELECTRIC_POLES = (0.05e9, 0.32e9, 1.6e9, 10.7e9)
FIT_SPAN = (80e6, 5e9)

DQ_LINES = (("n1", "a_n1", "b_n1"), ("dq", "a_dq", "b_dq"), ("n2", "a_n2", "b_n2"))
DQS_LINES = (("t", "a_t", "b_t"), ("c", "a_c", "b_c"))


def positive_fit(matrix, target):
    """Least squares with every coefficient kept at zero or above."""
    keep = np.ones(matrix.shape[1], dtype=bool)
    for _ in range(matrix.shape[1] + 1):
        solution = np.zeros(matrix.shape[1])
        solution[keep] = np.linalg.lstsq(matrix[:, keep], target, rcond=None)[0]
        if np.all(solution >= 0):
            return solution
        keep &= solution > 0
    raise ValueError("no fit with positive coefficients")


def stacked(matrix, target, weight):
    matrix = matrix * weight[:, None]
    target = target * weight
    return np.vstack([matrix.real, matrix.imag]), np.concatenate([target.real, target.imag])


def skin_cells(line):
    """Resistances per metre of the skin cells, each an R in parallel with L = R / (2 pi pole)."""
    frequency = np.geomspace(*FIT_SPAN, 120)
    jw = 2j * np.pi * frequency
    target = link.internal_impedance(frequency, line)
    columns = np.array([jw / (jw + 2 * np.pi * pole) for pole in SKIN_POLES]).T
    return positive_fit(*stacked(columns, target - line.resistance_dc, 1 / np.abs(target)))


def dielectric_branches(geometry):
    """Permittivity at high frequency and the step of each Debye branch."""
    frequency = np.geomspace(*FIT_SPAN, 120)
    target = link.permittivity(frequency, geometry)
    columns = np.array([np.ones(frequency.size, dtype=complex)]
                       + [1 / (1 + 1j * frequency / pole) for pole in DIELECTRIC_POLES]).T
    fit = positive_fit(*stacked(columns, target, 1 / np.abs(target - 1)))
    return fit[0], fit[1:]


class Ladder:
    """Element values per metre of count coupled lines."""

    def __init__(self, count, geometry=link.GEOMETRY):
        self.count = count
        self.geometry = geometry
        self.line = link.lines(count, geometry)
        self.skin = skin_cells(self.line)
        high, steps = dielectric_branches(geometry)
        scale = geometry.permittivity - 1
        self.lossless_weight = (high - 1) / scale
        self.branch_weights = steps / scale

        # ground capacitance of each line and mutual capacitance of each pair, air and excess
        air, filled = self.line.capacitance_air, self.line.capacitance
        self.ground = [(air[i].sum(), filled[i].sum() - air[i].sum()) for i in range(count)]
        self.pairs = [(i, j) for i in range(count) for j in range(i + 1, count)]
        # the laminate adds under a tenth of each mutual capacitance, so the mutual capacitors
        # stay lossless at their value at 1 GHz: Debye branches on them moved no S-parameter
        # by more than 0.001 and cost a sixth of the ladder's run time
        self.mutual = [(-filled[i, j], 0.0) for i, j in self.pairs]
        for value, excess in self.ground + self.mutual:
            if value <= 0 or excess < 0:
                raise ValueError("capacitance that the ladder cannot build")

    def sections(self):
        """Fewest sections that keep each within MAX_SECTION_DELAY for the slowest mode at 800 MHz.

        The internal inductance lifts the delay below 800 MHz, where a section is
        electrically short anyway."""
        delay = link.modal_delays(link.NYQUIST, self.count, self.geometry)[0]
        return math.ceil(delay / MAX_SECTION_DELAY * (1 - 1e-9))

    def series(self, frequency):
        """Series impedance matrices per metre of the ladder, shape (n, count, count)."""
        jw = 2j * np.pi * link.frequencies(frequency)
        internal = self.line.resistance_dc + sum(
            resistance * jw / (jw + 2 * np.pi * pole) for resistance, pole in zip(self.skin, SKIN_POLES))
        return jw[:, None, None] * self.line.inductance + internal[:, None, None] * np.eye(self.count)

    def capacitance_weight(self, frequency):
        """(e - 1) / (er - 1) of the ladder's Debye branches."""
        jw = 2j * np.pi * link.frequencies(frequency)
        return self.lossless_weight + sum(weight / (1 + jw / (2 * np.pi * pole))
                                          for weight, pole in zip(self.branch_weights, DIELECTRIC_POLES))

    def shunt(self, frequency):
        """Shunt admittance matrices per metre of the ladder, shape (n, count, count)."""
        frequency = link.frequencies(frequency)
        weight = self.capacitance_weight(frequency)
        jw = 2j * np.pi * frequency
        out = np.zeros((frequency.size, self.count, self.count), dtype=complex)
        for i, (value, excess) in enumerate(self.ground):
            out[:, i, i] += jw * (value + weight * excess)
        for (i, j), (value, excess) in zip(self.pairs, self.mutual):
            y = jw * (value + weight * excess)
            out[:, i, i] += y
            out[:, j, j] += y
            out[:, i, j] -= y
            out[:, j, i] -= y
        return out

    def s_matrix(self, frequency, sections=None, reference=link.REFERENCE):
        """S-parameters of the lumped ladder of pi sections, computed in numpy."""
        frequency = link.frequencies(frequency)
        sections = sections or self.sections()
        step = self.geometry.length / sections
        n = self.count
        z = self.series(frequency) * step
        y = self.shunt(frequency) * step
        identity = np.broadcast_to(np.eye(n), z.shape)
        zero = np.zeros_like(z)
        series = np.block([[identity, -z], [zero, identity]])
        half = np.block([[identity, zero], [-y / 2, identity]])
        one = half @ series @ half
        chain = np.broadcast_to(np.eye(2 * n), one.shape).astype(complex)
        for _ in range(sections):
            chain = one @ chain
        return link.chain_to_s(chain, reference)

    def text(self, lines, sections):
        """Element lines of the ladder. lines holds (label, a_port, b_port) per line."""
        step = self.geometry.length / sections
        labels = [name[0] for name in lines]
        inductance = self.line.inductance
        out = []

        def node(i, k):
            label, a_port, b_port = lines[i]
            return a_port if k == 0 else b_port if k == sections else f"{label}_{k}"

        def shunt(a, b, tag, value, excess, weight):
            rows = [f"C{tag} {a} {b} {number((value + self.lossless_weight * excess) * step * weight)}"]
            if excess == 0:
                return rows
            for m, (branch, pole) in enumerate(zip(self.branch_weights, DIELECTRIC_POLES), 1):
                capacitance = branch * excess * step * weight
                inner = f"{tag.lstrip('_')}d{m}"
                rows += [f"Cd{m}{tag} {a} {inner} {number(capacitance)}",
                         f"Rd{m}{tag} {inner} {b} {number(1 / (2 * np.pi * pole * capacitance))}"]
            return rows

        for k in range(sections + 1):
            weight = 0.5 if k in (0, sections) else 1.0
            out.append(f"* node {k}")

            if k > 0:
                for i, label in enumerate(labels):
                    inner = f"{label}_{k}"
                    out += [f"Rdc_{inner} {node(i, k - 1)} {inner}r {number(self.line.resistance_dc * step)}",
                            f"Lx_{inner} {inner}r {inner}s0 {number(inductance[i, i] * step)}"]
                    for m, (resistance, pole) in enumerate(zip(self.skin, SKIN_POLES), 1):
                        end = node(i, k) if m == len(SKIN_POLES) else f"{inner}s{m}"
                        out += [f"Rsk{m}_{inner} {inner}s{m - 1} {end} {number(resistance * step)}",
                                f"Lsk{m}_{inner} {inner}s{m - 1} {end} "
                                f"{number(resistance / (2 * np.pi * pole) * step)}"]
                for i in range(self.count):
                    for j in range(i + 1, self.count):
                        coupling = inductance[i, j] / math.sqrt(inductance[i, i] * inductance[j, j])
                        out.append(f"K_{labels[i]}_{labels[j]}_{k} Lx_{labels[i]}_{k} Lx_{labels[j]}_{k} "
                                   f"{number(coupling)}")

            for i, label in enumerate(labels):
                out += shunt(node(i, k), "vss", f"_{label}_{k}", *self.ground[i], weight)
            for (i, j), values in zip(self.pairs, self.mutual):
                out += shunt(node(i, k), node(j, k), f"m_{labels[i]}_{labels[j]}_{k}", *values, weight)
        return out


def number(value):
    return f"{value:.6g}"


def spice_text():
    dq = Ladder(3)
    dqs = Ladder(2)
    sections = dq.sections()
    strobe_sections = dqs.sections()
    g = link.GEOMETRY
    text = [
        "* generated by benches/channel.py from budget/link.py, do not edit",
        f"* {g.length * 100:g} cm of microstrip, {g.width * 1e6:g} um lines and {g.gap * 1e6:g} um gaps "
        f"on {g.height * 1e6:g} um of er {g.permittivity:g}, tan d {g.loss_tangent:g}, "
        f"{g.thickness * 1e6:g} um copper",
        f"* channel_dq {sections} sections, channel_dqs {strobe_sections} sections, "
        f"at most {MAX_SECTION_DELAY * 1e12:g} ps each",
        "",
        ".subckt channel_dq a_n1 a_dq a_n2 b_n1 b_dq b_n2 vss",
    ]
    text += dq.text(DQ_LINES, sections)
    text += [".ends channel_dq", "", ".subckt channel_dqs a_t a_c b_t b_c vss"]
    text += dqs.text(DQS_LINES, strobe_sections)
    text += [".ends channel_dqs", ""]
    return "\n".join(text)


def write(path=SPICE):
    path = pathlib.Path(path)
    path.write_text(spice_text())
    return path


# testbench decks

def dq_bench(title, sources, analysis, spice=SPICE):
    """A deck with channel_dq between 50 ohm terminations at all six ends.

    sources maps an a_* port to the source element text that drives it
    through its own termination."""
    lines = [title, f".include {pathlib.Path(spice).resolve()}", ""]
    for port in ("a_n1", "a_dq", "a_n2"):
        if port in sources:
            lines.append(f"V{port} {port}_src 0 {sources[port]}")
            lines.append(f"Rs_{port} {port}_src {port} {number(TERMINATION)}")
        else:
            lines.append(f"Rs_{port} {port} 0 {number(TERMINATION)}")
    for port in ("b_n1", "b_dq", "b_n2"):
        lines.append(f"Rt_{port} {port} 0 {number(TERMINATION)}")
    lines += ["Xchannel a_n1 a_dq a_n2 b_n1 b_dq b_n2 0 channel_dq", ""]
    lines += analysis + [".end", ""]
    return "\n".join(lines)


def control(analysis, data, vectors):
    return [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", analysis,
            f"wrdata {data} " + " ".join(vectors), ".endc"]


def ac_deck(source, data, start=link.BAND[0], stop=link.BAND[1], points=10, spice=SPICE):
    """A 2 V ac source behind 50 ohm at one near end, so that each end's voltage is its S-parameter."""
    return dq_bench(f"channel ac from {source}", {source: "DC 0 AC 2"},
                    control(f"ac dec {points} {number(start)} {number(stop)}", data,
                            ["v(a_dq)", "v(b_dq)"]), spice)


def strobe_ac_deck(data, start=link.BAND[0], stop=link.BAND[1], points=10, spice=SPICE):
    """channel_dqs driven differentially, 2 V ac on each side behind 50 ohm, far ends in 50 ohm.

    Half the far-end difference is the differential S21."""
    lines = ["channel_dqs differential ac", f".include {pathlib.Path(spice).resolve()}", "",
             "Va_t a_t_src 0 DC 0 AC 2 0", f"Rs_a_t a_t_src a_t {number(TERMINATION)}",
             "Va_c a_c_src 0 DC 0 AC 2 180", f"Rs_a_c a_c_src a_c {number(TERMINATION)}",
             f"Rt_b_t b_t 0 {number(TERMINATION)}", f"Rt_b_c b_c 0 {number(TERMINATION)}",
             "Xchannel a_t a_c b_t b_c 0 channel_dqs", ""]
    lines += control(f"ac dec {points} {number(start)} {number(stop)}", data, ["v(b_t)", "v(b_c)"])
    return "\n".join(lines + [".end", ""])


def tran_deck(source, data, width=link.UI, edge=EDGE, stop=6e-9, step=2e-12, spice=SPICE):
    """A pulse of 1 V EMF behind 50 ohm at one near end, both ends of DQ written to data."""
    pulse = f"PULSE(0 1 {number(START)} {number(edge)} {number(edge)} {number(width - edge)} 1)"
    return dq_bench(f"channel pulse from {source}", {source: pulse},
                    control(f"tran {number(step)} {number(stop)} 0 {number(step)}", data,
                            ["v(a_dq)", "v(b_dq)"]), spice)


def read_ac(path):
    """Frequency and the two complex voltages of an ac wrdata file (a_dq and b_dq, or b_t and b_c)."""
    rows = read_rows(path, 5)
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2], rows[:, 3] + 1j * rows[:, 4]


def read_tran(path):
    rows = read_rows(path, 3)
    return rows[:, 0], rows[:, 1], rows[:, 2]


def read_rows(path, columns):
    path = pathlib.Path(path)
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: no data")
    try:
        rows = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable row") from error
    if rows.ndim != 2 or rows.shape[1] != columns or not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: expected {columns} finite columns")
    return rows


def crosstalk_percent(high, low, incident=0.5):
    """The larger excursion of a victim, signed, in percent of the aggressor's incident step."""
    if not all(math.isfinite(value) for value in (high, low, incident)) or incident <= 0:
        raise ValueError("crosstalk needs finite extremes and a positive step")
    if high < low:
        raise ValueError("maximum lies below minimum")
    return 100 * (high if abs(high) >= abs(low) else low) / incident


def run_decks(rundir, corner="typical"):
    """ac and pulse runs of the ladder, from DQ and from neighbour n1. Returns the waveforms."""
    rundir = ngspice.prepare(rundir, corner)
    out = {}
    for source in ("a_dq", "a_n1"):
        tag = source[2:]
        ngspice.run(ac_deck(source, f"ac_{tag}.txt"), rundir, f"channel_ac_{tag}")
        out[f"ac_{tag}"] = read_ac(rundir / f"ac_{tag}.txt")
    ngspice.run(strobe_ac_deck("ac_dqs.txt"), rundir, "channel_ac_dqs")
    out["ac_dqs"] = read_ac(rundir / "ac_dqs.txt")
    # long enough for the pulse to pass and for the near end to see the whole line
    ngspice.run(tran_deck("a_dq", "pulse_dq.txt", stop=TRAN_STOP), rundir, "channel_pulse_dq")
    out["pulse_dq"] = read_tran(rundir / "pulse_dq.txt")
    ngspice.run(tran_deck("a_n1", "step_n1.txt", width=4e-9, stop=TRAN_STOP), rundir, "channel_step_n1")
    out["step_n1"] = read_tran(rundir / "step_n1.txt")
    return out


def exact_pulses():
    """The exact line's DQ pulse and n1 step responses, on a 2 ps grid."""
    time, pulse = link.port_responses(1, [4], edge=EDGE, start=START)
    step_time, step = link.port_responses(0, [1, 4], width=4e-9, edge=EDGE, start=START, window=16e-9)
    return (time, pulse[4]), (step_time, step[1], step[4])


def measure(rundir):
    """Run the ladder decks and return their figures beside the exact line's."""
    runs = run_decks(rundir)
    figures = {"sections": Ladder(3).sections(),
               "loss_800mhz_db_exact": link.loss_db(link.NYQUIST)[0]}
    frequency, _, thru = runs["ac_dq"]
    exact = link.s21(frequency)
    figures["s21_error_db_max"] = float(np.max(np.abs(link.DB * np.log(np.abs(thru / exact)))))
    figures["loss_800mhz_db_spice"] = -link.DB * math.log(abs(np.interp(link.NYQUIST, frequency, np.abs(thru))))

    (time, pulse), (step_time, near, far) = exact_pulses()
    spice_time, _, spice_pulse = runs["pulse_dq"]
    figures["pulse_peak_exact"] = link.peak(time, pulse)[1]
    figures["pulse_peak_spice"] = link.peak(spice_time, spice_pulse)[1]
    step_spice_time, spice_near, spice_far = runs["step_n1"]
    early = step_time < TRAN_STOP
    figures["next_pct_exact"] = crosstalk_percent(near[early].max(), near[early].min())
    figures["fext_pct_exact"] = crosstalk_percent(far[early].max(), far[early].min())
    figures["next_pct_spice"] = crosstalk_percent(spice_near.max(), spice_near.min())
    figures["fext_pct_spice"] = crosstalk_percent(spice_far.max(), spice_far.min())
    return figures, runs


def plot_loss(path, runs=None, stop=5e9):
    """Loss of DQ against frequency, exact line and ladder, 640x400 pixels."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(0, stop, 501)[1:]
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(frequency / 1e9, link.loss_db(frequency), color="tab:blue", label="DQ, neighbours terminated (numpy)")
    if runs is not None:
        ladder_frequency, _, thru = runs["ac_dq"]
        axes.plot(ladder_frequency / 1e9, -link.DB * np.log(np.abs(thru)), "o", markersize=3,
                  color="tab:red", label="DQ in the ladder (ngspice ac)")
    axes.plot(frequency / 1e9, -link.DB * np.log(np.abs(link.single_s21(frequency))), color="tab:orange",
              linewidth=1.0, label="one line alone (numpy)")
    axes.plot(frequency / 1e9, link.conductor_loss_db(frequency), "--", color="tab:green", linewidth=0.8,
              label="conductor term, one line")
    axes.plot(frequency / 1e9, link.dielectric_loss_db(frequency), ":", color="tab:purple",
              label="dielectric term, one line")
    at = link.loss_db(link.NYQUIST)[0]
    axes.axvline(link.NYQUIST / 1e9, color="grey", linestyle="--", linewidth=0.8)
    axes.annotate(f"{at:.2f} dB at 800 MHz", (link.NYQUIST / 1e9, at), textcoords="offset points", xytext=(10, -14))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("loss (dB)")
    axes.set_title(f"{link.GEOMETRY.length * 100:.0f} cm coupled microstrip, 50 ohm ends (model)", fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.set_xlim(0, stop / 1e9)
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="write benches/channel.spice, or measure it")
    parser.add_argument("--check", action="store_true", help="fail if channel.spice is stale")
    parser.add_argument("--measure", metavar="RUNDIR", help="run the channel decks in RUNDIR")
    parser.add_argument("--plot", type=pathlib.Path, help="with --measure, write the loss plot here")
    args = parser.parse_args()
    if args.check:
        if SPICE.read_text() != spice_text():
            print(f"{SPICE} is stale, run benches/channel.py", file=sys.stderr)
            return 1
        return 0
    if args.measure:
        figures, runs = measure(args.measure)
        for name, value in figures.items():
            print(f"{name} = {value:.5g}")
        if args.plot:
            plot_loss(args.plot, runs)
        return 0
    print(write())
    return 0


if __name__ == "__main__":
    sys.exit(main())
