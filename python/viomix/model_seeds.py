import sys

from viomix.gain import Parser, spice_number
from viomix.seeds import read_figures
from viomix.twotone import intercepts
from viomix.twotone_seeds import sample_folders

TOLERANCE_DB = 1.0


def model_iip2(folder, corner, samples):
    """The model's IIP2 of every seed of a model_mismatch run, from each command's log."""
    return {seed: read_figures(path / "command.log", ["iip2_dbm"])["iip2_dbm"]
            for seed, path in sample_folders(folder, corner, samples).items()}


def transistor_iip2(folder, corner, samples, start, stop):
    """The transistors' IIP2 of every seed of a two-tone run, from each transient."""
    return {seed: dict(intercepts(path / "twotone.txt", start, stop))["iip2_dbm"]
            for seed, path in sample_folders(folder, corner, samples).items()}


def compare(transistors, model, check_seeds, tolerance=TOLERANCE_DB):
    """Per-seed rows (seed, transistors, model, model less transistors) and the summary figures.

    A check seed misses when the model lies more than tolerance from the transistors. The
    model's worst seed may lie at most tolerance above the transistors' worst seed.
    """
    if set(transistors) != set(model):
        raise ValueError(f"the runs hold different seeds: {sorted(set(transistors) ^ set(model))}")
    unknown = sorted(set(check_seeds) - set(model))
    if unknown:
        raise ValueError(f"check seeds {unknown} are not in the runs")
    rows = [(seed, transistors[seed], model[seed], model[seed] - transistors[seed])
            for seed in sorted(model)]
    misses = [seed for seed, _, _, difference in rows
              if seed in check_seeds and abs(difference) > tolerance]
    worst_model = min(model.values())
    worst_transistors = min(transistors.values())
    return rows, [
        ("iip2_worst_model_dbm", worst_model),
        ("iip2_worst_transistors_dbm", worst_transistors),
        ("worst_model_above_transistors_db", worst_model - worst_transistors),
        ("largest_difference_db", max(abs(row[3]) for row in rows if row[0] in check_seeds)),
        ("check_seeds", len(check_seeds)),
        ("check_misses", len(misses)),
    ], misses


def main(argv=None):
    parser = Parser(prog="python3 -m viomix.model_seeds",
                    description="The model's IIP2 beside the transistors' at each fixed seed.")
    parser.add_argument("model", help="bench folder of a model_mismatch run (OUT/spec/model_mismatch)")
    parser.add_argument("twotone", help="bench folder of a two-tone run (OUT/spec/twotone)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--check", type=int, nargs="+", metavar="SEED",
                        help="seeds held to the tolerance (default: every seed)")
    parser.add_argument("--start", type=spice_number, required=True, metavar="S")
    parser.add_argument("--stop", type=spice_number, required=True, metavar="S")
    arguments = parser.parse_args(argv)

    try:
        model = model_iip2(arguments.model, arguments.corner, arguments.samples)
        transistors = transistor_iip2(arguments.twotone, arguments.corner, arguments.samples,
                                      arguments.start, arguments.stop)
        check = arguments.check or sorted(model)
        rows, figures, misses = compare(transistors, model, check)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("| Seed | Transistors IIP2 (dBm) | Model IIP2 (dBm) | Model less transistors (dB) |")
    print("|---|---|---|---|")
    for seed, transistor, modelled, difference in rows:
        print(f"| {seed} | {transistor:.2f} | {modelled:.2f} | {difference:+.2f} |")
    for name, value in figures:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if misses:
        print(f"miss: seeds {' '.join(map(str, misses))} lie more than {TOLERANCE_DB} dB from the transistors")
    if dict(figures)["worst_model_above_transistors_db"] > TOLERANCE_DB:
        print(f"miss: the model's worst seed reads more than {TOLERANCE_DB} dB above the transistors' worst")
    return 0


if __name__ == "__main__":
    sys.exit(main())
