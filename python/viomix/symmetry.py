import argparse
import sys
from collections import defaultdict
from pathlib import Path

from viomix.gain import spice_number

# figure name and the two nets, as the extracted core spells them
PAIRS = (
    ("g", "gp", "gn"),
    ("e", "ep", "en"),
    ("lob", "lobp", "lobn"),
    ("out", "outp", "outn"),
    ("step1", "xgain_step1p", "xgain_step1n"),
    ("step2", "xgain_step2p", "xgain_step2n"),
    ("step3", "xgain_step3p", "xgain_step3n"),
)

# the whole IP: its ports, the nets between its blocks and the core's own pairs
TOP_PAIRS = (
    ("rf", "rfp", "rfn"),
    ("lo", "lop", "lon"),
    ("if", "ifp", "ifn"),
    ("g", "gp", "gn"),
    ("lob", "lobp", "lobn"),
    ("e", "xcore_ep", "xcore_en"),
    ("step1", "xcore_xgain_step1p", "xcore_xgain_step1n"),
    ("step2", "xcore_xgain_step2p", "xcore_xgain_step2n"),
    ("step3", "xcore_xgain_step3p", "xcore_xgain_step3n"),
)

PAIRS_OF = {"mixer_core": PAIRS, "viomix_top": TOP_PAIRS}
INPUTS_OF = {"mixer_core": ("gp", "gn", "ep", "en"), "viomix_top": ("gp", "gn", "xcore_ep", "xcore_en")}

TIE_OHMS = 1e12  # a resistor at least this large only ties a floating piece for the simulator


# READER

def read_capacitors(path, cell):
    """Capacitance between each unordered pair of nets of one subcircuit, in farads, and the
    nets that nothing but capacitors and ties reach."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such netlist")
    lines = path.read_text().splitlines()

    # continuation lines join the line above
    joined = []
    for number, line in enumerate(lines, 1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))

    capacitors = defaultdict(float)
    connected = set()
    inside = found = False
    for number, line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            found = found or inside
            if inside:
                connected.update(word.lower() for word in words[2:] if "=" not in word)
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) < 4:
                raise ValueError(f"{path}:{number}: capacitor line has no value: {line!r}")
            value = words[3].split("=", 1)[-1] if words[3].lower().startswith("c=") else words[3]
            try:
                farads = spice_number(value)
            except argparse.ArgumentTypeError:
                raise ValueError(f"{path}:{number}: {value!r} is not a capacitance") from None
            if any("=" not in word for word in words[4:]):
                raise ValueError(f"{path}:{number}: unexpected words after the value: {line!r}")
            if farads < 0:
                raise ValueError(f"{path}:{number}: negative capacitance {value!r}")
            first, second = words[1].lower(), words[2].lower()
            if first != second:
                capacitors[frozenset((first, second))] += farads
        elif inside and not keyword.startswith("."):
            nets = [word.lower() for word in words[1:] if "=" not in word][:-1]
            if keyword.startswith("r") and len(words) > 3 and tie(words[3]):
                continue
            connected.update(nets)
    if not found:
        raise ValueError(f"{path}: no subcircuit {cell}")
    if not capacitors:
        raise ValueError(f"{path}: subcircuit {cell} has no capacitors")
    floating = {net for nets in capacitors for net in nets} - connected - {"0"}
    return dict(capacitors), floating


def tie(value):
    try:
        return spice_number(value) >= TIE_OHMS
    except argparse.ArgumentTypeError:
        return False


def fold_floating(capacitors, floating):
    """Eliminate each floating piece, which leaves the capacitance between the other nets exact:
    a piece with c_i to each neighbour i adds c_i c_j / sum(c) between neighbours i and j."""
    capacitors = dict(capacitors)
    for net in sorted(floating):
        around = {next(iter(nets - {net})): farads for nets, farads in capacitors.items() if net in nets}
        for nets in [nets for nets in capacitors if net in nets]:
            del capacitors[nets]
        total = sum(around.values())
        neighbours = sorted(around)
        for index, first in enumerate(neighbours):
            for second in neighbours[index + 1:]:
                key = frozenset((first, second))
                capacitors[key] = capacitors.get(key, 0.0) + around[first] * around[second] / total
    return capacitors


# FIGURES

def totals(capacitors):
    total = defaultdict(float)
    for nets, farads in capacitors.items():
        for net in nets:
            total[net] += farads
    return total


def pair_imbalances(capacitors, pairs=PAIRS):
    """Each pair's name, its two totals in farads and the difference in percent of their mean."""
    total = totals(capacitors)
    rows = []
    for name, positive, negative in pairs:
        missing = [net for net in (positive, negative) if net not in total]
        if missing:
            raise ValueError(f"pair {name}: no capacitance on {', '.join(missing)}")
        mean = (total[positive] + total[negative]) / 2
        rows.append((name, total[positive], total[negative],
                     100 * abs(total[positive] - total[negative]) / mean))
    return rows


def coupling_differences(capacitors, pairs=PAIRS):
    """Each coupling that touches a paired net against its mirror, worst first, as
    (nets, farads, mirror nets, mirror farads, difference)."""
    swap = {}
    for _, positive, negative in pairs:
        swap[positive], swap[negative] = negative, positive
    rows, seen = [], set()
    for nets in capacitors:
        if nets in seen or not any(net in swap for net in nets):
            continue
        mirror = frozenset(swap.get(net, net) for net in nets)
        seen.update((nets, mirror))
        if mirror == nets:
            continue
        farads, mirrored = capacitors[nets], capacitors.get(mirror, 0.0)
        rows.append((nets, farads, mirror, mirrored, abs(farads - mirrored)))
    rows.sort(key=lambda row: row[4], reverse=True)
    return rows


def input_lo_differences(capacitors, inputs=("gp", "gn", "ep", "en"), lo=("lobp", "lobn")):
    """Each input net's coupling to one LO base against its coupling to the other, worst first, as
    (input net, farads to the first base, farads to the second, difference).

    The full exchange holds EP-LOBP against EN-LOBN, which a mirrored drawing makes equal
    whatever the emitters' neighbours, so an emitter bus beside one LO bus alone passes it.
    """
    known = {net for pair in capacitors for net in pair}
    missing = [net for net in (*inputs, *lo) if net not in known]
    if missing:
        raise ValueError(f"no capacitance on {', '.join(missing)}")
    rows = []
    for net in inputs:
        first = capacitors.get(frozenset((net, lo[0])), 0.0)
        second = capacitors.get(frozenset((net, lo[1])), 0.0)
        rows.append((net, first, second, abs(first - second)))
    rows.sort(key=lambda row: row[3], reverse=True)
    return rows


def coupling_name(nets):
    return "-".join(sorted(nets))


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m viomix.symmetry",
                                     description="Capacitance symmetry of the differential nets of the extracted core or IP.")
    parser.add_argument("netlist", help="extracted SPICE netlist, merged or flat")
    parser.add_argument("--cell", default="mixer_core")
    parser.add_argument("--couplings", type=int, default=5, metavar="N",
                        help="worst couplings listed beside the figures")
    arguments = parser.parse_args(argv)
    cell = arguments.cell.lower()
    if cell not in PAIRS_OF:
        print(f"error: no pairs known for cell {arguments.cell}", file=sys.stderr)
        return 1
    known_pairs = PAIRS_OF[cell]
    try:
        capacitors, floating = read_capacitors(arguments.netlist, cell)
        cut = sorted(floating & {net for _, positive, negative in known_pairs for net in (positive, negative)})
        if cut:
            raise ValueError(f"paired nets reach no device: {', '.join(cut)}")
        capacitors = fold_floating(capacitors, floating)
        pairs = pair_imbalances(capacitors, known_pairs)
        couplings = coupling_differences(capacitors, known_pairs)
        input_lo = input_lo_differences(capacitors, INPUTS_OF[cell])
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, positive, negative, percent in pairs:
        print(f"symmetry_{name}_pct = {percent:.3f}")
    print(f"symmetry_pair_worst_pct = {max(row[3] for row in pairs):.3f}")
    worst = couplings[0][4] if couplings else 0.0
    print(f"symmetry_coupling_worst_ff = {worst * 1e15:.4f}")
    print(f"symmetry_input_lo_worst_ff = {input_lo[0][3] * 1e15:.4f}")

    # context for the reader, kept free of '=' so that nothing else is taken as a figure
    print(f"# {len(floating)} floating pieces folded into the nets around them")
    for name, positive, negative, percent in pairs:
        print(f"# {name}: {positive * 1e15:.2f} fF against {negative * 1e15:.2f} fF")
    for nets, farads, mirror, mirrored, difference in couplings[:arguments.couplings]:
        print(f"# {coupling_name(nets)} {farads * 1e15:.3f} fF against "
              f"{coupling_name(mirror)} {mirrored * 1e15:.3f} fF")
    for net, first, second, difference in input_lo:
        print(f"# {net}: {first * 1e15:.3f} fF to lobp against {second * 1e15:.3f} fF to lobn")
    return 0


if __name__ == "__main__":
    sys.exit(main())
