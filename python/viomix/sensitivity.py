import cmath
import math
import re
import sys
from pathlib import Path

from viomix.gain import Parser, spice_number
from viomix.polarity import im2_phasor

CASE = re.compile(r"[a-z_][a-z0-9_]*(-[a-z_][a-z0-9_]*)?")
RUN_FILE = "twotone.txt"


def add_capacitor(netlist, case, farads, out):
    """Copy netlist with one capacitor added before its last .ends: net to vss, or between two nets."""
    if not CASE.fullmatch(case):
        raise ValueError(f"case {case!r} is neither NET nor NET-NET")
    first, _, second = case.partition("-")
    lines = Path(netlist).read_text().splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if not ends:
        raise ValueError(f"{netlist}: no .ends line")
    body = " ".join(lines[:ends[-1]]).lower().split()
    for net in filter(None, (first, second)):
        if net not in body:
            raise ValueError(f"{netlist}: no net {net}")
    lines.insert(ends[-1], f"csensitivity {first} {second or 'vss'} {farads:.6g}")
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out)


def scale_size(netlist, selector, parameter, factor, out, default=None):
    """Copy netlist with one size parameter of the selected devices scaled by factor.

    signoff refuses an extraction with any element that the layout does not
    hold, so a mismatch is stood in for by a size step that its netlist check
    still matches (w of a MOS, le of an npn13G2). The selector is a device name
    (xload_xm1) or the device's leading nets (outp,lobp,ep for every quad device
    of that group). A device without the parameter takes default.
    """
    lines = Path(netlist).read_text().splitlines()
    wanted = selector.lower().split(",")
    key = parameter.lower() + "="
    chosen = 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        name, nets = words[0].lower(), [word.lower() for word in words[1:]]
        if not ((len(wanted) == 1 and name == wanted[0]) or (len(wanted) > 1 and nets[:len(wanted)] == wanted)):
            continue
        found = [position for position, word in enumerate(words) if word.lower().startswith(key)]
        if found:
            value = spice_number(words[found[0]].split("=", 1)[1])
            words[found[0]] = f"{parameter}={value * factor:.6g}"
        elif default is not None:
            words.append(f"{parameter}={default * factor:.6g}")
        else:
            raise ValueError(f"{netlist}: {words[0]} has no {parameter}")
        lines[index] = " ".join(words)
        chosen += 1
    if not chosen:
        raise ValueError(f"{netlist}: no device matches {selector!r}")
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out)


def parts_of(folder, start, stop):
    """Even and odd 5 MHz phasors of a case from its plus and minus run folders."""
    folder = Path(folder)
    plus = im2_phasor(single_run(folder / "plus"), start, stop)
    minus = im2_phasor(single_run(folder / "minus"), start, stop)
    return (plus + minus) / 2, (plus - minus) / 2


def single_run(folder):
    """The one two-tone file below a signoff sim output folder."""
    found = sorted(Path(folder).glob(f"spec/twotone/*/{RUN_FILE}"))
    if len(found) != 1:
        raise ValueError(f"{folder}: {len(found)} two-tone runs, one expected")
    return found[0]


def table(base, cases, farads, start, stop):
    """Change of the even and odd parts a farad of each case, against the base, in uV per fF."""
    even_base, odd_base = parts_of(base, start, stop)
    rows = [("base", 1e6 * abs(even_base), 1e6 * abs(odd_base), 0.0, 0.0)]
    per_ff = farads / 1e-15
    for case, folder in cases:
        even, odd = parts_of(folder, start, stop)
        rows.append((case, 1e6 * abs(even), 1e6 * abs(odd),
                     1e6 * abs(even - even_base) / per_ff, 1e6 * abs(odd - odd_base) / per_ff))
    return rows


def changes(base, cases, per, start, stop):
    """Change of the 5 MHz phasor of each case's plus run against the base's, per unit of change.

    A small offset leaves the odd part in place, so one polarity serves. Each row
    gives the magnitude a unit and the phase against the base's even part.
    """
    even_base, _ = parts_of(base, start, stop)
    plus_base = im2_phasor(single_run(Path(base) / "plus"), start, stop)
    rows = []
    for case, folder in cases:
        change = im2_phasor(single_run(Path(folder) / "plus"), start, stop) - plus_base
        angle = math.degrees(cmath.phase(change / even_base)) if change else 0.0
        rows.append((case, 1e6 * abs(change) / per, angle))
    return rows


# COMMAND LINE

def main(argv=None):
    parser = Parser(prog="python3 -m viomix.sensitivity",
                    description="Add a capacitor to a netlist copy (add), scale a device size (scale), or tabulate the change of "
                                "the even and odd 5 MHz parts per fF against a base run (table).")
    commands = parser.add_subparsers(dest="command", required=True)
    add = commands.add_parser("add")
    add.add_argument("netlist")
    add.add_argument("case", help="NET (to vss) or NET-NET")
    add.add_argument("out")
    add.add_argument("--farads", type=spice_number, default=1e-15)
    size = commands.add_parser("scale")
    size.add_argument("netlist")
    size.add_argument("selector", help="device name, or the device's leading nets with commas")
    size.add_argument("parameter", help="size parameter, such as w or le")
    size.add_argument("factor", type=float)
    size.add_argument("out")
    size.add_argument("--default", type=spice_number, help="value of a parameter that a device leaves out")
    shift = commands.add_parser("changes")
    shift.add_argument("base", help="folder with plus/ and minus/ signoff sim outputs")
    shift.add_argument("cases", nargs="+", help="CASE=FOLDER, each with plus/")
    shift.add_argument("--per", type=spice_number, required=True, help="size of each case's change, in --unit")
    shift.add_argument("--unit", required=True, help="unit of --per, for the table")
    shift.add_argument("--start", type=spice_number, required=True)
    shift.add_argument("--stop", type=spice_number, required=True)
    summary = commands.add_parser("table")
    summary.add_argument("base", help="folder with plus/ and minus/ signoff sim outputs")
    summary.add_argument("cases", nargs="+", help="CASE=FOLDER, each with plus/ and minus/")
    summary.add_argument("--farads", type=spice_number, default=1e-15)
    summary.add_argument("--start", type=spice_number, required=True)
    summary.add_argument("--stop", type=spice_number, required=True)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "add":
            add_capacitor(arguments.netlist, arguments.case, arguments.farads, arguments.out)
            return 0
        if arguments.command == "scale":
            scale_size(arguments.netlist, arguments.selector, arguments.parameter, arguments.factor,
                       arguments.out, arguments.default)
            return 0
        cases = []
        for item in arguments.cases:
            case, equals, folder = item.partition("=")
            if not equals:
                raise ValueError(f"{item!r} is not CASE=FOLDER")
            cases.append((case, folder))
        if arguments.command == "changes":
            rows = changes(arguments.base, cases, arguments.per, arguments.start, arguments.stop)
        else:
            rows = table(arguments.base, cases, arguments.farads, arguments.start, arguments.stop)
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if arguments.command == "changes":
        print(f"| Case | 5 MHz change (uV/{arguments.unit}) | Phase against the even part (deg) |")
        print("|---|---|---|")
        for case, size, angle in rows:
            print(f"| {case} | {size:.2f} | {angle:+.0f} |")
        return 0

    print("| Case | Even part (uV) | Odd part (uV) | Even change (uV/fF) | Odd change (uV/fF) |")
    print("|---|---|---|---|---|")
    for case, even, odd, even_change, odd_change in rows:
        print(f"| {case} | {even:.2f} | {odd:.2f} | {even_change:.2f} | {odd_change:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
