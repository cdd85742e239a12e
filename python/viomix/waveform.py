import math
from pathlib import Path

import numpy as np

GRID_TOLERANCE = 0.01  # of one time step
PERIOD_TOLERANCE = 0.01  # of one period
MIN_SAMPLES_PER_PERIOD = 8


class Waveforms(dict):
    """Columns of one wrdata file by vector name, with the file's path for messages."""

    def __init__(self, path, columns):
        super().__init__(columns)
        self.path = path

    def column(self, name):
        """Look a vector up by its name, or a node by its bare name (ifp for v(ifp))."""
        names = {key.lower(): key for key in self}
        for candidate in (name.lower(), f"v({name.lower()})"):
            if candidate in names:
                return self[names[candidate]]
        raise ValueError(f"{self.path}: no column {name!r} (columns: {' '.join(self)})")


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# TIME GRID

def grid_fault(time):
    """Return (index, reason) for the first sample that breaks a uniform, increasing grid, or None."""
    if len(time) < 2:
        return 0, "fewer than two samples"

    bad = np.flatnonzero(~np.isfinite(time))
    if bad.size:
        return int(bad[0]), "time is not a finite number"

    steps = np.diff(time)
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        return int(bad[0]) + 1, "time does not increase"

    step = (time[-1] - time[0]) / (len(time) - 1)
    bad = np.flatnonzero(np.abs(steps - step) > GRID_TOLERANCE * step)
    if bad.size:
        index = int(bad[0])
        return index + 1, (f"time step {steps[index]:.6g} s differs from the mean step {step:.6g} s "
                           "(was the run linearized?)")
    return None


def time_step(time):
    fault = grid_fault(time)
    if fault:
        index, reason = fault
        raise ValueError(f"sample {index}: {reason}")
    return (time[-1] - time[0]) / (len(time) - 1)


# READER

def read_table_lines(path):
    """The non-blank lines of a wrdata file as (number, fields), the first one a header of names."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read the file ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise ValueError(f"{path}: file is empty")
    header_number, names = lines[0]
    if any(is_number(name) for name in names):
        raise ValueError(f"{path}: line {header_number} is not a header of vector names "
                         "(was wr_vecnames set?)")
    return lines


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    lines = read_table_lines(path)
    header_number, names = lines[0]
    seen = set()
    for name in names:
        if name.lower() in seen:
            raise ValueError(f"{path}: column {name!r} appears twice (was wr_singlescale set?)")
        seen.add(name.lower())
    if "time" not in seen:
        raise ValueError(f"{path}: no time column in the header")

    # rows
    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path}: header but no data rows")
    for number, fields in rows:
        if len(fields) != len(names):
            raise ValueError(f"{path}: line {number} has {len(fields)} fields but the header "
                             f"names {len(names)}")
    try:
        table = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                if not is_number(field):
                    raise ValueError(f"{path}: line {number}: {field!r} is not a number") from None
        raise ValueError(f"{path}: data rows cannot be read as numbers") from None

    data = Waveforms(path, {name: table[:, index].copy() for index, name in enumerate(names)})

    fault = grid_fault(data.column("time"))
    if fault:
        index, reason = fault
        raise ValueError(f"{path}: line {rows[index][0]}: {reason}")
    return data


# SINGLE TONE

def tone(time, signal, frequency, start, stop):
    """Complex peak amplitude of one frequency in signal over [start, stop].

    The window must hold a whole number of periods, so the single DFT bin
    sees no leakage from other tones that are also whole in it.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ValueError(f"time has {time.size} samples but the signal has {signal.size}")
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency {frequency} Hz is not a positive number")
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise ValueError(f"window stop {stop} s is not after its start {start} s")

    step = time_step(time)
    bad = np.flatnonzero(~np.isfinite(signal))
    if bad.size:
        raise ValueError(f"signal is not a finite number at time {time[bad[0]]:.6g} s")

    # sampling and window
    samples_per_period = 1 / (frequency * step)
    if samples_per_period < MIN_SAMPLES_PER_PERIOD:
        raise ValueError(f"{samples_per_period:.2f} samples per period at {frequency:.6g} Hz, "
                         f"at least {MIN_SAMPLES_PER_PERIOD} are needed")
    check_whole_periods((stop - start) * frequency, frequency, "window")

    # Edges off the grid are rounded to the nearest sample. The sample at stop is
    # left out, because over whole periods it repeats the one at start.
    first = int(round((start - time[0]) / step))
    count = int(round((stop - start) / step))
    end = first + count
    margin = GRID_TOLERANCE * step
    if start < time[0] - margin or stop > time[-1] + margin or first < 0 or end > len(time):
        raise ValueError(f"window {start:.6g} to {stop:.6g} s lies outside the data, "
                         f"{time[0]:.6g} to {time[-1]:.6g} s")
    check_whole_periods(count * step * frequency, frequency, f"window on the grid ({count} samples)")

    # The mean is removed first, because a window up to 1% off whole periods
    # would otherwise leak the DC level into the bin.
    window = signal[first:end] - np.mean(signal[first:end])
    phase = 2 * np.pi * frequency * time[first:end]
    return complex(2 * np.mean(window * np.exp(-1j * phase)))


def check_whole_periods(periods, frequency, what):
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > PERIOD_TOLERANCE:
        raise ValueError(f"{what} covers {periods:.4f} periods of {frequency:.6g} Hz, "
                         f"not a whole number within {PERIOD_TOLERANCE:g} of a period")
