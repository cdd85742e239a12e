import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from viomix.gain import Parser, gain_db, report, spice_number
from viomix.twotone import intercepts
from viomix.waveform import read_wrdata

ROOT = Path(__file__).resolve().parents[2]
SOURCES = (ROOT / "model" / "viomix_model.sv", ROOT / "model" / "viomix_model_tb.sv")
TOP = "viomix_model_tb"
SIMULATORS = ("icarus", "verilator")
OUTPUT = "model.txt"

PARAMETERS = (
    "step", "source_to_pin", "source_to_gate", "gm1", "gm3", "gm5", "emitter_loss", "conversion",
    "conversion_phase",
    "im2_cm", "leakage_input", "delay_input",
    "leakage_output_0", "leakage_output_1", "leakage_output_2", "leakage_output_3",
    "delay_output_0", "delay_output_1", "delay_output_2", "delay_output_3",
    "resistance_0", "resistance_1", "resistance_2", "resistance_3",
    "pole_0", "pole_1", "pole_2", "pole_3",
    "limit3", "limit5", "limit_max",
    "window_i_0", "window_i_1", "window_i_2", "window_i_3",
    "window_q_0", "window_q_1", "window_q_2", "window_q_3",
    "cm_output", "cm_transimpedance", "cm_low",
    "noise_density", "noise_seed",
)
SEED_RANGE = 2 ** 32

# att_n[2:0] is ATT3_N ATT2_N ATT1_N, the reverse of the deck's pin order
CODES = {"111": 0, "110": 1, "100": 2, "000": 3}

TONES = (15e6, 20e6)
BUILD_MINUTES = 15
RUN_MINUTES = 30

# Compiler flags from the environment are dropped, so that no -march=native or fast-math
# reaches the Verilator build and both simulators round alike.
BUILD_FLAG_VARIABLES = ("CFLAGS", "CXXFLAGS", "CPPFLAGS", "LDFLAGS", "OPT", "OPT_FAST",
                        "OPT_SLOW", "OPT_GLOBAL", "USER_CPPFLAGS", "USER_LDFLAGS",
                        "MAKEFLAGS", "MFLAGS")
FORBIDDEN_FLAGS = ("-march=native", "-mtune=native", "-ffast-math", "-Ofast")

FIGURE_LINE = re.compile(r"^(?P<name>[A-Za-z_]\w*) = (?P<value>\S+)$")


@dataclass
class Stimulus:
    f1: float = TONES[0]  # Hz from the LO
    f2: float = TONES[1]
    emf1: float = 50.3e-3  # peak EMF, -25 dBm from 100 Ohm
    emf2: float = 50.3e-3
    att_n: str = "111"
    stop: float = 250e-9

    def plusargs(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name != "att_n" and not is_finite_number(value):
                raise ValueError(f"stimulus {field.name} = {value!r} is not a finite number")
        if not re.fullmatch(r"[01]{3}", str(self.att_n)):
            raise ValueError(f"att_n {self.att_n!r} is not three bits")
        if self.stop < 0:
            raise ValueError(f"stop {self.stop:g} s is negative")
        return [f"+f1={float(self.f1)!r}", f"+f2={float(self.f2)!r}",
                f"+emf1={float(self.emf1)!r}", f"+emf2={float(self.emf2)!r}",
                f"+att_n={self.att_n}", f"+stop={float(self.stop)!r}"]


@dataclass
class Build:
    simulator: str
    folder: Path
    command: list
    seconds: float


# PARAMETERS

def is_finite_number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def plusargs(parameters):
    """The +name=value arguments of a full parameter set, refusing missing, extra or bad values."""
    missing = [name for name in PARAMETERS if name not in parameters]
    extra = sorted(name for name in parameters if name not in PARAMETERS)
    if missing:
        raise ValueError(f"missing parameter {', '.join(missing)}")
    if extra:
        raise ValueError(f"unknown parameter {', '.join(extra)}")

    arguments = []
    for name in PARAMETERS:
        value = parameters[name]
        if not is_finite_number(value):
            raise ValueError(f"parameter {name} = {value!r} is not a finite number")
        if name == "noise_seed":
            if value != int(value) or not 0 <= value < SEED_RANGE:
                raise ValueError(f"parameter noise_seed = {value!r} is not an integer "
                                 f"from 0 to {SEED_RANGE - 1}")
            arguments.append(f"+{name}={int(value)}")
        else:
            arguments.append(f"+{name}={float(value)!r}")
    return arguments


def read_parameters(path):
    path = Path(path)
    try:
        parameters = json.loads(path.read_text())
    except FileNotFoundError:
        raise ValueError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read the file ({error})") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    if not isinstance(parameters, dict):
        raise ValueError(f"{path}: not a JSON object of parameters")
    return parameters


# BUILD

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ValueError(f"{name} is not on PATH")
    return path


def build_environment():
    return {name: value for name, value in os.environ.items() if name not in BUILD_FLAG_VARIABLES}


def build(simulator, folder, jobs=2):
    """Compile the model and its testbench in folder, for Icarus or Verilator."""
    if simulator not in SIMULATORS:
        raise ValueError(f"simulator {simulator!r} is not one of {', '.join(SIMULATORS)}")
    if jobs not in (1, 2):
        raise ValueError(f"{jobs} build jobs, 1 or 2 are allowed")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    if simulator == "icarus":
        program = folder / f"{TOP}.vvp"
        command = [tool("iverilog"), "-g2012", "-Wall", "-o", str(program), "-s", TOP,
                   *map(str, SOURCES)]
        run_command = [tool("vvp"), "-n", str(program)]
    else:
        objects = folder / "verilator"
        program = objects / TOP
        command = [tool("verilator"), "--binary", "-j", str(jobs), "--top-module", TOP,
                   "-Mdir", str(objects), "-o", TOP, *map(str, SOURCES)]
        run_command = [str(program)]

    program.unlink(missing_ok=True)
    began = time.monotonic()
    try:
        result = subprocess.run(command, cwd=folder, env=build_environment(), capture_output=True,
                                text=True, timeout=60 * BUILD_MINUTES)
    except subprocess.TimeoutExpired:
        raise ValueError(f"{simulator} build took over {BUILD_MINUTES} minutes") from None
    seconds = time.monotonic() - began

    log = result.stdout + result.stderr
    (folder / f"build_{simulator}.log").write_text(log)
    if result.returncode != 0:
        raise ValueError(f"{simulator} build failed (exit {result.returncode}): {excerpt(log)}")
    for flag in FORBIDDEN_FLAGS:
        if flag in log:
            raise ValueError(f"{simulator} build used {flag}, see {folder / f'build_{simulator}.log'}")
    if not program.is_file():
        raise ValueError(f"{simulator} build wrote no {program}")
    return Build(simulator, folder, run_command, seconds)


def excerpt(log, lines=6):
    """The error lines of a tool's log, or its last lines."""
    text = [line.strip() for line in log.splitlines() if line.strip()]
    errors = [line for line in text if re.search(r"error|fatal", line, re.IGNORECASE)]
    return " | ".join((errors or text)[-lines:]) or "no output"


# RUN

def simulate(build, arguments, output=OUTPUT):
    """Run a built model with raw plusargs and check its output file; return its path."""
    output = (build.folder / output).resolve()
    if any(character.isspace() for character in str(output)):
        raise ValueError(f"{output}: a plusarg path cannot hold white space")
    log_path = output.with_suffix(".log")
    output.unlink(missing_ok=True)
    log_path.unlink(missing_ok=True)

    command = [*build.command, *arguments, f"+output={output}"]
    try:
        result = subprocess.run(command, cwd=build.folder, capture_output=True, text=True,
                                timeout=60 * RUN_MINUTES)
    except subprocess.TimeoutExpired:
        raise ValueError(f"{build.simulator} run took over {RUN_MINUTES} minutes") from None
    except OSError as error:
        raise ValueError(f"{build.simulator} run could not start ({error})") from None
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise ValueError(f"{build.simulator} run failed (exit {result.returncode}): {excerpt(log)}")
    if not output.is_file():
        raise ValueError(f"{build.simulator} run wrote no {output}: {excerpt(log)}")

    data = read_wrdata(output)
    for name, column in data.items():
        bad = np.flatnonzero(~np.isfinite(column))
        if bad.size:
            raise ValueError(f"{output}: {name} is not finite at row {bad[0] + 1}")
    rows = run_figures(output).get("rows")
    if rows is None:
        raise ValueError(f"{log_path}: the testbench printed no rows figure")
    if rows != len(data["time"]):
        raise ValueError(f"{output}: {len(data['time'])} rows, the testbench wrote {rows}")
    return output


def run(build, parameters, stimulus=None, output=OUTPUT):
    """Run a built model on one parameter set and stimulus; return the path of its output."""
    stimulus = Stimulus() if stimulus is None else stimulus
    return simulate(build, [*plusargs(parameters), *stimulus.plusargs()], output)


def run_figures(path):
    """The name = number lines that the testbench printed for one output (code_legal, rows)."""
    log_path = Path(path).with_suffix(".log")
    if not log_path.is_file():
        raise ValueError(f"{log_path}: file not found")
    found = {}
    for line in log_path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                found[match["name"]] = int(match["value"])
            except ValueError:
                continue
    return found


# MEASUREMENT

def figures(path, start, stop, tones=TONES):
    """Two-tone figures of one model output, the LO at 0 Hz."""
    return dict(intercepts(path, start, stop, lo=0.0, tones=tones))


def gain(path, frequency, start, stop):
    """Gain from the differential RF pins (rfp, rfn) to the IF outputs at one baseband frequency."""
    return gain_db(path, frequency, frequency, start, stop)


# COMMAND LINE

def main(argv=None):
    defaults = Stimulus()
    parser = Parser(prog="python3 -m viomix.model",
                    description="Build and run the baseband model on one parameter set and "
                                "stimulus, printed as name = number.")
    parser.add_argument("parameters", help="JSON file of every model parameter")
    parser.add_argument("--folder", required=True, help="work folder for the build and the run")
    parser.add_argument("--simulator", choices=SIMULATORS, default="icarus")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="build jobs (default: 2)")
    parser.add_argument("--f1", type=spice_number, default=defaults.f1, metavar="HZ",
                        help="first tone from the LO (default: 15meg)")
    parser.add_argument("--f2", type=spice_number, default=defaults.f2, metavar="HZ",
                        help="second tone from the LO (default: 20meg)")
    parser.add_argument("--emf1", type=spice_number, default=defaults.emf1, metavar="V",
                        help="peak EMF of the first tone (default: 50.3m, -25 dBm)")
    parser.add_argument("--emf2", type=spice_number, default=defaults.emf2, metavar="V",
                        help="peak EMF of the second tone, 0 for one tone (default: 50.3m)")
    parser.add_argument("--att-n", dest="att_n", default=defaults.att_n, metavar="BITS",
                        help="att_n[2:0], that is ATT3_N ATT2_N ATT1_N (default: 111, maximum gain)")
    parser.add_argument("--stop", type=spice_number, default=defaults.stop, metavar="S",
                        help="stop time (default: 250n)")
    parser.add_argument("--output", default=OUTPUT, help=f"output file in the folder (default: {OUTPUT})")
    parser.add_argument("--window", type=spice_number, nargs=2, metavar=("START", "STOP"),
                        help="measure over this window: two-tone figures, or the gain at f1 "
                             "for one tone")
    arguments = parser.parse_args(argv)

    def measure():
        try:
            return measured()
        except OSError as error:
            raise ValueError(str(error)) from None

    def measured():
        parameters = read_parameters(arguments.parameters)
        stimulus = Stimulus(arguments.f1, arguments.f2, arguments.emf1, arguments.emf2,
                            arguments.att_n, arguments.stop)
        arguments_checked = [*plusargs(parameters), *stimulus.plusargs()]
        built = build(arguments.simulator, arguments.folder, arguments.jobs)
        began = time.monotonic()
        path = simulate(built, arguments_checked, arguments.output)
        result = [("build_s", built.seconds), ("run_s", time.monotonic() - began),
                  *run_figures(path).items()]
        if arguments.window:
            start, stop = arguments.window
            if stimulus.f2 != 0 and stimulus.emf2 != 0:
                result += figures(path, start, stop, (stimulus.f1, stimulus.f2)).items()
            else:
                result.append(("gain_db", gain(path, stimulus.f1, start, stop)))
        return result

    return report(measure)


if __name__ == "__main__":
    sys.exit(main())
