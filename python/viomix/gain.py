import argparse
import math
import re
import sys

from viomix.waveform import read_wrdata, tone

OUTPUT_PAIR = ("ifp", "ifn")
INPUT_PAIR = ("rfp", "rfn")

SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
                "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
FIGURE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


# MEASUREMENT

def differential(data, pair):
    plus, minus = pair
    return data.column(plus) - data.column(minus)


def gain_db(path, rf_frequency, if_frequency, start, stop,
            output_pair=OUTPUT_PAIR, input_pair=INPUT_PAIR):
    """Conversion gain of one wrdata file, differential IF output over differential RF input."""
    data = read_wrdata(path)
    time = data.column("time")
    signals = [(output_pair, differential(data, output_pair), if_frequency),
               (input_pair, differential(data, input_pair), rf_frequency)]

    amplitudes = []
    for pair, signal, frequency in signals:
        label = f"{pair[0]}-{pair[1]} at {frequency:.6g} Hz"
        try:
            amplitude = abs(tone(time, signal, frequency, start, stop))
        except ValueError as error:
            raise ValueError(f"{path}: {label}: {error}") from None
        if amplitude == 0:
            raise ValueError(f"{path}: {label}: no tone")
        amplitudes.append(amplitude)

    output, source = amplitudes
    return 20 * math.log10(output / source)


# COMMAND LINE

class Parser(argparse.ArgumentParser):
    """Argument errors exit 1 with an error line, like every other failure."""

    def error(self, message):
        self.exit(1, f"error: {message}\n")


def spice_number(text):
    """A float with an optional SPICE scale suffix (10meg, 2.15g, 200n)."""
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SPICE_SCALES[match.group(2).lower()]
    return value


def figure_name(text):
    if not FIGURE_NAME.fullmatch(text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a figure name")
    return text


def add_measurement_arguments(parser):
    parser.add_argument("--rf", dest="rf_frequency", type=spice_number, required=True, metavar="HZ",
                        help="RF tone at the input")
    parser.add_argument("--if", dest="if_frequency", type=spice_number, required=True, metavar="HZ",
                        help="IF tone at the output")
    parser.add_argument("--start", type=spice_number, required=True, metavar="S",
                        help="window start, a whole number of periods of both tones before --stop")
    parser.add_argument("--stop", type=spice_number, required=True, metavar="S", help="window stop")
    parser.add_argument("--out", dest="output_pair", nargs=2, default=list(OUTPUT_PAIR),
                        metavar=("PLUS", "MINUS"), help="output nodes or vectors (default: ifp ifn)")
    parser.add_argument("--in", dest="input_pair", nargs=2, default=list(INPUT_PAIR),
                        metavar=("PLUS", "MINUS"), help="input nodes or vectors (default: rfp rfn)")


def measurement_settings(arguments):
    return {"rf_frequency": arguments.rf_frequency, "if_frequency": arguments.if_frequency,
            "start": arguments.start, "stop": arguments.stop,
            "output_pair": tuple(arguments.output_pair), "input_pair": tuple(arguments.input_pair)}


def report(measure):
    """Print the figures that measure() returns, or one error line and exit status 1."""
    try:
        figures = measure()
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


def main(argv=None):
    parser = Parser(prog="python3 -m viomix.gain",
                    description="Conversion gain of one transient run, printed as name = number.")
    parser.add_argument("file", help="wrdata file of the run")
    parser.add_argument("--name", type=figure_name, default="gain_db", help="figure name (default: gain_db)")
    add_measurement_arguments(parser)
    arguments = parser.parse_args(argv)

    return report(lambda: [(arguments.name, gain_db(arguments.file, **measurement_settings(arguments)))])


if __name__ == "__main__":
    sys.exit(main())
