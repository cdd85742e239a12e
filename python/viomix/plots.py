import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from viomix import model
from viomix.gain import OUTPUT_PAIR, Parser, report
from viomix.model_bench import IF_FREQUENCY, SINGLE_TONE_EMF, WINDOW
from viomix.model_bench import CODES as DECK_CODES
from viomix.netlist import instances, owner
from viomix.noise import BOLTZMANN, STATES, noise_figures, rf_side_devices, state_runs
from viomix.waveform import read_wrdata, time_step

FIGURE_LINE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*) = (?P<value>\S+)\s*$")

# GAIN AGAINST IF
GAIN_FREQUENCIES = np.geomspace(1e6, 100e6, 31)
MINIMUM_WINDOW = WINDOW[1] - WINDOW[0]
ATTENUATION = {"111": 0, "011": 4, "001": 8, "000": 12}  # dB, deck pin order

# TWO-TONE
LO_OFFSETS = (15e6, 20e6)
SPECTRUM_TOP = 60e6
SPECTRUM_FLOOR = -160.0  # dBV, where empty bins are drawn
OTHER_BINS = {0.0: "DC", 30e6: "2f1", 35e6: "f1+f2", 40e6: "2f2", 45e6: "3f1",
              50e6: "2f1+f2", 55e6: "f1+2f2", 60e6: "3f2"}
PRODUCTS = {  # name: (label, frequency from the tones)
    "tone1": ("f1", lambda f1, f2: f1),
    "tone2": ("f2", lambda f1, f2: f2),
    "im2": ("IM2\nf2-f1", lambda f1, f2: f2 - f1),
    "im3_low": ("IM3\n2f1-f2", lambda f1, f2: 2 * f1 - f2),
    "im3_high": ("IM3\n2f2-f1", lambda f1, f2: 2 * f2 - f1),
}

# NOISE
RF_NETS = ("gp", "gn", "xcore.ep", "xcore.en")
SOURCE_RESISTANCE = 100.0
SOURCE_TEMPERATURE = 290.0
NF_TOLERANCE = 0.001  # dB, the bench prints four decimals
GROUPS = ("source", "rf_input", "gm_pair", "boost_sources", "switch_quad", "active_load",
          "gain_network", "cmfb_amp", "output_caps", "bias_gen", "floating_ties")
TOP_BLOCKS = {"xrf": "rf_input", "xcmfb": "cmfb_amp", "xbias": "bias_gen"}
CORE_BLOCKS = {"xgm": "gm_pair", "xboost": "boost_sources", "xquad": "switch_quad",
               "xload": "active_load", "xgain": "gain_network", "xcaps": "output_caps"}
CORE_CELLS = {"npn13g2": "switch_quad", "rppd": "gain_network", "cap_cmim": "output_caps"}
FLOATING_TIE = re.compile(r"rfloat\d+")  # 1e15 Ohm from a floating extracted net to ground


# FIGURES OF A RUN

def printed_figure(path, name):
    """The last value printed as name = number in a bench's log."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: file not found")
    lines = path.read_text(errors="replace").splitlines()
    values = [match["value"] for match in map(FIGURE_LINE.match, lines)
              if match and match["name"] == name]
    if not values:
        raise ValueError(f"{path}: no line {name} = number")
    try:
        return float(values[-1])
    except ValueError:
        raise ValueError(f"{path}: {name} = {values[-1]} is not a number") from None


# SPECTRUM

def spectrum(path, start, stop, pair=OUTPUT_PAIR):
    """Bin frequencies and peak amplitudes of the differential pair over [start, stop].

    No window function is applied, so the span must hold whole periods of every tone of
    interest. The sample at stop is left out, because it repeats the one at start.
    """
    data = read_wrdata(path)
    samples = data.column("time")
    signal = data.column(pair[0]) - data.column(pair[1])
    try:
        step = time_step(samples)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise ValueError(f"window stop {stop} s is not after its start {start} s")

    first = int(round((start - samples[0]) / step))
    count = int(round((stop - start) / step))
    if first < 0 or first + count > len(samples) or count < 2:
        raise ValueError(f"{path}: window {start:.6g} to {stop:.6g} s lies outside the data, "
                         f"{samples[0]:.6g} to {samples[-1]:.6g} s")
    window = signal[first:first + count]
    if not np.all(np.isfinite(window)):
        raise ValueError(f"{path}: {pair[0]}-{pair[1]} is not finite in the window")

    bins = np.fft.rfft(window) / count
    amplitude = np.abs(bins)
    last = len(amplitude) if count % 2 else len(amplitude) - 1
    amplitude[1:last] *= 2
    return np.fft.rfftfreq(count, step), amplitude


def bin_of(frequencies, frequency):
    index = int(np.argmin(np.abs(frequencies - frequency)))
    spacing = frequencies[1] - frequencies[0]
    if abs(frequencies[index] - frequency) > 1e-6 * spacing:
        raise ValueError(f"{frequency:.6g} Hz falls between bins of {spacing:.6g} Hz; "
                         "the window must hold whole periods of it")
    return index


def dbv(amplitude):
    return 20 * np.log10(np.maximum(amplitude, 10 ** (SPECTRUM_FLOOR / 20)))


# GAIN AGAINST IF

def whole_window(frequency, step, minimum=MINIMUM_WINDOW):
    """A frequency near the asked one and a window of whole periods of it on the model's grid."""
    periods = math.ceil(minimum * frequency - 1e-9)
    count = round(periods / (frequency * step))
    return periods / (count * step), count * step


def gain_curves(parameters, folder, frequencies=GAIN_FREQUENCIES, codes=DECK_CODES):
    """Model gain from the RF pins to the outputs by deck code, for one tone at -40 dBm."""
    build = model.build("icarus", folder)
    start = WINDOW[0]
    frequencies = sorted({*(round(frequency) for frequency in frequencies), round(IF_FREQUENCY)})
    grid = [whole_window(frequency, parameters["step"]) for frequency in frequencies]
    curves = {}
    for code in codes:
        bits = code[::-1]  # att_n[2:0] is ATT3_N ATT2_N ATT1_N
        if bits not in model.CODES:
            raise ValueError(f"code {code} is not a legal gain code of the model")
        gains = []
        for frequency, window in grid:
            stimulus = model.Stimulus(f1=frequency, f2=0.0, emf1=SINGLE_TONE_EMF, emf2=0.0,
                                      att_n=bits, stop=start + window)
            path = model.run(build, parameters, stimulus, output="gain.txt")
            gains.append(model.gain(path, frequency, start, start + window))
        curves[code] = np.array(gains)
    return np.array([frequency for frequency, _ in grid]), curves


# NOISE CONTRIBUTIONS

def group_of(instance, cell):
    """Block of a leaf device by its instance path, for the noise bench's top level.

    The merged extraction keeps the schematic's MOS names (xcore.xgm_xm1) but numbers every
    other device, so those go by their kit cell, each of which only one block of the core uses.
    """
    parts = instance.lower().split(".")
    if parts[0] in TOP_BLOCKS and len(parts) > 1:
        return TOP_BLOCKS[parts[0]]
    if parts[0] == "xcore" and len(parts) > 1:
        block = parts[1].split("_")[0]
        if block in CORE_BLOCKS:
            return CORE_BLOCKS[block]
        if cell in CORE_CELLS:
            return CORE_CELLS[cell]
        if cell is None and len(parts) == 2 and FLOATING_TIE.fullmatch(parts[1]):
            return "floating_ties"
    raise ValueError(f"device {instance} ({cell}) belongs to no block of the noise plot")


def noise_contributions(folder, deck, rf_nets=RF_NETS, output_nets=OUTPUT_PAIR,
                        source_resistance=SOURCE_RESISTANCE, source_temperature=SOURCE_TEMPERATURE):
    """Noise factor by block, the source's 1 included, both frozen LO states averaged.

    The split and the referral follow viomix.noise device by device, so the sum is its F.
    """
    folder = Path(folder)
    leaves = instances(deck)
    rf_devices = rf_side_devices(deck, rf_nets, output_nets)
    rf_set = rf_devices[1]
    source_noise = 2 * 4 * BOLTZMANN * source_temperature * source_resistance

    sides = {"rf": dict.fromkeys(GROUPS[1:], 0.0), "baseband": dict.fromkeys(GROUPS[1:], 0.0)}
    for state in STATES:
        paths, transfer, rf_totals, if_totals, conversion = state_runs(folder, state)
        referrals = (("rf", "rf_noise", rf_totals, (math.pi / 2) ** 2 / abs(transfer) ** 2, True),
                     ("baseband", "if_noise", if_totals, 1 / conversion ** 2, False))
        for side, run, totals, referral, on_rf_side in referrals:
            for instance, density in totals.items():
                leaf = owner(instance, leaves)
                if leaf is None:
                    raise ValueError(f"{paths[run]}: generator {instance!r} belongs to no device "
                                     "of the netlist")
                if (leaf in rf_set) != on_rf_side:
                    continue
                group = group_of(leaf, leaves[leaf][1])
                sides[side][group] += density ** 2 * referral / (len(STATES) * source_noise)

    factor = 1 + sum(sum(side.values()) for side in sides.values())
    reference = dict(noise_figures(folder, source_resistance=source_resistance,
                                   source_temperature=source_temperature,
                                   rf_devices=rf_devices))["nf_dsb_db"]
    if abs(10 * math.log10(factor) - reference) > 1e-6:
        raise ValueError(f"{folder}: the blocks add up to {10 * math.log10(factor):.6f} dB, "
                         f"viomix.noise gives {reference:.6f} dB")
    return sides, factor


# DRAWING

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.style.use("default")
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 9.5, "figure.dpi": 100,
                         "axes.grid": True, "grid.color": "#dddddd", "grid.linewidth": 0.6})
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    size = Path(path).stat().st_size
    if size > 150_000:
        raise ValueError(f"{path}: {size} bytes, over 150 kB")
    return size


def draw_gain(path, frequencies, curves, transistor_gain):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(7.5, 4.8))
    for code, gains in curves.items():
        axes.semilogx(frequencies / 1e6, gains, marker=".", markersize=4, linewidth=1.3,
                      label=f"{code} ({ATTENUATION[code]} dB attenuation)")
    axes.plot([IF_FREQUENCY / 1e6], [transistor_gain], linestyle="none", marker="D", color="black",
              markersize=6, label=f"transistors, extracted core, 111 at 10 MHz ({transistor_gain:.2f} dB)")
    axes.set_xlim(1, 100)
    axes.set_ylim(0, 16)
    axes.set_yticks(range(0, 17, 2))
    axes.set_xticks([1, 2, 5, 10, 20, 50, 100], labels=["1", "2", "5", "10", "20", "50", "100"])
    axes.set_xlabel("IF frequency, LO at 2.14 GHz (MHz)")
    axes.set_ylabel("Conversion gain, RF pins to IF outputs (dB)")
    axes.set_title("Conversion gain against IF by gain code (ATT1_N ATT2_N ATT3_N), -40 dBm tone at tt\n"
                   "Baseband model fitted on the extracted core, "
                   "signoff sim signoff/viomix.toml model --corner tt")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.13), fontsize=8, ncols=3)
    return save(figure, path)


def draw_twotone(path, spectra, tones):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(7.5, 4.8))
    styles = (("#1f77b4", "o", -0.6), ("#d62728", "s", 0.6))
    for (label, (frequencies, amplitude)), (color, marker, offset) in zip(spectra.items(), styles):
        inside = frequencies <= SPECTRUM_TOP * (1 + 1e-9)
        x = (frequencies[inside] + offset * 1e6) / 1e6
        level = dbv(amplitude[inside])
        axes.vlines(x, SPECTRUM_FLOOR, level, color=color, linewidth=1.2)
        axes.plot(x, level, linestyle="none", marker=marker, color=color, markersize=4, label=label)

    # tone and product labels
    for name, (label, where) in PRODUCTS.items():
        frequency = where(*tones)
        top = max(dbv(amplitude[bin_of(frequencies, frequency)])
                  for frequencies, amplitude in spectra.values())
        axes.annotate(f"{label}\n{frequency / 1e6:g} MHz", (frequency / 1e6, top), xytext=(0, 6),
                      textcoords="offset points", ha="center", va="bottom", fontsize=7.5)

    # other bins, whose levels are not judged
    for frequency, label in OTHER_BINS.items():
        top = max(dbv(amplitude[bin_of(frequencies, frequency)])
                  for frequencies, amplitude in spectra.values())
        axes.annotate(label, (frequency / 1e6, min(top, -20)), xytext=(0, 6),
                      textcoords="offset points", ha="center", va="bottom", fontsize=7, color="#666666")
    axes.text(0.015, 0.97, "Bins below -140 dBV lie off the axis.", transform=axes.transAxes,
              va="top", fontsize=7.5, color="#666666")

    axes.set_xlim(-2, SPECTRUM_TOP / 1e6 + 2)
    axes.set_ylim(-140, 10)
    axes.set_xlabel("Output frequency (MHz)")
    axes.set_ylabel("ifp - ifn, peak amplitude (dBV)")
    axes.set_title("Two-tone output spectrum at tt, -25 dBm a tone at LO + 15 and LO + 20 MHz, maximum gain\n"
                   "Baseband model (signoff sim signoff/viomix.toml model --corner tt) beside the\n"
                   "extracted core (make twotone-extracted-tt), FFT of 50 to 250 ns without a window")
    axes.legend(loc="upper right", fontsize=8)
    return save(figure, path)


def draw_noise(path, sides, factor, bench_nf):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(7.5, 4.8))
    labels = ["source, 100 Ohm at 290 K", *GROUPS[1:-1], "floating-net ties\nof the extraction"]
    rf_share = np.array([1.0, *(sides["rf"][group] for group in GROUPS[1:])]) / factor * 100
    baseband_share = np.array([0.0, *(sides["baseband"][group] for group in GROUPS[1:])]) / factor * 100
    rows = np.arange(len(labels))
    axes.barh(rows, rf_share, color="#4c72b0", label="RF side, read at 2.141 GHz")
    axes.barh(rows, baseband_share, left=rf_share, color="#dd8452", label="baseband, read at 1 MHz")
    for row, share in zip(rows, rf_share + baseband_share):
        axes.text(share + 0.6, row, percent(share), va="center", fontsize=8)
    axes.set_yticks(rows, labels=labels)
    axes.invert_yaxis()
    axes.grid(axis="y", visible=False)
    axes.set_xlim(0, max(rf_share + baseband_share) * 1.15)
    axes.set_xlabel("Share of the noise factor (%)")
    nf = 10 * math.log10(factor)
    axes.set_title("DSB noise figure contributions at tt, 1 MHz IF, maximum gain\n"
                   "Frozen LO states averaged, extracted core, other blocks from their schematics\n"
                   "signoff sim signoff/viomix.toml noise --corner tt")
    axes.text(0.98, 0.04, f"F = {factor:.3f}, NF = {nf:.2f} dB\nbench nf_dsb_db = {bench_nf:.4f} dB",
              transform=axes.transAxes, ha="right", va="bottom", fontsize=8.5,
              bbox={"facecolor": "white", "edgecolor": "#999999"})
    axes.legend(loc="upper right", fontsize=8)
    return save(figure, path)


def percent(share):
    if share >= 0.1:
        return f"{share:.1f} %"
    return f"{share:.3f} %" if share >= 0.001 else "below 0.001 %"


# COMMAND LINE

def gain_plot(model_folder, work, output):
    parameters = model.read_parameters(model_folder / "parameters.json")
    quiet = dict(parameters, noise_density=0.0)  # as the model bench measures its gain
    log = model_folder / "command.log"
    transistor_gain = printed_figure(log, "transistor_gain_db")
    model_gain = printed_figure(log, "model_gain_db")

    frequencies, curves = gain_curves(quiet, work / "gain")
    at = int(np.argmin(np.abs(frequencies - IF_FREQUENCY)))
    if abs(curves["111"][at] - model_gain) > 0.01:
        raise ValueError(f"model gain at 10 MHz is {curves['111'][at]:.4f} dB here, "
                         f"{model_gain:.4f} dB in {log}")
    size = draw_gain(output, frequencies, curves, transistor_gain)
    figures = [("gain_model_10meg_db", curves["111"][at]), ("gain_model_printed_db", model_gain),
               ("gain_transistor_10meg_db", transistor_gain)]
    figures += [(f"gain_{code}_{name}_db", gains[index]) for code, gains in curves.items()
                for name, index in (("1meg", 0), ("100meg", -1))]
    return figures + [("gain_png_kb", size / 1000)]


def twotone_plot(model_folder, transistor_file, output):
    start, stop = WINDOW
    spectra = {"baseband model": spectrum(model_folder / "icarus" / "twotone.txt", start, stop),
               "transistors, extracted core": spectrum(transistor_file, start, stop)}
    figures = []
    for prefix, (frequencies, amplitude) in zip(("model", "transistor"), spectra.values()):
        for name, (_, where) in PRODUCTS.items():
            index = bin_of(frequencies, where(*LO_OFFSETS))
            figures.append((f"{prefix}_{name}_dbv", float(dbv(amplitude[index]))))
    size = draw_twotone(output, spectra, LO_OFFSETS)
    return figures + [("twotone_png_kb", size / 1000)]


def noise_plot(noise_folder, output):
    sides, factor = noise_contributions(noise_folder, noise_folder / "run.sp")
    bench_nf = printed_figure(noise_folder / "post.log", "nf_dsb_db")
    nf = 10 * math.log10(factor)
    if abs(nf - bench_nf) > NF_TOLERANCE:
        raise ValueError(f"the blocks add up to {nf:.4f} dB, the bench printed nf_dsb_db = {bench_nf:.4f}")
    size = draw_noise(output, sides, factor, bench_nf)
    figures = [("nf_dsb_db", nf), ("bench_nf_dsb_db", bench_nf)]
    figures += [(f"share_{group}_pct", 100 * (sides["rf"][group] + sides["baseband"][group]) / factor)
                for group in GROUPS[1:]]
    return [*figures[:2], ("share_source_pct", 100 / factor), *figures[2:],
            ("noise_png_kb", size / 1000)]


def main(argv=None):
    parser = Parser(prog="python3 -m viomix.plots",
                    description="Draw the datasheet's gain, two-tone and noise plots from runs at tt, "
                                "printed as name = number.")
    parser.add_argument("--model", type=Path, required=True, metavar="DIR",
                        help="run folder of the model bench (parameters.json, command.log, icarus/)")
    parser.add_argument("--twotone", type=Path, required=True, metavar="FILE",
                        help="twotone.txt of the two-tone bench on the extracted core")
    parser.add_argument("--noise", type=Path, required=True, metavar="DIR",
                        help="run folder of the noise bench (raw files, run.sp, post.log)")
    parser.add_argument("--work", type=Path, required=True, metavar="DIR", help="folder for the model runs")
    parser.add_argument("--out", type=Path, required=True, metavar="DIR", help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    def figures():
        began = time.monotonic()
        arguments.out.mkdir(parents=True, exist_ok=True)
        result = gain_plot(arguments.model, arguments.work, arguments.out / "gain_vs_if.png")
        result += twotone_plot(arguments.model, arguments.twotone, arguments.out / "twotone_spectrum.png")
        result += noise_plot(arguments.noise, arguments.out / "noise_contributions.png")
        return result + [("plots_s", time.monotonic() - began)]

    return report(figures)


if __name__ == "__main__":
    sys.exit(main())
