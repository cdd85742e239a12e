import math
import sys

from viomix.gain import Parser, spice_number
from viomix.polarity import parts
from viomix.seeds import read_figures
from viomix.twotone_seeds import sample_folders

TOLERANCE_DB = 1.0
MODEL_FIGURES = ("iip2_dbm", "even_uv", "odd_uv")


def model_iip2(folder, corner, samples):
    """The model's IIP2 at the worse polarity and its even and odd parts, by seed."""
    return {seed: read_figures(path / "command.log", list(MODEL_FIGURES))
            for seed, path in sample_folders(folder, corner, samples).items()}


def transistor_iip2(plus, minus, plus_label, minus_label, samples, start, stop):
    """The transistors' IIP2 at the worse polarity and its even and odd parts, by seed, and the
    reason of each seed whose runs give no figure.

    plus and minus are the bench folders of the two-tone runs at the bench's RF polarity and
    with both tones inverted. Their sample folders are named after each run's corner label.
    """
    plus_folders = sample_folders(plus, plus_label, samples)
    minus_folders = sample_folders(minus, minus_label, samples)
    result, failed = {}, {}
    for seed, path in plus_folders.items():
        try:
            figures = dict(parts(path / "twotone.txt", minus_folders[seed] / "twotone.txt", start, stop))
        except ValueError as error:
            failed[seed] = str(error)
            continue
        result[seed] = {name: figures[name] for name in MODEL_FIGURES}
    return result, failed


def compare(transistors, model, fit_seeds, check_seeds, tolerance=TOLERANCE_DB, failed=()):
    """Rows (seed, transistors, model, model less transistors) and the summary figures.

    transistors and model map each seed to its IIP2 (dBm). A check seed misses when the model
    lies more than tolerance from the transistors, or when a run of that seed failed. The
    model's worst seed may lie at most tolerance above the transistors' worst.
    """
    failed = set(failed)
    if set(transistors) | failed != set(model) or set(transistors) & failed:
        raise ValueError(f"the runs hold different seeds: {sorted((set(transistors) | failed) ^ set(model))}")
    if not check_seeds:
        raise ValueError("no check seeds")
    overlap = sorted(set(fit_seeds) & set(check_seeds))
    if overlap:
        raise ValueError(f"seeds {overlap} are both fit and check seeds")
    unknown = sorted((set(fit_seeds) | set(check_seeds)) - set(model))
    if unknown:
        raise ValueError(f"seeds {unknown} are not in the runs")
    model = {seed: value for seed, value in model.items() if seed not in failed}

    rows = [(seed, transistors[seed], model[seed], model[seed] - transistors[seed])
            for seed in sorted(model)]
    misses = sorted([seed for seed, _, _, difference in rows
                     if seed in check_seeds and abs(difference) > tolerance]
                    + [seed for seed in failed if seed in check_seeds])
    fit_misses = [seed for seed, _, _, difference in rows
                  if seed in fit_seeds and abs(difference) > tolerance]
    worst_model = min(model.values())
    worst_transistors = min(transistors.values())
    return rows, [
        ("iip2_worst_model_dbm", worst_model),
        ("iip2_worst_transistors_dbm", worst_transistors),
        ("worst_model_above_transistors_db", worst_model - worst_transistors),
        ("largest_check_difference_db", max((abs(row[3]) for row in rows if row[0] in check_seeds),
                                            default=math.nan)),
        ("fit_seeds", len(fit_seeds)),
        ("fit_within", len(fit_seeds) - len(fit_misses)),
        ("check_seeds", len(check_seeds)),
        ("check_within", len(check_seeds) - len(misses)),
    ], misses


def table(title, rows, transistors, model):
    lines = [title, "",
             "| Seed | Transistors IIP2 (dBm) | even (uV) | odd (uV) | Model IIP2 (dBm) | even (uV) "
             "| odd (uV) | Model less transistors (dB) |",
             "|---|---|---|---|---|---|---|---|"]
    for seed, transistor, modelled, difference in rows:
        measured, fitted = transistors[seed], model[seed]
        lines.append(f"| {seed} | {transistor:.2f} | {measured['even_uv']:.1f} | {measured['odd_uv']:.1f} "
                     f"| {modelled:.2f} | {fitted['even_uv']:.1f} | {fitted['odd_uv']:.1f} "
                     f"| {difference:+.2f} |")
    return lines + [""]


def seed_list(text):
    """Seeds as 1-10 or 1,3,5."""
    seeds = []
    for part in text.split(","):
        first, _, last = part.partition("-")
        try:
            low, high = int(first), int(last or first)
        except ValueError:
            raise ValueError(f"{text!r} is not a list of seeds") from None
        if low < 1 or high < low:
            raise ValueError(f"{part!r} is not a range of seeds")
        seeds.extend(range(low, high + 1))
    return seeds


def main(argv=None):
    parser = Parser(prog="python3 -m viomix.model_seeds",
                    description="The model's IIP2 beside the transistors' at each fixed seed, both "
                                "at the worse RF polarity.")
    parser.add_argument("model", help="bench folder of a model_mismatch run (OUT/spec/model_mismatch)")
    parser.add_argument("plus", help="bench folder of the two-tone run at the bench's RF polarity")
    parser.add_argument("minus", help="bench folder of the two-tone run with both RF tones inverted")
    parser.add_argument("--corner", default="tt", help="corner label of the model and plus samples")
    parser.add_argument("--minus-label", required=True, metavar="LABEL",
                        help="corner label of the minus samples, as signoff names them")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--fit", default="", metavar="SEEDS",
                        help="seeds that a calibrated coefficient was fitted on, e.g. 1-10")
    parser.add_argument("--check", required=True, metavar="SEEDS", help="seeds held to the tolerance")
    parser.add_argument("--start", type=spice_number, required=True, metavar="S")
    parser.add_argument("--stop", type=spice_number, required=True, metavar="S")
    arguments = parser.parse_args(argv)

    try:
        fit_seeds = seed_list(arguments.fit) if arguments.fit else []
        check_seeds = seed_list(arguments.check)
        model = model_iip2(arguments.model, arguments.corner, arguments.samples)
        transistors, failed = transistor_iip2(arguments.plus, arguments.minus, arguments.corner,
                                              arguments.minus_label, arguments.samples,
                                              arguments.start, arguments.stop)
        rows, figures, misses = compare({seed: value["iip2_dbm"] for seed, value in transistors.items()},
                                        {seed: value["iip2_dbm"] for seed, value in model.items()},
                                        fit_seeds, check_seeds, failed=failed)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if fit_seeds:
        print("\n".join(table("Fit seeds", [row for row in rows if row[0] in fit_seeds],
                              transistors, model)))
    print("\n".join(table("Check seeds", [row for row in rows if row[0] in check_seeds],
                          transistors, model)))
    for name, value in figures:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for seed, reason in sorted(failed.items()):
        print(f"failed: seed {seed} has no transistor figure: {reason}")
    if misses:
        print(f"miss: check seeds {' '.join(map(str, misses))} lie more than {TOLERANCE_DB} dB "
              "from the transistors")
    if dict(figures)["worst_model_above_transistors_db"] > TOLERANCE_DB:
        print(f"miss: the model's worst seed reads more than {TOLERANCE_DB} dB above the "
              "transistors' worst")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
