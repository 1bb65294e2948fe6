"""Deck pieces shared by the lane bench and its characterisation: logic waveforms, supplies and clocks."""
import pathlib
import resource

import measure
import ngspice

EDGE = 60e-12
SOURCE_OHM = 50
# supplies ramp up and the run starts from zero: the lane's operating point
# costs a minute of gmin and source stepping, more than the first nanosecond
RAMP = 1e-9
RESET_RELEASE = 2.1e-9
# the logic changes its outputs this long after a word-clock edge, inside the window of
# flow/constraint.sdc, where the slice takes them half a word later
LAUNCH = 500e-12


class Pwl:
    """Piecewise-linear logic waveform with fixed edges.

    A waveform that starts high rises with the supply ramp."""

    def __init__(self, high, initial=0):
        self.high = high
        self.points = [(0.0, 0.0), (RAMP, initial * high)] if initial else [(0.0, 0.0)]
        self.level = initial

    def set(self, time, level):
        if level == self.level:
            return
        start = max(time, self.points[-1][0] + 1e-12)
        self.points.append((start, self.level * self.high))
        self.points.append((start + EDGE, level * self.high))
        self.level = level

    def spice(self):
        return " ".join(f"{t:.5e} {v:.4g}" for t, v in self.points)


def supply(name, node, value):
    return f"{name} {node} 0 pwl(0 0 {RAMP:.3e} {{{value}}})"


def header_lines(title, period, options=()):
    """Title, includes, tie cells and the ck800 source through its source impedance."""
    lines = [title, ".include header.spice", ".include cells.spice", *options]
    lines += [
        supply("vtie1", "tie1s", "vdd"),
        "rtie1 tie1s tie1 100",
        "vtie0 tie0s 0 0",
        "rtie0 tie0s tie0 100",
        *clock_lines(period),
    ]
    return lines


def clock_lines(period):
    """ck800 through its source impedance, a quarter period late."""
    return [f"vck ck_s 0 pulse(0 {{vdd}} {period / 4:.4e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e})",
            f"rck ck_s ck800 {SOURCE_OHM}"]


def source_lines(waves):
    """A source and its source resistance for each named logic waveform."""
    lines = []
    for signal, wave in waves.items():
        lines.append(f"v{signal} {signal}_s 0 pwl({wave.spice()})")
        lines.append(f"r{signal} {signal}_s {signal} {SOURCE_OHM}")
    return lines


def control_lines(stop, table, probes, step="25p"):
    return [f".tran {step} {stop:.4e} uic", ".control", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=7", "save " + " ".join(probes), "run", f"wrdata {table} " + " ".join(probes),
            "quit", ".endc", ".end"]


def simulate(text, rundir, name):
    """Run a deck that writes its waveforms to NAME.txt, and read them back.

    Decks that run side by side in one folder need names of their own."""
    ngspice.run(text, rundir, name)
    return measure.read_table(pathlib.Path(rundir) / f"{name}.txt")


def after(times, t, what):
    later = times[times > t]
    if later.size == 0:
        raise RuntimeError(f"no {what} after {t * 1e9:.2f} ns")
    return float(later[0])


def cpu_minutes():
    """CPU time of this script and the simulator runs it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60
