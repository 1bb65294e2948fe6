#!/usr/bin/env python3
"""RLGC line of the bench channel, its S21 and its pulse response."""
import argparse
import dataclasses
import math
import pathlib

import numpy as np

REFERENCE = 50.0
NYQUIST = 800e6
UI = 625e-12


@dataclasses.dataclass(frozen=True)
class Line:
    """Per-metre values of one line of the bench channel.

    The series impedance is r_dc + jw l_ext plus a skin cell, r_skin in
    parallel with an inductor r_skin * tau_skin. The shunt admittance is
    jw c_self plus a dielectric cell, c_diel in series with a resistor
    tau_diel / c_diel. c_self is the whole lossless capacitance of the line,
    mutual capacitance to its neighbours included.
    """
    # 15 cm of narrow 50 ohm microstrip on lossy laminate, 3.0 dB at 800 MHz
    length: float = 0.15
    r_dc: float = 13.0
    l_ext: float = 275e-9
    r_skin: float = 218.0
    tau_skin: float = 0.45e-9
    c_self: float = 106e-12
    # The dielectric pole sits at 3.2 GHz, not near 800 MHz, so that G keeps rising
    # where the single skin cell levels off. The loss then follows
    # 2.5 dB sqrt(f / 800 MHz) + 0.5 dB f / 800 MHz within 0.2 dB rms from 0.1 to 3.2 GHz.
    c_diel: float = 12e-12
    tau_diel: float = 0.05e-9
    l_mutual: float = 12.4e-9
    c_mutual: float = 4.0e-12
    l_mutual_far: float = 3.1e-9

    def check(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ValueError(f"{field.name} is not a finite number: {value!r}")
            if value < 0:
                raise ValueError(f"{field.name} is negative: {value}")
        for name in ("length", "l_ext", "c_self"):
            if getattr(self, name) == 0:
                raise ValueError(f"{name} must be positive")
        if self.l_mutual + self.l_mutual_far >= self.l_ext:
            raise ValueError("mutual inductance must be below the self inductance")
        if 2 * self.c_mutual >= self.c_self:
            raise ValueError("mutual capacitance leaves no capacitance to ground")
        return self


LINE = Line()
# weaker coupling inside the strobe pair
STROBE_LINE = dataclasses.replace(LINE, l_mutual=LINE.l_mutual / 2, c_mutual=LINE.c_mutual / 2)


def frequencies(values):
    values = np.atleast_1d(np.asarray(values, dtype=float))
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError("frequencies must be finite and not negative")
    return values


def series_impedance(frequency, line=LINE):
    """Series impedance per metre, ohm/m."""
    line.check()
    jw = 2j * np.pi * frequencies(frequency)
    skin = line.r_skin * jw * line.tau_skin / (1 + jw * line.tau_skin)
    return line.r_dc + jw * line.l_ext + skin


def shunt_admittance(frequency, line=LINE):
    """Shunt admittance per metre, S/m."""
    line.check()
    jw = 2j * np.pi * frequencies(frequency)
    return jw * line.c_self + jw * line.c_diel / (1 + jw * line.tau_diel)


def per_length(frequency, line=LINE):
    """R, L, G and C per metre at each frequency (f = 0 gives the DC limit)."""
    frequency = frequencies(frequency)
    z = series_impedance(frequency, line)
    y = shunt_admittance(frequency, line)
    w = 2 * np.pi * frequency
    low = w == 0
    w = np.where(low, 1.0, w)
    inductance = np.where(low, line.l_ext + line.r_skin * line.tau_skin, z.imag / w)
    capacitance = np.where(low, line.c_self + line.c_diel, y.imag / w)
    return z.real, inductance, y.real, capacitance


def delay_bound(line=LINE):
    """Largest delay of the line, s, reached at low frequency where L and C peak."""
    resistance, inductance, conductance, capacitance = per_length(0.0, line)
    return line.length * math.sqrt(inductance[0] * capacitance[0])


def abcd(frequency, line=LINE):
    """ABCD matrix of the exact distributed line, shape (n, 2, 2)."""
    frequency = frequencies(frequency)
    line.check()
    matrix = np.empty((frequency.size, 2, 2), dtype=complex)
    matrix[:] = np.eye(2)
    matrix[:, 0, 1] = line.r_dc * line.length

    ac = frequency > 0
    if not ac.any():
        return matrix
    z = series_impedance(frequency[ac], line)
    y = shunt_admittance(frequency[ac], line)
    gamma = np.sqrt(z * y)
    gamma = np.where(gamma.real < 0, -gamma, gamma)
    impedance = z / gamma
    angle = gamma * line.length
    matrix[ac, 0, 0] = np.cosh(angle)
    matrix[ac, 0, 1] = impedance * np.sinh(angle)
    matrix[ac, 1, 0] = np.sinh(angle) / impedance
    matrix[ac, 1, 1] = np.cosh(angle)
    return matrix


def s21(frequency, line=LINE, reference=REFERENCE):
    """S21 of the line between ports of the reference impedance."""
    if not (math.isfinite(reference) and reference > 0):
        raise ValueError("reference impedance must be positive")
    m = abcd(frequency, line)
    return 2 / (m[:, 0, 0] + m[:, 0, 1] / reference + m[:, 1, 0] * reference + m[:, 1, 1])


def loss_db(frequency, line=LINE):
    return -20 * np.log10(np.abs(s21(frequency, line)))


def phase_delay(frequency, line=LINE):
    """Phase delay of S21 at one frequency, s, from the phase unwrapped upward from DC."""
    grid = np.linspace(0, float(frequency), 2001)[1:]
    phase = np.unwrap(np.angle(s21(grid, line)))
    return -phase[-1] / (2 * np.pi * grid[-1])


def trapezoid(time, width=UI, edge=50e-12, start=100e-12, amplitude=1.0):
    """One pulse with linear edges. width is taken between the edge midpoints."""
    if not (width > edge > 0):
        raise ValueError("the pulse needs 0 < edge < width")
    time = np.asarray(time, dtype=float)
    rise = np.clip((time - start) / edge, 0.0, 1.0)
    fall = np.clip((time - start - width) / edge, 0.0, 1.0)
    return amplitude * (rise - fall)


def apply_s21(waveform, step, transfer):
    """Filter a sampled waveform by a transfer function given on its rfft grid."""
    waveform = np.asarray(waveform, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if waveform.ndim != 1 or waveform.size < 2 or not np.all(np.isfinite(waveform)):
        raise ValueError("waveform must be a finite 1-D array")
    if transfer.shape != (waveform.size // 2 + 1,):
        raise ValueError("transfer is not on the waveform's rfft grid")
    if not np.all(np.isfinite(transfer)):
        raise ValueError("transfer contains NaN or infinity")
    if not (step > 0):
        raise ValueError("time step must be positive")
    return np.fft.irfft(np.fft.rfft(waveform) * transfer, waveform.size)


def pulse_response(line=LINE, amplitude=1.0, width=UI, edge=50e-12, start=100e-12,
                   step=1e-12, window=20e-9):
    """Voltage across the 50 ohm load for a pulse of source EMF amplitude behind 50 ohm.

    The window must be long enough for the response to die out, because the
    FFT wraps the tail onto the start."""
    points = int(round(window / step))
    time = np.arange(points) * step
    source = trapezoid(time, width, edge, start, amplitude)
    transfer = s21(np.fft.rfftfreq(points, step), line) / 2
    return time, apply_s21(source, step, transfer)


def peak(time, value):
    """Time and value of the largest sample, refined by a parabola through three points."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise ValueError("time and value must be 1-D arrays of equal length, at least 3")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform contains NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    k = int(np.argmax(value))
    if k == 0 or k == time.size - 1:
        raise ValueError("peak lies at the edge of the record")
    t0, t1, t2 = time[k - 1:k + 2]
    v0, v1, v2 = value[k - 1:k + 2]
    a = np.polyfit([t0 - t1, 0.0, t2 - t1], [v0, v1, v2], 2)
    if a[0] >= 0:
        return t1, v1
    offset = -a[1] / (2 * a[0])
    return t1 + offset, np.polyval(a, offset)


def edge_times(time, value, level):
    """First upward crossing of level and the first downward crossing after it, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value)) and math.isfinite(level)):
        raise ValueError("waveform contains NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    above = value >= level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    if rising.size == 0:
        raise ValueError("no upward crossing")
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    falling = falling[falling > rising[0]]
    if falling.size == 0:
        raise ValueError("no downward crossing after the upward one")

    def at(k):
        return time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k])

    return at(rising[0]), at(falling[0])


def plot_loss(path, line=LINE, stop=5e9):
    """Write |S21| in dB against frequency, 640x400 pixels, with 800 MHz marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(0, stop, 501)[1:]
    loss = -loss_db(frequency, line)
    at_nyquist = -loss_db(NYQUIST, line)[0]
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(frequency / 1e9, loss, color="tab:blue")
    axes.axvline(NYQUIST / 1e9, color="grey", linestyle="--", linewidth=0.8)
    axes.plot([NYQUIST / 1e9], [at_nyquist], "o", color="tab:red")
    axes.annotate(f"{at_nyquist:.2f} dB at 800 MHz", (NYQUIST / 1e9, at_nyquist),
                  textcoords="offset points", xytext=(8, 6))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title(f"{line.length * 100:.0f} cm line, 50 ohm ports, exact RLGC from budget/link.py", fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.set_xlim(0, stop / 1e9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="loss, delay and pulse response of the bench line")
    parser.add_argument("--plot", type=pathlib.Path, help="write the loss plot here")
    args = parser.parse_args()
    LINE.check()
    time, response = pulse_response()
    peak_time, peak_value = peak(time, response)
    print(f"loss_800mhz_db = {loss_db(NYQUIST)[0]:.4f}")
    print(f"delay_800mhz = {phase_delay(NYQUIST):.4e}")
    print(f"delay_bound = {delay_bound():.4e}")
    print(f"pulse_peak = {peak_value:.5f}")
    print(f"pulse_peak_time = {peak_time:.4e}")
    if args.plot:
        plot_loss(args.plot)


if __name__ == "__main__":
    main()
