import math
import re
import sys

import numpy as np

from viomix.gain import (INPUT_PAIR, OUTPUT_PAIR, Parser, differential, report,
                         spice_number)
from viomix.netlist import instances, owner
from viomix.waveform import read_wrdata, tone

SOURCE_PAIR = ("rfsp", "rfsn")
SOURCE_RESISTANCE = 100.0  # differential, as the specification defines power

LO = 2.14e9
TONES = (2.155e9, 2.16e9)

QUAD_EMITTERS = ("xdut.xcore.ep", "xdut.xcore.en")
QUAD_MODEL = "npn13g2"
EMITTER_CURRENT = re.compile(r"@q\.(?P<device>.+)\[ie\]", re.IGNORECASE)


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def available_dbm(emf_peak, resistance=SOURCE_RESISTANCE):
    """Available power of a source of peak EMF emf_peak behind resistance."""
    return dbm(emf_peak ** 2 / (8 * resistance))


def products(lo, f1, f2):
    """Output frequencies of the tones and of the IM2 and IM3 products, by figure name."""
    frequencies = {
        "tone1": f1 - lo,
        "tone2": f2 - lo,
        "im2": f2 - f1,
        "im3_low": 2 * f1 - f2 - lo,
        "im3_high": 2 * f2 - f1 - lo,
    }
    for name, frequency in frequencies.items():
        if not frequency > 0:
            raise ValueError(f"{name} falls at {frequency:.6g} Hz; the tones must lie above "
                             "the LO with f2 above f1")
    return frequencies


# QUAD

def quad_devices(deck, emitters=QUAD_EMITTERS, model=QUAD_MODEL):
    """Leaf devices of a run's netlist, and its quad devices by emitter net as (name, collector, base)."""
    leaves = instances(deck)
    sides = {net.lower(): [] for net in emitters}
    for name, (nets, cell, _) in sorted(leaves.items()):
        if cell == model and len(nets) >= 3 and nets[2] in sides:
            sides[nets[2]].append((name, nets[0], nets[1]))
    for net, devices in sides.items():
        if not devices:
            raise ValueError(f"{deck}: no {model} device has its emitter on {net}")
    return leaves, sides


def quad_figures(data, deck, inside, emitters=QUAD_EMITTERS):
    """Smallest emitter current of each side of the quad and its highest base-collector voltage.

    Every quad device of the netlist needs its [ie] column, and every [ie]
    column must belong to a quad device. ngspice counts current into the
    emitter, so a side carries minus the sum of its devices' [ie].
    """
    leaves, sides = quad_devices(deck, emitters)
    side_of = {name: net for net, devices in sides.items() for name, _, _ in devices}

    # emitter current columns by device
    columns = {}
    for key in data:
        match = EMITTER_CURRENT.fullmatch(key)
        if not match:
            continue
        device = owner(match["device"], leaves)
        if device not in side_of:
            raise ValueError(f"{data.path}: column {key} belongs to no quad device of {deck}")
        if device in columns:
            raise ValueError(f"{data.path}: two [ie] columns for {device}")
        columns[device] = data[key]
    missing = sorted(set(side_of) - set(columns))
    if missing:
        raise ValueError(f"{data.path}: no [ie] column for quad device {', '.join(missing)} of {deck}")

    # smallest current a side
    figures, lowest = [], []
    for net, devices in sides.items():
        current = -sum(columns[name] for name, _, _ in devices)
        lowest.append(float(np.min(current[inside])))
        figures.append((f"quad_ie_{net.rsplit('.', 1)[-1]}_min_ua", 1e6 * lowest[-1]))
    figures.append(("quad_ie_min_ua", 1e6 * min(lowest)))

    # highest base-collector voltage
    pairs = sorted({(base, collector) for devices in sides.values() for _, collector, base in devices})
    highest = max(float(np.max((data.column(base) - data.column(collector))[inside]))
                  for base, collector in pairs)
    figures.append(("quad_vbc_max_v", highest))
    return figures


# MEASUREMENT

def intercepts(path, start, stop, lo=LO, tones=TONES, output_pair=OUTPUT_PAIR,
               input_pair=INPUT_PAIR, source_pair=SOURCE_PAIR,
               resistance=SOURCE_RESISTANCE, deck=None, emitters=QUAD_EMITTERS):
    """Tones, products and intercepts of one two-tone wrdata file, as (name, value) pairs.

    Input power is the available power of the differential source EMF. The
    fundamental is the geometric mean of the two output tones, and IIP3 is
    taken from the larger IM3 product. With the run's netlist (deck), the
    quad's emitter currents and base-collector voltages follow.
    """
    f1, f2 = tones
    frequencies = products(lo, f1, f2)
    data = read_wrdata(path)
    for name in (*output_pair, *input_pair, *source_pair):
        data.column(name)
    time = data.column("time")
    output = differential(data, output_pair)
    common_mode = (data.column(output_pair[0]) + data.column(output_pair[1])) / 2

    def amplitude(signal, frequency, label):
        try:
            value = abs(tone(time, signal, frequency, start, stop))
        except ValueError as error:
            raise ValueError(f"{path}: {label} at {frequency:.6g} Hz: {error}") from None
        if value == 0:
            raise ValueError(f"{path}: {label} at {frequency:.6g} Hz: no tone")
        return value

    # output tones and products
    pair = f"{output_pair[0]}-{output_pair[1]}"
    levels = {name: amplitude(output, frequency, pair)
              for name, frequency in frequencies.items()}
    common_im2 = amplitude(common_mode, f2 - f1, f"common mode of {pair}")

    # input tones
    source = differential(data, source_pair)
    source_label = f"{source_pair[0]}-{source_pair[1]}"
    emf = [amplitude(source, frequency, source_label) for frequency in tones]
    if abs(20 * math.log10(emf[0] / emf[1])) > 0.1:
        raise ValueError(f"{path}: source tones differ by more than 0.1 dB "
                         f"({emf[0]:.6g} V and {emf[1]:.6g} V)")
    power = available_dbm(math.sqrt(emf[0] * emf[1]), resistance)
    chip_input = differential(data, input_pair)
    input_label = f"{input_pair[0]}-{input_pair[1]}"
    at_input = [amplitude(chip_input, frequency, input_label) for frequency in tones]

    # intercepts
    fundamental = math.sqrt(levels["tone1"] * levels["tone2"])
    gain = 20 * math.log10(fundamental / math.sqrt(at_input[0] * at_input[1]))
    iip2 = power + 20 * math.log10(fundamental / levels["im2"])
    iip3 = power + 10 * math.log10(fundamental / max(levels["im3_low"], levels["im3_high"]))

    # lowest output over the window
    inside = (time >= start) & (time <= stop)
    lowest = min(np.min(data.column(output_pair[0])[inside]),
                 np.min(data.column(output_pair[1])[inside]))

    figures = [
        ("tone1_v", levels["tone1"]),
        ("tone2_v", levels["tone2"]),
        ("im2_uv", 1e6 * levels["im2"]),
        ("im2_cm_uv", 1e6 * common_im2),
        ("im3_low_uv", 1e6 * levels["im3_low"]),
        ("im3_high_uv", 1e6 * levels["im3_high"]),
        ("pin_dbm", power),
        ("gain_db", gain),
        ("iip2_dbm", iip2),
        ("iip3_dbm", iip3),
        ("output_min_v", float(lowest)),
    ]
    if deck is not None:
        figures += quad_figures(data, deck, inside, emitters)
    return figures


# COMMAND LINE

def main(argv=None):
    parser = Parser(prog="python3 -m viomix.twotone",
                    description="Two-tone products and intercepts of one transient run, "
                                "printed as name = number.")
    parser.add_argument("file", help="wrdata file of the run")
    parser.add_argument("--start", type=spice_number, required=True, metavar="S",
                        help="window start, a whole number of periods of every tone before --stop")
    parser.add_argument("--stop", type=spice_number, required=True, metavar="S", help="window stop")
    parser.add_argument("--lo", type=spice_number, default=LO, metavar="HZ",
                        help="LO frequency (default: 2.14g)")
    parser.add_argument("--tones", type=spice_number, nargs=2, default=list(TONES),
                        metavar=("F1", "F2"), help="RF tones, f1 below f2 (default: 2.155g 2.16g)")
    parser.add_argument("--out", dest="output_pair", nargs=2, default=list(OUTPUT_PAIR),
                        metavar=("PLUS", "MINUS"), help="output nodes (default: ifp ifn)")
    parser.add_argument("--in", dest="input_pair", nargs=2, default=list(INPUT_PAIR),
                        metavar=("PLUS", "MINUS"), help="chip input nodes (default: rfp rfn)")
    parser.add_argument("--source", dest="source_pair", nargs=2, default=list(SOURCE_PAIR),
                        metavar=("PLUS", "MINUS"),
                        help="source EMF nodes behind the source resistors (default: rfsp rfsn)")
    parser.add_argument("--resistance", type=spice_number, default=SOURCE_RESISTANCE, metavar="OHM",
                        help="differential source resistance (default: 100)")
    parser.add_argument("--deck", metavar="FILE",
                        help="the run's netlist (run.sp), whose npn13g2 devices on --emitters are the quad")
    parser.add_argument("--emitters", nargs=2, default=list(QUAD_EMITTERS), metavar=("PLUS", "MINUS"),
                        help="flattened emitter nets of the quad, with --deck "
                             "(default: xdut.xcore.ep xdut.xcore.en)")
    arguments = parser.parse_args(argv)

    return report(lambda: intercepts(
        arguments.file, arguments.start, arguments.stop, lo=arguments.lo,
        tones=tuple(arguments.tones), output_pair=tuple(arguments.output_pair),
        input_pair=tuple(arguments.input_pair), source_pair=tuple(arguments.source_pair),
        resistance=arguments.resistance, deck=arguments.deck,
        emitters=tuple(arguments.emitters)))


if __name__ == "__main__":
    sys.exit(main())
