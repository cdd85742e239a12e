"""DSB noise figure of the mixer from .noise runs with the quad frozen.

ngspice has no periodic noise analysis, so the noise bench holds one pair of
the quad on (state a), then the other (state b), and writes six ascii raw
files per state into one folder:

| file              | run                                        |
| ----------------- | ------------------------------------------ |
| rf_gain_S.raw     | .ac at f_RF, 1 V differential source EMF    |
| rf_noise_S.raw    | .noise at f_RF                              |
| if_noise_S.raw    | .noise at f_IF                              |
| rf_probe_S.raw    | .ac at f_RF, 1 A differential at the output |
| if_probe_S.raw    | .ac at f_IF, 1 A differential at the output |

Every output quantity is v(ifp) - v(ifn). From the ac runs we take the frozen
transfer H from the source EMF at f_RF and the transimpedances Z(f_RF) and
Z(f_IF) from the quad collectors. The quad's square wave passes 2/pi to each
sideband, so the conversion gain from source EMF to output at IF is

    G_c = (2/pi) |H| |Z(f_IF)| / |Z(f_RF)|

Device totals (a generator name that extends no other with "_") are split
into two sides. RF-side devices are those with a terminal on an RF-side net
(the gm gates and drains) and none on the outputs, found in the bench's own
netlist, so that an extracted core with renumbered devices splits alike; a
list of instance path prefixes can stand in for a deck whose names are known.
They are read at f_RF only and folded fully by the square wave. The rest is
baseband and read at f_IF only. This keeps transconductor flicker, which
the running quad moves to the LO, out of the figure.

    N_rf  = (pi/2)^2 * sum(onoise_rf^2) / |H|^2
    N_bb  = sum(onoise_if^2) / G_c^2
    N_src = 2 * 4 k T0 R_s                      (both sidebands, T0 = 290 K)
    F     = 1 + (N_rf + N_bb) / N_src

The figure is 10 log10 of F averaged over the two states.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from viomix.gain import Parser, report, spice_number
from viomix.netlist import devices, owner, side_devices
from viomix.rawfile import read_single_plot

BOLTZMANN = 1.380649e-23
STATES = ("a", "b")
OUTPUT_PAIR = ("ifp", "ifn")
AC_PLOT = "AC Analysis"
NOISE_PLOT = "Noise Spectral Density Curves"
FREQUENCY_TOLERANCE = 1e-9  # relative
TOTAL_TOLERANCE = 0.01  # of onoise_spectrum
GENERATOR = re.compile(r"onoise_(?:[a-z]\.)?(.+)", re.IGNORECASE)


# RUNS

def single_point(plot):
    if plot.points != 1:
        raise ValueError(f"{plot.path}: {plot.points} points, one frequency expected")
    frequency = plot.vector("frequency")[0].real
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"{plot.path}: frequency {frequency} Hz is not a positive number")
    return frequency


def read_transfer(path):
    """Frequency and complex v(ifp) - v(ifn) of a one-point ac run."""
    plot = read_single_plot(path, AC_PLOT)
    frequency = single_point(plot)
    plus, minus = OUTPUT_PAIR
    value = complex(plot.vector(plus)[0] - plot.vector(minus)[0])
    if not (math.isfinite(value.real) and math.isfinite(value.imag)) or value == 0:
        raise ValueError(f"{path}: v({plus}) - v({minus}) is {value}, a finite nonzero value is needed")
    return frequency, value


def read_noise(path):
    """Frequency and the output density of every device total, by instance path, in V/sqrt(Hz)."""
    plot = read_single_plot(path, NOISE_PLOT)
    frequency = single_point(plot)

    # every density must be a number and not negative
    for index, name in enumerate(plot.names):
        value = plot.values[0, index]
        if name.lower() != "frequency" and not (value >= 0):
            raise ValueError(f"{path}: {name} is {value}, a density must be a number >= 0")

    # totals are the generators that extend no other generator name
    generators = [(index, name) for index, name in enumerate(plot.names)
                  if name.lower().startswith("onoise_") and name.lower() != "onoise_spectrum"]
    known = {name.lower() for _, name in generators}
    totals = {}
    for index, name in generators:
        lowered = name.lower()
        if any(lowered[:position] in known for position, letter in enumerate(lowered) if letter == "_"):
            continue
        instance = GENERATOR.fullmatch(lowered).group(1)
        if instance in totals:
            raise ValueError(f"{path}: device {name} appears twice")
        totals[instance] = float(plot.values[0, index])

    # a parse fault shows as a sum that misses the total output
    spectrum = float(plot.vector("onoise_spectrum")[0])
    root = math.sqrt(sum(density ** 2 for density in totals.values()))
    if abs(root - spectrum) > TOTAL_TOLERANCE * spectrum:
        raise ValueError(f"{path}: device totals add up to {root:.6g} V/sqrt(Hz), "
                         f"onoise_spectrum is {spectrum:.6g}")
    return frequency, totals


def check_frequency(frequency, reference, path, reference_path):
    if abs(frequency - reference) > FREQUENCY_TOLERANCE * reference:
        raise ValueError(f"{path}: run at {frequency:.9g} Hz, but {reference_path.name} "
                         f"at {reference:.9g} Hz")


def split_sides(path, totals, prefixes, rf_devices=None):
    """Sum of squared densities of the RF-side devices and of the baseband devices."""
    if rf_devices is not None:
        leaves, rf_set = rf_devices
        rf_side = baseband = 0.0
        for instance, density in totals.items():
            leaf = owner(instance, leaves)
            if leaf is None:
                raise ValueError(f"{path}: generator {instance!r} belongs to no device of the netlist")
            if leaf in rf_set:
                rf_side += density ** 2
            else:
                baseband += density ** 2
        if not any(owner(instance, leaves) in rf_set for instance in totals):
            raise ValueError(f"{path}: no generator belongs to an RF-side device")
        return rf_side, baseband

    for prefix in prefixes:
        if not any(instance.startswith(prefix) for instance in totals):
            raise ValueError(f"{path}: no device matches the RF-side prefix {prefix!r}")
    rf_side = baseband = 0.0
    for instance, density in totals.items():
        if instance.startswith(tuple(prefixes)):
            rf_side += density ** 2
        else:
            baseband += density ** 2
    return rf_side, baseband


def rf_side_devices(deck, rf_nets, output_nets):
    """Leaf devices of a deck and the set of those on the RF side, for split_sides."""
    return devices(deck), side_devices(deck, rf_nets, output_nets)


# ESTIMATE

def state_runs(folder, state):
    """The raw files of one frozen state, read and checked against each other.

    Returns the paths by run, the RF transfer to the outputs, the output transimpedances at the
    RF and at the IF, the noise densities of both runs by generator, and the conversion gain.
    """
    folder = Path(folder)
    paths = {run: folder / f"{run}_{state}.raw"
             for run in ("rf_gain", "rf_noise", "if_noise", "rf_probe", "if_probe")}

    rf_frequency, transfer = read_transfer(paths["rf_gain"])
    rf_probe_frequency, rf_impedance = read_transfer(paths["rf_probe"])
    if_frequency, if_impedance = read_transfer(paths["if_probe"])
    rf_noise_frequency, rf_totals = read_noise(paths["rf_noise"])
    if_noise_frequency, if_totals = read_noise(paths["if_noise"])

    check_frequency(rf_probe_frequency, rf_frequency, paths["rf_probe"], paths["rf_gain"])
    check_frequency(rf_noise_frequency, rf_frequency, paths["rf_noise"], paths["rf_gain"])
    check_frequency(if_noise_frequency, if_frequency, paths["if_noise"], paths["if_probe"])

    conversion = (2 / math.pi) * abs(transfer) * abs(if_impedance) / abs(rf_impedance)
    return paths, transfer, rf_totals, if_totals, conversion


def state_estimate(folder, state, prefixes, source_noise, rf_devices=None):
    """Noise factor, conversion gain and the two referred noise powers of one frozen state."""
    paths, transfer, rf_totals, if_totals, conversion = state_runs(folder, state)

    rf_side, _ = split_sides(paths["rf_noise"], rf_totals, prefixes, rf_devices)
    _, baseband = split_sides(paths["if_noise"], if_totals, prefixes, rf_devices)

    rf_referred = (math.pi / 2) ** 2 * rf_side / abs(transfer) ** 2
    baseband_referred = baseband / conversion ** 2
    factor = 1 + (rf_referred + baseband_referred) / source_noise
    return factor, conversion, rf_referred, baseband_referred


def noise_figures(folder, prefixes=(), source_resistance=100.0, source_temperature=290.0,
                  rf_devices=None):
    """The DSB noise figure averaged over both states and its parts, as (name, value) pairs."""
    prefixes = [prefix.lower() for prefix in prefixes]
    if not prefixes and rf_devices is None:
        raise ValueError("no RF-side prefix or netlist given")
    if prefixes and rf_devices is not None:
        raise ValueError("give RF-side prefixes or a netlist, not both")
    if not (source_resistance > 0 and source_temperature > 0):
        raise ValueError(f"source {source_resistance} Ohm at {source_temperature} K, "
                         "both must be positive")
    source_noise = 2 * 4 * BOLTZMANN * source_temperature * source_resistance

    estimates = [state_estimate(folder, state, prefixes, source_noise, rf_devices) for state in STATES]
    factors = [estimate[0] for estimate in estimates]
    rf_referred = sum(estimate[2] for estimate in estimates)
    device_referred = sum(estimate[2] + estimate[3] for estimate in estimates)

    # a noiseless circuit has no shares to give, so both read 0
    rf_share = 100 * rf_referred / device_referred if device_referred > 0 else 0.0
    baseband_share = 100 - rf_share if device_referred > 0 else 0.0

    figures = [("nf_dsb_db", 10 * math.log10(np.mean(factors)))]
    figures += [(f"nf_{state}_db", 10 * math.log10(factor)) for state, factor in zip(STATES, factors)]
    figures += [("conversion_gain_db", float(np.mean([20 * math.log10(estimate[1])
                                                      for estimate in estimates]))),
                ("rf_side_share_pct", rf_share),
                ("baseband_share_pct", baseband_share)]
    return figures


# COMMAND LINE

def main(argv=None):
    parser = Parser(prog="python3 -m viomix.noise",
                    description="DSB noise figure of the noise bench, quad frozen in each state.")
    parser.add_argument("folder", metavar="DIR", help="folder with the bench's raw files")
    sides = parser.add_mutually_exclusive_group(required=True)
    sides.add_argument("--rf-side", dest="prefixes", nargs="+", metavar="PREFIX",
                       help="instance path prefixes of the RF-side devices (xrf. xcore.xgm.)")
    sides.add_argument("--deck", metavar="FILE",
                       help="the bench's netlist, whose devices on --rf-nets and off --output-nets are the RF side")
    parser.add_argument("--rf-nets", nargs="+", default=[], metavar="NET",
                        help="flattened RF-side nets, with --deck (gp gn xcore.ep xcore.en)")
    parser.add_argument("--output-nets", nargs="+", default=[], metavar="NET",
                        help="flattened output nets, with --deck (ifp ifn)")
    parser.add_argument("--rs", dest="source_resistance", type=spice_number, default=100.0,
                        metavar="OHM", help="differential source resistance (default: 100)")
    parser.add_argument("--t0", dest="source_temperature", type=spice_number, default=290.0,
                        metavar="K", help="source temperature (default: 290)")
    arguments = parser.parse_args(argv)
    if arguments.deck and not (arguments.rf_nets and arguments.output_nets):
        parser.error("--deck needs --rf-nets and --output-nets")

    def figures():
        rf_devices = None
        if arguments.deck:
            rf_devices = rf_side_devices(arguments.deck, arguments.rf_nets, arguments.output_nets)
        return noise_figures(arguments.folder, arguments.prefixes or (),
                             arguments.source_resistance, arguments.source_temperature, rf_devices)

    return report(figures)


if __name__ == "__main__":
    sys.exit(main())
