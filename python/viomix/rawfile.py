from pathlib import Path

import numpy as np

REQUIRED_KEYS = ("Plotname", "Flags", "No. Variables", "No. Points")


class Plot:
    """One plot of an ngspice ascii raw file: named vectors over a number of points."""

    def __init__(self, path, name, names, kinds, values):
        self.path = path
        self.name = name
        self.names = names
        self.kinds = kinds
        self.values = values  # points by vectors, complex for an ac plot

    @property
    def points(self):
        return self.values.shape[0]

    def vector(self, name):
        """Look a vector up by its name, or a node by its bare name (ifp for v(ifp))."""
        for candidate in (name.lower(), f"v({name.lower()})"):
            matches = [index for index, key in enumerate(self.names) if key.lower() == candidate]
            if len(matches) > 1:
                raise ValueError(f"{self.path}: vector {candidate!r} appears {len(matches)} times")
            if matches:
                return self.values[:, matches[0]]
        raise ValueError(f"{self.path}: no vector {name!r} in plot {self.name!r}")


def parse_number(path, number, text, is_complex):
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        kind = "a complex number" if is_complex else "a number"
        raise ValueError(f"{path}: line {number}: {text!r} is not {kind}") from None


# READER

def read_raw(path):
    """Read every plot of an ngspice raw file written with filetype=ascii."""
    path = Path(path)
    try:
        text = path.read_bytes().decode("ascii")
    except FileNotFoundError:
        raise ValueError(f"{path}: file not found") from None
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not an ascii raw file (was filetype=ascii set?)") from None
    except OSError as error:
        raise ValueError(f"{path}: cannot read the file ({error})") from None

    lines = list(enumerate(text.splitlines(), start=1))
    plots = []
    position = 0
    while position < len(lines):
        if not lines[position][1].strip():
            position += 1
            continue
        plot, position = read_plot(path, lines, position)
        plots.append(plot)
    if not plots:
        raise ValueError(f"{path}: file is empty")
    return plots


def read_plot(path, lines, position):
    """Read the plot whose header starts at lines[position], return it and the position after it."""

    # header
    header = {}
    while True:
        if position >= len(lines):
            raise ValueError(f"{path}: header ends before 'Variables:'")
        number, line = lines[position]
        position += 1
        key, colon, value = line.partition(":")
        if not colon:
            raise ValueError(f"{path}: line {number}: {line.strip()!r} is not a header line")
        key = key.strip()
        if key == "Variables":
            break
        if key in ("Values", "Binary"):
            raise ValueError(f"{path}: line {number}: values before 'Variables:'")
        header.setdefault(key, value.strip())
    for key in REQUIRED_KEYS:
        if key not in header:
            raise ValueError(f"{path}: header has no '{key}:' line")
    is_complex = "complex" in header["Flags"].lower().split()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except ValueError:
        raise ValueError(f"{path}: vector or point count is not a whole number") from None
    if count < 1 or points < 0:
        raise ValueError(f"{path}: {count} vectors and {points} points")

    # variables, tab separated because names can hold spaces
    names, kinds = [], []
    for index in range(count):
        if position >= len(lines):
            raise ValueError(f"{path}: file ends after {index} of {count} variables")
        number, line = lines[position]
        position += 1
        fields = line.strip("\r\n").lstrip("\t").split("\t")
        if len(fields) < 3 or fields[0].strip() != str(index) or not fields[1]:
            raise ValueError(f"{path}: line {number}: {line.strip()!r} is not variable {index}")
        names.append(fields[1])
        kinds.append(fields[2].strip())

    if position < len(lines) and lines[position][1].strip() == "Binary:":
        raise ValueError(f"{path}: line {lines[position][0]}: binary values (was filetype=ascii set?)")
    if position >= len(lines) or lines[position][1].strip() != "Values:":
        where = f"line {lines[position][0]}" if position < len(lines) else "end of file"
        raise ValueError(f"{path}: {where}: 'Values:' expected after {count} variables")
    position += 1

    # values, the first of each point after its index
    values = np.zeros((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        for index in range(count):
            while position < len(lines) and not lines[position][1].strip():
                position += 1
            if position >= len(lines):
                raise ValueError(f"{path}: file ends in point {point} of {points}")
            number, line = lines[position]
            position += 1
            fields = line.split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise ValueError(f"{path}: line {number}: {line.strip()!r} does not start point {point}")
                fields = fields[1:]
            elif len(fields) != 1:
                raise ValueError(f"{path}: line {number}: {line.strip()!r} is not one value "
                                 f"of point {point}")
            values[point, index] = parse_number(path, number, fields[0], is_complex)

    # anything after the values must be the next plot
    while position < len(lines) and not lines[position][1].strip():
        position += 1
    if position < len(lines) and not lines[position][1].startswith("Title:"):
        number, line = lines[position]
        raise ValueError(f"{path}: line {number}: {line.strip()!r} after the last point of {points}")

    return Plot(path, header["Plotname"], names, kinds, values), position


def read_single_plot(path, plotname):
    """The only plot of a raw file, which must be of the given kind (AC Analysis)."""
    plots = read_raw(path)
    if len(plots) != 1:
        raise ValueError(f"{path}: {len(plots)} plots, one expected")
    plot = plots[0]
    if plot.name.lower() != plotname.lower():
        raise ValueError(f"{path}: plot is {plot.name!r}, {plotname!r} expected")
    return plot
