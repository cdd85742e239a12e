import sys

from viomix.gain import Parser, add_measurement_arguments, gain_db, measurement_settings, report

SETTINGS = 4  # maximum gain and three attenuation steps


def step_figures(paths, **settings):
    """Gain of each setting and the step from each setting to the next, as (name, value) pairs."""
    gains = [gain_db(path, **settings) for path in paths]
    figures = [(f"gain{index}_db", gain) for index, gain in enumerate(gains)]
    figures += [(f"step{index}_db", gains[index - 1] - gains[index]) for index in range(1, len(gains))]
    return figures


def main(argv=None):
    parser = Parser(prog="python3 -m viomix.steps",
                    description="Gain of each attenuation setting and the steps between them.")
    parser.add_argument("files", nargs=SETTINGS, metavar="FILE",
                        help="wrdata files of the runs with 0, 1, 2 and 3 attenuation steps")
    add_measurement_arguments(parser)
    arguments = parser.parse_args(argv)

    return report(lambda: step_figures(arguments.files, **measurement_settings(arguments)))


if __name__ == "__main__":
    sys.exit(main())
