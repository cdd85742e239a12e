import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_RESISTANCE = 100.0  # differential


# TABLES

def read_table(path):
    """Columns of a wrdata file by name, for any scale (DC sweep, AC frequency or time)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: needs a header and at least one row")
    names = lines[0]
    try:
        rows = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise ValueError(f"{path}: a row holds something other than numbers") from None
    if rows.shape[1] != len(names):
        raise ValueError(f"{path}: rows have {rows.shape[1]} fields for {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: a value is not finite")
    return {name.lower(): rows[:, index] for index, name in enumerate(names)}


def column(table, name, path=""):
    try:
        return table[name.lower()]
    except KeyError:
        raise ValueError(f"{path}: no column {name!r} (columns: {' '.join(table)})") from None


def complex_column(table, name, path=""):
    return column(table, f"real({name})", path) + 1j * column(table, f"imag({name})", path)


# POLYNOMIALS

def odd_even_terms(x, y, order=7):
    """Least-squares polynomial of y(x) up to order, returned as coefficients c[0..order]."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) <= order + 2:
        raise ValueError(f"{len(x)} points are too few for a polynomial of order {order}")
    scale = np.max(np.abs(x))
    if scale == 0:
        raise ValueError("the sweep has no range")
    powers = np.vander(x / scale, order + 1, increasing=True)
    coefficients, *_ = np.linalg.lstsq(powers, y, rcond=None)
    return coefficients / scale ** np.arange(order + 1)


def transconductor(vd, ip, iq):
    """Odd terms of the differential current and the square term of the sum current.

    ip and iq are the currents that the circuit injects into the two held outputs, so the
    differential current is ip - iq and the common-mode (sum) current ip + iq.
    """
    difference = odd_even_terms(vd, np.asarray(ip) - np.asarray(iq))
    total = odd_even_terms(vd, np.asarray(ip) + np.asarray(iq))
    return {"gm1": difference[1], "gm3": difference[3], "gm5": difference[5],
            "im2_cm": total[2]}


# OUTPUT NETWORK

def single_pole(frequency, impedance):
    """Resistance and pole frequency of R / (1 + j f / fp) from one complex value."""
    if impedance.real <= 0 or impedance.imag >= 0:
        raise ValueError(f"{impedance:.6g} Ohm at {frequency:.6g} Hz is not a low-pass "
                         "resistance with a lagging phase")
    ratio = -impedance.imag / impedance.real
    return impedance.real * (1 + ratio ** 2), frequency / ratio


def output_limit(linear, output, span):
    """Output polynomial v + limit3 v^3 + limit5 v^5 of the output against its linear value.

    Only points with a linear value within span are fitted. The linear value is first scaled to
    the output's own small-signal slope, so the limit carries only the shape and never the gain.
    """
    linear = np.asarray(linear, dtype=float)
    inside = np.abs(linear) <= span
    linear = linear[inside]
    terms = odd_even_terms(linear, np.asarray(output, dtype=float)[inside])
    slope = terms[1]
    if slope <= 0:
        raise ValueError("the loaded output does not rise with its linear value")
    return {"limit3": terms[3] / slope ** 3, "limit5": terms[5] / slope ** 5,
            "limit_max": float(np.max(np.abs(linear)) * slope)}


# LO AND SWITCHING

def trapezoid(time, amplitude, edge, period):
    """The differential LO EMF of the benches: pulse from -amplitude to +amplitude at time 0."""
    phase = np.mod(time, period)
    high = 0.5 * period - edge
    value = np.where(phase < edge, -amplitude + 2 * amplitude * phase / edge,
                     np.where(phase < edge + high, amplitude,
                              np.where(phase < 2 * edge + high,
                                       amplitude - 2 * amplitude * (phase - edge - high) / edge,
                                       -amplitude)))
    return value


def lo_at_bases(transfer, amplitude, edge, period, samples=2048):
    """One period of the base voltage from the source trapezoid and the AC transfer of odd harmonics.

    transfer maps each odd harmonic number to the complex base voltage per volt of EMF.
    """
    time = np.arange(samples) * period / samples
    source = trapezoid(time, amplitude, edge, period)
    spectrum = np.fft.rfft(source) / samples
    base = np.zeros(samples)
    for harmonic, gain in transfer.items():
        if harmonic % 2 == 0 or harmonic >= samples // 2:
            raise ValueError(f"harmonic {harmonic} is not an odd harmonic of the period")
        phasor = 2 * spectrum[harmonic] * gain
        base += np.abs(phasor) * np.cos(2 * math.pi * harmonic * time / period + np.angle(phasor))
    return time, base


def fundamental(time, signal, period):
    """Complex coefficient c1 of signal = sum c_k exp(j k w t) over one period of uniform samples."""
    omega = 2 * math.pi / period
    return np.mean(signal * np.exp(-1j * omega * time))


def switching(vlo, plus, minus):
    """Switching function of the quad, +1 in the state of the largest vlo.

    plus and minus are the differential output currents with a small differential gate
    voltage of either sign.
    """
    gain = np.asarray(plus) - np.asarray(minus)
    reference = gain[np.argmax(vlo)]
    if reference == 0:
        raise ValueError("the quad passes no differential current at the largest LO voltage")
    return gain / reference


def weighted(values_at, drain, weights):
    total = np.sum(weights)
    if total == 0:
        raise ValueError("the weights sum to zero")
    return float(np.sum(weights * values_at(drain)) / total)


def interpolator(drains, values):
    """Linear interpolation of values over drain voltages, held at the ends."""
    order = np.argsort(drains)
    drains = np.asarray(drains)[order]
    values = np.asarray(values)[order]
    return lambda drain: np.interp(drain, drains, values)


# IM2 LEAKAGE AND WINDOW

def polarity_parts(plus, minus):
    """Even and odd parts of one phasor from runs at both polarities of the drive."""
    return (plus + minus) / 2, (plus - minus) / 2


def leakage_terms(ratio, frequency):
    """In-phase leakage and delay of a complex leakage ratio measured at one frequency.

    The model adds leakage i_cm + delay d(i_cm)/dt, so the delay holds the part in quadrature.
    """
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency {frequency} Hz is not a positive number")
    ratio = complex(ratio)
    if not (math.isfinite(ratio.real) and math.isfinite(ratio.imag)):
        raise ValueError(f"leakage ratio {ratio} is not finite")
    return ratio.real, ratio.imag / (2 * math.pi * frequency)


def current_leakage(difference, total):
    """Differential over common-mode current, both as phasors at one frequency.

    A ratio of one or more is no leakage, and means that the common-mode current is missing.
    """
    if abs(total) == 0 or abs(difference) >= abs(total):
        raise ValueError(f"the common-mode current ({abs(total):.3g} A) is not larger than the "
                         f"differential one ({abs(difference):.3g} A) at the IM2 frequency")
    return complex(difference) / complex(total)


def window_fifth(odd, tone1, tone2, limit5):
    """window = window_i + j window_q of the model's fifth-order term Re(window z |z|^4).

    odd is the 3 f1 - 2 f2 phasor of the output and tone1, tone2 the linear output phasors that
    made it. A static limit5 v^5 gives 0.625 limit5 tone1^3 conj(tone2)^2, and the model's term
    window tone1^3 conj(tone2)^2, so the window term holds the rest.
    """
    reference = complex(tone1) ** 3 * complex(tone2).conjugate() ** 2
    if reference == 0:
        raise ValueError("the output tones are zero")
    window = complex(odd) / reference - 0.625 * limit5
    return window.real, window.imag


# NOISE

def noise_density(noise_figure_db):
    """EMF-referred density for each quadrature of the model's input.

    The source's one-sided EMF density sqrt(4 k T0 R) gives sqrt(2) of it in each quadrature of
    the complex envelope, and the DSB noise factor scales the whole.
    """
    factor = 10 ** (noise_figure_db / 10)
    return math.sqrt(2 * factor * 4 * BOLTZMANN * T0 * SOURCE_RESISTANCE)
