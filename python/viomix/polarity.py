import cmath
import math
import sys

from viomix.gain import OUTPUT_PAIR, Parser, differential, report, spice_number
from viomix.twotone import LO, TONES, intercepts, products
from viomix.waveform import read_wrdata, tone


def im2_phasor(path, start, stop, lo=LO, tones=TONES, output_pair=OUTPUT_PAIR):
    """Complex peak amplitude of the differential output at f2 - f1."""
    frequency = products(lo, *tones)["im2"]
    data = read_wrdata(path)
    try:
        return tone(data.column("time"), differential(data, output_pair), frequency, start, stop)
    except ValueError as error:
        raise ValueError(f"{path}: output at {frequency:.6g} Hz: {error}") from None


def parts(plus, minus, start, stop, lo=LO, tones=TONES):
    """Even and odd parts of the 5 MHz output from runs at both RF polarities.

    Inverting both RF tones keeps every even-order product and inverts every
    odd one, so the even part is the mean of the two phasors and the odd part
    half their difference. IIP2 is taken at the worse polarity.
    """
    figures = {}
    phasors = {}
    for label, path in (("plus", plus), ("minus", minus)):
        figures[label] = dict(intercepts(path, start, stop, lo=lo, tones=tones))
        phasors[label] = im2_phasor(path, start, stop, lo=lo, tones=tones)
    even = (phasors["plus"] + phasors["minus"]) / 2
    odd = (phasors["plus"] - phasors["minus"]) / 2
    iip2 = {label: figures[label]["iip2_dbm"] for label in figures}
    worse = min(iip2, key=iip2.get)
    return [
        ("im2_plus_uv", 1e6 * abs(phasors["plus"])),
        ("im2_minus_uv", 1e6 * abs(phasors["minus"])),
        ("even_uv", 1e6 * abs(even)),
        ("odd_uv", 1e6 * abs(odd)),
        ("even_phase_deg", math.degrees(cmath.phase(even))),
        ("odd_phase_deg", math.degrees(cmath.phase(odd))),
        ("iip2_plus_dbm", iip2["plus"]),
        ("iip2_minus_dbm", iip2["minus"]),
        ("iip2_dbm", iip2[worse]),
        ("worse_polarity", 1.0 if worse == "plus" else -1.0),
        ("iip3_dbm", min(figures[label]["iip3_dbm"] for label in figures)),
    ]


# COMMAND LINE

def main(argv=None):
    parser = Parser(prog="python3 -m viomix.polarity",
                    description="Even and odd parts of the 5 MHz output and IIP2 at the worse "
                                "RF polarity, from two two-tone runs, printed as name = number.")
    parser.add_argument("plus", help="wrdata file of the run at the bench's RF polarity")
    parser.add_argument("minus", help="wrdata file of the run with both RF tones inverted")
    parser.add_argument("--start", type=spice_number, required=True, metavar="S", help="window start")
    parser.add_argument("--stop", type=spice_number, required=True, metavar="S", help="window stop")
    arguments = parser.parse_args(argv)
    return report(lambda: parts(arguments.plus, arguments.minus, arguments.start, arguments.stop))


if __name__ == "__main__":
    sys.exit(main())
