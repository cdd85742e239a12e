import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from viomix import fit, model
from viomix.blockrun import ROOT, SimulationError, simulate
from viomix.gain import Parser, gain_db, report
from viomix.noise import noise_figures, rf_side_devices
from viomix.polarity import parts
from viomix.waveform import tone

BENCHES = ROOT / "benches"
MISMATCH_SECTION = re.compile(r"(\S)_mismatch(\s*)$", re.IGNORECASE)

# Bench conditions, as in the transistor benches
LO = 2.14e9
LO_AMPLITUDE = 0.3  # differential EMF, peak
LO_EDGE = 40e-12
HARMONICS = (1, 3, 5, 7, 9, 11, 13)
FROZEN = 0.15  # base offset of a frozen quad state from VBQ
GATE_STEP = 2.5e-3  # half the differential gate voltage of the switching runs
COMMON_STEP = 2.5e-3  # common-mode gate step for the IM2 leakage
BASE_LEVELS = (-0.1, -0.05, 0.0, 0.05, 0.1, 0.15)
CODES = ("111", "011", "001", "000")  # deck pin order att1_n att2_n att3_n, code 0 first
LIMIT_SPAN = 1.0  # V of linear differential output, about twice the two-tone peak
IF_FREQUENCY = 10e6
IM2_FREQUENCY = 5e6
TONES = (15e6, 20e6)
QUAD_TONES = (20e6, 25e6)  # model_quad, from the LO
QUAD_WINDOW = (30e-9, 230e-9)

MODEL_STEP = 0.1e-9
WINDOW = (50e-9, 250e-9)
SINGLE_TONE_EMF = 8.94e-3  # -40 dBm
TWO_TONE_EMF = 50.3e-3  # -25 dBm per tone


# BLOCK RUNS

class Runs:
    """Runs each block deck of the model in its own folder under the bench's run folder."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist

    def run(self, deck, name, output, **parameters):
        folder = self.folder / name
        simulate(BENCHES / f"{deck}.sp", folder, self.header, self.netlist, name=deck,
                 parameters=parameters)
        path = folder / output
        if not path.is_file():
            raise SimulationError(f"{folder}: the deck wrote no {output}")
        return fit.read_table(path)


def stacked_transconductor(runs):
    levels = []
    for index, level in enumerate(BASE_LEVELS):
        table = runs.run("model_stack", f"stack_{index}", "stack.txt", base=level)
        terms = fit.transconductor(table["vd"], table["i(vholdp)"], table["i(vholdn)"])
        middle = np.argmin(np.abs(table["vd"]))
        terms["drain"] = float((table["v(xcore.ep)"][middle] + table["v(xcore.en)"][middle]) / 2)
        terms["base"] = level
        levels.append(terms)
    return levels


def switching(runs):
    gates = {"rest": (0, 0), "plus": (GATE_STEP, -GATE_STEP), "minus": (-GATE_STEP, GATE_STEP),
             "common": (COMMON_STEP, COMMON_STEP)}
    tables = {name: runs.run("model_switch", f"switch_{name}", "switch.txt",
                             gate_p=pair[0], gate_n=pair[1])
              for name, pair in gates.items()}
    vlo = tables["rest"]["vlo"]
    difference = {name: table["i(vholdp)"] - table["i(vholdn)"] for name, table in tables.items()}
    total = {name: table["i(vholdp)"] + table["i(vholdn)"] for name, table in tables.items()}
    common_current = total["common"] - total["rest"]
    if np.any(common_current == 0):
        raise ValueError("the common-mode gate step moved no output current")
    return {
        "vlo": vlo,
        "switch": fit.switching(vlo, difference["plus"], difference["minus"]),
        "leakage": (difference["common"] - difference["rest"]) / common_current,
        "drain": (tables["rest"]["v(xcore.ep)"] + tables["rest"]["v(xcore.en)"]) / 2,
    }


def lo_waveform(runs):
    runs.run("model_lo", "lo", "lo_1.txt")
    transfer = {}
    for harmonic in HARMONICS:
        table = fit.read_table(runs.folder / "lo" / f"lo_{harmonic}.txt")
        transfer[harmonic] = complex(fit.complex_column(table, "base")[0])
    return fit.lo_at_bases(transfer, LO_AMPLITUDE, LO_EDGE, 1 / LO)


def rf_path(runs, gm1_frozen):
    losses = []
    for state in (FROZEN, -FROZEN):
        table = runs.run("model_rf", f"rf_{'a' if state > 0 else 'b'}", "rf.txt", state=state)
        pin = fit.complex_column(table, "pin")[0]
        gate = fit.complex_column(table, "gate")[0]
        quad = fit.complex_column(table, "quad")[0]
        losses.append(abs(quad) / (abs(gm1_frozen) * abs(gate)))
    return {"source_to_pin": float(abs(pin)), "source_to_gate": float(abs(gate)),
            "emitter_loss": float(np.mean(losses))}


def output_network(runs):
    parameters = {}
    for index, code in enumerate(CODES):
        table = runs.run("model_output", f"output_{code}", "output.txt", code=code)
        frequency = table["frequency"]
        at = int(np.argmin(np.abs(frequency - IF_FREQUENCY)))
        resistance, pole = fit.single_pole(frequency[at], fit.complex_column(table, "differential")[at])
        parameters[f"resistance_{index}"] = resistance
        parameters[f"pole_{index}"] = pole

    # common-mode current at the outputs, both frozen states averaged, at the IM2 frequency
    differential, common = [], []
    for state in (FROZEN, -FROZEN):
        table = runs.run("model_output", f"output_cm_{'a' if state > 0 else 'b'}", "output.txt",
                         state=state, cm=1, dm=0)
        at = int(np.argmin(np.abs(table["frequency"] - IM2_FREQUENCY)))
        differential.append(fit.complex_column(table, "differential")[at])
        common.append(fit.complex_column(table, "common")[at])
    table = fit.read_table(runs.folder / "output_111" / "output.txt")
    at = int(np.argmin(np.abs(table["frequency"] - IM2_FREQUENCY)))
    differential_impedance = fit.complex_column(table, "differential")[at]
    parameters["leakage_load"] = float((np.mean(differential) / differential_impedance).real)
    parameters["cm_transimpedance"] = float(np.mean(common).real)
    return parameters


def output_limit(runs, stacked, resistance):
    table = runs.run("model_limit", "limit", "limit.txt", state=FROZEN)
    frozen = runs.run("model_stack", "stack_limit", "stack.txt", base=FROZEN)
    if not np.allclose(table["vd"], frozen["vd"]):
        raise ValueError("the limit and stack sweeps differ in their gate voltages")
    linear = resistance * (frozen["i(vholdp)"] - frozen["i(vholdn)"])
    output = table["v(ifp)"] - table["v(ifn)"]
    parameters = fit.output_limit(linear, output, LIMIT_SPAN)
    middle = np.argmin(np.abs(table["vd"]))
    parameters["cm_output"] = float((table["v(ifp)"][middle] + table["v(ifn)"][middle]) / 2)
    parameters["cm_low"] = float(min(np.min(table["v(ifp)"]), np.min(table["v(ifn)"])))
    return parameters


def without_mismatch(header, folder):
    """A copy of the run's header that loads each library section without its _mismatch suffix."""
    text = Path(header).read_text()
    lines = [MISMATCH_SECTION.sub(r"\1", line) if line.lower().startswith(".lib") else line
             for line in text.splitlines()]
    path = Path(folder) / "header_nominal.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def input_side(runs):
    """Leakage of the pair's common-mode IM2 current with the LO running and the outputs held at
    baseband, and the fifth-order coefficient of the held output currents.

    The drawn core is simulated without mismatch, because over the seeds the mismatch part of
    this run does not follow the transistors, while that of the output side does (see "Baseband
    model" in the documents).
    """
    nominal = Runs(runs.folder, without_mismatch(runs.header, runs.folder), runs.netlist)
    table = nominal.run("model_quad", "quad", "quad.txt")
    time, plus, minus = table["time"], table["i(vholdp)"], table["i(vholdn)"]
    low, high = QUAD_TONES

    def phasor(signal, frequency):
        return tone(time, signal, frequency, *QUAD_WINDOW)

    difference = phasor(plus - minus, high - low)
    total = phasor(plus + minus, high - low)
    leakage, delay = fit.leakage_terms(fit.current_leakage(difference, total), high - low)

    # 2 f2 - 2 f1 shares the 3 f1 - 2 f2 bin, a fourth-order term taken as small beside it
    tone1, tone2 = phasor(plus - minus, low), phasor(plus - minus, high)
    odd_frequency = 3 * low - 2 * high
    odd = phasor(plus - minus, abs(odd_frequency))
    if odd_frequency < 0:
        odd = odd.conjugate()
    fifth = complex(odd) / (tone1 ** 3 * tone2.conjugate() ** 2)
    return {"leakage_input": leakage, "delay_input": delay}, fifth


def two_tone_currents(parameters, emf=TWO_TONE_EMF):
    """Peak IF current of each tone and the common-mode current at f2 - f1, as the model has them."""
    gate = parameters["source_to_gate"] * emf
    gm = parameters["gm1"] + 2.25 * parameters["gm3"] * gate ** 2
    tone_current = parameters["conversion"] * parameters["emitter_loss"] * abs(gm) * gate
    return tone_current, parameters["im2_cm"] * gate ** 2


def output_window(runs, parameters, input_fifth):
    """Output-side leakage and fifth-order window term of each code from the IF currents.

    input_fifth, the fifth-order coefficient of the input side, joins the window term through
    each code's output impedance.
    """
    tone_current, common = two_tone_currents(parameters)
    result = {}
    for index, code in enumerate(CODES):
        # Both frozen states are averaged, as the running LO averages them. In one state alone
        # the pair's DC mismatch reaches the outputs as an offset, which the window would turn
        # into an even product that the running LO chops away.
        phasors = {"plus": 0, "minus": 0}
        for polarity in (1, -1):
            label = "plus" if polarity > 0 else "minus"
            for state in (FROZEN, -FROZEN):
                name = f"window_{code}_{label}_{'a' if state > 0 else 'b'}"
                table = runs.run("model_window", name, "window.txt", code=code, state=state,
                                 tone=tone_current, common=common, common_dc=common,
                                 polarity=polarity)
                phasors[label] += tone(table["time"], table["v(ifp)"] - table["v(ifn)"],
                                       IM2_FREQUENCY, *WINDOW) / 2
        even, odd = fit.polarity_parts(phasors["plus"], phasors["minus"])

        def impedance(frequency):
            return parameters[f"resistance_{index}"] / (1 + 1j * frequency / parameters[f"pole_{index}"])

        ratio = even / (impedance(IM2_FREQUENCY) * common)
        leakage, delay = fit.leakage_terms(ratio, IM2_FREQUENCY)
        # sine tones, so each current phasor is -j times its peak
        tone1, tone2 = (impedance(frequency) * -1j * tone_current for frequency in TONES)
        odd += impedance(IM2_FREQUENCY) * input_fifth * (-1j * tone_current) ** 3 \
            * (1j * tone_current) ** 2
        window_i, window_q = fit.window_fifth(odd, tone1, tone2, parameters["limit5"])
        result.update({f"leakage_output_{index}": leakage, f"delay_output_{index}": delay,
                       f"window_i_{index}": window_i, f"window_q_{index}": window_q})
    return result


def block_parameters(runs):
    """Every model parameter but the noise, from the block runs at this corner and seed."""
    stacked = stacked_transconductor(runs)
    switch = switching(runs)
    time, base = lo_waveform(runs)

    # switching function and drain voltage over one LO period
    order = np.argsort(switch["vlo"])
    vlo = switch["vlo"][order]
    function = np.interp(base, vlo, switch["switch"][order])
    drain = np.interp(base, vlo, switch["drain"][order])
    c1 = fit.fundamental(time, function, 1 / LO)
    weights = np.real(function * np.exp(-1j * (2 * math.pi * LO * time - np.angle(c1))))

    parameters = {"step": MODEL_STEP, "conversion": float(abs(c1)),
                  "conversion_phase": float(np.angle(c1))}
    drains = [level["drain"] for level in stacked]
    for name in ("gm1", "gm3", "gm5"):
        values = fit.interpolator(drains, [level[name] for level in stacked])
        parameters[name] = fit.weighted(values, drain, weights)
    im2 = fit.interpolator(drains, [level["im2_cm"] for level in stacked])
    parameters["im2_cm"] = float(np.mean(im2(drain)))
    switch_leakage = float(np.mean(np.interp(base, vlo, switch["leakage"][order])))

    frozen = next(level for level in stacked if level["base"] == FROZEN)
    parameters.update(rf_path(runs, frozen["gm1"]))
    parameters.update(output_network(runs))
    parameters.update(output_limit(runs, stacked, parameters["resistance_0"]))
    input_terms, input_fifth = input_side(runs)
    parameters.update(input_terms)
    parameters.update(output_window(runs, parameters, input_fifth))
    diagnostics = {"leakage_switch": switch_leakage,
                   "leakage_load": parameters.pop("leakage_load")}
    return parameters, diagnostics


# TRANSISTOR RUNS

def transistor_gain(folder, header, netlist):
    folder = Path(folder) / "conversion"
    simulate(BENCHES / "conversion.sp", folder, header, netlist, name="conversion")
    return gain_db(folder / "conversion.txt", 2.15e9, IF_FREQUENCY, 50e-9, 150e-9)


def noise_figure(folder, header, netlist):
    folder = Path(folder) / "noise"
    simulate(BENCHES / "noise.sp", folder, header, netlist, name="noise")
    devices = rf_side_devices(folder / "noise.sp", ["gp", "gn", "xcore.ep", "xcore.en"], ["ifp", "ifn"])
    return dict(noise_figures(folder, rf_devices=devices))["nf_dsb_db"]


# MODEL RUNS

def model_figures(folder, parameters, codes=("111",)):
    """Gain and two-tone figures of the model; IIP2 and the 5 MHz parts at the worse polarity."""
    build = model.build("icarus", Path(folder) / "icarus")
    single = model.run(build, parameters, model.Stimulus(f1=IF_FREQUENCY, f2=0, emf1=SINGLE_TONE_EMF,
                                                         emf2=0), output="single.txt")
    figures = {"gain_db": model.gain(single, IF_FREQUENCY, *WINDOW)}
    for code in codes:
        att_n = code[::-1]
        paths = {}
        for label, emf in (("plus", TWO_TONE_EMF), ("minus", -TWO_TONE_EMF)):
            # the bench polarity at maximum gain keeps the name that the datasheet plot reads
            name = "twotone.txt" if (code, label) == ("111", "plus") else f"twotone_{code}_{label}.txt"
            paths[label] = model.run(build, parameters,
                                     model.Stimulus(emf1=emf, emf2=emf, att_n=att_n), output=name)
        split = dict(parts(paths["plus"], paths["minus"], *WINDOW, lo=0.0, tones=TONES))
        figures[code] = dict(model.figures(paths["plus"], *WINDOW), **split)
    return figures


# COMMAND LINE

def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], os.environ.get("SIGNOFF_SEED", ""))
    except KeyError as missing:
        raise ValueError(f"{missing.args[0]} is not set; run this as a signoff command bench") from None


def nominal():
    folder, header, netlist, seed = environment()
    runs = Runs(folder, header, netlist)
    parameters, diagnostics = block_parameters(runs)
    parameters["noise_density"] = fit.noise_density(noise_figure(folder, header, netlist))
    parameters["noise_seed"] = 1
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    # intercepts and gain without the model's noise, which would fill the 5 MHz bin
    quiet = dict(parameters, noise_density=0.0)
    figures = model_figures(folder, quiet, CODES)
    transistors = transistor_gain(folder, header, netlist)
    top = figures["111"]
    result = [("iip3_dbm", top["iip3_dbm"]),
              ("gain_error_db", figures["gain_db"] - transistors),
              ("model_gain_db", figures["gain_db"]),
              ("transistor_gain_db", transistors)]
    for code in CODES:
        result.append((f"model_iip2_{code}_dbm", figures[code]["iip2_dbm"]))
    return result + im2_parts(top)


def im2_parts(figures):
    return [("even_uv", figures["even_uv"]), ("odd_uv", figures["odd_uv"]),
            ("even_phase_deg", figures["even_phase_deg"]),
            ("odd_phase_deg", figures["odd_phase_deg"]),
            ("worse_polarity", figures["worse_polarity"])]


def mismatch():
    folder, header, netlist, seed = environment()
    runs = Runs(folder, header, netlist)
    parameters, diagnostics = block_parameters(runs)
    parameters["noise_density"] = 0.0
    parameters["noise_seed"] = 1
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    figures = model_figures(folder, parameters)["111"]
    return ([("iip2_dbm", figures["iip2_dbm"])] + im2_parts(figures)
            + [(name, parameters[name]) for name in
               ("leakage_input", "delay_input", "leakage_output_0", "delay_output_0")]
            + sorted(diagnostics.items()))


def main(argv=None):
    parser = Parser(prog="python3 -m viomix.model_bench",
                    description="Fit the baseband model from block runs at the run's corner and "
                                "print its figures as name = number.")
    parser.add_argument("mode", choices=("nominal", "mismatch"),
                        help="nominal: IIP3 and gain error against a conversion transient; "
                             "mismatch: IIP2 at the run's seed")
    arguments = parser.parse_args(argv)
    return report(nominal if arguments.mode == "nominal" else mismatch)


if __name__ == "__main__":
    sys.exit(main())
