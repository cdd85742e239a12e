import math
import re
import sys
from pathlib import Path

from viomix.gain import Parser, spice_number
from viomix.polarity import parts
from viomix.twotone import intercepts

# signoff names a run made with --at after the corner and the parameters (tt_rfsign_-1.0_sample_3)
SAMPLE_FOLDER = re.compile(r"(?P<label>.+)_sample_(?P<seed>\d+)")
COLUMNS = ("iip2_dbm", "iip3_dbm", "im2_uv", "output_min_v")
POLARITY_COLUMNS = ("iip2_plus_dbm", "iip2_minus_dbm", "iip2_dbm", "even_uv", "odd_uv", "iip3_dbm",
                    "output_min_v")
QUAD_COLUMNS = ("quad_ie_min_ua", "quad_vbc_max_v")
DECIMALS = {"output_min_v": 3, "quad_vbc_max_v": 3, "quad_ie_min_ua": 1}


def run_label(folder, corner):
    """The one run label of a corner's sample folders: the corner, or the corner and its --at values."""
    labels = set()
    for path in Path(folder).iterdir():
        match = SAMPLE_FOLDER.fullmatch(path.name)
        if path.is_dir() and match and (match["label"] == corner or match["label"].startswith(corner + "_")):
            labels.add(match["label"])
    if len(labels) > 1:
        raise ValueError(f"{folder}: samples of several runs at {corner}: {', '.join(sorted(labels))}")
    return labels.pop() if labels else corner


def sample_folders(folder, corner, samples):
    """Sample folders of one corner by seed; every seed from 1 to samples must be there."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"{folder}: no such run folder")
    label = run_label(folder, corner)
    found = {}
    for path in folder.iterdir():
        match = SAMPLE_FOLDER.fullmatch(path.name)
        if path.is_dir() and match and match["label"] == label:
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
    nominal = Path(folder) / run_label(folder, corner)
    if nominal.is_dir():
        rows["nominal"] = measure(nominal)
    return rows


def collect_polarities(plus, minus, corner, samples, start, stop, file_name="twotone.txt"):
    """Figures of every seed at both RF polarities, with the even and odd 5 MHz parts.

    IIP2 and IIP3 are the worse of the two polarities. The nominal run is kept
    where both folders hold one.
    """
    plus_runs = sample_folders(plus, corner, samples)
    minus_runs = sample_folders(minus, corner, samples)
    pairs = {seed: (plus_runs[seed], minus_runs[seed]) for seed in plus_runs}
    nominal = (Path(plus) / run_label(plus, corner), Path(minus) / run_label(minus, corner))
    if all(path.is_dir() for path in nominal):
        pairs["nominal"] = nominal

    rows = {}
    for seed, (plus_run, minus_run) in pairs.items():
        figures = dict(parts(plus_run / file_name, minus_run / file_name, start, stop))
        outputs = [dict(intercepts(path / file_name, start, stop))["output_min_v"]
                   for path in (plus_run, minus_run)]
        figures["im2_uv"] = max(figures["im2_plus_uv"], figures["im2_minus_uv"])
        figures["output_min_v"] = min(outputs)
        rows[seed] = figures
    return rows


def worst(rows):
    seeds = [figures for seed, figures in rows.items() if seed != "nominal"]
    im2 = [figures["im2_uv"] for figures in seeds]
    polarity = []
    if all("even_uv" in figures for figures in seeds):
        polarity = [
            ("iip2_plus_worst_dbm", min(figures["iip2_plus_dbm"] for figures in seeds)),
            ("iip2_minus_worst_dbm", min(figures["iip2_minus_dbm"] for figures in seeds)),
            ("even_worst_uv", max(figures["even_uv"] for figures in seeds)),
            ("odd_worst_uv", max(figures["odd_uv"] for figures in seeds)),
        ]
    return polarity + [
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
    parser.add_argument("--minus", metavar="FOLDER",
                        help="bench folder of the same seeds with both RF tones inverted; IIP2 is "
                             "then the worse polarity's, with the even and odd parts")
    parser.add_argument("--corner", default="tt", help="corner of the samples (default: tt)")
    parser.add_argument("--samples", type=int, default=20, help="seeds 1 to N (default: 20)")
    parser.add_argument("--start", type=spice_number, required=True, metavar="S", help="window start")
    parser.add_argument("--stop", type=spice_number, required=True, metavar="S", help="window stop")
    parser.add_argument("--deck", metavar="NAME",
                        help="netlist file in each run folder (run.sp), for the quad figures")
    arguments = parser.parse_args(argv)

    if arguments.minus and arguments.deck:
        print("error: --deck goes with a single polarity", file=sys.stderr)
        return 1
    try:
        if arguments.minus:
            rows = collect_polarities(arguments.folder, arguments.minus, arguments.corner,
                                      arguments.samples, arguments.start, arguments.stop)
        else:
            rows = collect(arguments.folder, arguments.corner, arguments.samples,
                           arguments.start, arguments.stop, deck_name=arguments.deck)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if arguments.minus:
        columns = POLARITY_COLUMNS
    else:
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
