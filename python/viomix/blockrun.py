import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TOP_INCLUDE = re.compile(r"^\.include\s+\.\./spice/viomix_top\.spice\s*$", re.IGNORECASE)


class SimulationError(ValueError):
    pass


def top_subcircuit(path=ROOT / "spice" / "viomix_top.spice"):
    """The lines of the viomix_top subcircuit alone, without the includes of its blocks."""
    lines = Path(path).read_text().splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt viomix_top")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends viomix_top")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise SimulationError(f"{path}: no single .subckt viomix_top ... .ends viomix_top")
    return lines[starts[0]:ends[0] + 1]


def compose(deck, header, netlist):
    """A bench deck with the run's header and cells in place of its own include of viomix_top.

    The header is written out in place, because ngspice loses the libraries of an included
    header when alterparam and reset parse the circuit again. Its .param lines are repeated at
    the end, so that they override the deck's own.
    """
    lines = Path(deck).read_text().splitlines()
    includes = [i for i, line in enumerate(lines) if TOP_INCLUDE.match(line.strip())]
    if len(includes) != 1:
        raise SimulationError(f"{deck}: needs exactly one '.include ../spice/viomix_top.spice'")
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise SimulationError(f"{deck}: no .end line")
    header_lines = Path(header).read_text().splitlines()
    parameters = [line for line in header_lines if line.lower().startswith(".param")]
    at = includes[0]
    body = ([lines[0]] + header_lines + [f".include {netlist}"] + top_subcircuit()
            + lines[1:at] + lines[at + 1:ends[-1]])
    return "\n".join(body + parameters + [".end", ""])


def simulate(deck, folder, header, netlist, name=None, parameters=None):
    """Run one bench deck in folder with ngspice and return its log.

    ngspice reads the kit's device models and its thread count from the .spiceinit that
    signoff names in SPICE_USERINIT_DIR, which must therefore be set. Any ngspice error or a
    non-zero exit raises.
    """
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise SimulationError("SPICE_USERINIT_DIR is not set; run this under signoff")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = name or Path(deck).stem
    text = compose(deck, header, netlist)
    for key, value in (parameters or {}).items():
        pattern = re.compile(rf"^(\.param\s+.*\b{key}\s*=\s*)([^\s]+)", re.IGNORECASE | re.MULTILINE)
        text, count = pattern.subn(lambda match: f"{match.group(1)}{value}", text, count=1)
        if count != 1:
            raise SimulationError(f"{deck}: no .param {key} to set")
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines()
              if re.search(r"\berror\b|not found|singular|timestep too small|aborted", line,
                           re.IGNORECASE)
              and "warning" not in line.lower()]
    if result.returncode != 0 or failed:
        detail = failed[0] if failed else f"exit status {result.returncode}"
        raise SimulationError(f"{path}: {detail} (see {name}.log)")
    return log
