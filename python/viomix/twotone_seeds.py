import math
import re
import sys
from pathlib import Path

from viomix.gain import Parser, spice_number
from viomix.twotone import intercepts

SAMPLE_FOLDER = re.compile(r"(?P<corner>[a-z0-9_]+?)_sample_(?P<seed>\d+)")
COLUMNS = ("iip2_dbm", "iip3_dbm", "im2_uv", "output_min_v")
QUAD_COLUMNS = ("quad_ie_min_ua", "quad_vbc_max_v")
DECIMALS = {"output_min_v": 3, "quad_vbc_max_v": 3, "quad_ie_min_ua": 1}


def sample_folders(folder, corner, samples):
    """Sample folders of one corner by seed; every seed from 1 to samples must be there."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"{folder}: no such run folder")
    found = {}
    for path in folder.iterdir():
        match = SAMPLE_FOLDER.fullmatch(path.name)
        if path.is_dir() and match and match["corner"] == corner:
            found[int(match["seed"])] = path
    missing = sorted(set(range(1, samples + 1)) - set(found))
    if missing:
        raise ValueError(f"{folder}: no {corner} sample for seed {', '.join(map(str, missing))}")
    extra = sorted(set(found) - set(range(1, samples + 1)))
    if extra:
        raise ValueError(f"{folder}: {corner} samples beyond {samples} (seed {extra[0]})")
    return dict(sorted(found.items()))


def collect(folder, corner, samples, start, stop, file_name="twotone.txt", deck_name=None):
    """Figures of every seed, and of the nominal run where its folder exists.

    With deck_name, the netlist of that name in each run folder gives the quad figures too.
    """
    def measure(path):
        deck = None if deck_name is None else path / deck_name
        return dict(intercepts(path / file_name, start, stop, deck=deck))

    rows = {seed: measure(path) for seed, path in sample_folders(folder, corner, samples).items()}
    nominal = Path(folder) / corner
    if nominal.is_dir():
        rows["nominal"] = measure(nominal)
    return rows


def worst(rows):
    seeds = [figures for seed, figures in rows.items() if seed != "nominal"]
    im2 = [figures["im2_uv"] for figures in seeds]
    return [
        ("iip2_worst_dbm", min(figures["iip2_dbm"] for figures in seeds)),
        ("iip3_worst_dbm", min(figures["iip3_dbm"] for figures in seeds)),
        ("im2_worst_uv", max(im2)),
        ("im2_rms_uv", math.sqrt(sum(value ** 2 for value in im2) / len(im2))),
        ("output_min_v", min(figures["output_min_v"] for figures in seeds)),
    ] + quad_worst(seeds)


def quad_worst(seeds):
    if not all("quad_ie_min_ua" in figures for figures in seeds):
        return []
    return [
        ("quad_ie_min_ua", min(figures["quad_ie_min_ua"] for figures in seeds)),
        ("quad_vbc_max_v", max(figures["quad_vbc_max_v"] for figures in seeds)),
    ]


# COMMAND LINE

def main(argv=None):
    parser = Parser(prog="python3 -m viomix.twotone_seeds",
                    description="Two-tone figures per seed of a signoff sim run with samples, "
                                "as a table, then the worst as name = number.")
    parser.add_argument("folder", help="bench folder of the run (OUT/spec/twotone)")
    parser.add_argument("--corner", default="tt", help="corner of the samples (default: tt)")
    parser.add_argument("--samples", type=int, default=20, help="seeds 1 to N (default: 20)")
    parser.add_argument("--start", type=spice_number, required=True, metavar="S", help="window start")
    parser.add_argument("--stop", type=spice_number, required=True, metavar="S", help="window stop")
    parser.add_argument("--deck", metavar="NAME",
                        help="netlist file in each run folder (run.sp), for the quad figures")
    arguments = parser.parse_args(argv)

    try:
        rows = collect(arguments.folder, arguments.corner, arguments.samples,
                       arguments.start, arguments.stop, deck_name=arguments.deck)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    columns = COLUMNS + (QUAD_COLUMNS if arguments.deck else ())
    print("| Seed | " + " | ".join(columns) + " |")
    print("|---" * (len(columns) + 1) + "|")
    for seed, figures in rows.items():
        print(f"| {seed} | " + " | ".join(f"{figures[name]:.{DECIMALS.get(name, 2)}f}"
                                           for name in columns) + " |")
    for name, value in worst(rows):
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
