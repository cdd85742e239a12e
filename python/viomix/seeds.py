import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

SAMPLE_FOLDER = re.compile(r"(?P<corner>.+)_sample_(?P<seed>\d+)")
FIGURE_LINE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")

# figure, file that prints it
FIGURES = (("gain_db", "post.log"), ("idd_ma", "run.log"),
           ("output_cm_v", "run.log"), ("vcmref_v", "run.log"))


# READER

def read_figures(path, names):
    """The figures of one log that are printed as name = number, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: file not found")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match or match["name"] not in names:
            continue
        if match["name"] in found:
            raise ValueError(f"{path}: line {number}: {match['name']} is printed twice")
        if not NUMBER.fullmatch(match["value"]):
            raise ValueError(f"{path}: line {number}: {match['value']!r} is not a number")
        value = float(match["value"])
        if not math.isfinite(value):
            raise ValueError(f"{path}: line {number}: {match['name']} is not finite")
        found[match["name"]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no figure {', '.join(missing)}")
    return found


def read_sample(folder):
    """Gain, supply current and output common mode less VCMREF of one sample folder."""
    folder = Path(folder)
    figures = {}
    for log in sorted({log for _, log in FIGURES}):
        figures.update(read_figures(folder / log, [name for name, file in FIGURES if file == log]))
    return {"gain_db": figures["gain_db"], "idd_ma": figures["idd_ma"],
            "cm_offset_mv": 1e3 * (figures["output_cm_v"] - figures["vcmref_v"])}


def read_samples(folder):
    """Every sample folder of one bench and corner, by seed."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"{folder}: folder not found")
    samples, corners = {}, set()
    for path in folder.iterdir():
        match = SAMPLE_FOLDER.fullmatch(path.name)
        if path.is_dir() and match:
            corners.add(match["corner"])
            samples[int(match["seed"])] = read_sample(path)
    if len(corners) > 1:
        raise ValueError(f"{folder}: samples of more than one corner ({' '.join(sorted(corners))})")
    if len(samples) < 2:
        raise ValueError(f"{folder}: fewer than two sample folders (CORNER_sample_SEED)")
    seeds = sorted(samples)
    if seeds != list(range(1, len(seeds) + 1)):
        raise ValueError(f"{folder}: seeds {seeds[0]} to {seeds[-1]} have gaps")
    return {seed: samples[seed] for seed in seeds}


# STATISTICS

def summary(samples):
    """Mean, sigma (n - 1) and worst of each figure; worst is the lowest gain, the highest
    current and the largest common-mode offset either way."""
    result = {}
    for name, worst in (("gain_db", np.min), ("idd_ma", np.max), ("cm_offset_mv", None)):
        values = np.array([sample[name] for sample in samples.values()])
        result[name] = {"mean": float(np.mean(values)), "sigma": float(np.std(values, ddof=1)),
                        "worst": float(values[np.argmax(np.abs(values))] if worst is None else worst(values))}
    return result


# COMMAND LINE

class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(1, f"error: {message}\n")


def main(argv=None):
    parser = Parser(prog="python3 -m viomix.seeds",
                    description="Per-seed gain, supply current and output common mode of conversion runs.")
    parser.add_argument("folder", help="the bench folder that holds CORNER_sample_SEED folders")
    arguments = parser.parse_args(argv)

    try:
        samples = read_samples(arguments.folder)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{'seed':>6} {'gain_db':>9} {'idd_ma':>8} {'cm_offset_mv':>13}")
    for seed, sample in samples.items():
        print(f"{seed:>6} {sample['gain_db']:>9.3f} {sample['idd_ma']:>8.3f} {sample['cm_offset_mv']:>13.1f}")
    figures = summary(samples)
    for statistic in ("mean", "sigma", "worst"):
        print(f"{statistic:>6} {figures['gain_db'][statistic]:>9.3f} {figures['idd_ma'][statistic]:>8.3f} "
              f"{figures['cm_offset_mv'][statistic]:>13.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
