import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from viomix import fit, model
from viomix.blockrun import ROOT, SimulationError, simulate
from viomix.gain import Parser, gain_db, report
from viomix.noise import noise_figures, rf_side_devices

BENCHES = ROOT / "benches"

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
    parameters["leakage_switch"] = float(np.mean(np.interp(base, vlo, switch["leakage"][order])))

    frozen = next(level for level in stacked if level["base"] == FROZEN)
    parameters.update(rf_path(runs, frozen["gm1"]))
    parameters.update(output_network(runs))
    parameters.update(output_limit(runs, stacked, parameters["resistance_0"]))
    return parameters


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

def model_figures(folder, parameters):
    build = model.build("icarus", Path(folder) / "icarus")
    single = model.run(build, parameters, model.Stimulus(f1=IF_FREQUENCY, f2=0, emf1=SINGLE_TONE_EMF,
                                                         emf2=0), output="single.txt")
    two = model.run(build, parameters, model.Stimulus(emf1=TWO_TONE_EMF, emf2=TWO_TONE_EMF),
                    output="twotone.txt")
    figures = dict(model.figures(two, *WINDOW))
    figures["gain_db"] = model.gain(single, IF_FREQUENCY, *WINDOW)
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
    parameters = block_parameters(runs)
    parameters["noise_density"] = fit.noise_density(noise_figure(folder, header, netlist))
    parameters["noise_seed"] = 1
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    # intercepts and gain without the model's noise, which would fill the 5 MHz bin
    quiet = dict(parameters, noise_density=0.0)
    figures = model_figures(folder, quiet)
    transistors = transistor_gain(folder, header, netlist)
    return [("iip3_dbm", figures["iip3_dbm"]),
            ("gain_error_db", figures["gain_db"] - transistors),
            ("model_gain_db", figures["gain_db"]),
            ("transistor_gain_db", transistors),
            ("model_iip2_dbm", figures["iip2_dbm"]),
            ("model_im2_uv", figures["im2_uv"])]


def mismatch():
    folder, header, netlist, seed = environment()
    runs = Runs(folder, header, netlist)
    parameters = block_parameters(runs)
    parameters["noise_density"] = 0.0
    parameters["noise_seed"] = 1
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    figures = model_figures(folder, parameters)
    return [("iip2_dbm", figures["iip2_dbm"]),
            ("model_im2_uv", figures["im2_uv"]),
            ("leakage_switch", parameters["leakage_switch"]),
            ("leakage_load", parameters["leakage_load"])]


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
