import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from viomix.waveform import is_number, read_table_lines

PROBE_COLUMNS = ("drive_voltage", "load_voltage", "drive_current", "load_current")


@dataclass
class Margin:
    phase_margin_deg: float
    unity_gain_hz: float
    dc_gain_db: float


# READER

def read_probe(path):
    """Read the wrdata file of one loop probe: frequency and the four complex probe vectors."""
    path = Path(path)
    lines = read_table_lines(path)

    # header
    # wrdata names a complex vector twice, once over its real and once over its imaginary column.
    header_number, names = lines[0]
    if names[0].lower() != "frequency":
        raise ValueError(f"{path}: the first column is {names[0]!r}, not frequency "
                         "(was wr_singlescale set, and is this an AC run?)")
    columns, index = {}, 1
    while index < len(names):
        name = names[index].lower()
        if name in columns or name == "frequency":
            raise ValueError(f"{path}: column {names[index]!r} appears more than once")
        width = 2 if index + 1 < len(names) and names[index + 1].lower() == name else 1
        columns[name] = (index, width)
        index += width
    missing = [name for name in PROBE_COLUMNS if name not in columns]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)} (columns: {' '.join(columns)})")
    real = [name for name in PROBE_COLUMNS if columns[name][1] != 2]
    if real:
        raise ValueError(f"{path}: {', '.join(real)} is not complex (not an AC run?)")

    # rows
    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two data rows")
    for number, fields in rows:
        if len(fields) != len(names):
            raise ValueError(f"{path}: line {number} has {len(fields)} fields but the header "
                             f"names {len(names)}")
        for field in fields:
            if not is_number(field):
                raise ValueError(f"{path}: line {number}: {field!r} is not a number")
    table = np.array([fields for _, fields in rows], dtype=float)
    if not np.all(np.isfinite(table)):
        number = rows[int(np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0])][0]
        raise ValueError(f"{path}: line {number} holds a value that is not finite")

    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency is not positive and increasing")
    probe = {name: table[:, columns[name][0]] + 1j * table[:, columns[name][0] + 1]
             for name in PROBE_COLUMNS}
    return frequency, probe


# LOOP GAIN

def loop_gain(probe):
    """Loop gain from the voltage and the current injection, positive at DC for negative feedback.

    Each injection alone is exact only for an ideal driver or load, and the
    combination of both is exact for any driver and load impedance.
    """
    with np.errstate(divide="raise", invalid="raise"):
        try:
            voltage_ratio = -probe["drive_voltage"] / probe["load_voltage"]
            current_ratio = -probe["drive_current"] / probe["load_current"]
            return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
        except FloatingPointError:
            raise ValueError("a probe vector is zero, so the loop gain is undefined "
                             "(is the probe connected?)") from None


def margin(frequency, gain):
    """Phase margin, unity-gain frequency and DC gain of a loop gain sampled on a rising frequency grid.

    Where the magnitude crosses 1 more than once, the least margin of all
    crossings is taken.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    if magnitude[0] < 1:
        raise ValueError(f"loop gain is {magnitude[0]:.4g} at the lowest frequency, "
                         f"{frequency[0]:.4g} Hz, below 1")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise ValueError(f"loop gain has a phase of {phase[0]:.1f} deg at the lowest frequency, "
                         "so the loop is positive feedback")

    # crossings
    level = np.log(magnitude)
    crossings = np.flatnonzero((level[:-1] >= 0) != (level[1:] >= 0))
    if not crossings.size:
        raise ValueError(f"loop gain does not cross 1 below {frequency[-1]:.4g} Hz")
    found = []
    for index in crossings:
        share = level[index] / (level[index] - level[index + 1])
        log_frequency = np.log(frequency[index : index + 2])
        unity = math.exp(log_frequency[0] + share * (log_frequency[1] - log_frequency[0]))
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        found.append((180 + crossing_phase, unity))
    phase_margin, unity = min(found)
    return Margin(float(phase_margin), float(unity), float(20 * math.log10(magnitude[0])))


def probe_margin(path):
    frequency, probe = read_probe(path)
    try:
        return margin(frequency, loop_gain(probe))
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


# COMMAND LINE

def label(path):
    """The part of a file name after its last underscore, such as 011 for cmfb_loop_011.txt."""
    return Path(path).stem.rsplit("_", 1)[-1]


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if not arguments or any(argument.startswith("-") for argument in arguments):
        print("error: no probe files given (usage: python3 -m viomix.loop PROBE_FILE...)",
              file=sys.stderr)
        return 1
    labels = [label(path) for path in arguments]
    if len(set(labels)) != len(labels):
        print(f"error: two files end in the same label ({' '.join(labels)})", file=sys.stderr)
        return 1

    try:
        margins = {name: probe_margin(path) for name, path in zip(labels, arguments)}
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, result in margins.items():
        print(f"phase_margin_deg_{name} = {result.phase_margin_deg:.2f}")
        print(f"unity_gain_hz_{name} = {result.unity_gain_hz:.4e}")
        print(f"dc_loop_gain_db_{name} = {result.dc_gain_db:.2f}")
    worst = min(margins.values(), key=lambda result: result.phase_margin_deg)
    print(f"phase_margin_deg = {worst.phase_margin_deg:.2f}")
    print(f"unity_gain_hz = {worst.unity_gain_hz:.4e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
